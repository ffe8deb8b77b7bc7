# Slow latch decision at ss_cold

## 1 Failure

With inverter buffers and a NOR set-reset latch followed by an inverter, the latch_decision testbench gave 428 ps at ss_cold for 1 mV at the preamplifier input (clk_latch rising to q at mid-supply), against the 300 ps budget. A later version with q taken straight from a NOR gate gave 363 ps once q carried a 15 fF load for the encoder input and its wire.

## 2 Cause

Two delays added up. One edge of q passed through four gates after the StrongARM, the slowest of them a NOR pull-up through two series PMOS, because one side of a set-reset latch moves only after the other. The StrongARM regenerated slowly too, since its output nodes dip to about 0.95 V in common mode before they split, and the buffers switched late on the slow fall.

## 3 Fix

The output inverter gained an NMOS driven by opb, which pulls q low one gate after the decision and overrides the inverter PMOS until the NOR path catches up. The StrongARM input pair went to 6/0.2 um (the same area, so the same offset), its NMOS cross pair to 3 um and its tail to 8 um. The buffers were skewed (PMOS 2.5 um, NMOS 1 um) to switch early on the falling node, and the strobe driver was widened so that clk_latch has a 146 ps edge at ss_cold with 19 latches on it.

## 4 Runs

The table below gives the decision time after each step, all from `signoff sim signoff/tahfoldadc.toml latch_decision --corner tt,ss_cold` (ff_hot where given).

| Latch | tt (ps) | ss_cold (ps) | ff_hot (ps) |
|---|---|---|---|
| NOR set-reset latch, output inverter | 320 | 428 | |
| Pull-ups from on and op (see the note "Latch state loading the StrongARM nodes") | 249 | 313 | failed |
| Resized StrongARM, same latch | 201 | 261 | failed |
| q straight from a NOR gate, 15 fF on q | 257 | 363 | |
| NOR latch, output inverter with opb pull-down, 15 fF on q | 213 | 290 | 168 |
