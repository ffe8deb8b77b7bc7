# CI time with the model and its agreement ramp

## 1 Failure

The first whole `.ci/run` with the model, the encoder flow and the model agreement in the sign-off was stopped after 7 min, because its job list showed that it would run far past the 50 min goal. The six converter ramps and the sine held seven of the eight jobs, and the eighth ran the crossings samples one after another. The model agreement's own ramp, about 30 min of work, had not started.

## 2 Cause

`signoff run` starts the runs in the order of the specification's rows, whatever a bench's `minutes` and its place in the configuration. A probe configuration with two command benches (build folder /tmp/order, `signoff run --only spec` with -j 1 and -j 2) ran the bench of the first row first at every corner, although the other bench came first in the file and had `minutes = 60`. A row of the project's own file, after the included limits, ran last as well. The model agreement is the fifteenth row, after the crossing row (20 samples), the supply-ripple row (60 samples) and the three model rows (15 runs). With one job a core these reach a free core only once the sine ends, and the model runs reach it only once the ramps end, so the agreement ramp would start after about 30 min and end after about 60. A job-by-job estimate with the measured run times (ramp 27 min, model run 3 min, crossings sample 0.55 min, ripple sample 0.5 min, flow 7 min) gave 69 min for the whole run with 8 jobs, 63 min with 12 and 57 min with 16.

## 3 First fix, and its failure

`make signoff` first gave the converter's sign-off twice as many jobs as cores, so that the short runs would pass through the extra jobs early. In the second fresh-clone run (commit c3f0fef) that failed in two ways. The supply-ripple samples took 2.4 min each on an idle core (129 to 146 s wall with two runs at once), not the 0.5 min of the estimate, so the 60 of them still came before the model runs, and the agreement ramp started only after 53 min. With 16 jobs on 8 cores every run also took about twice its own time, and four model runs at ss_cold passed their limit of 8 min and were stopped by sign-off. That run was stopped after 70 min.

## 4 Fix

The sign-off runs with one job a core again, and the model bench may take 20 min and the agreement bench 75 min. The work before the agreement row was cut:

| Testbench | Change | Time a sample | Figure before and after | Run |
|---|---|---|---|---|
| crossings | 100 mV/us ramp with 20 ns steps, in place of 50 mV/us with 10 ns | 35 s against 83 s | zc_sigma_lsb 0.1265 and 0.2280 against 0.1264 and 0.2289 LSB | build/xcr/run |
| supply_ripple | 100 mV/us ramp, fit window set as +-2 LSB of vin instead of +-4 tone periods | 75 s against 129 to 146 s | zc_shift_lsb 0.0399 and 0.0403 against 0.0401 and 0.0407 LSB | build/xcr/ripple2 |
| noise (model bench) | 10 points a decade instead of 20 | 80 s against 93 s | within 0.2% | build/noise |

Each pair ran as `signoff sim` of the committed testbench and of a copy with the change, in a scratch configuration, at tt with mismatch samples 1 and 2. The ripple window in vin keeps the old fit exactly at the old ramp rate, and the pytest cases of tahfold.ripple pass unchanged. A first try kept the window at 4 tone periods with the faster ramp, so that it spanned +-4 LSB, and read 0.0475 LSB, because the cubic then no longer follows the phase. A later check placed the cause in the fit itself: its columns were powers of the time in seconds, so the square and cube fell below the cut-off of lstsq and the fit was a straight line plus the tone (design note "Run time of the core testbenches").

## 5 Result

The fresh-clone `.ci/run` of commit cc8908e passed, with SIGNOFF PASS on both configurations, in 95.2 min of wall time and 432 core-minutes. The spec check took 68.5 min. The six ramps and the sine ended after about 35 min, the supply-ripple and model runs then filled the machine, and the agreement ramp started after about 45 min and ended the check. The three faults took 25 min more, because the model fault's 15 runs ran two at a time. The time is listed as open in signoff/pending. What is left to cut is mostly the agreement ramp's late start, which the order of the rows sets, and the work of the ramps themselves (about 27 min each on one thread).

