# Latch decision at 1 mV fails at ff_hot

## 1 Failure

`signoff sim signoff/tahfoldadc.toml latch_decision --corner ff_hot` ends with "the measure tq4, tq5 found nothing": at ±1 mV on the preamp input, q never falls. The results table gives 147.9 ps there from an earlier state.

## 2 Cause

The failure is not in this block's changes. A copy of the ff_hot run folder with the former clock_driver and track_hold, no latch wire estimates, an ideal input source and the former strobe capacitor (the testbench and cells as they stood on the main branch at commit e3e33af) fails the same way. With ±3 mV it decides in 134 ps. So at ff_hot the comparator now carries more than 1 mV of systematic offset. The same copy at tt gives 243.3 ps, not the 198.7 ps of the results table, so the preamp the latch reads has changed since those figures. The kick of the StrongARM on the preamp outputs is not common mode (design note "Latch decision with its source, strobe wire and internal wiring"), which is one likely source of that offset.

## 3 Status

The preamp is now drawn mirror-symmetric, with 18.00 fF on outp and 18.01 fF on outn, and the latch is drawn mirror-symmetric too. With both cells extracted, `signoff sim signoff/tahfoldadc.toml latch_decision --corner ff_hot` decides at 1 mV in both directions (284.0 ps falling, 282.8 ps rising, retrack margin 17.6 ps), so the failure of this note is mended. At tt, ss_cold and ss_hot the drawn latch misses 300 ps, which the row latch_decision of signoff/pending holds (design note "Comparator layout: preamp and latch").
