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

## 3 Results

Every figure below comes from one sign-off run, R1 in section 8, at the corners of the sign-off configuration: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, passives high) and ff_hot (ff, 1.89 V, 85 C, passives low). A range is given where fixed-seed mismatch samples give several values. The source is "transistors" for the whole converter, with the folding core, ladder, bias and preamp simulated from their extracted layouts and clock_driver, track_hold and latch from their schematics. "Extracted" means that every block of the testbench ran from its extracted layout.

Table 3 gives each row of the specification.

| Figure | Mode | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| Missing codes, 200 MS/s ramp | 200 MS/s | at most 0 | 0 | 0 | 0 | transistors | met |
| Missing codes, 50 MS/s ramp | 50 MS/s | at most 0 | 0 | 0 | 0 | transistors | met |
| Code reversals, 200 MS/s ramp | 200 MS/s | at most 0 | 0 | 0 | 0 | transistors | met |
| Code reversals, 50 MS/s ramp | 50 MS/s | at most 0 | 0 | 0 | 0 | transistors | met |
| Largest \|DNL\|, 200 MS/s ramp, 0.25 LSB resolution | 200 MS/s | at most 0.5 LSB | 0.25 |  |  | transistors | met |
| Analog supply power at 200 MS/s | 200 MS/s | at most 18 mW | 13.73 |  |  | transistors | met |
| Analog supply power at 50 MS/s | 50 MS/s | at most 5 mW | 3.644 |  |  | transistors | met |
| SINAD of a 128-sample sine at 200 MS/s, fin = 5/128 fs | 200 MS/s | at least 32 dB | 36.59 |  |  | transistors | met |
| Largest code error against the ideal code, 200 MS/s ramp | 200 MS/s | at most 1 LSB | 1 | 1 | 1 | transistors | met |
| Sigma of the fine zero-crossing positions, before trim | worst of both | at most 0.35 LSB | 0.1418 to 0.2588 |  |  | extracted | met |
| Largest fine zero-crossing shift, 50 mVpp 10 MHz on the core supply | worst of both | at most 0.3 LSB | 0.0119 to 0.0129 | 0.0116 to 0.0125 | 0.0131 to 0.0144 | extracted | met |
| SNDR at fin = 127/4096 fs, 200 MS/s (model) | 200 MS/s | at least 32 dB | 35.55 to 36.2 | 35.32 to 36.19 | 34.1 to 34.44 | model | met |
| SNDR at fin = 127/4096 fs, 50 MS/s (model) | 50 MS/s | at least 32 dB | 34.33 to 35.34 | 35.33 to 36.28 | 33.5 to 33.98 | model | met |
| SNDR at fin = 1999/4096 fs, 200 MS/s (model) | 200 MS/s | at least 30 dB | 31.04 to 32.15 | 29.05 to 29.72 | 32.11 to 33.21 | model | stretch, missed on the schematic (stretch) |
| RMS difference of model and transistor transition positions, typical ramp | 200 MS/s | at most 0.25 LSB | 0.186 |  |  | model | met |
| Encoder bench mismatches against the reference |  | at most 0 | 0 |  |  | RTL | met |
| Unknown encoder outputs after reset |  | at most 0 | 0 |  |  | RTL | met |
| Worst setup or hold slack, slow and fast corners, 5% derate |  | at least 0 ns | 0.0873 |  |  | routed netlist | met |
| Routing violations after the stock flow |  | at most 0 | 0 |  |  | routed netlist | met |
| Single fine bubbles that move the code by more than one |  | at most 0 | 0 |  |  | RTL | met |
| Sigma of the fine zero-crossing positions, no mismatch, extracted core | worst of both | at most 0.35 LSB | 0.1074 |  |  | extracted | met |
| SNDR at fin = 127/4096 fs, 200 MS/s, no mismatch (model) | 200 MS/s | at least 32 dB | 36.96 |  |  | model | met |
| SINAD difference of model and transistors, 63/128 fs sine at 200 MS/s | 200 MS/s | at most 1.5 dB | 0.58 |  |  | model and transistors | met |
| SINAD of a 128-sample sine at 63/128 fs, 200 MS/s (transistors) | 200 MS/s | at least 30 dB | 31.34 |  |  | transistors | met |

DNL and power are binding at tt only. SNDR is taken from the real-number model, which reads its parameters from block simulations at the same corner.

### 3.1 Static linearity

The ramps apply 256 samples in steps of 0.25 LSB from 0.125 LSB above VREFL, so each code is hit four times and DNL is resolved to 0.25 LSB. INL is the error of each code transition against the line through the voltages measured at the vrefl and vrefh pins, so the drop in the reference sources is not counted. Table 4 gives the figures of the typical ramps of run R1.

| Figure at tt | Value |
|---|---|
| Largest DNL, 200 MS/s | 0.25 LSB |
| Largest INL, 200 MS/s | 0.50 LSB |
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

ngspice has no periodic noise analysis and its devices are silent in transient, so these figures are estimates from a small-signal .noise analysis at one operating point. The track_hold figure is the noise on the hold node with the switch on and the input pin driven from a zero-impedance source, integrated from 10 kHz to 100 GHz, which the falling clk edge samples. The folder figure is the output noise of folder 1 (phase 4) at its crossing on tap 36, integrated over the same band and divided by its low-frequency gain from vin. Table 5 gives the estimates of run R2 in uV rms referred to vin, with LSB in parentheses.

