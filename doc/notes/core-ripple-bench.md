# Supply-ripple testbench

## 1 Failure

The supply_ripple testbench left the 16 fine preamps off the phases, with a comment that no preamp netlist existed. One existed, and its input capacitance loads the phases at the 10 MHz tone. The comment on the tone also claimed 20 tone periods inside 1 LSB of the vin ramp. The ramp rises by 50 mV/us, so 1 LSB takes 200 ns and holds 2 periods of 10 MHz. Finally the note "Folding core: crossing accuracy and testbench notes" quoted 0.155 LSB for the tone, against the 0.027 LSB that the testbench reported on the present core, with no reason given.

## 2 Fix

The testbench now loads the phases with the 16 preamps, as the crossings testbench does, and its comments give the true tone count. A second testbench, supply_ripple_ac, runs one operating point at a chosen vin, then a 25 mV .ac of vdda at 10 MHz and a 1 V .ac of vin at 1 kHz. The supply response over the input response of the phase that crosses there is the input-referred shift. It runs from config/ripple_ac.toml, outside sign-off. The transient post script now also prints the transition with the largest shift. The ramp, the time step and the fit have since changed, as the design note "Run time of the core testbenches" describes.

## 3 Runs

The table below compares both methods at the worst transition, at tt with no mismatch.

| Core | Transient fit (`signoff sim signoff/tahfoldadc.toml supply_ripple --corner tt --samples 0`) | .ac at the same transition (`signoff sim config/ripple_ac.toml supply_ripple_ac --corner tt --samples 0 --at vin_dc=V`) |
|---|---|---|
| first core (commit fb38281, 260/0.25 um pairs; its transient testbench had no preamp load, the .ac had that commit's preamps) | 0.155 LSB at T28 | 0.152 LSB at T28 (vin_dc = 1.2302) |
| present core, preamps on the phases | 0.026 LSB at T29 | 0.025 LSB at T29 (vin_dc = 1.2396) |

The two methods agree within 6%, so the transient fit is sound. The 0.155 LSB belonged to the first core. Its shift peaked smoothly at mid-range, where the ladder taps have their highest source resistance (about 1.6 kOhm), and its pairs were 6.5 times wider than the present ones, so the tone coupled through their drain-gate capacitance into the taps. The first version's .ac figure of about 0.04 LSB came from a testbench that is no longer in the tree, and it was not reproduced.
