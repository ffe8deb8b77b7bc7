#!/usr/bin/env python3
# ============================================================================
# folding_core.py: four folders and the interpolator ring
# ============================================================================
import gdstk

import units
from folder import (CHANNELS, EDGE, FILES, SLOTS, SPINE, TRACK, WIDTH, channel, folder, frame, lay_tracks, spine,
                    stub, tie)
from units import MET1, MET3, MET4, label, rect, snap

PICTURE  = units.ROOT / "doc" / "folding_core_layout.png"
RING_GAP = 1.00

# Tracks below, between and above the ring's two pairs of rows
CHANNELS.update({
    "ring0":   ["ph0n", "ph4n", "ph8n"],
    "ring1":   ["ph4p", "ph8p", "ph0p", "ph12n", "ph8n"],
    "ring2":   ["ph0n", "ph12p", "ph8p"],
})

# Ladder taps take their ports this far below the folders, um
TAP_DROP = 2.00

# Folders 0 and 2 drive the ends of the ring rows and folders 1 and 3 their
# middles, hence this order from left to right.
ORDER = ["xf0", "xf1", "xf3", "xf2"]


# ============================================================================
# Interpolator ring
# ============================================================================
def ring(top, drawn, devices, y, ys, labels):
    """Four rows of the ring over the folders; returns their bars and taps."""
    by_name = {d["name"]: d for d in devices}
    key = units.unit_of(by_name["xrp0"])[0]
    unit, pitch, rows_y = drawn[key], 3 * WIDTH / 7, []
    for index in range(3):
        y = channel(f"ring{index}", y, ys)
        if index < 2:
            rows_y += [y, y + unit.height + RING_GAP]
            y += 2 * unit.height + RING_GAP

    # Each N row lies under its P row, mirrored about the horizontal line
    # between them, so rn_i sits below rp_i. A gradient along x then scales
    # both strings alike and no phase moves its crossing. The upper pair of
    # rows runs the ring back from ph0n, which keeps ph0 and ph8 at the row
    # ends and ph4 and ph12 in the middle.
    strings = [("n", range(8)), ("p", range(8)), ("n", range(15, 7, -1)), ("p", range(15, 7, -1))]
    bars, taps, x0 = set(), {}, WIDTH / 2 - unit.width / 2
    for index, (side, order) in enumerate(strings):
        y, chan = rows_y[index], f"ring{index // 2 + (side == 'p')}"
        in_row = [by_name[f"xr{side}{i}"] for i in order]
        ends = [d["nodes"][:2] if order.step > 0 else d["nodes"][1::-1] for d in in_row]
        heads = []
        for j, (device, (left, right)) in enumerate(zip(in_row, ends)):
            upper = (left, right)[(j % 2) ^ (side == "n")]
            pin = units.place(top, unit, x0 + j * pitch, y, flip=device["nodes"][0] != upper)
            heads.append({device["nodes"][0]: pin("1"), device["nodes"][1]: pin("2")})
            bars.add((round(pin("b")[1], 3), round(pin("b")[3], 3)))
        for x in (x0 - unit.width - 0.5, x0 + (len(heads) - 1) * pitch + unit.width + 0.5):
            tie(top, units.place(top, unit, x, y, flip=side == "n"), key)

        # Straps, then taps
        for j in range(len(heads) - 1):
            a, b = heads[j][ends[j][1]], heads[j + 1][ends[j][1]]
            rect(top, MET1, a[0], (a[1] + a[3]) / 2 - 0.25, b[2], (a[1] + a[3]) / 2 + 0.25)
        tapped = set()
        for found in heads:
            for net, head in found.items():
                labels.setdefault(net, (MET1, head))
                facing = (head[1] > y + unit.height / 2) == (side == "p")
                if facing and net in CHANNELS[chan] and net not in tapped:
                    tapped.add(net)
                    taps.setdefault((chan, net), []).append(snap((head[0] + head[2]) / 2))
                    stub(top, taps[(chan, net)][-1], (head[1] + head[3]) / 2, ys[(chan, net)])
    return sorted(bars), taps


# ============================================================================
# Core
# ============================================================================
def main():
    ports, core = units.subcircuit("folding_core", FILES)
    schematics = {name: units.subcircuit(name, FILES) for name in ("folder0", "folder")}
    _, string = units.subcircuit("interpolator", FILES)
    devices = {name: parts for name, (_, parts) in schematics.items()}
    library, drawn = units.generate([units.unit_of(d)[0] for parts in devices.values() for d in parts + string],
                                    "folding_core")
    sizes = frame(drawn, devices)
    cells = {name: folder(library, drawn, name, parts, sizes) for name, parts in devices.items()}
    top = library.new_cell("folding_core")
    placed = {d["name"]: d for d in core if d["model"] in schematics}
    nets = {name: dict(zip(schematics[d["model"]][0], d["nodes"])) for name, d in placed.items()}
    _, ys, height, switch_bar, pair_bar, top_bar = cells[placed[ORDER[0]]["model"]]
    labels, ring_ys = {}, {}

    # Ring and its guard bars
    bars, tracks = ring(top, drawn, string, height, ring_ys, labels)
    for y0, y1 in bars:
        rect(top, MET1, 0, y0, 4 * WIDTH, y1)
        stub(top, EDGE, top_bar, (y0 + y1) / 2, (1, 1))

    # Folders, outputs and taps
    for index, name in enumerate(ORDER):
        cell, inside = cells[placed[name]["model"]][:2]
        top.add(gdstk.Reference(cell, (index * WIDTH, 0)))
        centre = index * WIDTH + WIDTH / 2
        for port in ("outp", "outn"):
            x, found = centre + SLOTS[port], [k for k in ring_ys if k[1] == nets[name][port]]
            stops = [inside[("sources", port)], inside[("replica", port)]] + [ring_ys[k] for k in found]
            spine(top, x, stops[0], max(stops), stops)
            for k in found:
                tracks.setdefault(k, []).append(snap(x))
        for port in (p for p in nets[name] if p.startswith("ref")):
            net, x = nets[name][port], centre + SLOTS[port]
            spine(top, x, -TAP_DROP, inside[("gates", port)], [inside[("gates", port)]])
            labels.setdefault(net, (MET4, (x - SPINE / 2, -TAP_DROP, x + SPINE / 2, 1 - TAP_DROP)))
    lay_tracks(top, tracks, ring_ys)

    # Ports at the left edge
    edges = {"vdda": (MET1, switch_bar[1], switch_bar[3]), "vssa": (MET1, pair_bar[1], pair_bar[3])}
    for port, chan in (("vin", "gates"), ("nb", "tails"), ("nb_x", "tails"), ("speed_b", "top")):
        edges[port] = (MET3, ys[(chan, port)] - TRACK / 2, ys[(chan, port)] + TRACK / 2)
    for port, (layer, y0, y1) in edges.items():
        labels.setdefault(nets[ORDER[0]][port], (layer, (0, y0, 1, y1)))
    for port in ports:
        label(top, port, labels[port][0], *labels[port][1])
    units.write(library, top, ports, PICTURE)


if __name__ == "__main__":
    main()
