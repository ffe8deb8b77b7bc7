tahfoldadc overdrive at 200 MS/s
* ============================================================================
* overdrive_200.sp: slow sine 11 LSB past both ends, 200 MS/s mode
* ============================================================================
* One period in 128 samples from 0.84 to 1.70 V, which stays below vdda at
* ss_cold. About 29 samples sit past each end.
.param period        = 5n
.param speed_level   = {vdd}
.param tone_bin      = 1
.param amplitude_lsb = 43
.include sine.inc
.end
