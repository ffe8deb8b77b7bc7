# tahfoldadc datasheet

tahfoldadc is a 6-bit folding-and-interpolating analog-to-digital converter for the SKY130 process, sold as analog IP. It converts one single-ended input at 200 MS/s, or at 50 MS/s in a low-power mode selected by the speed pin, and is intended for the acquisition chip of a digital oscilloscope or waveform recorder.

## 1 Description

The input range runs from VREFL = 0.95 V to VREFH = 1.59 V, so 1 LSB is 10 mV. The analog supply is 1.71 to 1.89 V and the temperature range is -20 to 85 C. A transmission-gate track_hold samples the input. Four folders of folding factor 4 and a resistive interpolator by 4 turn the held input into 16 differential phases, whose zero crossings lie on the 63 code transitions. Sixteen fine comparators read the phases, three coarse comparators on ladder taps 16, 32 and 48 tell the folds apart, and the encoder turns both into binary with bit synchronisation. Each comparator is a resistive-load preamplifier followed by a StrongARM latch and a set-reset latch. In the 50 MS/s mode the folder and preamplifier tails are divided by 4 and their loads multiplied by 4, so the folded swing holds.

## 2 Interface

### 2.1 Block diagram

```
    vin ── track_hold ──┬────────────────────────────────────────────┐
                        │                                            │
    vrefh ─┐            ▼                                            ▼
           ladder ── taps 0,4,..,64 ──► folding_core ── 16 phases ──► 16 fine comparators ──┐
    vrefl ─┘   └──── taps 16,32,48 ─────────────────────────────────► 3 coarse comparators ─┤
                                                                                           ▼
    clk ── clock_driver ── clk_th, clk_thb, clk_latch                    encoder (rtl) ── d[5:0]
    ibias, speed ── bias ── tail gate lines, speed_b
```

### 2.2 Ports

Table 1 lists the ports of the top-level subcircuit tahfoldadc and of the encoder.

| Port | Direction | Function |
|---|---|---|
| vdda, vssa | supply | Analog supply, 1.71 to 1.89 V |
| vin | in | Input, 0.95 to 1.59 V |
| vrefh, vrefl | in | Ladder ends, 1.59 V and 0.95 V, about 0.4 mA through 1.6 kOhm |
| ibias | in | Bias current, 10 uA into the pin |
| clk | in | Sampling clock, 50% duty |
| speed | in | 1 for 200 MS/s, 0 for 50 MS/s |
| fine0 to fine15 | out | Fine comparator outputs at vdda levels |
| coarse0 to coarse2 | out | Coarse comparator outputs at vdda levels |
| rst_n | in | Encoder reset, synchronous, active low (digital supply) |
| d[5:0] | out | Output code (digital supply) |

### 2.3 Timing

Table 2 gives the clock timing in each mode.

| Event | 200 MS/s | 50 MS/s |
|---|---|---|
| Sampling instant | falling clk edge | falling clk edge |
| Hold time before the strobe | 2.5 ns | 10 ns |
| Comparator strobe | rising clk edge | rising clk edge |
| Track_hold turns on | 0.4 ns after the strobe | 0.4 ns after the strobe |
| Encoder registers | falling clk edges | falling clk edges |
| Latency | 2 cycles | 2 cycles |

Codes are not valid at once after power-up, while the tail gate lines charge; allow 1 us after the supply, ibias and the references are up, as after a change of the speed pin.

## 3 Results

Every figure below comes from one sign-off run, R1 in section 8, at the corners of the sign-off configuration: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, passives high) and ff_hot (ff, 1.89 V, 85 C, passives low). A range is given where fixed-seed mismatch samples give several values. The source is "transistors" for the whole converter, with every block simulated from its extracted layout. "Extracted" means that every block of the testbench ran from its extracted layout.

Table 3 gives each row of the specification.

