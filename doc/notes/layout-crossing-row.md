# Folding core layout: crossing row held as schematic

## 1 Failure

`signoff run build/layout/folding_core.toml -j 2` passed lock, DRC, LVS, pex and faults, and failed the spec check on its one row:

    fail crossing_sigma: ladder, bias, preamp has no layout yet; met on the schematic

The figure itself was met. With 20 mismatch samples at tt, zc_sigma_lsb ran from 0.137 to 0.263 LSB against 0.35 LSB allowed, and the netlist of each run held the Magic-extracted folding_core. build/layout/folding_core.toml is a copy of signoff/folding_core.toml whose folding_core schematic has the wire-estimate capacitors removed.

## 2 Cause

The crossings testbench also instantiates the ladder, the bias block and sixteen preamps, which have no layout (`layout = ""`). Sign-off counts a row as extracted only when every cell of its bench is drawn, so the row stays "on the schematic" although the core under test is extracted.

## 3 Fix

The ladder, the bias block and the preamp were drawn as well (layout/ladder.py, layout/bias.py and layout/preamp.py, run by `make layout`), and signoff/folding_core.toml gives every cell of the crossings testbench its layout. `signoff run signoff/folding_core.toml -j 2` then passed the row on the extracted netlists of all four cells, with zc_sigma_lsb from 0.126 to 0.281 LSB over the 20 samples at tt. After the ladder segments were lengthened for the generator, the sign-off run of `make test` in a fresh clone gave 0.127 to 0.311 LSB. The longer segments change the resistor sizes, so every sample draws differently. The drawn ladder first failed Magic's P+poly.1a rule on its 0.50 um segments, which the design note "Ladder layout: shortest segments fail Magic's DRC" covers.
