* function: ratio tracking of the whole channel at trim code 15
* ------------------------------------------------------------------------------
* function.sp          Channel rate against ratio at code 15
* ------------------------------------------------------------------------------
.include channel_tb.spice
.include ../spice/core.spice
.include ../spice/channel_loaded.spice

.param ia=10n ib=10n code=15
VDDSRC   supply    0  {vdd}
VREFSRC  vref_src  0  {vref}
XDUT     vdd vss vref iref pda pdb trim4 trim3 trim2 trim1 trim0 pulse channel
CPULSE   pulse   vss  50f
.ic v(xdut.cint)=0.9

* Each run holds three edges, two whole periods, with the rate 20% below nominal.
.control
alterparam ia=2.5n
reset
tran 100n 825u 0 200n
rusage time
wrdata ratio0p25.pulse v(pulse)

alterparam ia=10n
reset
tran 100n 207u 0 200n
rusage time
wrdata ratio1.pulse v(pulse)

alterparam ia=40n
reset
tran 100n 52u 0 200n
rusage time
wrdata ratio4.pulse v(pulse)
.endc
.end
