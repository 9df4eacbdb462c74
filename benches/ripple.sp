* ripple: mean rate with and without 50 mV square ripple on VDD
* ------------------------------------------------------------------------------
* ripple.sp            Rate shift under 1 MHz supply ripple
* ------------------------------------------------------------------------------
.include channel_tb.spice
.include ../spice/core.spice
.include ../spice/channel_loaded.spice

.param ia=2n ib=2n code=15 ripple=0
VDDSRC   supply_dc 0          {vdd}
VRIPPLE  supply    supply_dc  pulse({-ripple / 2} {ripple / 2} 0 1n 1n 499n 1u)
VREFSRC  vref_src  0          {vref}
XDUT     vdd vss vref iref pda pdb trim4 trim3 trim2 trim1 trim0 pulse channel
CPULSE   pulse     vss  50f
.ic v(xdut.cint)=0.9

* Both runs keep the ripple source, so they share its breakpoints. Each run
* holds two skipped edges and two whole periods at a rate 20% below nominal.
.control
tran 100n 332u 0 200n
rusage time
wrdata quiet.pulse v(pulse)

alterparam ripple=50m
reset
tran 100n 332u 0 200n
rusage time
wrdata rippled.pulse v(pulse)
.endc
.end
