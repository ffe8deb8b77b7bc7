* ============================================================================
* probe.inc: held node, phases and preamp outputs near Nyquist
* ============================================================================
* No encoder, so the run keeps the block benches' tolerances. A second
* transient with the clock held high gives each phase and preamp output its
* settled transfer against the held node.

.include converter.inc

.param warmup    = 3
.param samples   = 128
.param cycles    = {warmup + samples + 3}
.param tstop     = {cycles * period}
.param fin       = {63 / (samples * period)}
.param amplitude = {31 * lsb}

vin vin_s 0 sin({(vrefh_level + vrefl_level) / 2} {amplitude} {fin} 0 0 10)

.tran 50p {tstop} 0 {period / 20}
.save v(vdda) v(clk) v(vinp) v(vreflp) v(vrefhp) v(xadc.vhold) v(xadc.clk_th) v(xadc.clk_latch)
.save v(xadc.ph0p) v(xadc.ph0n) v(xadc.ph1p) v(xadc.ph1n) v(xadc.ph2p) v(xadc.ph2n) v(xadc.ph3p)
+ v(xadc.ph3n) v(xadc.ph4p) v(xadc.ph4n) v(xadc.ph5p) v(xadc.ph5n) v(xadc.ph6p) v(xadc.ph6n)
+ v(xadc.ph7p) v(xadc.ph7n) v(xadc.ph8p) v(xadc.ph8n) v(xadc.ph9p) v(xadc.ph9n) v(xadc.ph10p)
+ v(xadc.ph10n) v(xadc.ph11p) v(xadc.ph11n) v(xadc.ph12p) v(xadc.ph12n) v(xadc.ph13p) v(xadc.ph13n)
+ v(xadc.ph14p) v(xadc.ph14n) v(xadc.ph15p) v(xadc.ph15n)
.save v(xadc.xfine0.outp) v(xadc.xfine0.outn) v(xadc.xfine1.outp) v(xadc.xfine1.outn)
+ v(xadc.xfine2.outp) v(xadc.xfine2.outn) v(xadc.xfine3.outp) v(xadc.xfine3.outn)
+ v(xadc.xfine4.outp) v(xadc.xfine4.outn) v(xadc.xfine5.outp) v(xadc.xfine5.outn)
+ v(xadc.xfine6.outp) v(xadc.xfine6.outn) v(xadc.xfine7.outp) v(xadc.xfine7.outn)
+ v(xadc.xfine8.outp) v(xadc.xfine8.outn) v(xadc.xfine9.outp) v(xadc.xfine9.outn)
+ v(xadc.xfine10.outp) v(xadc.xfine10.outn) v(xadc.xfine11.outp) v(xadc.xfine11.outn)
+ v(xadc.xfine12.outp) v(xadc.xfine12.outn) v(xadc.xfine13.outp) v(xadc.xfine13.outn)
+ v(xadc.xfine14.outp) v(xadc.xfine14.outn) v(xadc.xfine15.outp) v(xadc.xfine15.outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata probe_tran.txt v(clk) v(vinp) v(vreflp) v(vrefhp) v(xadc.vhold) v(xadc.clk_th) v(xadc.clk_latch)
+ v(xadc.ph0p,xadc.ph0n) v(xadc.ph1p,xadc.ph1n) v(xadc.ph2p,xadc.ph2n) v(xadc.ph3p,xadc.ph3n)
+ v(xadc.ph4p,xadc.ph4n) v(xadc.ph5p,xadc.ph5n) v(xadc.ph6p,xadc.ph6n) v(xadc.ph7p,xadc.ph7n)
+ v(xadc.ph8p,xadc.ph8n) v(xadc.ph9p,xadc.ph9n) v(xadc.ph10p,xadc.ph10n) v(xadc.ph11p,xadc.ph11n)
+ v(xadc.ph12p,xadc.ph12n) v(xadc.ph13p,xadc.ph13n) v(xadc.ph14p,xadc.ph14n)
+ v(xadc.ph15p,xadc.ph15n) v(xadc.xfine0.outp,xadc.xfine0.outn) v(xadc.xfine1.outp,xadc.xfine1.outn)
+ v(xadc.xfine2.outp,xadc.xfine2.outn) v(xadc.xfine3.outp,xadc.xfine3.outn)
+ v(xadc.xfine4.outp,xadc.xfine4.outn) v(xadc.xfine5.outp,xadc.xfine5.outn)
+ v(xadc.xfine6.outp,xadc.xfine6.outn) v(xadc.xfine7.outp,xadc.xfine7.outn)
+ v(xadc.xfine8.outp,xadc.xfine8.outn) v(xadc.xfine9.outp,xadc.xfine9.outn)
+ v(xadc.xfine10.outp,xadc.xfine10.outn) v(xadc.xfine11.outp,xadc.xfine11.outn)
+ v(xadc.xfine12.outp,xadc.xfine12.outn) v(xadc.xfine13.outp,xadc.xfine13.outn)
+ v(xadc.xfine14.outp,xadc.xfine14.outn) v(xadc.xfine15.outp,xadc.xfine15.outn)

* Settled transfer: the clock is held high, so the sampler tracks, and vin
* runs once up and down the range in 4 us. Averaging the two halves takes
* out the lag of the phases. A DC sweep with the clock high took about 2 s a
* point, because the latches regenerate at every comparator's crossing.
let clock_high = v(vdda)[0]
alter @vclk[pulse] = [ $&clock_high $&clock_high 0 50p 50p 1 2 ]
alter @vin[sin] = [ 1.27 0.37 250k 0 0 -90 ]
tran 100p 4u 0 1n
wrdata probe_static.txt v(vinp) v(xadc.vhold) v(xadc.ph0p,xadc.ph0n)
+ v(xadc.ph1p,xadc.ph1n) v(xadc.ph2p,xadc.ph2n) v(xadc.ph3p,xadc.ph3n) v(xadc.ph4p,xadc.ph4n)
+ v(xadc.ph5p,xadc.ph5n) v(xadc.ph6p,xadc.ph6n) v(xadc.ph7p,xadc.ph7n) v(xadc.ph8p,xadc.ph8n)
+ v(xadc.ph9p,xadc.ph9n) v(xadc.ph10p,xadc.ph10n) v(xadc.ph11p,xadc.ph11n) v(xadc.ph12p,xadc.ph12n)
+ v(xadc.ph13p,xadc.ph13n) v(xadc.ph14p,xadc.ph14n) v(xadc.ph15p,xadc.ph15n)
+ v(xadc.xfine0.outp,xadc.xfine0.outn) v(xadc.xfine1.outp,xadc.xfine1.outn)
+ v(xadc.xfine2.outp,xadc.xfine2.outn) v(xadc.xfine3.outp,xadc.xfine3.outn)
+ v(xadc.xfine4.outp,xadc.xfine4.outn) v(xadc.xfine5.outp,xadc.xfine5.outn)
+ v(xadc.xfine6.outp,xadc.xfine6.outn) v(xadc.xfine7.outp,xadc.xfine7.outn)
+ v(xadc.xfine8.outp,xadc.xfine8.outn) v(xadc.xfine9.outp,xadc.xfine9.outn)
+ v(xadc.xfine10.outp,xadc.xfine10.outn) v(xadc.xfine11.outp,xadc.xfine11.outn)
+ v(xadc.xfine12.outp,xadc.xfine12.outn) v(xadc.xfine13.outp,xadc.xfine13.outn)
+ v(xadc.xfine14.outp,xadc.xfine14.outn) v(xadc.xfine15.outp,xadc.xfine15.outn)
.endc
