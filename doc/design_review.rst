=====================================
tahfoldadc design review
=====================================

1 Scope
=======

The converter plan was reviewed before any circuit was designed, by reading the plan and the requirements and recomputing the budgets. A second review of the plan later added the case S1, the first converter run added R10, a review of the first converter added R11 to R20, the model and the encoder flow added R21 to R23, a review of the converter near Nyquist added R24 to R34, and a reading of that release and the drawing of every block added R35 to R46, and the first CI run of the drawn converter added R47 to R49. Every finding below names its failing case, the fix now in the design, and the run that shows the fix. Each run is named by the command that made it. Figures come from schematics with junction areas unless a row says otherwise. Rows R1 to R10 keep the figures of the first converter, with estimated wire loads on the core, and rows R11 to R20 give those of the second core, which is drawn and, where a row says so, extracted.

2 Findings
==========

The table below holds every finding of both reviews and of the first converter run.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - high
     - End-fold error. The first and last crossing of each folder lack one neighbour pair, so T1 to T12 move up and T52 to T63 down, by more as the pair inversion coefficient and the temperature rise.
     - Pairs sized from gm/ID tables swept at the folder's source-body voltages and at -20, 27 and 85 C. The settling fix of R10 raised the pairs to IC about 0.65. Folders 1 to 3 stand in for their missing end neighbours with their centring current: an over-range pair on a ladder extension below VREFL at the lower end, and a residual replica at the upper end, where no tap lies above VREFH (design note "Folding core: end folds over process and temperature"). Folder 0 keeps the residual at taps 0 and 64, and taps 4, 8, 12, 52 and 60 carry a small fit over the three corners.
     - crossings with no mismatch, both modes, on the drawn and extracted core (`signoff sim signoff/folding_core.toml crossings --corner tt,ss_cold,ff_hot --samples 0`): zc_sigma 0.084 / 0.079 LSB at tt, 0.097 / 0.095 LSB at ss_cold and 0.140 / 0.073 LSB at ff_hot (200 / 50 MS/s). The largest end-fold error, 0.26 / 0.42, 0.30 / 0.47 and 0.67 / 0.28 LSB, is at T1 or T63, the ends of folder 0.
   * - R2
     - high
     - 50 MS/s mode. The unswitched interpolator loads the folders, so the phase slope and the preamp gain fall at 50 MS/s and the comparator offset referred to vin grows.
     - Preamp loads switched by 4 with their tails, so the preamp gain holds. The interpolator segments are 6.3 R_L, below the 16 R_L of the plan, because the preamp input load made the 16 R_L ring too slow (R10). The phase slope still changes by 11 to 13% between modes.
     - Smallest phase slope (V/V) 1.40 / 1.24 at tt, 1.84 / 1.60 at ss_cold, 0.94 / 0.84 at ff_hot (200 / 50 MS/s), from the crossings command of R1. Comparator offset at tt on the drawn preamp and latch, 5 samples (`signoff sim signoff/tahfoldadc.toml comparator_offset --corner tt --samples 5`): 1.79 / 1.47 mV sigma, 0.128 / 0.119 LSB referred to vin through the smallest phase slope, within the 0.15 LSB budget. Preamp gain 6.66 to 6.85 / 8.20 to 8.60. The 50 MS/s model spectrum holds its row in the CI run (README Table 1).
   * - R3
     - high
     - Reference drop. Ladder current through the 10 ohm reference sources moves both ends, which a fixed line would count as crossing error.
     - Every linearity figure is taken against the line through the measured vrefl and vrefh pin voltages. Ladder of about 6.5 kOhm.
     - crossing_sigma with 20 samples at tt on the drawn and extracted core, in signoff/folding_core.toml of the CI run (README section 7): zc_sigma_lsb 0.141 to 0.248 LSB against 0.35, met. The first converter read 0.178 to 0.528 LSB here before R4 and R11.
   * - R4
     - medium
     - Load mismatch of 2.85 um wide loads adds about 0.15 LSB at each crossing.
     - Loads res_high_po_5p73, 127 um^2 a resistor.
     - Same run as R3. The loads are no longer the main term. On the first converter the 10 um^2 pairs of the settling fix dominated and crossing_sigma was missed, until the pairs, tails and first load unit of R11 brought it within its limit (design notes "Folding core: settling against crossing accuracy" and "Folding core: crossing accuracy of the second core").
   * - R5
     - medium
     - Retrack before decision. A retrack 0.1 to 0.2 ns after the strobe disturbs a 1 mV decision, which takes about 0.3 ns at ss_cold.
     - clk_th rises about 0.4 ns after clk_latch at tt (two long-channel inverters in the clock driver).
     - latch_decision at tt and ss_cold, 1 mV through the preamp's 3 kOhm source, real clk_th edge, drawn and extracted cells (`signoff sim signoff/tahfoldadc.toml latch_decision --corner tt,ss_cold`): decision 372.2 / 548.7 ps, and q settles 22.0 / 123.6 ps after the retrack. The drawn latch broke this fix (R45), and the item stands in signoff/pending. The ramps at ss_cold in README Table 1 keep every code within one code of the ideal code.
   * - R6
     - high
     - CI time. The plan's per-run times implied about 268 core-minutes.
     - Ramps measured before the full runs. supply_ripple runs the tone through a slow vin ramp and fits it at each crossing, in place of .ac at each operating point, because every operating point under the sign-off simulator settings fell back to gmin stepping (60 s a sample).
     - 16-cycle runs at ss_cold (`signoff sim signoff/tahfoldadc.toml short_200 --corner ss_cold`, and short_50): 106 s and 115 s. Full ramps of the first core took 22.1 / 26.9 min at tt, 28.2 / 33.6 min at ss_cold and 25.6 / 30.2 min at ff_hot (200 / 50 MS/s), more than the 12 min of the plan. The ramp benches have minutes = 60. A whole `.ci/run` in a fresh clone on 8 cores took 35.0 min of wall time and 222 core-minutes (2026-12-20), about 10% over the 200 core-minute budget.
   * - R7
     - medium
     - No slow-hot corner for settling and regeneration.
     - make corners also runs ss_hot from config/ss_hot.toml, outside CI. It stays out of CI because a converter ramp takes 20 to 35 min on one thread and the CI run already holds six of them.
     - `signoff sim config/ss_hot.toml ramp_200 ramp_50 sine_200 --corner ss_hot` on the second core: ramp_200 with 0 missing codes, 0 reversals, code error 1 LSB, DNL 0.5 LSB and 12.16 mW, ramp_50 with 0 missing codes, 0 reversals, code error 1 LSB, DNL 0.5 LSB and 3.25 mW, and sine_200 at 35.09 dB.
   * - R8
     - low
     - Speed change. One gate line for all 156 tail sub-units recovers slowly after a change of the speed pin.
     - A x10 reference leg and separate decoupled gate lines for folder and preamp tails in the bias block.
     - The 40/4 um tails of R11 put about 53 pF on the switched folder gate line, and a change from 50 to 200 MS/s took 1.16 us until the phases settled (hand transient at tt, design note "Folding core: speed change slowed by the long tails"). The line now has three diodes and three times the feed, which gives 0.40 us. `make speed` at ss_cold on the drawn converter: 0 cycles of code error after each change, nb_fold_x within 1% in 324 ns and the phase amplitude in 434 ns, against 1 us (README section 2.3).
   * - R9
     - low
     - Encoder text. Above range the position is 0 to 2, not 1 to 2.
     - Text corrected, and the encoder clamps both.
     - Encoder testbench out-of-range and frozen cases (`signoff sim signoff/tahfoldadc.toml encoder_bench`): 6 frozen and 99 code cases, 0 failures.
   * - S1
     - medium
     - A bubble at fine[0] moves the code by three. At code 17 a late fine[0] still reads 1, the rising half is chosen, and the output reads 14, so a rising input gives 15, 14, 17.
     - Before counting, each fine bit is replaced by the majority of itself and its two cyclic neighbours, with the neighbour across the fine[15]/fine[0] seam inverted.
     - Project row encoder_bubbles (every single bubble at every code, 3456 cases): 0 failures. The planted fault encoder_seam_not_inverted drops the seam inversion and must fail that row.
   * - R10
     - high
     - Found in the first converter run. The phases settle with a time constant of about 3.6 ns once the 16 preamp inputs load the interpolator, so the output follows the input slope and the 128-sample sine reads 29.4 dB at tt.
     - Pairs 40/0.25 um, interpolator 2.1 kOhm a resistor, preamp pair 20/0.5 um (design notes "Folding core too slow with its comparator load" and "Folding core: settling against crossing accuracy").
     - sine_200 at tt in the CI run of commit fc0f218, every block extracted: 36.67 dB against 32 dB (36.3 dB on the first converter after this fix, whose cost was then the crossing_sigma miss of R3 and R4).
   * - R11
     - high
     - Tail mismatch and tail output conductance. The folder tail sub-units were 10/1 um, and at 50 MS/s a tail is one sub-unit. crossing_sigma read 0.528 LSB in the worst of 20 samples, 8 samples above 0.35. At 200 MS/s the rest was pair Vth (about 0.15 LSB), load mismatch (about 0.11 LSB, because only one of the four series load resistors acts at 200 MS/s) and the wave of R12.
     - Tail sub-units and folder line diodes 40/4 um. The first load unit, the whole load at 200 MS/s, is two 5.73/45.68 um units in parallel (523 um^2). Pairs 56/0.25 um at IC about 0.65. Eight attempts are recorded in the design note "Folding core: crossing accuracy of the second core".
     - crossings, 20 samples, on the drawn and extracted core with R1's end neighbours (`signoff sim signoff/folding_core.toml crossings --corner tt,ss_cold,ff_hot --samples 20`): 0.109 to 0.253 LSB at tt, 0.096 to 0.242 LSB at ss_cold and 0.183 to 0.337 LSB at ff_hot. Limit 0.35 LSB, met, with 0.013 LSB to spare at ff_hot.
   * - R12
     - high
     - A systematic wave by pair index. With no mismatch at tt and 200 MS/s, T17 to T31 read +0.12 to +0.25 LSB and T35 to T46 -0.20 to -0.29 LSB in all four folders.
     - Two causes, found from operating points at crossings of pair 1 (T20) and pair 2 (T36). Each tail current follows its source voltage, and with the centring gate on tap 4k + 16 the centring tail sat lowest of all, so the tails on outp and outn did not balance. The pre-distorted end taps of that core also changed the neighbour residual 16 LSB away. The centring gate of folders 1 to 3 moved to tap 4k + 40, which balanced the tail currents at every interior crossing. Since R1's end neighbours, the centring current of folders 1 to 3 runs in two halves, one with its source at vin less a Vgs and one at tap 4k + 48 less a Vgs, and the ladder is near uniform. With no mismatch at tt the interior crossings T14 to T50 stay within 0.15 LSB (the run of R1).
     - Operating points of the design note "Folding core: crossing accuracy of the second core", section 2: the unbalance at T20 went from +2.47 to +0.17 uA and at T36 from -4.76 to -1.34 uA. crossings with no mismatch at tt: zc_sigma_lsb 0.094 / 0.104 LSB, against 0.220 / 0.172 LSB for the first core.
   * - R13
     - high
     - End folds at the corners. The end-fold error was 0.97 LSB at ff_hot and 200 MS/s against 0.45 LSB, and the tt pre-distortion overshot at ss_cold (0.51 LSB at 50 MS/s).
     - The end neighbours of R1 follow the corner as the residual does, so the ladder no longer carries the end-fold correction. A fit at tt alone could not cover the 1.1 LSB spread between ss_cold and ff_hot. The ends of folder 0 still move with the corner.
     - The run of R1. The 0.45 LSB goal is met by every end of folders 1 to 3 and missed at the ends of folder 0, T1 at ff_hot and 200 MS/s (0.67 LSB) and T63 at 50 MS/s (0.42 LSB at tt, 0.47 LSB at ss_cold).
   * - R14
     - medium
     - Tail headroom at tap 0, ss_cold. The estimate gave 0.12 V on the tail of folder 0's first pair with vin 5 LSB below VREFL, against a Vdsat of about 0.16 V.
     - No change. The operating point shows the tail saturated with 43 mV to spare and 2.6% low in current, which the crossing figures at ss_cold already contain (T1 to T3 within 0.12 LSB at 200 MS/s).
     - Operating points at ss_cold (design note "Folding core: crossing accuracy of the second core", section 4): source 0.178 V at vin = 0.90 V, Vdsat 0.135 V, 133.6 uA against 137.2 uA in the tail of pair 1.
   * - R15
     - medium
     - Comparator offset referred to vin was 0.21 LSB at tt and about 0.31 LSB at ff_hot, against 0.15 LSB. The track_hold left 0.34 LSB of settling error at ss_cold and 200 MS/s.
     - NMOS cascode over each preamp input device, preamp pair 26/0.5 um and loads of about 6 kOhm (gain about 7), latch input pair 10/0.2 um and NMOS cross pair 6/0.15 um, with a stronger latch tail and output stage to keep the decision time. Hold capacitor 1.6 pF (design notes "Comparator offset above its budget" and "Track-and-hold settling at ss_cold"). At ff_hot the phase slope of 0.96 / 0.85 keeps the offset above budget, and its cost goes to the model.
     - comparator_offset, 20 samples (`signoff sim signoff/tahfoldadc.toml comparator_offset --corner tt,ss_cold,ff_hot --samples 20`): 1.72 / 1.70 mV at tt, 0.122 / 0.136 LSB through the second core's smallest slopes of 1.41 / 1.25; 1.64 / 1.56 mV at ss_cold (0.089 / 0.098 LSB); 1.97 / 1.94 mV at ff_hot (0.205 / 0.228 LSB, above budget); 1.71 / 1.67 mV at ss_hot (0.143 / 0.153 LSB). track_hold at ss_cold: settle_err_200_lsb 0.160 LSB.
   * - R16
     - medium
     - A ramp of 0.25 LSB steps can't see settling, so dynamics were checked only by sine_200 at tt.
     - sine_200 run at ss_cold and ss_hot besides tt.
     - sine_200 with the extracted core (`signoff sim signoff/tahfoldadc.toml sine_200 --corner tt`, and `signoff sim config/ss_hot.toml sine_200 --corner ss_cold,ss_hot`): 37.17 dB at tt, 37.04 dB at ss_cold and 35.09 dB at ss_hot, against 32 dB and the 34 dB goal.
   * - R17
     - medium
     - The supply_ripple testbench left the 16 preamps off the phases with a false reason, its tone-period comment was wrong by a factor of 10, and a design note quoted 0.155 LSB against the 0.027 LSB then reported.
     - Preamps on the phases, comments corrected, and an .ac check at the worst crossing (supply_ripple_ac, config/ripple_ac.toml). The 0.155 LSB belonged to the first core, whose 260 um pairs coupled the tone into the ladder taps, and both methods agree on both cores (design note "Supply-ripple testbench").
     - `signoff sim signoff/tahfoldadc.toml supply_ripple --corner tt --samples 0` against `signoff sim config/ripple_ac.toml supply_ripple_ac --corner tt --samples 0 --at vin_dc=V`: 0.155 / 0.152 LSB on the first core and 0.026 / 0.025 LSB on the core of that time. supply_ripple_shift with 20 samples at each corner on the extracted core is in the README.
   * - R18
     - medium
     - Measurement tests that could not fail. With the code changed on a copy, all 90 tests still passed for ten changes to the crossing and ripple figures (worst picks replaced by the best or the mean, abs dropped, sigma about zero, sign and direction checks removed). The swapped-bit SINAD case had no known value.
     - Self-made cases under tests/cases/, written by tests/cases/generate.py (offsets, signs, end folds, slopes and one worse crossing, each in both orders), tests of the sign and direction checks, and the swapped-bit SINAD checked against 29.39 dB from a three-parameter sine fit.
     - pytest: each of the ten changes, applied on a copy, now fails at least one test, and the clean code passes every test.
   * - R19
     - low
     - The README stated a 1 us recovery after a change of the speed pin that no run showed, said psr ran 20 samples where the target passed none, and cited build/ folders that a reader can't find.
     - The README names the command behind every figure, states the speed-change recovery as open until the speed testbench exists, and make psr passes --samples 20.
     - README results table.
   * - R20
     - medium
     - CI time. A clean-clone .ci/run took 26.6 to 35 min on 8 cores before the extracted core existed, and 72.7 min once it did. The model, its agreement ramp, the encoder flow and the model fault then added about 150 core-minutes.
     - ngspice lowers trtol to 1 for the whole circuit once the encoder's XSPICE devices are in it, so the converter benches now set `xtrtol=4` and limit the time step to a twentieth of the clock period (design note "Ramp run time and the XSPICE time-step tolerance"). The crossings and supply-ripple testbenches ramp twice as fast, and the noise estimate takes 10 points a decade (design note "CI time with the model and its agreement ramp"). signoff starts the runs in the order of the specification's rows, so the agreement ramp, the fifteenth row, starts only once the crossing, supply-ripple and model runs have reached a core, and it ends the run. The converter testbenches then moved to xtrtol 7 (design note "Converter run time and the simulator tolerances"), the core testbenches to one transient for both modes (design note "Run time of the core testbenches"), the model operating points to source stepping, the converter's sign-off to two jobs a core, and the agreement's ramp to run beside its block decks (design note "CI time with the model and its agreement ramp", sections 6 and 7).
     - Whole `.ci/run` in a fresh clone of commit cc8908e with an empty HOME on 8 cores: 95.2 min of wall time and 432 core-minutes (user and system time), pytest 158 passed, SIGNOFF PASS on both configurations with all faults caught. The spec check took 68.5 min, of which the agreement ramp, started after 45 min, was the last 24. The three faults took 25 min, because sign-off reran the 15 model runs of the model fault two at a time. This missed the goal of 50 min. After the later changes the fresh-clone `.ci/run` of commit c3b8f60 took 47.9 min of wall time and 305 core-minutes, with pytest 166 passed and SIGNOFF PASS on both configurations, which meets the goal of 50 min and misses the specification's aim of 30 min, listed in signoff/pending as ci_time.
   * - R21
     - high
     - Encoder timing. The stock flow routed the encoder with no violation, but the 16-input count of ones put 13 cells between the registers, and setup missed by 1.74 ns at the slow corner (sky130_fd_sc_hd ss, 100 C, 1.60 V, with the 5% derate). No flow setting recovered more than 0.1 ns of it (design note "Encoder setup miss at the slow corner").
     - The count of ones is replaced by a binary search over the voted ring, which after the vote is a thermometer from fine[0] upward in either half of the period. The latency stays at two cycles, and the encoder testbench and the seam fault behave as before.
     - `SIGNOFF_DIR=build/enc_flow2 flow/run_encoder.sh`: worst_slack_ns 0.087 (the reset path rst_n to d[0] at the slow corner), route_violations 0, 25 registers and 1819 um^2 of cells.
   * - R22
     - medium
     - Model bench run time. A model run took 3.2 to 3.7 min on one thread against the plan's 2 min, and 30 runs (15 for the rows and 15 for the model fault) enter CI. Half of a run is the .noise estimate, whose six operating points of the whole loaded core each fall back to gmin stepping.
     - The noise sweeps take 10 points a decade instead of 20, which moved the estimates by under 0.2%, and the phase crossings come from a 1 us ramp with a lag correction. Skipping the first Newton attempt (`.option noopiter`) saved 4 s of 83 and was not kept at first. Later every operating point of the noise and phase testbenches starts by source stepping, the 50 MS/s offset search starts from the 200 MS/s threshold, and the noise testbench's hold-node path leaves out the fine preamps, so a run that took 121 s on a quiet machine before the last of these changes loses about 32 s more (design note "Model bench run time: operating points and the 50 MS/s offset search"). Most of the rest is ngspice's expansion of the kit's transistor subcircuits.
     - `signoff sim signoff/tahfoldadc.toml noise --corner tt,ss_cold,ff_hot -j 3 --out build/noise`: 34.83, 30.72 and 39.66 uV for the track_hold and 283.99, 210.77 and 426.77 uV for a folder at 200 MS/s, against 34.87, 30.75, 39.70 and 284.25, 210.97, 427.17 uV with 20 points a decade.
   * - R23
     - medium
     - The model left out the preamplifier's settling, the kickback between comparators and the track-and-hold pedestal, and its phases settled with one time constant a mode. The ramp agreement was taken as the reason, but an ideal quantiser reads 0.214 LSB RMS on the same ramp and passes the 0.25 LSB limit, so that row cannot see dynamics (R28).
     - Corrected by R28: the model now tabulates the track time constant and the pedestal against the level with the real load, settles each interpolation position through two poles measured at the preamp outputs, and is compared with the transistors near Nyquist by the row model_nyquist. Kickback between comparators is still not modelled.
     - model_agreement prints ideal_transition_rms_lsb beside transition_rms_lsb; model_nyquist at tt (R28).
   * - R24
     - high
     - Near Nyquist the whole converter had never run on transistors. A 31 LSB, 128-sample sine at 63/128 fs read 24.72 dB at tt (`signoff sim signoff/tahfoldadc.toml sine_nyquist --corner tt`), and 22.8 / 26.5 / 18.2 dB at ss_cold, ff_hot and ss_hot in an earlier run of the same kind, against 30.6 / 28.1 / 32.3 dB on the first converter.
     - Testbenches sine_nyquist and sine_nyquist_50 (make nyquist, four corners, both modes) and probe_200 and probe_50 (make probe), which split the error into the sampler's part and the phase residue at the strobe. The row sine_nyquist (at least 30 dB at tt) takes its figure from model_nyquist, so CI runs the transistor sine once. R25 and R26 give the fixes.
     - make nyquist on the final cells: 31.34 / 29.00 / 32.34 / 27.57 dB at tt, ss_cold, ff_hot and ss_hot at 200 MS/s, and 34.41 / 33.19 / 33.46 / 32.35 dB at 50 MS/s. ss_cold and ss_hot stay below the aim of 30 dB and are listed in signoff/pending.
   * - R25
     - high
     - Phase residue at the strobe. probe_200 at tt left 0.198 / 0.246 / 0.266 / 0.249 of a step at the phases at interpolation positions 0 to 3 (0.232 to 0.322 at the preamp outputs), against a budget of 0.10. The cause was the ladder, not the RC of the folder outputs. A step of vin pulls the taps through the gate capacitance of the tap-side pair devices, and at 6.5 kOhm end to end the taps recovered with a time constant of about 1.3 ns, which left tap 24 still 4 mV low at the strobe (design note "Folding core: phase residue at the strobe near Nyquist").
     - Every ladder segment is now four 5.73 um units in parallel (eight in the end-group segments), about 1.6 kOhm end to end with the tap ratios kept. The ladder now draws 0.4 mA from the reference pins, below the plan's first budget of 4 to 8 kOhm, and every linearity figure stays referred to the pin voltages (R3). More folder current (six tail sub-units, 225 uA) and halved interpolator resistors were tried and not kept.
     - probe_200 at tt on the final cells: 0.126 / 0.168 / 0.183 / 0.168 at the phases and 0.159 / 0.212 / 0.230 / 0.211 at the preamp outputs. The 10% budget stays missed and is listed in signoff/pending. crossing_sigma 0.142 to 0.259 LSB with 20 samples on the extracted core, comparator offset 0.091 / 0.120 LSB at tt with 5 samples.
   * - R26
     - high
     - Sampler. After one fixed delay the held value carried 0.565 LSB RMS at tt and 0.921 LSB at ss_cold on the sampler testbench, against 0.3 and 0.4. Most of it comes from the folders' gate load, which changes with the level and the direction of the input: with the core replaced by 0.3 pF the error fell to 0.353 LSB, and with ideal switch clocks it barely moved (design note "Sampler error near Nyquist").
     - Switch doubled to 140/0.15 um NMOS and 300/0.35 um PMOS with dummies of 70 and 196 um, and the clock chain to the switches and the retrack delay line doubled, so the sampling edge and the 0.4 ns retrack hold. A 3.2 pF hold capacitor, a switch three times wider and a 0.5 um PMOS were tried and not kept for their pedestal, settling or droop.
     - `signoff sim signoff/tahfoldadc.toml sampler --corner tt,ss_cold`: 0.445 / 0.623 LSB; probe_200 in the whole converter 0.527 / 0.686 LSB. The budget stays missed and is listed in signoff/pending. The pedestal rose from 0.58 to 1.41 LSB at ff_hot and the clock driver's current from 611 to 961 uA at tt.
   * - R27
     - medium
     - Hold droop. The track_hold testbench held only 1.00 V with the input at 1.60 V. At ff, 85 C and 1.71 V the off low-Vt PMOS has 0.07 to 0.12 V of reverse gate drive and leaks 2.8 uA.
     - The testbench also holds 1.60 V with the input at 1.00 V, and 5 LSB over and under the range, at every corner and in config/crossed.toml. A 0.5 um PMOS cut the droop to 0.019 LSB but raised the pedestal to 3.47 LSB and the sampler error at ss_cold to 1.22 LSB, and regular-Vt and high-Vt devices do not conduct near 1.0 V at ss_cold (design note "Hold droop of the track_hold at ff, 85 C, 1.71 V").
     - `signoff sim config/crossed.toml track_hold --corner ff_hot_lv --samples 0`: 0.468, -0.448, -1.374 and 1.543 LSB with the doubled switch, against under 0.1 LSB at the locked corners. Listed in signoff/pending as crossed_hold_droop.
   * - R28
     - high
     - The model was about 9 dB optimistic near Nyquist. It sampled with one time constant from a 0.4 pF stand-in, settled every phase with the time constant of position 0, never read the per-position lags it wrote, had no preamp pole and no pedestal.
     - model_track.sp loads the switch with the extracted core, ladder, bias and coarse preamps and gives the track time constant and the pedestal at nine levels; model_phases.sp fits two poles for each interpolation position at the preamp outputs in both modes and a lag of the core's input after a jump of the held node (design notes "Real-number model of tahfoldadc" and "Model optimistic near Nyquist"). The command bench model_nyquist runs the transistor sine near Nyquist beside the model at the same tone.
     - `signoff sim signoff/tahfoldadc.toml model_nyquist --corner tt --samples 0` on the final cells: transistors 31.34 dB, model 31.92 dB, difference 0.58 dB against 1.5 dB. Before the ladder change the same bench read 24.72 against 27.32 dB.
   * - R29
     - low
     - A missing noise testbench gave the model zero noise and a message, and the Verilator model had no test on known parameters.
     - The model bench now fails without benches/noise.sp. tests/test_model.py runs the built model: ideal parameters give the ideal SINAD within 0.3 dB, and one crossing moved by 1 LSB moves exactly one transition.
     - pytest.
   * - R30
     - medium
     - The speed-change testbench could not fail. A slow tail only scales the phases, a code within one code was accepted, and the 200 MS/s mode ran with a 20 ns clock.
     - The testbench runs 200 MS/s with a 5 ns clock before and after 50 MS/s with a 20 ns clock, holds the input at one level, and holds nb_fold_x and the phase amplitude to within 1% by 1 us after the change to 200 MS/s (design note "Speed-change testbench that could not fail").
     - make speed at ss_cold, figures in the README.
   * - R31
     - medium
     - latch_decision drove the preamp from ideal sources with no wire on the strobe or inside the latch, and comparator_offset ramped one way from a state set by .ic.
     - latch_decision drives through the 3 kOhm source of comparator_offset, with the 150 fF strobe wire and wire estimates of 1.5 to 3 fF inside the latch, which are now part of cells/latch.spice. comparator_offset ramps up and then down and prints the mean of both thresholds and their difference.
     - latch_decision at 1 mV: 264.4 / 325.4 / 327.3 ps at tt, ss_cold and ss_hot, against 300 ps, and no decision at ff_hot, where the comparator carries more than 1 mV of systematic offset with the former cells too (design note "Latch decision at 1 mV fails at ff_hot"); listed in signoff/pending. comparator_offset at tt with no mismatch: -0.99 / -0.87 mV, hysteresis 0.25 mV (one step of the ramp) and 0 mV at 200 and 50 MS/s.
   * - R32
     - medium
     - Headroom with vin 5 LSB above VREFH at ss_cold and 1.71 V was never shown device by device.
     - The headroom testbench prints the smallest vds - vdsat of each group. The fine and coarse preamp cascodes and the coarse preamp pairs leave saturation there, because the whole tail current through R_P pulls the output below the cascode source. No change: this happens only far from a decision, and the overdrive testbench (R33) shows the codes on the way back.
     - `signoff sim signoff/tahfoldadc.toml headroom --corner ss_cold --schematic --samples 0`: folder pairs 0.206 V, fine preamp pairs 0.237 V, fine cascodes -0.064 V, coarse cascodes -0.088 V, coarse pairs -0.124 V, folder tails at VREFL - 5 LSB 0.050 V.
   * - R33
     - medium
     - An input driven past both ends of the range at a low frequency was reported to come back with a code error of 2 at tt and ss_cold.
     - The overdrive testbenches drive one period in 128 samples from 0.77 to 1.77 V, 18 LSB past each end, in both modes, and judge the four samples after each return into the range apart from the rest. The input of the original report was not recorded, so this testbench may not be the same case.
     - make overdrive figures in the README.
   * - R34
     - medium
     - CI time. The converter testbenches ran with ngspice's two OpenMP threads: a 16-cycle run took 100 s of CPU for 67 s of wall time, against 71 s for 73 s on one thread. The planted faults reran 15 model runs and 20 crossings runs.
     - `set num_threads=1` in every converter testbench. The interpolator fault aims at crossing_sigma_nominal and the folder fault at sndr_200_typical, each one run at tt with no mismatch. The transistor sine near Nyquist runs once, inside model_nyquist.
     - Fresh-clone CI time in the README.
   * - R35
     - high
     - layout/drawing.py had grown into a SPICE parser and flattener, a placer driven by the netlist and a channel router that assigned tracks and searched for room for its metal4 spines. A layout drawn by a general router can't show that a block has the matching it needs.
     - The router is gone. Every analog block is drawn by one gdstk script of its own under layout/ (folder, folding_core, ladder, bias, preamp, latch, track_hold, clock_driver), which states where each unit and each wire goes from hand-written row and track tables. layout/units.py keeps only what every script repeats: the schematic reader that gives unit sizes and counts, Magic's unit generators, a placement helper, via stacks, port labels and the picture.
     - `make layout`, then `signoff run` on signoff/folding_core.toml, signoff/track_hold.toml, signoff/clock_driver.toml and signoff/latch.toml: DRC, LVS and pex pass on every cell (README section 2.5).
   * - R36
     - high
     - The folder tails were interleaved across the four folders in two rows of 40 with no end dummies. Folder 0's five tails lay over about 150 um in two rows 65 um apart, and at 50 MS/s each tail is one sub-unit, one of which (xf0.xts0a) was the undummied end of a row. A gradient or an edge error there is invisible to a capacitance-only extraction and to the random mismatch run.
     - One folder is drawn once (layout/folder.py) and placed four times. Each folder's tail sub-units sit in two rows under its own pairs, a pair's four sub-units in two columns mirrored about the folder's centre, with dummies at both ends of every tail, pair, load and switch row. The folder-output wiring fell from 161 to 191 fF to 114 to 129 fF.
     - `signoff sim signoff/tahfoldadc.toml folder_wiring --corner tt`: wire_max_ff 129.3 fF against the 192 fF that the dynamics were tuned with, so core_settle was not rerun. crossing_sigma with 20 samples at tt in the CI run (README Table 1).
   * - R37
     - medium
     - The 3 R_L load row of each folder stood a third of a unit off its common centroid, and the comment on the interpolator strings named the wrong mirror axis.
     - The 3 R_L row is D p1 n1 n2 D p2 p3 n3 D, which puts both strings on one centroid with a dummy between them. Each interpolator N row is the mirror image of its P row about the horizontal line between them, so rn_i lies under rp_i, and the comment says so.
     - LVS of folding_core in signoff/folding_core.toml; the placement is in design note "Folding core layout and its matching".
   * - R38
     - medium
     - The comparator's preamp-to-latch nets and the vrefh and vrefl nets had no wire estimate, while the top level's other nets did.
     - 4.5 fF on each preamp output in cells/comparator.spice, for the wire between the two drawn cells, and 40 fF on vrefh and vrefl in cells/tahfoldadc.spice, for about 400 um from the pins to both ladder ends and the folder 0 gates. The drawn blocks lost their own estimates, which their extractions replace.
     - Every converter testbench of the CI run simulates them.
   * - R39
     - medium
     - Slips in the measurement and datasheet code that passed every test: the histogram without its minimum length, missing codes counted on the inner bins only, a status such as "not met" printed as met, a range taken from the first and last sample, an INL without its absolute value, a speed-change limit of two codes, a failing row dropped from the open items, LEVEL_MARGIN at 0.49, a narrower end-fold window and a dropped "timestep too small" pattern.
     - Tests that fail on each: ramps that never reach code 0 or code 63 (missing_codes 1, 64 histogram rows), a third of the swing on a data bit, a two-code error after a speed change, errors on transitions 1, 12, 52 and 63 for the end-fold window, a timestep failure line, and a synthetic record with a failing row, three samples out of order, an extracted netlist and a negative INL.
     - pytest. Each slip, applied to a copy of the code, makes at least one of these tests fail.
   * - R40
     - medium
     - The encoder testbench accepted one code of error for every bubble, though a bubble far from the transition must give the exact code. The flow timed ss, 100 C, 1.60 V and ff, -40 C, 1.95 V only, so the cold slow end of the range was never timed, and the encoder note still described the count of ones.
     - A bubble with two unchanged phases on each side must give the exact code. The vote now runs ahead of the input register, and the flow repairs and times ss, -40 C, 1.76 V, the kit's nearest Liberty to -20 C and 1.71 V, beside the hot slow and the fast corner (design note "Encoder flow at the cold slow corner"). The encoder note describes the binary search.
     - encoder_bench (bubble group exact away from the transition, 0 failures) and encoder_flow in the CI run; at ss, -40 C, 1.60 V the encoder still misses, listed in signoff/pending as encoder_cold_1v60.
   * - R41
     - medium
     - The README said both that the verdict is SIGNOFF OPEN while items stand in signoff/pending and that both configurations end SIGNOFF PASS with items pending. Rows R2, R3, R8 and R13 were stale, R1, R2, R3, R5 and R10 cited run folders that are not kept, the noise, speed and flow figures did not say whether they came from the schematic, the extraction or the model, and the flow's register count and area came from a run that does not print them.
     - The README says which pending items change the verdict and that no release is cut while any stands. Every row below names a command or test that can be run again. Each figure names its source, and the flow's summary prints the cell report and the design area.
     - This table and README sections 2 and 3.
   * - R42
     - medium
     - The track_hold noise estimate (34.8 uV at tt) lay below kT/C of a 2 pF hold node (about 45 uV).
     - The hold node carries 3.8 pF in track mode, not 2 pF: the switch channel, both dummies and their junctions add to the MIM capacitor and the gates. The noise testbench prints that capacitance, from the node's admittance at 10 MHz, and kT/C of it (design note "Track_hold noise below kT/C of the hold capacitor").
     - `make noise`: th_noise_uv and th_ktc_uv agree within 2% at every corner (README Table 8).
   * - R43
     - medium
     - Found by drawing the track_hold. The extracted switch couples vin to the hold node with 69 fF, about 57 fF of it between the drain and source strips of the kit's units, so 1.8 to 2.0% of any change of the input during the hold reaches the held value. The block testbench's settling row first counted this as settling error (1.14 to 1.22 LSB).
     - Every other main unit is mirrored so that neighbours face vin to vin and vout to vout, which cut the coupling from 149 to 69 fF. The rest lies in the units. The block testbench now reads the settled sample before its rising step and prints the feedthrough on its own. A coherent sine sees the feedthrough as a small change of gain and phase, and a step that arrives in the hold moves the sample before it by up to about 1.2 LSB (design note "Track-and-hold layout: input feedthrough in the hold").
     - `signoff run signoff/track_hold.toml`: settling_200 within 0.3 LSB at every corner, feedthrough_pct printed (README Table 2); make nyquist on the drawn converter (README Table 5).
   * - R44
     - medium
     - Found by drawing the clock_driver. Its extracted wiring loads the small nets of the retrack delay line, and the retrack came 540 / 669 / 464 ps after the strobe at tt / ss_cold / ff_hot against the 0.4 ns of the plan.
     - The delay line's inverters are 2.2 / 4.4 um wide, up from 1 / 2 um (design note "Clock driver layout: retrack delay after extraction").
     - `signoff run signoff/clock_driver.toml`: retrack_delay at tt and ff_hot within 400 ps; ss_cold is listed in signoff/pending as clock_driver:spec:retrack_delay, as the former schematic also missed there.
   * - R45
     - high
     - Found by drawing the latch. The wire estimates of 1.5 to 3 fF inside the latch were far too small: the first drawing put 29 fF on on and op and 22 fF on xp and xn, which doubled the decision time at 1 mV, left q settling after the retrack at tt, ss_cold and ss_hot, and slowed the strobe edge of the 19 latches.
     - The latch was redrawn with its cross pairs facing one channel and the PMOS cross pair widened from 2 to 6 um, which brought on and op to 20.6 fF. Each unit carries its own guard ring, which sets a floor on the wiring (design note "Comparator layout: preamp and latch", which records every drawing and sizing tried).
     - `signoff run signoff/latch.toml` and latch_decision in the converter: listed in signoff/pending (latch:spec:decision_1mv and latch_decision) with their figures. The ramps and sines of the CI run and make nyquist run with this latch.
   * - R46
     - high
     - crossing_sigma holds at every corner, and with end taps fitted at tt the core read 0.385 to 0.574 LSB at ff_hot.
     - End neighbours of folders 1 to 3 (R1).
     - crossings, 20 samples, three corners (README Table 1).
   * - R47
     - high
     - Found by the first CI run with every block extracted (commit fc0f218). The 200 MS/s ramp at ff_hot reads a largest code error of 2 LSB against 1 LSB: codes 8 to 13 read 2 below the ideal code, where transitions T1 to T12 lie up to 1.23 LSB off the pin line. The end folds at ff_hot (0.82 LSB with no mismatch, R13 and R46) and a mean offset of -0.32 LSB add up there, and with the former blocks the same row read 1 LSB.
     - The end neighbours of folders 1 to 3 (R1) bring T4 to T12 within 0.31 LSB of the pin line at ff_hot with no mismatch.
     - ramp_200 at every corner in the fresh-clone CI run of commit 307294c: largest code error 1 LSB at tt, ss_cold and ff_hot, met.
   * - R48
     - medium
     - Found by the same CI run. Near Nyquist the model reads 33.23 dB and the transistors 31.40 dB at tt, 1.83 dB apart against 1.5 dB (0.58 dB before the track_hold, clock_driver and latch were drawn).
     - No change of the model. The model holds neither the feedthrough of the drawn switch (R43) nor the late decisions of the drawn latch (R45), and with the end neighbours of R1 it agrees with the transistors again.
     - model_nyquist at tt in the fresh-clone CI run of commit 307294c: 30.97 dB in the model against 30.66 dB on transistors, 0.31 dB, met.
   * - R49
     - high
     - CI time and memory with every block extracted. A converter testbench holds about 1.6 GB, 16 jobs ran a machine of 8 cores and 23 GB out of memory, and with 11 jobs the CI run took 54.5 min of wall time and 291 core-minutes, against 45 min and 170 core-minutes. Every converter ramp took 27 to 33 min, against 20 to 25 min with three blocks on their schematics.
     - make signoff caps the converter's jobs at one for each 2 GB of available memory (design note "CI out of memory with every block extracted"). The simulation time itself is not reduced yet.
     - The CI run of commit fc0f218, README section 7; listed in signoff/pending as ci_time.

