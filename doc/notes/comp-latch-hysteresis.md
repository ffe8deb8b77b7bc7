# Latch state loading the StrongARM nodes

## 1 Failure

The latch held its previous decision against inputs of several mV, twice.

- With a NAND set-reset latch driven straight from the StrongARM nodes (on, op), q never toggled in latch_decision at tt, where the preamplifier gives about ±6 mV to the latch for ±1 mV at its input. op fell at every strobe, whatever the sign.
- With inverter buffers but a set-reset latch whose pull-ups were driven straight from on and op, latch_decision failed at ff_hot (the measure tq5 found nothing). q followed ±4.7 mV at the latch in none of the strobes after the first.

## 2 Cause

Any gate on on or op whose channel or drain depends on the stored bit gives that node a state-dependent capacitance. In the second case the pull-up PMOS of the side that was about to rise coupled its drain swing back into its gate during the common-mode dip of the StrongARM nodes, which at ff_hot reaches 0.9 V before the nodes split. Both effects favour the held decision, so they act as a hysteresis.

## 3 Fix

Each StrongARM node drives one inverter and nothing else. Both inverters leave every reset in the same state, so on and op see the same load whatever the stored bit. The NOR set-reset latch and the output stage sit behind the inverters. With no mismatch, comparator_offset now gives 0.12 mV in both modes at tt, ss_cold and ff_hot, which is half a ramp step and so zero within its resolution.

## 4 Runs

The table below gives the runs that showed the failure and the fix.

| Latch | Run | Result |
|---|---|---|
| NAND latch on on, op | `signoff sim signoff/tahfoldadc.toml latch_decision --corner tt` | q stuck at 0 |
| Buffers, pull-ups from on, op | same, `--corner ff_hot` | tq5 found nothing, wrong decision at +4.7 mV |
| Buffers, pull-ups from on, op | `signoff sim signoff/tahfoldadc.toml comparator_offset --corner tt,ss_cold,ff_hot` | offset 0.37, 0.12, 1.36 mV (200 MS/s) |
| Buffers only | same | offset 0.12 mV at every corner, both modes |
