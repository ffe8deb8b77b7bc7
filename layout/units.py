# ============================================================================
# units.py: kit units and drawing helpers of the layout scripts
# ============================================================================
# Each block's script says where every unit and every wire goes; nothing
# here places or routes by itself.
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT  = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "layout"
GDS   = ROOT / "build" / "gds"
KIT   = "sky130_fd_pr__"
GRID  = 0.005

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
NWELL, DIFF, POLY, LI1 = (64, 20), (65, 20), (66, 20), (67, 20)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4       = (71, 20)
METALS     = [MET1, MET2, MET3, MET4]
VIAS       = [VIA1, VIA2, VIA3]
PIN        = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
LABEL      = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Cut, pads and pitch, um. A pad keeps the larger enclosure on every side and
# the metal's minimum area, so that a stack stands alone.
CUT   = {VIA1: 0.15, VIA2: 0.20, VIA3: 0.20}
PAD   = {VIA1: (0.32, 0.32), VIA2: (0.37, 0.50), VIA3: (0.50, 0.50)}
PITCH = {VIA1: 0.32, VIA2: 0.40, VIA3: 0.40}

# Generated resistor widths of res_high_po
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


# ============================================================================
# Schematic
# ============================================================================
def subcircuit(name, files=None):
    """Ports and devices of one subcircuit, unflattened, without the plain
    wire-estimate capacitors that the drawing replaces."""
    lines = []
    for path in files or [CELLS / f"{name}.spice"]:
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == name
            if inside:
                ports = [w for w in words[2:] if "=" not in w]
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] in "xm":
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            fields = [w for w in words[1:] if "=" not in w]
            devices.append(dict(name=words[0], nodes=fields[:-1], model=fields[-1], params=params))
        elif inside and words[0][0] != "c":
            raise SystemExit(f"layout: unread line in {name}: {line}")
    if ports is None:
        raise SystemExit(f"layout: no subcircuit {name}")
    return ports, devices


def number(text):
    return float(re.sub(r"u$", "", text))


def unit_of(device, parts=None):
    """Kit generator and parameters of one unit of a device, and the count:
    a MOS one unit a finger or `parts` units, a wide resistor parallel units."""
    model, params = device["model"], device["params"]
    if "fet" in model:
        count = parts or int(number(params.get("nf", "1")))
        width = round(number(params["w"]) / count, 3)
        return (model, (("w", width), ("l", number(params["l"])))), count
    if "res_high_po" in model:
        match = re.search(r"_(\d+)p(\d+)$", model)
        width = float(f"{match.group(1)}.{match.group(2)}") if match else number(params["w"])
        for size in sorted(RESISTOR_WIDTHS, reverse=True):
            count = width / size
            if abs(count - round(count)) < 0.01 and round(count) >= 1:
                return (f"{KIT}res_high_po_{size:.2f}".replace(".", "p"),
                        (("l", number(params["l"])),)), round(count)
        raise SystemExit(f"layout: {device['name']} is {width} um wide, no sum of one kit width")
    if "cap_mim" in model:
        return (model, (("w", number(params["w"])), ("l", number(params["l"])))), 1
    raise SystemExit(f"layout: no generator for {model}")


# ============================================================================
# Unit devices from the kit's generators
# ============================================================================
def unit_name(unit):
    generator, params = unit
    short = generator.replace(KIT, "").replace("_01v8", "").replace("res_high_po_", "rhp")
    return "u_" + short + "".join(f"_{k}{v:g}".replace(".", "p") for k, v in params)


class Unit:
    """A generated unit with its outline and pins in its own coordinates:
    MOS d, g, s, b (guard-ring top bar), resistor 1, 2, b, MIM c1 and c2."""

    def __init__(self, cell, unit):
        self.cell = cell
        flat = cell.copy(cell.name + "_flat").flatten()
        (x0, y0), (x1, y1) = flat.bounding_box()
        self.outline = (x0, y0, x1, y1)
        self.width, self.height = x1 - x0, y1 - y0

        def shapes(layer):
            return [tuple(v for corner in p.bounding_box() for v in corner) for p in flat.polygons
                    if (p.layer, p.datatype) == layer]

        if "cap_mim" in unit[0]:
            self.pins = {"c1": max(shapes(MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1])),
                         "c2": max(shapes(MET3), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))}
            return
        metal = sorted(shapes(MET1), key=lambda b: -b[3])
        self.pins = {"b": metal[0]}
        if "fet" in unit[0]:
            strips = sorted((m for m in metal[1:] if m[3] - m[1] > m[2] - m[0]), key=lambda b: b[0])
            gates = [m for m in metal[1:] if m[3] - m[1] <= m[2] - m[0]]
            if len(strips) != 2 or len(gates) != 1:
                raise SystemExit(f"layout: unit {cell.name} has {len(strips)} strips and {len(gates)} gates")
            self.pins.update(d=strips[0], s=strips[1], g=gates[0])
        else:
            if len(metal) != 3:
                raise SystemExit(f"layout: unit {cell.name} has {len(metal)} metal1 shapes, not 3")
            self.pins.update({"1": metal[1], "2": metal[2]})


