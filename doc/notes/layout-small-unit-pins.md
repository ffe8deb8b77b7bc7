# Bias layout: pins of the 1 um switches

## 1 Failure

The first run of `python3 layout/bias.py` stopped before drawing:

    layout: unit u_pfet_w1_l0p15 has 0 strips and 3 gate pads

The unit is the 1/0.15 um PMOS that holds an idle mirror output at vdda (xhfx and xhpx).

## 2 Cause

The drawing scripts find the pins of a MOS unit from its metal1 shapes. A shape taller than half the unit was taken as a drain or source strip and the rest as the gate pad. On a 1 um device the strips are 1.0 um tall in a unit 2.84 um tall, so all three shapes counted as gate pads. Every unit of the folding core is at least 20 um wide, where the old test held.

## 3 Fix

The unit reader (then layout/drawing.py, now layout/units.py) takes a shape that is taller than wide as a strip and any other as the gate pad. The bias block then drew and matched its schematic. build/gds/folding_core.gds drawn with the new test has the same polygons and labels as before.
