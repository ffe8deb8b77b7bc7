# Folding core layout: off-grid wiring

## 1 Failure

The first drawing of folding_core passed LVS but failed DRC in the kit's KLayout deck with rule x.1b (vertex off the 5 nm grid). The run was `signoff run build/layout/folding_core.toml --only drc,lvs -j 2`, with a copy of signoff/folding_core.toml whose folding_core schematic has the wire-estimate capacitors removed, because LVS refuses them. It reported 164 vertices on met3, 704 on via3 and 164 on met4. The unit devices from Magic's generators and the metal1 and metal2 stubs were clean.

## 2 Cause

Each metal4 spine was placed at the median of its net's stub positions, and each row was centred on the core's axis by half the difference of two row widths. Both values can fall between grid points. Every spine, its via3 array and the ends of the met3 tracks that reach it took the error with them.

## 3 Fix

The row offset and the spine's starting position are now rounded to 5 nm before the spine search, which moves in steps of 0.2 um. The same run then passed DRC in both KLayout and Magic, and LVS matched.
