# Folding core: phase residue at the strobe near Nyquist

## 1 Design

The ladder now has four 5.73 um res_high_po units in parallel in every segment (eight in each end-group segment), with the segment lengths unchanged. Its resistance falls from 6.5 kOhm to about 1.6 kOhm end to end at tt, and it draws 0.4 mA from the references instead of 0.1 mA. The tap ratios, and with them the pre-distorted end taps, are those of the previous ladder. The folders, interpolator and preamps are unchanged. Note that 1.6 kOhm lies below the 4 to 8 kOhm that the architecture gives for the ladder.

Whenever vin steps, the sources of the folder pairs on the vin side follow it, and the charge through the gate capacitance of their tap-side devices pulls the ladder taps. At 6.5 kOhm the taps recover with a time constant of about 1.3 ns and were still a few mV off at the next strobe, which the phases showed as an overshoot and a slow return. The quarter ladder removes that part. What remains is the settling of the folder outputs and the interpolator, about 1.5 to 1.7 ns at 200 MS/s, and it is not within the budget (section 5).

The budget is 10% of a step at every interpolation position at the strobe, with the preamp pole included (architecture, section 6). A step here is what is left to settle at the sampling instant, so the fraction is what the hold leaves of it, as tahfold.probe takes it.

## 2 Testbenches

The core_settle testbench (`signoff sim signoff/tahfoldadc.toml core_settle --corner CORNER --samples 0`) runs the whole converter without the encoder, with the extracted core, ladder, bias and preamps of sign-off. After four cycles on one level, vin alternates between a far level and a crossing of one phase. Phase p is stepped from 24 LSB above onto its crossing at p + 16, and from 24 LSB below onto its crossing at p + 32, so that the far level sits on a fold peak of that phase. A slow ramp with clk held high gives the settled transfer of every phase and fine preamp output against the held node. At each crossing strobe the residue is the departure from the settled transfer at the held value, and the step is the same departure at the sampling instant (falling clk). For each interpolation position a (phases 4k + a) the testbench prints the least-squares ratio of the eight residues to their steps, at the phases (settle_MODE_phase_aA) and at the fine preamp outputs (settle_MODE_preamp_aA), in both speed modes. One run takes about 7 min on one thread.

The first version of the testbench (commit 2ba8e00) divided the residue by the settled step from the previous sample instead. That measure counts the tracking phase too, during which the phases already move, and it reads far lower. Its figures are marked "from the previous sample" below.

The extracted wiring on each folder output is printed by the folder_wiring command bench (`signoff sim signoff/tahfoldadc.toml folder_wiring`), which sums the extracted capacitors on ph0, ph4, ph8 and ph12 of folding_core. The present drawing gives 161.4 to 191.5 fF a folder output (wire_max_ff = 191.5). Every residue figure below holds for that wiring, so a redraw of the core must keep wire_max_ff at or below 192 fF or rerun core_settle at tt and ss_cold.

## 3 Attempts

Hand runs use the deck and sign-off header that `signoff sim` wrote for the tt run, with the extracted folding_core replaced by its schematic plus 175 fF to vssa on each folder output side and 10 fF on each interpolated phase, and with the cells of the attempt swapped in. On the second core this stand-in read 0.26 to 0.29 where the extracted core read 0.28 to 0.31 (from the previous sample, first testbench version), so it is a little optimistic. Hand runs with "full" in their folder wrote every phase and tap, and their fractions at the sampling instant were taken from those files by a script run by hand, with the formula of the testbench.

The table below gives the fractions from the previous sample at 200 MS/s. The testbench version used for attempts 2 to 5 read the settled transfer about 1.7 LSB away from the held value (section 4), so their figures are void and kept as they were run.

