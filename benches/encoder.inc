* ============================================================================
* encoder.inc: encoder co-simulated in Icarus through d_cosim
* ============================================================================
* Vector order is {rst_n, clk, coarse[2:0], fine[15:0]} in and d[5:0] out,
* first node to the top bit. Every bridge states its delays, because the
* XSPICE default of 1 ns would shift the sampling.

vrst rst_n 0 pwl(0 0 {period} 0 {period + 50p} {vddd})

aencin [rst_n clk coarse2 coarse1 coarse0 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]
+      [rst_n_d clk_d coarse2_d coarse1_d coarse0_d fine15_d fine14_d fine13_d fine12_d fine11_d fine10_d fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d] to_digital
aenc   [rst_n_d clk_d coarse2_d coarse1_d coarse0_d fine15_d fine14_d fine13_d fine12_d fine11_d fine10_d fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d]
+      [d5_d d4_d d3_d d2_d d1_d d0_d] encoder
aencout [d5_d d4_d d3_d d2_d d1_d d0_d] [d5 d4 d3 d2 d1 d0] to_analog

.model to_digital adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p
.model encoder    d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder.vvp"] delay=100p
.model to_analog  dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} input_load=1f t_rise=50p t_fall=50p
