#!/usr/bin/env python3
# ============================================================================
# preamp.py: draws preamp from the kit's unit devices
# ============================================================================
from drawing import ROOT, build_leaf, dummy, split

PICTURE = ROOT / "doc" / "preamp_layout.png"
TOP     = "preamp"


# ============================================================================
# Floorplan
# ============================================================================
def common_centroid(first, second):
    """A B B A from two devices cut in halves, with a dummy at each end."""
    a, b = split(first, 2), split(second, 2)
    return [dummy(a[0]), a[0], b[0], b[1], a[1], dummy(a[0])]


def floorplan(devices):
    """Rows from bottom to top, as (units, mirrored)."""
    by_name = {d["name"]: d for d in devices}

    def named(prefix):
        return [by_name[n] for n in sorted(by_name) if n.startswith(prefix)]

    # Tail sub-units, the fixed one in the middle
    fixed = [d for d in named("xt") if d["nodes"][1] == "nb"]
    switched = [d for d in named("xt") if d["nodes"][1] != "nb"]
    middle = len(switched) // 2
    tails = [u for d in switched[:middle] + fixed + switched[middle:] for u in split(d)]

    pair = common_centroid(by_name["xm1"], by_name["xm2"])
    cascodes = common_centroid(by_name["xc1"], by_name["xc2"])
    switches = split(by_name["xsn"]) + split(by_name["xsp"])

    # Loads: n and p strings interleaved, the second half mirrored, so that
    # both strings share one centroid.
    n_string, p_string = named("xrn"), named("xrp")
    half = (len(n_string) + 1) // 2
    loads = []
    for n, p in zip(n_string[:half], p_string[:half]):
        loads += split(n) + split(p)
    for n, p in zip(n_string[half:], p_string[half:]):
        loads += split(p) + split(n)
    loads = [dummy(loads[0])] + loads + [dummy(loads[0])]

    # Tails flipped, sources up
    return [(tails, True), (pair, False), (cascodes, False), (switches, False), (loads, False)]


def main():
    build_leaf(TOP, floorplan, PICTURE)


if __name__ == "__main__":
    main()
