#!/usr/bin/env python3
# ============================================================================
# folder_wiring.py: extracted wiring on the folder outputs
# ============================================================================
import os
import re
import sys
from pathlib import Path

OUTPUTS = [f"ph{k}{side}" for k in (0, 4, 8, 12) for side in "pn"]
UNITS   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise SystemExit(f"folder_wiring: unread capacitor value {text}")
    scale = UNITS.get(match.group(2)[:1].lower(), 1.0) if match.group(2) else 1.0
    return float(match.group(1)) * scale


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    total = {net: 0.0 for net in OUTPUTS}
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "folding_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC":
            for net in words[1:3]:
                if net in total:
                    total[net] += value(words[3])

    # A schematic netlist carries no wiring, which would pass any budget
    if not any(total.values()):
        sys.exit("folder_wiring: no extracted capacitance on the folder outputs")
    for net in OUTPUTS:
        print(f"wire_{net}_ff = {total[net] * 1e15:.1f}")
    print(f"wire_max_ff = {max(total.values()) * 1e15:.1f}")


if __name__ == "__main__":
    main()
