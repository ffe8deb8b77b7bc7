tahfoldadc speed change: slow ramp at 50 MS/s, speed pin high, low, then high again
* ============================================================================
* speed_change.sp: code recovery after each change of the speed pin
* ============================================================================
.param period        = 20n
.param speed_level   = {vdd}
.param cycles        = 100
.param to_low_cycle  = 10
.param to_high_cycle = 45
.param ramp_lsb      = 0.5

.include converter.inc
.include encoder.inc

.csparam vdd        = {vdd}
.csparam period     = {period}
.csparam to_low_at  = {to_low_cycle * period + 2n}
.csparam to_high_at = {to_high_cycle * period + 2n}

* ----------------------------------------------------------------------------
* Input ramp
* ----------------------------------------------------------------------------
* From 2 LSB above VREFL at half an LSB a cycle, so every window sees
* fresh codes
.param tstop = {cycles * period}
vin vin_s 0 pwl(0 {vrefl_level + 2 * lsb} {tstop} {vrefl_level + (2 + ramp_lsb * cycles) * lsb})

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* converter.inc holds the speed pin at a DC level, so it becomes a PWL here.
* Each change comes 2 ns after a strobe, once the latches have decided, so
* the sample before it is complete and the next one is the first after it.
.tran 50p {tstop} 0 250p
.save v(clk) v(vinp) v(vreflp) v(vrefhp) v(speed) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let low_end = to_low_at + 50p
let high_end = to_high_at + 50p
alter @vspeed[pwl] = [ 0 $&vdd $&to_low_at $&vdd $&low_end 0 $&to_high_at 0 $&high_end $&vdd ]
run
wrdata speed.txt v(clk) v(vinp) v(vreflp) v(vrefhp) v(speed) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
