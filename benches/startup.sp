* startup: time to a settled pulse period after power-up
* ------------------------------------------------------------------------------
* startup.sp           Power-up settling at 2 nA, ratio 1
* ------------------------------------------------------------------------------
.include channel_tb.spice
.include ../spice/core.spice
.include ../spice/channel_loaded.spice

.param ia=2n ib=2n code=15
VDDSRC   supply    0  pwl(0 0 10u {vdd})
VREFSRC  vref_src  0  pwl(0 0 10u {vref})
XDUT     vdd vss vref iref pda pdb trim4 trim3 trim2 trim1 trim0 pulse channel
CPULSE   pulse     vss  50f

.control
tran 100n 2.4m 0 200n
rusage time
wrdata startup.pulse v(pulse)
.endc
.end
