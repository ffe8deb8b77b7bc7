#!/usr/bin/env python3
# ============================================================================
# track_hold.py: draws the sampling switch and its hold capacitor
# ============================================================================
import gdstk

import units
from units import MET1, MET2, MET3, MET4, NWELL, rect

TOP     = "track_hold"
PICTURE = units.ROOT / "doc" / "track_hold_layout.png"

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------
# Finger counts: the NMOS main and dummy share one 8.75 um unit, so their
# rings overlap all along the row. PMOS rings can't overlap, because the
# contacts on their top bars then fall 0.17 um apart, so PMOS units stand
# 0.3 um apart at the taps with nsdm filled between them. The PMOS dummy
# unit is 0.5 um shorter than the main one and is top-aligned.
N_PARTS     = {"xmn": 16, "xdn": 8}
P_PARTS     = {"xmp": 12, "xdp": 8}
N_HALF      = "dmmdmmdmmdmm"
P_ORDER     = "ddddmmmmmmmmmmmmdddd"
P_PITCH     = 2.25
NSDM        = (93, 44)

RAIL        = 2.00
TRACK       = 0.80
HOLD        = 1.20
SPACE       = 0.50
HOLD_SPACE  = 1.50
ROW_CLEAR   = 0.60
SPINE       = 1.00
MIM_GAP     = 3.00

# Tracks from the bottom, (name, width). vout runs next to each row, so
# that only the main drains cross it on their way to vin. NMOS stubs land
# on the lower half of vin and PMOS stubs on the upper half, so their vias
# never meet.
BOTTOM  = [("vssa", RAIL), ("clk_th", TRACK), ("clk_thb", TRACK)]
CHANNEL = [("vout", HOLD), ("vin", HOLD), ("vout", HOLD)]
UPPER   = [("clk_th", TRACK), ("clk_thb", TRACK), ("vdda", RAIL)]


# ============================================================================
# Wiring helpers
# ============================================================================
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


def facing(order):
    """Mirror every other main unit of a run, so that neighbours face each
    other with like strips (vin to vin, vout to vout) and every dummy meets
    a vout strip."""
    mirrored, run = [], 0
    for kind in order:
        run = run + 1 if kind == "m" else 0
        mirrored.append(kind == "m" and run % 2 == 1)
    return mirrored


def stack(names, y, space=SPACE):
    """Centre line of each track in a band that starts at y."""
    centres = []
    for name, width in names:
        centres.append((name, y + width / 2, width))
        y += width + space
    return centres, y - space


