# Hold droop of the track_hold at ff, 85 C, 1.71 V

## 1 Testbench

The track_hold testbench held 1.00 V with the input at 1.60 V only. Its 50 MS/s run now also holds 1.60 V with the input at 1.00 V, 1.64 V (5 LSB over the range) with the input at 0.90 V, and 0.90 V (5 LSB under) with the input at 1.64 V, each for 9 ns. The droop is the held value at the end of the hold less the held value of the same static level at 200 MS/s, so the pedestal cancels. The testbench prints them beside its former figures.

| Figure | Hold | Input |
|---|---|---|
| settle_err_50_lsb (former figure, its first term) | 1.00 V | 1.60 V |
| droop_high_in_low_50_lsb | 1.60 V | 1.00 V |
| droop_over_range_50_lsb | 1.64 V | 0.90 V |
| droop_under_range_50_lsb | 0.90 V | 1.64 V |

## 2 Cause

At 1.71 V the off PMOS has its gate at vdda and its source at the higher of the input and the hold node, which leaves it 0.07 to 0.12 V of reverse gate drive. A DC run at ff, 85 C, 1.71 V with the gate at vdda, 1.64 V on the source and 0.90 V on the drain gave the currents below. The off NMOS sees at least 0.9 V of reverse gate drive and does not leak.

| PMOS (um) | Off current (uA) | On conductance at 0.95 V, ss_cold (mS) |
|---|---|---|
| low-Vt 150 / 0.35 | 2.82 | 8.39 |
| low-Vt 214 / 0.5 | 0.257 | 5.81 |
| low-Vt 300 / 0.7 | 0.089 | 4.80 |
| regular-Vt 150 / 0.15 | 0.090 | 0.28 |
| high-Vt 150 / 0.15 | 0.00003 | 0.02 |

The regular-Vt and high-Vt devices conduct almost nothing near 1.0 V at ss_cold, so only a longer low-Vt device keeps the switch whole.

## 3 Attempts

Every figure below comes from the track_hold testbench at ff_hot_lv of config/crossed.toml, in LSB. The kept switch ran as `signoff sim config/crossed.toml track_hold --corner ff_hot_lv --samples 0` (run build/confirm/crossed_th), the others from a copy of that run folder with the variant cells. The sampler figures come from the sampler testbench (design note "Sampler error near Nyquist").

| Switch | settle_err_50 | High in low | Over range | Under range | Pedestal max / spread | Sampler error tt / ss_cold |
|---|---|---|---|---|---|---|
| Former, 70 / 150 um | 0.290 | -0.295 | -0.913 | 0.969 | 0.61 / 0.71 | 0.565 / 0.921 |
| Kept, 140 / 300 um (final run) | 0.468 | -0.448 | -1.374 | 1.543 | 1.42 / 1.61 | see the sampler note |
| 140 / 428 um at 0.5 um, driver x2 | 0.019 | -0.077 | -0.261 | 0.090 | 3.47 / 4.36 | |
| 140 / 214 um at 0.5 um, dummy 133 um | | | | | 0.63 / 0.83 at tt | 0.637 / 1.223 |

The 0.5 um PMOS cuts the droop by a factor of 15, but at the same conductance it carries twice the gate area, which raised the pedestal, and at 1.43 times the width it leaves the bottom of the range slower at ss_cold, which raised the sampler error there from 0.92 to 1.22 LSB. The kept switch leaves the droop larger than before, in proportion to its width. At the locked corners every droop figure stays under 0.1 LSB (section 4). The droop at this crossed corner stays open.

## 4 Droop at the locked corners

The figures below come from `signoff sim signoff/tahfoldadc.toml track_hold --corner tt,ss_cold,ff_hot -j 2` (run build/confirm/blocks2) and `signoff sim config/ss_hot.toml track_hold --corner ss_hot` (run build/confirm/sshot), with the kept switch, in LSB.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| settle_err_50_lsb | 0.069 | 0.015 | 0.053 | 0.022 |
| droop_high_in_low_50_lsb | -0.027 | -0.003 | -0.002 | -0.006 |
| droop_over_range_50_lsb | 0.007 | -0.032 | 0.021 | -0.004 |
| droop_under_range_50_lsb | -0.093 | -0.027 | -0.033 | -0.031 |
