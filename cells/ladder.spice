* ============================================================================
* ladder.spice: 64-segment reference ladder
* ============================================================================
.subckt ladder vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh vssa tm4 tm8 tm12
* 5.73 um wide so the contact head stays small. Each segment is four
* units in parallel, about 26 ohm, 1.6 kOhm end to end at tt and 0.4 mA
* from the references. The folder pairs kick the taps through their gates
* whenever vin steps, and at 6.5 kOhm the taps were still a few mV off at
* the next strobe. The parallel units keep the tap ratios, so the
* fitted taps below hold.
* Folders 1 to 3 stand in for their missing end neighbours (folder.spice),
* so the taps are near uniform. What their replicas leave, and the end
* folds of folder 0, are centred by a least-squares fit over tt, ss_cold
* and ff_hot in both modes, ff_hot at 200 MS/s weighted twice: tap 4 sits
* 0.23 LSB low, tap 8 0.05 LSB high, tap 12 0.10 LSB high, tap 52 0.10 LSB
* low and tap 60 0.09 LSB high.
* The kit's generator draws this resistor DRC-clean from 0.51 um and
* rounds lengths to 0.01 um, so the uniform segments are 0.52 um and every
* length sits on that grid. A group shorter than four LSB needs less than
* one unit, so each of its segments is eight longer units in parallel.
* Extension below VREFL for the over-range pairs of folders 1 to 3: 95
* equal units from vrefl to vssa, so a unit drops vrefl / 95 = 10 mV.
* Its own 98 uA sets the taps, and equal units keep them at every corner.
xe94   e94    vssa   vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe93   e93    e94    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe92   e92    e93    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe91   e91    e92    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe90   e90    e91    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe89   e89    e90    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe88   e88    e89    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe87   e87    e88    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe86   e86    e87    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe85   e85    e86    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe84   e84    e85    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe83   e83    e84    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe82   e82    e83    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe81   e81    e82    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe80   e80    e81    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe79   e79    e80    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe78   e78    e79    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe77   e77    e78    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe76   e76    e77    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe75   e75    e76    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe74   e74    e75    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe73   e73    e74    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe72   e72    e73    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe71   e71    e72    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe70   e70    e71    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe69   e69    e70    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe68   e68    e69    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe67   e67    e68    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe66   e66    e67    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe65   e65    e66    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe64   e64    e65    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe63   e63    e64    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe62   e62    e63    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe61   e61    e62    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe60   e60    e61    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe59   e59    e60    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe58   e58    e59    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe57   e57    e58    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe56   e56    e57    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe55   e55    e56    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe54   e54    e55    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe53   e53    e54    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe52   e52    e53    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe51   e51    e52    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe50   e50    e51    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe49   e49    e50    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe48   e48    e49    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe47   e47    e48    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe46   e46    e47    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe45   e45    e46    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe44   e44    e45    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe43   e43    e44    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe42   e42    e43    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe41   e41    e42    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe40   e40    e41    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe39   e39    e40    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe38   e38    e39    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe37   e37    e38    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe36   e36    e37    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe35   e35    e36    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe34   e34    e35    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe33   e33    e34    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe32   e32    e33    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe31   e31    e32    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe30   e30    e31    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe29   e29    e30    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe28   e28    e29    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe27   e27    e28    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe26   e26    e27    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe25   e25    e26    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe24   e24    e25    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe23   e23    e24    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe22   e22    e23    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe21   e21    e22    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe20   e20    e21    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe19   e19    e20    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe18   e18    e19    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe17   e17    e18    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe16   e16    e17    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe15   e15    e16    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe14   e14    e15    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe13   e13    e14    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe12   tm12   e13    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe11   e11    tm12   vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe10   e10    e11    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe9    e9     e10    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe8    tm8    e9     vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe7    e7     tm8    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe6    e6     e7     vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe5    e5     e6     vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe4    tm4    e5     vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe3    e3     tm4    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe2    e2     e3     vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe1    e1     e2     vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xe0    vrefl  e1     vssa sky130_fd_pr__res_high_po_5p73 l=0.52

