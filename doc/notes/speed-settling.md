# Folding core too slow with its comparator load

## 1 Failure

With the 16 fine preamps on the phases, the phases do not settle within the hold phase at 200 MS/s. The core_settle testbench drives the track_hold, clock driver, ladder, bias, folding core and all 19 comparators with a ramp of 6 LSB a cycle. At each strobe it compares every phase within 3 LSB of one of its crossings with the settled transfer at the same held input, and refers the difference to vin through the local slope. With the first core (pairs 260/0.25 um, 5.6 kOhm interpolator resistors, preamp pair 40/0.5 um) it read 4.2 LSB at the phases and 4.9 LSB at the preamp outputs, at tt.

## 2 Causes

Two causes were found.

- The folder outputs and the interpolated phases are charged through R_L and the interpolator resistors. Each folder node carries five pair drains (about 127 fF each for 260/0.25 um), and each phase node carries a preamp input of about 170 fF with its Miller term, plus about 40 fF of wire. The slowest mode of the ring then has a time constant of about 3.3 ns, against the 2.4 ns from sampling to strobe.
- The ladder taps take kickback from the folder pairs. When the track_hold retracks, the pair sources follow vin and push charge through the gate capacitance of the tap-side devices into the taps. A mid-ladder tap rose by about 11 mV and was still 1.6 mV high at the next strobe, because the ladder, loaded by its pair gates, recovers with a time constant of a few nanoseconds.

A narrower pair cuts both the drain load and the kickback, but it lowers the phase slope, because gm falls and the short devices load the outputs with their own conductance. A very narrow pair settles worse again.

## 3 Trap in the testbench

The settled transfer comes from a slow ramp with clk held high. A pulse source held at one level still sets breakpoints at every edge, and the static run took 39890 steps and 611 s. The static run now stretches the clock period beyond the run (1534 steps).

## 4 Runs

The table below gives the settling figures from core_settle at tt, 200 MS/s, run by hand with plain ngspice (latches active unless stated).

| Pairs (W/L, fingers) | Interpolator R | Preamp pair | Phase error (LSB) | Preamp output error (LSB) |
|---|---|---|---|---|
| 260/0.25, 8 | 5.6 kOhm | 40/0.5 | 4.24 | 4.93 |
| 130/0.15, 4 | 5.6 kOhm | 40/0.5 | 2.90 | 3.26 |
| 260/0.25, 8 | 2.8 kOhm | 20/0.4 | 2.41 | 2.65 |
| 80/0.25, 4 | 2.8 kOhm | 20/0.5 | 0.62 | 0.82 |
| 80/0.25, 4 | 2.1 kOhm | 20/0.5 | 0.48 | 0.64 |
| 80/0.25, 4, latches held in reset | 2.1 kOhm | 20/0.5 | 0.54 | 0.58 |
| 80/0.25, 4, 2 pF on each folder tap | 2.1 kOhm | 20/0.5 | 0.45 | 0.58 |
| 40/0.25, 2 | 2.1 kOhm | 20/0.5 | 0.21 | 0.28 |
| 24/0.25, 2 | 2.1 kOhm | 20/0.5 | 0.43 | 0.47 |

The crossings testbench (nominal, tt) gave the slopes and errors below for the same cores. The ladder was uniform except in the last row.

| Pairs | Interpolator R | phase_slope_200_min | phase_slope_50_min | zc_sigma_200_lsb | zc_sigma_50_lsb |
|---|---|---|---|---|---|
| 260/0.25, 8 | 5.6 kOhm | 1.79 | 1.64 | 0.197 | 0.149 |
| 130/0.15, 4 | 5.6 kOhm | 1.38 | 1.55 | 0.234 | 0.125 |
| 80/0.25, 4 | 2.1 kOhm | 1.46 | 1.25 | 0.276 | 0.196 |
| 40/0.25, 2 | 2.1 kOhm | 1.25 | 1.17 | 0.383 | 0.230 |
| 40/0.25, 2, end taps pre-distorted | 2.1 kOhm | 1.27 | 1.18 | 0.220 | 0.172 |

The 40/0.25 um core with pre-distorted end taps gave the settling figures below. The 50 MS/s figures come from one run at tt.

| Corner | Mode | Phase error (LSB) | Preamp output error (LSB) |
|---|---|---|---|
| tt | 200 MS/s | 0.20 | 0.30 |
| ss_cold | 200 MS/s | 0.26 | 0.34 |
| tt | 50 MS/s | 0.075 | 0.118 |

None of these cores meets 0.1 LSB at 200 MS/s, and the cores that come closest lose phase slope, so the comparator offset referred to vin rises above 0.15 LSB. That estimate comes from pair area and preamp gain and was not simulated with mismatch. The cell files still hold the first core.
