* oneshot_width: one-shot pulse width on the CINT ramp at 40 and 2.6 nA
* ------------------------------------------------------------------------------
* oneshot_width.sp     One-shot pulse width with its channel neighbours
* ------------------------------------------------------------------------------
.include ../spice/integrator.spice
.include ../spice/comparator.spice

.param iramp=40n

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
VDDSRC   supply    0         {vdd}
RVDD     supply    vdd       1
RVSS     vss       0         1
VREFSRC  vref_src  0         {vref}
RREF     vref_src  vref      1k
CREF     vref      vss       100n

* ------------------------------------------------------------------------------
* Comparator bias and ramp current
* ------------------------------------------------------------------------------
* IBS is the core's cascoded 10 nA sink, and the ramp comes from the output
* mirror, a sink with about 10 fF of drain.
IIBS     ibs       vss       10n
RIBS     ibs       vss       10G
IRAMP    cint      vss       {iramp}
RRAMP    cint      vss       100G
XCDRAIN  cint      vss       cparasitic c=10f

* ------------------------------------------------------------------------------
* Blocks and loads
* ------------------------------------------------------------------------------
XINT     cint vth rstb vref vss                            integrator
XCMP     vth cint trip ibs vdd vss                         comparator
XSHOT    trip rstb pulse vdd vss                           oneshot
CPULSE   pulse     vss       50f

* estimated wire loads between the blocks
XWCINT   cint      vss       cparasitic c=10f
XWVTH    vth       vss       cparasitic c=5f
XWIBS    ibs       vss       cparasitic c=15f
XWTRIP   trip      vss       cparasitic c=5f
XWRSTB   rstb      vss       cparasitic c=10f
XWPULSE  pulse     vss       cparasitic c=10f
XWVREF   vref      vss       cparasitic c=30f
XWVDD    vdd       vss       cparasitic c=30f

.ic v(cint)=0.9

* The first reset of each run is measured. The logic delay is taken on the
* 40 nA ramp, where TRIP swings furthest. On a slow ramp the reset can begin
* while TRIP is still below VDD/2, and CINT then pulls TRIP back before it gets
* there, so TRIP's peak is printed instead wherever it stays below VDD/2.
.control
set num_threads=1
save v(vdd) v(trip) v(rstb) v(pulse)

* 40 nA
alterparam iramp=40n
reset
tran 1n 22u 0 50n
rusage time
let half_vdd = v(vdd)[0] / 2
meas tran rise_40n when v(pulse)=$&half_vdd rise=1
meas tran fall_40n when v(pulse)=$&half_vdd fall=1
let width_40n_ns = 1e9 * (fall_40n - rise_40n)
let trip_peak_40n_v = vecmax(v(trip))
print width_40n_ns trip_peak_40n_v
set width_40n = "$&width_40n_ns"
if trip_peak_40n_v > half_vdd
  meas tran trip_40n when v(trip)=$&half_vdd rise=1
  meas tran rstb_40n when v(rstb)=$&half_vdd fall=1
  let logic_delay_ns = 1e9 * (rstb_40n - trip_40n)
  print logic_delay_ns
end

* 2.6 nA
alterparam iramp=2.6n
reset
tran 1n 220u 0 50n
rusage time
let half_vdd = v(vdd)[0] / 2
meas tran rise_2p6n when v(pulse)=$&half_vdd rise=1
meas tran fall_2p6n when v(pulse)=$&half_vdd fall=1
let width_2p6n_ns = 1e9 * (fall_2p6n - rise_2p6n)
let trip_peak_2p6n_v = vecmax(v(trip))
print width_2p6n_ns trip_peak_2p6n_v
set width_2p6n = "$&width_2p6n_ns"

* over both ramps
let widths = vector(2)
let widths[0] = $width_40n
let widths[1] = $width_2p6n
let width_min_ns = vecmin(widths)
let width_max_ns = vecmax(widths)
print width_min_ns width_max_ns
.endc
.end
