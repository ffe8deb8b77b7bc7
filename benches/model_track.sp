model_track: track time constant and retrack delay of the track-and-hold
* ============================================================================
* model_track.sp: track-and-hold bandwidth for the model
* ============================================================================
* Hand runs only: sign-off drops these lines and supplies its own.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/clock_driver.spice
.include ../cells/track_hold.spice
.param vdd     = 1.8
.option temp   = 27
.csparam vdd   = {vdd}

.param period  = 5n

* ----------------------------------------------------------------------------
* Supply and clock, 50 ohm source
* ----------------------------------------------------------------------------
vdda    vdda    0       {vdd}
vclk    clk_s   0       pulse(0 {vdd} {period / 2} 50p 50p {period / 2 - 50p} {period})
rclk    clk_s   clk     50
xclock  vdda 0 clk clk_th clk_thb clk_latch clock_driver

* 19 latches and wire on the strobe line
xcl     clk_latch 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ----------------------------------------------------------------------------
* Input and switch
* ----------------------------------------------------------------------------
* vin steps up in the first hold and down in the second, so each step is
* tracked from the following strobe on.
vvin    vin_s   0       pwl(0 1.00 5.5n 1.00 5.55n 1.60 10.5n 1.60 10.55n 1.00)
rvin    vin_s   vin     50
xth     vdda 0 vin clk_th clk_thb held track_hold

* 0.4 pF of folder and coarse preamp gates
xch     held 0 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
.control
set num_threads=1
save held clk clk_th
tran 10p 15n 0 10p
let half = vdd / 2
meas tran up10 when v(held)=1.06 rise=1 from=7.5n
meas tran up90 when v(held)=1.54 rise=1 from=7.5n
meas tran down90 when v(held)=1.54 fall=1 from=12.5n
meas tran down10 when v(held)=1.06 fall=1 from=12.5n
meas tran clock_rise when v(clk)=$&half rise=2
meas tran switch_rise when v(clk_th)=$&half rise=2
let tau_up = (up90 - up10) / ln(9)
let tau_down = (down10 - down90) / ln(9)
let delay = switch_rise - clock_rise
echo "track_tau_up_s = $&tau_up"
echo "track_tau_down_s = $&tau_down"
echo "track_delay_s = $&delay"
.endc
.end
