#!/usr/bin/env python3
# ============================================================================
# preamp.py: comparator preamplifier, drawn mirror-symmetric
# ============================================================================
import gdstk

import units

TOP     = "preamp"
PICTURE = units.ROOT / "doc" / "preamp_layout.png"

# ----------------------------------------------------------------------------
# Rules, um
# ----------------------------------------------------------------------------
TRACK, LEVEL, MARGIN = 0.40, 0.80, 1.00
SPINE, STUB          = 0.50, 0.20
VSSA_X, VDDA_X       = 19.0, 20.5

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------
# Left halves from the outside in. Each right half is the mirror image with
# every device swapped for its partner, so the n side and the p side see the
# same metal. Pair and cascodes read A B B A B A A B, so both devices share
# the row's centroid, and so do the two load strings.
# name, cut into, flip, pitch, left half, direction of d, g, s (+1 up)
ROWS = [
    ("tail",     2, True,  3.35, ["dummy", "xt1", "xt2", "xt3", "xt0"], (+1, -1, +1)),
    ("pair",     4, True,  2.85, ["dummy", "xm1", "xm2", "xm2", "xm1"], (+1, -1, -1)),
    ("cascode",  4, False, 2.85, ["dummy", "xc1", "xc2", "xc2", "xc1"], (-1, +1, -1)),
    ("load",     1, False, 3.46, ["dummy", "xrn1", "xrp3", "xrp2", "xrn0"], (+1, 0, +1)),
    ("switch",   1, False, 5.00, ["dummy", "xsn"], (-1, +1, -1)),
]

# Tracks of each channel, bottom to top. a/b names two nets on one level,
# one on each side of the axis. Channel k lies below row k.
CHANNELS = [
    ["nb_x", "nb"],
    ["vssa", "tail", "vssa", "inp", "inn", "vssa"],
    ["dn", "dp", "vssa", "outn", "outp", "vssa"],
    ["vdda"],
    ["outn/outp", "rn2/rp2", "rn1", "rp1", "midn/midp", "vdda"],
    ["speed_b"],
]

# Stubs of both nets of a group reach across both tracks, and their tracks
# and spines have one length, so that each side sees the same metal.
GROUPS = [("inp", "inn"), ("dn", "dp"), ("outn", "outp"), ("rn1", "rp1")]

# Spines on metal4, x of each
SPINES = {"outn": [-3.46], "outp": [3.46], "inp": [-5.70], "inn": [5.70], "nb": [0.0],
          "nb_x": [-3.35], "speed_b": [0.0]}

SWAP = {"xm1": "xm2", "xc1": "xc2", "xsn": "xsp", "dummy": "dummy",
        **{f"xt{k}": f"xt{k}" for k in range(4)},
        **{f"xrn{k}": f"xrp{k}" for k in range(4)}}
SWAP.update({v: k for k, v in SWAP.items()})


# ============================================================================
# Wiring
# ============================================================================
def via1(top, x, y, wide=False):
    """Via1 with pads that keep clear of the unit's strips and gate pad."""
    x, y = units.snap(x), units.snap(y)
    units.centred(top, units.VIA1, x, y, 0.15, 0.15)
    units.centred(top, units.MET1, x, y, 0.32 if wide else 0.26, 0.26 if wide else 0.32)
    units.centred(top, units.MET2, x, y, 0.26, 0.32)


def stub(top, x, y_pin, y_end, wide=False):
    x, y_pin = units.snap(x), units.snap(y_pin)
    via1(top, x, y_pin, wide)
    units.rect(top, units.MET2, x - STUB / 2, y_pin, x + STUB / 2, y_end)


def tie(top, pin, flip):
    """Dummy MOS: drain, gate and source joined to the guard ring on metal1."""
    d, s, g, b = pin("d"), pin("s"), pin("g"), pin("b")
    x0, x1 = min(d[0], s[0]), max(d[2], s[2])
    if flip:
        units.rect(top, units.MET1, x0, b[1], x1, d[1] + 0.3)
    else:
        units.rect(top, units.MET1, x0, d[3] - 0.3, x1, b[3])


def tie_resistor(top, pin, mirrored):
    one, two, b = pin("1"), pin("2"), pin("b")
    units.rect(top, units.MET1, one[0], one[3] - 0.3, one[2], b[3])
    x = two[2] - 0.3 if mirrored else two[0] + 0.3
    stub(top, x, (two[1] + two[3]) / 2, (b[1] + b[3]) / 2)
    via1(top, x, (b[1] + b[3]) / 2)


