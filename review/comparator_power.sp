* comparator_power: comparator supply power over one period at 10 nA
* ------------------------------------------------------------------------------
* comparator_power.sp  Comparator power from VDD with the loop closed
* ------------------------------------------------------------------------------
* The mean is taken between two PULSE rises, so the period holds the ramp, the
* inverter's current while TRIP is high and the reset.
.include detector_tb.spice

XINT     cint vth rstb vref vss    integrator

.control
alterparam iramp=10n
reset
tran 1n 130u 0 10n
rusage time
let half_vdd = v(supply)[0] / 2
meas tran period_start when v(pulse)=$&half_vdd rise=1 td=1u
meas tran period_end when v(pulse)=$&half_vdd rise=2 td=1u
let comparator_w = i(vcmp) * v(vddcmp)
meas tran comparator_mean_w avg comparator_w from=$&period_start to=$&period_end
let period_us = 1e6 * (period_end - period_start)
let comparator_uw = 1e6 * comparator_mean_w
print period_us comparator_uw
.endc
.end
