* ============================================================================
* tahfoldadc.spice: converter top level, analog blocks only
* ============================================================================
.subckt tahfoldadc vdda vssa vin vrefh vrefl ibias clk speed
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2

* ----------------------------------------------------------------------------
* Clock, bias and sampling
* ----------------------------------------------------------------------------
xclock   vdda vssa clk clk_th clk_thb clk_latch clock_driver
xbias    vdda vssa ibias speed nb_fold nb_fold_x nb_pre nb_pre_x speed_b bias
xsample  vdda vssa vin clk_th clk_thb vhold track_hold

* ----------------------------------------------------------------------------
* Reference ladder and folding core
* ----------------------------------------------------------------------------
xladder  vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh vssa tm4 tm8 tm12 ladder
xcore    vdda vssa vhold vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh tm4 tm8 tm12 nb_fold nb_fold_x speed_b
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n folding_core

* ----------------------------------------------------------------------------
* Fine comparators, one a phase
* ----------------------------------------------------------------------------
xfine0  vdda vssa ph0p ph0n clk_latch nb_pre nb_pre_x speed_b fine0 comparator
xfine1  vdda vssa ph1p ph1n clk_latch nb_pre nb_pre_x speed_b fine1 comparator
xfine2  vdda vssa ph2p ph2n clk_latch nb_pre nb_pre_x speed_b fine2 comparator
xfine3  vdda vssa ph3p ph3n clk_latch nb_pre nb_pre_x speed_b fine3 comparator
xfine4  vdda vssa ph4p ph4n clk_latch nb_pre nb_pre_x speed_b fine4 comparator
xfine5  vdda vssa ph5p ph5n clk_latch nb_pre nb_pre_x speed_b fine5 comparator
xfine6  vdda vssa ph6p ph6n clk_latch nb_pre nb_pre_x speed_b fine6 comparator
xfine7  vdda vssa ph7p ph7n clk_latch nb_pre nb_pre_x speed_b fine7 comparator
xfine8  vdda vssa ph8p ph8n clk_latch nb_pre nb_pre_x speed_b fine8 comparator
xfine9  vdda vssa ph9p ph9n clk_latch nb_pre nb_pre_x speed_b fine9 comparator
xfine10 vdda vssa ph10p ph10n clk_latch nb_pre nb_pre_x speed_b fine10 comparator
xfine11 vdda vssa ph11p ph11n clk_latch nb_pre nb_pre_x speed_b fine11 comparator
xfine12 vdda vssa ph12p ph12n clk_latch nb_pre nb_pre_x speed_b fine12 comparator
xfine13 vdda vssa ph13p ph13n clk_latch nb_pre nb_pre_x speed_b fine13 comparator
xfine14 vdda vssa ph14p ph14n clk_latch nb_pre nb_pre_x speed_b fine14 comparator
xfine15 vdda vssa ph15p ph15n clk_latch nb_pre nb_pre_x speed_b fine15 comparator

* ----------------------------------------------------------------------------
* Coarse comparators on taps 16, 32 and 48
* ----------------------------------------------------------------------------
xcoarse0 vdda vssa vhold t16 clk_latch nb_pre nb_pre_x speed_b coarse0 comparator
xcoarse1 vdda vssa vhold t32 clk_latch nb_pre nb_pre_x speed_b coarse1 comparator
xcoarse2 vdda vssa vhold t48 clk_latch nb_pre nb_pre_x speed_b coarse2 comparator

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
* Plain capacitors stand for routing until the top is drawn. Values assume
* about 0.1 fF/um of minimum-width metal 2 over substrate and the run lengths
* of a core about 300 um wide.
cwhold   vhold     vssa 120f
cwclkl   clk_latch vssa 150f
cwclkth  clk_th    vssa 30f
cwclkthb clk_thb   vssa 30f
cwnbf    nb_fold   vssa 60f
cwnbfx   nb_fold_x vssa 60f
cwnbp    nb_pre    vssa 80f
cwnbpx   nb_pre_x  vssa 80f
cwspeed  speed_b   vssa 80f
* The reference pins reach both ladder ends and the folder 0 gates on vrefl
* and vrefh, about 400 um each beside the core.
cwrefl   vrefl     vssa 40f
cwrefh   vrefh     vssa 40f
cwt4  t4 vssa 15f
cwt8  t8 vssa 15f
cwt12 t12 vssa 15f
cwt16 t16 vssa 15f
cwt20 t20 vssa 15f
cwt24 t24 vssa 15f
cwt28 t28 vssa 15f
cwt32 t32 vssa 15f
cwt36 t36 vssa 15f
cwt40 t40 vssa 15f
cwt44 t44 vssa 15f
cwt48 t48 vssa 15f
cwt52 t52 vssa 15f
cwt56 t56 vssa 15f
cwt60 t60 vssa 15f
cwph0p ph0p vssa 25f
cwph0n ph0n vssa 25f
cwph1p ph1p vssa 25f
cwph1n ph1n vssa 25f
cwph2p ph2p vssa 25f
cwph2n ph2n vssa 25f
cwph3p ph3p vssa 25f
cwph3n ph3n vssa 25f
cwph4p ph4p vssa 25f
cwph4n ph4n vssa 25f
cwph5p ph5p vssa 25f
cwph5n ph5n vssa 25f
cwph6p ph6p vssa 25f
cwph6n ph6n vssa 25f
cwph7p ph7p vssa 25f
cwph7n ph7n vssa 25f
cwph8p ph8p vssa 25f
cwph8n ph8n vssa 25f
cwph9p ph9p vssa 25f
cwph9n ph9n vssa 25f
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
cwfine0  fine0 vssa 10f
cwfine1  fine1 vssa 10f
cwfine2  fine2 vssa 10f
cwfine3  fine3 vssa 10f
cwfine4  fine4 vssa 10f
cwfine5  fine5 vssa 10f
cwfine6  fine6 vssa 10f
cwfine7  fine7 vssa 10f
cwfine8  fine8 vssa 10f
cwfine9  fine9 vssa 10f
cwfine10 fine10 vssa 10f
cwfine11 fine11 vssa 10f
cwfine12 fine12 vssa 10f
cwfine13 fine13 vssa 10f
cwfine14 fine14 vssa 10f
cwfine15 fine15 vssa 10f
cwcoarse0 coarse0 vssa 10f
cwcoarse1 coarse1 vssa 10f
cwcoarse2 coarse2 vssa 10f
.ends tahfoldadc
