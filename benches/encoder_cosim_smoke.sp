Encoder co-simulation smoke test
* ============================================================================
* encoder_cosim_smoke.sp: encoder in d_cosim with ideal thermometer inputs
* ============================================================================
* Run from the project root after build/encoder.vvp has been compiled.

.param vddd   = 1.8
.param period = 5n

* ----------------------------------------------------------------------------
* Clock, reset and input code
* ----------------------------------------------------------------------------
* clk falls at 2.5 ns + k period. The code changes 50 ps after each rising
* edge and counts LSB above VREFL, so v(code) = 17 means vin in [17, 18).
vclk   clk   0 pulse(0 {vddd} 0 50p 50p {period/2 - 50p} {period})
vrst   rst_n 0 pwl(0 0 6n 0 6.05n {vddd})
vcode  code  0 pwl(0 0
+                 5n   0    5.05n   0
+                 10n  0   10.05n   5
+                 15n  5   15.05n  16
+                 20n 16   20.05n  17
+                 25n 17   25.05n  31
+                 30n 31   30.05n  32
+                 35n 32   35.05n  47
+                 40n 47   40.05n  50
+                 45n 50   45.05n  63
+                 50n 63   50.05n  70
+                 55n 70   55.05n  -5)

* ----------------------------------------------------------------------------
* Ideal comparator outputs
* ----------------------------------------------------------------------------
* Phase p goes high at taps p and p + 32 and low at p + 16 and p + 48.
* Phase 0 has a fifth crossing at tap 64.
.func phase(c, p) { u(c - p + 0.5) - u(c - p - 15.5) + u(c - p - 31.5) - u(c - p - 47.5) }

bfine0   fine0   0 v = {vddd} * (phase(v(code), 0) + u(v(code) - 63.5))
bfine1   fine1   0 v = {vddd} * phase(v(code), 1)
bfine2   fine2   0 v = {vddd} * phase(v(code), 2)
bfine3   fine3   0 v = {vddd} * phase(v(code), 3)
bfine4   fine4   0 v = {vddd} * phase(v(code), 4)
bfine5   fine5   0 v = {vddd} * phase(v(code), 5)
bfine6   fine6   0 v = {vddd} * phase(v(code), 6)
bfine7   fine7   0 v = {vddd} * phase(v(code), 7)
bfine8   fine8   0 v = {vddd} * phase(v(code), 8)
bfine9   fine9   0 v = {vddd} * phase(v(code), 9)
bfine10  fine10  0 v = {vddd} * phase(v(code), 10)
bfine11  fine11  0 v = {vddd} * phase(v(code), 11)
bfine12  fine12  0 v = {vddd} * phase(v(code), 12)
bfine13  fine13  0 v = {vddd} * phase(v(code), 13)
bfine14  fine14  0 v = {vddd} * phase(v(code), 14)
bfine15  fine15  0 v = {vddd} * phase(v(code), 15)
bcoarse0 coarse0 0 v = {vddd} * u(v(code) - 15.5)
bcoarse1 coarse1 0 v = {vddd} * u(v(code) - 31.5)
bcoarse2 coarse2 0 v = {vddd} * u(v(code) - 47.5)

* ----------------------------------------------------------------------------
* Encoder in d_cosim
* ----------------------------------------------------------------------------
* The first node of each list is the top bit of the Verilog vector.
ain  [rst_n clk coarse2 coarse1 coarse0
+     fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8
+     fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]
+    [rst_n_d clk_d coarse2_d coarse1_d coarse0_d
+     fine15_d fine14_d fine13_d fine12_d fine11_d fine10_d fine9_d fine8_d
+     fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d] to_digital
aenc [rst_n_d clk_d coarse2_d coarse1_d coarse0_d
+     fine15_d fine14_d fine13_d fine12_d fine11_d fine10_d fine9_d fine8_d
+     fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d]
+    [d5_d d4_d d3_d d2_d d1_d d0_d] encoder
aout [d5_d d4_d d3_d d2_d d1_d d0_d] [d5 d4 d3 d2 d1 d0] to_analog

.model to_digital adc_bridge in_low = {vddd/2} in_high = {vddd/2}
+                            rise_delay = 10p fall_delay = 10p
.model encoder    d_cosim    simulation = "ivlng" sim_args = ["build/encoder.vvp"]
+                            delay = 100p
.model to_analog  dac_bridge out_low = 0 out_high = {vddd} out_undef = {vddd/2}
+                            input_load = 1f t_rise = 50p t_fall = 50p

* Binary value of the outputs
bcode_out code_out 0 v = u(v(d0) - {vddd/2}) + 2 * u(v(d1) - {vddd/2})
+                      + 4 * u(v(d2) - {vddd/2}) + 8 * u(v(d3) - {vddd/2})
+                      + 16 * u(v(d4) - {vddd/2}) + 32 * u(v(d5) - {vddd/2})

* ----------------------------------------------------------------------------
* Run and read back
* ----------------------------------------------------------------------------
* Input k is held from 5 ns k, latched at 5 ns k + 2.5 ns, reaches d one
* falling edge later and is read at 5 ns k + 10 ns.
.control
set num_threads = 1
save code_out
tran 10p 70n
compose expected values 0 5 16 17 31 32 47 50 63 63 0
let errors = 0
let k = 1
while k <= 11
  let read_time = 5e-9 * k + 10e-9
  let code_read = -1
  meas tran code_read find v(code_out) at = $&read_time
  echo code_$&k = $&code_read
  if code_read ne expected[k - 1]
    let errors = errors + 1
  end
  let k = k + 1
end
echo smoke_errors = $&errors
.endc

.end