| Figure | Mode | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| Missing codes, 200 MS/s ramp | 200 MS/s | at most 0 | 0 | 0 | 0 | extracted | met |
| Missing codes, 50 MS/s ramp | 50 MS/s | at most 0 | 0 | 0 | 0 | extracted | met |
| Code reversals, 200 MS/s ramp | 200 MS/s | at most 0 | 0 | 0 | 0 | extracted | met |
| Code reversals, 50 MS/s ramp | 50 MS/s | at most 0 | 0 | 0 | 0 | extracted | met |
| Largest \|DNL\|, 200 MS/s ramp, 0.25 LSB resolution | 200 MS/s | at most 0.5 LSB | 0.25 |  |  | extracted | met |
| Analog supply power at 200 MS/s | 200 MS/s | at most 18 mW | 14.86 |  |  | extracted | met |
| Analog supply power at 50 MS/s | 50 MS/s | at most 5 mW | 3.926 |  |  | extracted | met |
| SINAD of a 128-sample sine at 200 MS/s, fin = 5/128 fs | 200 MS/s | at least 32 dB | 36.72 |  |  | extracted | met |
| Largest code error against the ideal code, 200 MS/s ramp | 200 MS/s | at most 1 LSB | 1 | 1 | 1 | extracted | met |
| Sigma of the fine zero-crossing positions, before trim | worst of both | at most 0.35 LSB | 0.1089 to 0.2531 | 0.0962 to 0.2423 | 0.1834 to 0.3367 | extracted | met |
| Largest fine zero-crossing shift, 50 mVpp 10 MHz on the core supply | worst of both | at most 0.3 LSB | 0.0079 to 0.0085 | 0.0084 to 0.0089 | 0.0077 to 0.0084 | extracted | met |
| SNDR at fin = 127/4096 fs, 200 MS/s (model) | 200 MS/s | at least 32 dB | 34.98 to 35.78 | 34.69 to 35.58 | 33.67 to 34.89 | model | met |
| SNDR at fin = 127/4096 fs, 50 MS/s (model) | 50 MS/s | at least 32 dB | 34.73 to 36.49 | 35.24 to 36.95 | 34.07 to 35.3 | model | met |
| SNDR at fin = 1999/4096 fs, 200 MS/s (model) | 200 MS/s | at least 30 dB | 30.14 to 30.83 | 27.9 to 28.52 | 31.36 to 32.51 | model | stretch, missed (stretch) |
| RMS difference of model and transistor transition positions, typical ramp | 200 MS/s | at most 0.25 LSB | 0.167 |  |  | model | met |
| Encoder bench mismatches against the reference |  | at most 0 | 0 |  |  | RTL | met |
| Unknown encoder outputs after reset |  | at most 0 | 0 |  |  | RTL | met |
| Worst setup or hold slack, slow and fast corners, 5% derate |  | at least 0 ns | 0.0647 |  |  | routed netlist | met |
| Routing violations after the stock flow |  | at most 0 | 0 |  |  | routed netlist | met |
| Single fine bubbles off the exact code away from the transition, or by more than one next to it |  | at most 0 | 0 |  |  | RTL | met |
| Sigma of the fine zero-crossing positions, no mismatch, extracted core | worst of both | at most 0.35 LSB | 0.0838 |  |  | extracted | met |
| SNDR at fin = 127/4096 fs, 200 MS/s, no mismatch (model) | 200 MS/s | at least 32 dB | 36.45 |  |  | model | met |
| SINAD difference of model and transistors, 63/128 fs sine at 200 MS/s | 200 MS/s | at most 1.5 dB | 0.31 |  |  | model and transistors | met |
| SINAD of a 128-sample sine at 63/128 fs, 200 MS/s (transistors) | 200 MS/s | at least 30 dB | 30.66 |  |  | transistors | met |

DNL and power are binding at tt only. SNDR is taken from the real-number model, which reads its parameters from block simulations at the same corner.

### 3.1 Static linearity

The ramps apply 256 samples in steps of 0.25 LSB from 0.125 LSB above VREFL, so each code is hit four times and DNL is resolved to 0.25 LSB. INL is the error of each code transition against the line through the voltages measured at the vrefl and vrefh pins, so the drop in the reference sources is not counted. Table 4 gives the figures of the typical ramps of run R1.

| Figure at tt | Value |
|---|---|
| Largest DNL, 200 MS/s | 0.25 LSB |
| Largest INL, 200 MS/s | 0.49 LSB |
| Codes seen, 200 MS/s / 50 MS/s | 64 / 64 |

![DNL and INL of the 200 MS/s ramp at tt](datasheet_linearity.png)

![Code histogram of both ramps at tt](datasheet_histogram.png)

### 3.2 Crossing errors with mismatch

The fine zero crossings of the 16 phases were measured on the extracted folding core with fixed-seed mismatch samples at tt, against the same pin line. The plot shows each sample and their mean, which is the systematic part of the error.

![Fine crossing errors with mismatch](datasheet_crossings.png)

### 3.3 Model spectra

