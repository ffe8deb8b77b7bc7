track_hold_block: track settling and pedestal at 200 MS/s
* ============================================================================
* track_hold_block.sp: settling and pedestal of the track_hold alone
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/clock_driver.spice
.include ../cells/track_hold.spice

.param vdd    = 1.8
.param period = 5n
.option temp  = 27

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
vdda    vdda    0  {vdd}
vclk    clksrc  0  pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
rclk    clksrc  clk  50
xclk    vdda  0  clk  clk_th  clk_thb  clk_latch  clock_driver

* Strobe line load, 19 latches and wire
xcl     clk_latch  0  sky130_fd_pr__cap_mim_m3_1  w=14  l=14

* ----------------------------------------------------------------------------
* Input, 50 ohm source
* ----------------------------------------------------------------------------
* Seven static levels for the pedestal, then a 0.64 V fall and a 0.6 V rise,
* each in the hold phase ahead of the sample that it tests. The rise comes
* after the fallen sample is read, 0.1 ns before the strobe, so that the
* fallen sample shows its settling and the rise shows the feedthrough.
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

* ----------------------------------------------------------------------------
* Switch and its load
* ----------------------------------------------------------------------------
* 0.4 pF stands in for 17 folder gates and 3 coarse preamp gates
xth     vdda  0  vin  clk_th  clk_thb  held  track_hold
xch     held  0  sky130_fd_pr__cap_mim_m3_1  w=14.1  l=14.1

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
* Settling error is the held value after a step less the held value of the
* same static level, so the pedestal cancels out of it. Feedthrough is the
* move of the held node for the 0.6 V rise during the hold, in percent.
.control
set num_threads=1
save held vin clk_th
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

meas tran sdown find v(held) at=117.3n
meas tran sthrough find v(held) at=117.5n
meas tran sup find v(held) at=122.3n
meas tran t10 when v(held)=1.06 rise=1 from=117.5n
meas tran t90 when v(held)=1.54 rise=1 from=117.5n
let err = vector(2)
let err[0] = 100*abs(sdown - h1)
let err[1] = 100*abs(sup - h5)
let err200 = vecmax(err)
let tau = 1e12*(t90 - t10)/ln(9)
let through = 100*(sthrough - sdown)/0.6

echo "settle_err_200_lsb = $&err200"
echo "track_tau_ps = $&tau"
echo "feedthrough_pct = $&through"
echo "pedestal_max_lsb = $&ped_max"
echo "pedestal_spread_lsb = $&ped_spread"
.endc
.end
