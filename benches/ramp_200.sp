tahfoldadc ramp at 200 MS/s
* ============================================================================
* ramp_200.sp: full-scale ramp, 200 MS/s mode
* ============================================================================
.param period        = 5n
.param speed_level   = {vdd}
.param ramp_samples  = 256
.param ramp_step_lsb = 0.25
.include ramp.inc
.end
