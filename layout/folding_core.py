#!/usr/bin/env python3
# ============================================================================
# folding_core.py: draws folding_core from the kit's unit devices
# ============================================================================
import math

import gdstk

from drawing import (BUILD, CELLS, GROUND, KIT, ROOT, UNIT_GAP, flatten, generate, kind_of,
                     read_subcircuits, read_unit, unit_of, write_cell)

PICTURE = ROOT / "doc" / "folding_core_layout.png"
TOP     = "folding_core"
DUMMIES = 2


# ============================================================================
# Floorplan
# ============================================================================
def floorplan(devices, widths):
    """Rows from bottom to top, as (units, mirrored); a unit is (device, unit, finger)."""
    parents = sorted({d["parent"] for d in devices}, key=lambda p: (len(p), p))
    folders = [p for p in parents if any(kind_of(d["model"]) != "res" for d in devices if d["parent"] == p)]
    strings = [p for p in parents if p not in folders]
    if len(strings) != 1:
        raise SystemExit(f"layout: expected one interpolator, found {strings}")

    def split(device):
        unit, fingers = unit_of(device)
        return [(device, unit, f) for f in range(fingers)]

    def dummy(template):
        terminals = 4 if "fet" in template["model"] else 3
        return (dict(name="dummy", model=template["model"], nodes=[GROUND] * terminals,
                     params=template["params"], parent=None), unit_of(template)[0], 0)

    tails, pairs, loads, switches = {}, {}, {}, {}
    for folder in folders:
        own = [d for d in devices if d["parent"] == folder]
        tails[folder] = [d for d in own if kind_of(d["model"]) == "nfet" and d["nodes"][2] == GROUND]
        pairs[folder] = [d for d in own if kind_of(d["model"]) == "nfet" and d["nodes"][2] != GROUND]
        loads[folder] = [d for d in own if kind_of(d["model"]) == "res"]
        switches[folder] = [d for d in own if kind_of(d["model"]) == "pfet"]

    # Input pairs: a pair shares its source. Each folder's group mirrors about
    # its own centre, which is then the centroid of every device in it.
    pair_rows = []
    for folder in folders:
        by_source = {}
        for device in pairs[folder]:
            by_source.setdefault(device["nodes"][2], []).append(device)
        left, right = [], []
        for group in by_source.values():
            for device in group:
                units = split(device)
                half = len(units) // 2
                if half == 0 or len(units) % 2:
                    raise SystemExit(f"layout: {device['name']} needs an even nf for its centroid")
                left += units[:half]
                right = units[half:] + right
        ends = [dummy(pairs[folder][0])] * DUMMIES
        pair_rows.append(ends + left + right + ends)

    # Tails and switches interleaved by folder
    def interleaved(groups):
        out = []
        width = max(len(g) for g in groups)
        for index in range(width):
            for group in groups:
                if index < len(group):
                    out += split(group[index])
        return out

    tail_units = interleaved([tails[f] for f in folders])
    switch_units = interleaved([switches[f] for f in folders])

    # Loads: one size a row, outp and outn partners side by side. The second
    # half of a row mirrors the first, so both strings of a folder share a
    # centroid.
    load_rows = {}
    for folder in folders:
        half = len(loads[folder]) // 2
        for index in range(half):
            pair = (loads[folder][index], loads[folder][half + index])
            load_rows.setdefault(unit_of(pair[0])[0], {}).setdefault(index, []).append(pair)
    load_units = []
    for by_index in load_rows.values():
        partners = [pair for index in sorted(by_index) for pair in by_index[index]]
        front = partners[:(len(partners) + 1) // 2]
        back = partners[(len(partners) + 1) // 2:]
        row = [u for a, b in front for u in split(a) + split(b)]
        row += [u for a, b in reversed(back) for u in split(b) + split(a)]
        load_units.append(row)

    # Interpolator: the N string is the P string's mirror image about the
    # core's horizontal axis, with each resistor under its P partner.
    string = [d for d in devices if d["parent"] == strings[0]]
    half = len(string) // 2
    p_string = [u for d in string[:half] for u in split(d)]
    n_string = [u for d in string[half:] for u in split(d)]
    p_string = [dummy(string[0])] + p_string + [dummy(string[0])]
    n_string = [dummy(string[0])] + n_string + [dummy(string[0])]

    # Pair row sets the core width
    def span(units):
        return sum(widths[u[1]] + UNIT_GAP[kind_of(u[0]["model"])] for u in units)

    pair_rows = [[u for r in pair_rows for u in r]]
    target = span(pair_rows[0])

    def cut(units):
        count = max(1, math.ceil(span(units) / target - 0.05))
        size = math.ceil(len(units) / count)
        return [units[i:i + size] for i in range(0, len(units), size)]

    # Tails flipped, sources up
    rows = [(r, True) for r in cut(tail_units)]
    rows += [(r, False) for r in pair_rows]
    rows += [(r, False) for r in cut(switch_units)]
    for row in load_units:
        ends = [dummy(row[0][0])]
        rows += [(ends + r + ends, False) for r in cut(row)]
    rows += [(n_string, True), (p_string, False)]
    return rows


# ============================================================================
# Main
# ============================================================================
def main():
    subcircuits = read_subcircuits([CELLS / "folder.spice", CELLS / "interpolator.spice",
                                    CELLS / "folding_core.spice"])
    core_ports = subcircuits[TOP][0]

    # Plain wire-estimate capacitors are dropped, because the drawn wiring
    # replaces them.
    ports, instances = subcircuits[TOP]
    subcircuits[TOP] = (ports, [i for i in instances if not (i[0].startswith("c") and i[2] not in subcircuits
                                                             and not i[2].startswith(KIT))])
    devices = flatten(subcircuits, TOP, "", {p: p for p in core_ports})

    needed = sorted({unit_of(d)[0] for d in devices})
    folder = generate(needed, BUILD / "units")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    units = {unit: read_unit(library, folder, unit) for unit in needed}

    rows = floorplan(devices, {u: units[u][1][2] - units[u][1][0] for u in units})
    write_cell(TOP, core_ports, rows, library, units, PICTURE)


if __name__ == "__main__":
    main()
