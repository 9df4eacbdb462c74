* supply_step: pulse periods around 50 mV steps on VDD
* ------------------------------------------------------------------------------
* supply_step.sp       Period deviation after VDD steps up and down
* ------------------------------------------------------------------------------
.include channel_tb.spice
.include ../spice/core.spice
.include ../spice/channel_loaded.spice

.param ia=2n ib=2n code=15 step=50m
.param up=260u down=560u

* The supply starts at its own level, so the DC point is the state before the
* first step. Three whole periods come before it, at a rate 20% below nominal.
VDDSRC   supply    0  pwl(0 {vdd} {up} {vdd} {up + 1n} {vdd + step} {down} {vdd + step} {down + 1n} {vdd})
VREFSRC  vref_src  0  {vref}
XDUT     vdd vss vref iref pda pdb trim4 trim3 trim2 trim1 trim0 pulse channel
CPULSE   pulse     vss  50f
.ic v(xdut.cint)=0.9

.control
tran 100n 860u 0 200n
rusage time
wrdata step.pulse v(pulse)
.endc
.end