def build():
    ports, devices = units.subcircuit(TOP)
    by_name = {d["name"]: d for d in devices}
    keys = {}
    for name, parts, flip, pitch, left, directions in ROWS:
        for device in left[1:]:
            keys[device] = keys[SWAP[device]] = units.unit_of(by_name[device], parts)[0]
    library, drawn = units.generate(sorted(set(keys.values())), TOP)
    top = gdstk.Cell(TOP)
    library.add(top)

    # Rows and channels stacked from the bottom
    stubs, straps, y = [], [], 0.0
    channel_y = []
    for index, (name, parts, flip, pitch, left, directions) in enumerate(ROWS):
        channel_y.append(y + MARGIN)
        y += 2 * MARGIN + LEVEL * len(CHANNELS[index])
        order = left + [SWAP[d] for d in reversed(left)]
        unit = drawn[keys[left[1]]]
        x_start = -pitch * len(order) / 2 + (pitch - unit.width) / 2
        for slot, device in enumerate(order):
            mirrored = slot >= len(order) // 2
            pin = units.place(top, unit, units.snap(x_start + slot * pitch), y, flip=flip,
                              mirror=mirrored)
            straps.append((index, pin("b")))
            if device == "dummy":
                (tie_resistor(top, pin, mirrored) if name == "load" else tie(top, pin, flip))
                continue
            nodes = by_name[device]["nodes"]

            # Both resistor pins go up, the lower one on metal2 over the body
            if name == "load":
                for terminal, net, inner in (("1", nodes[0], False), ("2", nodes[1], True)):
                    rect = pin(terminal)
                    x = rect[2] - 0.3 if inner == mirrored else rect[0] + 0.3
                    stubs.append((index + 1, net, x, (rect[1] + rect[3]) / 2, False))
                continue
            for terminal, net, direction in zip("dgs", nodes[:3], directions):
                rect = pin(terminal)
                x = (rect[0] + rect[2]) / 2
                if terminal == "g":
                    y_pin, wide = (rect[1] + rect[3]) / 2, True
                else:
                    toward_gate = (pin("g")[1] > rect[1]) == (direction > 0)
                    inset = 0.16 + (0.5 if toward_gate else 0.0)
                    y_pin, wide = (rect[3] - inset if direction > 0 else rect[1] + inset), False
                stubs.append((index + (direction > 0), net, x, y_pin, wide))
        y += unit.height
    channel_y.append(y + MARGIN)
    height = y + 2 * MARGIN + LEVEL * len(CHANNELS[-1])

    # Tracks as (net, y): channel
    tracks = {}
    for channel, levels in enumerate(CHANNELS):
        for level, names in enumerate(levels):
            for net in names.split("/"):
                tracks[(net, channel_y[channel] + LEVEL * (level + 0.5))] = channel
    group_of = {net: group for group in GROUPS for net in group}

    def nearest(net, channel, y_pin):
        return min((y for (n, y), c in tracks.items() if n == net and c == channel),
                   key=lambda y: abs(y - y_pin))

    # Stubs to their tracks, reaching across the group's tracks
    extent = {key: [] for key in tracks}
    for channel, net, x, y_pin, wide in stubs:
        x, y_pin = units.snap(x), units.snap(y_pin)
        y_track = nearest(net, channel, y_pin)
        ends = [nearest(n, channel, y_pin) for n in group_of.get(net, (net,))]
        far = max(ends) if y_pin < y_track else min(ends)
        stub(top, x, y_pin, far + (0.185 if far > y_pin else -0.185), wide)
        units.centred(top, units.MET2, x, y_track, 0.28, 0.37)
        units.centred(top, units.VIA2, x, y_track, 0.20, 0.20)
        extent[(net, y_track)].append(x)

    # Tracks reach their spines, and the tracks of a group have one length
    edges = {"vssa": VSSA_X, "vdda": VDDA_X}
    for (net, y_track), xs in extent.items():
        xs += SPINES.get(net, []) + ([-edges[net], edges[net]] if net in edges else [])
    for (net, y_track), channel in tracks.items():
        xs = list(extent[(net, y_track)])
        for member in group_of.get(net, (net,)):
            for (n, y), c in tracks.items():
                if n == member and c == channel and y != y_track:
                    xs += extent[(n, y)]
        units.rect(top, units.MET3, min(xs) - 0.4, y_track - TRACK / 2, max(xs) + 0.4,
                   y_track + TRACK / 2)

    labels = {}
    for net, xs in list(SPINES.items()) + [(n, [-x, x]) for n, x in edges.items()]:
        ys = [y for (n, y) in tracks if n in group_of.get(net, (net,))]
        y0, y1 = min(ys) - 1.0, max(ys) + 1.0
        if net in edges:
            y0, y1 = 0.0, height
        for x in xs:
            units.spine(top, x, y0, y1, [y_track for (n, y_track) in tracks if n == net], SPINE)
        labels[net] = (xs[0] - SPINE / 2, y0, xs[0] + SPINE / 2, y1)

    # Guard rings: one metal1 strap a row, to the supply spines
    for index in range(len(ROWS)):
        bars = [b for i, b in straps if i == index]
        x_edge = edges["vdda" if ROWS[index][0] == "switch" else "vssa"]
        y0, y1 = bars[0][1], bars[0][3]
        units.rect(top, units.MET1, -x_edge, y0, x_edge, y1)
        for x in (-x_edge, x_edge):
            units.via(top, x, (y0 + y1) / 2, 1, 4)

    for port in ports:
        units.label(top, port, units.MET4, *labels[port])
    units.write(library, top, ports, PICTURE)


if __name__ == "__main__":
    build()
