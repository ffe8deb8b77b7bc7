tahfoldadc supply_ripple: 50 mVpp 10 MHz on vdda during a slow vin ramp, both speed modes
* ============================================================================
* supply_ripple.sp: supply tone against the zero crossings
* ============================================================================
* Hand runs only: sign-off drops these includes and supplies its own.
.include ../cells/ladder.spice
.include ../cells/bias.spice
.include ../cells/folder0.spice
.include ../cells/folder.spice
.include ../cells/interpolator.spice
.include ../cells/folding_core.spice
.include ../cells/preamp.spice

.option klu

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdda   vdda_dc 0      {vdd}
vtone  vdda   vdda_dc sin(0 0.025 10meg)
vssa   vssa   0      0
vrefls refl_s 0      0.95
rrefl  refl_s vrefl  10
vrefhs refh_s 0      1.59
rrefh  refh_s vrefh  10
iibias vdda   ibias  10u
vspeed speed  0      pwl(0 {vdd} 3.5u {vdd} 3.51u 0)

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
vvin   vin_s  0      pwl(0 0.92 3.5u 1.62 3.7u 0.92 4.3u 0.92 7.8u 1.62)
rvin   vin_s  vin    50

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xladder vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh vssa tm4 tm8 tm12 ladder
xbias   vdda vssa ibias speed nb_fold nb_fold_x nb_pre nb_pre_x speed_b bias
xcore   vdda vssa vin vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh tm4 tm8 tm12 nb_fold nb_fold_x speed_b
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n folding_core

* ----------------------------------------------------------------------------
* Fine preamps as phase loads
* ----------------------------------------------------------------------------
xpre0  vdda vssa ph0p  ph0n  nb_pre nb_pre_x speed_b pre0p  pre0n  preamp
xpre1  vdda vssa ph1p  ph1n  nb_pre nb_pre_x speed_b pre1p  pre1n  preamp
xpre2  vdda vssa ph2p  ph2n  nb_pre nb_pre_x speed_b pre2p  pre2n  preamp
xpre3  vdda vssa ph3p  ph3n  nb_pre nb_pre_x speed_b pre3p  pre3n  preamp
xpre4  vdda vssa ph4p  ph4n  nb_pre nb_pre_x speed_b pre4p  pre4n  preamp
xpre5  vdda vssa ph5p  ph5n  nb_pre nb_pre_x speed_b pre5p  pre5n  preamp
xpre6  vdda vssa ph6p  ph6n  nb_pre nb_pre_x speed_b pre6p  pre6n  preamp
xpre7  vdda vssa ph7p  ph7n  nb_pre nb_pre_x speed_b pre7p  pre7n  preamp
xpre8  vdda vssa ph8p  ph8n  nb_pre nb_pre_x speed_b pre8p  pre8n  preamp
xpre9  vdda vssa ph9p  ph9n  nb_pre nb_pre_x speed_b pre9p  pre9n  preamp
xpre10 vdda vssa ph10p ph10n nb_pre nb_pre_x speed_b pre10p pre10n preamp
xpre11 vdda vssa ph11p ph11n nb_pre nb_pre_x speed_b pre11p pre11n preamp
xpre12 vdda vssa ph12p ph12n nb_pre nb_pre_x speed_b pre12p pre12n preamp
xpre13 vdda vssa ph13p ph13n nb_pre nb_pre_x speed_b pre13p pre13n preamp
xpre14 vdda vssa ph14p ph14n nb_pre nb_pre_x speed_b pre14p pre14n preamp
xpre15 vdda vssa ph15p ph15n nb_pre nb_pre_x speed_b pre15p pre15n preamp

.control
* The tone runs through a ramp of vin at 200 mV/us: 1 LSB takes 50 ns, so
* the fit window of +-2 LSB around each crossing holds 2 tone periods. A
* one-point .ac at each of the 126 operating points took 60 s a sample in
* the compatibility mode that sign-off runs, so the shift is fitted from
* this transient. The .ac check at the worst crossing is the
* supply_ripple_ac testbench.
* Both modes share one transient, because every operating point costs
* about 4 s of gmin stepping. The speed pin falls at the top of the first
* ramp, and the mode change then has 0.9 us to settle before the first
* 50 MS/s fit window.
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vrefl) v(vrefh) v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n) v(ph4p) v(ph4n) v(ph5p) v(ph5n) v(ph6p) v(ph6n) v(ph7p) v(ph7n) v(ph8p) v(ph8n) v(ph9p) v(ph9n) v(ph10p) v(ph10n) v(ph11p) v(ph11n) v(ph12p) v(ph12n) v(ph13p) v(ph13n) v(ph14p) v(ph14n) v(ph15p) v(ph15n)

* 12.5 steps a tone period
tran 8n 7.8u 0 8n
foreach phase 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let d{$phase} = v(ph{$phase}p) - v(ph{$phase}n)
end

* Ramp rows: up to 3.49 us at 200 MS/s, from 4.31 us at 50 MS/s
set ramps = $curplot
let first200 = 0
let last200 = 0
while time[last200 + 1] < 3.49u
  let last200 = last200 + 1
end
let first50 = last200
while time[first50] < 4.31u
  let first50 = first50 + 1
end
let last50 = length(time) - 1

* One table a mode
foreach mode 200 50
  setplot new
  let time = {$ramps}.time[{$ramps}.first{$mode},{$ramps}.last{$mode}]
  let vin = {$ramps}.v(vin)[{$ramps}.first{$mode},{$ramps}.last{$mode}]
  let vrefl = {$ramps}.v(vrefl)[{$ramps}.first{$mode},{$ramps}.last{$mode}]
  let vrefh = {$ramps}.v(vrefh)[{$ramps}.first{$mode},{$ramps}.last{$mode}]
  foreach phase 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let d{$phase} = {$ramps}.d{$phase}[{$ramps}.first{$mode},{$ramps}.last{$mode}]
  end
  setscale time
  wrdata ripple_{$mode}.txt v(vin) v(vrefl) v(vrefh) d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
end
.endc
.end