| Attempt | Change | Run | Phases, a = 0 / 1 / 2 / 3 | Preamps, a = 0 / 1 / 2 / 3 |
|---|---|---|---|---|
| 0 | Second core as shipped | `signoff sim signoff/tahfoldadc.toml core_settle --corner tt --samples 0 --out build/settle/base` | 0.232 / 0.280 / 0.294 / 0.278 | 0.275 / 0.317 / 0.328 / 0.312 |
| 1 | Ladder at a quarter of its resistance | hand run, build/hand/A | 0.031 / 0.046 / 0.049 / 0.042 | 0.044 / 0.063 / 0.067 / 0.058 |
| 2 | Folder tails of six sub-units at 200 MS/s (225 uA), first load 0.89 kOhm, 50 MS/s load kept at 5.32 kOhm | hand run, build/hand/V1, void | 0.277 / 0.287 / 0.288 / 0.283 | 0.302 / 0.310 / 0.318 / 0.314 |
| 3 | Attempts 1 and 2 together | hand run, build/hand/AV1, void | 0.191 / 0.173 / 0.163 / 0.160 | 0.194 / 0.173 / 0.162 / 0.161 |
| 4 | Attempt 1 with interpolator resistors of half the length | hand run, build/hand/B1, void | 0.180 / 0.169 / 0.160 / 0.158 | 0.181 / 0.168 / 0.158 / 0.156 |
| 5 | Attempt 1 with the first load at 0.89 kOhm and the tail current kept | hand run, build/hand/B4, void | 0.190 / 0.172 / 0.161 / 0.160 | 0.186 / 0.165 / 0.154 / 0.156 |
| 6 | Attempt 1 drawn and extracted | `signoff sim signoff/tahfoldadc.toml core_settle --corner tt --samples 0 --out build/settle/lad4_tt` | 0.047 / 0.067 / 0.072 / 0.063 | 0.065 / 0.089 / 0.096 / 0.085 |
| 6 | same at ss_cold | same command with `--corner ss_cold` | 0.047 / 0.066 / 0.069 / 0.059 | 0.072 / 0.096 / 0.098 / 0.086 |

At 50 MS/s attempt 0 read 0.021 to 0.024 at the phases and 0.037 to 0.040 at the preamps, and attempt 6 read 0.016 to 0.018 and 0.030 to 0.032.

The table below gives the fractions at the sampling instant, the measure of the budget, at 200 MS/s.

| Attempt | Change | Run | Phases, a = 0 / 1 / 2 / 3 | Preamps, a = 0 / 1 / 2 / 3 |
|---|---|---|---|---|
| 0 | Second core as shipped | `signoff sim signoff/tahfoldadc.toml core_settle --corner tt --samples 0` in a copy of the tree with the old ladder, build/basetree | 0.468 / 0.535 / 0.504 / 0.681 | 0.475 / 0.014 / -0.235 / -0.100 |
| 1 | Ladder at a quarter of its resistance | hand run, build/hand/Afull | 0.207 / 0.223 / 0.213 / 0.227 | not written |
| 3 | Attempt 1 with folder tails of six sub-units at 200 MS/s (225 uA), first load 0.89 kOhm | hand run, build/hand/AV1full | 0.103 / 0.152 / 0.177 / 0.160 | not written |
| 4 | Attempt 1 with interpolator resistors of half the length | hand run, build/hand/B1full | 0.168 / 0.185 / 0.198 / 0.191 | not written |
| 6 | Attempt 1 drawn and extracted (design as committed) | `signoff sim signoff/tahfoldadc.toml core_settle --corner tt --samples 0 --out build/settle/lad4b_tt` | 0.204 / 0.222 / 0.206 / 0.215 | 0.207 / 0.136 / 0.072 / 0.083 |
| 7 | Attempt 3 drawn and extracted | same command in a copy of the tree with attempt 3's folder, build/av1tree | 0.115 / 0.163 / 0.185 / 0.174 | 0.135 / 0.165 / 0.123 / 0.155 |