# ============================================================================
# Drawing
# ============================================================================
def main():
    ports, devices = units.subcircuit(TOP)
    by_name = {d["name"]: d for d in devices}
    cut = {**N_PARTS, **P_PARTS}
    keys = {name: units.unit_of(by_name[name], cut[name])[0] for name in cut}
    keys["xch"] = units.unit_of(by_name["xch"])[0]
    library, drawn = units.generate(list(keys.values()), TOP)
    top = gdstk.Cell(TOP)
    library.add(top)

    nmos, pmos = drawn[keys["xmn"]], drawn[keys["xmp"]]
    if drawn[keys["xdn"]] is not nmos:
        raise SystemExit("layout: NMOS main and dummy units differ")
    pmos_dummy = drawn[keys["xdp"]]

    # Left column: vin port, then the two clock spines
    spine_x = {"clk_th": 2.0, "clk_thb": 2.0 + SPINE + 0.8}
    row_x = spine_x["clk_thb"] + SPINE / 2 + 1.5

    # Bottom band, NMOS row flipped so that its strips face the channel
    bottom, y = stack(BOTTOM, 0.0)
    n_y = y + ROW_CLEAR
    n_order = N_HALF + N_HALF[::-1]
    n_pitch = nmos.outline[2] + nmos.outline[0]
    n_facing = facing(n_order)
    n_pins = [(kind, units.place(top, nmos, row_x + i * n_pitch, n_y, flip=True, mirror=n_facing[i]))
              for i, kind in enumerate(n_order)]
    n_top = n_y + nmos.height

    channel, y = stack(CHANNEL, n_top + ROW_CLEAR, HOLD_SPACE)

    # PMOS units top-aligned, so that gates and rings line up
    p_y = y + ROW_CLEAR
    p_pins = []
    p_facing = facing(P_ORDER)
    for i, kind in enumerate(P_ORDER):
        unit = pmos if kind == "m" else pmos_dummy
        x = row_x + i * P_PITCH
        p_pins.append((kind, units.place(top, unit, x, p_y + pmos.height - unit.height,
                                         mirror=p_facing[i])))
        if i:
            ring = x - unit.outline[0]
            rect(top, NSDM, ring - P_PITCH + unit.outline[2] + unit.outline[0], p_y, ring, p_y + pmos.height)
    p_right = x + unit.width
    row_right = max(p_right, row_x + (len(n_order) - 1) * n_pitch + nmos.width)
    p_top = p_y + pmos.height
    rect(top, NWELL, row_x, p_y, p_right, p_top)
    upper, _ = stack(UPPER, p_top + ROW_CLEAR)

    tracks = {}
    for name, centre, width in bottom + upper:
        tracks.setdefault(name, []).append((centre, width))
    vout_tracks = [c for n, c, w in channel if n == "vout"]
    vin_y = next(c for n, c, w in channel if n == "vin")

    # Strips into the channel: main d to vin, s to vout, dummies both to vout
    reach = {"vin": [], "vout": [], "clk_th": [], "clk_thb": []}
    for pins, hold, gates in ((n_pins, vout_tracks[0], ("clk_th", "clk_thb")),
                              (p_pins, vout_tracks[1], ("clk_thb", "clk_th"))):
        for kind, pin in pins:
            # One via1 at the strip end: a metal2 strap along the strip would
            # add about 0.1 fF/um between vin and vout, which feeds the input
            # through to the held value, and the strips' metal1 adds under
            # 1 ohm to the switch.
            xd, yd = units.strip_via(top, pin("d"), vin_y)
            xs, ys = units.strip_via(top, pin("s"), vin_y)
            if kind == "m":
                land(top, xd, yd, vin_y + (0.35 if hold > vin_y else -0.35))
                land(top, xs, ys, hold)
                reach["vin"].append(xd)
            else:
                land(top, xd, yd, hold)
                land(top, xs, ys, hold)
                rect(top, MET2, xd - 0.185, hold - 0.25, xs + 0.185, hold + 0.25)
            reach["vout"] += [xd, xs]

            # Gate to its clock track beyond the ring
            net = gates[0] if kind == "m" else gates[1]
            xg, yg = gate_via(top, pin("g"), pin("b"))
            track = min(tracks[net], key=lambda t: abs(t[0] - yg))[0]
            land(top, xg, yg, track, 0.2)
            reach[net].append(xg)

    # Ring bars joined along each row, then down (vssa) or up (vdda)
    drop_x = row_right + 1.0
    for pins, rail in ((n_pins, "vssa"), (p_pins, "vdda")):
        bars = [pin("b") for _, pin in pins]
        low, high = min(b[1] for b in bars), max(b[3] for b in bars)
        rect(top, MET1, bars[0][0], low, drop_x + 0.3, high)
        rail_y = tracks[rail][0][0]
        units.via(top, drop_x, (low + high) / 2, 1, 4, 2, 1)
        rect(top, MET4, drop_x - 0.6, min(rail_y, low), drop_x + 0.6, max(rail_y, high))

    # Clock tracks to their spines, spines from bottom band to upper band
    for net, x in spine_x.items():
        ys = [c for c, w in tracks[net]]
        for centre, width in tracks[net]:
            rect(top, MET3, x - 0.5, centre - width / 2, max(reach[net]) + 0.25, centre + width / 2)
            units.via(top, x, centre, 3, 4, 2, 1)
        rect(top, MET4, x - SPINE / 2, min(ys) - 0.4, x + SPINE / 2, max(ys) + 0.4)
        units.label(top, net, MET4, x - SPINE / 2, max(ys) - 0.4, x + SPINE / 2, max(ys) + 0.4)

    # vin out to the far left, where the port is
    rect(top, MET3, 0.0, vin_y - HOLD / 2, max(reach["vin"]) + 0.25, vin_y + HOLD / 2)
    units.label(top, "vin", MET3, 0.0, vin_y - HOLD / 2, 1.0, vin_y + HOLD / 2)

    # Hold capacitor beside the rows, its top plate fed level with the channel
    mim = drawn[keys["xch"]]
    mim_x = drop_x + MIM_GAP
    mim_y = max(tracks["vssa"][0][0] + RAIL / 2 + 0.5, vin_y - mim.height / 2)
    plate = units.place(top, mim, mim_x, mim_y)
    c1, c2 = plate("c1"), plate("c2")
    for centre in vout_tracks:
        rect(top, MET3, min(reach["vout"]) - 0.25, centre - HOLD / 2, drop_x + 1.6, centre + HOLD / 2)
    rect(top, MET3, drop_x + 0.8, vout_tracks[0], drop_x + 1.6, vout_tracks[1])
    units.via(top, drop_x + 1.2, vin_y, 3, 4, 1, 2)
    rect(top, MET4, drop_x + 0.8, vin_y - 0.5, c1[0] + 2.0, vin_y + 0.5)
    units.label(top, "vout", MET4, drop_x + 0.8, vin_y - 0.5, drop_x + 1.8, vin_y + 0.5)

    # Bottom plate down to the vssa rail
    rail_y = tracks["vssa"][0][0]
    rect(top, MET3, c2[0], rail_y - RAIL / 2, c2[2], c2[1] + 1.0)
    for i in range(int((c2[2] - c2[0] - 2.0) // 2.0)):
        units.via(top, c2[0] + 1.5 + 2.0 * i, rail_y, 3, 4, 1, 2)

    # Rails and their ports
    right = c2[2]
    for rail in ("vssa", "vdda"):
        centre = tracks[rail][0][0]
        end = right if rail == "vssa" else drop_x + 0.6
        rect(top, MET4, row_x - 0.8, centre - RAIL / 2, end, centre + RAIL / 2)
        units.label(top, rail, MET4, row_x - 0.8, centre - RAIL / 2, row_x + 1.2, centre + RAIL / 2)

    units.write(library, top, ports, PICTURE)


if __name__ == "__main__":
    main()
