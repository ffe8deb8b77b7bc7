* ============================================================================
* ramp.inc: 256-sample full-scale ramp through the converter
* ============================================================================
* Sample k is taken on the falling clk edge at (k + 0.5) period. The first
* warmup samples fall below the range and are dropped by the post script, so
* sample n = k - warmup sees VREFL + (n + 0.5) step, a 0.125 LSB offset
* for the quarter-LSB steps of the full ramps.

.include converter.inc
.include encoder.inc

.param warmup  = 3
.param samples = {ramp_samples}
.param cycles  = {warmup + samples + 3}
.param step    = {lsb * ramp_step_lsb}
.param first   = {vrefl_level + step / 2 - warmup * step}
.param tstop   = {cycles * period}

vin vin_s 0 pwl(0 {first - step / 2} {tstop} {first + step * (tstop / period - 0.5)})

.tran 50p {tstop} 0 {period / 20}
.save v(clk) v(vinp) v(vreflp) v(vrefhp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.save i(vdda) v(vdda) v(window)

* ----------------------------------------------------------------------------
* Analog supply power
* ----------------------------------------------------------------------------
* The window start reaches .control through a dummy source, because a .meas
* card in the netlist makes ngspice load the d_cosim instance a second time,
* which leaves the encoder with no ports.
vwindow window 0 {warmup * period}

.control
* ngspice lowers trtol to 1 for the whole circuit once the encoder's XSPICE
* devices are in it. xtrtol = 7 sets it back to the block benches' value.
set xtrtol=7
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata ramp.txt v(clk) v(vinp) v(vreflp) v(vrefhp) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
let window_start = v(window)[0]
let window_end = time[length(time) - 1]
meas tran vdda_current avg i(vdda) from=$&window_start to=$&window_end
let vdda_power_mw = -vdda_current * v(vdda)[0] * 1000
print vdda_power_mw
.endc
