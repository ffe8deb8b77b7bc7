# Track-and-hold settling at ss_cold

## 1 Failure

With the 2 pF hold capacitor, the 0.64 V fall from 1.64 V to 1.00 V left 0.338 LSB of settling error at ss_cold and 200 MS/s (`signoff sim signoff/tahfoldadc.toml track_hold --corner ss_cold`, settle_err_200_lsb), against a goal well under 0.25 LSB. The rising step settled to 0.03 LSB.

## 2 Cause

A probe of the held node in a copy of that run (build/comp/thw) showed a time constant of about 430 ps in the tail of the fall, not the 296 ps that track_tau_ps gives on the rising step. Near 1.0 V at ss_cold the PMOS carries almost all the current, and the hold node carries the 2 pF MIM capacitor, the 0.4 pF of gate load and the channel and junction capacitance of the switch, behind 95 ohm of switch and 50 ohm of source. The track window from retrack to the sampling edge is about 2.15 ns there, about 5 of those time constants.

## 3 Fix

The hold capacitor went down to 1.6 pF (28.3 x 28.3 um MIM). A wider PMOS was tried first. It settled about as well, but its larger gate charge and slower clk_thb edge moved the pedestal by more than the dummy could follow.

## 4 Runs

Every row below comes from `signoff sim signoff/tahfoldadc.toml track_hold --corner ss_cold,tt,ff_hot` with the variant written into cells/track_hold.spice. Settling is settle_err_200_lsb at ss_cold, pedestal is pedestal_max_lsb / pedestal_spread_lsb.

| Switch N / P (um) | Dummies N / P (um) | Hold capacitor | Settling (LSB) | Pedestal tt (LSB) | Pedestal ff_hot (LSB) |
|---|---|---|---|---|---|
| 70 / 150 | 35 / 92 | 2.0 pF | 0.338 | 0.19 / 0.36 | 0.40 / 0.51 |
| 70 / 200 | 35 / 122 | 2.0 pF | 0.198 | 0.66 / 0.76 | 0.79 / 1.05 |
| 70 / 200 | 35 / 110 | 2.0 pF | 0.196 | 1.87 / 1.49 | 2.35 / 1.83 |
| 100 / 150 | 50 / 92 | 2.0 pF | 0.354 | 0.23 / 0.44 | 0.53 / 0.65 |
| 100 / 170 | 50 / 100 | 2.0 pF | 0.277 | 0.56 / 0.56 | 0.64 / 0.77 |
| 70 / 150 | 35 / 88 | 1.6 pF | 0.159 | 0.50 / 0.52 | 0.55 / 0.70 |
| 70 / 150 | 35 / 92 | 1.6 pF (kept) | 0.160 | 0.26 / 0.44 | 0.58 / 0.62 |
| 70 / 150 | 35 / 98 | 1.6 pF | 0.161 | 0.78 / 0.78 | 1.21 / 0.92 |
| 70 / 150 | 35 / 92 | 1.4 pF | 0.100 | 0.33 / 0.49 | 0.70 / 0.68 |

The cost is a larger pedestal, mostly at ff_hot, where it reaches 0.58 LSB at mid-range against 0.40 LSB before. It has not yet been seen in ramp_200 at ff_hot, whose code error row it feeds.

## 5 Testbench fault

track_tau_ps read 1464 ps at ff_hot with the 1.6 pF capacitor. The 10% point was searched from 115 ns, before the sampling edge at 115.3 ns, and the clock kick on the held node crossed 1.06 V there. Both points are now searched from 117.5 ns, after the step and before the next track phase.

## 6 Figures after the change

The figures below come from `signoff sim signoff/tahfoldadc.toml track_hold --corner tt,ss_cold,ff_hot -j 2` (run build/comp/final) and `signoff sim config/ss_hot.toml track_hold --corner ss_hot -j 2` (run build/comp/final_sshot), with the corrected search window. Before the change ss_hot gave 0.263 LSB of settling error and a track_tau_ps of 319 (run build/comp/base_sshot).

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| ron_max_ohm | 50.7 | 94.9 | 38.7 | 73.3 |
| track_tau_ps | 234 | 258 | 217 | 279 |
| settle_err_200_lsb | 0.007 | 0.160 | 0.001 | 0.114 |
| settle_err_50_lsb | 0.022 | 0.011 | 0.032 | 0.015 |
| pedestal_max_lsb | 0.26 | 0.10 | 0.58 | 0.36 |
| pedestal_spread_lsb | 0.44 | 0.14 | 0.62 | 0.28 |
