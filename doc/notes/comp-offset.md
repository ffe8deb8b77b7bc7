# Comparator offset above its budget

## 1 Failure

With the 20/0.5 um preamp pair that the settling fix of the core called for, `signoff sim signoff/tahfoldadc.toml comparator_offset --corner tt --samples 20 -j 2` gave an offset sigma of 2.66 mV at 200 MS/s and 2.18 mV at 50 MS/s (run build/comp/off0). Through the smallest phase slopes of the committed core at tt (1.27 and 1.18) that is 0.21 and 0.18 LSB, against 0.15 LSB. The same design gave a latch decision of 305 ps at ss_cold against 300 ps (`signoff sim signoff/tahfoldadc.toml latch_decision --corner ss_cold`, run build/comp/base).

## 2 Cause

The kit's mismatch model scales the threshold sigma by 1/sqrt(WL) and adds a penalty for short and narrow devices, so a 3/0.15 um device has about 1.7 times the sigma that its area alone would give. The offset was split by rerunning the 200 MS/s half of the testbench over seeds 1 to 10 with the mismatch of all but one group of devices switched off (a scratch copy of the cells with a large mult on the other devices, in build/comp/var).

| Devices with mismatch | Offset sigma at the comparator input (mV) |
|---|---|
| all | 2.66 (20 samples) |
| preamp only (pair and loads) | 1.82 |
| latch only | 1.73 |
| latch input pair, 6/0.2 um | 1.04 |
| latch NMOS cross pair, 3/0.15 um | 1.34 |
| latch PMOS cross pair, 2/0.15 um | 0.12 |

The latch contributed as much as the preamp pair, and most of it came from the NMOS cross pair, which the first estimate had left out. At a preamp gain of 4.8 there was no room for the preamp pair's own 1.65 mV, which is set by its area.

## 3 Fix

The preamp gained an NMOS cascode (16/0.15 um, gate on vdda) over each input device, and the input pair went to 26/0.5 um (13 um^2). The cascode removes the Miller multiplication of the pair's gate-drain capacitance, so the capacitance that each phase sees rose by only 3% (83.4 to 86.2 fF, an AC run of both cells at 100 MHz and tt in build/comp/cin) although the gate area grew by 30%. Because the gate area grew, the whole converter was checked with the sine testbench on the committed core with the new comparator and track-and-hold (`signoff sim signoff/tahfoldadc.toml sine_200 --corner tt -j 1`, run build/comp/sineP): 35.6 dB, against the 36.0 dB that the design note "Folding core: settling against crossing accuracy" records for the committed design and the 32 dB of conversion_typical. The loads went to 1.41/24.5 um a segment (about 6 kOhm), which raises the gain to about 7 with the same tail current. In the latch the input pair went to 10/0.2 um and the NMOS cross pair to 6/0.15 um.

The larger latch decided later (317 ps at ss_cold), so its tail went to 12 um, the NOR pull-downs to 4 um, the buffer PMOS to 5 um and the output PMOS to 7 um. The runs behind that choice used copies of the latch_decision deck at ss_cold in build/comp/ld.

| Latch change on top of the new pairs | decision_rise_ps | decision_fall_ps |
|---|---|---|
| none | 316.8 | 292.7 |
| tail 12 um | 310.0 | 285.6 |
| tail 12 um, NOR pull-downs 4 um | 307.3 | 298.9 |
| same, output PMOS 8 um | 295.2 | 310.7 |
| tail 12 um, NOR pull-downs 4 um, PMOS cross pair 4 um | 317.4 | 309.4 |
| tail 12 um, buffer PMOS 4 um | 303.1 | 266.5 |
| tail 12 um, NOR pull-downs 4 um, buffer PMOS 4 um | 297.6 | 274.9 |
| tail 12 um, NOR pull-downs 4 um, buffer PMOS 5 um, output PMOS 7 um (kept) | 285.7 | 273.2 |

## 4 Results

