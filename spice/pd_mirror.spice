* ------------------------------------------------------------------------------
* pd_mirror.spice     Cascoded 1:1 photocurrent mirror
* ------------------------------------------------------------------------------

.subckt pd_mirror IN OUT VCN VREF VSS

* Matched pair
* W*L = 320 um^2 for matching; W/L = 0.05 keeps Vgs above 35 mV at 500 pA
XM1  D1  G    VSS  VSS  sg13_lv_nmos w=4u    l=80u  ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM2  D2  G    VSS  VSS  sg13_lv_nmos w=4u    l=80u  ng=1 m=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* Cascodes
* L = 40u for an intrinsic gain near 80, so D1 and D2 track within a few mV
XC1  IN  VCN  D1   VSS  sg13_lv_nmos w=10u   l=40u  ng=1 m=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
XC2  OUT VCN  D2   VSS  sg13_lv_nmos w=10u   l=40u  ng=1 m=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u

* Gate level shift
* Narrow and long for about 0.3 V of shift at 25 nA; small gate area keeps
* tunnelling current out of IN below 1 pA at typical. The drain is on VREF,
* because on VDD a 50 mV supply step moved IN by 0.17 mV, and the photodiode
* charge that this moved passed through the mirror.
XF   VREF IN  G    VSS  sg13_lv_nmos w=0.15u l=14u  ng=1 m=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
* Diode load, about 0.25x the input current, lifts the gate pole at 100 nA
XD   G   G    VSS  VSS  sg13_lv_nmos w=1u    l=20u  ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* Current floor from VCN, dominant at slow and cold corners
XS   G   VCN  VSS  VSS  sg13_lv_nmos w=0.3u  l=60u  ng=1 m=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
* Gate tied to VSS on purpose. Its off-state current grows at fast and hot
* corners, where the follower threshold drops, so the shift holds over corners.
XL   G   VSS  VSS  VSS  sg13_lv_nmos w=16u   l=1u   ng=1 m=1 as=5.44p  ad=5.44p  ps=32.68u pd=32.68u

* Input node compensation
* About 1.9 pF makes IN the dominant pole when only a few hundred fF load it
XCC  IN  VSS  cap_cmim w=36u l=36u

.ends pd_mirror
