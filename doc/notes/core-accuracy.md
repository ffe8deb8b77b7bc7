# Folding core: crossing accuracy of the second core

## 1 Design

The second core keeps the topology of the first and changes the parts listed below.

| Part | First core | Second core | Reason |
|---|---|---|---|
| Folder pairs and centring pairs | 40/0.25 um, nf = 2 | 56/0.25 um, nf = 2 | Pair Vth mismatch, and a lower inversion coefficient (about 0.65) at 200 MS/s |
| Tail sub-units and folder line diodes | 10/1 um | 40/4 um | Tail current matching, because a tail is one sub-unit at 50 MS/s |
| Centring gate of folders 1 to 3 | tap 4k + 16 | tap 4k + 40 | Balances the tail output conductance between outp and outn (section 2) |
| First load unit, the whole load at 200 MS/s | one 5.73/22.2 um unit, 127 um^2 | two 5.73/45.68 um units in parallel, 523 um^2 | Halves the load mismatch |
| Ladder end taps 4, 8, 12 | -0.58, -0.52, -0.30 LSB | -0.71, -0.62, -0.27 LSB | Refitted for the new core (section 3) |
| Ladder end taps 52, 56, 60 | +0.17, +0.30, +0.34 LSB | +0.28, +0.46, +0.46 LSB | Refitted for the new core (section 3) |
| Feed of nb_fold_x | one diode, 37.5 uA | three diodes, 112.5 uA | Mode change within 1 us (section 5) |

Runs named by a build/core/var folder are the crossings testbench run by hand with plain ngspice, under the model header that sign-off writes for the same corner (its run.sp with the cells swapped). The hand run of the first core reproduced its sign-off figures exactly. Runs named by a build/core/op deck are operating points or transients run by hand in the same way. Figures are at tt with no mismatch unless stated, and pairs of figures are given as 200 / 50 MS/s.

## 2 Systematic wave by pair index

With no mismatch, the first core put T17 to T31 about 0.2 LSB high and T35 to T46 about 0.3 LSB low in every folder. Operating points of folder 1 at a crossing of pair 1 (vin = 1.1515 V, T20) and of pair 2 (vin = 1.3075 V, T36) at 200 MS/s show two causes.

- The tail current follows its source voltage. A 10/1 um sub-unit gains about 3.5 uA/V near 0.4 V, and a 40/4 um sub-unit still 1.9 to 2.8 uA/V, because neither is far above its saturation voltage there. Of the saturated pairs, those below vin hold their source at vin less one Vgs and those above hold it at their own tap less one Vgs, so their tails differ by up to 2.5%. At a pair 1 crossing the unbalance is I0 + I3 - I2 - Ic, and at a pair 2 crossing it is I1 + Ic - I0 - I3. With the centring gate on tap 4k + 16, the centring tail sits lowest of all and both terms are large.
- The pre-distorted end taps shift the residual current of the neighbour pair at the interior crossings 16 LSB away. At T20, pair 0 of folder 1 sits on tap 4, which the ladder puts low, so its residual is smaller than that of pair 2 on the other side.

The table below splits the current that the crossing pair must make up into these two parts, and refers their sum to vin through one pair device (1.5 mS for 40/0.25 um, 1.55 mS for 56/0.25 um). Each row comes from one operating point (build/core/op, decks t20, t36, v1t20, v1t36, fint20 and fint36).

| Core | Crossing | Tail part (uA) | Neighbour residual part (uA) | Sum (uA) | Shift (LSB) |
|---|---|---|---|---|---|
| First core, 10/1 um tails | T20 | +1.69 | +0.78 | +2.47 | +0.16 |
| First core, 10/1 um tails | T36 | -3.80 | -0.96 | -4.76 | -0.32 |
| 40/4 um tails, centring on 4k + 16 | T20 | +0.96 | +0.67 | +1.63 | +0.11 |
| 40/4 um tails, centring on 4k + 16 | T36 | -2.14 | -0.71 | -2.85 | -0.19 |
| Second core | T20 | -0.67 | +0.69 | +0.02 | +0.00 |
| Second core | T36 | -0.45 | -0.75 | -1.20 | -0.08 |

