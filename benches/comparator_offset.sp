* comparator_offset: comparator input offset and its drift from DC sweeps
* ------------------------------------------------------------------------------
* comparator_offset.sp  Comparator input offset and drift over temperature
* ------------------------------------------------------------------------------
.include ../spice/oneshot.spice

* ------------------------------------------------------------------------------
* Supplies, threshold and bias
* ------------------------------------------------------------------------------

VDDSRC   supply    0         {vdd}
RVDD     supply    vdd       1
RVSS     vss       0         1

* VTH at 2/3 of VREF through the divider's own source resistance
VTHSRC   vth_src   0         {2 * vref / 3}
RVTH     vth_src   vth       667k
XCVTH    vth       vss       cparasitic c=2p

* CINT about VTH through the reset switch's on resistance
VCINT    cint_src  vth_src   0
RCINT    cint_src  cint      10k

* the core's cascoded sink
IIBS     ibs       vss       10n
RIBS     ibs       vss       10G

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

XCMP     vth cint trip ibs vdd vss         comparator
XSHOT    trip rstb pulse vdd vss           oneshot
CPULSE   pulse     vss       50f

* Each sweep rises, so TRIP falls where CINT passes VTH plus the offset. The
* 20 uV step is read between points. The first sweep is at the corner's own
* temperature. One run holds one mismatch draw, so the sweeps at 27, 0 and
* 70 C see the same sample. Each sweep makes a plot of its own (dc1 to dc4),
* whose vectors the last line names with the plot.
.control

* corner
dc vcint -30m 30m 20u
let half_vdd = v(supply)[0] / 2
let input_difference = v(cint) - v(vth)
meas dc offset_v find input_difference when v(trip)=$&half_vdd fall=1
let offset_mv = 1e3 * offset_v
print offset_mv

* 27 C
option temp=27
dc vcint -30m 30m 20u
let half_vdd = v(supply)[0] / 2
let input_difference = v(cint) - v(vth)
meas dc offset_27_v find input_difference when v(trip)=$&half_vdd fall=1
let offset_27_mv = 1e3 * offset_27_v
print offset_27_mv

* 0 C
option temp=0
dc vcint -30m 30m 20u
let half_vdd = v(supply)[0] / 2
let input_difference = v(cint) - v(vth)
meas dc offset_0_v find input_difference when v(trip)=$&half_vdd fall=1
let offset_0_mv = 1e3 * offset_0_v
print offset_0_mv

* 70 C
option temp=70
dc vcint -30m 30m 20u
rusage time
let half_vdd = v(supply)[0] / 2
let input_difference = v(cint) - v(vth)
meas dc offset_70_v find input_difference when v(trip)=$&half_vdd fall=1
let offset_70_mv = 1e3 * offset_70_v
print offset_70_mv

let drift_mv = max(abs(dc3.offset_0_mv - dc2.offset_27_mv), abs(dc4.offset_70_mv - dc2.offset_27_mv))
print drift_mv
.endc
.end
