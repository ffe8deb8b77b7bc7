# Converter run time and the simulator tolerances

## 1 Failure

With xtrtol raised from 4 to 7 and the charge tolerance chgtol raised from 1e-14 to 1e-13 together, the whole-converter testbenches lost their accuracy. `signoff sim signoff/tahfoldadc.toml ramp_200 ramp_50 --corner tt,ss_cold,ff_hot -j 6 --out build/val/ramps` ran each ramp in 17 to 21 min instead of 27 to 35 min, but every ramp showed code reversals and three of them a code error of 2 LSB. The sine (`signoff sim signoff/tahfoldadc.toml sine_200 --corner tt -j 1 --out build/val/sine`) read 33.09 dB against 36.84 dB in the last CI run.

| Ramp | Corner | Code reversals | Missing codes | Largest DNL (LSB) | Largest code error (LSB) |
|---|---|---|---|---|---|
| ramp_200 | tt | 20 | 0 | 0.5 | 2 |
| ramp_200 | ss_cold | 62 | 0 | 0.5 | 1 |
| ramp_200 | ff_hot | 45 | 1 | 1 | 2 |
| ramp_50 | tt | 25 | 0 | 0.5 | 2 |
| ramp_50 | ss_cold | 55 | 0 | 0.75 | 1 |
| ramp_50 | ff_hot | 61 | 0 | 0.75 | 2 |

The codes near each transition toggle back and forth (for example 9 10 9 10 at 200 MS/s, tt), so the comparators decide at random when their input is within about 1 LSB of the threshold.

## 2 Profile

The 16-cycle testbench short_200 at tt was run by hand from its sign-off run folder (build/prof), with `rusage all` after the transient. At the committed settings the run takes 2145 time points, 429 of them rejected, and 8397 Newton iterations. The device load takes about 70% of the analysis time, and the extracted comparators hold about two thirds of the 1100 transistors. Raising itl4 to 40 left every count unchanged, so the rejected points come from the truncation error and not from failed iterations. Changing abstol or vntol by ten times changed nothing, and the gear method took 50% more iterations.

| Setting | Iterations | Time points | Held-value error against the reference, mean and sigma (mV) | Codes of the 10 samples |
|---|---|---|---|---|
| xtrtol 4, chgtol 1e-14 (committed) | 8397 | 2145 | -0.22, 0.05 | reference |
| xtrtol 7 | 6887 | 1659 | -0.45, 0.24 | equal |
| chgtol 1e-13 | 5850 | 1305 | -0.47, 0.16 | equal |
| xtrtol 7 and chgtol 1e-13 | 4938 | 1064 | -0.59, 0.40 | 3 one code lower |

The reference is a run at xtrtol 1, reltol 1e-4 and chgtol 1e-15 (44499 iterations). The held value is v(xadc.vhold) 1 ns after each falling clock edge.

## 3 Cause

The short testbench and the held value did not show the fault, because they test the converter away from its thresholds. Each setting alone keeps the sine within 0.14 dB of the committed settings (36.70 dB with chgtol 1e-13, 36.72 dB with xtrtol 7, hand runs of the sine_200 run folder in build/prof/sa and build/prof/sb). Together they let the latch regenerate from a differential input that the time steps no longer resolve.

## 4 Fix

Both settings were taken back, and each was then run alone on full ramps by hand from the sign-off run folders (build/prof, nine to ten runs on eight cores). The figures are compared with the fresh-clone CI run of commit cc8908e, which used xtrtol 4 and chgtol 1e-14.

| Ramp | Corner | Setting | Time (min) | Figures | Codes that differ |
|---|---|---|---|---|---|
| ramp_200 | tt | xtrtol 7 | 22.5 | equal | 9 of 256, all one lower |
| ramp_200 | ss_cold | xtrtol 7 | 23.5 | equal | 1 of 256, one lower |
| ramp_200 | ff_hot | xtrtol 7 | 21.1 | equal | 5 of 256, all one lower |
| ramp_50 | tt | xtrtol 7 | 23.1 | equal | 10 of 256, all one lower |
| ramp_200 | tt | chgtol 1e-13 | 20.8 | equal | 15 of 256, in both directions |
| ramp_50 | tt | chgtol 1e-13 | 22.0 | equal | 12 of 256, in both directions |

Figures are missing codes, code reversals, largest DNL, largest code error and power (within 0.01 mW). With xtrtol 7 every differing code is one lower, as with the step from 1 to 4, so the transitions move by a small common amount. With chgtol 1e-13 they move both ways, which is the start of the random decisions of section 1. The converter testbenches and the sine now run at xtrtol 7 and keep chgtol at its default. ramp_50 at ss_cold and ff_hot were not run with xtrtol 7 before the CI run that adopted it.
