# Sampler testbench record that saw one slope

## 1 Failure

The first version of the sampler testbench (benches/sampler.sp) ran the probe's tone, 63/128 fs, for 48 samples after the warm-up. The fits and a regression of the error against slope and level gave coefficients that moved with the design in ways that did not fit the circuit, and most samples near the middle of the range were taken on a rising input.

## 2 Cause

At 63/128 fs the sampled sequence walks through its phases once in 128 samples. A record of 48 samples sees only three eighths of that walk, so the level and the sign of the slope at each sample are tied together, and an error that depends on the slope's sign reads as a bow in the level.

## 3 Fix

The testbench now runs 23/48 fs (0.479 fs) for 48 samples, which is coherent, so the 48 samples cover every phase of the tone once. The input slope at mid-range is 2.6% lower than at 63/128 fs. On the present design it gives 0.565 LSB at tt and 0.921 LSB at ss_cold after one fixed delay, against 0.51 and 0.93 LSB from the probe of the whole converter (128 samples at 63/128 fs).
