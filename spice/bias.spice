* ------------------------------------------------------------------------------
* bias.spice          Cascode, pMOS and comparator bias from VGI
* ------------------------------------------------------------------------------

.subckt bias VGI VCN VBP IBS VREF VDD VSS

* pMOS gate bias
* Each 2u/10u pMOS unit on VBP carries about 22 nA at typical. The
* sink is cascoded from VREF, because VBP follows VDD and an uncascoded sink
* moved every source unit by 2% for a 50 mV supply step. The diode carries as
* much as the S2 source, so that VBP keeps up with a VDD step.
XNB  NB   VGI  VSS  VSS  sg13_lv_nmos w=3.7u l=4u ng=1 m=10 as=1.258p ad=1.258p ps=8.08u pd=8.08u ; ten 3.7u/4u units, 215 nA tt, 178 nA ss_cold, 238 nA ff_hot
XNC  VBP  VREF NB   VSS  sg13_lv_nmos w=4u l=40u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; 4u/40u cascode, NB moves 0.7 mV per 50 mV
XPB  VBP  VBP  VDD  VDD  sg13_lv_pmos w=2u l=10u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; ten source units, as in the loop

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
