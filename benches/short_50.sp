tahfoldadc 16-cycle run at 50 MS/s
* ============================================================================
* short_50.sp: 16-cycle ramp segment for run-time scaling
* ============================================================================
.param period        = 20n
.param speed_level   = 0
.param ramp_samples  = 10
.param ramp_step_lsb = 6
.include ramp.inc
.end