Long tails alone halve the tail part. The root fix is the centring gate. If the tail current is taken as linear in the source voltage, the unbalance at the crossings of pairs 0 to 3 is proportional to c - 32, 32 - c, c - 48 and 48 - c, where c is the centring tap less the folder's first tap in LSB. c = 16 gives the wave, and c = 40 keeps every term within 8 LSB of source voltage. The hand runs below (40/0.25 um pairs, 40/4 um tails, first ladder) placed the centring gate of folders 1 to 3 at 4k + 36, 4k + 40 and 4k + 44. Each cut the wave on T17 to T47 to within about 0.15 LSB, and 4k + 40 was kept because it is the centre of the linear model.

| Centring tap | zc_sigma_200_lsb | zc_sigma_50_lsb | Run |
|---|---|---|---|
| 4k + 16 | 0.180 | 0.121 | build/core/var/v1 |
| 4k + 36 | 0.199 | 0.089 | build/core/var/c36 |
| 4k + 40 | 0.207 | 0.089 | build/core/var/c40 |
| 4k + 44 | 0.216 | 0.090 | build/core/var/c44 |

The 200 MS/s figures rose because the ladder was still fitted to the old wave, so the end folds came through. Folder 0 can't move its centring gate, because its centring pair makes the crossing at full scale, and T16 stays near -0.16 LSB at 200 MS/s. The neighbour residual part remains, because it comes with any pre-distortion of the ladder.

## 3 End folds

The ladder was made uniform to measure the end-fold error that the pre-distortion has to take out (40/0.25 um pairs, runs build/core/var/uf1). The largest errors were 0.98 / 0.68 LSB at tt, 0.60 / 0.41 LSB at ss_cold and 1.72 / 1.25 LSB at ff_hot. One ladder serves both modes and every corner, so the spread between ss_cold and ff_hot, about 1.1 LSB at 200 MS/s, can't be taken out by a fixed tap. A linear fit to three runs that each moved one pair of end taps by 0.5 LSB (build/core/var/q1 to q3 at tt, ss_cold and ff_hot) predicts at best 0.62 LSB at the worst corner when every corner and mode is weighted alike, and that fit raises the 50 MS/s sigma at tt to 0.24 LSB. The ladder therefore holds the least-squares fit at tt over both modes, refitted for the 56/0.25 um pairs from the same responses, which keeps crossing_sigma low and leaves the corner figures of section 6. The wider pair lowers the inversion coefficient at 200 MS/s and brings that mode's end folds closer to those at 50 MS/s, which is what lets one ladder serve both modes at tt.

Two further levers were tried and dropped.

- Pairs of 66/0.15 um, the same area as 40/0.25 um at about a third of the inversion coefficient, uniform ladder (build/core/var/pA). End-fold error 0.90 / 0.48 LSB at tt and 1.65 / 0.77 LSB at ff_hot, smallest phase slope 1.07 at 200 MS/s against 1.30. The short channel costs gain and does not lower the 200 MS/s error.
- Folder 1's centring pair steered on vin against vrefh, as a fifth pair (build/core/var/s1). That neighbour sits 12 LSB above pair 3 instead of 16, and T52 moved to +1.95 LSB.

T1 and T63 lie between folder 0 and its neighbours and follow the end taps only in part. At tt they read +0.12 / -0.39 LSB (T1) and -0.01 / +0.44 LSB (T63), and no ladder centres both modes there.

## 4 Tail headroom at tap 0

The tail of folder 0's first pair has the least headroom. The table below gives its operating point at ss_cold in the second core (build/core/op, decks finf4, finf4_950 and finf4_50).

