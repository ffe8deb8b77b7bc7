#!/usr/bin/env python3
# ============================================================================
# folder.py: one folder of the core, drawn once and placed four times
# ============================================================================
import units
from units import MET1, MET2, MET3, VIA1, centred, rect, snap, via

FILES = [units.CELLS / f"{name}.spice" for name in ("folder", "interpolator", "folding_core")]

# ----------------------------------------------------------------------------
# Pitches and wires, um
# ----------------------------------------------------------------------------
TAIL_PITCH   = 6.35
PAIR_PITCH   = TAIL_PITCH / 2
LOAD_PITCH   = 7.78
SWITCH_PITCH = 3.61
STUB         = 0.20
TRACK        = 0.50
PITCH        = 1.20
CLEAR        = 1.00
SPINE        = 0.60
WIDTH        = 12 * TAIL_PITCH + 2.4
EDGE         = 0.80
STEER        = 3.00
JOIN_AT      = 2.11

# Tracks of each channel between the folder's rows, bottom up
CHANNELS = {
    "tails":   ["nb_x", "nb", "s0", "s1", "s2", "s3", "sc"],
    "sources": ["s0", "s1", "s2", "s3", "sc", "outp", "outn"],
    "gates":   ["vin", "ref0", "ref1", "ref2", "ref3", "refc", "steer", "outp", "outn"],
    "middle":  ["midp", "midn", "upp2", "upn2"],
    "upper":   ["upp1", "upn1", "vdda", "midp", "midn"],
    "top":     ["speed_b"],
}
GLOBAL = {"vin", "nb", "nb_x", "vdda", "speed_b"}

# Metal4 drops, from the folder's centre
SLOTS = {"ref0": -7.0, "ref1": -5.0, "ref2": -3.0, "ref3": -1.0, "refc": 1.0, "outp": 3.0, "outn": 5.0}


# ============================================================================
# Wiring
# ============================================================================
def stub(cell, x, y0, y1, ends=(1, 3)):
    """Metal2 from y0 to y1; each end on metal1 (1) or on a metal3 track (3).

    A via1 gets 0.26 x 0.32 um pads, which fit beside a gate contact.
    """
    x = snap(x)
    rect(cell, MET2, x - STUB / 2, y0, x + STUB / 2, y1)
    for y, level in zip((snap(y0), snap(y1)), ends):
        if level == 3:
            via(cell, x, y, 2, 3)
            continue
        centred(cell, VIA1, x, y, 0.15, 0.15)
        centred(cell, MET1, x, y, 0.26, 0.32)
        centred(cell, MET2, x, y, 0.26, 0.32)


def spine(cell, x, y0, y1, stops):
    units.spine(cell, snap(x), y0, y1, [snap(y) for y in stops], SPINE)


def channel(name, y, ys):
    for index, net in enumerate(CHANNELS[name]):
        ys[(name, net)] = snap(y + CLEAR + TRACK / 2 + index * PITCH)
    return y + 2 * CLEAR + (len(CHANNELS[name]) - 1) * PITCH + TRACK


def lay_tracks(cell, tracks, ys):
    for key, xs in tracks.items():
        if key in ys:
            x0, x1 = (0, WIDTH) if key[1] in GLOBAL else (min(xs) - 0.5, max(xs) + 0.5)
            rect(cell, MET3, x0, ys[key] - TRACK / 2, x1, ys[key] + TRACK / 2)


def tie(cell, pin, key):
    """Shorts a dummy's terminals to its guard bar with one metal1 block."""
    bar = pin("b")
    if "fet" in key[0]:
        drain, source, gate = pin("d"), pin("s"), pin("g")
        low, high = (drain[3] - 0.3, bar[3]) if gate[1] > drain[1] else (bar[1], drain[1] + 0.3)
        rect(cell, MET1, drain[0], low, source[2], high)
    else:
        shapes = [pin("1"), pin("2"), bar]
        rect(cell, MET1, shapes[0][0], min(s[1] for s in shapes), shapes[0][2], max(s[3] for s in shapes))


