track_hold: on resistance, track settling, time constant and pedestal
* ============================================================================
* track_hold.sp: switch resistance, settling and pedestal
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/clock_driver.spice
.include ../cells/track_hold.spice

.param vdd    = 1.8
.param period = 5n
.option temp  = 27
.csparam vdd  = {vdd}

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
* vclkdc lifts clk to vdd for the on-resistance sweep only
vdda    vdda    0  {vdd}
vclk    clksrc  0  pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
vclkdc  clkdc   clksrc  0
rclk    clkdc   clk  50
xclk    vdda  0  clk  clk_th  clk_thb  clk_latch  clock_driver

* Strobe line load, 19 latches and wire
xcl     clk_latch  0  sky130_fd_pr__cap_mim_m3_1  w=14  l=14

* ----------------------------------------------------------------------------
* Input, 50 ohm source
* ----------------------------------------------------------------------------
* Seven static levels for the pedestal, then a 0.64 V fall and a 0.6 V rise
* placed in the hold phase ahead of the last two samples.
vvin    vinsrc  0  pwl(0 0.90
+ 18n 0.90    18.05n 1.00
+ 33n 1.00    33.05n 1.10
+ 48n 1.10    48.05n 1.27
+ 63n 1.27    63.05n 1.45
+ 78n 1.45    78.05n 1.60
+ 93n 1.60    93.05n 1.64
+ 110.5n 1.64 110.55n 1.00
+ 117.35n 1.00 117.4n 1.60)
rvin    vinsrc  vin  50
itest   held    0  0

* ----------------------------------------------------------------------------
* Switch and its load
* ----------------------------------------------------------------------------
* 0.4 pF stands in for 17 folder gates and 3 coarse preamp gates
xth     vdda  0  vin  clk_th  clk_thb  held  track_hold
xch     held  0  sky130_fd_pr__cap_mim_m3_1  w=14.1   l=14.1

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
.control
set num_threads=1
save held vin clk_th

* on resistance, clk held high, 50 uA drawn through the switch
let vhi = vdd
alter vclkdc dc = $&vhi
alter itest dc = 50u
dc vvin 0.90 1.64 0.01
let ron = (v(vin) - v(held))/50u
let ron_max = vecmax(ron)
set ron_max_ohm = "$&ron_max"
alter vclkdc dc = 0
alter itest dc = 0

* 200 MS/s: pedestal at seven levels, then both steps
* Settling error is the held value after a step less the held value of the
* same static level, so the pedestal cancels out of it.
tran 10p 123n
meas tran h0 find v(held) at=17.3n
meas tran h1 find v(held) at=32.3n
meas tran h2 find v(held) at=47.3n
meas tran h3 find v(held) at=62.3n
meas tran h4 find v(held) at=77.3n
meas tran h5 find v(held) at=92.3n
meas tran h6 find v(held) at=107.3n
let ped = vector(7)
let ped[0] = 100*(h0 - 0.90)
let ped[1] = 100*(h1 - 1.00)
let ped[2] = 100*(h2 - 1.10)
let ped[3] = 100*(h3 - 1.27)
let ped[4] = 100*(h4 - 1.45)
let ped[5] = 100*(h5 - 1.60)
let ped[6] = 100*(h6 - 1.64)
let ped_max = vecmax(abs(ped))
let ped_spread = vecmax(ped) - vecmin(ped)
set pedestal_max = "$&ped_max"
set pedestal_spread = "$&ped_spread"
set held_low = "$&h1"
set held_high = "$&h5"
set held_under = "$&h0"
set held_over = "$&h6"
meas tran sdown find v(held) at=117.3n
meas tran sup find v(held) at=122.3n
meas tran t10 when v(held)=1.06 rise=1 from=117.5n
meas tran t90 when v(held)=1.54 rise=1 from=117.5n
let err = vector(2)
let err[0] = 100*abs(sdown - h1)
let err[1] = 100*abs(sup - h5)
let err200 = vecmax(err)
let tau = 1e12*(t90 - t10)/ln(9)
set settle_200 = "$&err200"
set tau_ps = "$&tau"

* 50 MS/s: both steps with the longer track phase, then three holds of
* 9 ns against a far input. Each step of the input comes in the hold before
* the sample that it tests, after the sample before it is read. Droop is the
* move of the held value from 0.2 ns after the far input arrives to the end
* of the hold. Feedthrough is the held value then less that of the same
* static level, in percent of the input's step.
alterparam period = 20n
reset
alter @vvin[pwl] = [ 0 1.64 20.5n 1.64 20.55n 1.00 49.35n 1.00 49.4n 1.60 80.5n 1.60 80.55n 1.00 90.5n 1.00 90.55n 1.64 100.5n 1.64 100.55n 0.90 110.5n 0.90 120.5n 0.90 120.55n 1.64 ]
tran 20p 130n
meas tran sdown find v(held) at=49n
meas tran sup find v(held) at=69n
let err = vector(2)
let err[0] = 100*abs(sdown - $held_low)
let err[1] = 100*abs(sup - $held_high)
let err50 = vecmax(err)
set settle_50 = "$&err50"
meas tran hrev1 find v(held) at=80.75n
meas tran hrev find v(held) at=89n
meas tran hover1 find v(held) at=100.75n
meas tran hover find v(held) at=109n
meas tran hunder1 find v(held) at=120.75n
meas tran hunder find v(held) at=129n
let droop_rev = 100*(hrev - hrev1)
let droop_over = 100*(hover - hover1)
let droop_under = 100*(hunder - hunder1)
let through = 100*(hrev1 - $held_high)/(1.00 - 1.60)
set feedthrough = "$&through"
set droop_rev_50 = "$&droop_rev"
set droop_over_50 = "$&droop_over"
set droop_under_50 = "$&droop_under"

echo "ron_max_ohm = $ron_max_ohm"
echo "settle_err_200_lsb = $settle_200"
echo "settle_err_50_lsb = $settle_50"
echo "droop_high_in_low_50_lsb = $droop_rev_50"
echo "droop_over_range_50_lsb = $droop_over_50"
echo "droop_under_range_50_lsb = $droop_under_50"
echo "feedthrough_pct = $feedthrough"
echo "track_tau_ps = $tau_ps"
echo "pedestal_max_lsb = $pedestal_max"
echo "pedestal_spread_lsb = $pedestal_spread"
.endc
.end
