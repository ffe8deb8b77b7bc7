tahfoldadc overdrive at 200 MS/s
* ============================================================================
* overdrive_200.sp: slow sine 18 LSB past both ends, 200 MS/s mode
* ============================================================================
* One period in 128 samples from 0.77 to 1.77 V, about 36 samples past each
* end. The top sits 60 mV above vdda at ss_cold, far below the forward
* voltage of the switch junctions.
.param period        = 5n
.param speed_level   = {vdd}
.param tone_bin      = 1
.param amplitude_lsb = 50
.include sine.inc
.end
