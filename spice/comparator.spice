* ------------------------------------------------------------------------------
* comparator.spice     Five-transistor OTA comparator with inverter
* ------------------------------------------------------------------------------

.subckt comparator INP INN TRIP IBS VDD VSS

* ------------------------------------------------------------------------------
* Bias from IBS
* ------------------------------------------------------------------------------

* All nMOS ratios use one 0.3u/8u unit at 100 nA. When TRIP switches, the sink's
* drain is at VDD/2 and the tail's near 0.35 V, and the long unit keeps the
* effect of that difference on the sink-to-tail ratio nearly equal at every
* corner. 100 nA units keep the count of sink drains on TRIP low.
XMPB0  IBS   IBS   VDD  VDD  sg13_lv_pmos w=1u     l=4u     ng=1 m=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; 10 nA diode
XMPB1  VBN   IBS   VDD  VDD  sg13_lv_pmos w=1u     l=4u     ng=1 m=10 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; 10 units, 100 nA
XMNB0  VBN   VBN   VSS  VSS  sg13_lv_nmos w=0.3u   l=8u     ng=1 m=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 100 nA diode unit
XMNT   TAIL  VBN   VSS  VSS  sg13_lv_nmos w=0.3u   l=8u     ng=1 m=10 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 10 units, 1.0 uA, power cap at ff_hot

* ------------------------------------------------------------------------------
* Input pair and mirror load
* ------------------------------------------------------------------------------

* XM1 is the middle pair of fingers in a dummy-A-B-B-A-dummy diffusion, so its
* drain on OUTA is one shared strip.
XM1    OUTA  INP   TAIL VSS  sg13_lv_nmos w=2u     l=2u     ng=1 m=2  as=0.76p  ad=0.38p  ps=4.76u pd=2.38u ; weak inversion, same gate area as before on VTH
XM2    DIOA  INN   TAIL VSS  sg13_lv_nmos w=2u     l=2u     ng=1 m=2  as=0.38p  ad=0.76p  ps=2.38u pd=4.76u ; matched to XM1, same load on CINT as before
XM3    DIOA  DIOA  VDD  VDD  sg13_lv_pmos w=0.3u   l=0.175u ng=1 m=1  as=0.057p ad=0.102p ps=0.68u pd=1.28u ; short: small gates and drain
XM4    OUTA  DIOA  VDD  VDD  sg13_lv_pmos w=0.3u   l=0.175u ng=1 m=1  as=0.057p ad=0.102p ps=0.68u pd=1.28u ; matched to XM3, small drain on OUTA

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------

* The pull-down is a current source, so the inverter draws nothing while TRIP is
* low. XMP5's gate and Miller capacitance on OUTA set most of the delay, so it
* is as short as XM4. Its fingers are wider than XM4's on purpose: the
* narrow-width shift of the current differs between the process corners, and
* 0.38 um against 0.3 um cancels the corner spread that the drain voltages leave
* between XMP5 and XM4 and between sink and tail. At balance XMP5 carries a
* little more than the sink, so TRIP starts up before the crossing and the slow
* ramp still crosses VDD/2 after it.
XMP5   TRIP  OUTA  VDD  VDD  sg13_lv_pmos w=0.38u  l=0.175u ng=1 m=2  as=0.129p ad=0.072p ps=1.44u pd=0.76u ; 2.5x XM4, drain strip shared
XMNS   TRIP  VBN   VSS  VSS  sg13_lv_nmos w=0.3u   l=8u     ng=1 m=13 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 13 units, 1.3 uA while TRIP is high

.ends comparator
