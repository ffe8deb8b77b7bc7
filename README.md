# tahfoldadc

tahfoldadc is a 6-bit folding-and-interpolating analog-to-digital converter for the SKY130 process. It converts one single-ended input at 200 MS/s, or at 50 MS/s in a low-power mode selected by the speed pin, and is intended for the acquisition chip of a digital oscilloscope or waveform recorder, beside the chip's capture logic. The input range runs from VREFL = 0.95 V to VREFH = 1.59 V, so 1 LSB is 10 mV. The analog supply is 1.71 to 1.89 V and the temperature range is -20 to 85 C.

## 1 Block diagram

Four folders of folding factor 4 and a resistive interpolator by 4 turn the held input into 16 differential phases, whose zero crossings lie on the 63 code transitions. Sixteen fine comparators read the phases, three coarse comparators on ladder taps 16, 32 and 48 tell the folds apart, and the encoder turns both into binary with bit synchronisation.

    vin ── track_hold ──┬────────────────────────────────────────────┐
                        │                                            │
    vrefh ─┐            ▼                                            ▼
           ladder ── taps 0,4,..,64 ──► folding_core ── 16 phases ──► 16 fine comparators ──┐
    vrefl ─┘   └──── taps 16,32,48 ─────────────────────────────────► 3 coarse comparators ─┤
                                                                                           ▼
    clk ── clock_driver ── clk_th, clk_thb, clk_latch                    encoder (rtl) ── d[5:0]
    ibias, speed ── bias ── tail gate lines, speed_b

The end crossings of a folder lack the neighbour pair 16 LSB further out, whose residual current would cancel that of the neighbour inside. Folders 1 to 3 stand in for it with their centring current: at the lower end an over-range pair on the ladder's extension below VREFL (taps 4, 8 and 12 LSB under it), at the upper end, where no tap lies above VREFH, a replica of the residual. Folder 0 spends its extra current on the pair at VREFH that gives the crossing at full scale.

Each comparator is a resistive-load preamplifier followed by a StrongARM latch and a set-reset latch. The track_hold samples on the falling clk edge, the comparators strobe on the rising edge, and the track_hold turns on again 0.4 ns after the strobe. The encoder registers the comparator outputs and its code on falling edges, so the latency is 2 clock cycles.

## 2 Results

The figures below come from the fresh-clone CI run named in section 7 (`.ci/run` with an empty HOME, whose `make test` ends with `signoff run` on every configuration), one thread a run, unless a row names another command. The source of each figure is given as in the specification. Every analog block is drawn (section 2.5), and every converter testbench simulates all of them from their Magic extractions, so "extracted" is the source of every transistor figure of the converter. "Schematic" means the hand-written subcircuits with junction areas and estimated wire loads, run with `--schematic`. "Model" means the real-number model of section 2.1, whose parameters come from block testbenches of the same run, corner and mismatch sample. The nets between blocks carry estimated wire loads, because the top level is not drawn.

The datasheet (doc/datasheet.md, built by `make datasheet`) gathers the same figures with their plots. Table 1 gives the rows of the specification by corner, and below them the project's own rows. A range covers the fixed-seed mismatch samples of a row.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Missing codes, 200 MS/s ramp | 0 | 0 | 0 | 0 | extracted | met |
| Code reversals, 200 MS/s ramp | 0 | 0 | 0 | 0 | extracted | met |
| Largest code error, 200 MS/s ramp | 1 LSB | 1 | 1 | 1 | extracted | met |
| Largest DNL, 200 MS/s ramp | 0.5 LSB at tt | 0.25 | 0.25 | 0.5 | extracted | met |
| Analog supply power, 200 MS/s | 18 mW at tt | 14.86 | 13.24 | 16.72 | extracted | met |
| Missing codes, 50 MS/s ramp | 0 | 0 | 0 | 0 | extracted | met |
| Code reversals, 50 MS/s ramp | 0 | 0 | 0 | 0 | extracted | met |
| Largest code error, 50 MS/s ramp | 1 LSB | 1 | 1 | 1 | extracted | met |
| Largest DNL, 50 MS/s ramp (information) | | 0.25 | 0.25 | 0.25 | extracted | |
| Analog supply power, 50 MS/s | 5 mW at tt | 3.93 | 3.52 | 4.42 | extracted | met |
| SINAD, 128-sample sine at 5/128 fs, 200 MS/s | 32 dB at tt | 36.72 | | | extracted | met |
| Sigma of fine crossings, 20 samples | 0.35 LSB | 0.109 to 0.253 | 0.096 to 0.242 | 0.183 to 0.337 | extracted | met |
| Crossing shift, 50 mVpp 10 MHz on vdda, 20 samples | 0.3 LSB | 0.008 to 0.009 | 0.008 to 0.009 | 0.008 | extracted | met |
| SNDR at 127/4096 fs, 200 MS/s, 5 samples | 32 dB | 34.98 to 35.78 | 34.69 to 35.58 | 33.67 to 34.89 | model | met |
| SNDR at 127/4096 fs, 50 MS/s, 5 samples | 32 dB | 34.73 to 36.49 | 35.24 to 36.95 | 34.07 to 35.30 | model | met |
| SNDR at 1999/4096 fs, 200 MS/s, 5 samples (stretch) | 30 dB | 30.14 to 30.83 | 27.90 to 28.52 | 31.36 to 32.51 | model | missed at ss_cold (stretch) |
| RMS difference of model and transistor transitions, typical ramp | 0.25 LSB | 0.167 | | | model and extracted | met |
| Encoder testbench failures and unknown outputs | 0 | 0 and 0 | | | RTL | met |
| Worst setup or hold slack, slow and fast corners, 5% derate | 0 ns | 0.065 | | | routed encoder | met |
| Routing violations after the stock flow | 0 | 0 | | | routed encoder | met |
| Single bubbles off by more than the vote allows (project) | 0 | 0 | | | RTL | met |
| Sigma of fine crossings, no mismatch (project) | 0.35 LSB | 0.084 | | | extracted | met |
| SNDR at 127/4096 fs, 200 MS/s, no mismatch (project) | 32 dB | 36.45 | | | model | met |
| SINAD, 128-sample sine at 63/128 fs, 200 MS/s (project) | 30 dB at tt | 30.66 | | | extracted | met at tt |
| SINAD of model less that of transistors, same sine (project) | 1.5 dB | 0.31 | | | model and extracted | met |

