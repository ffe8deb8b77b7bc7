tahfoldadc probe near Nyquist at 200 MS/s
* ============================================================================
* probe_200.sp: sampler error and phase residue, 200 MS/s mode
* ============================================================================
.param period      = 5n
.param speed_level = {vdd}
.include probe.inc
.end
