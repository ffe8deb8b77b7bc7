#!/usr/bin/env python3
# ============================================================================
# ladder.py: draws the reference ladder as one straight string
# ============================================================================
import gdstk

from units import MET1, MET2, ROOT, VIA1, centred, generate, label, rect, snap, subcircuit, unit_of, write

PICTURE = ROOT / "doc" / "ladder_layout.png"
TOP     = "ladder"
GROUND  = "vssa"

# ----------------------------------------------------------------------------
# Wiring rules, um
# ----------------------------------------------------------------------------
VIA1_SIZE    = 0.15
VIA1_PITCH   = 0.32
VIA1_INSET   = 0.10
STRAP_HEIGHT = 0.60
RAIL_WIDTH   = 2.00
RAIL_CLEAR   = 0.50
END_BAR      = 2.00
PORT_WIDTH   = 1.00
PORT_REACH   = 1.50
UNIT_GAP     = 0.50


# ============================================================================
# String
# ============================================================================
def string(devices):
    """Units in string order, each as (nodes, unit, flipped).

    A unit is flipped when its first node must sit at the bottom, so that
    the net it shares with the unit before it stays on the same side and
    every tap is one short strap.
    """
    side, placed = {}, []
    for device in devices:
        first, second = device["nodes"][:2]
        if first in side:
            flipped = side[first] == "bottom"
        elif second in side:
            flipped = side[second] == "top"
        else:
            flipped = False
        side[first], side[second] = ("bottom", "top") if flipped else ("top", "bottom")
        unit, count = unit_of(device)
        placed += [(device["nodes"], unit, flipped)] * count

    # End dummies with every terminal on ground
    first, last = placed[0], placed[-1]
    return [([GROUND] * 3, first[1], first[2])] + placed + [([GROUND] * 3, last[1], last[2])]


# ============================================================================
# Drawing
# ============================================================================
def via_field(cell, x0, y0, x1, y1):
    """Via1 array filling a contact pad, with metal2 over it."""
    columns = max(1, int((x1 - x0 - 2 * VIA1_INSET - VIA1_SIZE) // VIA1_PITCH) + 1)
    rows = max(1, int((y1 - y0 - 2 * VIA1_INSET - VIA1_SIZE) // VIA1_PITCH) + 1)
    x, y = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
    for i in range(columns):
        for j in range(rows):
            centred(cell, VIA1, snap(x + (i - (columns - 1) / 2) * VIA1_PITCH),
                    snap(y + (j - (rows - 1) / 2) * VIA1_PITCH), VIA1_SIZE, VIA1_SIZE)
    rect(cell, MET2, x0, y0, x1, y1)


def draw(ports, row, library, units):
    top = gdstk.Cell(TOP)
    library.add(top)

    # Units side by side, each centred on y = 0
    x, pads, guards, low, high = 0.0, {}, [], 0.0, 0.0
    for nodes, unit, flipped in row:
        cell, outline = units[unit].cell, units[unit].outline
        origin_x = snap(x - outline[0])
        middle = (outline[1] + outline[3]) / 2
        origin_y = snap(middle if flipped else -middle)
        sign = -1 if flipped else 1
        top.add(gdstk.Reference(cell, (origin_x, origin_y), x_reflection=flipped))
        low = min(low, origin_y + sign * outline[1], origin_y + sign * outline[3])
        high = max(high, origin_y + sign * outline[1], origin_y + sign * outline[3])

        def placed(shape):
            ys = (origin_y + sign * shape[1], origin_y + sign * shape[3])
            return (origin_x + shape[0], min(ys), origin_x + shape[2], max(ys))

        terminals = dict(zip("12b", nodes))
        for terminal, shape in units[unit].pins.items():
            if terminal == "b":
                guards.append(placed(shape))
            else:
                pads.setdefault(terminals[terminal], []).append(placed(shape))
        x = origin_x + outline[2] + UNIT_GAP
    width = x - UNIT_GAP

    # Ground rails above and below, joined by bars at both ends
    top_rail = (snap(high + RAIL_CLEAR), snap(high + RAIL_CLEAR + RAIL_WIDTH))
    bottom_rail = (snap(low - RAIL_CLEAR - RAIL_WIDTH), snap(low - RAIL_CLEAR))
    left, right = snap(-END_BAR - RAIL_CLEAR), snap(width + RAIL_CLEAR + END_BAR)
    rect(top, MET1, left, top_rail[0], right, top_rail[1])
    rect(top, MET1, left, bottom_rail[0], right, bottom_rail[1])
    rect(top, MET1, left, bottom_rail[0], left + END_BAR, top_rail[1])
    rect(top, MET1, right - END_BAR, bottom_rail[0], right, top_rail[1])

    # Guard rings to the nearer rail
    for x0, y0, x1, y1 in guards:
        if y0 + y1 > 0:
            rect(top, MET1, x0, y0, x1, top_rail[0])
        else:
            rect(top, MET1, x0, bottom_rail[1], x1, y1)

    # Ground contacts straight to the rails
    for x0, y0, x1, y1 in pads.pop(GROUND, []):
        if y0 + y1 > 0:
            rect(top, MET1, x0, y0, x1, top_rail[0])
        else:
            rect(top, MET1, x0, bottom_rail[1], x1, y1)

    # One metal2 strap a net, through the overlap of its pads
    straps = {}
    for net, shapes in pads.items():
        sides = {y0 + y1 > 0 for _, y0, _, y1 in shapes}
        y0, y1 = max(s[1] for s in shapes), min(s[3] for s in shapes)
        if len(sides) != 1 or y1 - y0 < STRAP_HEIGHT:
            raise SystemExit(f"layout: the pads of {net} are not on one side of the string")
        for shape in shapes:
            via_field(top, *shape)
        middle = snap((y0 + y1) / 2)
        strap = (min(s[0] for s in shapes), middle - STRAP_HEIGHT / 2,
                 max(s[2] for s in shapes), middle + STRAP_HEIGHT / 2)
        rect(top, MET2, *strap)
        straps[net] = strap

    # Ports: taps leave the string on metal2 past the rail on their side
    for port in ports:
        if port == GROUND:
            label(top, port, MET1, left, top_rail[0], right, top_rail[1])
            continue
        if port not in straps:
            raise SystemExit(f"layout: port {port} has no device pin")
        x0, y0, x1, y1 = straps[port]
        x = snap((x0 + x1) / 2)
        if y0 + y1 > 0:
            end = (top_rail[1] + RAIL_CLEAR, top_rail[1] + RAIL_CLEAR + PORT_REACH)
            rect(top, MET2, x - PORT_WIDTH / 2, y0, x + PORT_WIDTH / 2, end[1])
        else:
            end = (bottom_rail[0] - RAIL_CLEAR - PORT_REACH, bottom_rail[0] - RAIL_CLEAR)
            rect(top, MET2, x - PORT_WIDTH / 2, end[0], x + PORT_WIDTH / 2, y1)
        label(top, port, MET2, x - PORT_WIDTH / 2, end[0], x + PORT_WIDTH / 2, end[1])
    return top


# ============================================================================
# Main
# ============================================================================
def main():
    ports, devices = subcircuit(TOP)
    row = string(devices)
    library, units = generate([unit for _, unit, _ in row], TOP)
    top = draw(ports, row, library, units)
    write(library, top, ports, PICTURE, width=10.0)
    print(f"layout: {len(row)} units in one string")


if __name__ == "__main__":
    main()
