tahfoldadc supply_ripple: 50 mVpp 10 MHz on vdda during a slow vin ramp, both speed modes
* ============================================================================
* supply_ripple.sp: supply tone against the zero crossings
* ============================================================================
* Hand runs only: sign-off drops these includes and supplies its own.
.include ../cells/ladder.spice
.include ../cells/bias.spice
.include ../cells/folder.spice
.include ../cells/interpolator.spice
.include ../cells/folding_core.spice
.include ../cells/preamp.spice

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
vspeed speed  0      {vdd}

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
vvin   vin_s  0      pwl(0 0.90 7.4u 1.64)
rvin   vin_s  vin    50

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xladder vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh vssa ladder
xbias   vdda vssa ibias speed nb_fold nb_fold_x nb_pre nb_pre_x speed_b bias
xcore   vdda vssa vin vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh nb_fold nb_fold_x speed_b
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
* The tone runs through a slow ramp of vin: 1 LSB takes 100 ns, so each
* crossing is passed with 1 tone period inside 1 LSB and 4 inside the fit
* window of +-2 LSB. A one-point .ac at each of the 126 operating points took 60 s a
* sample in the compatibility mode that sign-off runs, so the shift is
* fitted from this transient. The .ac check at the worst crossing is the
* supply_ripple_ac testbench.
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vrefl) v(vrefh) v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n) v(ph4p) v(ph4n) v(ph5p) v(ph5n) v(ph6p) v(ph6n) v(ph7p) v(ph7n) v(ph8p) v(ph8n) v(ph9p) v(ph9n) v(ph10p) v(ph10n) v(ph11p) v(ph11n) v(ph12p) v(ph12n) v(ph13p) v(ph13n) v(ph14p) v(ph14n) v(ph15p) v(ph15n)

* 200 MS/s
tran 5n 7.4u 0 5n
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
wrdata ripple_200.txt v(vin) v(vrefl) v(vrefh) d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15

* 50 MS/s
alter vspeed dc = 0
tran 5n 7.4u 0 5n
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
wrdata ripple_50.txt v(vin) v(vrefl) v(vrefh) d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
.endc
.end
