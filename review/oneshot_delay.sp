* oneshot_delay: one-shot logic delay on the CINT ramp at 2.5, 10 and 40 nA
* ------------------------------------------------------------------------------
* oneshot_delay.sp     One-shot logic delay from TRIP to PULSE
* ------------------------------------------------------------------------------
* The logic delay runs from TRIP to PULSE, each at VDD/2. Detection runs from
* CINT crossing VTH to PULSE, and is what the dead time holds.
.include detector_tb.spice

* The reset is held off, and the one-shot drives a copy of the reset switch
* gate instead. With the loop closed, the reset can start before TRIP reaches
* VDD/2 (10 nA, tt), and the delay would not exist.
XINT     cint vth vdd vref vss     integrator
XMLOAD   vref rstb vref vref sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; reset switch gate

.control

* 2.5 nA
alterparam iramp=2.5n
reset
tran 1n 250u 0 10n
rusage time
let half_vdd = v(supply)[0] / 2
let input_difference = v(cint) - v(vth)
meas tran cross_2p5n when input_difference=0 fall=1
meas tran trip_2p5n when v(trip)=$&half_vdd rise=1 td=1u
meas tran pulse_2p5n when v(pulse)=$&half_vdd rise=1 td=1u
let logic_delay_2p5n_ns = 1e9 * (pulse_2p5n - trip_2p5n)
let detection_2p5n_ns = 1e9 * (pulse_2p5n - cross_2p5n)
print logic_delay_2p5n_ns detection_2p5n_ns

* 10 nA
alterparam iramp=10n
reset
tran 1n 63u 0 10n
rusage time
let half_vdd = v(supply)[0] / 2
let input_difference = v(cint) - v(vth)
meas tran cross_10n when input_difference=0 fall=1
meas tran trip_10n when v(trip)=$&half_vdd rise=1 td=1u
meas tran pulse_10n when v(pulse)=$&half_vdd rise=1 td=1u
let logic_delay_10n_ns = 1e9 * (pulse_10n - trip_10n)
let detection_10n_ns = 1e9 * (pulse_10n - cross_10n)
print logic_delay_10n_ns detection_10n_ns

* 40 nA
alterparam iramp=40n
reset
tran 1n 16u 0 10n
rusage time
let half_vdd = v(supply)[0] / 2
let input_difference = v(cint) - v(vth)
meas tran cross_40n when input_difference=0 fall=1
meas tran trip_40n when v(trip)=$&half_vdd rise=1 td=1u
meas tran pulse_40n when v(pulse)=$&half_vdd rise=1 td=1u
let logic_delay_40n_ns = 1e9 * (pulse_40n - trip_40n)
let detection_40n_ns = 1e9 * (pulse_40n - cross_40n)
print logic_delay_40n_ns detection_40n_ns

.endc
.end
