tahfoldadc supply_ripple_ac: small-signal supply tone at one crossing
* ============================================================================
* supply_ripple_ac.sp: .ac check of the supply tone at one crossing
* ============================================================================
* Hand runs only: sign-off drops these includes and supplies its own.
.include ../cells/ladder.spice
.include ../cells/bias.spice
.include ../cells/folder0.spice
.include ../cells/folder.spice
.include ../cells/interpolator.spice
.include ../cells/folding_core.spice
.include ../cells/preamp.spice

* vin_dc is set per run to the crossing under test (--at vin_dc=...)
.param vin_dc = 1.27
.param speed_level = {vdd}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* 25 mV amplitude, the 50 mVpp tone of the transient testbench
vdda   vdda   0      dc {vdd} ac 0.025
vssa   vssa   0      0
vrefls refl_s 0      0.95
rrefl  refl_s vrefl  10
vrefhs refh_s 0      1.59
rrefh  refh_s vrefh  10
iibias vdda   ibias  10u
vspeed speed  0      {speed_level}

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
vvin   vin_s  0      dc {vin_dc} ac 0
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
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point: which phase crosses here, and the pin LSB
op
let lsb = (v(vrefh) - v(vrefl)) / 64
let dc0 = v(ph0p) - v(ph0n)
let dc1 = v(ph1p) - v(ph1n)
let dc2 = v(ph2p) - v(ph2n)
let dc3 = v(ph3p) - v(ph3n)
let dc4 = v(ph4p) - v(ph4n)
let dc5 = v(ph5p) - v(ph5n)
let dc6 = v(ph6p) - v(ph6n)
let dc7 = v(ph7p) - v(ph7n)
let dc8 = v(ph8p) - v(ph8n)
let dc9 = v(ph9p) - v(ph9n)
let dc10 = v(ph10p) - v(ph10n)
let dc11 = v(ph11p) - v(ph11n)
let dc12 = v(ph12p) - v(ph12n)
let dc13 = v(ph13p) - v(ph13n)
let dc14 = v(ph14p) - v(ph14n)
let dc15 = v(ph15p) - v(ph15n)
wrdata ripple_ac_op.txt lsb dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15

* Supply tone at 10 MHz
ac lin 1 10meg 10meg
let hs0 = mag(v(ph0p) - v(ph0n))
let hs1 = mag(v(ph1p) - v(ph1n))
let hs2 = mag(v(ph2p) - v(ph2n))
let hs3 = mag(v(ph3p) - v(ph3n))
let hs4 = mag(v(ph4p) - v(ph4n))
let hs5 = mag(v(ph5p) - v(ph5n))
let hs6 = mag(v(ph6p) - v(ph6n))
let hs7 = mag(v(ph7p) - v(ph7n))
let hs8 = mag(v(ph8p) - v(ph8n))
let hs9 = mag(v(ph9p) - v(ph9n))
let hs10 = mag(v(ph10p) - v(ph10n))
let hs11 = mag(v(ph11p) - v(ph11n))
let hs12 = mag(v(ph12p) - v(ph12n))
let hs13 = mag(v(ph13p) - v(ph13n))
let hs14 = mag(v(ph14p) - v(ph14n))
let hs15 = mag(v(ph15p) - v(ph15n))
wrdata ripple_ac_supply.txt hs0 hs1 hs2 hs3 hs4 hs5 hs6 hs7 hs8 hs9 hs10 hs11 hs12 hs13 hs14 hs15

* Phase slope against vin, 1 V on the input at 1 kHz
alter @vdda[acmag] = 0
alter @vvin[acmag] = 1
ac lin 1 1k 1k
let hi0 = mag(v(ph0p) - v(ph0n))
let hi1 = mag(v(ph1p) - v(ph1n))
let hi2 = mag(v(ph2p) - v(ph2n))
let hi3 = mag(v(ph3p) - v(ph3n))
let hi4 = mag(v(ph4p) - v(ph4n))
let hi5 = mag(v(ph5p) - v(ph5n))
let hi6 = mag(v(ph6p) - v(ph6n))
let hi7 = mag(v(ph7p) - v(ph7n))
let hi8 = mag(v(ph8p) - v(ph8n))
let hi9 = mag(v(ph9p) - v(ph9n))
let hi10 = mag(v(ph10p) - v(ph10n))
let hi11 = mag(v(ph11p) - v(ph11n))
let hi12 = mag(v(ph12p) - v(ph12n))
let hi13 = mag(v(ph13p) - v(ph13n))
let hi14 = mag(v(ph14p) - v(ph14n))
let hi15 = mag(v(ph15p) - v(ph15n))
wrdata ripple_ac_input.txt hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10 hi11 hi12 hi13 hi14 hi15
.endc
.end
