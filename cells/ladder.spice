* ============================================================================
* ladder.spice: 64-segment reference ladder
* ============================================================================
.subckt ladder vrefl t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 vrefh vssa
* 5.73 um wide so the contact head stays small: about 100 ohm a segment,
* 6.5 kOhm end to end at tt, 0.1 mA from the references.
* Taps 4, 8, 12 sit low by 0.71, 0.62, 0.27 LSB and taps 52, 56, 60 high
* by 0.28, 0.46, 0.46 LSB. This pre-distortion cancels most of the end-fold
* residual of the folder pairs, whose neighbour 16 LSB away is missing on
* one side. It is a least-squares fit at tt over both modes, because the
* residual differs between the modes and one ladder serves both.
* The kit's generator draws this resistor DRC-clean from 0.51 um and
* rounds lengths to 0.01 um, so the uniform segments are 0.52 um and every
* length sits on that grid. The two end groups need less than one unit,
* so each of their segments is two longer units in parallel.
xr0a  vrefl  t1     vssa sky130_fd_pr__res_high_po_5p73 l=1.69
xr0b  vrefl  t1     vssa sky130_fd_pr__res_high_po_5p73 l=1.69
xr1a  t1     t2     vssa sky130_fd_pr__res_high_po_5p73 l=1.69
xr1b  t1     t2     vssa sky130_fd_pr__res_high_po_5p73 l=1.69
xr2a  t2     t3     vssa sky130_fd_pr__res_high_po_5p73 l=1.69
xr2b  t2     t3     vssa sky130_fd_pr__res_high_po_5p73 l=1.69
xr3a  t3     t4     vssa sky130_fd_pr__res_high_po_5p73 l=1.69
xr3b  t3     t4     vssa sky130_fd_pr__res_high_po_5p73 l=1.69
xr4   t4     t5     vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr5   t5     t6     vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr6   t6     t7     vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr7   t7     t8     vssa sky130_fd_pr__res_high_po_5p73 l=0.56
xr8   t8     t9     vssa sky130_fd_pr__res_high_po_5p73 l=0.68
xr9   t9     t10    vssa sky130_fd_pr__res_high_po_5p73 l=0.68
xr10  t10    t11    vssa sky130_fd_pr__res_high_po_5p73 l=0.68
xr11  t11    t12    vssa sky130_fd_pr__res_high_po_5p73 l=0.68
xr12  t12    t13    vssa sky130_fd_pr__res_high_po_5p73 l=0.64
xr13  t13    t14    vssa sky130_fd_pr__res_high_po_5p73 l=0.64
xr14  t14    t15    vssa sky130_fd_pr__res_high_po_5p73 l=0.64
xr15  t15    t16    vssa sky130_fd_pr__res_high_po_5p73 l=0.64
xr16  t16    t17    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr17  t17    t18    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr18  t18    t19    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr19  t19    t20    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr20  t20    t21    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr21  t21    t22    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr22  t22    t23    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr23  t23    t24    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr24  t24    t25    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr25  t25    t26    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr26  t26    t27    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr27  t27    t28    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr28  t28    t29    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr29  t29    t30    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr30  t30    t31    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr31  t31    t32    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr32  t32    t33    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr33  t33    t34    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr34  t34    t35    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr35  t35    t36    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr36  t36    t37    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr37  t37    t38    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr38  t38    t39    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr39  t39    t40    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr40  t40    t41    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr41  t41    t42    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr42  t42    t43    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr43  t43    t44    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr44  t44    t45    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr45  t45    t46    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr46  t46    t47    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr47  t47    t48    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr48  t48    t49    vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr49  t49    t50    vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr50  t50    t51    vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr51  t51    t52    vssa sky130_fd_pr__res_high_po_5p73 l=0.65
xr52  t52    t53    vssa sky130_fd_pr__res_high_po_5p73 l=0.60
xr53  t53    t54    vssa sky130_fd_pr__res_high_po_5p73 l=0.60
xr54  t54    t55    vssa sky130_fd_pr__res_high_po_5p73 l=0.60
xr55  t55    t56    vssa sky130_fd_pr__res_high_po_5p73 l=0.60
xr56  t56    t57    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr57  t57    t58    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr58  t58    t59    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr59  t59    t60    vssa sky130_fd_pr__res_high_po_5p73 l=0.52
xr60a t60    t61    vssa sky130_fd_pr__res_high_po_5p73 l=1.91
xr60b t60    t61    vssa sky130_fd_pr__res_high_po_5p73 l=1.91
xr61a t61    t62    vssa sky130_fd_pr__res_high_po_5p73 l=1.91
xr61b t61    t62    vssa sky130_fd_pr__res_high_po_5p73 l=1.91
xr62a t62    t63    vssa sky130_fd_pr__res_high_po_5p73 l=1.91
xr62b t62    t63    vssa sky130_fd_pr__res_high_po_5p73 l=1.91
xr63a t63    vrefh  vssa sky130_fd_pr__res_high_po_5p73 l=1.91
xr63b t63    vrefh  vssa sky130_fd_pr__res_high_po_5p73 l=1.91
.ends ladder
