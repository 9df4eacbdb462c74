* ------------------------------------------------------------------------------
* comparator.spice     Five-transistor OTA comparator with inverter
* ------------------------------------------------------------------------------

.subckt comparator INP INN TRIP IBS VDD VSS

* ------------------------------------------------------------------------------
* Bias from IBS
* ------------------------------------------------------------------------------

* The tail is built from the 0.3u/8u unit at 100 nA. Its error is common to
* both sides of the pair, so its units share one instance.
XMPB0  IBS   IBS   VDD  VDD  sg13_lv_pmos w=1u     l=4u     ng=1 m=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; 10 nA diode
XMPB1  VBN   IBS   VDD  VDD  sg13_lv_pmos w=1u     l=4u     ng=1 m=10 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; 10 units, 100 nA
XMNB0  VBN   VBN   VSS  VSS  sg13_lv_nmos w=0.3u   l=8u     ng=1 m=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 100 nA diode unit
XMNT   TAIL  VBN   VSS  VSS  sg13_lv_nmos w=0.3u   l=8u     ng=1 m=15 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 15 units, 1.5 uA: delay within 40 ns, channel within 4 uW

* ------------------------------------------------------------------------------
* Input pair and mirror load
* ------------------------------------------------------------------------------

* Each finger is its own instance, because fingers copied with m would share
* one mismatch draw. The pair is dummy-A-B-B-A-dummy, A the INN fingers; the
* B fingers share the OUTA strip in the middle. The load pair is drawn the
* same way in its own diffusion.
XM1A   OUTA  INP   TAIL VSS  sg13_lv_nmos w=8u     l=3u     ng=1 m=1  as=2.72p  ad=1.36p  ps=8.68u pd=4.34u  ; 48 um2 a side, 0.8 mV of offset sigma
XM1B   OUTA  INP   TAIL VSS  sg13_lv_nmos w=8u     l=3u     ng=1 m=1  as=2.72p  ad=1.36p  ps=8.68u pd=4.34u  ; second finger, weak inversion
XM2A   DIOA  INN   TAIL VSS  sg13_lv_nmos w=8u     l=3u     ng=1 m=1  as=1.36p  ad=2.72p  ps=4.34u pd=8.68u  ; matched to XM1
XM2B   DIOA  INN   TAIL VSS  sg13_lv_nmos w=8u     l=3u     ng=1 m=1  as=1.36p  ad=2.72p  ps=4.34u pd=8.68u  ; matched to XM1
XM3A   DIOA  DIOA  VDD  VDD  sg13_lv_pmos w=0.4u   l=2u     ng=1 m=1  as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; strong inversion: load share of the offset below 0.9 mV
XM3B   DIOA  DIOA  VDD  VDD  sg13_lv_pmos w=0.4u   l=2u     ng=1 m=1  as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; second finger
XM4A   OUTA  DIOA  VDD  VDD  sg13_lv_pmos w=0.4u   l=2u     ng=1 m=1  as=0.136p ad=0.068p ps=1.48u pd=0.74u  ; matched to XM3, shared drain strip
XM4B   OUTA  DIOA  VDD  VDD  sg13_lv_pmos w=0.4u   l=2u     ng=1 m=1  as=0.136p ad=0.068p ps=1.48u pd=0.74u  ; matched to XM3

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------

* The pull-down draws current only while TRIP is high. XMP5 is short, so its
* gate keeps OUTA light and fast. A short pull-up tracks the long load poorly,
* and the sink's length makes up for it: at 0.52 um the sink follows XMP5 over
* process and temperature, so the switching point stays within 0.05 mV of the
* crossing from 0 to 70 C and at both corners. The slowest ramp sees no early
* TRIP only because of that match, and the sink width sets it.
XMP5   TRIP  OUTA  VDD  VDD  sg13_lv_pmos w=0.6u   l=0.175u ng=1 m=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; small gate on OUTA
XMNSA  TRIP  VBN   VSS  VSS  sg13_lv_nmos w=1.025u l=0.52u  ng=1 m=1  as=0.349p ad=0.174p ps=2.73u pd=1.37u  ; sink, balances XMP5 at the crossing
XMNSB  TRIP  VBN   VSS  VSS  sg13_lv_nmos w=1.025u l=0.52u  ng=1 m=1  as=0.349p ad=0.174p ps=2.73u pd=1.37u  ; second finger, shared drain strip

.ends comparator
