#!/usr/bin/env python3
# ============================================================================
# folder.py: the two folder cells of the core on one frame
# ============================================================================
import units
from units import MET1, MET2, MET3, VIA1, centred, rect, snap, via

FILES = [units.CELLS / f"{name}.spice" for name in ("folder0", "folder", "interpolator", "folding_core")]

# ----------------------------------------------------------------------------
# Pitches and wires, um
# ----------------------------------------------------------------------------
TAIL_PITCH    = 6.35
PAIR_PITCH    = TAIL_PITCH / 2
REPLICA_PITCH = 3.10
LOAD_PITCH    = 7.78
SWITCH_PITCH  = 3.61
STACK_GAP     = 0.50
STUB          = 0.20
TRACK         = 0.50
PITCH         = 1.20
CLEAR         = 1.00
SPINE         = 0.60
WIDTH         = 12 * TAIL_PITCH + 2.4
EDGE          = 0.80
JOIN_AT       = 2.11

# Rows off the folder's centre, um. The replica row sits left of centre so
# that its gate stubs miss those of the pairs, which share the gates channel
# on a slightly different pitch. Centred, two of them met and shorted ref2
# to ref3.
SHIFTS = {"replicas": -1.45}

# Tracks of each channel between the folder's rows, bottom up
CHANNELS = {
    "tails":   ["nb_x", "nb", "s0", "s1", "s2", "s3", "slo", "shi"],
    "sources": ["s0", "s1", "s2", "s3", "outp", "outn"],
    "gates":   ["vin", "ref0", "ref1", "ref2", "ref3", "refo"],
    "replica": ["slo", "shi", "yhi", "outp", "outn"],
    "middle":  ["midp", "midn", "upp2", "upn2"],
    "upper":   ["upp1", "upn1", "vdda", "midp", "midn"],
    "top":     ["speed_b"],
}

# Folder 0 has no replica row. Its loads still meet the outputs at the
# regular folder's replica tracks, so both folders load them alike.
FOLDER0 = dict(CHANNELS,
               tails=["nb_x", "nb", "s0", "s1", "s2", "s3", "sc"],
               sources=["s0", "s1", "s2", "s3", "sc", "outp", "outn"],
               gates=["vin", "ref0", "ref1", "ref2", "ref3", "ref4"],
               replica=["", "", "", "outp", "outn"])

# Tracks that run the folder's width and meet the next folder's
GLOBAL = {("gates", "vin"), ("tails", "nb"), ("tails", "nb_x"), ("upper", "vdda"), ("top", "speed_b")}

# Metal4 drops, from the folder's centre. refo takes the slot of folder
# 0's ref4, which the regular folder leaves free.
SLOTS = {"ref0": -7.0, "ref1": -5.0, "ref2": -3.0, "ref3": -1.0, "ref4": 1.0, "refo": 1.0, "outp": 3.0, "outn": 5.0}

# Metal4 risers inside a folder: net, x from the centre, lower and upper channel
RISERS = [("slo", -9.0, "tails", "replica"), ("shi", 7.0, "tails", "replica")]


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


def channel(name, y, ys, tracks=None, size=None):
    tracks = CHANNELS[name] if tracks is None else tracks
    for index, net in enumerate(tracks):
        if net:
            ys[(name, net)] = snap(y + CLEAR + TRACK / 2 + index * PITCH)
    return y + 2 * CLEAR + ((size or len(tracks)) - 1) * PITCH + TRACK


def lay_tracks(cell, tracks, ys):
    for key, xs in tracks.items():
        if key in ys:
            x0, x1 = (0, WIDTH) if key in GLOBAL else (min(xs) - 0.5, max(xs) + 0.5)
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


def middle(box):
    return (box[0] + box[2]) / 2


def level(box):
    return (box[1] + box[3]) / 2


