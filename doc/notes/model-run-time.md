# Model bench over its run-time budget

## 1 Failure

The model bench is budgeted at 2 min on one thread. At tt with mismatch (`signoff sim build/model_dev/x.toml model --corner tt --samples 2 -j 1`, run build/model_dev/m2, on a machine shared with other runs) one run took 3 min 42 s from the start of the command to its last record. The times below are read from the file times of sample 1.

| Step | Time (s) |
|---|---|
| benches/model_phases.sp, ramps and staircases in both modes | 34 |
| benches/model_offsets.sp, 19 comparators, six strobes a mode | 71 |
| benches/model_track.sp | 1 |
| benches/noise.sp, four .noise sweeps of 141 points and a check of the poly resistors | 108 |
| three model records of 4096 samples | 8 |

Sign-off's extraction of the four drawn cells adds about 80 s once for each `signoff sim` call, ahead of all the runs.

## 2 Cause

Two block testbenches take most of the time. Every strobe of the 19 comparators costs about 4 s, which the design note "Comparator thresholds: a ramp of all 19 comparators was too slow" describes. The noise testbench sweeps 20 points a decade from 10 kHz to 100 GHz in four .noise runs and cannot use KLU.

## 3 Status

The phase ramp was already shortened from the 14.8 us of the crossings testbench to 1 us, with the lag taken out as the design note "Phase time constant: the first staircase was too short" describes, and the comparator ramps were replaced by a search. Without mismatch the command took 3 min 11 s at tt (`make sndr MODE=200` with the scratch configuration, run build/sndr/run) and 3 min 23 s at ss_cold (`signoff sim build/model_dev/x.toml model --corner ss_cold --samples 0 -j 1`, run build/model_dev/m4), with the noise testbench taking 70 to 110 s of it. In the tt run the four testbenches took 36, 54, 1 and 93 s, and the three records 8 s. The bench first got `minutes = 8` in its entry.

## 4 Later changes

benches/noise.sp now sweeps 10 points a decade, which took its run from 124 to about 80 s at tt, because most of its time goes to six operating points that each fall back to gmin stepping, not to the sweep points. In a fresh-clone CI run with 16 jobs on 8 cores four model runs at ss_cold passed 8 min of wall time and were stopped by sign-off, so the entry now allows 20 min (design note "CI time with the model and its agreement ramp"). The operating points and the 50 MS/s offset search were cut next, as the design note "Model bench run time: operating points and the 50 MS/s offset search" describes.
