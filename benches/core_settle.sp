core_settle: phase and preamp settling at the strobe, 6 LSB a cycle ramp
* ============================================================================
* core_settle.sp: folding core settling with its comparator load
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ladder.spice
.include ../cells/bias.spice
.include ../cells/track_hold.spice
.include ../cells/clock_driver.spice
.include ../cells/folder.spice
.include ../cells/interpolator.spice
.include ../cells/folding_core.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/comparator.spice

.param vdd     = 1.8
.option temp   = 27
.csparam vdd   = {vdd}

* ----------------------------------------------------------------------------
* Run settings
* ----------------------------------------------------------------------------
* static = 1 holds clk high, so the track_hold follows a slow ramp and the
* phases give their settled transfer. static = 0 runs the clock against a
* ramp of 6 LSB a cycle. The first sample after the warm-up sits 2.7 LSB
* below VREFL, so 12 samples reach every crossing within 3 LSB.
.param fast    = 1
.param period  = 5n
.param static  = 1
.param vrefl_level = 0.95
.param vrefh_level = 1.59
.param lsb     = {(vrefh_level - vrefl_level) / 64}
.param warmup  = 3
.param samples = 12
.param first   = -2.7
.param tstop   = {static ? 7.4u : (warmup + samples + 1.2) * period}
.param vstart  = {static ? 0.90 : vrefl_level + lsb * (first - 6 * (warmup + 0.5))}
.param vend    = {static ? 1.64 : vrefl_level + lsb * (first + 6 * (tstop / period - warmup - 0.5))}

* A held clock still sets breakpoints at every edge, so the static run
* stretches the clock period beyond the run.
.param clock_period = {static ? 100u : period}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vdda    vdda    0       {vdd}
vssa    vssa    0       0
vrefh   vrefh_s 0       {vrefh_level}
rrefh   vrefh_s vrefh   10
vrefl   vrefl_s 0       {vrefl_level}
rrefl   vrefl_s vrefl   10
ibias   0       ibias   10u
vspeed  speed   0       {fast * vdd}

* ----------------------------------------------------------------------------
* Clock and input, 50 ohm sources
* ----------------------------------------------------------------------------
vclk    clk_s   0       pulse({static * vdd} {vdd} 0 50p 50p {clock_period / 2 - 50p} {clock_period})
rclk    clk_s   clk     50
vin     vin_s   0       pwl(0 {vstart} {tstop} {vend})
rin     vin_s   vin     50

* ----------------------------------------------------------------------------
* Sampling, bias and core
* ----------------------------------------------------------------------------
xclock  vdda vssa clk clk_th clk_thb clk_latch clock_driver
xbias   vdda vssa ibias speed nb_fold nb_fold_x nb_pre nb_pre_x speed_b bias
xsample vdda vssa vin clk_th clk_thb vhold track_hold
xladder vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh vssa ladder
xcore   vdda vssa vhold vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh nb_fold nb_fold_x speed_b
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n folding_core

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
xfine0  vdda vssa ph0p  ph0n  clk_latch nb_pre nb_pre_x speed_b fine0  comparator
xfine1  vdda vssa ph1p  ph1n  clk_latch nb_pre nb_pre_x speed_b fine1  comparator
xfine2  vdda vssa ph2p  ph2n  clk_latch nb_pre nb_pre_x speed_b fine2  comparator
xfine3  vdda vssa ph3p  ph3n  clk_latch nb_pre nb_pre_x speed_b fine3  comparator
xfine4  vdda vssa ph4p  ph4n  clk_latch nb_pre nb_pre_x speed_b fine4  comparator
xfine5  vdda vssa ph5p  ph5n  clk_latch nb_pre nb_pre_x speed_b fine5  comparator
xfine6  vdda vssa ph6p  ph6n  clk_latch nb_pre nb_pre_x speed_b fine6  comparator
xfine7  vdda vssa ph7p  ph7n  clk_latch nb_pre nb_pre_x speed_b fine7  comparator
xfine8  vdda vssa ph8p  ph8n  clk_latch nb_pre nb_pre_x speed_b fine8  comparator
xfine9  vdda vssa ph9p  ph9n  clk_latch nb_pre nb_pre_x speed_b fine9  comparator
xfine10 vdda vssa ph10p ph10n clk_latch nb_pre nb_pre_x speed_b fine10 comparator
xfine11 vdda vssa ph11p ph11n clk_latch nb_pre nb_pre_x speed_b fine11 comparator
xfine12 vdda vssa ph12p ph12n clk_latch nb_pre nb_pre_x speed_b fine12 comparator
xfine13 vdda vssa ph13p ph13n clk_latch nb_pre nb_pre_x speed_b fine13 comparator
xfine14 vdda vssa ph14p ph14n clk_latch nb_pre nb_pre_x speed_b fine14 comparator
xfine15 vdda vssa ph15p ph15n clk_latch nb_pre nb_pre_x speed_b fine15 comparator

