#!/usr/bin/env python3
# ============================================================================
# clock_driver.py: draws the clock buffers as two facing rows
# ============================================================================
import gdstk

import units
from units import MET1, MET2, MET3, MET4, NWELL, rect

TOP     = "clock_driver"
PICTURE = units.ROOT / "doc" / "clock_driver_layout.png"

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------
# Columns from the left, NMOS below PMOS, each device cut into equal units
# (at most 8 um NMOS and 16 um PMOS fingers). Both rows turn their gates
# and rings toward one channel between them and are aligned on that side,
# so every stub is short whatever the unit's height.
COLUMNS = [("xi1n", "xi1p", 1), ("xi2n", "xi2p", 1), ("xl1n", "xl1p", 1), ("xl2n", "xl2p", 3),
           ("xd1n", "xd1p", 1), ("xd2n", "xd2p", 1), ("xg1n", "xg1p", 1), ("xg2n", "xg2p", 1),
           ("xt1n", "xt1p", 2), ("xt2n", "xt2p", 2), ("xt3n", "xt3p", 6), ("xpgn", "xpgp", 2),
           ("xt4n", "xt4p", 8)]
GAP       = 0.60
ROW_CLEAR = 0.60
SPACE     = 0.40
RAIL      = 1.00
NARROW    = 0.50
WIDE      = 1.50
PORT_X    = 2.00

# Gate and ring contacts sit in the gap left of each unit, at these offsets
# from its ring, so that NMOS and PMOS stubs never share an x.
N_GATE, P_GATE = -0.45, -1.00

# Channel tracks from the bottom, hand-assigned: nets that share a row
# never overlap in x. Where an NMOS and a PMOS strip share an x, the NMOS
# net must lie lower, hence vssa and gs low and vdda at the top.
TRACKS = [["vssa"], ["clkb", "d1", "gs", "ptb", "ptg"], ["clk", "ck", "pt"],
          ["lb", "dly", "clk_th"], ["clk_latch", "na", "clk_thb"], ["vdda"]]
WIDTH  = {"vssa": RAIL, "vdda": RAIL, "clk_latch": WIDE, "clk_th": WIDE, "clk_thb": WIDE}

# Output ports over their own driver, by column
OUTPUTS = {"clk_latch": 4, "clk_th": 17, "clk_thb": 26}


# ============================================================================
# Wiring helpers
# ============================================================================
def side(top, pin, x):
    """Metal1 from a gate pad or ring bar out to x in the gap, and a via1."""
    y = (pin[1] + pin[3]) / 2
    rect(top, MET1, x, pin[1], pin[2], pin[3])
    units.via(top, x, y, 1, 2)
    return x, y


def land(top, x, y_from, y_to, width=0.16):
    """Metal2 stub from a pin to a metal3 track, and the via2 on the track."""
    rect(top, MET2, x - width / 2, y_from, x + width / 2, y_to)
    units.via(top, x, y_to, 2, 3)


# ============================================================================
# Drawing
# ============================================================================
def main():
    ports, devices = units.subcircuit(TOP)
    by_name = {d["name"]: d for d in devices}
    keys = {name: units.unit_of(by_name[name], parts)[0]
            for pair in COLUMNS for name, parts in ((pair[0], pair[2]), (pair[1], pair[2]))}
    library, drawn = units.generate(list(keys.values()), TOP)
    top = gdstk.Cell(TOP)
    library.add(top)

    # Channel tracks
    level, y = {}, 0.0
    for row in TRACKS:
        width = max(WIDTH.get(net, NARROW) for net in row)
        for net in row:
            level[net] = (y + width / 2, WIDTH.get(net, NARROW))
        y += width + SPACE
    channel_top = y - SPACE

    # NMOS tops and PMOS bottoms on the channel, PMOS flipped
    n_top = -ROW_CLEAR
    p_bottom = channel_top + ROW_CLEAR
    columns, ring = [], PORT_X + 2.0
    for n_name, p_name, parts in COLUMNS:
        n_unit, p_unit = drawn[keys[n_name]], drawn[keys[p_name]]
        for _ in range(parts):
            n_pin = units.place(top, n_unit, ring + n_unit.outline[0], n_top - n_unit.height)
            p_pin = units.place(top, p_unit, ring + p_unit.outline[0], p_bottom, flip=True)
            columns.append((ring, (by_name[n_name], n_pin, N_GATE, P_GATE),
                            (by_name[p_name], p_pin, P_GATE, N_GATE)))
            right = ring + p_unit.outline[2]
            ring += max(n_unit.width, p_unit.width) + GAP
    p_height = max(drawn[keys[pair[1]]].height for pair in COLUMNS)
    rect(top, NWELL, PORT_X + 2.0 - 0.265, p_bottom, right, p_bottom + p_height)

    # Strips, gate and ring of every unit into the channel
    reach = {}
    for ring, *rows in columns:
        for device, pin, gate_at, ring_at in rows:
            drain, gate, source, body = device["nodes"]
            for net, x, y in ((drain, *units.strip_via(top, pin("d"), 0.0)), (source, *units.strip_via(top, pin("s"), 0.0)),
                              (gate, *side(top, pin("g"), ring + gate_at)),
                              (body, *side(top, pin("b"), ring + ring_at))):
                land(top, x, y, level[net][0], 0.2 if net == gate else 0.16)
                reach.setdefault(net, []).append(x)

    # Ports on metal4: inputs and rails at the left end, outputs over their driver
    for net in ("vssa", "vdda", "clk"):
        centre, width = level[net]
        reach[net].append(PORT_X)
        units.via(top, PORT_X, centre, 3, 4, 2, 1 if width < 1 else 2)
        units.label(top, net, MET4, PORT_X - 0.6, centre - width / 2, PORT_X + 0.6, centre + width / 2)
    for net, index in OUTPUTS.items():
        centre, width = level[net]
        x = columns[index][0] + 0.79
        units.via(top, x, centre, 3, 4, 2, 2)
        units.label(top, net, MET4, x - 0.6, centre - width / 2 + 0.1, x + 0.6, centre + width / 2 - 0.1)

    # Tracks, each from its first connection to its last
    for net, xs in reach.items():
        centre, width = level[net]
        rect(top, MET3, min(xs) - 0.3, centre - width / 2, max(xs) + 0.3, centre + width / 2)

    units.write(library, top, ports, PICTURE)


if __name__ == "__main__":
    main()
