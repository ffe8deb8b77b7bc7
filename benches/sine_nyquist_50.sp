tahfoldadc sine near Nyquist at 50 MS/s
* ============================================================================
* sine_nyquist_50.sp: 128-sample sine at 63/128 fs, 50 MS/s mode
* ============================================================================
.param period        = 20n
.param speed_level   = 0
.param tone_bin      = 63
.param amplitude_lsb = 31
.include sine.inc
.end