# ============================================================================
# Rows
# ============================================================================
def rows(devices, channels):
    """Rows and channels of one folder, bottom up."""
    by_name = {d["name"]: d for d in devices}

    def row(names, flip=False, below=None, mirrored=()):
        """Units with a dummy at each end; a load faces its first node to
        `below`. A tuple of names is one column, from the row's gate side out."""
        entries = []
        for index, item in enumerate([names[0], *names, names[0]]):
            real = index not in (0, len(names) + 1)
            column = []
            for name in item if isinstance(item, tuple) else (item,):
                device = by_name[name or names[0]]
                key = units.unit_of(device)[0]
                nets = dict(zip("dgsb" if "fet" in key[0] else "12b", device["nodes"])) if name and real else None
                turned = flip or bool(nets and below and nets["1"] in channels[below])
                column.append((key, nets, turned, name in mirrored))
            entries.append(column)
        return entries

    # A pair's four tails fill two columns mirrored about the centre, one
    # sub-unit in each row, and its fingers mirror about the same centre.
    # Folder 0's full-scale pair is the fifth. In the regular folder the two
    # centring halves take its columns, two 20/4 um units to a column, the
    # lower half drawn as the mirror image of the upper. The mirror also
    # keeps apart the drain stubs of the two rows of a column, which reach
    # different tracks.
    full_scale = "xmcr" in by_name
    pairs = ["0", "1", "2", "3"] + (["c"] if full_scale else [])
    fingers = [f"xm{p}{side}" for p in pairs for side in "rv"]
    tails_b = [f"xts{p}d" for p in pairs] + [f"xts{p}c" for p in pairs[::-1]]
    tails_a = [f"xts{p}a" for p in pairs] + [f"xts{p}b" for p in pairs[::-1]]
    centre, replica = [], []
    if not full_scale:
        tails_b[4:4] = [("xtld", "xtlc"), ("xthd", "xthc")]
        tails_a[4:4] = [("xtha", "xthb"), ("xtla", "xtlb")]
        centre = [None] * 4

        # Over-range pair on the slo side, B_hi in common centroid on the shi side
        replica = ["xalr", "xalv", "xalr", "xahv", "xahr"] + ["xbhn"] * 4 + ["xbhm"] + ["xbhn"] * 4
    halves = ("xtla", "xtlb", "xtlc", "xtld")

    # The 3 R_L strings share their centroid with p at 1, 5, 6 and n at 2,
    # 3, 7, which takes the dummy between them.
    return [("tail_b", row(tails_b, mirrored=halves), TAIL_PITCH, False), "tails",
            ("tail_a", row(tails_a, True, mirrored=halves), TAIL_PITCH, True), "sources",
            ("pairs", row(fingers + centre + fingers[::-1]), PAIR_PITCH, False), "gates",
            ("replicas", row(replica, True) if replica else [], REPLICA_PITCH, True), "replica",
            ("loads", row(["xrlp0", "xrln0", "xrln4", "xrlp4"], below="replica"), LOAD_PITCH, False), "middle",
            ("upper_loads", row(["xrlp1", "xrln1", "xrln2", None, "xrlp2", "xrlp3", "xrln3"], below="middle"),
             LOAD_PITCH, False), "upper",
            ("switches", row(["xsp", "xsn"]), SWITCH_PITCH, False), "top"]


def frame(drawn, schematics):
    """Height of each row and track count of each channel, the larger of the
    folders', so that rails and bias tracks meet from folder to folder."""
    sizes = {}
    for name, devices in schematics.items():
        channels = FOLDER0 if name == "folder0" else CHANNELS
        for item in rows(devices, channels):
            if isinstance(item, str):
                size = len(channels[item])
            else:
                size = max((sum(drawn[unit[0]].height for unit in column) + STACK_GAP * (len(column) - 1)
                            for column in item[1]), default=0)
            key = item if isinstance(item, str) else item[0]
            sizes[key] = max(sizes.get(key, 0), size)
    return sizes


