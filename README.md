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

Each comparator is a resistive-load preamplifier followed by a StrongARM latch and a set-reset latch. The track_hold samples on the falling clk edge, the comparators strobe on the rising edge, and the track_hold turns on again 0.4 ns after the strobe. The encoder registers the comparator outputs and its code on falling edges, so the latency is 2 clock cycles.

## 2 Results

The figures below come from `signoff sim` and `signoff run` on the committed netlists at 2026-12-21, one thread a run. Each names the command that made it. "Extracted" means that the folding core was drawn by `make layout` and simulated from its Magic extraction, with the other blocks on their schematics with junction areas and estimated wire loads. The ramps and sines of Table 1 ran with the extracted core and the ladder, bias and preamp still on their schematics. Those three blocks were drawn after these runs began, and the 16-cycle runs short_200 and short_50 at ss_cold and ff_hot with all four blocks extracted kept every code within one code of the ideal code. "Schematic" means that every block ran from its schematic. No figure comes from the model yet, because it is not built.

Table 1 gives the converter and core rows by corner. The ramps at ss_hot run outside sign-off, and that corner is printed for information.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | Status | Command |
|---|---|---|---|---|---|---|---|
| Missing codes, 200 MS/s ramp | 0 | 0 | 0 | 0 | 0 | met | `make corners MODE=200` |
| Code reversals, 200 MS/s ramp | 0 | 0 | 0 | 0 | 0 | met | same |
| Largest code error, 200 MS/s ramp | 1 LSB | 1 | 1 | 1 | 1 | met | same |
| Largest DNL, 200 MS/s ramp | 0.5 LSB at tt | 0.25 | 0.25 | 0.25 | 0.5 | met | same |
| Analog supply power, 200 MS/s | 18 mW at tt | 12.99 | 11.72 | 14.39 | 12.16 | met | same |
| Missing codes, 50 MS/s ramp | 0 | 0 | 0 | 0 | 0 | met | `make corners MODE=50` |
| Code reversals, 50 MS/s ramp | 0 | 0 | 0 | 0 | 0 | met | same |
| Largest DNL, 50 MS/s ramp (information) | | 0.5 | 0.25 | 0.5 | 0.5 | | same |
| Analog supply power, 50 MS/s | 5 mW at tt | 3.46 | 3.15 | 3.83 | 3.25 | met | same |
| SINAD, 128-sample sine, 200 MS/s | 32 dB at tt | 37.17 | 37.04 | | 35.09 | met | `signoff sim signoff/tahfoldadc.toml sine_200 --corner tt`, and `signoff sim config/ss_hot.toml sine_200 --corner ss_cold,ss_hot` |
| Sigma of fine crossings, 20 samples, extracted | 0.35 LSB | 0.127 to 0.311 | | | | met | `signoff run signoff/folding_core.toml` |
| Crossing shift, 50 mVpp 10 MHz on vdda, 20 samples, extracted | 0.3 LSB | 0.040 to 0.041 | 0.041 to 0.043 | 0.038 to 0.042 | | met | `signoff run signoff/tahfoldadc.toml` |
| SNDR, model, both modes | 32 dB | | | | | open, model not built | |
| Model and transistor transitions | 0.25 LSB RMS | | | | | open, model not built | |
| Encoder testbench failures and unknown outputs | 0 | 0 and 0 | | | | met | `signoff sim signoff/tahfoldadc.toml encoder_bench` |
| Encoder slack and routing | 0 | | | | | open, flow not built | |

Power and DNL are binding at tt only, and the other corners are printed for information. The ss_hot ramps come from `signoff sim config/ss_hot.toml ramp_200 ramp_50 --corner ss_hot`, the second half of make corners, run on its own. The sign-off run of `make test` in a fresh clone, with all four drawn blocks extracted, gave the same ramp rows at tt, ss_cold and ff_hot, with power within 0.01 mW of the table, DNL of 0.5 LSB at ff_hot (200 MS/s) and 0.25 LSB at tt (50 MS/s), and 36.72 dB for the sine at tt.

Table 2 compares the core's figures on the schematic and extracted. The schematic figures come from runs made before the core was drawn, with its wire estimates, or with `--schematic`, as the command says.

