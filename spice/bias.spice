* ------------------------------------------------------------------------------
* bias.spice          Cascode, pMOS and comparator bias from VGI
* ------------------------------------------------------------------------------

.subckt bias VGI VCN VBP IBS VDD VSS

* pMOS gate bias
* Sized so that a 2u/10u pMOS on VBP with 0.3 V across it carries 20 nA
XNB  VBP  VGI  VSS  VSS  sg13_lv_nmos w=3u l=4u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* Same geometry as the loop source units
XPB  VBP  VBP  VDD  VDD  sg13_lv_pmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cascode gate
* One 20 nA source unit feeds a replica of the input pair and its cascode
XPC  VCN  VBP  VDD  VDD  sg13_lv_pmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Cascode replica, sets the cascode Vgs term of VCN
XV2  VCN  VCN  NV   VSS  sg13_lv_nmos w=10u l=40u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* Input pair replica, sets the drain level under every cascode
XV1  NV   NV   VSS  VSS  sg13_lv_nmos w=2.5u l=80u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* Comparator bias sink
* Cascoded, because IBS moves between 0.6 and 0.95 V
XIC  IBS  VCN  NI   VSS  sg13_lv_nmos w=10u l=40u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* Sized for a 10 nA copy of IREF at typical
XIS  NI   VGI  VSS  VSS  sg13_lv_nmos w=2.55u l=4u ng=1 m=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u

.ends bias
