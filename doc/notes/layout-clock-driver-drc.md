# Clock driver layout: gate vias 0.13 um apart

## 1 Failure

After both rows of the clock_driver were turned toward one channel, `signoff run signoff/clock_driver.toml --only drc,lvs,pex` passed LVS and pex and failed DRC:

    fail clock_driver/m2.2: KLayout: 28 of 'm2.2 : min. m2 spacing : 0.14um'
    fail clock_driver/met2.2: Magic: 168 of 'Metal2 spacing < 0.14um (met2.2)'

## 2 Cause

The gate of each unit is contacted in the gap left of its guard ring, 0.45 um (NMOS) and 0.95 um (PMOS) from the ring, and reaches its track through a metal2 stub. In an inverter column both gates are one net and land on the same track. Their via2 pads are 0.37 um wide, so pads 0.5 um apart left 0.13 um of metal2 between them.

## 3 Fix

The PMOS gate contact moved to 1.00 um from the ring, which leaves 0.18 um between the pads. The same run then passed DRC in KLayout and Magic.
