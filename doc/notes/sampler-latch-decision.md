# Latch decision with its source, strobe wire and internal wiring

## 1 Testbench

latch_decision now drives the preamp through about 3 kOhm on each input (res_high_po 1.41 x 12 um), as comparator_offset does for the interpolator's output impedance, and loads clk_latch with the 150 fF strobe wire of the converter top level in place of the 7 x 7 um MIM capacitor. The latch cell carries wire estimates on its internal nodes, 1.5 to 3 fF each, from about 0.1 fF/um of metal 1 and 0.5 fF a contact stack over a cell near 12 x 10 um (comment in cells/latch.spice). They load every comparator of the converter as well.

## 2 Failure

At ss_cold the decision time for 1 mV rose from 306.0 ps to 325.2 ps (`signoff sim signoff/tahfoldadc.toml latch_decision --corner tt,ss_cold`, run build/s/ld1), against the 300 ps budget. The former testbench on the same cells gives 306.0 ps, not the 285.7 ps of the results table, so the figure had already moved before this change. Removing one load at a time from a copy of that run folder gave 324.6 ps without the 3 kOhm source, 325.2 ps with the former strobe capacitor and 306.4 ps without the internal wire estimates.

## 3 Cause

The falling decision is the slow one (325 ps against 268 ps rising at ss_cold). At the strobe the StrongARM kicks both preamp outputs, and the kick is not common mode. The preamp difference of -8.5 mV at the strobe fell to -1.9 mV within 75 ps, while +8.5 mV grew to +22 mV, so on one sign the latch regenerates from a quarter of its input. The extracted preamp is not symmetric at its outputs (outp carries about 3.4 fF more coupling to the nets of its load string than outn), which is a likely cause but was not confirmed. The preamp is outside this block.

## 4 Attempts

Each row is a copy of the ss_cold run folder with the latch or strobe buffer changed, run with plain ngspice.

| Change | Decision (ps) | Rise (ps) | Retrack margin (ps) |
|---|---|---|---|
| none (present cells) | 325.2 | 267.7 | 157.9 |
| output pull-down 14 um, buffer PMOS 7 um | 322.3 | 269.8 | 162.1 |
| same, output PMOS 5 um | 319.8 | 281.9 | 164.6 |
| tail 18 um | 325.5 | 262.4 | 143.1 |
| cross NMOS 9 um | 358.5 | 287.4 | 125.9 |
| cross NMOS 4 um | 311.4 | 258.3 | 173.0 |
| cross NMOS 3 um | 317.4 | 259.3 | 167.0 |
| cross NMOS 4 um, tail 8 um | 313.1 | 266.4 | 181.9 |
| cross NMOS 4 um, cross PMOS 1.5 um | 309.0 | 255.2 | 175.4 |
| same, strobe buffer 1.5 times wider | 308.0 | 248.4 | 200.1 |

With the cells as committed, `signoff sim signoff/tahfoldadc.toml latch_decision --corner tt,ss_cold,ff_hot` (run build/confirm/blocks2, with track_hold) and `signoff sim config/ss_hot.toml latch_decision --corner ss_hot` (run build/confirm/sshot) gave the figures below. At ff_hot the testbench fails at 1 mV for a reason outside this change (note "Latch decision at 1 mV fails at ff_hot").

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| decision_ps (budget 300) | 264.4 | 325.4 | fails | 327.3 |
| decision_rise_ps | 191.6 | 267.6 | | 272.7 |
| retrack_margin_ps | 122.5 | 155.8 | | 155.6 |
| retrack_delay_ps | 386.9 | 481.1 | | 482.9 |

The best change, a 4 um NMOS cross pair with 1.5 um PMOS, still misses the budget by 9 ps and undoes the 6 um cross pair that was chosen for offset (design note "Slow latch decision at ss_cold"). The comparator offset was not run with it, so it was not kept. The latch is unchanged apart from its wire estimates, and the decision time stays over budget at ss_cold.