| Figure at tt | Schematic | Extracted | Commands |
|---|---|---|---|
| zc_sigma_lsb, worst of 20 samples | 0.268 (200 MS/s), 0.221 (50 MS/s) | 0.311 | `signoff sim signoff/tahfoldadc.toml crossings --corner tt --samples 20` before the core was drawn, `signoff run signoff/folding_core.toml` after |
| zc_sigma_lsb, no mismatch | 0.104 | 0.106 | `signoff sim signoff/folding_core.toml crossings --corner tt --samples 0`, with and without `--schematic` |
| sinad_db of sine_200 | 36.82 | 37.17 | `signoff sim signoff/tahfoldadc.toml sine_200 --corner tt`, before and after the core was drawn |
| Wiring capacitance of folding_core | 40 fF a folder output and 15 fF a phase, estimated | 4.30 pF in all, 161 to 191 fF a folder output | `signoff run signoff/folding_core.toml` (pex) |

Table 3 gives the block figures that no row holds, with no mismatch unless stated. Offsets are referred to vin through the smallest phase slope at the same corner.

| Figure | tt | ss_cold | ff_hot | ss_hot | Command |
|---|---|---|---|---|---|
| End-fold error, 200 / 50 MS/s (LSB, budget 0.45) | 0.22 / 0.44 | 0.28 / 0.52 | 0.75 / 0.44 | 0.79 / 0.46 | `signoff sim signoff/tahfoldadc.toml crossings --samples 0 --schematic` at each corner |
| Smallest phase slope, 200 / 50 MS/s | 1.41 / 1.25 | 1.85 / 1.60 | 0.96 / 0.85 | 1.20 / 1.09 | same |
| Comparator offset sigma, 20 samples, 200 / 50 MS/s (mV) | 1.72 / 1.70 | 1.64 / 1.56 | 1.97 / 1.94 | 1.71 / 1.67 | `signoff sim signoff/tahfoldadc.toml comparator_offset --samples 20` at each corner |
| Same, referred to vin (LSB, budget 0.15) | 0.122 / 0.136 | 0.089 / 0.098 | 0.205 / 0.228 | 0.143 / 0.153 | same, through the slopes above |
| Latch decision with 1 mV (ps, budget 300) | 198.7 | 285.7 | 147.9 | 284.4 | `signoff sim signoff/tahfoldadc.toml latch_decision` at each corner |
| Track-and-hold settling error, 200 MS/s (LSB) | 0.007 | 0.160 | 0.001 | 0.114 | `signoff sim signoff/tahfoldadc.toml track_hold` at each corner |

The end-fold error stays above its 0.45 LSB budget at ss_cold (50 MS/s), ff_hot and ss_hot (200 MS/s), and the comparator offset above its 0.15 LSB budget at ff_hot and at ss_hot (50 MS/s). Neither is a row of the specification. Both feed the model's spectrum, which is not built yet, and the ramps above hold every row at every corner with them.

At the crossed corners of `make crossed` (ss at -20 C and 1.89 V, ff at 85 C and 1.71 V, and each process with the passives at the opposite extreme) every 16-cycle converter run keeps every code within one code of the ideal code. The track_hold's hold droop at ff, 85 C and 1.71 V (0.290 LSB at 50 MS/s) is open and listed in signoff/pending.

### 2.1 Layout

`make layout` draws the folding core, and for the core's own sign-off also the ladder, the bias block and the preamp, with gdstk from the kit's unit devices. `signoff run signoff/folding_core.toml` finds zero DRC errors and an LVS match on all four cells. The folding core measures 253.5 x 516.7 um.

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
    make test       # builds everything, runs pytest, then signoff run, whole

`make typical` prints the histogram and DNL of each ramp and copies a plot of them to build/plots/. `make test` ends with the verdicts of `signoff run` on signoff/tahfoldadc.toml and signoff/folding_core.toml. While open items remain in signoff/pending that verdict is SIGNOFF OPEN, which is not a sign-off.

## 4 Make targets

The targets are listed in the following table.

