# Ladder layout: shortest segments fail Magic's DRC

## 1 Failure

The first drawing of the ladder matched its schematic in LVS, but Magic's rules reported 36 errors of one kind:

    fail ladder/P+poly.1a: Magic: 36 of 'xhrpoly resistor width < 0.35um (P+ poly.1a)'

The run was `signoff run build/layout2/only_ladder.toml --only drc -j 2`, where build/layout2/only_ladder.toml is a copy of signoff/folding_core.toml that lists the ladder alone. The KLayout deck found no error. The 36 places are the 32 segments drawn with l = 0.500 um and the 4 with l = 0.502 um.

## 2 Cause

The unit from Magic's generator fails on its own. Generated alone and checked in Magic, `sky130_fd_pr__res_high_po_5p73` with l = 0.5 gives the same error, while l = 0.51 and l = 0.52 are clean. The contact heads overlap the resistor marker by 0.08 um at each end, so Magic sees a body of l - 0.16 um, which must be at least 0.35 um.

The generator also rounds l to 0.01 um. The drawn segments are 0.50, 0.54, 0.66, 0.62, 0.63, 0.58, 1.65 and 1.87 um where the schematic asks for 0.500, 0.538, 0.655, 0.622, 0.625, 0.578, 1.654 and 1.874 um. The differences stay within the 1% that LVS allows, but the extracted netlist carries the drawn values, so the tap pre-distortion of the schematic is not exactly what is simulated after extraction.

## 3 Fix

None in the layout, because the unit is the kit's. The ladder schematic now keeps every segment at 0.52 um or longer, with every length on the 0.01 um grid. A segment's resistance is 72.8 ohm plus 56.6 ohm/um of length at tt (operating points of single units, run by hand), so each new length was chosen for the old resistance times 102.2/101.1, the ratio of the uniform segments. The rounding moves no segment by more than 0.2 ohm of about 103 ohm, under 0.01 LSB at any tap. `signoff run signoff/folding_core.toml --only drc,lvs -j 2` then passed DRC and LVS on all four cells.
