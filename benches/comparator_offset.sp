comparator_offset: input-referred offset and preamp gain in both speed modes
* ============================================================================
* comparator_offset.sp: comparator offset and preamp gain, both modes
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/comparator.spice
.include ../cells/clock_driver.spice

.param vdd     = 1.8
.param fast    = 1
.param period  = 5n
.param vcm     = 1.35
.param span    = 12m
.param strobes = 96
.option temp   = 27

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* fast = 1 ties nb_x to nb and closes the load switches (200 MS/s)
vdda    vdda  0  {vdd}
ibias   vdda  nb  37.5u
xdiode  nb    nb  0  0  sky130_fd_pr__nfet_01v8  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
enbx    nb_x  0  nb  0  {fast}
vspeed  speed_b  0  {(1-fast)*vdd}

* ----------------------------------------------------------------------------
* Clock, 50 ohm source
* ----------------------------------------------------------------------------
vclk    clksrc  0  pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
rclk    clksrc  clk  50
xclk    vdda  0  clk  clk_th  clk_thb  clk_latch  clock_driver

* ----------------------------------------------------------------------------
* Differential ramp at the fine-phase common mode, up and then down
* ----------------------------------------------------------------------------
* About 3 kOhm of interpolator output impedance on each input
vdiff   vd    0  pwl(0 {-span} {(strobes+1)*period} {span} {2*(strobes+1)*period} {-span})
vcm     cm    0  {vcm}
einp    srcp  cm  vd  0  0.5
einn    srcn  cm  vd  0  -0.5
xrsp    srcp  inp  0  sky130_fd_pr__res_high_po  w=1.41  l=12
xrsn    srcn  inn  0  sky130_fd_pr__res_high_po  w=1.41  l=12
xdut    vdda  0  inp  inn  clk_latch  nb  nb_x  speed_b  q  comparator
.ic v(xdut.xlat.x)={vdd} v(xdut.xlat.y)=0

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
* The first strobe that returns q = 1 on the way up, and the first that
* returns q = 0 on the way down, set the two thresholds, each taken half a
* ramp step before the input at that strobe. The offset is their mean and
* the hysteresis their difference, so a latch that remembers its last
* decision shows up. The numbers below repeat span, strobes and period,
* because parameters do not reach the control block.
.control
set num_threads=1
save q xdut.outp xdut.outn inp srcp

* 200 MS/s
dc vdiff -2m 2m 4m
let gain = (v(xdut.outp)[1] - v(xdut.outn)[1] - v(xdut.outp)[0] + v(xdut.outn)[0])/4m
set gain_200 = "$&gain"
tran 20p 970n
let slope = 24m/(97*5n)
meas tran tq when v(q)=0.9 rise=1
let k = floor((tq - 2.5n)/5n)
let rising = 1e3*(-12m + slope*k*5n)
meas tran tqd when v(q)=0.9 fall=1 from=485n
let k = floor((tqd - 2.5n)/5n)
let falling = 1e3*(12m - slope*(k*5n - 485n))
let offset = (rising + falling)/2
let hysteresis = rising - falling
set offset_200 = "$&offset"
set hysteresis_200 = "$&hysteresis"
let kick = 1e3*vecmax(abs(v(inp) - v(srcp)))
set kick_200 = "$&kick"

* 50 MS/s
alterparam fast = 0
alterparam period = 20n
reset
dc vdiff -2m 2m 4m
let gain = (v(xdut.outp)[1] - v(xdut.outn)[1] - v(xdut.outp)[0] + v(xdut.outn)[0])/4m
set gain_50 = "$&gain"
tran 50p 3880n
let slope = 24m/(97*20n)
meas tran tq when v(q)=0.9 rise=1
let k = floor((tq - 10n)/20n)
let rising = 1e3*(-12m + slope*k*20n)
meas tran tqd when v(q)=0.9 fall=1 from=1940n
let k = floor((tqd - 10n)/20n)
let falling = 1e3*(12m - slope*(k*20n - 1940n))
let offset = (rising + falling)/2
let hysteresis = rising - falling
set offset_50 = "$&offset"
set hysteresis_50 = "$&hysteresis"

echo "offset_200_mv = $offset_200"
echo "offset_50_mv = $offset_50"
echo "hysteresis_200_mv = $hysteresis_200"
echo "hysteresis_50_mv = $hysteresis_50"
echo "preamp_gain_200 = $gain_200"
echo "preamp_gain_50 = $gain_50"
echo "kickback_mv = $kick_200"
.endc
.end