Power and DNL are binding at tt only, and the other corners are printed for information. The near-Nyquist sine at tt reads 30.66 dB on transistors and 30.97 dB in the model. The near-Nyquist figures at ss_cold and ff_hot of make nyquist (section 2.2) were not run again with the end neighbours of the folders. The encoder is timed at the sky130_fd_sc_hd corners ss, 100 C, 1.60 V, ss, -40 C, 1.76 V (the kit's nearest to -20 C and 1.71 V) and ff, -40 C, 1.95 V. The ramps of make corners at ss_hot were not run again on the drawn blocks.

Table 2 gives each drawn block's main figure at tt on its schematic and extracted, from `make blocks` (each block's own testbench of its configuration, and crossings and comparator_offset of the converter's, with and without `--schematic`). A drawn block's schematic carries no wire estimates of its own, because its extraction replaces them, so the schematic column shows what the drawing adds.

| Figure at tt | Schematic | Extracted | Testbench |
|---|---|---|---|
| Folding core, ladder and bias: sigma of the fine crossings, no mismatch | 0.084 LSB | 0.084 LSB | crossings of signoff/folding_core.toml |
| Preamp gain, 200 / 50 MS/s | 7.12 / 8.94 | 6.78 / 8.44 | comparator_offset |
| Comparator offset, no mismatch, 200 / 50 MS/s | 0.00 / 0.00 mV | 0.00 / 0.00 mV | comparator_offset (steps of 0.247 mV) |
| Latch decision with 1 mV on its inputs | 259.6 ps | 464.1 ps | latch_alone of signoff/latch.toml |
| Track_hold settling error at 200 MS/s | 0.005 LSB | 0.015 LSB | track_hold_block of signoff/track_hold.toml |
| Track_hold feedthrough of an input change in the hold | 0.00% | 1.88% | same |
| Track_hold time constant | 257.5 ps | 290.8 ps | same |
| Clock_driver, strobe to retrack | 302.8 ps | 393.7 ps | clock_driver_block of signoff/clock_driver.toml |

The latch's extracted wiring puts about 21 fF on each regenerating node, where the former schematic estimated 1.5 to 3 fF, and its decision at 1 mV misses the 300 ps of the plan (R45 of the design review). The track_hold's drawn switch couples 1.9% of an input change during the hold into the held value (R43), which a coherent sine sees as a change of gain and phase. The clock_driver's delay line was widened against its extracted load (R44).

Table 3 gives the block figures that no row holds, on the drawn and extracted blocks with no mismatch unless stated. Offsets are referred to vin through the smallest phase slope at the same corner. The comparator offsets with mismatch at ss_cold and ff_hot come from older cells and were not run again on the drawn blocks.

| Figure | tt | ss_cold | ff_hot | Command |
|---|---|---|---|---|
| End-fold error, 200 / 50 MS/s (LSB, budget 0.45) | 0.26 / 0.42 | 0.30 / 0.47 | 0.67 / 0.28 | `signoff sim signoff/folding_core.toml crossings --corner tt,ss_cold,ff_hot --samples 0` |
| Smallest phase slope, 200 / 50 MS/s | 1.38 / 1.21 | 1.80 / 1.58 | 0.93 / 0.83 | same |
| Comparator offset sigma, 200 / 50 MS/s (mV) | 1.79 / 1.47, 5 samples | 1.64 / 1.56, 20 samples, older cells | 1.97 / 1.94, same | `signoff sim signoff/tahfoldadc.toml comparator_offset --corner tt --samples 5`; ss_cold and ff_hot from older cells, not run again |
| Same at tt, referred to vin (LSB, budget 0.15) | 0.128 / 0.119 | | | through the slopes above |
| Latch decision with 1 mV through 3 kOhm (ps, budget 300) | 372.2 | no decision after a -200 mV strobe (548.7 in the note's run) | 278.7 | `signoff sim signoff/tahfoldadc.toml latch_decision --corner tt,ss_cold,ff_hot --samples 0` |
| Margin of the retrack after the decision (ps) | -22.0 | -123.6 in the note's run | 25.9 | same |
| Sampler error after one fixed delay, sampler testbench (LSB rms, budget 0.3 at tt, 0.4 at ss_cold) | 0.488 | 0.694 | 0.535 | `signoff sim signoff/tahfoldadc.toml sampler --corner tt,ss_cold,ff_hot --samples 0` |
| Track-and-hold settling error, 200 / 50 MS/s (LSB) | 0.019 / 0.016 | 0.124 / 0.024 | 0.006 / 0.005 | `signoff sim signoff/tahfoldadc.toml track_hold --corner tt,ss_cold,ff_hot --samples 0` |
| Track-and-hold pedestal, largest (LSB) | 0.82 | 0.55 | 1.42 | same |
| Hold droop over 9 ns at 50 MS/s, largest of three cases (LSB) | 0.0001 | 0.0013 | 0.011 | same |
| Feedthrough of an input step in the hold (%) | 1.88 | 1.76 | 2.03 | `signoff sim signoff/track_hold.toml track_hold_block --corner tt,ss_cold,ff_hot` |

With no mismatch, T4 to T12 and T52 to T60 stay within 0.31 LSB of the pin line at every corner. The largest end-fold figure, 0.67 LSB at ff_hot and 200 MS/s and 0.47 LSB at ss_cold and 50 MS/s, lies at T1 and T63, the ends of folder 0, which spends its extra current on the full-scale pair (design review R13). It is no row of the specification by itself, and it enters the model through the measured crossings. The drawn latch decides a 1 mV input later than its budget and after the retrack at tt and ss_cold (design review R45), and at ss_cold a 1 mV strobe that follows a -200 mV one gives no decision, so that run of the testbench is void; its ss_cold figures are those of the design note "Comparator layout: preamp and latch". The latch items stand in signoff/pending. The converter's ramps still keep every code within one code of the ideal code at tt and ss_cold. The track_hold's 50 MS/s figures of its testbench at ss_cold include the switch still closing when the far input arrives, 0.55 ns after the edge, so its feedthrough there is given from the block testbench.

At the crossed corners of `make crossed` (ss at -20 C and 1.89 V, ff at 85 C and 1.71 V, and each process with the passives at the opposite extreme) every 16-cycle converter run of the former cells kept every code within one code of the ideal code. The drawn core with its end neighbours reads zc_sigma_lsb 0.093, 0.133, 0.101 and 0.141 LSB there with no mismatch (`signoff sim config/crossed.toml crossings --corner ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high --samples 0`). The drawn track_hold's hold droop at ff, 85 C and 1.71 V reads -0.26, -0.77 and 1.34 LSB over a 9 ns hold with the input far from the held value (`signoff sim config/crossed.toml track_hold --corner ff_hot_lv --samples 0`), the leakage of the off low-Vt PMOS. It is open and listed in signoff/pending. The other crossed-corner runs were not repeated on the drawn blocks.

### 2.1 Real-number model

The model (model/tahfold_model.sv, run in Verilator) holds the track-and-hold with a track time constant and a pedestal tabulated against the held level, measured with the folding core, ladder, bias and coarse preamps as its load, and a seeded noise of the .noise estimate. The core's input lags a jump of the held node by a share that depends on the jump's direction. The 16 phases are Hermite curves through their measured crossings, slopes and swings, and each settles through two poles of its interpolation position, measured at the fine preamp output. The 19 measured comparator thresholds and the project's own rtl/encoder.sv follow. The model bench (`python3 -m tahfold.model`) runs the block testbenches benches/model_phases.sp, benches/model_offsets.sp, benches/model_track.sp and benches/noise.sp through the sign-off header and netlist of its corner and sample, writes the parameter file and runs three records of 4096 samples. It fails when a block testbench is missing or fails. The design notes "Real-number model of tahfoldadc" and "Model optimistic near Nyquist" give its equations and the testbench behind each parameter. `make sndr MODE=200` or `MODE=50` runs it at tt with no mismatch and plots the spectrum under build/sndr/.

Sample N of the model bench runs each of its four block testbenches with mismatch seed N. ngspice draws each device's mismatch in the order in which the netlist lists the devices, and each testbench lists its own devices in its own order. The phases, thresholds, track-and-hold and noise of sample N are therefore each a valid draw of the process's mismatch, but not one set of devices, so sample N of the model is a converter assembled from four independent draws and not the die that a whole-converter run with seed N simulates. It gives the spread of the model's figures over dies, and a comparison sample by sample with the transistors holds only at sample 0, with no mismatch.

Table 4 gives the model's parameters and figures at tt with no mismatch, from the model run at tt (the run of the row sndr_200_typical) in the CI run of commit fc0f218, with every block extracted. The residue row was read from the CI run of commit 7ba39eb and not read again.

| Parameter | 200 MS/s | 50 MS/s |
|---|---|---|
| Track time constant over the range | 318 to 383 ps | same |
| Largest pedestal | 0.40 LSB | same |
| Residue of the fitted step response half a period after a step, positions 0 to 3 (commit 7ba39eb) | 0.198, 0.276, 0.308, 0.269 | 0.112, 0.121, 0.125, 0.115 |
| SNDR at 127/4096 fs | 36.90 dB | 35.69 dB |
| SNDR at 1999/4096 fs | 32.14 dB | |

The agreement bench runs the typical 200 MS/s ramp on transistors and the model on the parameters of its own block testbenches. An ideal quantiser read 0.267 LSB on the same ramp in the CI run, against 0.163 LSB for the model, and the bench prints it beside the model's figure, because that row can hardly tell a model from an ideal converter. The model_nyquist bench therefore runs the transistor sine at 63/128 fs beside the model at the same tone and prints both SINADs. Kickback between comparators is not modelled, and the latch enters only through its threshold.

### 2.2 Near Nyquist

Near Nyquist consecutive samples step by up to 62 LSB, so the sampler and the phases must settle a near full-scale step in every clock, which the ramps and the low-frequency sine never ask for. `make nyquist` runs the whole converter on a 31 LSB, 128-sample sine at 63/128 fs in both modes at every corner and at ss_hot. Table 5 gives its SINAD and the power of the same runs, from the commands of make nyquist (`signoff sim signoff/tahfoldadc.toml sine_nyquist sine_nyquist_50 --corner tt,ss_cold,ff_hot`, and the same two benches with config/ss_hot.toml at ss_hot), run on cells and testbenches equal to those of commit fc0f218, with every block drawn and extracted. The figure at tt and 200 MS/s is also the row sine_nyquist of Table 1, which CI reads from the model_nyquist bench.

| Corner | SINAD, 200 MS/s | SINAD, 50 MS/s | Power, 200 / 50 MS/s |
|---|---|---|---|
| tt | 31.40 dB | 33.73 dB | 15.67 / 4.14 mW |
| ss_cold | 29.11 dB | 32.80 dB | 13.95 / 3.71 mW |
| ff_hot | 32.39 dB | 34.36 dB | 17.63 / 4.65 mW |
| ss_hot | 26.85 dB | 31.24 dB | 14.55 / 3.86 mW |

Before the dynamics work the same 200 MS/s tone read 24.72 dB at tt (`signoff sim signoff/tahfoldadc.toml sine_nyquist --corner tt` on commit 8883d76), and with the track_hold, clock_driver and latch on their schematics it read 31.34 / 29.00 / 32.34 / 27.57 dB at tt, ss_cold, ff_hot and ss_hot. Drawing them moved the 200 MS/s figures by +0.06, +0.11, +0.05 and -0.72 dB, and the 50 MS/s figures by -0.68, -0.39, +0.90 and -1.11 dB, and raised the power by about 1.6 mW at 200 MS/s, mostly in the latches and the clock driver. The feedthrough of the drawn switch (design review R43) acts on a coherent sine as a change of gain and phase, which SINAD does not count. At ss_cold and ss_hot the 200 MS/s mode stays below the aim of 30 dB after three recorded attempts, and both corners are listed in signoff/pending (design review R24 to R26).

The Walden figure of merit P / (2^ENOB fs), with ENOB = (SINAD - 1.76 dB) / 6.02 dB, gives the values of Table 6 at tt. The low-frequency figure uses sine_200 of the CI run, and the near-Nyquist figures use the runs of Table 5. No low-frequency sine runs at 50 MS/s on transistors.

| Input | 200 MS/s | 50 MS/s |
|---|---|---|
| 5/128 fs | 1.38 pJ a conversion step | not run |
| 63/128 fs | 2.58 pJ a conversion step | 2.08 pJ a conversion step |

`make probe` runs the same tone with the encoder left out, and splits the error into its causes (tahfold/probe.py). The sampler figures compare the held node at the strobe with the input pin at the sampling instant, after one fitted delay and with the mean removed (the pedestal), and again with a delay linear in the level. The residue is the part of the step that the phases and the fine preamp outputs still lack at the strobe, by interpolation position. Table 7 gives the probe at 200 MS/s on the drawn converter of Table 5 (`signoff sim signoff/tahfoldadc.toml probe_200 --corner tt,ss_cold,ff_hot`, and config/ss_hot.toml at ss_hot). With the drawn clock_driver the sampling instant comes about 90 ps later, and the drawn switch's feedthrough enters the sampler figures, which fit one delay and no gain, so the mean pedestal and the error left by a level-dependent delay grew. The plan budgets the sampler at 0.3 / 0.4 LSB rms (tt / ss_cold) and the residue at 0.10 of a step. Both budgets stay missed and are listed in signoff/pending.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| Sampling delay from the falling clk edge | 329 ps | 398 ps | 287 ps | 399 ps |
| Pedestal, mean | -1.60 LSB | -0.37 LSB | -3.91 LSB | -1.03 LSB |
| Sampler error after one fixed delay | 0.526 LSB | 0.737 LSB | 0.584 LSB | 0.657 LSB |
| Change of the delay over the range | -6 ps | 76 ps | -6 ps | -6 ps |
| Sampler error left by a level-dependent delay | 0.485 LSB | 0.675 LSB | 0.477 LSB | 0.648 LSB |
| Phase residue, positions 0 / 1 / 2 / 3 | 0.11 / 0.16 / 0.17 / 0.16 | 0.14 / 0.20 / 0.22 / 0.20 | 0.08 / 0.11 / 0.12 / 0.11 | 0.15 / 0.21 / 0.23 / 0.21 |
| Preamp output residue, positions 0 / 1 / 2 / 3 | 0.16 / 0.21 / 0.23 / 0.21 | 0.17 / 0.25 / 0.27 / 0.24 | 0.15 / 0.19 / 0.20 / 0.19 | 0.22 / 0.30 / 0.33 / 0.30 |
| Preamp output residue near the crossings, rms | 0.83 LSB | 0.92 LSB | 0.74 LSB | 1.08 LSB |

The residue was set by the ladder. A step of vin pulls the taps through the gate capacitance of the tap-side pair devices, and at 6.5 kOhm end to end the taps recovered with a time constant of about 1.3 ns, so the probe of the former design left 0.20 to 0.27 of a step at the phases. Each ladder segment is now four units in parallel, about 1.6 kOhm end to end, which draws 0.4 mA from the reference pins (design note "Folding core: phase residue at the strobe near Nyquist"). Most of the sampler error comes from the folders' gate load on the hold node, which changes with the level and with the direction of the input. The sampling switch and the clock chain that drives it are twice their former width, which cut the error of the sampler testbench from 0.565 to 0.445 LSB at tt and from 0.921 to 0.623 LSB at ss_cold and raised the pedestal at ff_hot from 0.58 to 1.41 LSB (design note "Sampler error near Nyquist"). The residue was tuned with 161.4 to 191.5 fF of folder-output wiring. The redrawn core, whose tails sit under their own pairs, has 113.7 to 129.3 fF (`signoff sim signoff/tahfoldadc.toml folder_wiring --corner tt`, wire_max_ff 129.3), within the 192 fF that the tuning allows, so core_settle was not run again.

### 2.3 Noise, speed change, overdrive and headroom

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figures below are estimates from .noise at one operating point (`make noise`), on the extracted track_hold, clock_driver, folding core, ladder, bias and preamps. The track_hold figure is the noise of the hold node with the switch on, which the falling clk edge samples, and the folder figure is the output noise of folder 1 at its crossing on tap 36 divided by its gain from vin. The testbench also gives the hold node's capacitance in track mode, from its admittance at 10 MHz, and kT/C of that capacitance, which the track_hold figure must match (design note "Track_hold noise below kT/C of the hold capacitor"). Table 8 gives the estimates, referred to vin in uV rms.

| Estimate | tt | ss_cold | ff_hot |
|---|---|---|---|
| Track_hold, sampled | 30.5 | 27.1 | 34.6 |
| kT/C of the hold node | 31.1 | 27.8 | 34.8 |
| Hold node in track mode (pF) | 4.29 | 4.52 | 4.08 |
| One folder, 200 MS/s | 289.6 | 211.9 | 442.4 |
| One folder, 50 MS/s | 249.6 | 182.8 | 380.2 |

The hold node carries more than twice the 1.6 pF MIM capacitor, because the switch channel, both dummy switches, their junctions and their extracted wiring add to it. The largest estimate, 0.044 LSB at ff_hot, is small against the 0.29 LSB rms of quantisation. The model draws both as seeded noise.

The speed-change testbench (`make speed`, section 5) on the drawn and extracted converter gave 0 cycles to the first code within one code of the ideal code in both directions at ss_cold. After the change to 200 MS/s the tail gate line nb_fold_x came within 1% of its value before the change in 324 ns and the phase amplitude in 434 ns, against the budget of 1 us, and at 1 us they were 0.07% and 0.58% off.

The overdrive testbenches (`make overdrive`) run one period of a sine in 128 samples from 0.77 to 1.77 V, 18 LSB past each end of the range. Table 9 gives the largest code error against the ideal code, over the four samples after each return into the range and over the rest, on the drawn and extracted converter.

| Run | After a return | Inside the range | Outside the range | Errors above 1 |
|---|---|---|---|---|
| 200 MS/s, tt | 1 | 1 | 0 | 0 |
| 200 MS/s, ss_cold | 1 | 1 | 0 | 0 |
| 50 MS/s, tt | 1 | 1 | 0 | 0 |
| 50 MS/s, ss_cold | 1 | 1 | 0 | 0 |

The headroom testbench (`signoff sim signoff/tahfoldadc.toml headroom --corner ss_cold --schematic --samples 0`) prints the smallest vds - vdsat of each group at ss_cold and 1.71 V. With vin 5 LSB above VREFH the folder pairs keep 0.206 V and the fine preamp pairs 0.237 V, while the fine preamp cascodes (-0.064 V), the coarse preamp cascodes (-0.088 V) and the coarse preamp pairs (-0.124 V) leave saturation, because the whole tail current through R_P pulls one output below the cascode source. That happens only far from a decision, and the overdrive runs above show no code error above one on the way back. With vin 5 LSB below VREFL the folder tails keep 0.050 V.

### 2.4 Encoder

The encoder goes through the kit's stock OpenROAD flow (`make flow`, flow/run_encoder.sh) for sky130_fd_sc_hd at 200 MHz, which repairs and times it with the routed parasitics at three corners, one corner a session, with a 5% derate: ss, 100 C, 1.60 V, ss, -40 C, 1.76 V (the kit's nearest Liberty to -20 C and 1.71 V) and ff, -40 C, 1.95 V. The count of ones in the fine code was first a 16-input adder, which missed setup by 1.74 ns at the slow corner, and is now a binary search over the voted ring (design review R21). The vote now runs ahead of the input register, which the cold corner needed (design note "Encoder flow at the cold slow corner"). Table 10 gives the flow's figures from the CI run, as its summary.txt prints them. The worst path is the reset, from rst_n to d[0] at the hot slow corner. At ss, -40 C, 1.60 V, the nearest cold Liberty below 1.71 V, the routed encoder misses setup by 0.177 ns, which stands in signoff/pending.

| Figure | Value |
|---|---|
| Worst setup or hold slack, three corners | 0.065 ns |
| Setup slack at the cold slow corner | 0.242 ns |
| Hold slack at the fast corner | 0.315 ns |
| Routing violations | 0 |
| Registers (sequential cells) | 25 |
| Design area | 1698 um^2 at 61% utilisation |

### 2.5 Layout

`make layout` draws every analog block with gdstk from the kit's unit devices, each by a script of its own under layout/ that places every unit and draws every wire from hand-written rows and track tables (layout/units.py holds only the schematic reader, Magic's unit generators, via stacks, port labels and the picture). Each script reads its unit sizes and counts from the block's SPICE file. Table 11 gives the matching that each block needs, as drawn.

