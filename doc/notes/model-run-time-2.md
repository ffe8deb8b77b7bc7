# Model bench run time: operating points and the 50 MS/s offset search

## 1 Failure

One run of the model bench (`python3 -m tahfold.model`) took 154 to 204 s of wall time on one thread, against a goal of 80 s. The figures were read from the file times of each run folder (each deck's composed .sp to its .log, the last log to the last model record) of `signoff sim signoff/tahfoldadc.toml model --corner C --samples 2 -j 1 --out build/modeltime/base_C` in a copy of commit 22b9934 (build/modeltime/base), with a load average of 4 to 8 on the shared machine.

The times of each step before the change are given in the table below, in seconds.

| Run | model_phases.sp | model_offsets.sp | model_track.sp | noise.sp | Records | Sum |
|---|---|---|---|---|---|---|
| tt, sample 1 | 33.5 | 66.0 | 1.2 | 80.4 | 8.2 | 189.3 |
| tt, sample 2 | 32.6 | 63.9 | 1.4 | 91.1 | 6.8 | 195.8 |
| ss_cold, sample 1 | 30.4 | 64.0 | 1.2 | 79.7 | 6.1 | 181.4 |
| ss_cold, sample 2 | 33.9 | 66.4 | 1.2 | 95.5 | 6.9 | 204.0 |
| ff_hot, sample 1 | 30.2 | 50.6 | 1.0 | 65.0 | 7.7 | 154.5 |
| ff_hot, sample 2 | 32.7 | 56.3 | 1.2 | 73.6 | 8.3 | 172.0 |

## 2 Cause

Every .noise run and every transient starts with an operating point, and on these circuits Newton never converges directly from the initial junction voltages. Each operating point therefore spent 100 failed iterations and then 300 to 650 more in gmin stepping. On the whole noise circuit (two folding cores, 35 preamps and the track-and-hold) one operating point took 10 to 13 s, and the deck computes six (the poly resistor check, its .noise run and four estimates). The phase deck computes four and the offset deck two. Counts and times were read with `rusage` in copies of the decks run through tahfold.deck on the tt, ss_cold and ff_hot headers of the runs above (build/modeltime/dev).

The offset deck spends the rest of its time in its 12 strobes, about 3.3 s each, because every strobe needs about 110 time points and each Newton iteration loads about 900 MOS devices. The model records take 2.3 s each in the Verilator model itself.

## 3 Fix

The changes are listed in the table below.

| Testbench | Change |
|---|---|
| benches/noise.sp | `.option noopiter gminsteps = 0`, so every operating point goes straight to source stepping |
| benches/model_phases.sp | The same option |
| benches/model_offsets.sp | A .nodeset of 1.33 V on both outputs of the 19 preamps |
| benches/model_offsets.sp | The 50 MS/s search starts from the 200 MS/s threshold and runs 4 strobes in place of 6 |
| tahfold/model.py | A 50 MS/s threshold more than 2.9 mV from the 200 MS/s one fails the bench |

For the first noise operating point source stepping took 303 iterations against 467 for gmin stepping at tt sample 1, and 379 against 481 at ss_cold sample 2. Over the whole noise deck at tt sample 1 the iterations fell from 2980 to 1783 and the matrix load, factor and reorder time from 64 to 51 s. In the phase deck at ss_cold sample 2 the four operating points took 1059 iterations against 2156. The figures of both decks are unchanged (section 4). A .nodeset on the core and preamp outputs was tried first in the noise and phase decks. It let Newton converge in about 20 iterations at tt, but ngspice applies a nodeset by searching the whole matrix for its row on every iteration until the held solution converges. That cost 150 to 350 ms an iteration on the noise circuit, and at ss_cold sample 2 each 200 MS/s operating point took 73 iterations. The noise deck then took 148 s (build/modeltime/dev/run_n2_ss2) and 165 s in the model bench (build/modeltime/v1_ss_cold), where the committed deck had taken 95 s. With KLU in the offset deck the same search is cheap, and its operating points now converge in 19 iterations instead of about 390.

Across both mismatch samples at the three corners the 50 MS/s thresholds were within 0.92 mV of the 200 MS/s ones. The new search moves by 1.5, 0.825, 0.454 and 0.250 mV (ratio 0.55), so it reaches +-3.0 mV around its start and ends with the same 0.25 mV step as the 200 MS/s search. Against a reference search with 8 strobes (last step 0.03 mV, run build/modeltime/dev/run_off_ref and run_off_ref2) the new 50 MS/s thresholds were within 0.28 mV at tt sample 1 and 0.19 mV at tt sample 2, and the old ones within 0.28 mV and 0.58 mV.

## 4 Result

The times after the change are given in the table below, from `signoff sim signoff/tahfoldadc.toml model --corner C --samples 2 -j 1 --out build/modeltime/v2_C`. The machine carried a load average of 9 to 14 from other runs during these, against 4 to 8 for the runs before, so the times are high.

| Run | model_phases.sp | model_offsets.sp | model_track.sp | noise.sp | Records | Sum |
|---|---|---|---|---|---|---|
| tt, sample 1 | 27.2 | 41.3 | 1.1 | 64.9 | 9.2 | 143.7 |
| tt, sample 2 | 31.0 | 42.4 | 1.1 | 63.2 | 8.1 | 145.8 |
| ss_cold, sample 1 | 27.7 | 40.8 | 0.8 | 52.8 | 4.1 | 126.2 |
| ss_cold, sample 2 | 24.0 | 39.6 | 1.0 | 68.3 | 6.8 | 139.6 |
| ff_hot, sample 1 | 28.2 | 38.9 | 1.3 | 79.8 | 7.8 | 155.9 |
| ff_hot, sample 2 | 25.5 | 39.5 | 0.8 | 67.3 | 6.2 | 139.3 |

For a fair comparison the old and the new bench then ran one after the other, twice each, on the tt sample 1 header and netlist of build/modeltime/base_tt, with a load average of 1 to 2 (build/modeltime/pair/run_pair.sh, `python3 -m tahfold.model` with the sign-off variables set by hand). The table below gives their times in seconds.

| Run | model_phases.sp | model_offsets.sp | model_track.sp | noise.sp | Records | Sum |
|---|---|---|---|---|---|---|
| Before, first | 28.4 | 59.8 | 1.1 | 78.7 | 6.1 | 174.0 |
| After, first | 26.0 | 36.9 | 0.8 | 55.7 | 6.1 | 125.5 |
| Before, second | 29.3 | 48.1 | 1.0 | 57.9 | 7.1 | 143.4 |
| After, second | 25.1 | 34.7 | 1.1 | 54.4 | 5.5 | 120.7 |

The same noise deck took 58 s and 71 s in two runs a few minutes apart on an otherwise quiet machine, so single times are good to about 20%, and the iteration counts of section 3 are the firmer measure.

The table below gives the largest change of each figure over the six runs of the bench.

| Figure | Largest change | Run |
|---|---|---|
| sndr_200_db, sndr_200_nyquist_db | 0.00 dB | all |
| sndr_50_db | 0.07 dB | ff_hot, sample 2 |
| th_noise_uv | 0.0005% | ff_hot, both samples |
| folder_noise_200_uv | 0.022% | ff_hot, sample 2 |
| folder_noise_50_uv | 0.010% | ss_cold, sample 1 |
| m200_threshold_N | 0.001 mV | tt, sample 1 |
| m50_threshold_N | 0.78 mV | tt, sample 2 |
| mN_phase_tau | 0.22 ps | ff_hot, sample 1 |
| mN_phase_lag_N | 0.56 ps | ff_hot, sample 2 |
| Phase node places and levels | 0.54 uV and 20 uV | ff_hot, sample 2 |
| track_tau, track_delay, node counts | none | all |

The phase parameters come from a ramp sampled every 2.4 mV of vin and from staircases sampled every 100 ps (200 MS/s) and 300 ps (50 MS/s), so these changes are far below their resolution. The 50 MS/s thresholds moved by up to two steps of 0.25 mV, and section 3 shows that the new ones are the closer to the reference search. The largest distance of a 50 MS/s threshold from its start was 0.88 mV, against the 2.9 mV at which the bench fails.

The model agreement (`signoff sim signoff/tahfoldadc.toml model_agreement --corner tt -j 1 --out build/modeltime/agree`) gave transition_rms_lsb = 0.132 and transition_max_lsb = 0.260, as before. The planted fault tests/faults/folder_pair_wrong_tap.patch still applies, and in a copy of the tree with the new files (build/modeltime/copy, `make layout model`, then `signoff sim signoff/tahfoldadc.toml model --corner tt --samples 2 -j 1 --out build/modeltime/fault`) it gave sndr_200_db = 21.77 at tt sample 1.

## 5 Status

A run still takes about 120 s on a quiet machine, against the goal of 80 s. The noise deck is the largest part at about 55 s, of which its six operating points by source stepping take about 35 s and its four sweeps about 15 s. The offset deck follows with 10 strobes at about 3.3 s, the phase deck with 25 s, and the Verilator records with 6 s.

The trials in the table below were left out.

| Trial | Result |
|---|---|
| .nodeset on the core and preamp outputs in noise.sp and model_phases.sp | Quicker at tt, noise deck 148 s against 95 s at ss_cold sample 2 |
| .noise at 5 points a decade | Estimates 0.37% low, and no saving seen on the shared machine |
| Poly resistor check with every supply at 0 V | 43 iterations against 21 with the nodesets |
| 200 MS/s search started from the preamp's DC offset | Up to 2.24 mV from the threshold, because of the latch's own offset |
| itl1 = 1000, fixed gmin stepping (gminsteps = 10), rshunt | More iterations, or no direct convergence |

A shorter 50 MS/s search of 3 strobes would reach only +-1.5 mV against the 0.92 mV seen so far, and was not tried.

## 6 Netlist expansion

A later profile placed most of the remaining time before the first operating point. The composed decks of tt sample 1 (copied from build/modeltime/v2_tt to build/prof/mt) ran by hand with `rusage all` before `.endc`, three at a time. The table below gives the times that rusage printed, in seconds.

| Deck | Total | Subcircuit and parameter expansion | Netlist parsing |
|---|---|---|---|
| noise.sp | 91.4 | 53.4 | 19.3 |
| model_offsets.sp | 72.7 | 39.1 | 12.2 |
| model_phases.sp | 42.1 | 15.6 | 5.3 |

ngspice expands every kit transistor from its subcircuit and evaluates its parameters at load, and this takes 30 to 45 ms a transistor here, so the noise deck, with two folding cores and 35 preamps, spends four fifths of its time before it simulates. The same decks with `set ngbehavior=hsa` in a .spiceinit (the setting of the kit's own spinit) took 7.2, 5.8 and 2.3 s to expand, but the noise deck then read folder_noise_200_uv = 291.8 uV against 279.8 uV and th_noise_uv = 34.84 against 34.82 uV, and the offset deck's simulation took 40% longer. The compatibility mode therefore changes how the devices are evaluated, and it is not used.

The noise deck is shortened instead by a smaller circuit. Its track-and-hold path carried the 16 fine preamps on the outputs of its folding core, although they load the phases and not the hold node. Without them the deck of tt sample 1 ran in 52 s against 84 s, 57 s against 90 s at ss_cold and 58 s against 90 s at ff_hot (hand runs of the composed decks in build/noisecut, six at a time). With nominal devices (mismatch switched off in the tt header) th_noise_uv read 34.795 against 34.834 uV, and both folder estimates were equal to the last digit. With mismatch the folder estimates moved by about 2%, because the folder path's transistors then draw other mismatch values, not because the circuit changed.