def generate(units, block):
    """Magic draws each unit into build/layout/units_BLOCK; returns a gdstk
    library holding them and {unit: Unit}."""
    folder = BUILD / f"units_{block}"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.gds"):
        old.unlink()

    # One gate contact on top, no bottom contact, no guard-ring vias
    script = ["proc unit {name generator params} {",
              "    load $name -silent",
              "    box 0 0 0 0",
              "    set values [dict merge [sky130::${generator}_defaults] $params]",
              "    magic::gencell sky130::$generator dev_$name {*}$values",
              "    gds write $name.gds",
              "}"]
    for unit in sorted(set(units)):
        generator, params = unit
        values = " ".join(f"{k} {v:g}" for k, v in params)
        extra = "nf 1 botc 0 viagt 100" if "fet" in generator else "" if "cap" in generator else "viagt 100"
        script.append(f"unit {unit_name(unit)} {generator} {{{values} {extra}}}")
    script.append("quit -noprompt")
    (folder / "units.tcl").write_text("\n".join(script) + "\n")

    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "units.tcl"],
                         cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "magic.log").write_text(run.stdout + run.stderr)
    missing = [u for u in units if not (folder / f"{unit_name(u)}.gds").exists()]
    if run.returncode or missing:
        raise SystemExit(f"layout: Magic drew no unit for {missing} (see {folder / 'magic.log'})")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    drawn = {}
    for unit in sorted(set(units)):
        source = gdstk.read_gds(str(folder / f"{unit_name(unit)}.gds"))
        known = {c.name for c in library.cells}
        for cell in source.cells:
            if cell.name not in known:
                library.add(cell)
        drawn[unit] = Unit(next(c for c in source.cells if c.name == unit_name(unit)), unit)
    return library, drawn


# ============================================================================
# Drawing
# ============================================================================
def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on the 5 nm grid; corners in any order."""
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, w, h):
    rect(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def place(cell, unit, x, y, flip=False, mirror=False):
    """Places a unit with its outline's lower-left corner at (x, y), flipped
    about its horizontal or mirrored about its vertical axis; returns pin()."""
    x0, y0, x1, y1 = unit.outline
    ox = snap(x + x1 if mirror else x - x0)
    oy = snap(y + y1 if flip else y - y0)
    turn = 3.141592653589793 if mirror else 0
    cell.add(gdstk.Reference(unit.cell, (ox, oy), rotation=turn, x_reflection=flip != mirror))

    def pin(name):
        a0, b0, a1, b1 = unit.pins[name]
        xs = sorted((ox - a0, ox - a1) if mirror else (ox + a0, ox + a1))
        ys = sorted((oy - b0, oy - b1) if flip else (oy + b0, oy + b1))
        return (xs[0], ys[0], xs[1], ys[1])
    return pin


def via(cell, x, y, low, high, columns=1, rows=1):
    """Via stack from metal `low` to `high` at (x, y), columns x rows cuts."""
    for level in range(low, high):
        cut = VIAS[level - 1]
        pitch = PITCH[cut]
        for i in range(columns):
            for j in range(rows):
                centred(cell, cut, x + (i - (columns - 1) / 2) * pitch, y + (j - (rows - 1) / 2) * pitch,
                        CUT[cut], CUT[cut])
        for metal, (w, h) in ((METALS[level - 1], PAD[cut]), (METALS[level], PAD[cut])):
            centred(cell, metal, x, y, w + (columns - 1) * pitch, h + (rows - 1) * pitch)


def strip_via(cell, pin, toward):
    """Via1 at the end of a drain or source strip that faces y = toward."""
    x0, y0, x1, y1 = pin
    x = (x0 + x1) / 2
    y = y1 - 0.16 if toward > y1 else y0 + 0.16
    rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    centred(cell, VIA1, x, y, 0.15, 0.15)
    return x, y


def spine(cell, x, y0, y1, stops, width):
    """Metal4 from y0 to y1 with a via3 stack onto each metal3 track in stops."""
    rect(cell, MET4, x - width / 2, y0, x + width / 2, y1)
    for y in stops:
        via(cell, x, y, 3, 4)


def label(cell, name, layer, x0, y0, x1, y1):
    """A port: pin shape and text on one metal, in the top cell."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def write(library, top, ports, picture_path, width=5.0):
    """Writes build/gds/TOP.gds and the picture; every port must be labelled."""
    labels = {l.text for l in top.labels}
    missing = [p for p in ports if p not in labels]
    if missing:
        raise SystemExit(f"layout: {top.name} labels no {missing}")
    path = GDS / f"{top.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    picture(top, picture_path, top.name, width)
    print(f"layout: {path.relative_to(ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


def picture(top, path, title, width=5.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = [(NWELL, "#c8e6c9"), (DIFF, "#66bb6a"), (POLY, "#ef5350"), (LI1, "#ce93d8"),
               (MET1, "#42a5f5"), (MET2, "#ab47bc"), (MET3, "#ffb300"), (MET4, "#8d6e63")]
    flat = top.copy("picture").flatten()
    layers = {}
    for polygon in flat.polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = flat.bounding_box()
    figure, axes = plt.subplots(figsize=(width, max(1.6, width * (y1 - y0) / (x1 - x0))), dpi=110)
    for layer, colour in colours:
        if layer in layers:
            axes.add_collection(PolyCollection(layers[layer], facecolors=colour, edgecolors="none",
                                               alpha=0.55))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
