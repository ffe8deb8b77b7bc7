model_phases: phase transfer and step response of the loaded folding core, both speed modes
* ============================================================================
* model_phases.sp: phase crossings and time constants for the model
* ============================================================================
* Hand runs only: sign-off drops these lines and supplies its own.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ladder.spice
.include ../cells/bias.spice
.include ../cells/folder0.spice
.include ../cells/folder.spice
.include ../cells/interpolator.spice
.include ../cells/folding_core.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.param vdd     = 1.8
.option temp   = 27
.option klu

* Newton never converges directly here, and source stepping takes fewer
* iterations than gmin stepping, so every operating point starts with it
.option noopiter gminsteps = 0

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdda    vdda    0       {vdd}
vssa    vssa    0       0
vrefls  refl_s  0       0.95
rrefl   refl_s  vrefl   10
vrefhs  refh_s  0       1.59
rrefh   refh_s  vrefh   10
ibias   0       ibias   10u
vspeed  speed   0       {vdd}

* ----------------------------------------------------------------------------
* Input, 50 ohm source
* ----------------------------------------------------------------------------
* The control block replaces this ramp by the staircase of the step runs
vvin    vin_s   0       pwl(0 0.90 1u 1.64)
rvin    vin_s   vin     50

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xladder vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh vssa tm4 tm8 tm12 ladder
xbias   vdda vssa ibias speed nb_fold nb_fold_x nb_pre nb_pre_x speed_b bias
xcore   vdda vssa vin vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh tm4 tm8 tm12 nb_fold nb_fold_x speed_b
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n folding_core

* ----------------------------------------------------------------------------
* Fine preamps and phase wiring as the load
* ----------------------------------------------------------------------------
xpre0  vdda vssa ph0p  ph0n  nb_pre nb_pre_x speed_b pre0p pre0n preamp
xpre1  vdda vssa ph1p  ph1n  nb_pre nb_pre_x speed_b pre1p pre1n preamp
xpre2  vdda vssa ph2p  ph2n  nb_pre nb_pre_x speed_b pre2p pre2n preamp
xpre3  vdda vssa ph3p  ph3n  nb_pre nb_pre_x speed_b pre3p pre3n preamp
xpre4  vdda vssa ph4p  ph4n  nb_pre nb_pre_x speed_b pre4p pre4n preamp
xpre5  vdda vssa ph5p  ph5n  nb_pre nb_pre_x speed_b pre5p pre5n preamp
xpre6  vdda vssa ph6p  ph6n  nb_pre nb_pre_x speed_b pre6p pre6n preamp
xpre7  vdda vssa ph7p  ph7n  nb_pre nb_pre_x speed_b pre7p pre7n preamp
xpre8  vdda vssa ph8p  ph8n  nb_pre nb_pre_x speed_b pre8p pre8n preamp
xpre9  vdda vssa ph9p  ph9n  nb_pre nb_pre_x speed_b pre9p pre9n preamp
xpre10 vdda vssa ph10p ph10n nb_pre nb_pre_x speed_b pre10p pre10n preamp
xpre11 vdda vssa ph11p ph11n nb_pre nb_pre_x speed_b pre11p pre11n preamp
xpre12 vdda vssa ph12p ph12n nb_pre nb_pre_x speed_b pre12p pre12n preamp
xpre13 vdda vssa ph13p ph13n nb_pre nb_pre_x speed_b pre13p pre13n preamp
xpre14 vdda vssa ph14p ph14n nb_pre nb_pre_x speed_b pre14p pre14n preamp
xpre15 vdda vssa ph15p ph15n nb_pre nb_pre_x speed_b pre15p pre15n preamp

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
cwhold  vin     vssa    120f

* Latches in reset on the preamps of the staircase phases, the load that
* the preamp output settles into before the strobe
xlat0  vdda vssa vssa pre0p pre0n q0 latch
xlat1  vdda vssa vssa pre1p pre1n q1 latch
xlat2  vdda vssa vssa pre2p pre2n q2 latch
xlat3  vdda vssa vssa pre3p pre3n q3 latch

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* The ramp crosses the range in 1 us with 300 points, far quicker than the
* crossings testbench. Each phase then lags the input, and the model's
* script takes out the lag that the staircase measures.
* The staircase steps 1 LSB across crossings 32 to 35 (phases 0 to 3, one of
* each interpolation position), 8 ns apart at 200 MS/s and 24 ns apart at
* 50 MS/s, about 5 and 6 time constants at tt. The preamp outputs of the
* same four phases carry the preamp's own pole on top.
* The jumps end half an LSB above crossings 16, 32 to 35 and 48, from 14 to
* 45 LSB away in either direction, within the input range. Their recovery
* differs from the small steps and with the direction of the jump.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vrefl) v(vrefh) v(t16) v(t32) v(t48)
+ v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n)
+ v(ph4p) v(ph4n) v(ph5p) v(ph5n) v(ph6p) v(ph6n) v(ph7p) v(ph7n)
+ v(ph8p) v(ph8n) v(ph9p) v(ph9n) v(ph10p) v(ph10n) v(ph11p) v(ph11n)
+ v(ph12p) v(ph12n) v(ph13p) v(ph13n) v(ph14p) v(ph14n) v(ph15p) v(ph15n)
+ v(pre0p) v(pre0n) v(pre1p) v(pre1n) v(pre2p) v(pre2n) v(pre3p) v(pre3n)

