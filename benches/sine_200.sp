tahfoldadc sine at 200 MS/s
* ============================================================================
* sine_200.sp: 128-sample coherent sine at 5/128 fs, 200 MS/s mode
* ============================================================================
.param period        = 5n
.param speed_level   = {vdd}
.param tone_bin      = 5
.param amplitude_lsb = 31
.include sine.inc
.end
