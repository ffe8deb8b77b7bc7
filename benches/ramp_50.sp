tahfoldadc ramp at 50 MS/s
* ============================================================================
* ramp_50.sp: full-scale ramp, 50 MS/s mode
* ============================================================================
.param period      = 20n
.param speed_level = 0
.include ramp.inc
.end
