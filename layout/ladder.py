#!/usr/bin/env python3
# ============================================================================
# ladder.py: draws the reference ladder as one straight string
# ============================================================================
import gdstk

from drawing import (BUILD, CELLS, GDS, GROUND, MET1, MET2, ROOT, UNIT_GAP, VIA1, VIA1_SIZE, centred,
                     dummy, flatten, generate, picture, read_subcircuits, read_unit, rect, snap, split)

PICTURE = ROOT / "doc" / "ladder_layout.png"
TOP     = "ladder"

MET1_PIN, MET1_LABEL = (68, 16), (68, 5)
MET2_PIN, MET2_LABEL = (69, 16), (69, 5)

# ----------------------------------------------------------------------------
# Wiring rules, um
# ----------------------------------------------------------------------------
VIA1_PITCH   = 0.32
VIA1_INSET   = 0.10
STRAP_HEIGHT = 0.60
RAIL_WIDTH   = 2.00
RAIL_CLEAR   = 0.50
END_BAR      = 2.00
PORT_WIDTH   = 1.00
PORT_REACH   = 1.50


# ============================================================================
# String
# ============================================================================
def string(devices):
    """Units in string order, each as (entry, flipped).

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
        placed += [(entry, flipped) for entry in split(device)]

    ends = placed[0], placed[-1]
    return [(dummy(ends[0][0]), ends[0][1])] + placed + [(dummy(ends[1][0]), ends[1][1])]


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
    for (device, unit, _), flipped in row:
        cell, outline, pins = units[unit]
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

        terminals = dict(zip("12b", device["nodes"]))
        for terminal, shape, _, _ in pins:
            if terminal == "b":
                guards.append(placed(shape))
            else:
                pads.setdefault(terminals[terminal], []).append(placed(shape))
        x = origin_x + outline[2] + UNIT_GAP["res"]
    width = x - UNIT_GAP["res"]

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

    # Dummy contacts straight to the rails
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
            rect(top, MET1_PIN, left, top_rail[0], right, top_rail[1])
            top.add(gdstk.Label(port, ((left + right) / 2, sum(top_rail) / 2),
                                layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))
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
        rect(top, MET2_PIN, x - PORT_WIDTH / 2, end[0], x + PORT_WIDTH / 2, end[1])
        top.add(gdstk.Label(port, (x, sum(end) / 2), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    return top, right - left, top_rail[1] - bottom_rail[0] + 2 * (RAIL_CLEAR + PORT_REACH)


# ============================================================================
# Main
# ============================================================================
def main():
    subcircuits = read_subcircuits([CELLS / f"{TOP}.spice"])
    ports = subcircuits[TOP][0]
    devices = flatten(subcircuits, TOP, "", {p: p for p in ports})
    row = string(devices)

    drawn = sorted({unit for (_, unit, _), _ in row})
    folder = generate(drawn, BUILD / f"units_{TOP}")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    units = {unit: read_unit(library, folder, unit) for unit in drawn}
    top, width, height = draw(ports, row, library, units)

    path = GDS / f"{TOP}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    picture(top, PICTURE, TOP, width=10.0)
    print(f"layout: {path.relative_to(ROOT)}, {width:.1f} x {height:.1f} um, {len(row)} units in one string")


if __name__ == "__main__":
    main()
