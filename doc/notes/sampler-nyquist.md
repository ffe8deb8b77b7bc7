# Sampler error near Nyquist

## 1 Design

The track_hold is a low-Vt transmission gate with a dummy switch on the hold side and a 1.6 pF MIM hold capacitor. The hold node also drives the 17 folder gates (56/0.25 um) and three coarse preamp gates. The main switch is now 140/0.15 um (NMOS) and 300/0.35 um (PMOS), twice its former width, with dummies of 70/0.15 um and 196/0.35 um. The clock_driver chain that drives clk_th and clk_thb, from the input buffer through the track window gate to the switch drivers, is twice its former width as well, so the sampling edge keeps its delay and edge rate under the larger gate load. The retrack delay line doubled with the gate it drives, so the retrack stays 0.4 ns after the strobe (note "Retrack delayed by the wider track window gate"). The strobe buffer is unchanged.

The figure of merit is the held value at the strobe against the input pin at the sampling instant, after one fitted delay and with the mean removed, in LSB rms (1 LSB = 10 mV). The second figure lets the delay depend linearly on the held level, so the rest is what a level-dependent delay can't explain. The budget after one fixed delay is 0.3 LSB at tt and 0.4 LSB at ss_cold.

## 2 Testbench

benches/sampler.sp holds the clock_driver, the track_hold and the real load on the hold node: the folding core with its ladder and bias (extracted in sign-off runs), the three coarse preamps, 120 fF of hold-node wire, 111 fF on every phase for the fine preamp input and its wire, and 0.4 pF on the strobe line. The input is a 31 LSB sine through 50 ohm at 23/48 fs (0.479 fs), 48 samples after three warm-up cycles, which is coherent and visits every phase of the tone once (note "Sampler testbench record that saw one slope"). tahfold/sampler.py fits the delay with the probe's own fit (tahfold/probe.py), so both give the same figures from the same waveforms. It also prints the error against the ideal source with delay and gain fitted, because the pin carries the clock kick of the switch at the sampling instant, and that kick enters the pin-referenced figure without being an error of the held value. One run takes 3.5 min at tt and 4 min at ss_cold on one thread.

`signoff sim signoff/tahfoldadc.toml sampler --corner tt` runs it. The kept design's row comes from `signoff sim signoff/tahfoldadc.toml sampler --corner tt,ss_cold -j 2` (run build/confirm/sampler). The other attempts were run from copies of its run folder with the variant cells substituted (scripts under build/s, not kept). The table gives, for each attempt, the figures after one fixed delay (against the pin and, after the slash, against the source), the part left after a level-dependent delay, and the fitted delay from the falling clk edge at the pin.

| Attempt | Switch N / P, dummies (um) | Hold cap | Driver | tt fixed | tt level | ss_cold fixed | ss_cold level | Delay tt / ss_cold (ps) |
|---|---|---|---|---|---|---|---|---|
| Before | 70 / 150, 35 / 92 | 1.6 pF | as before | 0.565 / 0.591 | 0.248 | 0.921 / 0.836 | 0.407 | 202 / 240 |
| A | 140 / 150, 70 / 92 | 1.6 pF | as before | 0.524 / 0.526 | 0.340 | 0.928 / 0.825 | 0.416 | 205 / 237 |
| CB | 140 / 300, 70 / 184 | 1.6 pF | output stages x2 | 0.521 / 0.510 | 0.272 | 0.658 / 0.615 | 0.405 | 320 / 392 |
| CM | 140 / 300, 70 / 184 | 1.6 pF | whole chain x2 | 0.528 / 0.505 | 0.256 | 0.644 / 0.590 | 0.390 | 238 / 288 |
| FM | 140 / 300, 70 / 184 | 3.2 pF | whole chain x2 | 0.487 / 0.447 | 0.174 | 0.684 / 0.567 | 0.312 | 203 / 243 |
| GN | 210 / 450, 105 / 276 | 3.2 pF | whole chain x3 | 0.625 / 0.410 | 0.164 | 0.622 / 0.433 | 0.372 | 227 / 277 |
| Q | 140 / 214 at 0.5 um, 70 / 133 at 0.5 um | 1.6 pF | as before | 0.637 / 0.615 | 0.382 | 1.223 / 0.991 | 0.667 | 202 / 228 |
| CM196 | 140 / 300, 70 / 196 | 1.6 pF | whole chain x2 | 0.443 / 0.493 | 0.334 | 0.612 / 0.582 | 0.391 | 238 / 287 |
| Kept (CM196, delay line x2) | 140 / 300, 70 / 196 | 1.6 pF | whole chain x2 | 0.445 / 0.499 | 0.332 | 0.623 / 0.605 | 0.393 | 240 / 289 |

Every attempt was also judged by its pedestal, settling and droop in the track_hold testbench, run the same way. The kept design's row comes from `signoff sim signoff/tahfoldadc.toml track_hold --corner tt,ss_cold,ff_hot -j 2` (run build/confirm/blocks2) and `signoff sim config/crossed.toml track_hold --corner ff_hot_lv --samples 0` (run build/confirm/crossed_th). The next table gives pedestal_max_lsb / pedestal_spread_lsb, settle_err_200_lsb and settle_err_50_lsb.

