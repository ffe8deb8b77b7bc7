* ============================================================================
* ramp.inc: 256-sample full-scale ramp through the converter
* ============================================================================
* Sample k is taken on the falling clk edge at (k + 0.5) period. The first
* warmup samples fall below the range and are dropped by the post script, so
* sample n = k - warmup sees VREFL + (0.125 + 0.25 n) LSB.

.include converter.inc
.include encoder.inc

.param warmup  = 3
.param samples = 256
.param cycles  = {warmup + samples + 3}
.param step    = {lsb / 4}
.param first   = {vrefl_level + lsb / 8 - warmup * step}
.param tstop   = {cycles * period}

vin vin_s 0 pwl(0 {first - step / 2} {tstop} {first + step * (tstop / period - 0.5)})

.tran 50p {tstop}
.save v(clk) v(vinp) v(vreflp) v(vrefhp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vdda)

* ----------------------------------------------------------------------------
* Analog supply power
* ----------------------------------------------------------------------------
.meas tran vdda_current avg i(vdda) from={warmup * period} to={tstop}
.meas tran vdda_power_mw param='-vdda_current * vdd * 1000'

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp.txt v(clk) v(vinp) v(vreflp) v(vrefhp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
