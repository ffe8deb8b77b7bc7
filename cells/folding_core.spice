* ============================================================================
* folding_core.spice: four folders and the interpolator
* ============================================================================
.subckt folding_core vdda vssa vin vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh nb_fold nb_fold_x speed_b
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n

* ----------------------------------------------------------------------------
* Folders
* ----------------------------------------------------------------------------
* Folder k has its pairs on taps 4k + 16j and drives phase 4k.
* Folder 0 steers its centring current on vin against vrefh, so F0 also
* crosses at full scale. Folders 1 to 3 keep it on the outp side, with the
* centring gate on tap 4k + 16. The tail current follows its source voltage,
* and of the taps tried this one balances the two outputs best.
xf0 vdda vssa vin vrefl t16   t32   t48   vrefh vin  nb_fold nb_fold_x speed_b ph0p ph0n folder
xf1 vdda vssa vin t4    t20   t36   t52   t20   vssa nb_fold nb_fold_x speed_b ph4p ph4n folder
xf2 vdda vssa vin t8    t24   t40   t56   t24   vssa nb_fold nb_fold_x speed_b ph8p ph8n folder
xf3 vdda vssa vin t12   t28   t44   t60   t28   vssa nb_fold nb_fold_x speed_b ph12p ph12n folder

* ----------------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------------
xi ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n vssa interpolator

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* Plain capacitors, not kit devices: they stand for routing only and are
* dropped once the extracted layout replaces this netlist.
cw0p   ph0p     vssa 40.0f
cw0n   ph0n     vssa 40.0f
cw1p   ph1p     vssa 15.0f
cw1n   ph1n     vssa 15.0f
cw2p   ph2p     vssa 15.0f
cw2n   ph2n     vssa 15.0f
cw3p   ph3p     vssa 15.0f
cw3n   ph3n     vssa 15.0f
cw4p   ph4p     vssa 40.0f
cw4n   ph4n     vssa 40.0f
cw5p   ph5p     vssa 15.0f
cw5n   ph5n     vssa 15.0f
cw6p   ph6p     vssa 15.0f
cw6n   ph6n     vssa 15.0f
cw7p   ph7p     vssa 15.0f
cw7n   ph7n     vssa 15.0f
cw8p   ph8p     vssa 40.0f
cw8n   ph8n     vssa 40.0f
cw9p   ph9p     vssa 15.0f
cw9n   ph9n     vssa 15.0f
cw10p   ph10p     vssa 15.0f
cw10n   ph10n     vssa 15.0f
cw11p   ph11p     vssa 15.0f
cw11n   ph11n     vssa 15.0f
cw12p   ph12p     vssa 40.0f
cw12n   ph12n     vssa 40.0f
cw13p   ph13p     vssa 15.0f
cw13n   ph13n     vssa 15.0f
cw14p   ph14p     vssa 15.0f
cw14n   ph14n     vssa 15.0f
cw15p   ph15p     vssa 15.0f
cw15n   ph15n     vssa 15.0f

.ends folding_core