| Attempt | Pedestal tt | Pedestal ff_hot | Pedestal ff_hot_lv | settle_err_200 ss_cold | settle_err_50 ff_hot_lv |
|---|---|---|---|---|---|
| Before | 0.26 / 0.44 | 0.58 / 0.62 | 0.61 / 0.71 | 0.160 | 0.290 |
| A | 0.49 / 0.61 | | 0.92 / 0.64 | | 0.275 |
| CM | 0.93 / 1.07 | | 1.61 / 2.23 | | 0.467 |
| FM | 1.19 / 1.11 | 1.40 / 1.34 | 1.66 / 1.72 | 0.881 | 0.315 |
| GN | 2.02 / 1.78 | 2.50 / 2.29 | 2.91 / 2.89 | | 0.437 |
| Q | 0.63 / 0.83 | | | | |
| CM196 | 0.75 / 0.86 | 1.42 / 1.07 | 1.42 / 1.60 | 0.119 | 0.464 |
| Kept | 0.75 / 0.85 | 1.41 / 1.07 | 1.42 / 1.61 | 0.064 | 0.468 |

Before the new record, further attempts ran on the first record of the testbench (63/128 fs, see the note on the record), whose figures are not comparable with the table above: a clock driver with its output stages four times wider (CE, DE) put a 134 mV kick on the input pin and a pedestal of 0.9 LSB at ss_cold and moved the sampling edge 200 ps later, and a switch three times wider (KH, 210 / 450 um at 1.6 pF) cut the level-dependent delay to 19 ps at tt but left 0.43 LSB that a delay can't explain.

## 3 Causes

Four runs of the testbench at tt on the former design separate the causes. On the first record, ideal switch clocks of 30 ps edges in place of the clock_driver left 0.553 LSB against 0.631 LSB, and the delay still moved by 156 ps over the range, so the edge rate is not the main cause. On the present record, the folding core replaced by 0.3 pF gave 0.353 LSB, and the coarse preamps replaced by 45 fF gave 0.515 LSB, against 0.565 LSB with both. A slow input (3/128 fs) gave 0.110 LSB, so the error is dynamic.

Most of the error therefore comes from the folders' gate load, which changes with the level and with the direction of the input, behind the switch resistance. Half of it is a delay that grows with the level, because the PMOS carries the top of the range with low resistance and both devices are weak near 1.0 V (at ss_cold and 0.95 V the former 70 um NMOS gave 2.3 mS and the 150 um PMOS 8.4 mS in a DC run). The rest grows with the square of the level near Nyquist, where the slope is small at the ends, so it reads as a slope-dependent lag of the folder load. A wider switch cuts the first part. A larger hold capacitor dilutes the second but lengthens the delay and the settling through the 50 ohm source (FM settled a 0.64 V step to 0.88 LSB at ss_cold), and a wider switch on the same capacitor raises the pedestal and its spread.

## 4 Result

The kept design gives 0.445 LSB at tt and 0.623 LSB at ss_cold after one fixed delay in the sampler testbench, against budgets of 0.3 and 0.4 LSB. Both budgets are still missed after the attempts above. The part a linear level-dependent delay leaves is 0.332 LSB at tt and 0.393 LSB at ss_cold, so the second cause bounds what switch and driver can reach with this folder load. The cost is a larger pedestal, 1.41 LSB at ff_hot and 1.42 LSB at ff, 85 C, 1.71 V against 0.58 and 0.61 LSB before, a larger droop at that crossed corner (design note "Hold droop of the track_hold at ff, 85 C, 1.71 V"), and about 0.35 mA more clock_driver current (961 uA against 611 uA in latch_decision at tt).

At the other corners the kept design gives 0.414 LSB at ff_hot (`signoff sim signoff/tahfoldadc.toml sampler --corner ff_hot`, run build/confirm/sampler_ff) and 0.533 LSB at ss_hot (`signoff sim config/ss_hot.toml sampler --corner ss_hot`, run build/confirm/sampler_sshot), with 0.404 and 0.387 LSB left after a level-dependent delay. The former design was not run there.

The whole converter confirms the testbench's trend at tt. The probe of the near-Nyquist run (`signoff sim signoff/tahfoldadc.toml probe_200 --corner tt`, which runs `python3 -m tahfold.probe`) and the sine (`signoff sim signoff/tahfoldadc.toml sine_nyquist --corner tt`) gave the figures below. The former design's figures come from a probe of the same kind of run made before this work (the sampler figures also stand in the tahfoldadc architecture, section 6), and were not rerun here. The middle column ran before the retrack delay line was widened (note "Retrack delayed by the wider track window gate"), the last one with it.

| Figure at tt | Former | Late retrack | Kept |
|---|---|---|---|
| sampler_error_rms_lsb | 0.51 | 0.481 | 0.493 |
| sampler_level_rms_lsb | 0.18 | 0.378 | 0.389 |
| sampler_delay_ps | 213 | 238.8 | 244.2 |
| sampler_delay_span_ps | | 44.7 | 25.5 |
| phase_residue_rms_lsb | 1 to 2 | 0.940 | 0.931 |
| sinad_db of sine_nyquist | 24.8 | 25.04 | 25.64 |
| vdda_power_mw of sine_nyquist | | 14.09 | 14.10 |

At ss_cold the same two runs (`--corner ss_cold`, runs build/confirm/probe_ss and build/confirm/sine_ss) gave sampler_error_rms_lsb 0.652 against 0.93 on the former design, sampler_level_rms_lsb 0.434, sampler_delay_ps 292.8, sinad_db 23.75 against 22.8, and 12.65 mW.

The sampler's share of the error fell by less in the whole converter than in the testbench, and the phase residue at the strobe (20% to 27% of a step) still dominates the SINAD near Nyquist.

After the last change, `signoff sim signoff/tahfoldadc.toml short_200 short_50 --corner ss_cold -j 2` (run build/confirm/short_ss2) gave rising codes within one code of the ideal code at all 20 samples, which sit on ideal transitions, and 12.68 mW and 3.37 mW of vdda power.
