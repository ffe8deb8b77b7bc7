tahfoldadc probe near Nyquist at 50 MS/s
* ============================================================================
* probe_50.sp: sampler error and phase residue, 50 MS/s mode
* ============================================================================
.param period      = 20n
.param speed_level = 0
.include probe.inc
.end
