# Comparator thresholds: a ramp of all 19 comparators was too slow

## 1 Failure

The first benches/model_offsets.sp gave each of the 19 comparators its own 3 kOhm input pair on one differential ramp of 0.5 mV a strobe over +-10 mV, 41 strobes in each mode, as benches/comparator_offset.sp does for one comparator. Composed with the tt header and the sign-off netlist and run by hand as `ngspice -b model_offsets.sp` in build/model_dev/t1, it took 4 min 44 s of CPU on one thread, against about 2 min for the whole model bench. A trial with 11 strobes a mode took 1 min 28 s, and ngspice's `rusage all` gave 1054 time points and 4240 iterations for the 11 strobes at 50 MS/s, with 29 of the 38 s of analysis spent loading the matrix.

## 2 Cause

Every strobe costs about 100 time points around the latch regeneration, the set-reset latch and the clock edges, and each Newton iteration evaluates about 700 MOS devices. The cost follows the number of strobes, not the simulated time, so a shorter ramp with the same steps saves nothing. The ramp rate is not the limit either: at 0.1 mV/ns the lag through 3 kOhm and the preamp input is under 0.03 mV.

## 3 Fix

Each comparator's differential input now follows a search instead of a ramp. A 1 pF node integrates a step after each strobe, down if q = 1 and up if q = 0, through a window that opens 0.8 ns after the strobe, once q has settled, and holds ratio^k with ratio = 0.55 for step k. The first step is 5 mV. A ratio above one half leaves room for a late decision near the threshold to be made up. Six strobes a mode resolve 0.25 mV (0.018 LSB through a phase slope of 1.4) within +-10.5 mV, and a threshold beyond 10 mV fails the bench. The speed pin and the clock are changed with alter, so the circuit is loaded once.

At tt with no mismatch the search gave -0.86 mV in both modes (`python3 -c "from tahfold import deck; deck.run(...)"` on the tt header of build/model_dev/probe, run build/model_dev/t1), and the 41-strobe ramp had given -0.73 mV with a resolution of 0.49 mV. The search deck takes about 65 s of CPU on a shared machine, still the largest block testbench of the model bench.
