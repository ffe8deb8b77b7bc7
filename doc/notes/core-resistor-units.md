# Resistor units outside the kit's drawn range

## 1 Failure

The ladder of the first core pre-distorted its end taps with segments of res_high_po_5p73 as short as 0.241 um (xr0 to xr3) and 0.344 um (xr60 to xr63). The kit's generator for this device (`sky130::sky130_fd_pr__res_high_po_5p73_defaults` in libs.tech/magic/sky130A.tcl) gives lmin 0.50 and wmax 5.73, so these segments can't be drawn. The uniform segment of 0.5 um is already at that limit. The same defaults were read after a first cut of the second core had given each folder's first load unit a width of 11.46 um (generic sky130_fd_pr__res_high_po, l = 45.67 um), which the kit does not draw either. ngspice simulates both without complaint.

## 2 Cause

The model subcircuit takes any w and l, and no check of the flow compares a schematic resistor with the generator's range before layout.

## 3 Fix

A ladder segment that needs less resistance than one 0.5 um unit is now two units of the same width in parallel, each twice the segment's resistance (1.654 um for taps 0 to 4, 1.874 um for taps 60 to 64). The other end segments are single units of 0.50 um or more. The first load unit of each folder output is two 5.73/45.68 um units in parallel (xrlp0 with xrlp4, xrln0 with xrln4), the same area and resistance as the 11.46 um unit. The crossings figures and the sine run of the second core were taken on the parallel units (note "Folding core: crossing accuracy of the second core").
