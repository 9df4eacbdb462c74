* ------------------------------------------------------------------------------
* tl_loop.spice        Translinear ratio loop with output mirror
* ------------------------------------------------------------------------------

.subckt tl_loop SUM IB IA CINT VREF VDD VSS VCN VBP

* ==============================================================================
* Translinear quad
* ==============================================================================

* Every loop device is four 10u/1.5u fingers (W/L = 27), one instance with
* m = 4, whose mismatch the kit scales by the whole area. Fingers wider than
* 10u lose most of their current per square in the model. A larger W/L lowers
* the inversion level but adds drain junction and tunnelling leakage that
* grows with W, and at mos_ff 70 C that error dominates (W/L = 400 gave 16%
* at 2 nA in schematic simulation), so the width is kept small.

* M1, I1 from S1
XM1     SUM   P     VREF  VREF  sg13_lv_pmos w=10u l=1.5u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* M2, I_B from S1
XM2     IB    Q     VREF  VREF  sg13_lv_pmos w=10u l=1.5u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* M3, I_A from S2
XM3     D3    Q     S2    VREF  sg13_lv_pmos w=10u l=1.5u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* M4, Iout from S2
XM4     D4    P     S2    VREF  sg13_lv_pmos w=10u l=1.5u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ==============================================================================
* Drain cascodes of M3 and M4
* ==============================================================================

* Without them, M4's drain follows OUTIN from 0.34 to 0.60 V over the ratio
* range, and at ff_hot its drain leakage and output conductance moved the
* trimmed grid by +1.7% at ratio 0.25 and -1.2% at ratio 4 (core alone). The
* gates sit one follower shift below P and Q, so both drains stay about that
* shift below S2 at every ratio. Each cascode has its well on its source,
* so its drain leakage returns to the branch it belongs to.
XM3C    IA    IB    D3    D3    sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; small gate, little tunnelling into IB
XM4C    OUTIN SUM   D4    D4    sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matched to XM3C

* Starting guesses for the operating point only. With a mismatch draw at
* ss_cold (seed 18, code 23) Newton, gmin and source stepping all stalled with
* both cascodes off; the solution found from here is the circuit's own.
.nodeset v(D3)=0.7 v(D4)=0.7

* ==============================================================================
* Gate followers
* ==============================================================================

* 4u/1u with the well on its source, about 0.2 V of shift at 40 nA. Gate
* tunnelling of the 10u/1u followers drew 13 pA from IB at ff_hot, 0.7% of
* I_B at 2 nA.
XF1     VSS   SUM   P     P     sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XF2     VSS   IB    Q     Q     sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* follower bias, two 20 nA units each
XBP     P     VBP   VDD   VDD   sg13_lv_pmos w=2u l=10u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBQ     Q     VBP   VDD   VDD   sg13_lv_pmos w=2u l=10u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ==============================================================================
* S2 flipped voltage follower
* ==============================================================================

* source, ten 20 nA units
XS      S2    VBP   VDD   VDD   sg13_lv_pmos w=2u l=10u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* X buffer. A shunt gated straight from X leaked tens of pA into X through
* its gate at 70 C. This follower has a small pMOS gate, and its shift
* cancels most of the corner drift of the nMOS stack below.
XFX     VSS   IA    XB    XB    sg13_lv_pmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 10u/0.5u, low shift
XBX     XB    VBP   VDD   VDD   sg13_lv_pmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 20 nA unit

* shunt stack, X stays within 0.3 V to S2 - 4 UT for 55 to 195 nA
XSH     S2    XB    SB    VSS   sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; weak inversion, small gm
XSD     SB    SB    VSS   VSS   sg13_lv_nmos w=1u l=80u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; long diode sets the level

* ==============================================================================
* Output mirror
* ==============================================================================

XOUT    OUTIN CINT  VCN   VREF  VSS   pd_mirror

* ==============================================================================
* Compensation and decoupling
* ==============================================================================

* A shift of X on a supply step reaches Iout as its charge through M3, times
* I1 / I_B, so XCX is kept small. The S2 loop keeps 82 deg with it.
XCX     IA    VSS   cap_cmim w=20u l=20u   ; 0.6 pF, dominant pole of the S2 loop
XCS     SUM   VSS   cap_cmim w=26u l=26u   ; 1 pF, dominant pole of the M1 follower loop
XCB     IB    VSS   cap_cmim w=45u l=45u   ; 3 pF, M2 follower loop at 100 nA
XCO     OUTIN VSS   cap_cmim w=26u l=26u   ; 1 pF, output mirror loop at 48 nA
XCBP    VBP   VDD   cap_cmim w=20u l=20u   ; 0.6 pF, holds the sources on VDD ripple

.ends tl_loop
