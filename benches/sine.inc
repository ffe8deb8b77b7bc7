* ============================================================================
* sine.inc: 128-sample coherent sine through the converter
* ============================================================================
* The including deck sets period, speed_level, tone_bin and amplitude_lsb.
* An amplitude of 31 LSB stays 1 LSB inside full scale, so that the
* reference drop never clips the tone. At tone_bin 63 consecutive samples
* step by up to 62 LSB, so every block must settle a near full-scale step
* within one clock.

.include converter.inc
.include encoder.inc

.param warmup    = 3
.param samples   = 128
.param cycles    = {warmup + samples + 3}
.param tstop     = {cycles * period}
.param fin       = {tone_bin / (samples * period)}
.param amplitude = {amplitude_lsb * lsb}

vin vin_s 0 sin({(vrefh_level + vrefl_level) / 2} {amplitude} {fin} 0 0 10)

.tran 50p {tstop} 0 {period / 20}
.save v(clk) v(vinp) v(vreflp) v(vrefhp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.save i(vdda) v(vdda) v(window)

* Power window from the first valid sample, passed as in ramp.inc
vwindow window 0 {warmup * period}

.control
* As in the ramps, xtrtol stands in for the trtol that XSPICE forces to 1
set xtrtol=7
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata sine.txt v(clk) v(vinp) v(vreflp) v(vrefhp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
let window_start = v(window)[0]
let window_end = time[length(time) - 1]
meas tran vdda_current avg i(vdda) from=$&window_start to=$&window_end
let vdda_power_mw = -vdda_current * v(vdda)[0] * 1000
print vdda_power_mw
.endc
