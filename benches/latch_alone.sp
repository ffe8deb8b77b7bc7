latch_alone: decision time of the latch alone at 1 mV
* ============================================================================
* latch_alone.sp: latch decision time at 1 mV on its own inputs
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/latch.spice

.param vdd    = 1.8
.param period = 5n
.param edge   = 150p
.param vcm    = 1.40
.param vstep  = 1m
.option temp  = 27
.csparam vdd = {vdd}

* ----------------------------------------------------------------------------
* Supply and strobe
* ----------------------------------------------------------------------------
* The strobe edge is the 145 to 178 ps that the clock driver gives clk_latch
* with the former latches, so that this row measures the latch alone.
vdda    vdda    0  {vdd}
vclk    clksrc  0  pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk    clksrc  clk  50

* ----------------------------------------------------------------------------
* Input, sign alternating each strobe
* ----------------------------------------------------------------------------
* One preamp load segment on each input, at the preamp's output common mode
vdiff   vd  0  pwl(0 {vstep}
+ {1*period} {vstep}   {1*period+50p} {-vstep}
+ {2*period} {-vstep}  {2*period+50p} {vstep}
+ {3*period} {vstep}   {3*period+50p} {-vstep})
vcm     cm    0  {vcm}
einp    srcp  cm  vd  0  0.5
einn    srcn  cm  vd  0  -0.5
xrsp    srcp  inp  0  sky130_fd_pr__res_high_po  w=1.41  l=24.5
xrsn    srcn  inn  0  sky130_fd_pr__res_high_po  w=1.41  l=24.5
xdut    vdda  0  clk  inp  inn  q  latch
.ic v(xdut.x)={vdd} v(xdut.y)=0

* Encoder input and wire on q
xcq     q  0  sky130_fd_pr__cap_mim_m3_1  w=2.7  l=2.7

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
* Strobe 2 sees -1 mV and gives a falling q, strobe 3 +1 mV and a rising q.
.control
set num_threads=1
save clk q
tran 5p 20n

let half = vdd/2
meas tran tl2 when v(clk)=half rise=2
meas tran tl3 when v(clk)=half rise=3
meas tran tq2 when v(q)=half fall=1 from=7.5n
meas tran tq3 when v(q)=half rise=1 from=12.5n

let fall = (tq2 - tl2)*1e12
let rise = (tq3 - tl3)*1e12
let decision = fall
if rise > fall
  let decision = rise
end
echo "decision_ps = $&decision"
echo "decision_fall_ps = $&fall"
echo "decision_rise_ps = $&rise"
.endc
.end
