* comparator_delay: comparator delay on the CINT ramp at 2.6 and 40 nA
* ------------------------------------------------------------------------------
* comparator_delay.sp  Delay from the VTH crossing to TRIP at VDD/2
* ------------------------------------------------------------------------------
* The comparator is biased from the core's own trim DAC and bias block, and its
* neighbours are the integrator and the one-shot as drawn in the channel. The
* reset is held off, and the one-shot drives a copy of the reset switch's gate
* instead, so that the reset cannot start before TRIP reaches VDD/2.
.include ../review/detector_tb.spice
.include ../spice/trim_dac.spice
.include ../spice/bias.spice
.include ../spice/integrator.spice
.include ../spice/oneshot.spice

XINT     cint vth vdd vref vss     integrator
XMLOAD   vref rstb vref vref sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control

* 2.6 nA, the slowest ramp of the grid
alterparam iramp=2.6n
reset
tran 1n 240u 0 10n
rusage time
let half_vdd = v(supply)[0] / 2
let input_difference = v(cint) - v(vth)
meas tran cross_slow when input_difference=0 fall=1
meas tran trip_slow when v(trip)=$&half_vdd rise=1 td=1u
let delay_2p6n_ns = 1e9 * (trip_slow - cross_slow)
print delay_2p6n_ns

* 40 nA, the fastest ramp
alterparam iramp=40n
reset
tran 1n 16u 0 10n
rusage time
let half_vdd = v(supply)[0] / 2
let input_difference = v(cint) - v(vth)
meas tran cross_fast when input_difference=0 fall=1
meas tran trip_fast when v(trip)=$&half_vdd rise=1 td=1u
let delay_40n_ns = 1e9 * (trip_fast - cross_fast)
print delay_40n_ns
.endc
.end
