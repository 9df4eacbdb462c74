* ------------------------------------------------------------------------------
* trim_dac.spice      Five-bit steered trim DAC for the reference
* ------------------------------------------------------------------------------

.subckt trim_dac IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SUM VGI VCN VREF VDD VSS

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------

* Gate level shift, same scheme as the photocurrent mirror, drain on VREF.
* On VDD, a supply step moved VGI for about 100 us, and with it I1 and the
* S2 source current.
XF     VREF   IREF  VGI    VSS  sg13_lv_nmos w=0.15u l=14u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long and narrow for about 0.3 V of shift
XFD    VGI    VGI   VSS    VSS  sg13_lv_nmos w=16u l=20u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; about 90 nA, lifts the pole of the large VGI load
XFS    VGI    VCN   VSS    VSS  sg13_lv_nmos w=0.3u l=60u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; current floor from VCN, dominant at slow and cold corners
* Gate tied to VSS on purpose. Its off-state current grows at fast and hot
* corners, where the follower threshold drops, so the shift holds over corners.
XFL    VGI    VSS   VSS    VSS  sg13_lv_nmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* IREF node compensation, about 4 pF on top of the 2 pF pin
XCC    IREF   VSS   cap_cmim w=52u l=52u

* Cascodes are built from one unit (m = units in the branch), so every
* unit drain sits at one level whatever the branch weight
XCR    IREF   VCN   DR     VSS  sg13_lv_nmos w=0.15u l=200u ng=1 m=58 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; W/L = 0.00075 sets DR near 0.18 V

* W/L = 0.0015 keeps VGI above VSS at 170 pA and 70 C. One instance with m = 58
* draws its threshold mismatch with sigma scaled by the whole branch area, as 58
* separate units would add up to, and simulates far faster. The kit draws the
* width error once per instance, so the branch current spread is pessimistic.
XR     DR     VGI   VSS    VSS  sg13_lv_nmos w=0.3u l=200u ng=1 m=58 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 58 units, one LSB each at 10 nA

* ------------------------------------------------------------------------------
* Fixed branch
* ------------------------------------------------------------------------------

XCF    SUM    VCN   DF     VSS  sg13_lv_nmos w=0.15u l=200u ng=1 m=46 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; cascode unit, m = 46
XFX    DF     VGI   VSS    VSS  sg13_lv_nmos w=0.3u l=200u ng=1 m=46 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 46 units, fixed share 46/58 = 0.793, code 12 gives Iref

* ------------------------------------------------------------------------------
* Bit 0
* ------------------------------------------------------------------------------

XC0    K0     VCN   D0     VSS  sg13_lv_nmos w=0.15u l=200u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; cascode unit, m = 1
* 1 reference unit, one instance as for the reference branch
XB0    D0    VGI   VSS    VSS  sg13_lv_nmos w=0.3u l=200u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS0    SUM    TRIM0 K0     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum gate area, because its tunnelling current lands in SUM
XD0    VREF   TB0   K0     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; dump keeps the branch saturated
XIP0   TB0    TRIM0 VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; complement
XIN0   TB0    TRIM0 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; complement

* ------------------------------------------------------------------------------
* Bit 1
* ------------------------------------------------------------------------------

XC1    K1     VCN   D1     VSS  sg13_lv_nmos w=0.15u l=200u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; cascode unit, m = 2
* 2 reference units, one instance as for the reference branch
XB1    D1    VGI   VSS    VSS  sg13_lv_nmos w=0.3u l=200u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1    SUM    TRIM1 K1     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum gate area, because its tunnelling current lands in SUM
XD1    VREF   TB1   K1     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; dump keeps the branch saturated
XIP1   TB1    TRIM1 VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; complement
XIN1   TB1    TRIM1 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; complement

* ------------------------------------------------------------------------------
* Bit 2
* ------------------------------------------------------------------------------

XC2    K2     VCN   D2     VSS  sg13_lv_nmos w=0.15u l=200u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; cascode unit, m = 4
* 4 reference units, one instance as for the reference branch
XB2    D2    VGI   VSS    VSS  sg13_lv_nmos w=0.3u l=200u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2    SUM    TRIM2 K2     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum gate area, because its tunnelling current lands in SUM
XD2    VREF   TB2   K2     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; dump keeps the branch saturated
XIP2   TB2    TRIM2 VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; complement
XIN2   TB2    TRIM2 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; complement

* ------------------------------------------------------------------------------
* Bit 3
* ------------------------------------------------------------------------------

XC3    K3     VCN   D3     VSS  sg13_lv_nmos w=0.15u l=200u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; cascode unit, m = 8
* 8 reference units, one instance as for the reference branch
XB3    D3    VGI   VSS    VSS  sg13_lv_nmos w=0.3u l=200u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3    SUM    TRIM3 K3     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum gate area, because its tunnelling current lands in SUM
XD3    VREF   TB3   K3     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; dump keeps the branch saturated
XIP3   TB3    TRIM3 VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; complement
XIN3   TB3    TRIM3 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; complement

* ------------------------------------------------------------------------------
* Bit 4
* ------------------------------------------------------------------------------

XC4    K4     VCN   D4     VSS  sg13_lv_nmos w=0.15u l=200u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; cascode unit, m = 16
* 16 reference units, one instance as for the reference branch
XB4    D4    VGI   VSS    VSS  sg13_lv_nmos w=0.3u l=200u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4    SUM    TRIM4 K4     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum gate area, because its tunnelling current lands in SUM
XD4    VREF   TB4   K4     VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; dump keeps the branch saturated
XIP4   TB4    TRIM4 VDD    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; complement
XIN4   TB4    TRIM4 VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; complement

.ends trim_dac
