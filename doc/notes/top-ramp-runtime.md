# Ramp run time and the XSPICE time-step tolerance

## 1 Finding

Every converter run log holds the line "Reducing trtol to 1 for xspice 'A' devices". Once a circuit contains an XSPICE device, here the encoder in d_cosim and its bridges, ngspice lowers the truncation-error tolerance trtol from its default of 7 to 1 for the whole circuit. The `.option trtol` value is overridden as well, which is why the earlier trials with trtol=20 did not change the run time. The control variable `set xtrtol=N`, placed in `.control` before `run`, sets the value that ngspice uses instead. The block testbenches hold no XSPICE device and run at trtol = 7.

The time points that short_200 at tt writes to ramp.txt show where the steps go. With trtol = 1 there are 169 time points a cycle, most of them within 1 ns of the two clock edges, and 1321 of the 2703 steps are shorter than 10 ps. With xtrtol = 4 the run has 1651 points, 249 of them shorter than 10 ps. The 250 ps maximum step limits only about 9 steps a cycle at 200 MS/s. At 50 MS/s it limits 1113 of 3669 steps, about 30%, in the quiet part of each cycle.

## 2 Runs

Each pair below ran the committed design (commit 77f4a08, unpacked with `git archive` under build/comp), once unchanged (trtol forced to 1) and once with `set xtrtol=N` added to benches/ramp.inc, as `signoff sim signoff/tahfoldadc.toml BENCH --corner CORNER -j 1` timed by /usr/bin/time. Times are user CPU seconds on a shared machine. Codes are the ten codes read from ramp.txt with tahfold.measure.read_samples.

| Bench | Corner | trtol 1 (s) | xtrtol 2 (s) | xtrtol 4 (s) | xtrtol 7 (s) | Codes against trtol 1 |
|---|---|---|---|---|---|---|
| short_200 | tt | 98.9 | 82.8 | 67.7 | 60.6 | 2 and 4 equal, 7 differs in sample 6 (39 against 38) |
| short_50 | tt | 117.8 | | 85.6 | | 4 differs in sample 2 (15 against 14) |
| short_200 | ss_cold | 109.0 | | 73.0 | | 4 equal |
| short_50 | ss_cold | | | | | not run |

## 3 Decision

xtrtol = 4 cuts the run time by 27 to 33%, but it changed one code of short_50 at tt, so benches/ramp.inc is left as it was. The short benches place every sample exactly on an ideal transition (VREFL + (6n + 3) LSB), so a sample whose real transition lies very close to it flips with any change of the numerics. In both flipped samples the code under the looser tolerance is the one nearer the ideal code, and no run with a tighter tolerance has shown which answer is right. xtrtol = 2 saved 16% on short_200 at tt with equal codes, and has not been run on the other three cases.

## 4 Adoption

The whole-converter benches now set `set xtrtol=4`, and the ramps limit the time step to a twentieth of the clock period (250 ps at 200 MS/s as before, 1 ns at 50 MS/s). The ramp_50 runs spent about 30% of their steps at the old 250 ps limit in the quiet part of each cycle. With CI close to its time limit, the six sign-off ramps were run once with both changes, `signoff sim signoff/tahfoldadc.toml ramp_200 ramp_50 --corner tt,ss_cold,ff_hot -j 3 --out build/xtrtol/run`, on a machine with seven to eight busy cores. Their times and figures are compared with the fresh-clone CI run of commit cfd1ff3 in the following table.

| Ramp | Corner | CI run (min) | xtrtol 4 (min) | Figures | Codes that differ |
|---|---|---|---|---|---|
| ramp_200 | tt | about 44 | 28.5 | equal | 5 of 256 |
| ramp_200 | ss_cold | about 48 | 31.1 | equal | 1 of 256 |
| ramp_200 | ff_hot | about 43 | 25.8 | DNL 0.25 against 0.5 LSB, others equal | 3 of 256 |
| ramp_50 | tt | about 52 | 31.1 | equal | 2 of 256 |
| ramp_50 | ss_cold | about 54 | 32.7 | equal | 1 of 256 |
| ramp_50 | ff_hot | about 50 | 28.5 | equal | 7 of 256 |

Every differing code is one code lower than in the CI run, so the looser tolerance moves a few transitions up by less than the 0.25 LSB step of the ramp. Power agrees to 0.01 mW, and missing codes, reversals and the largest code error are unchanged at every corner. The CI times are wall times read from the run folders, taken from the start of the spec check with ten processes on eight cores, so the saving is about 35 to 40% and not exactly comparable. The sine bench gets the same setting.

The converter testbenches later moved to xtrtol 7 (design note "Converter run time and the simulator tolerances").
