# ============================================================================
# drawing.py: kit units and channel wiring shared by the layouts
# ============================================================================
import math
import os
import re
import statistics
import subprocess
from pathlib import Path

import gdstk

ROOT  = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "layout"
GDS   = ROOT / "build" / "gds"


# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
NWELL       = (64, 20)
DIFF        = (65, 20)
POLY        = (66, 20)
LI1         = (67, 20)
MET1, VIA1  = (68, 20), (68, 44)
MET2, VIA2  = (69, 20), (69, 44)
MET3, VIA3  = (70, 20), (70, 44)
MET4        = (71, 20)
MET4_PIN    = (71, 16)
MET4_LABEL  = (71, 5)

# ----------------------------------------------------------------------------
# Wiring rules, um
# ----------------------------------------------------------------------------
# Via pads keep the larger enclosure on the long side of each rectangle.
VIA1_SIZE     = 0.15
VIA1_PAD      = (0.26, 0.32)
VIA2_SIZE     = 0.20
VIA2_PAD      = (0.28, 0.37)
VIA3_SIZE     = 0.20
VIA3_PITCH    = 0.40
STUB_WIDTH    = 0.20
TRACK_WIDTH   = 0.50
TRACK_GAP     = 0.50
TRACK_END     = 0.50
SPINE_WIDTH   = 0.60
SPINE_GAP     = 1.50
PARTNER_GAP   = 8.00
SPINE_END     = 0.40
SPINE_STEP    = 0.20
ROW_MARGIN    = 1.20
HALF_MARGIN   = 1.20
RAIL_WIDTH    = {"vdda": 2.0, "vssa": 2.0}
RAIL_SPINE    = {"vdda": 3.0, "vssa": 3.0}

# Separate nwells of the speed switches stay 1.27 um apart.
UNIT_GAP      = {"nfet": 0.50, "pfet": 1.50, "res": 0.50}

KIT             = "sky130_fd_pr__"
GROUND          = "vssa"
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
GRID            = 0.005


# ============================================================================
# Schematic
# ============================================================================
def read_subcircuits(paths):
    """Subcircuits of the SPICE files as {name: (ports, instances)}."""
    lines = []
    for path in paths:
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())

    subcircuits, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            subcircuits[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0][0] in "xmrc":
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            fields = [w for w in words[1:] if "=" not in w]
            subcircuits[current][1].append((words[0], fields[:-1], fields[-1], params))
        elif current:
            raise SystemExit(f"layout: unread line in {current}: {line}")
    return subcircuits


def number(text):
    return float(re.sub(r"u$", "", text))


def flatten(subcircuits, name, path, nets):
    """Kit devices below one instance, with the top cell's net names."""
    ports, instances = subcircuits[name]
    devices = []
    for instance, nodes, model, params in instances:
        local = [nets.get(n, f"{path}.{n}" if path else n) for n in nodes]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model][0], local))
            devices += flatten(subcircuits, model, f"{path}.{instance}" if path else instance, inner)
        elif model.startswith(KIT):
            devices.append(dict(name=f"{path}.{instance}" if path else instance, model=model,
                                nodes=local, params=params, parent=path))
        else:
            raise SystemExit(f"layout: {instance} is no kit device ({model})")
    return devices


def unit_of(device):
    """Kit generator and parameters of one drawn unit of a device, and the count."""
    model, params = device["model"], device["params"]

    # Each finger is a unit of its own, so that fingers can be spread about a
    # centroid. LVS merges the parallel units again.
    if model.endswith(("nfet_01v8", "pfet_01v8")):
        fingers = int(number(params.get("nf", "1")))
        width = number(params["w"]) / fingers
        return (model, (("w", round(width, 3)), ("l", number(params["l"])))), fingers
    if "res_high_po" in model:
        match = re.search(r"_(\d+)p(\d+)$", model)
        width = float(f"{match.group(1)}.{match.group(2)}") if match else number(params["w"])
        length = (("l", number(params["l"])),)

        # A width that is no kit class is drawn as parallel units of one class.
        for size in sorted(RESISTOR_WIDTHS, reverse=True):
            count = width / size
            if abs(count - round(count)) < 0.01 and round(count) >= 1:
                return (f"{KIT}res_high_po_{size:.2f}".replace(".", "p"), length), round(count)
        raise SystemExit(f"layout: {device['name']} is {width} um wide, no sum of one kit width")
    raise SystemExit(f"layout: no generator for {model}")


