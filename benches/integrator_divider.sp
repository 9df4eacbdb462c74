* integrator_divider: VTH / VREF and the reset settling of the integrator
* ------------------------------------------------------------------------------
* integrator_divider.sp  Threshold ratio and reset settling of the integrator
* ------------------------------------------------------------------------------
.include ../spice/comparator.spice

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
* Reset drive and CINT sink
* ------------------------------------------------------------------------------

* RSTB is low for 30 ns between its VDD/2 points, the shortest pulse.
VRST     rst_src   vss       pulse({vdd} 0 5n 1n 1n 29n 1)
RRST     rst_src   rstb      1k

* The output mirror keeps sinking during the reset, at most 13 nA * 4 (code 31,
* ratio 4). It starts from zero so that the operating point leaves CINT alone.
IOUT     cint      vss       pwl(0 0 1n 52n)
XCDRAIN  cint      vss       cparasitic c=10f

* ------------------------------------------------------------------------------
* Block, comparator load and wiring between blocks
* ------------------------------------------------------------------------------

XDUT     cint vth rstb vref vss                            integrator
XCMP     vth cint trip ibs vdd vss                         comparator

* comparator bias, sunk as by the core's cascoded copy of IREF
IIBS     ibs       vss       10n
RIBS     ibs       vss       10G
XWTRIP   trip      vss       cparasitic c=5f
XWCINT   cint      vss       cparasitic c=10f
XWVTH    vth       vss       cparasitic c=5f
XWRSTB   rstb      vss       cparasitic c=10f

.ic v(cint)=0.6

.control
set num_threads=1

* divider at DC
op
rusage time
let vth_ratio = v(vth) / v(vref)
let vth_err_pct = 100 * abs(vth_ratio / (2 / 3) - 1)
print vth_ratio vth_err_pct

* reset from the threshold
* CINT is read once RSTB is back at 90% of VDD, because the switch's turn-off
* charge moves CINT by about half a millivolt during the rising edge.
tran 0.05n 60n 0 0.1n
rusage time
let switch_off = 0.9 * v(supply)[0]
meas tran cint_end find v(cint) when v(rstb)=$&switch_off rise=1
meas tran vref_end find v(vref) when v(rstb)=$&switch_off rise=1
meas tran cint_start find v(cint) at=4n
let reset_error_mv = 1000 * abs(vref_end - cint_end)
let reset_start_mv = 1000 * (vref_end - cint_start)
print reset_error_mv reset_start_mv
.endc
.end