3 Runs behind the table
=======================

Each run above was made with `signoff sim`, one thread a run, and is named by its command, which can be run again on the present cells. Figures of the first converter that no longer describe the design were replaced by those of the drawn converter, and no row names a build/ folder. R10 was not a finding of the plan reviews. It was found by the first whole-converter run and is kept here because it changed the core. R11 to R20 are the findings of a review of the first converter, which read the design and measured it. R21 to R23 were met while building the model, its testbenches and the encoder flow. R24 to R34 are the findings of a review that ran the converter near Nyquist, and R23 was corrected by it. R35 to R42 come from a reading of that release, R43 to R46 were found by drawing the last blocks, and R47 to R49 by the first CI run with every block extracted.

4 Crossed corners
=================

`make crossed` runs the shortest testbench of each block once, with no mismatch, at four corners that the supply and temperature ranges allow besides the locked ones: ss at -20 C and 1.89 V, ff at 85 C and 1.71 V, ss with resistors and capacitors low, and ff with resistors and capacitors high (config/crossed.toml). The design note "Crossed corners" gives every figure. On the first converter the latch decision at ss with low passives (307.5 ps) and the preamp gain at ff and 1.71 V (3.94) missed their budgets, and both now meet them (270.2 ps, 5.70). The second core was run again at the crossed corners with `signoff sim config/crossed.toml crossings short_200 short_50 --corner ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high --samples 0`. Every 16-cycle converter run kept every code within one code of the ideal code, which is what a sample placed on a transition allows. With no mismatch that core read zc_sigma_lsb 0.193, 0.397, 0.207 and 0.417 LSB at the four corners. The drawn core with the end neighbours of R1 reads 0.093, 0.133, 0.101 and 0.141 LSB (`signoff sim config/crossed.toml crossings --corner ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high --samples 0`), and its largest end-fold error, 0.66 LSB at both ff corners, is at T1, an end of folder 0, as at the locked ff_hot corner (R13). The converter runs at these corners were not repeated with it. No row of the specification applies at the crossed corners, because the rows hold at the locked ones. One block figure is still open: the track_hold's hold droop at ff, 85 C and 1.71 V (settle_err_50_lsb 0.290 LSB, against under 0.06 LSB at the locked corners), which is listed in signoff/pending.