| Estimate | tt | ss_cold | ff_hot |
|---|---|---|---|
| Track_hold, sampled noise | 32.7 (0.0033) | 29.0 (0.0029) | 37.1 (0.0037) |
| One folder, 200 MS/s | 279.7 (0.0280) | 205.3 (0.0205) | 425.9 (0.0426) |
| One folder, 50 MS/s | 239.2 (0.0239) | 175.7 (0.0176) | 363.1 (0.0363) |

## 5 Speed change

A change of the speed pin switches the tail currents and the load resistors, and the tail gate lines then settle. The design allows 1 us after a change before codes are valid. The testbench runs the whole converter with the encoder at ss_cold, with the input held at the centre of code 30, a 5 ns clock at 200 MS/s and a 20 ns clock at 50 MS/s, changes the pin from high to low and back, and counts the cycles from each change to the first code after which every code stays within one code of the ideal code until the next change. Table 6 gives the recovery of run R3.

| Change | Cycles | Time (us) |
|---|---|---|
| 200 to 50 MS/s mode | 0 | 0.00 |
| 50 to 200 MS/s mode | 0 | 0.00 |

A slow tail only scales the phases, so the codes alone can hide it. After the change to 200 MS/s the tail gate line nb_fold_x and the phase amplitude (the rms of the 16 phases at each strobe, times the square root of 2) are therefore held to within 1% of their values before the first change, which the converter reached from its 200 MS/s operating point, by 1 us. In run R3 nb_fold_x settled in 324 ns and the phase amplitude in 434 ns.

## 6 Layout

The folding core is drawn with gdstk from the kit's unit devices, with common-centroid input pairs and mirrored interpolator strings. It passes DRC and LVS in its own sign-off configuration, and every converter testbench above simulates its extraction.

![Layout of the folding core](folding_core_layout.png)

## 7 Open items

tahfoldadc is not released while any item below stands. Table 7 lists every row that is not met and every part that is not built yet.

| Item | Reason |
|---|---|
| nyquist_ss_cold | sine_nyquist at ss_cold reads 29.00 dB against the aim of 30 dB (tt 31.34, ff_hot 32.34 dB); three recorded attempts: the ladder at a quarter of its resistance, the sampling switch and its clock chain doubled, and six tail sub-units a folder, which lowered the SINAD at tt to 29.67 dB and raised power to 16.03 mW (design notes "Folding core: phase residue at the strobe near Nyquist" and "Sampler error near Nyquist"); the trade that holds it is the folders' level-dependent gate load behind the switch and the phase residue, where a wider switch or a larger hold capacitor raises the pedestal and the droop, and more folder current raises power and the crossing spread |
| nyquist_ss_hot | sine_nyquist at ss_hot (config/ss_hot.toml) reads 27.57 dB against the aim of 30 dB, after the same three attempts and with the same trade as nyquist_ss_cold |
| sampler_budget | sampler error after one fixed delay 0.445 LSB rms at tt and 0.623 at ss_cold on the sampler testbench, and 0.527 and 0.686 in the whole converter (probe_200), against 0.3 and 0.4; six attempts on switch, clock chain, hold capacitor and PMOS length in design note "Sampler error near Nyquist"; most of it is the folders' dynamic gate load on the hold node |
| phase_residue_budget | phase residue at the strobe at the fine preamp outputs, probe_200 at tt: 0.159, 0.212, 0.230 and 0.211 of a step at interpolation positions 0 to 3 (0.126 to 0.183 at the phases), against 0.10; attempts in design note "Folding core: phase residue at the strobe near Nyquist" |
| latch_decision | with the 3 kOhm source, the strobe wire and the latch's wire estimates the decision at 1 mV takes 325.4 ps at ss_cold and 327.3 ps at ss_hot against 300 ps, and at ff_hot a 1 mV input gives no decision (3 mV decides in 134 ps), the former cells and testbench included; the kick of the latch on the preamp outputs is not common mode and the extracted preamp's outputs are not symmetric (design notes "Latch decision with its source, strobe wire and internal wiring" and "Latch decision at 1 mV fails at ff_hot") |
| crossed_hold_droop | track_hold hold droop at ff, 85 C, 1.71 V with the doubled switch: settle_err_50_lsb 0.468, hold high with input low -0.448, hold 5 LSB over the range -1.374 and 5 LSB under 1.543 LSB, against under 0.1 LSB at the locked corners; the off low-Vt PMOS leaks with 0.07 to 0.12 V of reverse gate drive; a 0.5 um PMOS cut it to 0.019 LSB but raised the pedestal to 3.47 LSB and the sampler error at ss_cold to 1.22 LSB, and regular-Vt or high-Vt devices do not conduct near 1.0 V at ss_cold (design note "Hold droop of the track_hold at ff, 85 C, 1.71 V") |
| sndr_200_nyquist_stretch | the model's SNDR at 1999/4096 fs reads 29.05 to 29.72 dB at ss_cold against the stretch limit of 30 dB (31.04 to 32.15 at tt, 32.11 to 33.21 at ff_hot) in the fresh-clone CI run of commit 7ba39eb, now that the model sees the sampler and the phase residue; it follows the transistors' 29.00 dB near Nyquist at ss_cold (nyquist_ss_cold) |

## 8 Runs

Table 8 names the runs behind the figures. The datasheet is written by `make datasheet` from the record under doc/record, which `make record` refreshes from a complete sign-off run.

| Run | Source |
|---|---|
| R1 | sign-off run build/signoff/tahfoldadc/spec (signoff 1.6c, verdict PASS, logs of 2026-12-21 23:06 UTC, inputs 2acd335453eb) |
| R2 | signoff sim run build/noise/spec/noise (logs of 2026-12-21 22:21 UTC) |
| R3 | signoff sim run build/speed/spec/speed_change/ss_cold (logs of 2026-12-21 22:30 UTC) |
