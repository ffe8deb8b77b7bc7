tahfoldadc sine near Nyquist at 200 MS/s
* ============================================================================
* sine_nyquist.sp: 128-sample sine at 63/128 fs, 200 MS/s mode
* ============================================================================
.param period        = 5n
.param speed_level   = {vdd}
.param tone_bin      = 63
.param amplitude_lsb = 31
.include sine.inc
.end
