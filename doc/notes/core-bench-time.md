# Run time of the core testbenches

## 1 Failure

The crossings and supply_ripple testbenches run a mismatch sample for every row entry, so a CI run holds 20 crossings samples at tt, 20 more on the extracted core and 20 for the fault swapped_interpolator_taps, and 60 supply_ripple samples at three corners. In `signoff sim signoff/tahfoldadc.toml crossings supply_ripple --corner tt --samples 2 -j 2 --out build/coretime/base` a crossings sample took 28.6 and 29.2 s and a supply_ripple sample 72.7 and 68.1 s. The goal is under 25 s and under 35 s a sample on one thread.

## 2 Cause

A hand run of each sign-off deck at tt, sample 1, with `rusage all` after each transient showed where the time goes. Each mode ran its own transient, and each transient started from an operating point that fell back to dynamic gmin stepping, 500 to 600 Newton iterations and 3.4 to 4.6 s. Sparse 1.3 took 28% of the transient time to factor and solve the matrix. The supply_ripple ramp of 100 mV/us with 5 ns steps gave 1488 time points a mode, 27 s of transient each.

The same runs showed a fault in tahfold/ripple.py. Its fit columns were powers of the time in seconds, so the square and cube columns (about 1e-14 and 1e-21) fell below the cut-off of numpy's lstsq. The fit was a straight line plus the tone, and the curvature of the phase was partly read as tone. At sample 1 the committed figure was 0.0407 LSB at T35, where the .ac check (config/ripple_ac.toml) gives 0.0383 LSB.

## 3 Fix

Both testbenches now run one transient with KLU. vin ramps from 0.92 to 1.62 V at 200 MS/s, and the speed pin falls at the top of that ramp. vin then returns to 0.92 V, rests, and ramps again at 50 MS/s. The mode change has 1 us (crossings) and 0.9 us (supply_ripple) to settle before the first 50 MS/s crossing or fit window. The control block cuts both ramps out of the run and writes the same tables as before, so tahfold/crossings.py and the datasheet read them unchanged. The range still covers T1 (0.961 V) and T63 (1.579 V) with more than the 2 LSB of the fit windows on each side.

The changes that differ between the two testbenches are listed below.

| Testbench | Ramp | Largest step | Fit |
|---|---|---|---|
| crossings | 100 mV/us, as before | 30 ns (was 20 ns), 0.3 LSB of vin | unchanged |
| supply_ripple | 200 mV/us (was 100 mV/us) | 8 ns (was 5 ns), 12.5 steps a tone period | time scaled to the window, cubic plus a tone whose amplitude may change linearly across the window, taken at the crossing |

With the faster ramp the window of +-2 LSB holds 2 tone periods. The tone amplitude follows the phase slope, which changes across the window, so it is fitted with a linear term and read at the crossing. The script now fails when the window holds fewer than 1.5 tone periods or 20 points, or when the fit loses rank. The tone stays 50 mVpp at 10 MHz on vdda in the transient.

## 4 Runs

Times are wall seconds of a sample with two of these runs at once on the shared machine, and user CPU seconds of the same sign-off deck run by hand with plain ngspice (build/coretime/hand, tt, sample 1).

| Testbench | Committed, sign-off (s) | New, sign-off (s) | Committed, hand CPU (s) | New, hand CPU (s) |
|---|---|---|---|---|
| crossings, tt | 28.6, 29.2 | 16.0, 16.3 | 23.2 | 11.8 |
| supply_ripple, tt | 72.7, 68.1 | 22.8, 22.9 | 62.8 | 18.2 |
| supply_ripple, ss_cold | 73.1, 68.3 | 21.7, 22.4 | | |
| supply_ripple, ff_hot | 77.2, 79.6 | 21.4, 18.1 | | |

The tt runs are `signoff sim signoff/tahfoldadc.toml crossings supply_ripple --corner tt --samples 2 -j 2`, with --out build/coretime/base for the committed testbenches and build/coretime/after for the new ones. The ss_cold and ff_hot runs are `signoff sim build/coretime/cmp.toml supply_ripple_base supply_ripple --corner ss_cold,ff_hot --samples 2 -j 2 --out build/coretime/corners`, where supply_ripple_base is the committed deck with the committed script.

The crossings figures of samples 1 and 2 at tt are given below.

| Figure | Sample 1, committed | Sample 1, new | Sample 2, committed | Sample 2, new |
|---|---|---|---|---|
| zc_sigma_lsb | 0.2289 | 0.2290 | 0.1264 | 0.1263 |
| zc_systematic_max_lsb | 0.6581 | 0.6584 | 0.3270 | 0.3266 |
| end_fold_max_lsb | 0.6581 | 0.6584 | 0.3270 | 0.3266 |
| phase_slope_50_min | 1.2698 | 1.2704 | 1.2237 | 1.2250 |

Every other crossings figure moved by less than 0.001. A hand run of sample 1 with one transient at 20 ns steps gave the committed figures to 0.0001 LSB in both modes, so the mode change settles within the rest. The change at 30 ns comes from the coarser step and is at most 0.0012 LSB for any crossing of either sample.

The supply_ripple figure zc_shift_lsb is given below.

| Corner, sample | Committed | New | Difference |
|---|---|---|---|
| tt, 1 | 0.0407 | 0.0393 | -0.0014 |
| tt, 2 | 0.0401 | 0.0395 | -0.0006 |
| ss_cold, 1 | 0.0432 | 0.0415 | -0.0017 |
| ss_cold, 2 | 0.0429 | 0.0416 | -0.0013 |
| ff_hot, 1 | 0.0385 | 0.0391 | +0.0006 |
| ff_hot, 2 | 0.0394 | 0.0398 | +0.0004 |

The new fit applied to the committed ramps reads 0.0005 to 0.0008 LSB below the new testbench at every transition, corner and mode, which is the effect of the 8 ns step. The rest of each difference is the fit. The .ac check decides between the two fits. It was run as `signoff sim config/ripple_ac.toml supply_ripple_ac --corner tt --samples 2 --at vin_dc=1.30094,1.32958,1.33975,1.38108 -j 1 --out build/coretime/ac`, at the crossings of T35, T38, T39 and T43 in the 200 MS/s mode. The table below gives sample 1.

| Transition | .ac check | Committed fit | New testbench |
|---|---|---|---|
| T35 | 0.0383 | 0.0407 | 0.0383 |
| T38 | 0.0392 | 0.0385 | 0.0393 |
| T39 | 0.0391 | 0.0383 | 0.0393 |
| T43 | 0.0375 | 0.0398 | 0.0379 |

The new testbench agrees with the .ac check within 0.0004 LSB, and the committed fit was off by up to 0.0024 LSB.

## 5 Checks

`python3 -m pytest -q tests` passed (164 cases). The new ripple cases check a curved phase against the tone, the amplitude at the crossing, and a ramp too fast or too sparse for the fit. The planted fault swapped_interpolator_taps, applied in a copy of HEAD with these files (build/coretime/copy, after `make layout`), gave zc_sigma_lsb of 0.4385 and 0.39 LSB at tt in `signoff sim signoff/tahfoldadc.toml crossings --corner tt --samples 2 -j 1 --out build/fault`, so crossing_sigma still fails. `signoff sim signoff/folding_core.toml crossings --corner tt --samples 2 -j 1 --out build/coretime/core` ran on the extracted core and gave 0.229 and 0.1263 LSB. It needs two samples because signoff sim refuses `--samples 1`.
