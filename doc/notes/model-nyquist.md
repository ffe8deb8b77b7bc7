# Model optimistic near Nyquist

## 1 Failure

The model gave 34.81 dB at 1999/4096 fs and tt with no mismatch, 33.92 dB at ss_cold and 35.00 dB at ff_hot (`signoff sim signoff/tahfoldadc.toml model --corner C --samples 0` on commit 8883d76, runs build/base/m_tt and build/basecopy/build/m_C). A whole-converter sine of 128 samples at 63/128 fs on transistors gave 24.72 dB at tt (benches/sine_nyquist.sp inside `signoff sim signoff/tahfoldadc.toml model_nyquist --corner tt --samples 0 --out build/nq_tt1`). The agreement row could not see the difference, because it compares transitions on a slow ramp, where an ideal quantiser reads 0.214 LSB against the transistors (ideal_transition_rms_lsb of `signoff sim signoff/tahfoldadc.toml model_agreement --corner tt --out build/agree_tt`), inside the 0.25 LSB limit.

## 2 Causes

Three parts of the model were measured again with the next stage of the converter as their load.

| Part | Before | Measured | Testbench |
|---|---|---|---|
| Track time constant | 239 ps, one value, 0.4 pF MIM load | 284 to 379 ps against the level at tt, 312 to 562 ps at ss_cold, 265 to 313 ps at ff_hot | benches/model_track.sp, .ac of hold over vin at 100 MHz |
| Pedestal | none | -1.2 to +2.3 mV at tt, at most 0.23 LSB at every corner | benches/model_track.sp, staircase |
| Phase settling | one pole at the phase, 1.57 ns, fitted on position 0 | two poles a position at the preamp output, residue at 2.5 ns of 0.26, 0.34, 0.37 and 0.34 for positions 0 to 3 at tt | benches/model_phases.sp, staircase |
| Recovery after a jump | none | the phases lag a jump of 15 to 40 LSB by up to 2.8 LSB 1.5 to 6 ns after it, more after a fall | benches/model_phases.sp, jumps |

The last was found by a hand run of jumps of the phase testbench (build/dev/big2, composed on the tt header of build/base/m_tt). After a jump the phases carry 16 to 20 mV more than the small-step poles predict, the same sign at every position, decaying with about 1.5 ns. Referred to the input it is 0.6 LSB after a rise of 30 LSB and 1.9 LSB after a fall of 30 LSB, 2.5 ns after the jump. A lag of the core's input by a share of the jump, one share for a rise and another for a fall with one time constant, left at most 0.6 LSB between 1.5 and 6 ns over ten jumps, against 2.8 LSB without it.

## 3 Attempts

Each attempt was judged with `signoff sim signoff/tahfoldadc.toml model_nyquist --corner tt --samples 0`, whose transistor sine is the same in every run, and by hand runs of the model on the transistor sine of build/nq_tt1.

| Attempt | Model change | sinad_model_db | difference_db | Run |
|---|---|---|---|---|
| 0 | none (commit 8883d76) | | | the 4096-sample figure was 34.81 dB |
| 1 | track table, pedestal, two poles a position at the preamp output (commit 801e343) | 30.03 | +5.31 | build/nq_tt1 |
| 2 | as 1, with the fit normalised to the end of the step and the recovery after a jump (commit a123d56) | 27.22 | +2.50 | build/dev/p2, hand run on the transistor sine of build/nq_tt1 |
| 3 | as 2, 50 MS/s jumps on a 200 ps step and the one-pole fallback of the phase fit (commit bc9982e) | 27.32 | +2.60 | build/nq_tt |

## 4 Status

The model still reads 2.60 dB above the transistors at tt, against the 1.5 dB of the model_nyquist row, after three attempts. The table below gives the model's figures at each corner with no mismatch before and after, from `signoff sim signoff/tahfoldadc.toml model --corner C --samples 0` (runs build/base/m_tt, build/basecopy/build/m_ss_cold and m_ff_hot before, build/m_tt, build/runcopy/build/m_ss_cold and build/m_ff_hot after). The transistor figures near Nyquist are those of the 128-sample sine at 63/128 fs, 24.72 dB at tt from build/nq_tt, and 22.8 and 26.5 dB at ss_cold and ff_hot from whole-converter runs of the same sine made before this change and not repeated here.

| Corner | 127/4096 fs, 200 MS/s | 127/4096 fs, 50 MS/s | 1999/4096 fs, 200 MS/s | Transistors near Nyquist |
|---|---|---|---|---|
| tt, before | 36.84 | 37.04 | 34.81 | |
| tt, after | 36.50 | 36.62 | 27.10 | 24.72 |
| ss_cold, before | 37.25 | 37.23 | 33.92 | |
| ss_cold, after | 35.86 | 37.01 | 24.29 | 22.8 |
| ff_hot, before | 36.87 | 35.71 | 35.00 | |
| ff_hot, after | 36.61 | 35.23 | 30.72 | 26.5 |

Against the transistors the model stays optimistic at every corner, by about 1.5 dB at ss_cold, 2.4 dB at tt and 4.2 dB at ff_hot, although the model's figure comes from 4096 samples at 1999/4096 fs and the transistors' from 128 samples at 63/128 fs. On the same 128-sample tone at tt the model reads 27.32 dB.

