tahfoldadc speed change: 200 MS/s, 50 MS/s and back, with the clock of each mode
* ============================================================================
* speed_change.sp: recovery after each change of the speed pin
* ============================================================================
.param period        = 5n
.param speed_level   = {vdd}
.param cycles_first  = 24
.param cycles_low    = 40
.param cycles_back   = 240
.param ramp_lsb_ns   = 0.025

.include converter.inc
.include encoder.inc

* ----------------------------------------------------------------------------
* Mode windows
* ----------------------------------------------------------------------------
* Each window starts on a strobe. The pin moves 1 ns after it, once the
* latches have decided, and the clock takes the new mode's period from
* that strobe on.
.param to_low_at  = {cycles_first * 5n}
.param to_high_at = {to_low_at + cycles_low * 20n}
.param tstop      = {to_high_at + cycles_back * 5n}
.csparam vdd        = {vdd}
.csparam to_low_at  = {to_low_at}
.csparam to_high_at = {to_high_at}

* ----------------------------------------------------------------------------
* Input ramp
* ----------------------------------------------------------------------------
* From 2 LSB above VREFL at half an LSB a 20 ns cycle, so every window sees
* fresh codes
vin vin_s 0 pwl(0 {vrefl_level + 2 * lsb} {tstop} {vrefl_level + (2 + ramp_lsb_ns * 1e9 * tstop) * lsb})

.tran 50p {tstop} 0 250p
.save v(clk) v(vinp) v(vreflp) v(vrefhp) v(speed) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(xadc.nb_fold_x)
.save v(xadc.ph0p) v(xadc.ph0n) v(xadc.ph1p) v(xadc.ph1n) v(xadc.ph2p) v(xadc.ph2n) v(xadc.ph3p)
+ v(xadc.ph3n) v(xadc.ph4p) v(xadc.ph4n) v(xadc.ph5p) v(xadc.ph5n) v(xadc.ph6p) v(xadc.ph6n)
+ v(xadc.ph7p) v(xadc.ph7n) v(xadc.ph8p) v(xadc.ph8n) v(xadc.ph9p) v(xadc.ph9n) v(xadc.ph10p)
+ v(xadc.ph10n) v(xadc.ph11p) v(xadc.ph11n) v(xadc.ph12p) v(xadc.ph12n) v(xadc.ph13p) v(xadc.ph13n)
+ v(xadc.ph14p) v(xadc.ph14n) v(xadc.ph15p) v(xadc.ph15n)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* converter.inc holds the speed pin at a DC level and runs one clock, so
* the pin becomes a PWL here and the clock is replaced at each window.
* The run stops 1 ns before each window, where the clock is low in both
* modes.
.control
set xtrtol=7
set num_threads=1
set wr_singlescale
set wr_vecnames
let low_pin = to_low_at + 1n
let low_end = low_pin + 50p
let high_pin = to_high_at + 1n
let high_end = high_pin + 50p
alter @vspeed[pwl] = [ 0 $&vdd $&low_pin $&vdd $&low_end 0 $&high_pin 0 $&high_end $&vdd ]

let stop_low = to_low_at - 1n
stop when time > $&stop_low
run
delete all
alter @vclk[pulse] = [ 0 $&vdd $&to_low_at 50p 50p 9.95n 20n ]
let stop_high = to_high_at - 1n
stop when time > $&stop_high
resume
delete all
alter @vclk[pulse] = [ 0 $&vdd $&to_high_at 50p 50p 2.45n 5n ]
resume

* Phase amplitude, the rms over the 16 phases times sqrt 2, which does not
* depend on the input for a sinusoidal fold
let phase_power = (v(xadc.ph0p) - v(xadc.ph0n))^2 + (v(xadc.ph1p) - v(xadc.ph1n))^2 +
+ (v(xadc.ph2p) - v(xadc.ph2n))^2 + (v(xadc.ph3p) - v(xadc.ph3n))^2 +
+ (v(xadc.ph4p) - v(xadc.ph4n))^2 + (v(xadc.ph5p) - v(xadc.ph5n))^2 +
+ (v(xadc.ph6p) - v(xadc.ph6n))^2 + (v(xadc.ph7p) - v(xadc.ph7n))^2 +
+ (v(xadc.ph8p) - v(xadc.ph8n))^2 + (v(xadc.ph9p) - v(xadc.ph9n))^2 +
+ (v(xadc.ph10p) - v(xadc.ph10n))^2 + (v(xadc.ph11p) - v(xadc.ph11n))^2 +
+ (v(xadc.ph12p) - v(xadc.ph12n))^2 + (v(xadc.ph13p) - v(xadc.ph13n))^2 +
+ (v(xadc.ph14p) - v(xadc.ph14n))^2 + (v(xadc.ph15p) - v(xadc.ph15n))^2
let amplitude = sqrt(phase_power / 8)
wrdata speed.txt v(clk) v(vinp) v(vreflp) v(vrefhp) v(speed) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ v(xadc.nb_fold_x) amplitude
.endc
.end
