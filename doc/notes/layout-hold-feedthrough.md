# Track-and-hold layout: input feedthrough in the hold

## 1 Failure

The first drawing of the track_hold passed DRC and LVS but missed its row by far. `signoff sim signoff/track_hold.toml track_hold_block --corner tt` gave settle_err_200_lsb = 2.29 LSB extracted against 0.007 LSB on the schematic (`--schematic`), with 0.3 LSB allowed.

## 2 Cause

The testbench's rising step (1.00 V to 1.60 V) falls in the hold of the sample after the falling step, so that sample carries whatever the input couples into the held node. The extracted netlist held 149 fF from vin to vout, which the schematic does not have.

Most of that coupling sits inside the switch units. The kit generator draws each drain and source strip in metal1 over its contacts, 0.21 um apart on a 0.15 um NMOS and 0.41 um apart on a 0.35 um PMOS. Magic extracts 1.44 fF between the strips of one 8.75 um NMOS unit and 2.85 fF for one 25 um PMOS unit (generator cells extracted alone with Magic, `ext2spice cthresh 0`), about 57 fF for the main switch. The same units with their strips left in li (generator options viasrc 0 and viadrn 0) gave 0.58 and 1.12 fF, about 23 fF for the switch, but layout/units.py draws every unit with the metal1 strips.

## 3 Attempts

The table below lists the layout attempts, each run with `signoff sim signoff/track_hold.toml track_hold_block` (tt alone, or the three corners) and `signoff extract signoff/track_hold.toml track_hold` for the coupling.

| Attempt | vin to vout | settle_err_200_lsb, tt / ss_cold / ff_hot | feedthrough_pct, tt / ss_cold / ff_hot |
|---|---|---|---|
| Metal2 strap with via1 all along every strip, vin tracks 0.5 um from vout | 149 fF | 2.291 at tt | not printed |
| Via1 at the strip end only, tracks 1.5 um apart | 86 fF | 1.424 at tt | not printed |
| Same, tracks 4.0 um apart | 84.5 fF | 1.397 / 1.434 / 1.489 | 2.29 / 2.09 / 2.47 |
| vout beside each row and vin in the middle, 1.5 um apart | 85.0 fF | not run | not run |
| Every other main unit mirrored, so that neighbours face vin to vin and vout to vout | 68.8 fF | 1.148 / 1.199 / 1.220 | 1.88 / 1.70 / 2.03 |
| Same drawing, after the clock_driver's delay line was widened | 68.8 fF | 1.142 / 1.159 / 1.219 | 1.88 / 1.63 / 2.03 |

The last drawing is kept. The strips carry the switch current along their own metal1, which adds under 1 ohm to an on-resistance of 25 ohm at tt (ron_max_ohm 25.40 extracted against 25.37 on the schematic, `signoff sim signoff/tahfoldadc.toml track_hold --corner tt`). Settling alone, read just before the rising step, is 0.014 / 0.179 / 0.003 LSB extracted against 0.005 / 0.108 / 0.001 LSB on the schematic, in the last row's runs.

## 4 Status

The block testbench first placed its 0.6 V rise in the hold of the sample that it read as settled, so its settling row counted the feedthrough as well. The rise now comes 0.1 ns before the strobe, after that sample is read, and the feedthrough is printed on its own (feedthrough_pct). `signoff sim signoff/track_hold.toml track_hold_block --corner tt,ss_cold,ff_hot` on the drawn block then gave a settling error of 0.015 / 0.101 / 0.005 LSB, within the row's 0.3 LSB, and a feedthrough of 1.88 / 1.76 / 2.03% at tt / ss_cold / ff_hot.

About 57 fF of the remaining 69 fF lie in the kit units, so the layout cannot bring the feedthrough under about 1.5%. A change of the input during the hold moves the held value by that fraction, a linear memory of the input that a coherent sine sees as a small change of gain and phase, while a step that arrives in the hold shows up to about 1.2 LSB in the sample before it. The same coupling moves the hold droop of the converter's track_hold testbench at 50 MS/s from under 0.1 LSB to 1.1 to 1.45 LSB at tt (section 6 of design note "Track-and-hold and clock driver layout"). Lower figures need units with less metal1 over the strips (shorter fingers, so that li can carry the current) or a larger hold capacitor.

The converter's track_hold testbench (benches/track_hold.sp) had the same two faults: its rising steps came in the hold of the samples that it read as settled, and its droop was the held value against a far input less the held value of the same static level, which counted the feedthrough as droop. Its steps now come after the settled sample is read, its droop is the move of the held value from 0.2 ns after the far input arrives to the end of the 9 ns hold, and it prints the feedthrough on its own. `signoff sim signoff/tahfoldadc.toml track_hold --corner tt --samples 0` then read a settling error of 0.019 / 0.016 LSB (200 / 50 MS/s) and a droop of 0 to 0.0001 LSB at tt. At the crossed corner ff, 85 C, 1.71 V (`signoff sim config/crossed.toml track_hold --corner ff_hot_lv --samples 0`) the droop of the drawn track_hold is -0.26, -0.77 and 1.34 LSB in the three cases, the leakage of the off low-Vt PMOS, against 0.468, 1.374 and 1.543 LSB for the former schematic by the former definition.
