* long_run: eight pulse periods at I_A = 15 nA, I_B = 50 nA
* ------------------------------------------------------------------------------
* long_run.sp          Channel over many reset edges at code 15
* ------------------------------------------------------------------------------
.include channel_tb.spice
.include ../spice/core.spice
.include ../spice/channel_loaded.spice

.param ia=15n ib=50n code=15
VDDSRC   supply    0  {vdd}
VREFSRC  vref_src  0  {vref}
XDUT     vdd vss vref iref pda pdb trim4 trim3 trim2 trim1 trim0 pulse channel
CPULSE   pulse   vss  50f
.ic v(xdut.cint)=0.9

* Seven edges are needed, with the rate 20% below nominal.
.control
tran 100n 1.4m 0 200n
rusage time
wrdata long.pulse v(pulse)

alterparam ia=50n
reset
tran 100n 260u 0 200n
rusage time
wrdata reference.pulse v(pulse)
.endc
.end