At 50 MS/s attempt 0 read 0.205 to 0.215 at the phases and 0.206 to 0.215 at the preamps, attempt 6 0.166 to 0.169 and 0.130 to 0.151, and attempt 7, whose 50 MS/s tail is unchanged, 0.168 to 0.171 and 0.141 to 0.159. Attempt 4 was not drawn. The preamp fractions of this testbench scatter more than the phase fractions, because a preamp output that lags far behind at the sampling instant makes a large step with a residue of either sign.

Attempt 7 was run through the rows below in the copy of the tree (build/av1tree), and it was not kept, because the converter got no better.

| Figure | Attempt 6 (committed) | Attempt 7 | Command |
|---|---|---|---|
| crossing_sigma, 20 samples | 0.142 to 0.259 LSB | 0.170 to 0.303 LSB | `signoff run signoff/folding_core.toml -j 1` |
| Power at tt, 200 / 50 MS/s | 13.34 / 3.54 mW | 16.03 / 3.54 mW | `signoff sim signoff/tahfoldadc.toml short_200 short_50 --corner tt -j 1` |
| sine_nyquist at tt | 30.36 dB | 29.67 dB | `signoff sim signoff/tahfoldadc.toml sine_nyquist --corner tt` |
| Folder-output wiring | 161.4 to 191.5 fF | 160.2 to 190.4 fF | `signoff sim signoff/tahfoldadc.toml folder_wiring --corner tt` |

Attempt 7 raises the inversion coefficient of the pairs from about 0.65 to about 1 at 200 MS/s and leaves the ladder taps fitted to the old end folds. Which of its errors outweighed the faster phases in the sine was not measured.

The cause was found on attempt 0 with the same hand set-up (build/hand/diag, phase 5 stepped from 45 to 21 LSB at tt, 200 MS/s). At the retrack taps 20 and 24 fell by about 45 mV, and tap 24 was still 4 mV low at the strobe. The phase crossed its settled value, reached -28 mV about 0.5 ns into the hold and came back with a time constant of about 1.5 ns, so 13 mV of a 77 mV step remained at the strobe. With the quarter ladder the same step left 2.6 mV (build/hand/Adiag), the largest tap error at any strobe was 0.2 mV (build/hand/Afull), and the rest of the residue decayed with a time constant of about 1.7 ns.

## 4 Testbench trap

The sampler of the converter testbenches is in hold at the operating point, because clk starts low, so the held node starts about 17 mV below the ramp of the static run and joins it only when clk rises. The first version took the first point of the static run as the start of a uniform grid and so read the settled transfer about 1.7 LSB from the held value, which added a large false residue near every crossing. The testbench now skips the first ten points (50 ns) of the static run. A DC sweep of vin was tried first for the settled transfer and dropped, because every point of it needed gmin stepping with the latches in the circuit.

## 5 Results

The table below gives the committed design at tt. The probe figures come from `signoff sim signoff/tahfoldadc.toml probe_200 --corner tt --out build/probe_tt`, whose post step runs tahfold.probe over the 128-sample sine near Nyquist.

| Figure | a = 0 | a = 1 | a = 2 | a = 3 | Budget |
|---|---|---|---|---|---|
| Phase residue, fraction of the step (probe) | 0.124 | 0.166 | 0.181 | 0.166 | 0.10 |
| Preamp residue, fraction of the step (probe) | 0.165 | 0.217 | 0.234 | 0.215 | 0.10 |
| Phase residue near the crossings, LSB rms (probe) | 0.41 | 0.56 | 0.60 | 0.54 | 0.45 |
| Preamp residue near the crossings, LSB rms (probe) | 0.54 | 0.71 | 0.74 | 0.67 | 0.45 |
| Phase residue, fraction of the step, 200 MS/s (core_settle) | 0.204 | 0.222 | 0.206 | 0.215 | 0.10 |
| Preamp residue, fraction of the step, 200 MS/s (core_settle) | 0.207 | 0.136 | 0.072 | 0.083 | 0.10 |
| Phase residue, fraction of the step, 50 MS/s (core_settle) | 0.169 | 0.169 | 0.167 | 0.166 | 0.10 |
| Preamp residue, fraction of the step, 50 MS/s (core_settle) | 0.151 | 0.139 | 0.134 | 0.130 | 0.10 |

