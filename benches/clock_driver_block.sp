clock_driver_block: retrack delay and strobe edge of the clock driver
* ============================================================================
* clock_driver_block.sp: clock edges of the clock_driver into its loads
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/track_hold.spice
.include ../cells/clock_driver.spice

.param vdd    = 1.8
.param period = 5n
.option temp  = 27
.csparam vdd  = {vdd}

* ----------------------------------------------------------------------------
* Supply and clock, 50 ohm source
* ----------------------------------------------------------------------------
vdda    vdda    0  {vdd}
vclk    clksrc  0  pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
rclk    clksrc  clk  50
xclk    vdda  0  clk  clk_th  clk_thb  clk_latch  clock_driver

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Strobe line, 19 latches and wire, as in the track_hold testbench
xcl     clk_latch  0  sky130_fd_pr__cap_mim_m3_1  w=14  l=14

* Switch clocks: the track_hold at mid-range with its folder load, and the
* top-level wire estimates of the converter testbenches
vvin    vinsrc  0  1.27
rvin    vinsrc  vin  50
xth     vdda  0  vin  clk_th  clk_thb  held  track_hold
xch     held  0  sky130_fd_pr__cap_mim_m3_1  w=14.1  l=14.1
cwth    clk_th   0  30f
cwthb   clk_thb  0  30f

* ----------------------------------------------------------------------------
* Run and measure, on the third cycle
* ----------------------------------------------------------------------------
.control
set num_threads=1
save clk clk_latch clk_th clk_thb
tran 5p 20n
let half = vdd/2
meas tran tc3 when v(clk)=half rise=3
meas tran tf3 when v(clk)=half fall=3
meas tran tl3 when v(clk_latch)=half rise=3
meas tran tr3 when v(clk_th)=half rise=3
meas tran tthf3 when v(clk_th)=half fall=3
meas tran tthbr3 when v(clk_thb)=half rise=3
meas tran tlr10 when v(clk_latch)=0.1*vdd rise=3
meas tran tlr90 when v(clk_latch)=0.9*vdd rise=3

let retrack_delay_ps = (tr3 - tl3)*1e12
let strobe_delay_ps = (tl3 - tc3)*1e12
let sample_delay_ps = (tthf3 - tf3)*1e12
let th_skew_ps = (tthbr3 - tthf3)*1e12
let strobe_edge_ps = (tlr90 - tlr10)*1e12
echo "retrack_delay_ps = $&retrack_delay_ps"
echo "strobe_delay_ps = $&strobe_delay_ps"
echo "sample_delay_ps = $&sample_delay_ps"
echo "th_skew_ps = $&th_skew_ps"
echo "strobe_edge_ps = $&strobe_edge_ps"
.endc
.end
