* pin_levels: what a chip integrator needs to drive each pin
* ------------------------------------------------------------------------------
* pin_levels.sp        VREF load, IREF and anode levels, TRIM threshold
* ------------------------------------------------------------------------------
* VREF's load is averaged over whole pulse periods at I_A = I_B = 100 nA, and
* its charge per pulse is that current times the mean period. The IREF and
* anode levels are operating points at 2 and 100 nA. The TRIM threshold is
* where bit 0's inverter output crosses VDD/2 as its pin sweeps from VSS
* through 10 Ohm; bit 0 is low (code 14) in every run.
.include ../benches/channel_tb.spice
.include ../spice/core.spice
.include ../spice/channel_loaded.spice

.param ia=100n ib=100n code=14
VDDSRC   supply    0  {vdd}
VREFSRC  vref_src  0  {vref}
XDUT     vdd vss vref iref pda pdb trim4 trim3 trim2 trim1 trim0 pulse channel
CPULSE   pulse     vss  50f
VTRIM    trim_drive  vss  0
RTRIM    trim_drive  trim0  10
.ic v(xdut.cint)=0.9

.control

* VREF load at 100 nA
tran 100n 207u 0 200n
rusage time
meas tran t_first when v(pulse)=0.6 rise=1
meas tran t_last when v(pulse)=0.6 rise=3
let vref_current = -i(vrefsrc)
meas tran vref_amps avg vref_current from=$&t_first to=$&t_last
let vref_dc_ua = 1e6 * vref_amps
let vref_charge_pc = 1e12 * vref_amps * (t_last - t_first) / 2
print vref_dc_ua vref_charge_pc

* IREF and anode levels
op
rusage time
let iref_v_100n = v(iref)
let anode_a_v_100n = v(pda)
let anode_b_v_100n = v(pdb)
print iref_v_100n anode_a_v_100n anode_b_v_100n
alterparam ia=2n
alterparam ib=2n
reset
op
rusage time
let iref_v_2n = v(iref)
let anode_a_v_2n = v(pda)
let anode_b_v_2n = v(pdb)
let anode_margin_v_2n = v(vref) - v(pda)
print iref_v_2n anode_a_v_2n anode_b_v_2n anode_margin_v_2n

* TRIM threshold
dc vtrim 0 1.2 0.002
rusage time
meas dc trim_threshold_v find v(trim0) when v(xdut.xcore.xdac.tb0)=0.6 fall=1
print trim_threshold_v
.endc
.end
