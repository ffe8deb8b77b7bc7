#!/usr/bin/env python3
# ============================================================================
# latch.py: StrongARM latch with set-reset hold, mirrored core
# ============================================================================
import gdstk

import units

TOP     = "latch"
PICTURE = units.ROOT / "doc" / "latch_layout.png"

# ----------------------------------------------------------------------------
# Rules, um
# ----------------------------------------------------------------------------
TRACK, LEVEL, MARGIN = 0.40, 0.80, 0.50
SPINE, STUB          = 0.50, 0.20
GAP                  = {"nfet": 0.50, "pfet": 0.30}
VSSA_X, VDDA_X       = 21.0, 22.0
PITCH                = {"pair": 2.55, "ncross": 2.55, "pcross": 2.55}

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------
# Input pair and both cross pairs are cut in four and run A B B A | B A A B,
# so each pair has its centroid on the axis and the on half is the mirror
# image of the op half. The core rows stand on one pitch, and each column
# holds the same nets in every row, so that stubs from facing rows meet only
# on tracks of one net. Buffers and resets stand beside the cross pairs,
# xb1n under xb1p.
PAIRS = [("xm1", "xm2"), ("xm3", "xm4"), ("xm5", "xm6"), ("xr1", "xr2"), ("xr3", "xr4"),
         ("xb1n", "xb2n"), ("xb1p", "xb2p")]
SWAP  = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}


def mirrored(left):
    return left + [SWAP.get(entry, entry) for entry in reversed(left)]


# name, flip, strapped guard rings, units from the left
ROWS = [
    ("pair",   True,  True,  mirrored(["dummy:xm1", "xm1", "xm2", "xm2", "xm1", "xm0"])),
    ("ncross", True,  True,  mirrored(["xb1n", "dummy:xm3", "xm3", "xm4", "xm4", "xm3"])),
    ("pcross", False, False, mirrored(["xr3", "xr1", "xb1p", "dummy:xm5", "xm5", "xm6", "xm6",
                                       "xm5"])),
    ("nor_n",  True,  True,  ["xa4n", "xa3n", "xc3n", "xc4n", "xo2n", "xo3n", "xo3n"]),
    ("nor_p",  False, True,  ["xa1p", "xa2p", "xc2p", "xc1p", "xo1p", "xo1p"]),
]
# Rows whose sources leave past the gates, with the gate via moved aside
SPLIT = {"ncross", "pcross"}

PARTS = {"xm0": 2, "xm1": 4, "xm2": 4, "xm3": 4, "xm4": 4, "xm5": 4, "xm6": 4, "xo1p": 2, "xo3n": 2}

# Tracks of each channel, bottom to top. a/b puts a on the left of the axis
# and b on the right, a/b/c/d likewise. on and op swap levels at the axis, so
# that each sees both levels over one half.
CHANNELS = [
    [],
    ["clk", "tail", "vssa", "inp", "inn", "vssa", "xp", "xn", "vssa"],
    ["on/op", "onb/opb/xp/xn", "op/on"],
    ["vdda", "clk"],
    ["vssa", "onb/opb", "x", "y", "q", "x", "y", "q", "sa/sc", "onb/opb", "vdda"],
    [],
]

# Stubs of both nets of a group reach across both tracks, and each track
# of a group also covers the mirror image of its partner's extent.
GROUPS = [("inp", "inn"), ("xp", "xn"), ("on", "op")]

# Spines on metal4, x of each
SPINES = {"clk": [0.0], "xp": [-19.35], "xn": [19.35], "inp": [-5.0], "inn": [5.0],
          "x": [-6.25], "y": [6.25], "onb": [-7.5], "opb": [7.5], "q": [8.75]}

# Crossover: on changes level on metal2 at ON_JUMP, and op passes under it on
# metal1 from its upper track at OP_JUMP[0] to its lower one at OP_JUMP[1].
ON_JUMP, OP_JUMP = -0.6, (-2.55, 0.5)


# ============================================================================
# Wiring
# ============================================================================
def via1(top, x, y, wide=False):
    """Via1 with pads that keep clear of the unit's strips and gate pad."""
    x, y = units.snap(x), units.snap(y)
    units.centred(top, units.VIA1, x, y, 0.15, 0.15)
    units.centred(top, units.MET1, x, y, 0.32 if wide else 0.26, 0.26 if wide else 0.32)
    units.centred(top, units.MET2, x, y, 0.26, 0.32)


def via2(top, x, y):
    units.centred(top, units.MET2, x, y, 0.28, 0.37)
    units.centred(top, units.VIA2, x, y, 0.20, 0.20)