The spectra below come from the real-number model at fin = 127/4096 fs over 4096 samples, in run R1, from each corner's nominal run or else its first mismatch sample.

![Model spectrum at 200 MS/s, ff_hot](datasheet_spectrum_ff_hot_200.png)

![Model spectrum at 50 MS/s, ff_hot](datasheet_spectrum_ff_hot_50.png)

![Model spectrum at 200 MS/s, ss_cold](datasheet_spectrum_ss_cold_200.png)

![Model spectrum at 50 MS/s, ss_cold](datasheet_spectrum_ss_cold_50.png)

![Model spectrum at 200 MS/s, tt](datasheet_spectrum_tt_200.png)

![Model spectrum at 50 MS/s, tt](datasheet_spectrum_tt_50.png)

## 4 Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so these figures are estimates from a small-signal .noise analysis at one operating point. The track_hold figure is the noise on the hold node with the switch on and the input pin driven from a zero-impedance source, integrated from 10 kHz to 100 GHz, which the falling clk edge samples. It is kT/C of the whole hold node, whose capacitance in track mode is 4.29 pF at tt, 4.52 pF at ss_cold, 4.08 pF at ff_hot, taken from the node's admittance at 10 MHz. That is more than twice the 1.6 pF MIM capacitor, because the switch channel, the dummies, their junctions and the folder and coarse preamp gates add to it. The folder figure is the output noise of folder 1 (phase 4) at its crossing on tap 36, integrated over the same band and divided by its low-frequency gain from vin. Table 5 gives the estimates of run R2 in uV rms referred to vin, with LSB in parentheses.

| Estimate | tt | ss_cold | ff_hot |
|---|---|---|---|
| Track_hold, sampled noise | 30.5 (0.0031) | 27.1 (0.0027) | 34.5 (0.0035) |
| kT/C of the hold node | 31.1 (0.0031) | 27.8 (0.0028) | 34.8 (0.0035) |
| One folder, 200 MS/s | 289.6 (0.0290) | 211.9 (0.0212) | 442.4 (0.0442) |
| One folder, 50 MS/s | 249.6 (0.0250) | 182.8 (0.0183) | 380.2 (0.0380) |

## 5 Speed change

A change of the speed pin switches the tail currents and the load resistors, and the tail gate lines then settle. The design allows 1 us after a change before codes are valid. The testbench runs the whole converter with the encoder at ss_cold, with the input held at the centre of code 30, a 5 ns clock at 200 MS/s and a 20 ns clock at 50 MS/s, changes the pin from high to low and back, and counts the cycles from each change to the first code after which every code stays within one code of the ideal code until the next change. Table 6 gives the recovery of run R3.

| Change | Cycles | Time (us) |
|---|---|---|
| 200 to 50 MS/s mode | 0 | 0.00 |
| 50 to 200 MS/s mode | 0 | 0.00 |

A slow tail only scales the phases, so the codes alone can hide it. After the change to 200 MS/s the tail gate line nb_fold_x and the phase amplitude (the rms of the 16 phases at each strobe, times the square root of 2) are therefore held to within 1% of their values before the first change, which the converter reached from its 200 MS/s operating point, by 1 us. In run R3 nb_fold_x settled in 324 ns and the phase amplitude in 434 ns.

## 6 Layout

Every analog block is drawn by its own gdstk script from the kit's unit devices, with the matching that it needs, and passes DRC, LVS and extraction in a sign-off configuration of its own (the folding core's also holds the ladder, the bias block and the preamp). Every converter testbench above simulates the extracted blocks. The top level is not drawn, so the nets between blocks carry estimated wire loads.

Table 7 gives each drawn block's area and extracted wiring from run R4. The converter's area is an estimate, the sum of its blocks with 19 comparators, because the top level with its wiring is not drawn.

| Block | Copies | Area (um^2) | Wiring (fF) |
|---|---|---|---|
| folding_core | 1 | 117793 | 4012 |
| ladder | 1 | 48569 | 1830 |
| bias | 1 | 25250 | 715 |
| preamp | 19 | 3770 | 205 |
| track_hold | 1 | 4716 | 514 |
| clock_driver | 1 | 3064 | 494 |
| latch | 19 | 2452 | 237 |
| converter, estimate |  | 317599 |  |

Table 8 gives each block's main figure at tt on its schematic and extracted, from run R5 (`make blocks`). The schematic column has every block of its testbench on its schematic with junction areas. A drawn block's schematic carries no wire estimates of its own, because its extraction replaces them, so the two columns show what the drawing adds.

