* cosim: channel PULSE counted by the window counter through d_cosim
* ------------------------------------------------------------------------------
* cosim.sp             Channel into the window counter, one short window
* ------------------------------------------------------------------------------
.include channel_tb.spice
.include ../spice/core.spice
.include ../spice/channel_loaded.spice

.param ia=40n ib=10n code=12
VDDSRC   supply    0        {vdd}
VREFSRC  vref_src  0        {vref}
XDUT     vdd vss vref iref pda pdb trim4 trim3 trim2 trim1 trim0 pulse channel
CPULSE   pulse     vss      50f
.ic v(xdut.cint)=0.9

* clk and reset
VCLK     clk_src   0        PULSE(0 {vdd} 15.259u 2n 2n 15.257u 30.517578u)
RCLK     clk_src   clk      50
VRST     rst_n     0        PWL(0 0 5u 0 5.002u {vdd})

* counter in Icarus, WINDOW_CLKS = 16
* The bridges switch at one threshold, because an unknown level between two
* would reach the counter as an extra PULSE edge.
ATODIG   [clk rst_n pulse] [clk_d rst_d pulse_d] to_digital
ACOUNT   [clk_d rst_d pulse_d]
+        [valid_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] counter
ATOANA   [valid_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+        [valid c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_analog
BCODE    count     0        V = 2048*v(c11) + 1024*v(c10) + 512*v(c9) + 256*v(c8) + 128*v(c7) + 64*v(c6)
+                             + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
RCOUNT   count     0        1meg

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog  dac_bridge out_low=0 out_high=1
.model counter    d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/counter_cosim.vvp"]

* 18 clk edges after the release: the window's 16 and two for the strobe
.control
save pulse clk rst_n valid count
tran 100n 540u 0 200n
rusage time
wrdata cosim.pulse v(pulse)
wrdata cosim.clk v(clk)
wrdata cosim.rst v(rst_n)
wrdata cosim.valid v(valid)
wrdata cosim.count v(count)
.endc
.end
