* power: mean supply power over whole pulse periods
* ------------------------------------------------------------------------------
* power.sp             Power from VDD and VREF at 100 nA
* ------------------------------------------------------------------------------
.include channel_tb.spice
.include ../spice/core.spice
.include ../spice/channel_loaded.spice

.param ia=100n ib=100n code=15
VDDSRC   supply    0  {vdd}
VREFSRC  vref_src  0  {vref}
XDUT     vdd vss vref iref pda pdb trim4 trim3 trim2 trim1 trim0 pulse channel
CPULSE   pulse     vss  50f
.ic v(xdut.cint)=0.9

.control
tran 100n 207u 0 200n
rusage time
meas tran t_first when v(pulse)=0.6 rise=1
meas tran t_last when v(pulse)=0.6 rise=3
let power_vdd = -v(supply) * i(vddsrc)
let power_vref = -v(vref_src) * i(vrefsrc)
meas tran vdd_w avg power_vdd from=$&t_first to=$&t_last
meas tran vref_w avg power_vref from=$&t_first to=$&t_last
let total_uw = 1e6 * (vdd_w + vref_w)
let vdd_uw = 1e6 * vdd_w
let vref_uw = 1e6 * vref_w
print vdd_uw vref_uw total_uw
.endc
.end