# ============================================================================
# Folder
# ============================================================================
def folder(library, drawn, name, devices, sizes):
    cell = library.new_cell(f"folding_core_{name}")
    channels = FOLDER0 if name == "folder0" else CHANNELS
    stack = rows(devices, channels)

    # Rows bottom up, each column on the row's gate side
    y, placed, ys, starts, tracks, bars = 0.0, {}, {}, {}, {}, {}
    for item in stack:
        if isinstance(item, str):
            y = channel(item, y, ys, channels[item], sizes[item])
            continue
        row, entries, pitch, flip = item
        if entries:
            x = starts["tail_b"] + PAIR_PITCH if row == "pairs" else \
                (WIDTH - (len(entries) - 1) * pitch - drawn[entries[0][0][0]].width) / 2 + SHIFTS.get(row, 0)
            starts[row], placed[row] = x, []
        for index, column in enumerate(entries):
            edge, found = y if flip else y + sizes[row], []
            for depth, (key, nets, turned, mirror) in enumerate(column):
                unit = drawn[key]
                at = edge if flip else edge - unit.height
                edge = at + unit.height + STACK_GAP if flip else at - STACK_GAP
                pin = units.place(cell, unit, x + index * pitch, at, flip=turned, mirror=mirror)
                tie(cell, pin, key) if nets is None else found.append((pin, nets, key))
                if depth == 0:
                    bars.setdefault(round(pin("b")[1], 3), (pin("b"), "vdda" if "pfet" in key[0] else "vssa"))
            if found:
                placed[row].append(found)
        y += sizes[row]
    names = [item if isinstance(item, str) else item[0] for item in stack]

    def to_track(chan, net, x, pin_y):
        stub(cell, x, pin_y, ys[(chan, net)])
        tracks.setdefault((chan, net), []).append(snap(x))

    # Terminals to their channels. Tails take drain and gate to the channel
    # on their gate side and sources to their bars, and other rows take
    # drain and source to the opposite channel. The outer unit of a column
    # joins its drain to the inner one's, runs its gate stub past it and
    # links its bar to the row's bar.
    for row, columns in placed.items():
        below, above = names[names.index(row) - 1] if row != "tail_b" else None, names[names.index(row) + 1]
        tail = row.startswith("tail")
        for column in columns:
            for depth, (pin, nets, key) in enumerate(column):
                if "fet" not in key[0]:
                    low, high = sorted("12", key=lambda t: pin(t)[1])
                    for terminal, side in ((low, below), (high, above)):
                        to_track(side, nets[terminal], pin(terminal)[0] + 1.2,
                                 (pin(terminal)[1] + pin(terminal)[3]) / 2)
                    continue
                gate, bar, drain, source = pin("g"), pin("b"), pin("d"), pin("s")
                up = gate[1] > drain[1]
                gate_y = gate[1] + 0.16 if up else gate[3] - 0.16
                near_end = (lambda strip: strip[3] - 0.16) if up else (lambda strip: strip[1] + 0.16)
                if tail:
                    stub(cell, middle(source), near_end(source), level(bar), (1, 1))
                if depth:
                    inner = column[0][0]
                    if nets["d"] != column[0][1]["d"]:
                        raise SystemExit(f"layout: {row} stacks units of two drains")
                    to_track(above if up else below, nets["g"], (middle(gate) + middle(drain)) / 2, gate_y)
                    far_end = (lambda strip: strip[1] + 0.16) if up else (lambda strip: strip[3] - 0.16)
                    stub(cell, middle(drain), near_end(drain), far_end(inner("d")), (1, 1))
                    stub(cell, (middle(gate) + middle(source)) / 2, level(bar), level(inner("b")), (1, 1))
                    continue
                to_track(above if up else below, nets["g"], middle(gate), gate_y)
                toward = up if tail else not up
                for terminal in "d" if tail else "ds":
                    strip = pin(terminal)
                    to_track(above if toward else below, nets[terminal], middle(strip),
                             strip[3] - 0.16 if toward else strip[1] + 0.16)

    # Guard bars and rail links
    for bar, net in bars.values():
        rect(cell, MET1, 0, bar[1], WIDTH, bar[3])
    vssa = sorted((b[1] + b[3]) / 2 for b, net in bars.values() if net == "vssa")
    for bar_y in vssa[1:]:
        stub(cell, EDGE, vssa[0], bar_y, (1, 1))
    switch_bar = next(b for b, net in bars.values() if net == "vdda")
    to_track("upper", "vdda", WIDTH - EDGE, (switch_bar[1] + switch_bar[3]) / 2)

    # Tail drains to pair sources, 3 R_L taps up
    pairs = [p for p in "0123c" if ("sources", f"s{p}") in ys]
    joins = [(starts["tail_b"] + (i + 1) * TAIL_PITCH + JOIN_AT, f"s{p}", "tails", "sources") for i, p in enumerate(pairs)]
    joins += [(starts["upper_loads"] + offset, net, "middle", "upper") for offset, net in ((1.6, "midp"), (4.1, "midn"))]
    for x, net, low, high in joins:
        stub(cell, x, ys[(low, net)], ys[(high, net)], (3, 3))
        tracks[(low, net)].append(snap(x))
        tracks[(high, net)].append(snap(x))

    # Centring halves up to the replicas
    for net, offset, low, high in RISERS:
        if (low, net) in ys and (high, net) in ys:
            spine(cell, WIDTH / 2 + offset, ys[(low, net)], ys[(high, net)], [ys[(low, net)], ys[(high, net)]])
            tracks[(low, net)].append(snap(WIDTH / 2 + offset))
            tracks[(high, net)].append(snap(WIDTH / 2 + offset))

    # Tracks
    for net, offset in SLOTS.items():
        for chan in channels:
            tracks.get((chan, net), []).append(WIDTH / 2 + offset)
    lay_tracks(cell, tracks, ys)
    return cell, ys, y, switch_bar, placed["pairs"][0][0][0]("b"), vssa[-1]
