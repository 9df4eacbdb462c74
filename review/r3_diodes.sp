* r3_diodes: level-shifted diodes from 2 to 100 nA
* ------------------------------------------------------------------------------
* r3_diodes.sp         Mirror and reference diodes over current
* ------------------------------------------------------------------------------
* pd_mirror serves as both input mirrors and as the output mirror, so one
* sweep covers all three. The IREF diode is swept through the trim DAC.
VDDSRC   vdd   0    {vdd}
VREFSRC  vref  0    {vref}
VIBS     ibs   0    0.8

* photocurrent mirror with its photodiode, output held at mid swing
XPD      in    vref  dpantenna l=110u w=110u
IIN      vref  in    10n
VOUT     out   0     0.75
XMIR     in    out   vcn  vref  0  pd_mirror

* trim DAC at code 15 with its IREF diode swept, SUM held at 0.4 V
IREF     vdd   iref  10n
VSUM     sum   0     0.4
XDAC     iref  0 vdd vdd vdd vdd  sum vgi vcn vref vdd 0  trim_dac
XBIAS    vgi   vcn  vbp  ibs  vref  vdd  0  bias

.control
dc iin 2n 101n 0.5n
let out_current = -i(vout)
meas dc out_2n find out_current at=2n
meas dc out_10n find out_current at=10n
meas dc out_100n find out_current at=100n
let mirror_gain_2n = out_2n / 2n
let mirror_gain_10n = out_10n / 10n
let mirror_gain_100n = out_100n / 100n
let mirror_gain_change_pct = 100 * (mirror_gain_100n - mirror_gain_2n) / mirror_gain_10n
let vds_input_device = v(xmir.d1)
let vds_input_cascode = v(in) - v(xmir.d1)
meas dc vds_input_2n find vds_input_device at=2n
meas dc vds_input_100n find vds_input_device at=100n
meas dc vds_cascode_2n find vds_input_cascode at=2n
meas dc vds_cascode_100n find vds_input_cascode at=100n
meas dc vin_2n find v(in) at=2n
meas dc vin_100n find v(in) at=100n
print mirror_gain_2n mirror_gain_10n mirror_gain_100n mirror_gain_change_pct

dc iref 2n 101n 0.5n
let sum_current = -i(vsum)
meas dc sum_2n find sum_current at=2n
meas dc sum_10n find sum_current at=10n
meas dc sum_100n find sum_current at=100n
let dac_gain_2n = sum_2n / 2n
let dac_gain_10n = sum_10n / 10n
let dac_gain_100n = sum_100n / 100n
let dac_gain_change_pct = 100 * (dac_gain_100n - dac_gain_2n) / dac_gain_10n
let vds_reference_unit = v(xdac.dr)
meas dc vds_reference_2n find vds_reference_unit at=2n
meas dc vds_reference_100n find vds_reference_unit at=100n
print dac_gain_2n dac_gain_10n dac_gain_100n dac_gain_change_pct
.endc
.end
