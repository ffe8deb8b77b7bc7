#!/usr/bin/env python3
# ============================================================================
# bias.py: draws the bias block from the kit's unit devices
# ============================================================================
import gdstk

import units
from units import MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3, centred, rect

PICTURE = units.ROOT / "doc" / "bias_layout.png"

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------
# "dummy" is a unit of the row's size with every terminal on its rail. The
# input diode sits in the middle of its ten copies and the preamp line diodes
# of the same size close the row. In the PMOS row each drain group keeps its
# centroid near the middle.
ROWS = [
    ["xcf", "xcfx", "xcp", "xcpx"],
    ["dummy", "xdfx", "xdfxb", "xdf", "xdfxc", "dummy"],
    ["dummy", "xdp", "xmr0", "xmr1", "xmr2", "xmr3", "xmr4", "xmin",
     "xmr5", "xmr6", "xmr7", "xmr8", "xmr9", "xdpx", "dummy"],
    ["xkfx", "xinn", "xkpx"],
    ["xsfx", "xhfx", "xinp", "xhpx", "xspx"],
    ["dummy", "xpfx0", "xpd0", "xpfx1", "xpp0", "xpd1", "xpfx2", "xppx0", "xpd2", "xpfx3", "xpf0",
     "xpd3", "xpp1", "xpfx4", "xppx1", "xpd4", "xpf1", "xpfx5", "xpd5", "xppx2", "xpfx6", "xpp2",
     "xpd6", "xpf2", "xpfx7", "xpd7", "xpfx8", "dummy"],
]

# Tracks of each channel, bottom to top. Channel c lies under row c: the
# lower part takes the gates and guard rings of row c - 1, the upper part the
# drains and sources of row c.
CHANNELS = [
    ["|", "vssa"],
    ["nb_fold", "nb_fold_x", "nb_pre", "nb_pre_x", "vssa", "|", "nb_fold", "nb_fold_x", "vssa"],
    ["nb_fold", "nb_fold_x", "vssa", "|", "nb_pre", "pg", "ibias", "nb_pre_x", "vssa"],
    ["nb_pre", "ibias", "nb_pre_x", "vssa", "|", "nb_fold_x", "speed_b", "nb_pre_x", "vssa"],
    ["speed_b", "speed", "vssa", "|", "ffx", "nb_fold_x", "speed_b", "vdda", "fpx", "nb_pre_x"],
    ["speed_b", "speed", "vdda", "|", "pg", "nb_fold", "ffx", "nb_pre", "fpx", "vdda"],
    ["pg", "vdda"],
]

# Metal-4 spines left of the rows, one a net, from the rows outward
SPINES = ["vssa", "vdda", "ibias", "speed", "speed_b", "pg", "nb_fold", "nb_fold_x", "ffx",
          "nb_pre", "nb_pre_x", "fpx"]

# ----------------------------------------------------------------------------
# Rules, um
# ----------------------------------------------------------------------------
UNIT_GAP   = {"nfet": 0.50, "pfet": 1.50}
ROW_MARGIN = 1.20
TRACK      = 0.50
RAIL       = 1.00
TRACK_GAP  = 0.50
SPINE      = 0.60
SPINE_GAP  = 1.50
PAD1       = (0.26, 0.32)
PAD2       = (0.28, 0.37)
STUB       = 0.20


def width_of(net):
    return RAIL if net in ("vdda", "vssa") else TRACK


def main():
    ports, devices = units.subcircuit("bias")
    by_name = {d["name"]: d for d in devices}
    placed = [name for row in ROWS for name in row if name != "dummy"]
    if sorted(placed) != sorted(by_name):
        raise SystemExit(f"layout: bias rows and schematic differ: {set(placed) ^ set(by_name)}")

    # Units, one a device
    keys = {name: units.unit_of(by_name[name])[0] for name in placed}
    library, drawn = units.generate(list(keys.values()), "bias")
    top = gdstk.Cell("bias")
    library.add(top)

    # Channel heights and row bases
    tracks, y, bases = {}, 0.0, []
    for c, channel in enumerate(CHANNELS):
        half = "up"
        for net in channel:
            if net == "|":
                half, y = "down", y + ROW_MARGIN
                continue
            tracks[(c, half, net)] = y + width_of(net) / 2
            y += width_of(net) + TRACK_GAP
        if c < len(ROWS):
            row_units = [drawn[keys[n]] for n in ROWS[c] if n != "dummy"]
            y += ROW_MARGIN
            bases.append(y)
            y += max(u.height for u in row_units) + ROW_MARGIN
    height = y

    # Place each row centred on x = 0 and collect its pins
    pins = []
    for r, row in enumerate(ROWS):
        first = next(n for n in row if n != "dummy")
        kind = "pfet" if "pfet" in by_name[first]["model"] else "nfet"
        rail = "vdda" if kind == "pfet" else "vssa"
        entries = [(n, drawn[keys[first if n == "dummy" else n]]) for n in row]
        span = sum(u.width for _, u in entries) + UNIT_GAP[kind] * (len(entries) - 1)
        x = units.snap(-span / 2)
        for name, unit in entries:
            pin = units.place(top, unit, x, bases[r])
            nodes = [rail] * 4 if name == "dummy" else by_name[name]["nodes"]
            for terminal, net in zip("dgsb", nodes):
                up = terminal in "gb"
                pins.append((pin(terminal), net, (r + 1, "up", net) if up else (r, "down", net), up))
            x += unit.width + UNIT_GAP[kind]

    # Stubs: metal2 from each pin to its track
    reach = {}
    for (x0, y0, x1, y1), net, track, up in pins:
        if track not in tracks:
            raise SystemExit(f"layout: bias has no track for {track}")
        x = units.snap(x1 - 0.25) if up and x1 - x0 > 1.0 else units.snap((x0 + x1) / 2)
        pad_y = units.snap(y1 - PAD1[1] / 2 if up and y1 - y0 >= PAD1[1] else y0 + PAD1[1] / 2)
        centred(top, MET1, x, pad_y, *PAD1)
        centred(top, VIA1, x, pad_y, 0.15, 0.15)
        centred(top, MET2, x, pad_y, *PAD1)
        rect(top, MET2, x - STUB / 2, pad_y, x + STUB / 2, tracks[track])
        centred(top, MET2, x, tracks[track], *PAD2)
        centred(top, VIA2, x, tracks[track], 0.2, 0.2)
        reach.setdefault(track, []).append(x)

    # Spines and tracks
    left = min(x for xs in reach.values() for x in xs)
    for index, net in enumerate(SPINES):
        x = units.snap(left - 3.0 - index * (SPINE + SPINE_GAP))
        ys = [tracks[t] for t in reach if t[2] == net]
        low, high = min(ys) - 1.0, max(ys) + 1.0
        rect(top, MET4, x - SPINE / 2, low, x + SPINE / 2, high)
        for track in (t for t in reach if t[2] == net):
            ty, w = tracks[track], width_of(net)
            rect(top, MET3, x - 0.5, ty - w / 2, max(reach[track]) + 0.5, ty + w / 2)
            for i in range(max(1, int((w - 0.3) // 0.4))):
                centred(top, VIA3, x, ty + (i - (max(1, int((w - 0.3) // 0.4)) - 1) / 2) * 0.4, 0.2, 0.2)
        if net in ports:
            units.label(top, net, MET4, x - SPINE / 2, low, x + SPINE / 2, high)

    units.write(library, top, ports, PICTURE)
    print(f"layout: bias spans {height:.1f} um of rows and channels")


if __name__ == "__main__":
    main()