# ============================================================================
# Folder
# ============================================================================
def folder(library, drawn, devices):
    cell = library.new_cell("folding_core_folder")
    by_name = {d["name"]: d for d in devices}
    pairs = ["0", "1", "2", "3", "c"]

    def row(names, flip=False, below=None):
        """Units with a dummy at each end; a load faces its first node to `below`."""
        out = []
        for name in [names[0], *names, names[0]]:
            device = by_name[name or names[0]]
            key = units.unit_of(device)[0]
            nets = dict(zip("dgsb" if "fet" in key[0] else "12b", device["nodes"]))
            real = name and len(out) not in (0, len(names) + 1)
            out.append((key, nets if real else None, flip or bool(real and below and nets["1"] in CHANNELS[below])))
        return out

    # Rows bottom up. A pair's four tails fill two columns mirrored about the
    # centre, one sub-unit in each row, and its fingers mirror about the same
    # centre. The 3 R_L strings share their centroid with p at 1, 5, 6 and n
    # at 2, 3, 7, which takes the dummy between them.
    fingers = [f"xm{p}{side}" for p in pairs for side in "rv"]
    stack = [("tail_b", row([f"xts{p}d" for p in pairs] + [f"xts{p}c" for p in pairs[::-1]]), TAIL_PITCH),
             "tails",
             ("tail_a", row([f"xts{p}a" for p in pairs] + [f"xts{p}b" for p in pairs[::-1]], True), TAIL_PITCH),
             "sources", ("pairs", row(fingers + fingers[::-1]), PAIR_PITCH), "gates",
             ("loads", row(["xrlp0", "xrln0", "xrln4", "xrlp4"], below="gates"), LOAD_PITCH), "middle",
             ("upper_loads", row(["xrlp1", "xrln1", "xrln2", None, "xrlp2", "xrlp3", "xrln3"], below="middle"),
              LOAD_PITCH), "upper", ("switches", row(["xsp", "xsn"]), SWITCH_PITCH), "top"]
    y, rows, ys, starts, tracks, bars = 0.0, {}, {}, {}, {}, {}
    for item in stack:
        if isinstance(item, str):
            y = channel(item, y, ys)
            continue
        name, entries, pitch = item
        x = starts["tail_b"] + PAIR_PITCH if name == "pairs" else \
            (WIDTH - (len(entries) - 1) * pitch - drawn[entries[0][0]].width) / 2
        starts[name], rows[name] = x, []
        for index, (key, nets, flip) in enumerate(entries):
            pin = units.place(cell, drawn[key], x + index * pitch, y, flip=flip)
            tie(cell, pin, key) if nets is None else rows[name].append((pin, nets, key))
            bars.setdefault(round(pin("b")[1], 3), (pin("b"), "vdda" if "pfet" in key[0] else "vssa"))
        y += max(drawn[e[0]].height for e in entries)
    names = [item if isinstance(item, str) else item[0] for item in stack]

    def to_track(chan, net, x, pin_y):
        stub(cell, x, pin_y, ys[(chan, net)])
        tracks.setdefault((chan, net), []).append(snap(x))

    # Terminals to their channels
    for name, placed in rows.items():
        below, above = names[max(names.index(name) - 1, 0)], names[names.index(name) + 1]
        for pin, nets, key in placed:
            if "fet" not in key[0]:
                low, high = sorted("12", key=lambda t: pin(t)[1])
                for terminal, side in ((low, below), (high, above)):
                    to_track(side, nets[terminal], pin(terminal)[0] + 1.2, (pin(terminal)[1] + pin(terminal)[3]) / 2)
                continue
            gate, bar = pin("g"), pin("b")
            up = gate[1] > pin("d")[1]
            to_track(above if up else below, nets["g"], (gate[0] + gate[2]) / 2, gate[1] + 0.16 if up else gate[3] - 0.16)
            for terminal in "ds":
                strip = pin(terminal)
                x, end_y = (strip[0] + strip[2]) / 2, strip[3] - 0.16 if up else strip[1] + 0.16
                if name.startswith("tail") and terminal == "s":
                    stub(cell, x, end_y, (bar[1] + bar[3]) / 2, (1, 1))
                else:
                    to_track(above if name == "tail_b" else below, nets[terminal], x,
                             end_y if name == "tail_b" else strip[1] + 0.16)

    # Guard bars and rail links
    for bar, net in bars.values():
        rect(cell, MET1, 0, bar[1], WIDTH, bar[3])
    vssa = sorted((b[1] + b[3]) / 2 for b, net in bars.values() if net == "vssa")
    for bar_y in vssa[1:]:
        stub(cell, EDGE, vssa[0], bar_y, (1, 1))
    switch_bar = next(b for b, net in bars.values() if net == "vdda")
    to_track("upper", "vdda", WIDTH - EDGE, (switch_bar[1] + switch_bar[3]) / 2)

    # Tail drains to pair sources, 3 R_L taps up
    joins = [(starts["tail_b"] + (i + 1) * TAIL_PITCH + JOIN_AT, f"s{p}", "tails", "sources") for i, p in enumerate(pairs)]
    joins += [(starts["upper_loads"] + offset, net, "middle", "upper") for offset, net in ((1.6, "midp"), (4.1, "midn"))]
    for x, net, low, high in joins:
        stub(cell, x, ys[(low, net)], ys[(high, net)], (3, 3))
        tracks[(low, net)].append(snap(x))
        tracks[(high, net)].append(snap(x))

    # Tracks
    for net, offset in SLOTS.items():
        for chan in ("sources", "gates"):
            tracks.get((chan, net), []).append(WIDTH / 2 + offset)
    tracks[("gates", "steer")].append(STEER)
    lay_tracks(cell, tracks, ys)
    return cell, ys, y, switch_bar, rows["pairs"][0][0]("b"), vssa[-1]
