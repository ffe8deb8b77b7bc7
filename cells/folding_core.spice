* ============================================================================
* folding_core.spice: four folders and the interpolator
* ============================================================================
.subckt folding_core vdda vssa vin vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh tm4 tm8 tm12 nb_fold nb_fold_x speed_b
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n

* ----------------------------------------------------------------------------
* Folders
* ----------------------------------------------------------------------------
* Folder k has its pairs on taps 4k + 16j and drives phase 4k.
* Folder 0 steers its extra current on vin against vrefh, so F0 also
* crosses at full scale. Folders 1 to 3 centre with theirs and make their
* missing end neighbours from it, below the range on the ladder's
* extension taps tm12, tm8 and tm4.
xf0 vdda vssa vin vrefl t16   t32   t48   vrefh nb_fold nb_fold_x speed_b ph0p ph0n folder0
xf1 vdda vssa vin t4    t20   t36   t52   tm12 nb_fold nb_fold_x speed_b ph4p ph4n folder
xf2 vdda vssa vin t8    t24   t40   t56   tm8  nb_fold nb_fold_x speed_b ph8p ph8n folder
xf3 vdda vssa vin t12   t28   t44   t60   tm4  nb_fold nb_fold_x speed_b ph12p ph12n folder

* ----------------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------------
xi ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n vssa interpolator

.ends folding_core