def kind_of(model):
    return "nfet" if "nfet" in model else "pfet" if "pfet" in model else "res"


# ============================================================================
# Unit devices from the kit's generators
# ============================================================================
def unit_name(unit):
    generator, params = unit
    short = generator.replace(KIT, "").replace("_01v8", "").replace("res_high_po_", "rhp")
    return "u_" + short + "".join(f"_{k}{v:g}".replace(".", "p") for k, v in params)


def generate(units, folder):
    """Runs Magic's sky130 generators, one GDS file a unit."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.gds"):
        old.unlink()

    # Top gate contact, metal1 guard top
    script = ["proc unit {name generator params} {",
              "    load $name -silent",
              "    box 0 0 0 0",
              "    set values [dict merge [sky130::${generator}_defaults] $params]",
              "    magic::gencell sky130::$generator dev_$name {*}$values",
              "    gds write $name.gds",
              "}"]
    for unit in sorted(units):
        generator, params = unit
        values = " ".join(f"{k} {v:g}" for k, v in params)
        extra = "nf 1 botc 0 viagt 100" if "fet" in generator else "viagt 100"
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
    return folder


def box(shapes):
    xs = [x for s in shapes for x in (s[0][0], s[1][0])]
    ys = [y for s in shapes for y in (s[0][1], s[1][1])]
    return (min(xs), min(ys), max(xs), max(ys))


def read_unit(library, folder, unit):
    """Adds one unit to the library; returns its cell, outline and pins."""
    name = unit_name(unit)
    source = gdstk.read_gds(str(folder / f"{name}.gds"))
    known = {c.name for c in library.cells}
    for cell in source.cells:
        if cell.name in known:
            raise SystemExit(f"layout: two units hold a cell named {cell.name}")
        library.add(cell)
    cell = next(c for c in source.cells if c.name == name)

    flat = cell.copy(name + "_flat").flatten()
    outline = box([p.bounding_box() for p in flat.polygons])
    metal = sorted((box([p.bounding_box()]) for p in flat.polygons
                    if (p.layer, p.datatype) == MET1), key=lambda b: -b[3])

    # Pins as (terminal, rectangle, direction, stub x)
    body = metal[0]
    pins = [("b", body, +1, body[2] - 0.25)]
    if "fet" in unit[0]:
        # Strips are taller than wide, even on a 1 um device
        strips = sorted((m for m in metal[1:] if m[3] - m[1] > m[2] - m[0]), key=lambda b: b[0])
        gates = [m for m in metal[1:] if m[3] - m[1] <= m[2] - m[0]]
        if len(strips) != 2 or len(gates) != 1:
            raise SystemExit(f"layout: unit {name} has {len(strips)} strips and {len(gates)} gate pads")
        gate = gates[0]
        pins += [("g", gate, +1, (gate[0] + gate[2]) / 2)]
        pins += [(t, s, -1, (s[0] + s[2]) / 2) for t, s in zip("ds", strips)]
    else:
        if len(metal) != 3:
            raise SystemExit(f"layout: unit {name} has {len(metal)} metal1 shapes, not 3")
        upper, lower = metal[1], metal[2]
        pins += [("1", upper, +1, upper[0] + 0.25), ("2", lower, -1, (lower[0] + lower[2]) / 2)]
    return cell, outline, pins



# ============================================================================
# Drawing
# ============================================================================
def partner(net):
    """The other side of a differential net, or the net itself."""
    ends = {"p": "n", "n": "p"}
    return net[:-1] + ends[net[-1]] if net[-1] in ends else net


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, w, h):
    rect(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def draw(name, core_ports, rows, library, units):
    top = gdstk.Cell(name)
    library.add(top)

    # Place rows: x first, centred on the core's vertical axis
    placed = []
    for units_in_row, mirrored in rows:
        x, row = 0.0, []
        for device, unit, _ in units_in_row:
            outline = units[unit][1]
            kind = kind_of(device["model"])
            origin_x = x - outline[0]
            row.append((device, unit, origin_x))
            x += outline[2] - outline[0] + UNIT_GAP[kind]
        placed.append((row, mirrored, x - UNIT_GAP[kind]))
    width = max(w for _, _, w in placed)

    # Pins with their nets, per row, in row coordinates
    row_pins, row_extent = [], []
    for row, mirrored, row_width in placed:
        shift = snap((width - row_width) / 2)
        sign = -1 if mirrored else 1
        pins, low, high = [], math.inf, -math.inf
        for device, unit, origin_x in row:
            _, outline, unit_pins = units[unit]
            low = min(low, sign * outline[1], sign * outline[3])
            high = max(high, sign * outline[1], sign * outline[3])
            terminals = dict(zip("dgsb", device["nodes"])) if "fet" in unit[0] else \
                dict(zip("12b", device["nodes"]))
            for terminal, pin, direction, stub_x in unit_pins:
                pins.append(dict(net=terminals[terminal], pin=pin, sign=sign, up=direction * sign > 0,
                                 local_up=direction > 0,
                                 x=origin_x + shift + stub_x))
        row_pins.append(pins)
        row_extent.append((low, high))

    # Channel tracks: channel c lies below row c; up pins of row c go to
    # channel c + 1 (lower half) and down pins to channel c (upper half).
    channels = len(rows) + 1
    halves = [[[], []] for _ in range(channels)]
    for r, pins in enumerate(row_pins):
        for pin in pins:
            c, h = (r + 1, 0) if pin["up"] else (r, 1)
            if pin["net"] not in halves[c][h]:
                halves[c][h].append(pin["net"])
    # Rails first, then the n nets ahead of the p nets, so that no
    # differential pair runs on neighbouring tracks.
    for c in range(channels):
        for h in (0, 1):
            halves[c][h].sort(key=lambda n: (n not in RAIL_WIDTH, n[-1] != "n", n))

    # Vertical stacking
    track_y, row_y, y = {}, [], 0.0
    for c in range(channels):
        for h in (0, 1):
            y += HALF_MARGIN if h else 0.0
            for net in halves[c][h]:
                w = RAIL_WIDTH.get(net, TRACK_WIDTH)
                track_y[(c, h, net)] = y + w / 2
                y += w + TRACK_GAP
        if c < len(rows):
            low, high = row_extent[c]
            y += ROW_MARGIN
            row_y.append(y - low)
            y += high - low + ROW_MARGIN

    # Units
    for (row, mirrored, row_width), base in zip(placed, row_y):
        shift = snap((width - row_width) / 2)
        for device, unit, origin_x in row:
            cell = units[unit][0]
            top.add(gdstk.Reference(cell, (origin_x + shift, base), x_reflection=mirrored))

    # Stubs from each pin to its track
    tracks = {}
    for r, pins in enumerate(row_pins):
        base = row_y[r]
        for pin in pins:
            c, h = (r + 1, 0) if pin["up"] else (r, 1)
            x0, y0, x1, y1 = pin["pin"]
            pad_w, pad_h = VIA1_PAD
            if pin["local_up"] and y1 - y0 >= pad_h:
                pad = (y1 - pad_h, y1)
            else:
                pad = (y0, y0 + pad_h)
            pad_y = base + pin["sign"] * (pad[0] + pad[1]) / 2
            x = pin["x"]
            centred(top, MET1, x, pad_y, pad_w, pad_h)
            centred(top, VIA1, x, pad_y, VIA1_SIZE, VIA1_SIZE)
            centred(top, MET2, x, pad_y, pad_w, pad_h)
            ty = track_y[(c, h, pin["net"])]
            rect(top, MET2, x - STUB_WIDTH / 2, pad_y, x + STUB_WIDTH / 2, ty)
            centred(top, MET2, x, ty, *VIA2_PAD)
            centred(top, VIA2, x, ty, VIA2_SIZE, VIA2_SIZE)
            tracks.setdefault((c, h, pin["net"]), []).append(x)

    # Spines on metal4 join a net's tracks and carry the port labels
    by_net = {}
    for key in tracks:
        by_net.setdefault(key[2], []).append(key)
    spines, spine_at = [], {}
    needing = [n for n in by_net if len(by_net[n]) > 1 or n in core_ports]
    needing.sort(key=lambda n: (n not in RAIL_SPINE, -len(by_net[n]), n))
    for net in needing:
        w = RAIL_SPINE.get(net, SPINE_WIDTH)
        ys = [track_y[k] for k in by_net[net]]
        rail = RAIL_WIDTH.get(net, TRACK_WIDTH)
        low, high = min(ys) - rail / 2 - SPINE_END, max(ys) + rail / 2 + SPINE_END
        if high - low < 2.0:
            low, high = (low + high) / 2 - 1.0, (low + high) / 2 + 1.0
        wanted = snap(statistics.median(x for k in by_net[net] for x in tracks[k]))
        for step in range(10000):
            x = wanted + SPINE_STEP * ((step + 1) // 2) * (1 if step % 2 else -1)
            clear = all(x + w / 2 + SPINE_GAP <= s[0] or x - w / 2 - SPINE_GAP >= s[2]
                        or high + SPINE_GAP <= s[1] or low - SPINE_GAP >= s[3] for s in spines)
            clear = clear and abs(x - spine_at.get(partner(net), math.inf)) >= PARTNER_GAP
            if clear:
                break
        else:
            raise SystemExit(f"layout: no room for the spine of {net}")
        spines.append((x - w / 2, low, x + w / 2, high, net))
        spine_at[net] = x
        rect(top, MET4, x - w / 2, low, x + w / 2, high)
        for key in by_net[net]:
            tracks[key].append(x)
            ty = track_y[key]
            count_x = max(1, int((w - 0.3) // VIA3_PITCH))
            count_y = max(1, int((rail - 0.3) // VIA3_PITCH))
            for i in range(count_x):
                for j in range(count_y):
                    centred(top, VIA3, x + (i - (count_x - 1) / 2) * VIA3_PITCH,
                            ty + (j - (count_y - 1) / 2) * VIA3_PITCH, VIA3_SIZE, VIA3_SIZE)

    # Tracks
    for key, xs in tracks.items():
        rail = RAIL_WIDTH.get(key[2], TRACK_WIDTH)
        end = max(TRACK_END, RAIL_SPINE.get(key[2], SPINE_WIDTH) / 2 + 0.2)
        rect(top, MET3, min(xs) - end, track_y[key] - rail / 2, max(xs) + end, track_y[key] + rail / 2)

    # Port labels, in the schematic's port order
    missing = [p for p in core_ports if p not in spine_at]
    if missing:
        raise SystemExit(f"layout: ports with no device pin: {missing}")
    for port in core_ports:
        x0, y0, x1, y1, _ = next(s for s in spines if s[4] == port)
        rect(top, MET4_PIN, x0, y0, x1, y1)
        top.add(gdstk.Label(port, ((x0 + x1) / 2, (y0 + y1) / 2), layer=MET4_LABEL[0],
                            texttype=MET4_LABEL[1]))
    return top, width, y


# ============================================================================
# Picture
# ============================================================================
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


# ============================================================================
# Cells drawn from rows
# ============================================================================
def split(device, count=1):
    """Units of one device; a MOS with no fingers is cut into count parallel units."""
    if count == 1 or kind_of(device["model"]) == "res":
        unit, fingers = unit_of(device)
        return [(device, unit, f) for f in range(fingers)]
    width = number(device["params"]["w"]) / count
    unit = (device["model"], (("w", round(width, 3)), ("l", number(device["params"]["l"]))))
    return [(device, unit, f) for f in range(count)]


def dummy(entry):
    """A unit like the given one with every terminal on ground."""
    device, unit, _ = entry
    terminals = 4 if "fet" in device["model"] else 3
    return (dict(name="dummy", model=device["model"], nodes=[GROUND] * terminals,
                 params=device["params"], parent=None), unit, 0)


def build_cell(name, ports, devices, rows, picture_path):
    """Generates the units of the rows, wires them and writes the GDS and picture."""
    placed = {d["name"] for row, _ in rows for d, _, _ in row}
    missing = [d["name"] for d in devices if d["name"] not in placed]
    if missing:
        raise SystemExit(f"layout: {name} places no unit of {missing}")

    drawn = sorted({unit for row, _ in rows for _, unit, _ in row})
    folder = generate(drawn, BUILD / f"units_{name}")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    units = {unit: read_unit(library, folder, unit) for unit in drawn}
    write_cell(name, ports, rows, library, units, picture_path)


def write_cell(name, ports, rows, library, units, picture_path):
    """Wires the placed rows and writes the GDS and picture."""
    top, width, height = draw(name, ports, rows, library, units)

    path = GDS / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    picture(top, picture_path, name)
    print(f"layout: {path.relative_to(ROOT)}, {width:.1f} x {height:.1f} um, "
          f"{sum(len(r) for r, _ in rows)} units in {len(rows)} rows")


def build_leaf(name, floorplan, picture_path):
    """build_cell for a cell that stands alone in cells/NAME.spice."""
    subcircuits = read_subcircuits([CELLS / f"{name}.spice"])
    ports = subcircuits[name][0]
    devices = flatten(subcircuits, name, "", {p: p for p in ports})
    build_cell(name, ports, devices, floorplan(devices), picture_path)