xcoarse0 vdda vssa vhold t16 clk_latch nb_pre nb_pre_x speed_b coarse0 comparator
xcoarse1 vdda vssa vhold t32 clk_latch nb_pre nb_pre_x speed_b coarse1 comparator
xcoarse2 vdda vssa vhold t48 clk_latch nb_pre nb_pre_x speed_b coarse2 comparator

* ----------------------------------------------------------------------------
* Wire estimates of the converter top level
* ----------------------------------------------------------------------------
cwhold  vhold     vssa 120f
cwclkl  clk_latch vssa 150f
cwph0p  ph0p  vssa 25f
cwph0n  ph0n  vssa 25f
cwph1p  ph1p  vssa 25f
cwph1n  ph1n  vssa 25f
cwph2p  ph2p  vssa 25f
cwph2n  ph2n  vssa 25f
cwph3p  ph3p  vssa 25f
cwph3n  ph3n  vssa 25f
cwph4p  ph4p  vssa 25f
cwph4n  ph4n  vssa 25f
cwph5p  ph5p  vssa 25f
cwph5n  ph5n  vssa 25f
cwph6p  ph6p  vssa 25f
cwph6n  ph6n  vssa 25f
cwph7p  ph7p  vssa 25f
cwph7n  ph7n  vssa 25f
cwph8p  ph8p  vssa 25f
cwph8n  ph8n  vssa 25f
cwph9p  ph9p  vssa 25f
cwph9n  ph9n  vssa 25f
cwph10p ph10p vssa 25f
cwph10n ph10n vssa 25f
cwph11p ph11p vssa 25f
cwph11n ph11n vssa 25f
cwph12p ph12p vssa 25f
cwph12n ph12n vssa 25f
cwph13p ph13p vssa 25f
cwph13n ph13n vssa 25f
cwph14p ph14p vssa 25f
cwph14n ph14n vssa 25f
cwph15p ph15p vssa 25f
cwph15n ph15n vssa 25f

.control
set num_threads=1
save v(vhold) v(clk_latch) v(vrefl) v(vrefh)
+ v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n)
+ v(ph4p) v(ph4n) v(ph5p) v(ph5n) v(ph6p) v(ph6n) v(ph7p) v(ph7n)
+ v(ph8p) v(ph8n) v(ph9p) v(ph9n) v(ph10p) v(ph10n) v(ph11p) v(ph11n)
+ v(ph12p) v(ph12n) v(ph13p) v(ph13n) v(ph14p) v(ph14n) v(ph15p) v(ph15n)
+ v(xfine0.outp) v(xfine0.outn) v(xfine1.outp) v(xfine1.outn)
+ v(xfine2.outp) v(xfine2.outn) v(xfine3.outp) v(xfine3.outn)
+ v(xfine4.outp) v(xfine4.outn) v(xfine5.outp) v(xfine5.outn)
+ v(xfine6.outp) v(xfine6.outn) v(xfine7.outp) v(xfine7.outn)
+ v(xfine8.outp) v(xfine8.outn) v(xfine9.outp) v(xfine9.outn)
+ v(xfine10.outp) v(xfine10.outn) v(xfine11.outp) v(xfine11.outn)
+ v(xfine12.outp) v(xfine12.outn) v(xfine13.outp) v(xfine13.outn)
+ v(xfine14.outp) v(xfine14.outn) v(xfine15.outp) v(xfine15.outn)