foreach mode 200 50
  if $mode = 50
    alter vspeed dc = 0
  end

  alter @vvin[pwl] = [ 0 0.90 1u 1.64 ]
  tran 3.3n 1u 0 3.3n
  let d0 = v(ph0p) - v(ph0n)
  let d1 = v(ph1p) - v(ph1n)
  let d2 = v(ph2p) - v(ph2n)
  let d3 = v(ph3p) - v(ph3n)
  let d4 = v(ph4p) - v(ph4n)
  let d5 = v(ph5p) - v(ph5n)
  let d6 = v(ph6p) - v(ph6n)
  let d7 = v(ph7p) - v(ph7n)
  let d8 = v(ph8p) - v(ph8n)
  let d9 = v(ph9p) - v(ph9n)
  let d10 = v(ph10p) - v(ph10n)
  let d11 = v(ph11p) - v(ph11n)
  let d12 = v(ph12p) - v(ph12n)
  let d13 = v(ph13p) - v(ph13n)
  let d14 = v(ph14p) - v(ph14n)
  let d15 = v(ph15p) - v(ph15n)
  wrdata phases_ramp_{$mode}.txt v(vin) v(vrefl) v(vrefh) v(t16) v(t32) v(t48) d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15

  if $mode = 50
    alter @vvin[pwl] = [ 0 1.265 2n 1.265 2.05n 1.275 26n 1.275 26.05n 1.285 50n 1.285 50.05n 1.295 74n 1.295 74.05n 1.305 ]
    tran 300p 98n 0 300p
  else
    alter @vvin[pwl] = [ 0 1.265 2n 1.265 2.05n 1.275 10n 1.275 10.05n 1.285 18n 1.285 18.05n 1.295 26n 1.295 26.05n 1.305 ]
    tran 100p 34n 0 100p
  end
  let d0 = v(ph0p) - v(ph0n)
  let d1 = v(ph1p) - v(ph1n)
  let d2 = v(ph2p) - v(ph2n)
  let d3 = v(ph3p) - v(ph3n)
  let d4 = v(ph4p) - v(ph4n)
  let d5 = v(ph5p) - v(ph5n)
  let d6 = v(ph6p) - v(ph6n)
  let d7 = v(ph7p) - v(ph7n)
  let d8 = v(ph8p) - v(ph8n)
  let d9 = v(ph9p) - v(ph9n)
  let d10 = v(ph10p) - v(ph10n)
  let d11 = v(ph11p) - v(ph11n)
  let d12 = v(ph12p) - v(ph12n)
  let d13 = v(ph13p) - v(ph13n)
  let d14 = v(ph14p) - v(ph14n)
  let d15 = v(ph15p) - v(ph15n)
  let q0 = v(pre0p) - v(pre0n)
  let q1 = v(pre1p) - v(pre1n)
  let q2 = v(pre2p) - v(pre2n)
  let q3 = v(pre3p) - v(pre3n)
  wrdata phases_step_{$mode}.txt v(vin) d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3

  if $mode = 50
    alter @vvin[pwl] = [ 0 0.975 18n 0.975 18.05n 1.275 36n 1.275 36.05n 1.425 54n 1.425
+ 54.05n 1.275 72n 1.275 72.05n 1.575 90n 1.575 90.05n 1.275 108n 1.275
+ 108.05n 0.985 126n 0.985 126.05n 1.285 144n 1.285 144.05n 1.575 162n 1.575
+ 162.05n 1.295 180n 1.295 180.05n 1.055 198n 1.055 198.05n 1.305 216n 1.305
+ 216.05n 0.985 234n 0.985 234.05n 1.435 252n 1.435 252.05n 1.565 270n 1.565
+ 270.05n 1.115 288n 1.115 288.05n 0.975 306n 0.975 306.05n 1.115 ]
    tran 200p 324n 0 200p
  else
    alter @vvin[pwl] = [ 0 0.975 6n 0.975 6.05n 1.275 12n 1.275 12.05n 1.425 18n 1.425
+ 18.05n 1.275 24n 1.275 24.05n 1.575 30n 1.575 30.05n 1.275 36n 1.275
+ 36.05n 0.985 42n 0.985 42.05n 1.285 48n 1.285 48.05n 1.575 54n 1.575
+ 54.05n 1.295 60n 1.295 60.05n 1.055 66n 1.055 66.05n 1.305 72n 1.305
+ 72.05n 0.985 78n 0.985 78.05n 1.435 84n 1.435 84.05n 1.565 90n 1.565
+ 90.05n 1.115 96n 1.115 96.05n 0.975 102n 0.975 102.05n 1.115 ]
    tran 50p 108n 0 50p
  end
  let d0 = v(ph0p) - v(ph0n)
  let d1 = v(ph1p) - v(ph1n)
  let d2 = v(ph2p) - v(ph2n)
  let d3 = v(ph3p) - v(ph3n)
  wrdata phases_jump_{$mode}.txt v(vin) d0 d1 d2 d3
end
echo "model_phases_runs = 6"
.endc
.end
