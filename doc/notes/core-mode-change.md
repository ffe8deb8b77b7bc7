# Folding core: speed change slowed by the long tails

## 1 Failure

The 40/4 um folder tail sub-units put about 0.88 pF of gate each on their gate line (operating point of one sub-unit at tt, cgg). nb_fold_x carries 60 of them, about 53 pF. After the speed pin went from 50 to 200 MS/s, ph4 came within 0.5 mV of its final value after 1.16 us, against 0.11 us with the 10/1 um sub-units and the 1 us that the architecture (section 4) allows for a mode change. The figure comes from a hand transient of ladder, bias and folding_core at tt with vin held at 1.2 V and the speed pin stepped at 0.1 us (build/core/op/mode_f3.sp, measure tset).

## 2 Cause

nb_fold_x is charged from 0 V by one 37.5 uA mirror leg and then settles with the line capacitance over the 1/gm of one diode. Both times grow with the gate area of the line.

## 3 Fix

nb_fold_x now has three 40/4 um diodes (xdfx, xdfxb, xdfxc) fed by nine 12.5 uA mirror units, so it slews and settles three times faster at the same line voltage. The same transient gives 0.40 us (mode_f4). The extra 75 uA flows at 200 MS/s only, because at 50 MS/s the feed is switched off and the idle mirror output is tied to vdda. The speed testbench (ramp with the speed pin toggled at ss_cold, speed_bench in signoff/pending) is still not built, so the recovery at ss_cold has not been run.
