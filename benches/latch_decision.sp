latch_decision: StrongARM decision time at 1 mV and retrack margin
* ============================================================================
* latch_decision.sp: decision time and retrack margin at 1 mV
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/comparator.spice
.include ../cells/clock_driver.spice
.include ../cells/track_hold.spice

.param vdd    = 1.8
.param period = 5n
.param vcm    = 1.35
.param vstep  = 1m
.option temp  = 27
.csparam vdd = {vdd}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdda    vdda  0  {vdd}
vddc    vddc  0  {vdd}
vddl    vddl  0  {vdd}
ibias   vdda  nb  37.5u
xdiode  nb    nb  0  0  sky130_fd_pr__nfet_01v8  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
vnbx    nb_x  nb  0
vspeed  speed_b  0  0

* ----------------------------------------------------------------------------
* Clock, 50 ohm source
* ----------------------------------------------------------------------------
vclk    clksrc  0  pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
rclk    clksrc  clk  50
* Own supplies for the clock driver and the 18 load latches, to read their
* current
xclk    vddc  0  clk  clk_th  clk_thb  clk_latch  clock_driver

* Strobe wire of the top level
cwclkl  clk_latch  0  150f

* ----------------------------------------------------------------------------
* Track-and-hold with its load, as the clk_th load
* ----------------------------------------------------------------------------
vvin    vinsrc  0  1.27
rvin    vinsrc  vin  50
xth     vdda  0  vin  clk_th  clk_thb  held  track_hold
xch     held  0  sky130_fd_pr__cap_mim_m3_1  w=35.3  l=35.3

* ----------------------------------------------------------------------------
* Comparator under test, sign of the input alternating each strobe
* ----------------------------------------------------------------------------
* The input steps at each falling clk edge, ahead of the strobe it serves.
* Strobe 5 sees -200 mV and strobe 6 +1 mV, to show overdrive recovery
* within one hold phase.
vdiff   vd  0  pwl(0 {vstep}
+ {1*period} {vstep}   {1*period+50p} {-vstep}
+ {2*period} {-vstep}  {2*period+50p} {vstep}
+ {3*period} {vstep}   {3*period+50p} {-vstep}
+ {4*period} {-vstep}  {4*period+50p} -200m
+ {5*period} -200m     {5*period+50p} {vstep})
* About 3 kOhm of interpolator output impedance on each input
vcm     cm    0  {vcm}
einp    srcp  cm  vd  0  0.5
einn    srcn  cm  vd  0  -0.5
xrsp    srcp  inp  0  sky130_fd_pr__res_high_po  w=1.41  l=12
xrsn    srcn  inn  0  sky130_fd_pr__res_high_po  w=1.41  l=12
xdut    vdda  0  inp  inn  clk_latch  nb  nb_x  speed_b  q  comparator
.ic v(xdut.xlat.x)={vdd} v(xdut.xlat.y)=0

* Encoder input and wire on q
xcq     q  0  sky130_fd_pr__cap_mim_m3_1  w=2.7  l=2.7

* ----------------------------------------------------------------------------
* Other 18 latches on the strobe line
* ----------------------------------------------------------------------------
vlp     lp  0  1.40
vln     ln  0  1.39
xl1     vddl  0  clk_latch  lp  ln  q1   latch
xl2     vddl  0  clk_latch  lp  ln  q2   latch
xl3     vddl  0  clk_latch  lp  ln  q3   latch
xl4     vddl  0  clk_latch  lp  ln  q4   latch
xl5     vddl  0  clk_latch  lp  ln  q5   latch
xl6     vddl  0  clk_latch  lp  ln  q6   latch
xl7     vddl  0  clk_latch  lp  ln  q7   latch
xl8     vddl  0  clk_latch  lp  ln  q8   latch
xl9     vddl  0  clk_latch  lp  ln  q9   latch
xl10    vddl  0  clk_latch  lp  ln  q10  latch
xl11    vddl  0  clk_latch  lp  ln  q11  latch
xl12    vddl  0  clk_latch  lp  ln  q12  latch
xl13    vddl  0  clk_latch  lp  ln  q13  latch
xl14    vddl  0  clk_latch  lp  ln  q14  latch
xl15    vddl  0  clk_latch  lp  ln  q15  latch
xl16    vddl  0  clk_latch  lp  ln  q16  latch
xl17    vddl  0  clk_latch  lp  ln  q17  latch
xl18    vddl  0  clk_latch  lp  ln  q18  latch

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
.control
set num_threads=1
save clk clk_latch clk_th clk_thb q vddc#branch vddl#branch
tran 10p 31n

let half = vdd/2
meas tran iclock avg i(vddc) from=10n to=20n
meas tran ilatches avg i(vddl) from=10n to=20n

* strobes 3 and 4, at 12.5 ns and 17.5 ns, give one rising and one falling q
meas tran tl3 when v(clk_latch)=half rise=3
meas tran tl4 when v(clk_latch)=half rise=4
meas tran tl6 when v(clk_latch)=half rise=6
meas tran tq3 when v(q)=half cross=3
meas tran tq4 when v(q)=half cross=4
meas tran tq5 when v(q)=half rise=3
meas tran tr3 when v(clk_th)=half rise=3
meas tran tr4 when v(clk_th)=half rise=4
meas tran tc3 when v(clk)=half rise=3
meas tran tf3 when v(clk)=half fall=3
meas tran tthf3 when v(clk_th)=half fall=3
meas tran tthbr3 when v(clk_thb)=half rise=3
meas tran tlr10 when v(clk_latch)=0.1*vdd rise=3
meas tran tlr90 when v(clk_latch)=0.9*vdd rise=3

let dec3 = tq3 - tl3
let dec4 = tq4 - tl4
let decision = dec3
if dec4 > dec3
  let decision = dec4
end
let margin = tr3 - tq3
if tr4 - tq4 < margin
  let margin = tr4 - tq4
end

let decision_ps   = decision*1e12
let decision_rise_ps = dec3*1e12
let decision_fall_ps = dec4*1e12
let retrack_margin_ps = margin*1e12
let recovery_decision_ps = (tq5 - tl6)*1e12
let strobe_delay_ps = (tl3 - tc3)*1e12
let retrack_delay_ps = (tr3 - tl3)*1e12
let sample_delay_ps = (tthf3 - tf3)*1e12
let th_skew_ps = (tthbr3 - tthf3)*1e12
let strobe_edge_ps = (tlr90 - tlr10)*1e12

echo "decision_ps = $&decision_ps"
echo "decision_rise_ps = $&decision_rise_ps"
echo "decision_fall_ps = $&decision_fall_ps"
echo "retrack_margin_ps = $&retrack_margin_ps"
echo "recovery_decision_ps = $&recovery_decision_ps"
echo "strobe_delay_ps = $&strobe_delay_ps"
echo "retrack_delay_ps = $&retrack_delay_ps"
echo "sample_delay_ps = $&sample_delay_ps"
echo "th_skew_ps = $&th_skew_ps"
echo "strobe_edge_ps = $&strobe_edge_ps"
let clock_driver_ua = -1e6*iclock
let latch_ua = -1e6*ilatches/18
echo "clock_driver_ua = $&clock_driver_ua"
echo "latch_ua = $&latch_ua"
.endc
.end