| Mode | vin | Source of pair 0 (V) | Vdsat of a sub-unit (V) | Output conductance of a sub-unit (uS) | Tail current (uA) | Tail of pair 1 (uA) |
|---|---|---|---|---|---|---|
| 200 MS/s | 0.90 V, 5 LSB below VREFL | 0.178 | 0.135 | 18.6 | 133.6 | 137.2 |
| 200 MS/s | 0.95 V, VREFL | 0.193 | 0.135 | 13.3 | 134.5 | 137.2 |
| 50 MS/s | 0.90 V | 0.224 | 0.135 | 7.7 | 34.6 | 35.2 |

The tail stays 43 mV above its saturation voltage, but its current is 2.6% below that of pair 1. The wider pair of the second core gained 12 mV over the 40/0.25 um pair (0.166 V, deck f1f4ss). The shortfall is inside the ss_cold crossing figures of section 6 (T1 to T3 within 0.12 LSB at 200 MS/s), so the tail was not changed further. An 80/4 um tail would recover about 1.5% of the current at twice the area.

## 5 Mode change

The 40/4 um sub-units put about 0.88 pF of gate on the gate lines each, about 53 pF on nb_fold_x. With the single 37.5 uA diode of the first bias block, a change from 50 to 200 MS/s took 1.16 us until ph4 came within 0.5 mV of its final value (build/core/op/mode_f3), against 0.11 us with the 10/1 um tails (mode_base) and the 1 us budget of the bias block (the architecture, section 4). nb_fold_x now has three diodes and three times the feed, which gives 0.40 us (mode_f4). The note "Folding core: speed change slowed by the long tails" has the details.

## 6 Results

The table below gives the second core with no mismatch, from `signoff sim signoff/tahfoldadc.toml crossings --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/core/w56nom` and `signoff sim config/ss_hot.toml crossings --corner ss_hot --samples 0 -j 1 --out build/core/w56hot`.

| Corner | zc_sigma_lsb | end_fold_max_lsb | phase_slope_min |
|---|---|---|---|
| tt | 0.094 / 0.104 | 0.22 / 0.44 | 1.41 / 1.25 |
| ss_cold | 0.115 / 0.194 | 0.28 / 0.52 | 1.85 / 1.60 |
| ff_hot | 0.408 / 0.210 | 0.75 / 0.44 | 0.96 / 0.85 |
| ss_hot | 0.436 / 0.221 | 0.79 / 0.46 | 1.20 / 1.09 |

The first core gave 0.35 / 0.42 LSB of end-fold error at tt, 0.26 / 0.51 LSB at ss_cold and 0.97 / 0.47 LSB at ff_hot. The table below gives crossing_sigma over the 20 fixed-seed samples at tt, from `signoff sim signoff/tahfoldadc.toml crossings --corner tt --samples 20 -j 1 --out build/core/w56xs20`.

| Mode | Worst | Mean | Best | Samples above 0.30 | Samples above 0.35 |
|---|---|---|---|---|---|
| 200 MS/s | 0.268 | 0.189 | 0.106 | 0 | 0 |
| 50 MS/s | 0.221 | 0.187 | 0.133 | 0 | 0 |

The converter runs below used the second core with the comparator, track_hold and latch then in the work tree.

| Run | Command | Figures |
|---|---|---|
| Sine at tt | `signoff sim signoff/tahfoldadc.toml sine_200 --corner tt -j 1 --out build/core/sine56` | sinad_db 36.82 |
| Ramp at tt, 200 MS/s | `signoff sim signoff/tahfoldadc.toml ramp_200 --corner tt -j 1 --out build/core/ramp56` | missing_codes 0, code_reversals 0, dnl_max_lsb 0.25, code_error_max_lsb 1, vdda_power_mw 12.99 |
| Ramp at tt, 50 MS/s | `signoff sim signoff/tahfoldadc.toml ramp_50 --corner tt -j 1 --out build/core/ramp50` | missing_codes 0, code_reversals 0, dnl_max_lsb 0.5, code_error_max_lsb 1, vdda_power_mw 3.46 |

