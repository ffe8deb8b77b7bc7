# Track-and-hold layout: contacts and vias too close in the first drawing

## 1 Failure

The first drawing of the track_hold matched its schematic, but `signoff run signoff/track_hold.toml --only drc,lvs,pex` failed DRC with two kinds of error:

    fail track_hold/ct.2: KLayout: 17 of 'ct.2 : min. mcon spacing : 0.19um'
    fail track_hold/via2.1a_b: KLayout: 18 of 'via2.1a_b : maximum length of via2 : 0.2um'

Magic's rules gave the same places as mcon.2, met2.2 and via2.2. The mcon errors lay on the top bars of the PMOS guard rings, and the via2 and metal2 errors on the hold-node track in the channel.

## 2 Cause

The PMOS units were placed with their guard rings overlapping, as the NMOS units are. The generator puts mcon contacts on a PMOS ring's top bar at a pitch of 0.36 um, so across a shared vertical bar the last contact of one unit and the first of the next were 0.17 um apart. The NMOS ring leaves 0.33 um there, which passes.

Both rows also landed their vout strips on one metal3 track. Where an NMOS strip and a PMOS strip fell less than 0.2 um apart in x, their via2 cuts overlapped into one cut longer than 0.2 um, or stood closer than the via2 and metal2 spacing.

## 3 Fix

The PMOS units now stand 2.25 um apart, which leaves 0.30 um between the taps of neighbouring rings, and nsdm is drawn between the rings to close the implant gap. Every hold-node track is 1.2 um wide, NMOS stubs land 0.35 um below its centre and PMOS stubs 0.35 um above it, so their vias never meet. The same run then passed DRC in KLayout and Magic, LVS and pex.
