tahfoldadc ramp at 200 MS/s
* ============================================================================
* ramp_200.sp: full-scale ramp, 200 MS/s mode
* ============================================================================
.param period      = 5n
.param speed_level = {vdd}
.include ramp.inc
.end
