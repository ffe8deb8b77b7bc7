tahfoldadc ramp at 50 MS/s
* ============================================================================
* ramp_50.sp: full-scale ramp, 50 MS/s mode
* ============================================================================
.param period        = 20n
.param speed_level   = 0
.param ramp_samples  = 256
.param ramp_step_lsb = 0.25
.include ramp.inc
.end
