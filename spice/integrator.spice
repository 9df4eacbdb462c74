* ------------------------------------------------------------------------------
* integrator.spice     Integrating capacitor, reset switch, threshold divider
* ------------------------------------------------------------------------------

.subckt integrator CINT VTH RSTB VREF VSS

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------

* The MIM is 37 fF short of 1.667 pF. The switch drain, the comparator input and
* 20 fF of output-mirror drain and wiring make up the rest (schematic, typical).
XCINT  CINT  VSS   cap_cmim w=32.91u l=32.91u                                                             ; 1.630 pF, holds 0.5 pC over 0.3 V with parasitics

* ------------------------------------------------------------------------------
* Reset switch
* ------------------------------------------------------------------------------

XMRST  CINT  RSTB  VREF  VREF  sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tau about 3 ns, 7 tau inside the shortest 34 ns pulse

* ------------------------------------------------------------------------------
* Threshold divider
* ------------------------------------------------------------------------------

* Each unit is folded into eight stripes of the layout's l, with bends of ps
* between them. The model's length, 8 l + 7 (2 weff / 1.85 + ps), is the 300 um
* of a straight unit to within 4 ppm.
XRTOP  VREF  VTH   VSS   rhigh w=0.5u l=36.715u b=7 ps=0.4u                                              ; 1 MOhm unit, 0.3 uA typical, 0.46 uA at res_bcs 70 C
XRBOT1 VTH   MID   VSS   rhigh w=0.5u l=36.715u b=7 ps=0.4u                                              ; matched unit
XRBOT2 MID   VSS   VSS   rhigh w=0.5u l=36.715u b=7 ps=0.4u                                              ; matched unit
XCVTH  VTH   VSS   cap_cmim w=36.5u l=36.5u                                                               ; 2 pF, comparator kick on VTH near 1 mV

.ends integrator