* Main string
xr0a  vrefl  t1     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr0b  vrefl  t1     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr0c  vrefl  t1     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr0d  vrefl  t1     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr0e  vrefl  t1     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr0f  vrefl  t1     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr0g  vrefl  t1     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr0h  vrefl  t1     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr1a  t1     t2     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr1b  t1     t2     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr1c  t1     t2     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr1d  t1     t2     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr1e  t1     t2     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr1f  t1     t2     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr1g  t1     t2     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr1h  t1     t2     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr2a  t2     t3     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr2b  t2     t3     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr2c  t2     t3     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr2d  t2     t3     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr2e  t2     t3     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr2f  t2     t3     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr2g  t2     t3     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr2h  t2     t3     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr3a  t3     t4     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr3b  t3     t4     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr3c  t3     t4     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr3d  t3     t4     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr3e  t3     t4     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr3f  t3     t4     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr3g  t3     t4     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr3h  t3     t4     vssa sky130_fd_pr__res_high_po_5p73 l=2.12
xr4a  t4     t5     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr4b  t4     t5     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr4c  t4     t5     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr4d  t4     t5     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr5a  t5     t6     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr5b  t5     t6     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr5c  t5     t6     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr5d  t5     t6     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr6a  t6     t7     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr6b  t6     t7     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr6c  t6     t7     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr6d  t6     t7     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr7a  t7     t8     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr7b  t7     t8     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr7c  t7     t8     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr7d  t7     t8     vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr8a  t8     t9     vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr8b  t8     t9     vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr8c  t8     t9     vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr8d  t8     t9     vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr9a  t9     t10    vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr9b  t9     t10    vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr9c  t9     t10    vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr9d  t9     t10    vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr10a t10    t11    vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr10b t10    t11    vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr10c t10    t11    vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr10d t10    t11    vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr11a t11    t12    vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr11b t11    t12    vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr11c t11    t12    vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr11d t11    t12    vssa sky130_fd_pr__res_high_po_5p73 l=0.54
xr12a t12    t13    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr12b t12    t13    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr12c t12    t13    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr12d t12    t13    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr12e t12    t13    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr12f t12    t13    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr12g t12    t13    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr12h t12    t13    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr13a t13    t14    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr13b t13    t14    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr13c t13    t14    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr13d t13    t14    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr13e t13    t14    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr13f t13    t14    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr13g t13    t14    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr13h t13    t14    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr14a t14    t15    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr14b t14    t15    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr14c t14    t15    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr14d t14    t15    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr14e t14    t15    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr14f t14    t15    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr14g t14    t15    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr14h t14    t15    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr15a t15    t16    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr15b t15    t16    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr15c t15    t16    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr15d t15    t16    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr15e t15    t16    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr15f t15    t16    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr15g t15    t16    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr15h t15    t16    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr16a t16    t17    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr16b t16    t17    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr16c t16    t17    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr16d t16    t17    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr17a t17    t18    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr17b t17    t18    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr17c t17    t18    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr17d t17    t18    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr18a t18    t19    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr18b t18    t19    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr18c t18    t19    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr18d t18    t19    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr19a t19    t20    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr19b t19    t20    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr19c t19    t20    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr19d t19    t20    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr20a t20    t21    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr20b t20    t21    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr20c t20    t21    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr20d t20    t21    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr21a t21    t22    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr21b t21    t22    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr21c t21    t22    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr21d t21    t22    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr22a t22    t23    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr22b t22    t23    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr22c t22    t23    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr22d t22    t23    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr23a t23    t24    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr23b t23    t24    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr23c t23    t24    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr23d t23    t24    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr24a t24    t25    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr24b t24    t25    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr24c t24    t25    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr24d t24    t25    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr25a t25    t26    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr25b t25    t26    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr25c t25    t26    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr25d t25    t26    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr26a t26    t27    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr26b t26    t27    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr26c t26    t27    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr26d t26    t27    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr27a t27    t28    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr27b t27    t28    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr27c t27    t28    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr27d t27    t28    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr28a t28    t29    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr28b t28    t29    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr28c t28    t29    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr28d t28    t29    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr29a t29    t30    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr29b t29    t30    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr29c t29    t30    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr29d t29    t30    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr30a t30    t31    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr30b t30    t31    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr30c t30    t31    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr30d t30    t31    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr31a t31    t32    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr31b t31    t32    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr31c t31    t32    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr31d t31    t32    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr32a t32    t33    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr32b t32    t33    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr32c t32    t33    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr32d t32    t33    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr33a t33    t34    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr33b t33    t34    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr33c t33    t34    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr33d t33    t34    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr34a t34    t35    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr34b t34    t35    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr34c t34    t35    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr34d t34    t35    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr35a t35    t36    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr35b t35    t36    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr35c t35    t36    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr35d t35    t36    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr36a t36    t37    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr36b t36    t37    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr36c t36    t37    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr36d t36    t37    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr37a t37    t38    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr37b t37    t38    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr37c t37    t38    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr37d t37    t38    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr38a t38    t39    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr38b t38    t39    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr38c t38    t39    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr38d t38    t39    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr39a t39    t40    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr39b t39    t40    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr39c t39    t40    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr39d t39    t40    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr40a t40    t41    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr40b t40    t41    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr40c t40    t41    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr40d t40    t41    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr41a t41    t42    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr41b t41    t42    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr41c t41    t42    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr41d t41    t42    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr42a t42    t43    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr42b t42    t43    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr42c t42    t43    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr42d t42    t43    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr43a t43    t44    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr43b t43    t44    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr43c t43    t44    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr43d t43    t44    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr44a t44    t45    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr44b t44    t45    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr44c t44    t45    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr44d t44    t45    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr45a t45    t46    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr45b t45    t46    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr45c t45    t46    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr45d t45    t46    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr46a t46    t47    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr46b t46    t47    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr46c t46    t47    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr46d t46    t47    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr47a t47    t48    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr47b t47    t48    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr47c t47    t48    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr47d t47    t48    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr48a t48    t49    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr48b t48    t49    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr48c t48    t49    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr48d t48    t49    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr48e t48    t49    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr48f t48    t49    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr48g t48    t49    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr48h t48    t49    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr49a t49    t50    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr49b t49    t50    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr49c t49    t50    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr49d t49    t50    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr49e t49    t50    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr49f t49    t50    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr49g t49    t50    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr49h t49    t50    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr50a t50    t51    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr50b t50    t51    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr50c t50    t51    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr50d t50    t51    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr50e t50    t51    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr50f t50    t51    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr50g t50    t51    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr50h t50    t51    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr51a t51    t52    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr51b t51    t52    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr51c t51    t52    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr51d t51    t52    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr51e t51    t52    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr51f t51    t52    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr51g t51    t52    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr51h t51    t52    vssa sky130_fd_pr__res_high_po_5p73 l=2.23
xr52a t52    t53    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr52b t52    t53    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr52c t52    t53    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr52d t52    t53    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr53a t53    t54    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr53b t53    t54    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr53c t53    t54    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr53d t53    t54    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr54a t54    t55    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr54b t54    t55    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr54c t54    t55    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr54d t54    t55    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr55a t55    t56    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr55b t55    t56    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr55c t55    t56    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr55d t55    t56    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr56a t56    t57    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr56b t56    t57    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr56c t56    t57    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr56d t56    t57    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr57a t57    t58    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr57b t57    t58    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr57c t57    t58    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr57d t57    t58    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr58a t58    t59    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr58b t58    t59    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr58c t58    t59    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr58d t58    t59    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr59a t59    t60    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr59b t59    t60    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr59c t59    t60    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr59d t59    t60    vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr60a t60    t61    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr60b t60    t61    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr60c t60    t61    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr60d t60    t61    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr60e t60    t61    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr60f t60    t61    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr60g t60    t61    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr60h t60    t61    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr61a t61    t62    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr61b t61    t62    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr61c t61    t62    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr61d t61    t62    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr61e t61    t62    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr61f t61    t62    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr61g t61    t62    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr61h t61    t62    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr62a t62    t63    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr62b t62    t63    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr62c t62    t63    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr62d t62    t63    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr62e t62    t63    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr62f t62    t63    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr62g t62    t63    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr62h t62    t63    vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr63a t63    vrefh  vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr63b t63    vrefh  vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr63c t63    vrefh  vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr63d t63    vrefh  vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr63e t63    vrefh  vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr63f t63    vrefh  vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr63g t63    vrefh  vssa sky130_fd_pr__res_high_po_5p73 l=2.24
xr63h t63    vrefh  vssa sky130_fd_pr__res_high_po_5p73 l=2.24
.ends ladder
