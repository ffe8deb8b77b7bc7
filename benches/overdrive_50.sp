tahfoldadc overdrive at 50 MS/s
* ============================================================================
* overdrive_50.sp: slow sine 18 LSB past both ends, 50 MS/s mode
* ============================================================================
* One period in 128 samples from 0.77 to 1.77 V, about 36 samples past each
* end. The top sits 60 mV above vdda at ss_cold, far below the forward
* voltage of the switch junctions.
.param period        = 20n
.param speed_level   = 0
.param tone_bin      = 1
.param amplitude_lsb = 50
.include sine.inc
.end
