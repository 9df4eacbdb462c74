* ------------------------------------------------------------------------------
* comparator.spice     Five-transistor OTA comparator with inverter
* ------------------------------------------------------------------------------

.subckt comparator INP INN TRIP IBS VDD VSS

* ------------------------------------------------------------------------------
* Bias from IBS
* ------------------------------------------------------------------------------

* Ratios use unit devices, because narrow nMOS sizes carry a width effect. The
* nMOS units are 4u long because the tail drain follows the input common mode.
* With 2u units the tail ran 28% above its ratio at ff_hot, and 17% with 4u.
XMPB0  IBS   IBS   VDD  VDD  sg13_lv_pmos w=1u     l=4u   ng=1 m=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; 10 nA diode, long for low Vds error
XMPB1  VBN   IBS   VDD  VDD  sg13_lv_pmos w=1u     l=4u   ng=1 m=5  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; 5 units, 50 nA
XMNB0  VBN   VBN   VSS  VSS  sg13_lv_nmos w=0.5u   l=4u   ng=1 m=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; 50 nA diode unit, half width keeps the density
XMNT   TAIL  VBN   VSS  VSS  sg13_lv_nmos w=0.5u   l=4u   ng=1 m=19 as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; 19 units, 0.83 to 1.29 uA over corners, power cap

* ------------------------------------------------------------------------------
* Input pair and mirror load
* ------------------------------------------------------------------------------

XM1    OUTA  INP   TAIL VSS  sg13_lv_nmos w=4u     l=2u   ng=1 m=1  as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u  ; weak inversion, small gate on VTH and CINT
XM2    DIOA  INN   TAIL VSS  sg13_lv_nmos w=4u     l=2u   ng=1 m=1  as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u  ; matched to XM1
XM3    DIOA  DIOA  VDD  VDD  sg13_lv_pmos w=0.3u   l=0.48u ng=1 m=1 as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; moderate inversion, low gm for offset, small drain on OUTA
XM4    OUTA  DIOA  VDD  VDD  sg13_lv_pmos w=0.3u   l=0.48u ng=1 m=1 as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; matched to XM3

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------

* The pull-down is a 0.5 uA current source, so the inverter draws nothing while
* TRIP is low. XMP5 is a 1.25x copy of XM4, which puts TRIP at VDD/2 about
* 0.12 mV before the inputs cross on a 2.5 nA ramp (schematic, typical).
* Keep the sink at ten units. With nine, TRIP rose 0.4 mV early, and at 2.6 nA
* and ff_hot the reset began before CINT had reached VTH.
XMP5   TRIP  OUTA  VDD  VDD  sg13_lv_pmos w=0.375u l=0.48u ng=1 m=1 as=0.1275p ad=0.1275p ps=1.43u  pd=1.43u  ; 1.25x XM4, small gate and overlap on OUTA
XMNS   TRIP  VBN   VSS  VSS  sg13_lv_nmos w=0.5u   l=4u   ng=1 m=10 as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; 10 units, about half the tail

.ends comparator
