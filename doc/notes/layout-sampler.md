# Track-and-hold and clock driver layout

## 1 Track-and-hold

layout/track_hold.py draws the track_hold in 85.0 x 55.5 um. The NMOS switch sits in one row of 24 units of 8.75/0.15 um, 16 for the main device and 8 for its dummy, in the order d m m d m m d m m d m m and the same mirrored, so that each dummy has a main unit on both sides. NMOS units share their guard rings. Above a channel, the PMOS row holds 12 main units of 25/0.35 um between two groups of 4 dummy units of 24.5/0.35 um. The PMOS units stand 2.25 um apart with nsdm filled between their rings, and the shorter dummy units are top-aligned with the main ones. The 1.6 pF MIM capacitor stands to the right of the rows. Its top plate is fed in metal4 at the height of the channel, and its bottom plate reaches the vssa rail below it.

Both rows turn their drain and source strips toward the channel. The hold node runs on two 1.2 um metal3 tracks, one beside each row, and vin runs on a third track between them, 1.5 um from each. Only the main drains cross a vout track on their way to vin. Every other main unit is mirrored, so that neighbouring units face each other with vin beside vin and vout beside vout, and every dummy meets a vout strip. The clock wires run on 0.8 um metal3 tracks under the NMOS row and over the PMOS row and are joined by 1 um metal4 spines at the left edge, so that each clock reaches the main switch of one type and the dummy of the other on one wire.

The ports are on metal4 except vin, which is on metal3 at the left edge.

| Port | Metal | Place |
|---|---|---|
| vdda | metal4 | rail along the top |
| vssa | metal4 | rail along the bottom, under the capacitor |
| vin | metal3 | left end of the middle channel track |
| clk_th, clk_thb | metal4 | spines at the left edge |
| vout | metal4 | feed to the capacitor's top plate |

## 2 Clock driver

layout/clock_driver.py draws the clock_driver in 83.4 x 36.7 um as 30 columns, one NMOS unit under one PMOS unit of the same device pair. Each device is cut into equal units of at most 8 um (NMOS) and 16 um (PMOS), which gives both rows the same number of units. The NMOS row stands under a six-track channel and the PMOS row is flipped over it, so both rows turn their gates and guard rings toward the channel and are aligned on that side. Every drain, source, gate and ring then reaches its metal3 track through a metal2 stub of about 1 um, whatever the unit's height. Gates and rings are contacted in the gap left of each unit, at different offsets for NMOS and PMOS, so that no NMOS and PMOS stubs share an x where their nets differ.

The tracks are assigned by hand in the script. clk_latch, clk_th and clk_thb run on 1.5 um metal3 and the rails on 1 um. clk, vdda and vssa have metal4 ports at the left end, and the three outputs have metal4 ports over their own drivers.

The layout forced one change to the circuit. The extracted load of the drawn units made the long-channel delay line slow, and the retrack came 140 ps late at tt, so both delay-line inverters were widened from 1 and 2 um to 2.2 and 4.4 um (design note "Clock driver layout: retrack delay after extraction").

## 3 Checks

`signoff run signoff/track_hold.toml` and `signoff run signoff/clock_driver.toml` passed lock, DRC (KLayout and Magic), LVS and pex, and ended OPEN on the one row of each, which is listed in signoff/pending. pex reported 513.5 fF of wiring capacitance in the track_hold and 493.8 fF in the clock_driver, with areas of 4716 and 3064 um2.

## 4 Rows per corner

The figures below are from `signoff sim signoff/track_hold.toml track_hold_block --corner tt,ss_cold,ff_hot` and `signoff sim signoff/clock_driver.toml clock_driver_block --corner tt,ss_cold,ff_hot`, each run once extracted and once with `--schematic`. The track_hold testbench drives the switch from the schematic clock_driver, and the clock_driver testbench loads its outputs with the schematic track_hold, so each row sees its own block alone drawn.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| settle_err_200_lsb (row settling_200) | 0.3 LSB | 1.142 | 1.159 | 1.219 | extracted |
| same | | 0.005 | 0.043 | 0.002 | schematic |
| settle_err_before_step_lsb | | 0.014 | 0.179 | 0.003 | extracted |
| feedthrough_pct | | 1.88 | 1.63 | 2.03 | extracted |
| track_tau_ps | | 290.8 | 298.0 | 268.3 | extracted |
| same | | 257.5 | 263.7 | 237.8 | schematic |
| pedestal_max_lsb | | 0.792 | 0.423 | 1.358 | extracted |
| same | | 0.757 | 0.401 | 1.406 | schematic |
| pedestal_spread_lsb | | 0.764 | 0.362 | 0.983 | extracted |
| same | | 0.855 | 0.454 | 1.067 | schematic |
| retrack_delay_ps (row retrack_delay) | 400 ps | 393.7 | 471.4 | 349.1 | extracted |
| same | | 302.8 | 355.3 | 272.4 | schematic |
| strobe_delay_ps | | 256.9 | 326.6 | 219.3 | extracted |
| same | | 212.2 | 269.0 | 182.0 | schematic |
| sample_delay_ps | | 408.0 | 513.5 | 351.0 | extracted |
| same | | 328.4 | 408.5 | 285.8 | schematic |
| strobe_edge_ps | | 120.3 | 164.4 | 99.1 | extracted |
| same | | 111.5 | 154.2 | 90.5 | schematic |

