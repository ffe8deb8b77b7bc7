#!/usr/bin/env python3
# ============================================================================
# bias.py: draws bias from the kit's unit devices
# ============================================================================
from drawing import ROOT, build_leaf, dummy, kind_of, split, unit_of

PICTURE = ROOT / "doc" / "bias_layout.png"
TOP     = "bias"


# ============================================================================
# Floorplan
# ============================================================================
def interleaved(groups):
    """Units of several groups spread evenly along one row.

    Each unit sorts by its place within its own group, so every group keeps
    its centroid near the middle of the row. Ties reverse their order past
    the middle, which makes the row its own mirror image.
    """
    keyed = []
    for rank, group in enumerate(groups):
        for index, device in enumerate(group):
            place = round((index + 0.5) / len(group), 6)
            keyed.append((place, rank if place <= 0.5 else -rank, device["name"], device))
    keyed.sort(key=lambda k: k[:3])
    return [u for *_, device in keyed for u in split(device)]


def floorplan(devices):
    """Rows from bottom to top, as (units, mirrored)."""
    placed = set()

    def take(test):
        chosen = [d for d in devices if d["name"] not in placed and test(d)]
        placed.update(d["name"] for d in chosen)
        return chosen

    def size(device):
        return unit_of(device)[0]

    def drain(device):
        return device["nodes"][0]

    def gate(device):
        return device["nodes"][1]

    # Decoupling, gate on a line and every other terminal on vssa
    decaps = [u for d in take(lambda d: drain(d) == "vssa" and d["nodes"][2] == "vssa")
              for u in split(d)]

    # Input mirror: the input diode in the middle of its ten copies, the
    # preamp line diodes of the same size at the ends
    mirror = take(lambda d: kind_of(d["model"]) == "nfet" and gate(d) == "ibias")
    input_diode = [d for d in mirror if drain(d) == "ibias"]
    copies = [d for d in mirror if drain(d) != "ibias"]
    half = len(copies) // 2
    ends = take(lambda d: kind_of(d["model"]) == "nfet" and drain(d) == gate(d)
                and size(d) == size(mirror[0]))
    reference = [u for d in ends[:1] + copies[:half] + input_diode + copies[half:] + ends[1:]
                 for u in split(d)]
    reference = [dummy(reference[0])] + reference + [dummy(reference[0])]

    # Folder line diodes
    diodes = [u for d in take(lambda d: kind_of(d["model"]) == "nfet" and drain(d) == gate(d))
              for u in split(d)]

    # PMOS mirror, one group a drain net
    pmos = take(lambda d: kind_of(d["model"]) == "pfet" and gate(d) == "pg")
    by_drain = {}
    for device in pmos:
        by_drain.setdefault(drain(device), []).append(device)
    pmirror = interleaved(sorted(by_drain.values(), key=lambda g: -len(g)))

    # Speed decode, NMOS and PMOS in rows of their own
    decode_n = [u for d in take(lambda d: kind_of(d["model"]) == "nfet") for u in split(d)]
    decode_p = [u for d in take(lambda d: kind_of(d["model"]) == "pfet") for u in split(d)]

    return [(decaps, False), (diodes, False), (reference, False), (decode_n, False),
            (decode_p, False), (pmirror, False)]


def main():
    build_leaf(TOP, floorplan, PICTURE)


if __name__ == "__main__":
    main()