The same probe run gave a sampler delay of 206.8 ps, 0.61 LSB rms of sampler error after one fixed delay and 0.22 LSB rms with a level-dependent delay.

The table below gives the committed design at the other corners. The probe figures come from `signoff sim signoff/tahfoldadc.toml probe_200 --corner CORNER --out build/probe_CORNER`, the core_settle figures from `signoff sim signoff/tahfoldadc.toml core_settle --corner CORNER --samples 0 --out build/settle/lad4b_CORNER`. The scatter of core_settle at ss_cold, and its negative preamp fractions, come from steps that were nearly settled at the sampling instant, so the probe is the better figure where both were run.

| Corner | Figure | a = 0 | a = 1 | a = 2 | a = 3 |
|---|---|---|---|---|---|
| ss_cold | Phase residue, fraction (probe) | 0.157 | 0.209 | 0.227 | 0.209 |
| ss_cold | Preamp residue, fraction (probe) | 0.161 | 0.227 | 0.251 | 0.224 |
| ss_cold | Phase residue near the crossings, LSB rms (probe) | 0.48 | 0.64 | 0.71 | 0.64 |
| ss_cold | Preamp residue near the crossings, LSB rms (probe) | 0.61 | 0.80 | 0.88 | 0.80 |
| ss_cold | Phase residue, fraction, 200 MS/s (core_settle) | 0.241 | 0.141 | 0.055 | 0.062 |
| ss_cold | Preamp residue, fraction, 200 MS/s (core_settle) | 0.143 | 0.020 | -0.012 | -0.018 |
| ss_cold | Phase residue, fraction, 50 MS/s (core_settle) | 0.153 | 0.144 | 0.133 | 0.123 |
| ss_cold | Preamp residue, fraction, 50 MS/s (core_settle) | 0.116 | 0.108 | 0.099 | 0.092 |
| ff_hot | Phase residue, fraction (probe) | 0.091 | 0.122 | 0.133 | 0.122 |
| ff_hot | Preamp residue, fraction (probe) | 0.167 | 0.207 | 0.220 | 0.205 |
| ff_hot | Phase residue near the crossings, LSB rms (probe) | 0.34 | 0.48 | 0.52 | 0.47 |
| ff_hot | Preamp residue near the crossings, LSB rms (probe) | 0.47 | 0.61 | 0.65 | 0.61 |
| ff_hot | Phase residue, fraction, 200 MS/s (core_settle) | 0.166 | 0.190 | 0.202 | 0.195 |
| ff_hot | Preamp residue, fraction, 200 MS/s (core_settle) | 0.173 | 0.190 | 0.184 | 0.186 |
| ff_hot | Phase residue, fraction, 50 MS/s (core_settle) | 0.141 | 0.147 | 0.150 | 0.152 |
| ff_hot | Preamp residue, fraction, 50 MS/s (core_settle) | 0.187 | 0.180 | 0.181 | 0.188 |

The probe gave a sampler delay of 243.4 ps and 0.95 LSB rms of sampler error after one fixed delay at ss_cold (0.32 LSB rms with a level-dependent delay), and 195.6 ps and 0.38 LSB rms at ff_hot (0.22 LSB rms).

The budget is not met. Attempt 7 gave the lowest phase fractions of this testbench at tt (0.115 to 0.185), but a lower SINAD than the committed design.

## 6 Rows kept

The table below gives the binding rows on the committed design, each with the command that measured it. The 16-cycle runs hold ten ramp samples, too few to judge missing codes, so their codes were read with `python3 -m tahfold.ramp RUN/ramp.txt --period PERIOD --cycles 10` and are given as the largest code error and the reversals.

