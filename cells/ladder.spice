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
* The kit draws this resistor no shorter than 0.5 um, which is already a
* whole segment. The two end groups need less, so each of their segments
* is two longer units in parallel.
xr0a  vrefl  t1     vssa sky130_fd_pr__res_high_po_5p73 l=1.654
xr0b  vrefl  t1     vssa sky130_fd_pr__res_high_po_5p73 l=1.654
xr1a  t1     t2     vssa sky130_fd_pr__res_high_po_5p73 l=1.654
xr1b  t1     t2     vssa sky130_fd_pr__res_high_po_5p73 l=1.654
xr2a  t2     t3     vssa sky130_fd_pr__res_high_po_5p73 l=1.654
xr2b  t2     t3     vssa sky130_fd_pr__res_high_po_5p73 l=1.654
xr3a  t3     t4     vssa sky130_fd_pr__res_high_po_5p73 l=1.654
xr3b  t3     t4     vssa sky130_fd_pr__res_high_po_5p73 l=1.654
xr4   t4     t5     vssa sky130_fd_pr__res_high_po_5p73 l=0.538
xr5   t5     t6     vssa sky130_fd_pr__res_high_po_5p73 l=0.538
xr6   t6     t7     vssa sky130_fd_pr__res_high_po_5p73 l=0.538
xr7   t7     t8     vssa sky130_fd_pr__res_high_po_5p73 l=0.538
xr8   t8     t9     vssa sky130_fd_pr__res_high_po_5p73 l=0.655
xr9   t9     t10    vssa sky130_fd_pr__res_high_po_5p73 l=0.655
xr10  t10    t11    vssa sky130_fd_pr__res_high_po_5p73 l=0.655
xr11  t11    t12    vssa sky130_fd_pr__res_high_po_5p73 l=0.655
xr12  t12    t13    vssa sky130_fd_pr__res_high_po_5p73 l=0.622
xr13  t13    t14    vssa sky130_fd_pr__res_high_po_5p73 l=0.622
xr14  t14    t15    vssa sky130_fd_pr__res_high_po_5p73 l=0.622
xr15  t15    t16    vssa sky130_fd_pr__res_high_po_5p73 l=0.622
xr16  t16    t17    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr17  t17    t18    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr18  t18    t19    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr19  t19    t20    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr20  t20    t21    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr21  t21    t22    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr22  t22    t23    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr23  t23    t24    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr24  t24    t25    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr25  t25    t26    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr26  t26    t27    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr27  t27    t28    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr28  t28    t29    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr29  t29    t30    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr30  t30    t31    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr31  t31    t32    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr32  t32    t33    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr33  t33    t34    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr34  t34    t35    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr35  t35    t36    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr36  t36    t37    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr37  t37    t38    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr38  t38    t39    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr39  t39    t40    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr40  t40    t41    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr41  t41    t42    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr42  t42    t43    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr43  t43    t44    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr44  t44    t45    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr45  t45    t46    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr46  t46    t47    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr47  t47    t48    vssa sky130_fd_pr__res_high_po_5p73 l=0.500
xr48  t48    t49    vssa sky130_fd_pr__res_high_po_5p73 l=0.625
xr49  t49    t50    vssa sky130_fd_pr__res_high_po_5p73 l=0.625
xr50  t50    t51    vssa sky130_fd_pr__res_high_po_5p73 l=0.625
xr51  t51    t52    vssa sky130_fd_pr__res_high_po_5p73 l=0.625
xr52  t52    t53    vssa sky130_fd_pr__res_high_po_5p73 l=0.578
xr53  t53    t54    vssa sky130_fd_pr__res_high_po_5p73 l=0.578
xr54  t54    t55    vssa sky130_fd_pr__res_high_po_5p73 l=0.578
xr55  t55    t56    vssa sky130_fd_pr__res_high_po_5p73 l=0.578
xr56  t56    t57    vssa sky130_fd_pr__res_high_po_5p73 l=0.502
xr57  t57    t58    vssa sky130_fd_pr__res_high_po_5p73 l=0.502
xr58  t58    t59    vssa sky130_fd_pr__res_high_po_5p73 l=0.502
xr59  t59    t60    vssa sky130_fd_pr__res_high_po_5p73 l=0.502
xr60a t60    t61    vssa sky130_fd_pr__res_high_po_5p73 l=1.874
xr60b t60    t61    vssa sky130_fd_pr__res_high_po_5p73 l=1.874
xr61a t61    t62    vssa sky130_fd_pr__res_high_po_5p73 l=1.874
xr61b t61    t62    vssa sky130_fd_pr__res_high_po_5p73 l=1.874
xr62a t62    t63    vssa sky130_fd_pr__res_high_po_5p73 l=1.874
xr62b t62    t63    vssa sky130_fd_pr__res_high_po_5p73 l=1.874
xr63a t63    vrefh  vssa sky130_fd_pr__res_high_po_5p73 l=1.874
xr63b t63    vrefh  vssa sky130_fd_pr__res_high_po_5p73 l=1.874
.ends ladder