The offset over 20 samples at tt comes from `signoff sim signoff/tahfoldadc.toml comparator_offset --corner tt --samples 20 -j 2` (runs build/comp/off0 before, build/comp/off after). It is referred to vin through the smallest phase slopes of the committed core at tt, 1.27 (200 MS/s) and 1.18 (50 MS/s), from the design review (R2). The core is being redesigned, so the millivolt figures are the ones to carry forward.

| Figure | Before | After |
|---|---|---|
| offset_200_mv, sigma | 2.66 mV, 0.209 LSB | 1.72 mV, 0.135 LSB |
| offset_50_mv, sigma | 2.18 mV, 0.185 LSB | 1.70 mV, 0.144 LSB |
| offset_200_mv, least to greatest | -6.06 to 6.06 mV | -4.82 to 2.35 mV |
| preamp_gain_200, mean of the samples | 4.84 | 7.10 |
| preamp_gain_50, mean of the samples | 6.07 | 8.93 |
| kickback_mv | 33.3 to 35.0 | 3.69 to 3.93 |

The 50 MS/s figure keeps 0.006 LSB of margin, so a core with a lower slope at tt would push it over. The same command at the other corners (runs build/comp/off_ffhot, build/comp/off_sscold and build/comp/off_sshot, ss_hot through config/ss_hot.toml) gave the figures below, referred through the committed core's smallest slopes at that corner as the design review records them (R2).

| Corner | offset_200_mv sigma | offset_50_mv sigma | Smallest slopes | Referred to vin |
|---|---|---|---|---|
| ss_cold | 1.64 mV | 1.56 mV | 1.68 / 1.51 | 0.098 / 0.103 LSB |
| ff_hot | 1.97 mV | 1.94 mV | 0.86 / 0.81 | 0.229 / 0.240 LSB |
| ss_hot | 1.71 mV | 1.67 mV | not measured | |

At ff_hot the offset stays above 0.15 LSB, mostly because the phase slope there is 0.86.

The nominal figures at each corner come from `signoff sim signoff/tahfoldadc.toml track_hold latch_decision comparator_offset --corner tt,ss_cold,ff_hot -j 2` (run build/comp/final) and `signoff sim config/ss_hot.toml track_hold latch_decision comparator_offset --corner ss_hot -j 2` (run build/comp/final_sshot).

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| preamp_gain_200 | 7.12 | 8.57 | 5.76 | 7.31 |
| preamp_gain_50 | 8.94 | 10.78 | 7.10 | 9.20 |
| decision_ps | 198.7 | 285.7 | 147.9 | 284.4 |
| recovery_decision_ps | 199.8 | 287.5 | 147.0 | 285.3 |
| retrack_margin_ps | 190.1 | 202.4 | 176.5 | 211.3 |
| strobe_edge_ps | 144.5 | 177.7 | 130.0 | 173.5 |
| latch_ua | 33.1 | 30.6 | 39.2 | 33.2 |
| clock_driver_ua | 594 | 540 | 680 | 577 |
| kickback_mv | 3.79 | 1.92 | 7.64 | 2.72 |

Each latch now draws 33 uA at tt and 200 MS/s against 20 uA before, about 0.5 mW more for the 19 latches and the clock driver together (0.28 mA at 1.8 V), The latch current should fall with the clock at 50 MS/s, which latch_decision does not run. The strobe edge at ss_cold slowed from 146 to 178 ps under the wider latch tails. Neither ramp has been rerun with the new comparator, so the converter power and linearity with it are not measured. The 16-cycle runs at ss_cold on the committed core with the new comparator and track-and-hold (`signoff sim signoff/tahfoldadc.toml short_200 short_50 --corner ss_cold -j 2`, run build/comp/shortP) gave every code within one code of the ideal code, and 11.83 mW at 200 MS/s against 11.37 mW for the committed design.

## 5 Testbench caveat

The offset testbench resolves 0.25 mV, but its result also depends on the time step. Giving the two transients a maximum step of 200 and 500 ps cut the run time of seed 3 from 74 s to 27 s, but moved its offset by 0.5 mV (200 MS/s) and 1.0 mV (50 MS/s), so the testbench keeps its default step.
