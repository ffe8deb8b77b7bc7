# Phase time constant: the first staircase was too short

## 1 Failure

The first staircase of benches/model_phases.sp stepped vin by 1 LSB across crossings 32 to 35 every 3 ns at 200 MS/s and every 10 ns at 50 MS/s, expecting a phase time constant of about 0.3 ns. The normalised responses read from phases_step_200.txt (build/model_dev/t1) ended at 0.63 of the step before the next one began, and (t90 - t10) / ln 9 gave 0.97 ns at 200 MS/s and 3.0 ns at 50 MS/s. Taking those as the lag of the fast crossing ramp left the crossings 0.05 LSB (200 MS/s) and 0.07 LSB (50 MS/s) above those of benches/crossings.sp on average, with a spread of 0.02 and 0.03 LSB.

## 2 Cause

With the 16 preamps, the phase wire estimates and the extracted core, a phase settles with a time constant of 1.57 ns at 200 MS/s and 3.7 ns at 50 MS/s at tt. The 3 ns steps were cut off after two time constants, so the end level, and with it every 10% and 90% point, was wrong. A single pole also does not describe the delay of a ramp exactly: the lag is the area above the step response, which was 1.5 to 2.0 ns at 200 MS/s depending on the interpolation position.

## 3 Fix

The steps are now 8 ns apart at 200 MS/s and 24 ns apart at 50 MS/s, and the script checks that each response ends within 1% of its step. The time constant is fitted to the tail of the response between 50% and 5% left, which is what decides the error at the strobe. The ramp lag is taken separately for each interpolation position as the area above its response. With those lags the crossings of the 1 us ramp lie -0.004 LSB (200 MS/s) and 0.008 LSB (50 MS/s) from those of benches/crossings.sp on average, with a spread of 0.013 and 0.024 LSB and at most 0.045 LSB, at tt with no mismatch, after the crossings testbench's own lag at 50 mV/us is taken out of it as well (run build/model_dev/time_crossings made by `signoff sim signoff/tahfoldadc.toml crossings --corner tt --samples 0`).
