tahfoldadc overdrive at 50 MS/s
* ============================================================================
* overdrive_50.sp: slow sine 11 LSB past both ends, 50 MS/s mode
* ============================================================================
* One period in 128 samples from 0.84 to 1.70 V, which stays below vdda at
* ss_cold. About 29 samples sit past each end.
.param period        = 20n
.param speed_level   = 0
.param tone_bin      = 1
.param amplitude_lsb = 43
.include sine.inc
.end