foreach mode 200 50

  * --------------------------------------------------------------------------
  * Settled transfer
  * --------------------------------------------------------------------------
  if $mode = 50
    alterparam fast = 0
    alterparam period = 20n
  end
  alterparam static = 1
  reset
  tran 5n 7.4u 0 5n
  linearize v(vhold) v(vrefl) v(vrefh)
+ v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n)
+ v(ph4p) v(ph4n) v(ph5p) v(ph5n) v(ph6p) v(ph6n) v(ph7p) v(ph7n)
+ v(ph8p) v(ph8n) v(ph9p) v(ph9n) v(ph10p) v(ph10n) v(ph11p) v(ph11n)
+ v(ph12p) v(ph12n) v(ph13p) v(ph13n) v(ph14p) v(ph14n) v(ph15p) v(ph15n)
+ v(xfine0.outp) v(xfine0.outn) v(xfine1.outp) v(xfine1.outn)
+ v(xfine2.outp) v(xfine2.outn) v(xfine3.outp) v(xfine3.outn)
+ v(xfine4.outp) v(xfine4.outn) v(xfine5.outp) v(xfine5.outn)
+ v(xfine6.outp) v(xfine6.outn) v(xfine7.outp) v(xfine7.outn)
+ v(xfine8.outp) v(xfine8.outn) v(xfine9.outp) v(xfine9.outn)
+ v(xfine10.outp) v(xfine10.outn) v(xfine11.outp) v(xfine11.outn)
+ v(xfine12.outp) v(xfine12.outn) v(xfine13.outp) v(xfine13.outn)
+ v(xfine14.outp) v(xfine14.outn) v(xfine15.outp) v(xfine15.outn)
  set settled = $curplot
  let points = length(v(vhold))
  let vlow = v(vhold)[0]
  let vstep = (v(vhold)[points - 1] - vlow) / (points - 1)
  let lsb = (mean(v(vrefh)) - mean(v(vrefl))) / 64
  let vref0 = mean(v(vrefl))
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let ph$p = v(ph{$p}p) - v(ph{$p}n)
    let pre$p = v(xfine{$p}.outp) - v(xfine{$p}.outn)
  end

  * --------------------------------------------------------------------------
  * Clocked ramp
  * --------------------------------------------------------------------------
  alterparam static = 0
  reset
  if $mode = 50
    tran 20p 328n 0 50p
    linearize v(vhold) v(clk_latch)
+ v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n)
+ v(ph4p) v(ph4n) v(ph5p) v(ph5n) v(ph6p) v(ph6n) v(ph7p) v(ph7n)
+ v(ph8p) v(ph8n) v(ph9p) v(ph9n) v(ph10p) v(ph10n) v(ph11p) v(ph11n)
+ v(ph12p) v(ph12n) v(ph13p) v(ph13n) v(ph14p) v(ph14n) v(ph15p) v(ph15n)
+ v(xfine0.outp) v(xfine0.outn) v(xfine1.outp) v(xfine1.outn)
+ v(xfine2.outp) v(xfine2.outn) v(xfine3.outp) v(xfine3.outn)
+ v(xfine4.outp) v(xfine4.outn) v(xfine5.outp) v(xfine5.outn)
+ v(xfine6.outp) v(xfine6.outn) v(xfine7.outp) v(xfine7.outn)
+ v(xfine8.outp) v(xfine8.outn) v(xfine9.outp) v(xfine9.outn)
+ v(xfine10.outp) v(xfine10.outn) v(xfine11.outp) v(xfine11.outn)
+ v(xfine12.outp) v(xfine12.outn) v(xfine13.outp) v(xfine13.outn)
+ v(xfine14.outp) v(xfine14.outn) v(xfine15.outp) v(xfine15.outn)
  else
    tran 5p 82n 0 20p
    linearize v(vhold) v(clk_latch)