| Figure at tt | Schematic | Extracted |
|---|---|---|
| Folding core, ladder and bias: sigma of the fine crossings, no mismatch (LSB) | 0.1075 | 0.1074 |
| Preamp: gain at 200 MS/s | 7.122 | 6.781 |
| Latch: decision with 1 mV (ps) | 259.6 | 464.1 |
| Track_hold: settling error at 200 MS/s (LSB) | 0.00483 | 0.01493 |
| Track_hold: input feedthrough in the hold (%) | -0.0001333 | 1.879 |
| Clock_driver: strobe to retrack (ps) | 302.8 | 393.7 |

![Layout of the folding core](folding_core_layout.png)

## 7 Open items

tahfoldadc is not released while any item below stands. Table 9 lists every row that is not met and every part that is not built yet.

| Item | Reason |
|---|---|
| clock_driver:spec:retrack_delay | drawn clock_driver reads 393.7 / 471.4 / 349.1 ps from strobe to retrack at tt / ss_cold / ff_hot against the 400 ps ceiling, after its delay line was widened to 2.2 and 4.4 um to take the extracted load (540.0 / 669.4 / 463.5 ps drawn at 1 and 2 um); ss_cold missed on the schematic of the former sizes too (484.2 ps), and latch_decision keeps a retrack margin of 125.2 / 147.8 ps at tt / ss_cold and 154.6 ps at ss_hot; four attempts in design note "Clock driver layout: retrack delay after extraction" |
| latch:spec:decision_1mv | the latch alone with 1 mV on its inputs decides in 464.1 ps at tt, 744.6 ps at ss_cold and 353.0 ps at ff_hot against 300 ps (552.0, 1156.8 and 360.4 ps in the former drawing); the former latch schematic with its wire estimates gives 272.7, 422.3 and 257.6 ps on the same bench and also misses at ss_cold; the redrawn latch carries 20.6 fF on on and op and 21 fF on xp and xn (29 and 22 fF before), and its PMOS cross pair was widened from 2 to 6 um; eight recorded drawings and five recorded size changes (tail 24 um, both cross pairs doubled, PMOS pair 6 and 10 um, PMOS 6 um with NMOS 12 um) in design note "Comparator layout: preamp and latch" |
| nyquist_ss_cold | sine_nyquist at ss_cold reads 29.11 dB on the drawn and extracted converter against the aim of 30 dB (tt 31.40, ff_hot 32.39 dB; make nyquist); three recorded attempts: the ladder at a quarter of its resistance, the sampling switch and its clock chain doubled, and six tail sub-units a folder, which lowered the SINAD at tt to 29.67 dB and raised power to 16.03 mW (design notes "Folding core: phase residue at the strobe near Nyquist" and "Sampler error near Nyquist"); the trade that holds it is the folders' level-dependent gate load behind the switch and the phase residue, where a wider switch or a larger hold capacitor raises the pedestal and the droop, and more folder current raises power and the crossing spread |
| nyquist_ss_hot | sine_nyquist at ss_hot (config/ss_hot.toml) reads 26.85 dB at 200 MS/s and 31.24 dB at 50 MS/s on the drawn and extracted converter against the aim of 30 dB (27.57 dB at 200 MS/s before the last blocks were drawn), after the same three attempts and with the same trade as nyquist_ss_cold |
| sampler_budget | sampler error after one fixed delay on the drawn converter: 0.488 LSB rms at tt and 0.694 at ss_cold on the sampler testbench, and 0.526 and 0.737 in the whole converter (probe_200), against 0.3 and 0.4 (0.445 and 0.623 on the testbench before the track_hold and clock_driver were drawn); six attempts on switch, clock chain, hold capacitor and PMOS length in design note "Sampler error near Nyquist"; most of it is the folders' dynamic gate load on the hold node, and the drawn switch adds a feedthrough of 1.8 to 2.0% in the hold (design note "Track-and-hold layout: input feedthrough in the hold") |
| phase_residue_budget | phase residue at the strobe at the fine preamp outputs, probe_200 at tt on the drawn converter: 0.156, 0.214, 0.233 and 0.212 of a step at interpolation positions 0 to 3 (0.113 to 0.171 at the phases), against 0.10; attempts in design note "Folding core: phase residue at the strobe near Nyquist" |
| latch_decision | with the drawn preamp and the redrawn latch the decision at 1 mV takes 372.2 ps at tt and 548.7 ps at ss_cold against 300 ps (395.3 and 575.7 ps with the former drawing, which also gave 564.7 ps at ss_hot), 278.7 ps at ff_hot with a retrack margin of 25.9 ps; the runs at ss_cold and ss_hot on the redrawn latch are void, because the 1 mV strobe after the -200 mV one gives no decision, and q settles 22 and 124 ps after the track_hold retracks at tt and ss_cold (40 and 135 ps before); with the drawn preamp and the former latch schematic it took 204.2 ps at tt and 282.8 ps at ss_cold; the redrawn latch carries 20.6 fF of extracted wiring on on and op against 3 fF estimated, and its 19 copies give a strobe edge of 247 ps at tt against 155 ps with the schematic; at ss_cold the 1 mV strobe that follows the -200 mV one gives no decision (design notes "Comparator layout: preamp and latch" and "Latch decision at 1 mV fails at ff_hot") |
| ci_time | the fresh-clone CI run of commit a3c816c took 80.8 min of wall time on 8 cores and 486 core-minutes (28771 s user and 403 s system), against 45 min and 170 core-minutes, so it would not land within 120 min on 2 cores; crossing_sigma runs 20 extracted samples at three corners in both configurations, and the six converter ramps on the extracted blocks ended 32 to 41 min after their testbenches were written, with 8 jobs on 8 cores; a converter testbench holds about 1.6 GB; design note "CI out of memory with every block extracted"; no attempt on the simulation time made yet |
| encoder_cold_1v60 | the routed encoder meets setup at ss, -40 C, 1.76 V (0.242 ns), the kit's nearest Liberty to -20 C and 1.71 V, but misses by 0.177 ns on the input path at ss, -40 C, 1.60 V, the nearest below 1.71 V (0.126 ns on the reset path when the flow repairs at 1.60 V); three recorded attempts in design note "Encoder flow at the cold slow corner" |
| crossed_hold_droop | hold droop of the drawn track_hold at ff, 85 C, 1.71 V over a 9 ns hold at 50 MS/s (signoff sim config/crossed.toml track_hold --corner ff_hot_lv --samples 0): -0.256 LSB holding high with the input low, -0.770 LSB holding 5 LSB over the range and 1.342 LSB holding 5 LSB under it, against under 0.02 LSB at the locked corners; the off low-Vt PMOS leaks with 0.07 to 0.12 V of reverse gate drive; a 0.5 um PMOS cut the droop of the former schematic to 0.019 LSB but raised the pedestal to 3.47 LSB and the sampler error at ss_cold to 1.22 LSB, and regular-Vt or high-Vt devices do not conduct near 1.0 V at ss_cold (design note "Hold droop of the track_hold at ff, 85 C, 1.71 V"); the testbench now reads the droop from 0.2 ns after the far input arrives, apart from the switch's feedthrough (design note "Track-and-hold layout: input feedthrough in the hold") |
| sndr_200_nyquist_stretch | the model's SNDR at 1999/4096 fs reads 29.05 to 29.72 dB at ss_cold against the stretch limit of 30 dB (31.04 to 32.15 at tt, 32.11 to 33.21 at ff_hot) in the fresh-clone CI run of commit 7ba39eb, now that the model sees the sampler and the phase residue; it follows the transistors' 29.00 dB near Nyquist at ss_cold (nyquist_ss_cold) |

## 8 Runs

Table 10 names the runs behind the figures. The datasheet is written by `make datasheet` from the record under doc/record, which `make record` refreshes from a complete sign-off run.

| Run | Source |
|---|---|
| R1 | sign-off run /work/ci2/main/build/signoff/tahfoldadc/spec (signoff 1.6c, verdict PASS, logs of 2026-12-22 21:46 UTC, inputs 420f901c5c7f) |
| R2 | signoff sim run build/noise/spec/noise (logs of 2026-12-22 00:59 UTC) |
| R3 | signoff sim run build/speed/spec/speed_change/ss_cold (logs of 2026-12-22 03:07 UTC) |
| R4 | sign-off reports /work/ci2/main/build/signoff/folding_core/report.json, /work/ci2/main/build/signoff/track_hold/report.json, /work/ci2/main/build/signoff/clock_driver/report.json, /work/ci2/main/build/signoff/latch/report.json |
| R5 | signoff sim run build/blocks (logs of 2026-12-22 01:29 UTC) |