The rows with five mismatch samples hold at every corner. The table below gives their ranges before, from the fresh-clone CI run of commit c3b8f60 as section 2 (Results) of the project overview gives them, and after, from `signoff sim signoff/tahfoldadc.toml model --corner tt,ss_cold,ff_hot --samples 5 -j 1` (commit bc9982e, build/runcopy/build/m5) and, for ff_hot, `signoff sim signoff/tahfoldadc.toml model --corner ff_hot --samples 5 -j 2` (after the phase fit's limit was eased for position 0 at ff_hot, build/runcopy2/build/m5ff), in dB.

| Row | tt, before | tt, after | ss_cold, before | ss_cold, after | ff_hot, before | ff_hot, after |
|---|---|---|---|---|---|---|
| sndr_200, at least 32 | 34.71 to 36.32 | 34.61 to 35.97 | 35.73 to 36.92 | 34.64 to 35.70 | 33.41 to 35.61 | 33.38 to 35.25 |
| sndr_50, at least 32 | 35.25 to 36.48 | 34.53 to 36.11 | 35.55 to 36.76 | 35.27 to 36.59 | 33.82 to 34.84 | 33.36 to 34.75 |
| sndr_200_nyquist, stretch 30 | 33.34 to 34.76 | 26.42 to 27.43 | 32.93 to 34.09 | 23.59 to 24.83 | 32.16 to 34.30 | 29.48 to 30.12 |

The stretch row is now missed at every corner, which is what the transistors show as well.

The analysis below was made by hand scripts under build/dev, from a probe of the converter at tt (`signoff sim signoff/tahfoldadc.toml probe_200 --corner tt --samples 0`, build/probecopy/build/probe_tt, transient part only, because its DC sweep was stopped after 20 min) and from the model's trace (`+trace=FILE`) of the same tone on the parameters of build/m_tt_final.

The recovery after a jump comes out of the phase testbench, where a 50 ohm source drives the core, and it does not carry over to the converter in the same form. Over the 93 samples at which both the transistor and the model's held node lay within 2 LSB of a crossing, the transistor phases carried 0.72 LSB rms of residue at the strobe, referred to the input through the phase slope. The model's phases carried 1.24 LSB with the recovery and 0.20 LSB without it. The correlation with the transistors' residue, sample by sample, was -0.72 with the recovery and +0.41 without it, and without the recovery the model read 29.96 dB on the 128-sample tone. By the held node's last jump the transistor residue averaged +0.77 LSB after falls of 20 to 40 LSB and -0.43 LSB after rises of 20 to 40 LSB, as a lag would. After falls and rises of more than 40 LSB, which end near the ends of the range, it averaged -0.39 and -0.16 LSB. The testbench's jumps end between crossings 16 and 48, and there they lag by 1.7 to 2.6 LSB 2.5 ns after a jump of 45 LSB, also when the jump follows the track-and-hold's exponential of 0.35 ns instead of a 50 ps step (build/dev/ej). The recovery thus depends on where a jump ends, which one share for each direction does not describe. A hand run of the phase testbench at tt with four more jumps of 46 to 60 LSB that end within 4 LSB of the range ends (build/dev/j13) drove the fit to the top of its grid, a fall's share of 1.0, with 13.7 mV rms left against 4.4 mV for the nine jumps, so one share for each direction cannot hold both sets. A recovery that depends on the level where the jump ends, fitted to jumps like those of a near-Nyquist tone, and the settled transfer of a complete probe run are the next steps.

The held node at the strobe carried 0.67 LSB rms against the source after one fixed delay, against 0.61 LSB in the model, and 0.51 LSB just after the sample, so part of its error arises during the hold. A hand run of the loaded track-and-hold of benches/model_track.sp with one-period levels (build/dev/tj, tt header of build/base/m_tt) measured how far the held node moves between 0.3 ns after the sample and 50 ps before the strobe. With the level held it moved -0.14 LSB at 1.27 V, +0.17 LSB at 1.58 V and -0.03 LSB at 0.96 V, which the pedestal holds. After jumps of 16 to 62 LSB it moved 0.04 to 0.30 LSB more, most after a fall to 0.96 V. That part is too small to explain the 2.6 dB, so it was not added to the model.

## 5 Run time

The new testbench runs make the model bench longer. The table below gives `/usr/bin/time -v signoff sim signoff/tahfoldadc.toml model --corner tt --samples 0` before (a copy of commit 8883d76 in build/basecopy) and after, each pair run within a few minutes of each other on the shared machine.

| Pair | Before, wall and user | After, wall and user | Runs |
|---|---|---|---|
| First, load average 2 to 7 | 1:48, 104 s | 2:45, 158 s | build/base/m_tt, build/m_tt |
| Second, load average about 4 | 1:10, 68 s | 1:39, 95 s | build/basecopy/build/m_tt_again, build/m_tt_final |

In the second pair the phase testbench took 26 s against 7 s, for its jumps and the four latches, and the track testbench 15 s against under 1 s, for its nine .ac operating points on the loaded core and its 90 ns staircase. The fits add about 6 s. The 50 MS/s jumps run on a 200 ps step, which left every recovery figure unchanged at tt and cut the phase testbench by about a quarter in a hand run.

In CI the 15 runs of the sndr_200 and sndr_50 rows grow by about 30 s each, the new sndr_200_typical row adds one run, and model_nyquist adds its transistor sine and block testbenches, about 9 core-minutes (532 s of user time at tt, build/nq_tt1). The planted fault folder_pair_wrong_tap now reruns the single run of sndr_200_typical in place of the 15 runs of sndr_200, which saves about 16 core-minutes, so the sum grows by about 3 core-minutes. The fault moves sndr_200_typical to 22.13 dB, below its 32 dB (`make layout model` and `signoff sim signoff/tahfoldadc.toml model --corner tt --samples 0` in a copy of the tree with tests/faults/folder_pair_wrong_tap.patch applied, build/faultcopy2).
