#!/usr/bin/env python3
# ============================================================================
# clock_driver.py: draws the clock buffers as two inverter rows
# ============================================================================
import gdstk

import units
from units import MET1, MET2, MET3, MET4, NWELL, VIA1, rect

TOP     = "clock_driver"
PICTURE = units.ROOT / "doc" / "clock_driver_layout.png"

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Columns from the left, NMOS below PMOS, each device cut into equal units
# (at most 8 um NMOS and 16 um PMOS fingers). A column's two units share
# their gate net, except in the pass gate.
COLUMNS = [("xi1n", "xi1p", 1), ("xi2n", "xi2p", 1), ("xl1n", "xl1p", 1), ("xl2n", "xl2p", 3),
           ("xd1n", "xd1p", 1), ("xd2n", "xd2p", 1), ("xg1n", "xg1p", 1), ("xg2n", "xg2p", 1),
           ("xt1n", "xt1p", 2), ("xt2n", "xt2p", 2), ("xt3n", "xt3p", 6), ("xpgn", "xpgp", 2),
           ("xt4n", "xt4p", 8)]
GAP       = 0.40
ROW_CLEAR = 0.60
SPACE     = 0.40
RAIL      = 1.00
NARROW    = 0.50
WIDE      = 1.50

# Tracks, hand-assigned: nets that share a row never overlap in x. In the
# middle channel every NMOS strip must land below the PMOS strip above it,
# hence vssa and gs at the bottom and vdda at the top.
GATE_ROWS = [["clk", "clkb", "lb", "d1", "dly", "na", "pt", "ptb", "vdda", "vssa", "ptg"], ["ck"]]
MIDDLE    = [["vssa"], ["clkb", "lb", "d1", "gs", "ptb", "ptg"],
             ["ck", "clk_latch", "dly", "pt"], ["na", "clk_th", "clk_thb"], ["vdda"]]
WIDTH     = {"vssa": RAIL, "vdda": RAIL, "clk_latch": WIDE, "clk_th": WIDE, "clk_thb": WIDE}

# Metal4 jumpers join a net's gate tracks and its drain track at the first
# column it drives. The pass gate's supply gates take their own.
OUTPUTS   = {"clk_latch": 4, "clk_th": 17, "clk_thb": 26}


