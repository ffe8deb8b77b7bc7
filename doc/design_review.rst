=====================================
tahfoldadc design review
=====================================

1 Scope
=======

The converter plan was reviewed before any circuit was designed, by reading the plan and the requirements and recomputing the budgets. A second review of the plan later added the case S1, and the first converter run added R10. Every finding below names its failing case, the fix now in the design, and the run that shows the fix. Each run is named by the command that made it. Figures come from schematics with junction areas and estimated wire loads unless a row says otherwise.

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
     - Pairs sized from gm/ID tables swept at the folder's source-body voltages and at -20, 27 and 85 C. The first core ran its pairs near IC 0.23. The settling fix of R10 raised the pairs to IC about 0.9, and the end taps of the ladder (4, 8, 12 and 52, 56, 60) are now pre-distorted by 0.2 to 0.6 LSB, the plan's first lever.
     - crossings with no mismatch, both modes (`signoff sim signoff/tahfoldadc.toml crossings --corner tt,ss_cold,ff_hot --samples 0`, run build/v2/xnom0). Largest end-fold error 0.35 / 0.42 LSB at tt, 0.26 / 0.51 LSB at ss_cold and 0.97 / 0.47 LSB at ff_hot (200 / 50 MS/s). ff_hot at 200 MS/s is above the 0.45 LSB budget. The ramps at ff_hot are in the results table of the README.
   * - R2
     - high
     - 50 MS/s mode. The unswitched interpolator loads the folders, so the phase slope and the preamp gain fall at 50 MS/s and the comparator offset referred to vin grows.
     - Preamp loads switched by 4 with their tails, so the preamp gain holds. The interpolator segments are 6.3 R_L, below the 16 R_L of the plan, because the preamp input load made the 16 R_L ring too slow (R10). The phase slope still changes by only 7 to 10% between modes.
     - Smallest phase slope (V/V) 1.27 / 1.18 at tt, 1.68 / 1.51 at ss_cold, 0.86 / 0.81 at ff_hot (200 / 50 MS/s, run build/v2/xnom0). Comparator offset at tt with the final preamp, 20 samples (`signoff sim signoff/tahfoldadc.toml comparator_offset --corner tt --samples 20`, run build/v3/off): 2.66 mV / 2.18 mV sigma, 0.21 / 0.18 LSB referred to vin through the smallest phase slope, above the 0.15 LSB budget. Preamp gain 4.7 to 5.0 / 5.9 to 6.3. The 50 MS/s model spectrum is not built yet.
   * - R3
     - high
     - Reference drop. Ladder current through the 10 ohm reference sources moves both ends, which a fixed line would count as crossing error.
     - Every linearity figure is taken against the line through the measured vrefl and vrefh pin voltages. Ladder of about 6.5 kOhm.
     - crossings at tt with 20 samples (`signoff sim signoff/tahfoldadc.toml crossings --corner tt --samples 20`, run build/v2/xs20): zc_sigma_lsb 0.178 to 0.528, 8 of 20 samples above 0.35. The row is open (see R4).
   * - R4
     - medium
     - Load mismatch of 2.85 um wide loads adds about 0.15 LSB at each crossing.
     - Loads res_high_po_5p73, 127 um^2 a resistor.
     - Same run as R3. The loads are no longer the main term. The 10 um^2 pairs of the settling fix dominate, and crossing_sigma is missed. The attempts are recorded in the design note "Folding core: settling against crossing accuracy".
   * - R5
     - medium
     - Retrack before decision. A retrack 0.1 to 0.2 ns after the strobe disturbs a 1 mV decision, which takes about 0.3 ns at ss_cold.
     - clk_th rises about 0.4 ns after clk_latch at tt (two long-channel inverters in the clock driver).
     - latch_decision at ss_cold, 1 mV behind the preamp, real clk_th edge (`signoff sim signoff/tahfoldadc.toml latch_decision --corner ss_cold`, run build/v2/latch): decision 305 ps, retrack 499 ps after the strobe, margin 194 ps. The decision is 5 ps over its 0.3 ns budget. ramp_200 at ss_cold is in the README.
   * - R6
     - high
     - CI time. The plan's per-run times implied about 268 core-minutes.
     - Ramps measured before the full runs. supply_ripple runs the tone through a slow vin ramp and fits it at each crossing, in place of .ac at each operating point, because every operating point under the sign-off simulator settings fell back to gmin stepping (60 s a sample).
     - 16-cycle runs at ss_cold (`signoff sim signoff/tahfoldadc.toml short_200 --corner ss_cold`, and short_50): 106 s and 115 s. Full ramps of the first core took 22.1 / 26.9 min at tt, 28.2 / 33.6 min at ss_cold and 25.6 / 30.2 min at ff_hot (200 / 50 MS/s), more than the 12 min of the plan. The ramp benches have minutes = 60. A whole `.ci/run` in a fresh clone on 8 cores took 35.0 min of wall time and 222 core-minutes (2026-12-20), about 10% over the 200 core-minute budget.
   * - R7
     - medium
     - No slow-hot corner for settling and regeneration.
     - make corners also runs ss_hot from config/ss_hot.toml, outside CI.
     - Not run yet. Covered by `make corners MODE=200` and `MODE=50` at ss_hot, listed in signoff/pending (ss_hot_in_ci).
   * - R8
     - low
     - Speed change. One gate line for all 156 tail sub-units recovers slowly after a change of the speed pin.
     - A x10 reference leg and separate decoupled gate lines for folder and preamp tails in the bias block.
     - Not run yet. The speed bench (ramp with the speed pin toggled at ss_cold) is listed in signoff/pending (speed_bench).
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
     - sine_200 at tt (`signoff sim signoff/tahfoldadc.toml sine_200 --corner tt`, run build/v2/sine): 36.3 dB. The cost is the crossing_sigma miss of R3 and R4.

3 Runs behind the table
=======================

Each run above was made with `signoff sim` on the schematics, one thread a run, and its folder under build/ is named in the table. R10 was not a finding of the plan reviews. It was found by the first whole-converter run and is kept here because it changed the core.
