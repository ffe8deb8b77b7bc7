* ============================================================================
* nyquist.inc: 128-sample coherent sine near Nyquist
* ============================================================================
* fin = 63/128 fs, so consecutive samples step by up to 62 LSB and every
* block must settle a near full-scale step within one clock.

.include converter.inc
.include encoder.inc

.param warmup    = 3
.param samples   = 128
.param cycles    = {warmup + samples + 3}
.param tstop     = {cycles * period}
.param fin       = {63 / (samples * period)}
.param amplitude = {31 * lsb}

vin vin_s 0 sin({(vrefh_level + vrefl_level) / 2} {amplitude} {fin} 0 0 0)

.tran 50p {tstop} 0 {period / 20}