## 7 Attempts on crossing_sigma

The table below lists every core that was measured for this row, with the command that measured it.

| Attempt | Core | Command | Figure |
|---|---|---|---|
| 1 | First core as shipped (40/0.25 um pairs, 10/1 um tails, centring on 4k + 16) | `signoff sim signoff/tahfoldadc.toml crossings --corner tt --samples 0 -j 1 --out build/core/base0` | no mismatch 0.220 / 0.172 LSB |
| 2 | 40/4 um tails and folder line diodes | hand run, build/core/var/v1 | no mismatch 0.180 / 0.121 LSB |
| 3 | as 2, centring on 4k + 40 | hand run, build/core/var/c40 | no mismatch 0.207 / 0.089 LSB |
| 4 | as 3, uniform ladder | hand run, build/core/var/u40 | no mismatch 0.468 / 0.283 LSB, end folds 0.98 / 0.68 LSB |
| 5 | as 3, first load unit 11.46 um wide, ladder refitted halfway between the modes | `signoff sim signoff/tahfoldadc.toml crossings --corner tt --samples 20 -j 2 --out build/core/f1xs20` | 0.146 to 0.367 / 0.147 to 0.271 LSB, 1 of 20 above 0.35 |
| 6 | as 5, load as two parallel 5.73 um units, least-squares ladder | `signoff sim signoff/tahfoldadc.toml crossings --corner tt --samples 20 -j 3 --out build/core/f3xs20` | 0.131 to 0.267 / 0.132 to 0.230 LSB, none above 0.30 |
| 7 | as 6, nb_fold_x fed by three diodes | `signoff sim signoff/tahfoldadc.toml crossings --corner tt --samples 20 -j 1 --out build/core/finxs20` | 0.120 to 0.325 / 0.164 to 0.271 LSB, 1 of 20 above 0.30 |
| 8 | as 7, pairs 56/0.25 um, ladder refitted (second core) | `signoff sim signoff/tahfoldadc.toml crossings --corner tt --samples 20 -j 1 --out build/core/w56xs20` | 0.106 to 0.268 / 0.133 to 0.221 LSB, none above 0.30 |

Attempt 7 differs from attempt 6 only in the bias block, and its nominal figures are the same (0.104 / 0.135 LSB). Its eight added bias devices shift the fixed-seed draws of every later device, so its 20 samples are a different set. Attempts 7 and 8 share one set of draws. The 11.46 um load of attempt 5 is wider than the kit draws this resistor, so it was replaced by two units in parallel of the same area (note "Resistor units outside the kit's drawn range"). Attempts 6 to 8 ran with the preamp then in the work tree, which another helper had changed to a cascoded pair.

## 8 Open

- End-fold error above 0.45 LSB with no mismatch: 0.52 LSB at ss_cold and 0.46 LSB at ss_hot in the 50 MS/s mode, 0.75 LSB at ff_hot and 0.79 LSB at ss_hot in the 200 MS/s mode. With the ladder as the only lever, about 0.62 LSB at the worst corner is the floor found in section 3. The first core's ramps passed every corner with 0.97 LSB at ff_hot, so the cost is carried by the ramp rows at the corners and by the model, which has not been built.
- The wider pair costs settling. core_settle, run by hand at tt with the comparator cells now in the work tree (cascoded preamp), read 0.35 / 0.58 LSB (phase / preamp output at 200 MS/s) for the first core, 0.37 / 0.60 LSB for the second core with 40/0.25 um pairs and 0.54 / 0.78 LSB with the 56/0.25 um pairs (build/core/var/base2, fin40 and fin56). At 50 MS/s all three read below 0.04 / 0.24 LSB. sine_200 at tt fell from 37.17 dB with 40/0.25 um pairs (`signoff sim signoff/tahfoldadc.toml sine_200 --corner tt -j 1 --out build/core/sine`) to 36.82 dB, still above the 32 dB row.