+ v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n)
+ v(ph4p) v(ph4n) v(ph5p) v(ph5n) v(ph6p) v(ph6n) v(ph7p) v(ph7n)
+ v(ph8p) v(ph8n) v(ph9p) v(ph9n) v(ph10p) v(ph10n) v(ph11p) v(ph11n)
+ v(ph12p) v(ph12n) v(ph13p) v(ph13n) v(ph14p) v(ph14n) v(ph15p) v(ph15n)
+ v(xfine0.outp) v(xfine0.outn) v(xfine1.outp) v(xfine1.outn)
+ v(xfine2.outp) v(xfine2.outn) v(xfine3.outp) v(xfine3.outn)
+ v(xfine4.outp) v(xfine4.outn) v(xfine5.outp) v(xfine5.outn)
+ v(xfine6.outp) v(xfine6.outn) v(xfine7.outp) v(xfine7.outn)
+ v(xfine8.outp) v(xfine8.outn) v(xfine9.outp) v(xfine9.outn)
+ v(xfine10.outp) v(xfine10.outn) v(xfine11.outp) v(xfine11.outn)
+ v(xfine12.outp) v(xfine12.outn) v(xfine13.outp) v(xfine13.outn)
+ v(xfine14.outp) v(xfine14.outn) v(xfine15.outp) v(xfine15.outn)
  end
  set clocked = $curplot
  let tgrid = time[1] - time[0]
  let half = vdd / 2
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let ph$p = v(ph{$p}p) - v(ph{$p}n)
    let pre$p = v(xfine{$p}.outp) - v(xfine{$p}.outn)
  end

  * --------------------------------------------------------------------------
  * Error at each strobe near a crossing
  * --------------------------------------------------------------------------
  * Strobe k reads the sample taken half a period earlier. A phase counts
  * when the held input lies within 3 LSB of one of its crossings. The error
  * is the departure from the settled transfer at the same held input,
  * divided by the local slope of that transfer, so it is referred to vin.
  let worst_phase = 0
  let worst_preamp = 0
  let checked = 0
  let strobes = 0
  let sample = 0
  while sample < 12
    let strobe = -1
    let rise = sample + 5
    meas tran strobe when v(clk_latch)=$&half rise=$&rise
    if strobe > 0
      let strobes = strobes + 1
      let now = floor(strobe / tgrid)
      let held = v(vhold)[now]
      let position = (held - {$settled}.vref0) / {$settled}.lsb
      let index = (held - {$settled}.vlow) / {$settled}.vstep
      let below = floor(index)
      let part = index - below
      foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let fold = floor((position - $p) / 16 + 0.5)
        let crossing = $p + 16 * fold
        if abs(position - crossing) <= 3 & crossing >= 1 & crossing <= 64
          let checked = checked + 1
          let span = floor(0.5 * {$settled}.lsb / {$settled}.vstep)
          let flat = {$settled}.ph{$p}[below] + part * ({$settled}.ph{$p}[below + 1] - {$settled}.ph{$p}[below])
          let slope = ({$settled}.ph{$p}[below + span] - {$settled}.ph{$p}[below - span]) / (2 * span * {$settled}.vstep)
          let error = abs(ph{$p}[now] - flat) / abs(slope) / {$settled}.lsb
          if error > worst_phase
            let worst_phase = error
          end
          let flat = {$settled}.pre{$p}[below] + part * ({$settled}.pre{$p}[below + 1] - {$settled}.pre{$p}[below])
          let slope = ({$settled}.pre{$p}[below + span] - {$settled}.pre{$p}[below - span]) / (2 * span * {$settled}.vstep)
          let error = abs(pre{$p}[now] - flat) / abs(slope) / {$settled}.lsb
          if error > worst_preamp
            let worst_preamp = error
          end
        end
      end
    end
    let sample = sample + 1
  end

  * A strobe that was not found leaves no figure, so the run fails
  if strobes = 12
    echo "settle_{$mode}_phase_max_lsb = $&worst_phase"
    echo "settle_{$mode}_preamp_max_lsb = $&worst_preamp"
    echo "settle_{$mode}_checked = $&checked"
  else
    echo "core_settle: only $&strobes of 12 strobes found at $mode MS/s"
  end
end
.endc
.end