Both rows are missed once drawn. The settling row fails at every corner on the hold feedthrough (design note "Track-and-hold layout: input feedthrough in the hold"). The retrack row fails at ss_cold only, as it did on the schematic of the former delay line (design note "Clock driver layout: retrack delay after extraction"). The track_hold testbench takes the clock_driver from its schematic, which now retracks about 90 ps earlier than the drawn block.

## 5 Wiring capacitance

The table below gives the largest couplings of the extracted netlists (build/extracted/track_hold.spice and build/extracted/clock_driver.spice from `signoff extract`).

| Net pair | Extracted |
|---|---|
| vin to vout | 68.8 fF, of which about 57 fF inside the main switch units |
| clk_th to vout | 13.2 fF |
| clk_thb to vout | 11.0 fF |
| clk_thb, clk_th, ptg, pt, ptb, each in all | 72.7, 54.8, 44.0, 43.0, 37.6 fF |
| d1, dly (delay line), each in all | 6.6, 7.2 fF |

Magic also counts the junction of the vout diffusion twice where a dummy's drain and source are one net. One dummy unit of each type carries the whole node's area as its source (as = 200.68 um2 for the PMOS and 81.2 um2 for the NMOS), while every unit also keeps its own drain area. A hand run of the extracted testbench at tt with those two areas set to the unit's own gave track_tau_ps 274.9, feedthrough_pct 2.01 and pedestal_max_lsb 0.919, so the double count adds about 16 ps to the time constant and lowers the pedestal and feedthrough by about 7%.

## 6 Converter testbenches

The converter's sampler and track_hold testbenches were run at tt with both blocks drawn, and compared with runs from the schematics. The sampler testbench was also run with the folding core, ladder, bias and preamp drawn but the track_hold and clock_driver from their schematics, from a copy of signoff/tahfoldadc.toml without the two new layout keys, before the delay line was widened. The table below gives the figures of `signoff sim CONFIG sampler --corner tt --samples 0`, with `--schematic` where the table says so.

| Run at tt | sampler_error_rms_lsb | sampler_delay_ps | sampler_pedestal_lsb | sampler_delay_span_ps | sampler_level_rms_lsb |
|---|---|---|---|---|---|
| All schematic, delay line 1 and 2 um | 0.423 | 239.0 | -0.124 | 44.8 | 0.256 |
| Core, ladder, bias, preamp drawn, delay line 1 and 2 um | 0.462 | 239.7 | -0.092 | 44.8 | 0.268 |
| All drawn, delay line 1 and 2 um | 0.479 | 320.1 | -1.149 | -6.4 | 0.443 |
| All schematic, delay line 2.2 and 4.4 um | 0.425 | 243.8 | -0.140 | 44.8 | 0.260 |
| All drawn, delay line 2.2 and 4.4 um | 0.484 | 326.4 | -1.239 | -6.4 | 0.449 |

The next table gives the figures of `signoff sim signoff/tahfoldadc.toml track_hold --corner tt`, with and without `--schematic`, on the final cells.

| Figure at tt | Schematic | Drawn |
|---|---|---|
| ron_max_ohm | 25.37 | 25.40 |
| settle_err_200_lsb | 0.005 | 1.146 |
| settle_err_50_lsb | 0.064 | 1.144 |
| droop_high_in_low_50_lsb | 0.031 | -1.098 |
| droop_over_range_50_lsb | 0.007 | -1.371 |
| droop_under_range_50_lsb | -0.058 | 1.449 |
| track_tau_ps | 257.5 | 291.3 |
| pedestal_max_lsb | 0.757 | 0.817 |
| pedestal_spread_lsb | 0.855 | 0.839 |

Drawing the track_hold and the clock_driver moves the sampler error from 0.462 to 0.484 LSB rms, against a budget of 0.3 LSB at tt that the schematic already missed. The sampling instant comes 83 ps later, which follows the clock_driver's own sample delay (328.4 ps on the schematic, 408.0 ps drawn). The pedestal of the sampler testbench moves by about 1.1 LSB and its level-dependent part grows from 0.27 to 0.45 LSB, while the static pedestals of the track_hold testbench move by under 0.1 LSB. The larger share therefore comes with the moving input, through the hold feedthrough of design note "Track-and-hold layout: input feedthrough in the hold", but that split was not measured further. The same feedthrough sets the settling and droop figures of the track_hold testbench, whose input steps fall in the hold.
