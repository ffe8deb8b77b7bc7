tahfoldadc 16-cycle run at 200 MS/s
* ============================================================================
* short_200.sp: 16-cycle ramp segment for run-time scaling
* ============================================================================
.param period        = 5n
.param speed_level   = {vdd}
.param ramp_samples  = 10
.param ramp_step_lsb = 6
.include ramp.inc
.end
