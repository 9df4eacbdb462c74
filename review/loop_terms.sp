* loop_terms: the trimmed grid's slope separated into core terms
* ------------------------------------------------------------------------------
* loop_terms.sp        Loop, mirror and leakage terms of the core
* ------------------------------------------------------------------------------
* Terminal currents of the loop devices and the mirror outputs give the error
* terms at each grid point: loop_pct = 100 (I4 I2 / (I1 I3) - 1) over the
* devices' own drain currents, mirror_a_pct and mirror_b_pct from each input
* mirror's output at its real OUT level, node_a_pa and node_b_pa the current
* that IA and IB take from M3 and M2 outside the mirrors, and the drain-source
* voltages of M1 to M4. The output mirror's gain is printed at CINT = 0.9,
* 0.75 and 0.6 V, and M2's gm / Id at 2 and 100 nA
* stands for the loop's inversion level.
.include ../benches/core_tb.spice
.include ../spice/core.spice
.param ia=10n ib=10n code=15

.control
alterparam ia=2n
alterparam ib=8n
reset
op
rusage time
let i1 = @n.xdut.xloop.xm1.nsg13_lv_pmos[ide]
let i2 = @n.xdut.xloop.xm2.nsg13_lv_pmos[ide]
let i3 = @n.xdut.xloop.xm3.nsg13_lv_pmos[ide]
let i4 = @n.xdut.xloop.xm4.nsg13_lv_pmos[ide]
let out_a = @n.xdut.xmira.xc2.nsg13_lv_nmos[ide]
let out_b = @n.xdut.xmirb.xc2.nsg13_lv_nmos[ide]
let loop_r0p25_ib8n_pct = 100 * (i4 * i2 / (i1 * i3) - 1)
let mirror_a_r0p25_ib8n_pct = 100 * (out_a / 2e-9 - 1)
let mirror_b_r0p25_ib8n_pct = 100 * (out_b / 8e-9 - 1)
let node_a_r0p25_ib8n_pa = 1e12 * (i3 - out_a)
let node_b_r0p25_ib8n_pa = 1e12 * (i2 - out_b)
let vsd1_r0p25_ib8n = v(vref) - v(xdut.sum)
let vsd2_r0p25_ib8n = v(vref) - v(xdut.ib)
let vsd3_r0p25_ib8n = v(xdut.xloop.s2) - v(xdut.xloop.d3)
let vsd4_r0p25_ib8n = v(xdut.xloop.s2) - v(xdut.xloop.d4)
print loop_r0p25_ib8n_pct mirror_a_r0p25_ib8n_pct mirror_b_r0p25_ib8n_pct node_a_r0p25_ib8n_pa node_b_r0p25_ib8n_pa
print vsd1_r0p25_ib8n vsd2_r0p25_ib8n vsd3_r0p25_ib8n vsd4_r0p25_ib8n
alterparam ia=25n
alterparam ib=100n
reset
op
rusage time
let i1 = @n.xdut.xloop.xm1.nsg13_lv_pmos[ide]
let i2 = @n.xdut.xloop.xm2.nsg13_lv_pmos[ide]
let i3 = @n.xdut.xloop.xm3.nsg13_lv_pmos[ide]
let i4 = @n.xdut.xloop.xm4.nsg13_lv_pmos[ide]
let out_a = @n.xdut.xmira.xc2.nsg13_lv_nmos[ide]
let out_b = @n.xdut.xmirb.xc2.nsg13_lv_nmos[ide]
let loop_r0p25_ib100n_pct = 100 * (i4 * i2 / (i1 * i3) - 1)
let mirror_a_r0p25_ib100n_pct = 100 * (out_a / 25e-9 - 1)
let mirror_b_r0p25_ib100n_pct = 100 * (out_b / 100e-9 - 1)
let node_a_r0p25_ib100n_pa = 1e12 * (i3 - out_a)
let node_b_r0p25_ib100n_pa = 1e12 * (i2 - out_b)
let vsd1_r0p25_ib100n = v(vref) - v(xdut.sum)
let vsd2_r0p25_ib100n = v(vref) - v(xdut.ib)
let vsd3_r0p25_ib100n = v(xdut.xloop.s2) - v(xdut.xloop.d3)
let vsd4_r0p25_ib100n = v(xdut.xloop.s2) - v(xdut.xloop.d4)
print loop_r0p25_ib100n_pct mirror_a_r0p25_ib100n_pct mirror_b_r0p25_ib100n_pct node_a_r0p25_ib100n_pa node_b_r0p25_ib100n_pa
print vsd1_r0p25_ib100n vsd2_r0p25_ib100n vsd3_r0p25_ib100n vsd4_r0p25_ib100n
alterparam ia=2n
alterparam ib=2n
reset
op
rusage time
let i1 = @n.xdut.xloop.xm1.nsg13_lv_pmos[ide]
let i2 = @n.xdut.xloop.xm2.nsg13_lv_pmos[ide]
let i3 = @n.xdut.xloop.xm3.nsg13_lv_pmos[ide]
let i4 = @n.xdut.xloop.xm4.nsg13_lv_pmos[ide]
let out_a = @n.xdut.xmira.xc2.nsg13_lv_nmos[ide]
let out_b = @n.xdut.xmirb.xc2.nsg13_lv_nmos[ide]
let loop_r1_ib2n_pct = 100 * (i4 * i2 / (i1 * i3) - 1)
let mirror_a_r1_ib2n_pct = 100 * (out_a / 2e-9 - 1)
let mirror_b_r1_ib2n_pct = 100 * (out_b / 2e-9 - 1)
let node_a_r1_ib2n_pa = 1e12 * (i3 - out_a)
let node_b_r1_ib2n_pa = 1e12 * (i2 - out_b)
let vsd1_r1_ib2n = v(vref) - v(xdut.sum)
let vsd2_r1_ib2n = v(vref) - v(xdut.ib)
let vsd3_r1_ib2n = v(xdut.xloop.s2) - v(xdut.xloop.d3)
let vsd4_r1_ib2n = v(xdut.xloop.s2) - v(xdut.xloop.d4)
print loop_r1_ib2n_pct mirror_a_r1_ib2n_pct mirror_b_r1_ib2n_pct node_a_r1_ib2n_pa node_b_r1_ib2n_pa
print vsd1_r1_ib2n vsd2_r1_ib2n vsd3_r1_ib2n vsd4_r1_ib2n
let m2_gm_per_id_r1_ib2n = @n.xdut.xloop.xm2.nsg13_lv_pmos[gm] / i2
print m2_gm_per_id_r1_ib2n
alterparam ia=10n
alterparam ib=10n
reset
op
rusage time
let i1 = @n.xdut.xloop.xm1.nsg13_lv_pmos[ide]
let i2 = @n.xdut.xloop.xm2.nsg13_lv_pmos[ide]
let i3 = @n.xdut.xloop.xm3.nsg13_lv_pmos[ide]
let i4 = @n.xdut.xloop.xm4.nsg13_lv_pmos[ide]
let out_a = @n.xdut.xmira.xc2.nsg13_lv_nmos[ide]
let out_b = @n.xdut.xmirb.xc2.nsg13_lv_nmos[ide]
let loop_r1_ib10n_pct = 100 * (i4 * i2 / (i1 * i3) - 1)
let mirror_a_r1_ib10n_pct = 100 * (out_a / 10e-9 - 1)
let mirror_b_r1_ib10n_pct = 100 * (out_b / 10e-9 - 1)
let node_a_r1_ib10n_pa = 1e12 * (i3 - out_a)
let node_b_r1_ib10n_pa = 1e12 * (i2 - out_b)
let vsd1_r1_ib10n = v(vref) - v(xdut.sum)
let vsd2_r1_ib10n = v(vref) - v(xdut.ib)
let vsd3_r1_ib10n = v(xdut.xloop.s2) - v(xdut.xloop.d3)
let vsd4_r1_ib10n = v(xdut.xloop.s2) - v(xdut.xloop.d4)
print loop_r1_ib10n_pct mirror_a_r1_ib10n_pct mirror_b_r1_ib10n_pct node_a_r1_ib10n_pa node_b_r1_ib10n_pa
print vsd1_r1_ib10n vsd2_r1_ib10n vsd3_r1_ib10n vsd4_r1_ib10n
alterparam ia=100n
alterparam ib=100n
reset
op
rusage time
let i1 = @n.xdut.xloop.xm1.nsg13_lv_pmos[ide]
let i2 = @n.xdut.xloop.xm2.nsg13_lv_pmos[ide]
let i3 = @n.xdut.xloop.xm3.nsg13_lv_pmos[ide]
let i4 = @n.xdut.xloop.xm4.nsg13_lv_pmos[ide]
let out_a = @n.xdut.xmira.xc2.nsg13_lv_nmos[ide]
let out_b = @n.xdut.xmirb.xc2.nsg13_lv_nmos[ide]
let loop_r1_ib100n_pct = 100 * (i4 * i2 / (i1 * i3) - 1)
let mirror_a_r1_ib100n_pct = 100 * (out_a / 100e-9 - 1)
let mirror_b_r1_ib100n_pct = 100 * (out_b / 100e-9 - 1)
let node_a_r1_ib100n_pa = 1e12 * (i3 - out_a)
let node_b_r1_ib100n_pa = 1e12 * (i2 - out_b)
let vsd1_r1_ib100n = v(vref) - v(xdut.sum)
let vsd2_r1_ib100n = v(vref) - v(xdut.ib)
let vsd3_r1_ib100n = v(xdut.xloop.s2) - v(xdut.xloop.d3)
let vsd4_r1_ib100n = v(xdut.xloop.s2) - v(xdut.xloop.d4)
print loop_r1_ib100n_pct mirror_a_r1_ib100n_pct mirror_b_r1_ib100n_pct node_a_r1_ib100n_pa node_b_r1_ib100n_pa
print vsd1_r1_ib100n vsd2_r1_ib100n vsd3_r1_ib100n vsd4_r1_ib100n
let m2_gm_per_id_r1_ib100n = @n.xdut.xloop.xm2.nsg13_lv_pmos[gm] / i2
print m2_gm_per_id_r1_ib100n
alterparam ia=8n
alterparam ib=2n
reset
op
rusage time
let i1 = @n.xdut.xloop.xm1.nsg13_lv_pmos[ide]
let i2 = @n.xdut.xloop.xm2.nsg13_lv_pmos[ide]
let i3 = @n.xdut.xloop.xm3.nsg13_lv_pmos[ide]
let i4 = @n.xdut.xloop.xm4.nsg13_lv_pmos[ide]
let out_a = @n.xdut.xmira.xc2.nsg13_lv_nmos[ide]
let out_b = @n.xdut.xmirb.xc2.nsg13_lv_nmos[ide]
let loop_r4_ib2n_pct = 100 * (i4 * i2 / (i1 * i3) - 1)
let mirror_a_r4_ib2n_pct = 100 * (out_a / 8e-9 - 1)
let mirror_b_r4_ib2n_pct = 100 * (out_b / 2e-9 - 1)
let node_a_r4_ib2n_pa = 1e12 * (i3 - out_a)
let node_b_r4_ib2n_pa = 1e12 * (i2 - out_b)
let vsd1_r4_ib2n = v(vref) - v(xdut.sum)
let vsd2_r4_ib2n = v(vref) - v(xdut.ib)
let vsd3_r4_ib2n = v(xdut.xloop.s2) - v(xdut.xloop.d3)
let vsd4_r4_ib2n = v(xdut.xloop.s2) - v(xdut.xloop.d4)
print loop_r4_ib2n_pct mirror_a_r4_ib2n_pct mirror_b_r4_ib2n_pct node_a_r4_ib2n_pa node_b_r4_ib2n_pa
print vsd1_r4_ib2n vsd2_r4_ib2n vsd3_r4_ib2n vsd4_r4_ib2n
alterparam ia=100n
alterparam ib=25n
reset
op
rusage time
let i1 = @n.xdut.xloop.xm1.nsg13_lv_pmos[ide]
let i2 = @n.xdut.xloop.xm2.nsg13_lv_pmos[ide]
let i3 = @n.xdut.xloop.xm3.nsg13_lv_pmos[ide]
let i4 = @n.xdut.xloop.xm4.nsg13_lv_pmos[ide]
let out_a = @n.xdut.xmira.xc2.nsg13_lv_nmos[ide]
let out_b = @n.xdut.xmirb.xc2.nsg13_lv_nmos[ide]
let loop_r4_ib25n_pct = 100 * (i4 * i2 / (i1 * i3) - 1)
let mirror_a_r4_ib25n_pct = 100 * (out_a / 100e-9 - 1)
let mirror_b_r4_ib25n_pct = 100 * (out_b / 25e-9 - 1)
let node_a_r4_ib25n_pa = 1e12 * (i3 - out_a)
let node_b_r4_ib25n_pa = 1e12 * (i2 - out_b)
let vsd1_r4_ib25n = v(vref) - v(xdut.sum)
let vsd2_r4_ib25n = v(vref) - v(xdut.ib)
let vsd3_r4_ib25n = v(xdut.xloop.s2) - v(xdut.xloop.d3)
let vsd4_r4_ib25n = v(xdut.xloop.s2) - v(xdut.xloop.d4)
print loop_r4_ib25n_pct mirror_a_r4_ib25n_pct mirror_b_r4_ib25n_pct node_a_r4_ib25n_pa node_b_r4_ib25n_pa
print vsd1_r4_ib25n vsd2_r4_ib25n vsd3_r4_ib25n vsd4_r4_ib25n
* output mirror across the CINT swing, ratio 1 at 10 nA
alterparam ia=10n
alterparam ib=10n
foreach level 0.9 0.75 0.6
  alterparam vcint=$level
  reset
  op
  rusage time
  let gain = 100 * (-i(vcint) / @n.xdut.xloop.xm4.nsg13_lv_pmos[ide] - 1)
  echo "out_mirror_cint$level = $&gain"
end
.endc
.end