# ============================================================================
# Wiring helpers
# ============================================================================
def tap(top, pin, toward):
    """Via1 at the end of a drain or source strip that faces `toward`."""
    x0, y0, x1, y1 = pin
    x = (x0 + x1) / 2
    y = y1 - 0.16 if toward > y1 else y0 + 0.16
    rect(top, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(top, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    units.centred(top, VIA1, x, y, 0.15, 0.15)
    return x, y


def gate_via(top, pin, ring):
    """Via1 on a gate pad, pushed 40 nm toward the ring to clear the strips."""
    x = (pin[0] + pin[2]) / 2
    y = (pin[1] + pin[3]) / 2 + (0.04 if ring[1] > pin[1] else -0.04)
    units.via(top, x, y, 1, 2)
    return x, y


def land(top, x, y_from, y_to, width=0.16):
    """Metal2 stub from a pin to a metal3 track, and the via2 on the track."""
    rect(top, MET2, x - width / 2, y_from, x + width / 2, y_to)
    units.via(top, x, y_to, 2, 3)


def band(rows, y):
    """Centre and width of every net of a band of track rows from y up."""
    place = {}
    for row in rows:
        width = max(WIDTH.get(net, NARROW) for net in row)
        for net in row:
            place[net] = (y + width / 2, WIDTH.get(net, NARROW))
        y += width + SPACE
    return place, y - SPACE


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

    # Gate band of the NMOS row, then the row flipped with its strips up
    gate_n, y = band(GATE_ROWS[::-1], 0.0)
    n_y = y + ROW_CLEAR
    n_height = max(drawn[keys[pair[0]]].height for pair in COLUMNS)
    middle, y = band(MIDDLE, n_y + n_height + ROW_CLEAR)
    p_height = max(drawn[keys[pair[1]]].height for pair in COLUMNS)
    p_top = y + ROW_CLEAR + p_height
    gate_p, height = band(GATE_ROWS, p_top + ROW_CLEAR)

    # Units: rings aligned by column, NMOS on their rings, PMOS top-aligned
    columns, ring = [], 4.0
    for n_name, p_name, parts in COLUMNS:
        n_unit, p_unit = drawn[keys[n_name]], drawn[keys[p_name]]
        for _ in range(parts):
            n_pin = units.place(top, n_unit, ring + n_unit.outline[0], n_y, flip=True)
            p_pin = units.place(top, p_unit, ring + p_unit.outline[0], p_top - p_unit.height)
            columns.append(((by_name[n_name], n_pin), (by_name[p_name], p_pin)))
            last = ring + p_unit.outline[2]
            ring += max(n_unit.width, p_unit.width) + GAP
    rect(top, NWELL, 4.0 - 0.265, p_top - p_height, last, p_top)

    # Strips to the middle channel, gates to their own bands
    reach, jumper = {}, {}
    for index, column in enumerate(columns):
        for (device, pin), gates in zip(column, (gate_n, gate_p)):
            drain, gate, source = device["nodes"][:3]
            for net, strip in ((drain, "d"), (source, "s")):
                x, y = tap(top, pin(strip), middle[net][0])
                land(top, x, y, middle[net][0])
                reach.setdefault(("m", net), []).append(x)
            x, y = gate_via(top, pin("g"), pin("b"))
            land(top, x, y, gates[gate][0], 0.2)
            reach.setdefault(("n" if gates is gate_n else "p", gate), []).append(x)
            jumper.setdefault(gate, index)
    centre = [(pin("g")[0] + pin("g")[2]) / 2 for (_, pin), _ in columns]

    # Ring bars joined, then to the rails at the left end
    rail_x = {"vssa": 1.0, "vdda": 2.4}
    for side, rail in ((0, "vssa"), (1, "vdda")):
        bars = [column[side][1]("b") for column in columns]
        low, high = min(b[1] for b in bars), max(b[3] for b in bars)
        x = rail_x[rail]
        rect(top, MET1, x - 0.3, low, bars[-1][2], high)
        units.via(top, x, (low + high) / 2, 1, 4)
        rect(top, MET4, x - 0.3, min(low, middle[rail][0]), x + 0.3, max(high, middle[rail][0]))
        units.via(top, x, middle[rail][0], 3, 4)
        reach.setdefault(("m", rail), []).append(x)
        units.label(top, rail, MET4, x - 0.3, min(low, middle[rail][0]), x + 0.3,
                    min(low, middle[rail][0]) + 1.0)

    # Jumpers: gate tracks to the drain track at the first column driven.
    # The pass gate's vdda and vssa gates reach the rails in the middle.
    bands = {"n": gate_n, "m": middle, "p": gate_p}
    for net, index in jumper.items():
        x = centre[index + 1] if net == "vssa" else centre[index]
        used = [name for name in bands if (name, net) in reach]
        levels = [bands[name][net][0] for name in used]
        for level in levels:
            units.via(top, x, level, 3, 4)
        rect(top, MET4, x - 0.3, min(levels) - 0.25, x + 0.3, max(levels) + 0.25)
        for name in used:
            reach[(name, net)].append(x)
        if net == "clk":
            units.label(top, "clk", MET4, x - 0.3, min(levels) - 0.25, x + 0.3, max(levels) + 0.25)

    # Tracks, each from its first connection to its last
    for (band_name, net), xs in reach.items():
        level, width = bands[band_name][net]
        rect(top, MET3, min(xs) - 0.3, level - width / 2, max(xs) + 0.3, level + width / 2)

    # Output ports on metal4, over their own driver
    for net, index in OUTPUTS.items():
        level, width = middle[net]
        x = centre[index]
        units.via(top, x, level, 3, 4, 2, 2)
        units.label(top, net, MET4, x - 0.6, level - width / 2 + 0.1, x + 0.6, level + width / 2 - 0.1)

    units.write(library, top, ports, PICTURE)


if __name__ == "__main__":
    main()
