* comparator_delay: comparator delay on the CINT ramp at 2.6 and 40 nA
* ------------------------------------------------------------------------------
* comparator_delay.sp  Comparator delay from the VTH crossing to TRIP
* ------------------------------------------------------------------------------
.include ../spice/integrator.spice
.include ../spice/oneshot.spice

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
* Comparator bias
* ------------------------------------------------------------------------------

* The core's cascoded sink, with the drain and wiring of its extraction
IIBS     ibs       vss       10n
RIBS     ibs       vss       10G
XCIBS    ibs       vss       cparasitic c=30f

* ------------------------------------------------------------------------------
* Ramp into CINT and the threshold
* ------------------------------------------------------------------------------

* The output mirror's cascode drain and its wiring in the core's extraction are
* about 15 fF. The reset is held off, so the ramp runs on through VTH; the
* one-shot drives a copy of the reset switch gate instead.
IRAMP    cint      vss       {iramp}
RRAMP    cint      vss       100G
XCDRAIN  cint      vss       cparasitic c=15f
XINT     cint vth vdd vref vss     integrator
XMLOAD   vref rstb vref vref sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

XCMP     vth cint trip ibs vdd vss         comparator
XSHOT    trip rstb pulse vdd vss           oneshot
CPULSE   pulse     vss       50f

* wire loads of the channel between blocks
XWCINT   cint      vss       cparasitic c=10f
XWVTH    vth       vss       cparasitic c=5f
XWIBS    ibs       vss       cparasitic c=15f
XWTRIP   trip      vss       cparasitic c=5f
XWRSTB   rstb      vss       cparasitic c=10f
XWPULSE  pulse     vss       cparasitic c=10f

* The ramp starts 20 mV above the threshold, where the OTA has long been at its
* rail, so that the slow ramp needs no 200 us run.
.ic v(cint)=0.62

.control

* 2.6 nA
alterparam iramp=2.6n
reset
tran 1n 17u 0 2n
rusage time
let half_vdd = v(supply)[0] / 2
let input_difference = v(cint) - v(vth)
meas tran cross_2p6n when input_difference=0 fall=1
meas tran trip_2p6n when v(trip)=$&half_vdd rise=1 td=100n
let delay_2p6n_ns = 1e9 * (trip_2p6n - cross_2p6n)
print delay_2p6n_ns

* 40 nA
alterparam iramp=40n
reset
tran 1n 1.2u 0 2n
rusage time
let half_vdd = v(supply)[0] / 2
let input_difference = v(cint) - v(vth)
meas tran cross_40n when input_difference=0 fall=1
meas tran trip_40n when v(trip)=$&half_vdd rise=1 td=100n
let delay_40n_ns = 1e9 * (trip_40n - cross_40n)
print delay_40n_ns

.endc
.end