| Target | Action |
|---|---|
| typical | ramp_200 and ramp_50 at tt, histogram and DNL printed and plotted |
| corners MODE=200 or 50 | the ramp of that mode at tt, ss_cold and ff_hot, and at ss_hot from config/ss_hot.toml |
| crossed | the shortest testbench of each block at the four crossed corners of config/crossed.toml |
| offset | comparator offset with 20 fixed-seed mismatch samples at tt |
| mc | crossings with 20 fixed-seed mismatch samples at tt |
| psr | supply_ripple at tt, ss_cold and ff_hot, 20 samples each |
| layout | draws folding_core, ladder, bias and preamp into build/gds/ and the layout pictures under doc/ |
| pex | crossings with 20 samples at tt on the extracted cells of signoff/folding_core.toml |
| gmid | sweeps nfet_01v8 and pfet_01v8 into the gm/ID tables under gmid/ |
| model | builds the real-number model with Verilator into build/model/ |
| sndr MODE=200 or 50 | the model bench at tt with no mismatch, its SNDR figures printed and the spectrum plotted in build/sndr/ |
| flow | the encoder's stock OpenROAD flow and its slow and fast timing, in build/flow/ |
| noise | the .noise estimates of the track_hold and one folder at tt, ss_cold and ff_hot |
| speed | the speed-change testbench at ss_cold |
| record | copies the figures of the last `signoff run` into doc/record/ |
| datasheet | builds doc/datasheet.md and its plots from a sign-off run, or from doc/record/ when there is none |
| test | encoder and model build, layout, pytest, `signoff run` on both configurations under signoff/ |

The make variable JOBS (default 2) sets the cores of crossed and offset, and of the first part of corners.

## 5 Ports

The top-level subcircuit tahfoldadc (cells/tahfoldadc.spice) has the ports below. The encoder (rtl/encoder.sv) adds rst_n and d[5:0] on the digital supply.

| Port | Direction | Function |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.71 to 1.89 V |
| vin | in | input, 0.95 to 1.59 V |
| vrefh, vrefl | in | ladder ends, 1.59 V and 0.95 V |
| ibias | in | bias current, 10 uA into the pin |
| clk | in | sampling clock, 50% duty |
| speed | in | 1 for 200 MS/s, 0 for 50 MS/s |
| fine0 to fine15 | out | fine comparator outputs, at vdda levels |
| coarse0 to coarse2 | out | coarse comparator outputs, at vdda levels |

A change of the speed pin switches the tails and the load resistors, and the tail gate lines then settle. The speed testbench (`make speed`) runs the whole converter at ss_cold with a 50 MS/s clock, which is valid in both modes, on a slow ramp of 0.5 LSB a cycle, and changes the pin from high to low and back. Every code stayed within one code of the ideal code in both directions, so the recovery is 0 cycles each way, although the gate line nb_fold_x takes about 0.44 us to settle after the change to 200 MS/s. A change with the 200 MS/s clock running was not simulated.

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
| layout/ | gdstk scripts of the drawn cells |
| gmid/ | gm/ID tables, generated by `make gmid` |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| config/ | configurations kept out of sign-off (ss_hot, crossed corners, the .ac check of the supply tone) |
| doc/ | datasheet, design review table, design notes, and under doc/record/ the figures that the datasheet is built from |

## 7 Sign-off

`signoff run signoff/tahfoldadc.toml` runs every bench at its corners, holds each figure to the specification and plants the faults under tests/faults/. `signoff run signoff/folding_core.toml` checks DRC and LVS of the drawn cells and holds the crossing row on their extracted netlists. Only a last line of SIGNOFF PASS is signed off. signoff/pending lists every row not met yet with its figure, and every part of the specification not built yet. The converter benches run the drawn folding core, ladder, bias and preamp from their extractions and the other blocks from schematics with junction areas and estimated wire loads.

The planted faults are listed in the following table. Each is a patch under tests/faults/ that sign-off applies to a copy of the project, and each must make its row fail.

| Fault | Slip | Row or check that must fail | Configuration |
|---|---|---|---|
| swapped_interpolator_taps | the taps of phases 5 and 6 swapped in both interpolator strings | crossing_sigma | tahfoldadc |
| folder_pair_wrong_tap | the taps of folder 1's third input pair and its centring pair swapped (44 and 36) | sndr_200, from the model | tahfoldadc |
| encoder_seam_not_inverted | the bubble vote takes the neighbours across the fine[15]/fine[0] seam without inverting them | encoder_bubbles | tahfoldadc |
| short_interpolator_string | the P string of the interpolator drawn one resistor short | LVS | folding_core |