| Row | Figure | Command |
|---|---|---|
| crossing_sigma, 20 samples, extracted core | 0.142 to 0.259 LSB, DRC and LVS passed | `signoff run signoff/folding_core.toml -j 1` |
| Power at tt, 200 / 50 MS/s | 13.34 / 3.54 mW | `signoff sim signoff/tahfoldadc.toml short_200 short_50 --corner tt -j 1 --out build/short_tt` |
| 16-cycle codes at tt, ss_cold, ff_hot, both modes | largest code error 1 LSB or less, no reversal | same command at each corner, runs build/short_tt, build/short_ss_cold, build/short_ff_hot |
| supply_ripple_shift, 2 samples at tt | 0.0126 to 0.0127 LSB | `signoff sim signoff/tahfoldadc.toml supply_ripple --corner tt --samples 2 -j 1 --out build/ripple_tt` |
| Comparator offset sigma, 5 samples at tt, 200 / 50 MS/s | 1.27 / 1.50 mV, 0.091 / 0.120 LSB through the smallest phase slopes 1.40 / 1.24 of the first sample of the crossings run | `signoff sim signoff/tahfoldadc.toml comparator_offset --corner tt --samples 5 -j 1 --out build/offset_tt` |
| sine_nyquist at tt, ss_cold, ff_hot | sinad_db 30.36, 27.61, 32.23 | `signoff sim signoff/tahfoldadc.toml sine_nyquist --corner CORNER --out build/sine_CORNER` |

The power figures of the ramps in the README (13.00 / 3.46 mW) come from the 256-sample ramps. The 16-cycle runs were not made on the old ladder, so the 0.3 mW between the two has not been split between the testbench and the ladder. The ladder itself draws from the references, not from vdda.

## 7 Headroom

The headroom testbench (`signoff sim signoff/tahfoldadc.toml headroom --corner ss_cold --schematic --samples 0`) prints the smallest vds - vdsat of each group at ss_cold and 1.71 V, with clk held high, for vin 5 LSB above VREFH (folder pairs, preamp pairs and cascodes) and 5 LSB below VREFL (folder tails). It runs on the schematics, because the extracted netlists renumber the devices, and extraction adds capacitance only. The table below gives its figures.

| Group | vin | Smallest vds - vdsat (V) |
|---|---|---|
| Folder input and centring pairs | VREFH + 5 LSB | 0.206 |
| Fine preamp cascodes | VREFH + 5 LSB | -0.064 |
| Fine preamp pairs | VREFH + 5 LSB | 0.237 |
| Coarse preamp cascodes | VREFH + 5 LSB | -0.088 |
| Coarse preamp pairs | VREFH + 5 LSB | -0.124 |
| Folder tail sub-units | VREFL - 5 LSB | 0.050 |

The figures are those of the committed design (run build/headroom/lad4). The second core with the old ladder gave the same figures within 2 mV (run build/headroom/base).

The preamp cascodes leave saturation when the preamp is switched hard, because the full tail current through R_P pulls the output below the cascode source, whose gate sits at vdda. The coarse preamps, whose input spans the whole range, also push their pair into triode. Neither happens near a decision, but it slows the recovery from a large input.

## 8 Open

The residue budget is missed at every interpolation position and corner on the committed design. What remains after the ladder change decays with a time constant of about 1.7 ns at 200 MS/s and about four times that at 50 MS/s, so it follows the folder loads of the mode, and the hand runs of attempts 3 and 4 show that more folder current and a lower interpolator resistance both shorten it. A lever that keeps the pair inversion coefficient, and a refit of the ladder taps for it, have not been tried. The preamp adds 0.04 to 0.05 of a step to the phase fraction in the probe at tt.

The following were not run on the committed design: the 256-sample ramps at any corner, sine_nyquist_50 and probe_50, the speed-change and overdrive testbenches, crossing_sigma outside tt, supply_ripple outside tt and with more than two samples, comparator_offset with more than five samples, and the model benches, whose phase time constant comes from the blocks and will move with the ladder.
