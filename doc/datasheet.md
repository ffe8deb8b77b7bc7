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
| vrefh, vrefl | in | Ladder ends, 1.59 V and 0.95 V |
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
| Analog supply power at 200 MS/s | 200 MS/s | at most 18 mW | 13 |  |  | transistors | met |
| Analog supply power at 50 MS/s | 50 MS/s | at most 5 mW | 3.461 |  |  | transistors | met |
| SINAD of a 128-sample sine at 200 MS/s, fin = 5/128 fs | 200 MS/s | at least 32 dB | 36.72 |  |  | transistors | met |
| Largest code error against the ideal code, 200 MS/s ramp | 200 MS/s | at most 1 LSB | 1 | 1 | 1 | transistors | met |
| Sigma of the fine zero-crossing positions, before trim | worst of both | at most 0.35 LSB | 0.1263 to 0.3104 |  |  | extracted | met |
| Largest fine zero-crossing shift, 50 mVpp 10 MHz on the core supply | worst of both | at most 0.3 LSB | 0.0388 to 0.0398 | 0.0413 to 0.0421 | 0.0388 to 0.04 | extracted | met |
| SNDR at fin = 127/4096 fs, 200 MS/s (model) | 200 MS/s | at least 32 dB | 34.71 to 36.32 | 35.73 to 36.92 | 33.41 to 35.61 | model | met |
| SNDR at fin = 127/4096 fs, 50 MS/s (model) | 50 MS/s | at least 32 dB | 35.25 to 36.48 | 35.55 to 36.76 | 33.82 to 34.84 | model | met |
| SNDR at fin = 1999/4096 fs, 200 MS/s (model) | 200 MS/s | at least 30 dB | 33.34 to 34.76 | 32.93 to 34.09 | 32.16 to 34.3 | model | stretch, met on the schematic (stretch) |
| RMS difference of model and transistor transition positions, typical ramp | 200 MS/s | at most 0.25 LSB | 0.141 |  |  | model | met |
| Encoder bench mismatches against the reference |  | at most 0 | 0 |  |  | RTL | met |
| Unknown encoder outputs after reset |  | at most 0 | 0 |  |  | RTL | met |
| Worst setup or hold slack, slow and fast corners, 5% derate |  | at least 0 ns | 0.0873 |  |  | routed netlist | met |
| Routing violations after the stock flow |  | at most 0 | 0 |  |  | routed netlist | met |
| Single fine bubbles that move the code by more than one |  | at most 0 | 0 |  |  | RTL | met |

DNL and power are binding at tt only. SNDR is taken from the real-number model, which reads its parameters from block simulations at the same corner.

### 3.1 Static linearity

The ramps apply 256 samples in steps of 0.25 LSB from 0.125 LSB above VREFL, so each code is hit four times and DNL is resolved to 0.25 LSB. INL is the error of each code transition against the line through the voltages measured at the vrefl and vrefh pins, so the drop in the reference sources is not counted. Table 4 gives the figures of the typical ramps of run R1.

| Figure at tt | Value |
|---|---|
| Largest DNL, 200 MS/s | 0.25 LSB |
| Largest INL, 200 MS/s | 0.42 LSB |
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
| Track_hold, sampled noise | 34.8 (0.0035) | 30.7 (0.0031) | 39.6 (0.0040) |
| One folder, 200 MS/s | 284.0 (0.0284) | 210.8 (0.0211) | 426.7 (0.0427) |
| One folder, 50 MS/s | 241.2 (0.0241) | 178.6 (0.0179) | 362.5 (0.0362) |

## 5 Speed change

A change of the speed pin switches the tail currents and the load resistors, and the tail gate lines then settle. The design allows 1 us after a change before codes are valid. The testbench runs the whole converter with the encoder on a slow ramp with a 50 MS/s clock at ss_cold, changes the pin from high to low and back, and counts the cycles from each change to the first code after which every code stays within one code of the ideal code until the next change. Table 6 gives the recovery of run R3.

| Change | Cycles | Time (us) |
|---|---|---|
| 200 to 50 MS/s mode | 0 | 0.00 |
| 50 to 200 MS/s mode | 0 | 0.00 |

Every code stayed within one code of the ideal code through both changes, while the tail gate lines settled. A change with a 200 MS/s clock has not been simulated.

## 6 Layout

The folding core is drawn with gdstk from the kit's unit devices, with common-centroid input pairs and mirrored interpolator strings. It passes DRC and LVS in its own sign-off configuration, and every converter testbench above simulates its extraction.

![Layout of the folding core](folding_core_layout.png)

## 7 Open items

tahfoldadc is not released while any item below stands. Table 7 lists every row that is not met and every part that is not built yet.

| Item | Reason |
|---|---|
| crossed_hold_droop | track_hold hold droop at ff, 85 C, 1.71 V: settle_err_50_lsb 0.290 LSB against under 0.06 LSB at the locked corners; the off low-Vt PMOS switch leaks at 0.11 V from its source; a longer or regular-Vt PMOS is not tried yet; the 16-cycle converter runs there keep every code within one of ideal |
| ci_time | the fresh-clone .ci/run of commit c3b8f60 took 47.9 min of wall time on 8 cores (305 core-minutes), against the specification's aim of 30 min: the six converter ramps and the agreement ramp hold about 150 of the 305 core-minutes, each 21 to 24 min on one thread, so with these ramps the run needs about 40 min even with every core busy; the cuts tried are in the design notes on CI time and on the simulator tolerances |

## 8 Runs

Table 8 names the runs behind the figures. The datasheet is written by `make datasheet` from the record under doc/record, which `make record` refreshes from a complete sign-off run.

| Run | Source |
|---|---|
| R1 | sign-off run build/signoff/tahfoldadc/spec (signoff 1.6c, verdict PASS, logs of 2026-12-21 14:39 UTC, inputs d9c7223b59a2) |
| R2 | signoff sim run build/noise/spec/noise (logs of 2026-12-21 13:59 UTC) |
| R3 | signoff sim run build/speed/spec/speed_change/ss_cold (logs of 2026-12-21 06:54 UTC) |
