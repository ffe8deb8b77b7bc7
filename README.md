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

The results below come from `signoff sim` runs of the committed schematics on 2026-12-20, one corner a run, with junction areas and estimated wire loads. They are transistor figures. No figure comes from an extracted layout or from the model yet, because neither is built. The run folders are named in the last column. `make test` repeats every run in `signoff run signoff/tahfoldadc.toml`.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| Missing codes, 200 MS/s ramp | 0 | 0 | 0 | 0 | met | ramp_200 at each corner (build/v3/ramp_200_*) |
| Code reversals, 200 MS/s ramp | 0 | 0 | 0 | 0 | met | same |
| Largest code error, 200 MS/s ramp | 1 LSB | 1 | 1 | 1 | met | same |
| Largest DNL, 200 MS/s ramp | 0.5 LSB at tt | 0.25 | 0.25 | 0.5 | met | same |
| Analog supply power, 200 MS/s | 18 mW at tt | 12.35 | 11.15 | 13.66 | met | same |
| Missing codes, 50 MS/s ramp | 0 | 0 | 0 | 0 | met | ramp_50 at each corner (build/v3/ramp_50_*) |
| Code reversals, 50 MS/s ramp | 0 | 0 | 0 | 0 | met | same |
| Analog supply power, 50 MS/s | 5 mW at tt | 3.33 | 3.02 | 3.68 | met | same |
| SINAD, 128-sample sine, 200 MS/s | 32 dB at tt | 36.0 | | | met | sine_200 at tt (build/v3/sine) |
| Sigma of fine crossings, 20 mismatch samples | 0.35 LSB | 0.178 to 0.528 | | | missed, open | crossings at tt (build/v2/xs20), schematic core |
| Crossing shift, 50 mVpp 10 MHz on vdda, 20 samples | 0.3 LSB | 0.027 | 0.027 | 0.026 | met | supply_ripple at each corner (build/v2/psr), schematic core |
| SNDR, model, both modes | 32 dB | | | | open, model not built | |
| Model and transistor transitions | 0.25 LSB RMS | | | | open, model not built | |
| Encoder testbench failures and unknown outputs | 0 | 0 and 0 | | | met | encoder_bench (Icarus) |
| Encoder slack and routing | 0 | | | | open, flow not built | |

Power and DNL are binding at tt only, and the other corners are printed for information. The ss_hot corner of `make corners` has not been run yet.

## 3 Getting started

The project needs the tools below, all of which the `chip` machine image holds. `.ci/run` installs the Debian and Python packages that it uses and fails if a tool is missing.

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE d_cosim | every transistor bench |
| Icarus Verilog 13 | the encoder in d_cosim and its testbench |
| Python 3.11 with numpy, matplotlib and pytest | measurement scripts, gm/ID tables, tests |
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS means signed off |
| SKY130 PDK under $PDK_ROOT | device models |

Two commands cover normal use.

    make typical    # both ramps at tt on transistors, with DNL and code histogram
    make test       # builds everything, runs pytest, then signoff run, whole

`make typical` prints the histogram and DNL of each ramp and copies a plot of them to build/plots/. `make test` ends with the verdict of `signoff run signoff/tahfoldadc.toml`. While open items remain in signoff/pending that verdict is SIGNOFF OPEN, which is not a sign-off.

## 4 Make targets

The targets are listed in the following table.

| Target | Action |
|---|---|
| typical | ramp_200 and ramp_50 at tt, histogram and DNL printed and plotted |
| corners MODE=200 or 50 | the ramp of that mode at tt, ss_cold and ff_hot, and at ss_hot from config/ss_hot.toml |
| mc | crossings with 20 fixed-seed mismatch samples at tt |
| psr | supply_ripple at tt, ss_cold and ff_hot, 20 samples each |
| gmid | sweeps nfet_01v8 and pfet_01v8 into the gm/ID tables under gmid/ |
| test | encoder build, pytest, `signoff run signoff/tahfoldadc.toml` |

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

The first 1 us of codes after a change of the speed pin is not valid.

## 6 Repository

The repository is organised as follows.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice testbenches |
| rtl/, tb/ | encoder, its d_cosim wrapper and its self-checking testbench |
| tahfold/ | measurement and design scripts (Python) |
| tests/ | pytest tests, planted faults under tests/faults/ |
| gmid/ | gm/ID tables, generated by `make gmid` |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| config/ | configurations kept out of sign-off (ss_hot) |
| doc/ | design review table and design notes |

## 7 Sign-off

`signoff run signoff/tahfoldadc.toml` runs every bench at its corners, holds each figure to the specification and plants the faults under tests/faults/. Only a last line of SIGNOFF PASS is signed off. signoff/pending lists every row not met yet with its figure, and every part of the specification not built yet. The rows judge schematics with junction areas and estimated wire loads, because the core has no layout yet.