## 6 Second round

A probe configuration with three planted faults (build folder /tmp/fprobe, command benches that log their start times, `signoff run` with -j 8) showed that sign-off gives each fault a third of the jobs, two of eight, and keeps that share after the other faults end. The model fault's 15 runs therefore ran two at a time whatever else was idle. Four cuts were then made, each with its own design note.

| Change | Effect on one run | Design note |
|---|---|---|
| Converter testbenches at xtrtol 7 instead of 4 | 18% fewer Newton iterations, ramps 21 to 24 min on a loaded machine | "Converter run time and the simulator tolerances" |
| crossings and supply_ripple in one transient for both modes, with KLU | 16 s against 29 s and 23 s against 70 s | "Run time of the core testbenches" |
| Model operating points by source stepping, 50 MS/s offset search seeded from the 200 MS/s one | 121 s against 143 s on a quiet machine | "Model bench run time: operating points and the 50 MS/s offset search" |
| Two sign-off jobs a core (-j 16 on 8 cores) | Short runs pass the ramps, and each fault gets five jobs | this note |

The fresh-clone `.ci/run` of commit 0246f64 with these changes passed, with SIGNOFF PASS on both configurations, pytest 166 passed, in 50.9 min of wall time and 305 core-minutes (user plus system time). Its times are given below, in minutes from the start of `.ci/run`.

| Step | Start | End |
|---|---|---|
| Packages, build and pytest | 0 | 1.8 |
| Extraction of the four drawn cells | 1.8 | 2.8 |
| Six ramps | 2.8 | 31.8 to 36.5 |
| Sine | 2.8 | 24.0 |
| Crossings and supply-ripple samples | 2.8 | 10.1 |
| Model runs | about 10 | 21.8 |
| Agreement, block decks then ramp | 16.0 | 41.8 |
| Encoder flow | 16.8 | 34.1 |
| Three faults | 41.8 | 50.9 |
| Core configuration (signoff/folding_core.toml, one job) | 1.8 | 23.5 |

The agreement reached a job after 16 min, spent 5 min in its block decks on the loaded machine, and started its ramp only after 21 min, so it ended the spec check 5 min after the last ramp. The model fault's 15 runs took three rounds of five.

## 7 Third round and result

Three more cuts followed. The agreement bench starts its transistor ramp first and runs its block decks beside it, the noise testbench leaves the fine preamps out of its hold-node path (design note "Model bench run time: operating points and the 50 MS/s offset search", section 6), and pytest runs beside the sign-off. The fresh-clone `.ci/run` of commit c3b8f60 passed, with SIGNOFF PASS on both configurations and pytest 166 passed, in 47.9 min of wall time and 305 core-minutes (user plus system time, `/usr/bin/time -v`, with an empty HOME and a read-only copy of the shared documents beside the clone). Its times are given below, in minutes from the start of `.ci/run`.

| Step | Start | End |
|---|---|---|
| Packages and build | 0 | 1.5 |
| Extraction of the four drawn cells | 1.5 | 2.8 |
| Six ramps | 2.8 | 31.8 to 37.9 |
| Sine | 2.8 | 24.2 |
| Crossings and supply-ripple samples | 2.8 | 10.3 |
| Model runs | about 10 | 20.3 |
| Agreement, ramp with the block decks beside it | 15.5 | 39.9 |
| Encoder flow | 15.9 | 35.3 |
| Three faults | 39.9 | 47.9 |
| Core configuration (signoff/folding_core.toml, one job) | 1.5 | 23.4 |

The run meets the goal of 50 min on 8 cores and misses the specification's aim of 30 min, which stays listed in signoff/pending. The seven transistor ramps now hold about half of the core-minutes, and the agreement ramp still starts only once the rows before it have reached a job.