def tie(top, pin, flip):
    """Dummy MOS: drain, gate and source joined to the guard ring on metal1."""
    d, s, b = pin("d"), pin("s"), pin("b")
    x0, x1 = min(d[0], s[0]), max(d[2], s[2])
    y0, y1 = (b[1], d[1] + 0.3) if flip else (d[3] - 0.3, b[3])
    units.rect(top, units.MET1, x0, y0, x1, y1)


def side(index, net, above):
    """Channel beside row `index` on the given side, else across the row."""
    for channel in (index + above, index + 1 - above):
        if any(net in names.split("/") for names in CHANNELS[channel]):
            return channel
    raise SystemExit(f"layout: no track of {net} beside row {index}")


def build():
    ports, devices = units.subcircuit(TOP)
    by_name = {d["name"]: d for d in devices}

    def device_of(entry):
        return by_name[entry.split(":")[-1]]

    keys = {e: units.unit_of(device_of(e), PARTS.get(e.split(":")[-1]))[0]
            for *_, order in ROWS for e in order}
    library, drawn = units.generate(sorted(set(keys.values())), TOP)
    top = gdstk.Cell(TOP)
    library.add(top)

    # Rows and channels stacked from the bottom
    stubs, straps, channel_y, y = [], {}, [], 0.0
    for index, (name, flip, strapped, order) in enumerate(ROWS):
        channel_y.append(y + MARGIN)
        y += 2 * MARGIN + LEVEL * len(CHANNELS[index])
        kind = "pfet" if "pfet" in device_of(order[0])["model"] else "nfet"
        width = max(drawn[keys[e]].width for e in order)
        height = max(drawn[keys[e]].height for e in order)
        pitch = max(width + GAP[kind], PITCH.get(name, 0.0))
        if kind == "pfet":
            span = pitch * len(order) / 2
            units.rect(top, units.NWELL, -span, y, span, y + height)
        for slot, entry in enumerate(order):
            unit = drawn[keys[entry]]
            mirrored = slot >= len(order) // 2
            x = units.snap(-pitch * len(order) / 2 + slot * pitch + (pitch - unit.width) / 2)
            # Strapped rows line up their guard rings, the others their pins
            low = flip if strapped else not flip
            pin = units.place(top, unit, x, y if low else y + height - unit.height, flip=flip,
                              mirror=mirrored)
            ring, b = "vdda" if kind == "pfet" else "vssa", pin("b")
            x_ring, y_ring = b[0] + 0.15 if mirrored else b[2] - 0.15, units.snap((b[1] + b[3]) / 2)
            if strapped:
                straps[index] = (kind, b)
            elif entry.startswith("dummy"):
                stubs.append((side(index, ring, flip), ring, x_ring, y_ring, True))
            if entry.startswith("dummy"):
                tie(top, pin, flip)
                continue
            # Gate: a metal2 jog into the gap on the drain side, then along it
            d, g, s = (pin(t) for t in "dgs")
            nodes = device_of(entry)["nodes"]
            x_gate, y_gate = units.snap((g[0] + g[2]) / 2), units.snap((g[1] + g[3]) / 2)
            if name in SPLIT:
                x_gate += -0.16 if d[0] < g[0] else 0.16
            x_gap = units.snap(x - (pitch - unit.width) / 2 if d[0] < g[0] else
                               x + unit.width + (pitch - unit.width) / 2)
            via1(top, x_gate, y_gate, wide=True)
            reach = STUB / 2 if x_gap > x_gate else -STUB / 2
            units.rect(top, units.MET2, x_gate, y_gate - STUB / 2, x_gap + reach, y_gate + STUB / 2)
            stubs.append((side(index, nodes[1], flip), nodes[1], x_gap, y_gate, False))
            for rect, net, away in ((d, nodes[0], flip), (s, nodes[2], flip != (name in SPLIT))):
                channel = side(index, net, away)
                y_pin = rect[3] - 0.16 if channel > index else rect[1] + 0.16
                stubs.append((channel, net, (rect[0] + rect[2]) / 2, y_pin, True))

            # Unstrapped guard ring: a via where the source stub crosses it
            if not strapped:
                via1(top, (s[0] + s[2]) / 2, y_ring, wide=True)
        y += height
    channel_y.append(y + MARGIN)
    height = y + 2 * MARGIN + LEVEL * len(CHANNELS[-1])

    # Tracks as (net, y): channel, and the side of the axis of a shared one
    tracks, shared = {}, {}
    for channel, levels in enumerate(CHANNELS):
        for level, names in enumerate(levels):
            y_track = channel_y[channel] + LEVEL * (level + 0.5)
            for index, net in enumerate(names.split("/")):
                tracks[(net, y_track)] = channel
                if "/" in names:
                    shared[(net, y_track)] = index % 2 * 2 - 1
    group_of = {net: group for group in GROUPS for net in group}

    def nearest(net, channel, y_pin, x):
        ys = [y for (n, y), c in tracks.items() if n == net and c == channel]
        if len({shared.get((net, y)) for y in ys}) > 1:
            ys = [y for y in ys if shared[(net, y)] * x > 0]
        return min(ys, key=lambda y: abs(y - y_pin))

    # Stubs to their tracks, reaching across the group's tracks
    extent = {key: [] for key in tracks}
    for channel, net, x, y_pin, strip in stubs:
        x, y_pin = units.snap(x), units.snap(y_pin)
        y_track = nearest(net, channel, y_pin, x)
        ends = [nearest(n, channel, y_pin, x) for n in group_of.get(net, (net,))]
        far = max(ends) if y_pin < y_track else min(ends)
        y_end = far + (0.185 if far > y_pin else -0.185)
        if strip:
            via1(top, x, y_pin)
            units.rect(top, units.MET2, x - STUB / 2, y_pin, x + STUB / 2, y_end)
        else:
            units.rect(top, units.MET2, x - STUB / 2, min(y_pin - STUB / 2, y_end), x + STUB / 2,
                       max(y_pin + STUB / 2, y_end))
        via2(top, x, y_track)
        extent[(net, y_track)].append(x)

    # Crossover of on and op
    low, high = sorted(y for (n, y) in shared if n == "on")
    for net, y_track, x in (("on", low, ON_JUMP), ("on", high, ON_JUMP), ("op", high, OP_JUMP[0]),
                            ("op", low, OP_JUMP[1])):
        extent[(net, y_track)].append(x)
    units.rect(top, units.MET2, ON_JUMP - STUB / 2, low, ON_JUMP + STUB / 2, high)
    via2(top, ON_JUMP, low)
    via2(top, ON_JUMP, high)
    units.via(top, OP_JUMP[0], high, 1, 3)
    units.via(top, OP_JUMP[1], low, 1, 3)
    units.rect(top, units.MET1, OP_JUMP[0] - 0.16, high - 0.16, OP_JUMP[1] + 0.16, high + 0.16)
    units.rect(top, units.MET1, OP_JUMP[1] - 0.16, low - 0.16, OP_JUMP[1] + 0.16, high + 0.16)

    # Tracks reach their spines and the mirror of their partner's extent
    edges = {"vssa": VSSA_X, "vdda": VDDA_X}
    for (net, y_track), xs in extent.items():
        xs += SPINES.get(net, []) + ([-edges[net], edges[net]] if net in edges else [])
    for (net, y_track), channel in tracks.items():
        xs = list(extent[(net, y_track)])
        for (n, y), c in tracks.items():
            if n in group_of.get(net, (net,)) and c == channel and y != y_track and \
                    not {(net, y_track), (n, y)} & shared.keys():
                xs += extent[(n, y)] if n == net else [-x for x in extent[(n, y)]]
        units.rect(top, units.MET3, min(xs) - 0.4, y_track - TRACK / 2, max(xs) + 0.4,
                   y_track + TRACK / 2)

    labels = {}
    for net, xs in list(SPINES.items()) + [(n, [-x, x]) for n, x in edges.items()]:
        ys = [y for (n, y) in tracks if n in group_of.get(net, (net,))]
        y0, y1 = (0.0, height) if net in edges else (min(ys) - 0.4, max(ys) + 0.4)
        for x in xs:
            units.spine(top, x, y0, y1, [y_track for (n, y_track) in tracks if n == net], SPINE)
        labels[net] = (xs[0] - SPINE / 2, y0, xs[0] + SPINE / 2, y1)

    # Guard rings: one metal1 strap a row, to the supply spines
    for kind, b in straps.values():
        x_edge = edges["vdda" if kind == "pfet" else "vssa"]
        units.rect(top, units.MET1, -x_edge, b[1], x_edge, b[3])
        for x in (-x_edge, x_edge):
            units.via(top, x, (b[1] + b[3]) / 2, 1, 4)

    for port in ports:
        units.label(top, port, units.MET4, *labels[port])
    units.write(library, top, ports, PICTURE)


if __name__ == "__main__":
    build()
