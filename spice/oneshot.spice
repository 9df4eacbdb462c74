* ------------------------------------------------------------------------------
* oneshot.spice     Self-timed reset pulse generator
* ------------------------------------------------------------------------------

.subckt oneshot TRIP RSTB PULSE VDD VSS

* ------------------------------------------------------------------------------
* TRIP squaring
* ------------------------------------------------------------------------------

* The first stage is long-channel. TRIP crosses slowly at low Iout, and a sharp
* stage here made the simulator stall with 200 ns maximum steps. Its widths are
* small, because its gate charge holds TRIP near the threshold while TRIPB swings.
XMAP   TRIPB TRIP  VDD   VDD  sg13_lv_pmos w=0.75u l=0.5u ng=1 m=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; long, soft edge on a slow TRIP, small load on TRIP
XMAN   TRIPB TRIP  VSS   VSS  sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; minimum width, threshold 0.58 V with XMAP, junctions as drawn
XMBP   SET   TRIPB VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
XMBN   SET   TRIPB VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic

* ------------------------------------------------------------------------------
* Hold node
* ------------------------------------------------------------------------------

* SET empties HOLD at once, and HOLD refills through the resistor once TRIP has
* returned. No latch is used, because with 200 ns maximum steps the simulator
* set a latch up to one step early. The only state is the charge on CHOLD,
* which starts empty at power-up and so gives one reset pulse.
XMDN   HOLD  SET   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; empties 0.5 pF in under 1 ns
* The 100 kOhm is drawn as six straight segments side by side. Their five extra
* pairs of heads add 0.7%, so each segment is 32.27 um, not 32.5 um, which keeps
* the 99.16 kOhm of one 195 um bar at typical.
XRHOLD1 VDD  RH1   VSS   rppd w=0.5u l=32.27u b=0                                                    ; 100 kOhm in all, rppd for its tight corners
XRHOLD2 RH1  RH2   VSS   rppd w=0.5u l=32.27u b=0                                                    ; segment
XRHOLD3 RH2  RH3   VSS   rppd w=0.5u l=32.27u b=0                                                    ; segment
XRHOLD4 RH3  RH4   VSS   rppd w=0.5u l=32.27u b=0                                                    ; segment
XRHOLD5 RH4  RH5   VSS   rppd w=0.5u l=32.27u b=0                                                    ; segment
XRHOLD6 RH5  HOLD  VSS   rppd w=0.5u l=32.27u b=0                                                    ; segment
XCHOLD HOLD  VSS   cap_cmim w=18.2u l=18.2u                                                          ; 0.5 pF, 34 to 50 ns pulse over corners

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------

XMCP   ACTIVE HOLD VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; threshold near VDD/2
XMCN   ACTIVE HOLD VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; threshold near VDD/2
XMRP   RSTB  ACTIVE VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the reset switch gate
XMRN   RSTB  ACTIVE VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the reset switch gate
XMPP   PULSE RSTB  VDD   VDD  sg13_lv_pmos w=4u   l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 50 fF in under 1 ns
XMPN   PULSE RSTB  VSS   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 50 fF in under 1 ns

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------

* The output edges draw tens of uA. Without local charge the supply node can stall
* the simulator's time step when VDD arrives through a resistor alone.
XCDEC  VDD   VSS   cap_cmim w=26u l=26u                                                              ; 1 pF local reservoir

.ends oneshot