| Block | Matching drawn |
|---|---|
| folder0 and folder (folder placed three times in folding_core) | input pairs common-centroid; each pair's four tail sub-units in two columns under its own pairs, mirrored about the folder's centre; the half tails of folders 1 to 3 mirrored about the same centre; the upper replica's majority finger in the middle of its eight minority fingers; loads and switches in mirrored rows; the 3 R_L strings on one centroid; dummies at both ends of every row |
| folding_core | interpolator N rows mirrored under their P rows, so that each rn_i lies under rp_i, with end dummies |
| ladder | one straight string, the extension below VREFL continuing it, with a dummy at each end |
| bias | the input diode in the middle of its ten copies; PMOS mirror groups spread about the row's centre; end dummies |
| preamp | input pair and cascodes A B B A B A A B; load strings interleaved and mirrored; the fixed tail sub-unit in the middle; mirror image about the vertical axis |
| latch | input pair and both cross pairs A B B A B A A B with end dummies; mirror image about the vertical axis |
| track_hold | main switches and their dummies side by side, every other main unit mirrored so that vin faces vin; the MIM hold capacitor beside them |
| clock_driver | two rows of inverters facing one channel |

Every block passes DRC (KLayout deck and Magic's full rules), LVS and extraction in a sign-off configuration of its own: signoff/folding_core.toml (folding_core, ladder, bias and preamp, with the locked crossing row), signoff/track_hold.toml, signoff/clock_driver.toml and signoff/latch.toml, each with one row on its block at tt, ss_cold and ff_hot. Table 12 gives the areas from those runs of the CI run. The converter's area is an estimate, the sum of its blocks with 19 comparators, because the top level and its wiring are not drawn.

| Block | Size (um) | Area (um^2) | Extracted wiring (fF) | Copies |
|---|---|---|---|---|
| folding_core | 314.4 x 374.7 | 117793 | 4012 | 1 |
| ladder | 3248.8 x 14.9 | 48569 | 1830 | 1 |
| bias | 149.1 x 169.3 | 25250 | 715 | 1 |
| preamp | 41.8 x 90.2 | 3770 | 205 | 19 |
| latch | 44.8 x 54.7 | 2452 | 237 | 19 |
| track_hold | 85.0 x 55.5 | 4716 | 514 | 1 |
| clock_driver | 83.4 x 36.7 | 3064 | 494 | 1 |
| converter, estimate | | 317599 | | |

The block rows of the CI run are settling_200 of the track_hold (0.015 / 0.101 / 0.005 LSB at tt / ss_cold / ff_hot, at most 0.3 LSB, met), retrack_delay of the clock_driver (393.7 / 471.4 / 349.1 ps, at most 400 ps, missed at ss_cold) and decision_1mv of the latch (464.1 / 744.6 / 353.0 ps, at most 300 ps, missed at every corner). The two missed rows stand in signoff/pending, so those two configurations end SIGNOFF OPEN.

![Layout of the folding core](doc/folding_core_layout.png)

## 3 Getting started

The project needs the tools below, all of which the `chip` machine image holds. `.ci/run` installs the Debian and Python packages that it uses and fails if a tool is missing.

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE d_cosim | every transistor bench |
| Icarus Verilog 13 | the encoder in d_cosim and its testbench |
| Verilator 5 | the real-number model |
| OpenROAD-flow-scripts with OpenROAD and Yosys, under $FLOW_HOME | the encoder's stock flow and its timing |
| Python 3.11 with numpy, matplotlib, pytest and gdstk | measurement scripts, gm/ID tables, tests, layout |
| Magic, Netgen and KLayout | unit devices from the kit's generators, DRC, LVS and extraction through `signoff` |
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS means signed off |
| SKY130 PDK under $PDK_ROOT | device models, sky130_fd_sc_hd cells |

Two commands cover normal use.

    make typical    # both ramps at tt on transistors, with DNL and code histogram
    make test       # builds everything, then runs pytest beside signoff run, whole

`make typical` prints the histogram and DNL of each ramp and copies a plot of them to build/plots/. `make test` ends with the verdicts of `signoff run` on the converter (signoff/tahfoldadc.toml) and on each drawn block (signoff/folding_core.toml, signoff/track_hold.toml, signoff/clock_driver.toml and signoff/latch.toml).

signoff/pending holds every open item, and sign-off prints it with each run. An item under a key of sign-off's own form (CONFIGURATION:CHECK:ITEM, for example latch:spec:decision_1mv) stands for a failing check of that configuration: while that check fails, the verdict is SIGNOFF OPEN, which exits 0 but is not a sign-off. An item under one of the project's own keys (no colon, for example nyquist_ss_cold) records a figure or a budget that no specification row holds, and does not change the verdict. No release is cut while any item stands in signoff/pending.

## 4 Make targets

The targets are listed in the following table.

| Target | Action |
|---|---|
| typical | ramp_200 and ramp_50 at tt, histogram and DNL printed and plotted |
| corners MODE=200 or 50 | the ramp of that mode at tt, ss_cold and ff_hot, and at ss_hot from config/ss_hot.toml |
| nyquist | the sine at 63/128 fs in both modes at tt, ss_cold and ff_hot, and at ss_hot from config/ss_hot.toml |
| probe MODE=200 or 50 | the sampler error and the phase residue near Nyquist at the same corners, in build/probe_MODE/ |
| overdrive | a slow sine 18 LSB past both ends of the range, both modes, at tt and ss_cold |
| crossed | the shortest testbench of each block at the four crossed corners of config/crossed.toml |
| offset | comparator offset with 20 fixed-seed mismatch samples at tt |
| mc | crossings with 20 fixed-seed mismatch samples at tt |
| psr | supply_ripple at tt, ss_cold and ff_hot, 20 samples each |
| layout | draws every analog block (folding_core with its folder, ladder, bias, preamp, latch, track_hold and clock_driver) into build/gds/, each by its own script under layout/, and the layout pictures under doc/ |
| pex | crossings with 20 samples at tt on the extracted cells of signoff/folding_core.toml |
| gmid | sweeps nfet_01v8 and pfet_01v8 into the gm/ID tables under gmid/ |
| model | builds the real-number model with Verilator into build/model/ |
| sndr MODE=200 or 50 | the model bench at tt with no mismatch, its SNDR figures printed and the spectrum plotted in build/sndr/ |
| flow | the encoder's stock OpenROAD flow and its timing at the hot slow, cold slow and fast corners, in build/flow/ |
| noise | the .noise estimates of the track_hold and one folder at tt, ss_cold and ff_hot |
| speed | the speed-change testbench at ss_cold |
| record | copies the figures of the last `signoff run` into doc/record/ |
| datasheet | builds doc/datasheet.md and its plots from a sign-off run, or from doc/record/ when there is none |
| test | encoder and model build, layout, pytest, `signoff run` on every configuration under signoff/ |

The make variable JOBS (default 2) sets the cores of crossed, offset, nyquist, overdrive and noise, and of the first part of corners and probe. Every simulation target first runs `make all`, which rewrites the layouts, so run one target at a time in a clone, or build once and start the others with `make -o all TARGET` (design note "Make targets started together").

## 5 Ports

The top-level subcircuit tahfoldadc (cells/tahfoldadc.spice) has the ports below. The encoder (rtl/encoder.sv) adds rst_n and d[5:0] on the digital supply.

| Port | Direction | Function |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.71 to 1.89 V |
| vin | in | input, 0.95 to 1.59 V |
| vrefh, vrefl | in | ladder ends, 1.59 V and 0.95 V, about 0.4 mA through 1.6 kOhm; vrefl also feeds 98 uA into the 9.7 kOhm extension below it |
| ibias | in | bias current, 10 uA into the pin |
| clk | in | sampling clock, 50% duty |
| speed | in | 1 for 200 MS/s, 0 for 50 MS/s |
| fine0 to fine15 | out | fine comparator outputs, at vdda levels |
| coarse0 to coarse2 | out | coarse comparator outputs, at vdda levels |

A change of the speed pin switches the tails and the load resistors, and the tail gate lines then settle. Codes are valid 1 us after a change. Codes are not valid at once after power-up either, while the tail gate lines charge; allow 1 us after the supply, ibias and the references are up, as after a change of the speed pin. The speed testbench (`make speed`) runs the whole converter with the encoder at ss_cold, with the input held at the centre of code 30, for 24 cycles at 200 MS/s with a 5 ns clock, 40 cycles at 50 MS/s with a 20 ns clock and 240 cycles back at 200 MS/s with a 5 ns clock. A slow tail only scales the phases, so besides the codes it holds nb_fold_x and the phase amplitude (the rms of the 16 phases at each strobe, times the square root of 2) to within 1% of their values before the first change, by 1 us after the change to 200 MS/s. Section 2.3 gives the figures.

## 6 Repository

The repository is organised as follows.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice testbenches |
| rtl/, tb/ | encoder, its d_cosim wrapper and its self-checking testbench |
| model/ | real-number model of the converter (SystemVerilog, run in Verilator) |
| flow/ | the encoder's settings, constraints and script for the stock OpenROAD flow |
| mk/ | make rules of the model, the flow, the block benches and the datasheet |
| tahfold/ | measurement and design scripts (Python) |
| tests/ | pytest tests, their self-made cases under tests/cases/, planted faults under tests/faults/ |
| layout/ | one gdstk script a drawn block, and units.py, which reads the kit's generated units and writes a cell |
| gmid/ | gm/ID tables, generated by `make gmid` |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| config/ | configurations kept out of sign-off (ss_hot, crossed corners, the .ac check of the supply tone) |
| doc/ | datasheet, design review table, design notes, and under doc/record/ the figures that the datasheet is built from |

## 7 Sign-off

`signoff run signoff/tahfoldadc.toml` runs every bench at its corners, holds each figure to the specification and plants the faults under tests/faults/. Every converter testbench simulates every block from its Magic extraction. Each drawn block's configuration (signoff/folding_core.toml, signoff/track_hold.toml, signoff/clock_driver.toml and signoff/latch.toml) checks DRC, LVS and extraction and holds its own row. Only a last line of SIGNOFF PASS is signed off.

The fresh-clone CI run of commit a3c816c (`CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` with a read-only copy of the shared documents beside the clone, on a machine of 8 cores and 23 GB) exited 0. The converter and folding_core ended SIGNOFF PASS, track_hold SIGNOFF PASS, and clock_driver and latch SIGNOFF OPEN on their listed rows. Every row of the converter was met at every corner, and the three planted faults were caught: encoder_seam_not_inverted by encoder_bubbles (603 against 0), swapped_interpolator_taps by crossing_sigma_nominal (0.378 LSB against 0.35) and folder_pair_wrong_tap by sndr_200_typical (28.47 dB against 32 dB). pytest passed 223 tests. The run took 80.8 min of wall time and 486 core-minutes (28771 s user and 403 s system), against the aims of 45 min and 170 core-minutes, and stands in signoff/pending as ci_time.

The planted faults are listed in the following table. Each is a patch under tests/faults/ that sign-off applies to a copy of the project, and each must make its row fail.

| Fault | Slip | Row or check that must fail | Configuration |
|---|---|---|---|
| swapped_interpolator_taps | the taps of phases 5 and 6 swapped in both interpolator strings | crossing_sigma_nominal, one run at tt with no mismatch | tahfoldadc |
| folder_pair_wrong_tap | the taps of the third input pairs of folders 1 and 2 swapped (36 and 40) | sndr_200_typical, one model run at tt with no mismatch | tahfoldadc |
| encoder_seam_not_inverted | the bubble vote takes the neighbours across the fine[15]/fine[0] seam without inverting them | encoder_bubbles | tahfoldadc |
| short_interpolator_string | the P string of the interpolator drawn one resistor short | LVS | folding_core |
