# ============================================================================
# datasheet.py: datasheet and its record from sign-off runs
# ============================================================================
"""Write doc/datasheet.md and its plots.

`record` copies the figures and plot inputs of a complete sign-off run, and
of the noise and speed-change runs, into doc/record. `build` refreshes the
record from whatever runs are present and writes the datasheet from the
record, so a clone with no run still builds it.
"""

import argparse
import csv
import hashlib
import json
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from tahfold import crossings, measure
from tahfold.spiceout import SpiceOutputError, read_wrdata

# ----------------------------------------------------------------------------
# Locations
# ----------------------------------------------------------------------------
GENERATOR   = "tahfold.datasheet"
CONFIG      = Path("signoff/tahfoldadc.toml")
PENDING     = Path("signoff/pending")
RUN         = Path("build/signoff/tahfoldadc/spec")
NOISE_RUNS  = [Path("build/noise/spec/noise")]
SPEED_RUNS  = [Path("build/speed/spec/speed_change/ss_cold")]
BLOCK_RUNS  = [Path("build/blocks")]
SIGNOFF     = Path("build/signoff")
RECORD      = Path("doc/record")
DOC         = Path("doc")
LAYOUT_PLOT = "folding_core_layout.png"

CORNERS     = ["tt", "ss_cold", "ff_hot"]
MODES       = {"200": 5e-9, "50": 20e-9}
RAMP_CODES  = 256
LSB_UV      = 10000.0
NOISE_NAMES = ["th_noise_uv", "th_ktc_uv", "th_hold_pf", "folder_noise_200_uv", "folder_noise_50_uv"]
SPEED_NAMES = ["recovery_to_50_cycles", "recovery_to_200_cycles", "invalid_before_change",
               "gate_settling_ns", "amplitude_settling_ns"]
SPEED_CLOCK = {"recovery_to_50_cycles": 20e-9, "recovery_to_200_cycles": 5e-9}
BOTH_MODES  = ("crossings", "supply_ripple")

# Drawn blocks: sign-off configuration, cells, and the main figure of make blocks
DRAWN       = {"folding_core": ["folding_core", "ladder", "bias", "preamp"], "track_hold": ["track_hold"],
               "clock_driver": ["clock_driver"], "latch": ["latch"]}
COPIES      = {"folding_core": 1, "ladder": 1, "bias": 1, "track_hold": 1, "clock_driver": 1, "preamp": 19,
               "latch": 19}
BLOCK_FIGURES = [
    ("core", "crossings", "zc_sigma_lsb", "Folding core, ladder and bias: sigma of the fine crossings, no mismatch (LSB)"),
    ("preamp", "comparator_offset", "preamp_gain_200", "Preamp: gain at 200 MS/s"),
    ("latch", "latch_alone", "decision_ps", "Latch: decision with 1 mV (ps)"),
    ("track_hold", "track_hold_block", "settle_err_200_lsb", "Track_hold: settling error at 200 MS/s (LSB)"),
    ("track_hold", "track_hold_block", "feedthrough_pct", "Track_hold: input feedthrough in the hold (%)"),
    ("clock_driver", "clock_driver_block", "retrack_delay_ps", "Clock_driver: strobe to retrack (ps)"),
]

PLOT_SIZE   = (8, 5)
PLOT_DPI    = 100


class DatasheetError(RuntimeError):
    """A run or record that can't give the datasheet what it needs."""


# ============================================================================
# Record files
# ============================================================================
# Every record file starts with one line naming the generator and the run.
def header_line(run, comment="#"):
    text = f"written by {GENERATOR} from {run}"
    return f"<!-- {text} -->" if comment == "html" else f"# {text}"


def write_record_file(path, run, body, comment="#"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header_line(run, comment) + "\n" + body)


def read_record_file(path):
    """Run label and body of a record file."""
    if not path.is_file():
        raise DatasheetError(f"{path}: not in the record")
    first, _, body = path.read_text().partition("\n")
    match = re.fullmatch(rf"(?:# |<!-- )written by {re.escape(GENERATOR)} from (.+?)(?: -->)?", first)
    if not match:
        raise DatasheetError(f"{path}: first line does not name its generator and run")
    return match.group(1), body


def csv_rows(text):
    return list(csv.DictReader(text.splitlines()))


def csv_text(names, rows):
    lines = [",".join(names)]
    lines += [",".join(str(row[name]) for name in names) for row in rows]
    return "\n".join(lines) + "\n"


# ============================================================================
# Reading runs
# ============================================================================
def describe_run(folder):
    """One line that tells a sign-off run from any other."""
    report = folder.parent / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no sign-off report beside the run")
    data = json.loads(report.read_text())
    logs = list(folder.glob("*/*/run.log"))
    if not logs:
        raise DatasheetError(f"{folder}: no run logs")
    newest = max(log.stat().st_mtime for log in logs)
    stamp = datetime.fromtimestamp(newest, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    digest = hashlib.sha256(json.dumps(data.get("inputs", {}), sort_keys=True).encode()).hexdigest()[:12]
    return (f"sign-off run {folder} (signoff {data.get('version', '?')}, verdict {data.get('verdict', '?')}, "
            f"logs of {stamp}, inputs {digest})")


def describe_sim(folder, logs):
    newest = max(log.stat().st_mtime for log in logs)
    stamp = datetime.fromtimestamp(newest, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"signoff sim run {folder} (logs of {stamp})"


def schematic_cells(folder):
    """Cells that the run simulated from their schematics, from the report's notes."""
    data = json.loads((folder.parent / "report.json").read_text())
    for note in data.get("checks", {}).get("spec", {}).get("notes", []):
        match = re.match(r"(.+): simulated from the SPICE netlist", note)
        if match:
            return [cell.strip() for cell in match.group(1).split(",")]
    return []


def printed_figures(paths, names):
    """Figures printed as name = number in a run's logs, every name required."""
    found = {}
    for path in paths:
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match and match.group(1) in names:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{path}: {match.group(1)} is {match.group(2)!r}, not a number") from None
    absent = [name for name in names if name not in found]
    if absent:
        raise DatasheetError(f"{', '.join(str(path) for path in paths)}: no {', '.join(absent)}")
    return found


def ramp_rows(folder, mode):
    table = folder / f"ramp_{mode}" / "tt" / "ramp.txt"
    try:
        samples = measure.read_samples(table, MODES[mode], RAMP_CODES)
    except (SpiceOutputError, measure.MeasurementError) as error:
        raise DatasheetError(str(error)) from None
    return [{"sample": n, "vin_v": f"{samples['vin'][n]:.6f}", "vrefl_v": f"{samples['vrefl'][n]:.6f}",
             "vrefh_v": f"{samples['vrefh'][n]:.6f}", "code": int(samples["codes"][n])}
            for n in range(RAMP_CODES)]


def crossing_rows(folder):
    samples = sorted((folder / "crossings").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise DatasheetError(f"{folder / 'crossings'}: no tt_sample_* runs")
    names = ["v(vin)", "v(vrefl)", "v(vrefh)"] + [f"d{phase}" for phase in range(crossings.PHASES)]
    rows = []
    for sample in samples:
        number = int(sample.name.rsplit("_", 1)[1])
        for mode in MODES:
            try:
                table = read_wrdata(sample / f"crossings_{mode}.txt", names, min_rows=100)
                errors, _ = crossings.measure(table)
            except (SpiceOutputError, crossings.CrossingError) as error:
                raise DatasheetError(str(error)) from None
            rows += [{"sample": number, "mode": mode, "transition": transition, "error_lsb": f"{error:.4f}"}
                     for transition, error in zip(crossings.TRANSITIONS, errors)]
    return rows


def spectrum_files(folder):
    """Model spectra by corner and mode, from the nominal run or else the first sample."""
    found = {}
    for corner in CORNERS:
        runs = sorted((folder / "model").glob(f"{corner}*"),
                      key=lambda path: (path.name != corner, len(path.name), path.name))
        for run in runs:
            for mode in MODES:
                path = run / f"spectrum_{mode}.csv"
                if path.is_file() and (corner, mode) not in found:
                    found[(corner, mode)] = path
    return found


def check_spectrum(path):
    rows = csv_rows(path.read_text())
    if not rows or set(rows[0]) != {"bin", "dBFS"}:
        raise DatasheetError(f"{path}: columns bin and dBFS expected")
    try:
        [(int(row["bin"]), float(row["dBFS"])) for row in rows]
    except ValueError:
        raise DatasheetError(f"{path}: a row is not a bin and a level") from None
    return rows


# ============================================================================
# Writing the record
# ============================================================================
def record_signoff(folder, record):
    """Figures and plot inputs of one complete sign-off run, all replaced together."""
    needed = [folder / "table.md", folder / "values.csv", folder.parent / "report.json"]
    needed += [folder / f"ramp_{mode}" / "tt" / name for mode in MODES for name in ("ramp.txt", "histogram.csv")]
    absent = [str(path) for path in needed if not path.is_file()]
    if absent:
        raise DatasheetError(f"{folder} is not a complete run: no {', '.join(absent)}")

    run = describe_run(folder)
    parts = {
        "table.md":    ((folder / "table.md").read_text(), "html"),
        "values.csv":  ((folder / "values.csv").read_text(), "#"),
        "run.csv":     (csv_text(["key", "value"], [{"key": "schematic_cells",
                                                      "value": " ".join(schematic_cells(folder))}]), "#"),
        "crossings.csv": (csv_text(["sample", "mode", "transition", "error_lsb"], crossing_rows(folder)), "#"),
    }
    for mode in MODES:
        parts[f"ramp_{mode}_codes.csv"] = (csv_text(["sample", "vin_v", "vrefl_v", "vrefh_v", "code"],
                                                    ramp_rows(folder, mode)), "#")
        parts[f"ramp_{mode}_histogram.csv"] = ((folder / f"ramp_{mode}" / "tt" / "histogram.csv").read_text(), "#")
    for (corner, mode), path in spectrum_files(folder).items():
        check_spectrum(path)
        parts[f"spectrum_{corner}_{mode}.csv"] = (path.read_text(), "#")

    for stale in record.glob("spectrum_*.csv"):
        stale.unlink()
    for name, (body, comment) in parts.items():
        write_record_file(record / name, run, body, comment)
    return run


def record_noise(folders, record):
    for folder in folders:
        logs = {corner: folder / corner / "run.log" for corner in CORNERS if (folder / corner / "run.log").is_file()}
        if not logs:
            continue
        rows = [{"corner": corner, **{name: f"{value:.2f}" for name, value in
                                      printed_figures([log], NOISE_NAMES).items()}}
                for corner, log in logs.items()]
        run = describe_sim(folder, logs.values())
        write_record_file(record / "noise.csv", run, csv_text(["corner"] + NOISE_NAMES, rows))
        return run
    return None


def record_speed(folders, record):
    for folder in folders:
        logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
        if not logs:
            continue
        figures = printed_figures(logs, SPEED_NAMES)
        row = {"corner": folder.name, **{name: f"{value:g}" for name, value in figures.items()}}
        run = describe_sim(folder, logs)
        write_record_file(record / "speed.csv", run, csv_text(["corner"] + SPEED_NAMES, [row]))
        return run
    return None


def record_areas(root, record):
    """Area and wiring of every drawn cell from the sign-off reports of its configuration."""
    reports = {name: root / name / "report.json" for name in DRAWN}
    present = [name for name, path in reports.items() if path.is_file()]
    if not present:
        return None
    if len(present) < len(reports):
        raise DatasheetError(f"no sign-off report for {', '.join(sorted(set(reports) - set(present)))} "
                             "beside the others, so the areas would mix runs")
    rows = []
    for name, cells in DRAWN.items():
        figures = json.loads(reports[name].read_text()).get("figures", {})
        for cell in cells:
            if f"{cell}.area_um2" not in figures or f"{cell}.wiring_fF" not in figures:
                raise DatasheetError(f"{reports[name]}: no area or wiring of {cell}")
            rows.append({"cell": cell, "area_um2": f"{figures[f'{cell}.area_um2']:.1f}",
                         "wiring_ff": f"{figures[f'{cell}.wiring_fF']:.1f}"})
    run = "sign-off reports " + ", ".join(str(path) for path in reports.values())
    write_record_file(record / "areas.csv", run, csv_text(["cell", "area_um2", "wiring_ff"], rows))
    return run


def record_blocks(folders, record):
    """Main figure of each drawn block at tt, extracted and from its schematic (make blocks)."""
    for folder in folders:
        if not folder.is_dir():
            continue
        rows, logs = [], []
        for block, bench, name, _ in BLOCK_FIGURES:
            row = {"block": block, "figure": name}
            for netlist in ("extracted", "schematic"):
                run = folder / f"{block}_{netlist}" / "spec" / bench / "tt"
                found = [run / log for log in ("run.log", "post.log") if (run / log).is_file()]
                if not found:
                    raise DatasheetError(f"{run}: no run log of make blocks")
                row[netlist] = f"{printed_figures(found, [name])[name]:.4g}"
                logs += found
            rows.append(row)
        run = describe_sim(folder, logs)
        write_record_file(record / "blocks.csv", run, csv_text(["block", "figure", "extracted", "schematic"], rows))
        return run
    return None


# ============================================================================
# Reading the record
# ============================================================================
def load_specification():
    """Rows of the sign-off configuration and its included limits, in order."""
    rows, seen = [], set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        data = tomllib.loads(path.read_text())
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(Path(include))
        rows.extend(data.get("spec", []))

    read(CONFIG)
    return rows


def load_pending():
    items = []
    for line in PENDING.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        items.append((key, reason.strip()))
    return items


def load_table(text):
    """Status of each row of the sign-off table, by its description."""
    status = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            status[cells[0].replace("\\|", "|")] = cells[7]
    if not status:
        raise DatasheetError("the recorded sign-off table has no rows")
    return status


def load_record(record):
    if not (record / "values.csv").is_file():
        raise DatasheetError(f"no sign-off run given and no record under {record}: run signoff, then make record")
    run, values = read_record_file(record / "values.csv")
    data = {"run": run, "values": csv_rows(values)}
    data["table"] = load_table(read_record_file(record / "table.md")[1])
    data["cells"] = {row["key"]: row["value"] for row in csv_rows(read_record_file(record / "run.csv")[1])}
    for mode in MODES:
        data[f"codes_{mode}"] = csv_rows(read_record_file(record / f"ramp_{mode}_codes.csv")[1])
        data[f"histogram_{mode}"] = csv_rows(read_record_file(record / f"ramp_{mode}_histogram.csv")[1])
        if len(data[f"codes_{mode}"]) != RAMP_CODES:
            raise DatasheetError(f"{record}/ramp_{mode}_codes.csv: {len(data[f'codes_{mode}'])} codes, "
                                 f"{RAMP_CODES} expected")
    data["crossings"] = csv_rows(read_record_file(record / "crossings.csv")[1])
    data["spectra"] = {}
    for path in sorted(record.glob("spectrum_*_*.csv")):
        corner, mode = path.stem[len("spectrum_"):].rsplit("_", 1)
        data["spectra"][(corner, mode)] = csv_rows(read_record_file(path)[1])
    for part in ("noise", "speed", "areas", "blocks"):
        path = record / f"{part}.csv"
        data[part] = None
        if path.is_file():
            part_run, body = read_record_file(path)
            data[part] = {"run": part_run, "rows": csv_rows(body)}
    return data


# ============================================================================
# Figures
# ============================================================================
def transition_errors(rows):
    """Error of transitions T1..T63 in LSB against the pin line, from a rising ramp."""
    vin = np.array([float(row["vin_v"]) for row in rows])
    vrefl = np.array([float(row["vrefl_v"]) for row in rows])
    vrefh = np.array([float(row["vrefh_v"]) for row in rows])
    codes = np.array([int(row["code"]) for row in rows])
    position = (vin - vrefl) / ((vrefh - vrefl) / measure.CODES)
    errors = np.full(measure.CODES - 1, np.nan)
    for k in range(1, measure.CODES):
        above = np.nonzero(codes >= k)[0]
        if above.size and above[0] > 0:
            first = above[0]
            errors[k - 1] = 0.5 * (position[first] + position[first - 1]) - k
    return errors


def number(value):
    value = float(value)
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


# ============================================================================
# Plots
# ============================================================================
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, path):
    """PNG of 800 x 500 px on a 64-colour palette, which keeps it well under 100 kB."""
    import io

    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=PLOT_DPI, format="png")
    pyplot().close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def plot_linearity(data, path):
    plt = pyplot()
    histogram = data["histogram_200"]
    codes = np.array([int(row["code"]) for row in histogram])
    dnl = np.array([float(row["dnl_lsb"]) if row["dnl_lsb"] else np.nan for row in histogram])
    inl = transition_errors(data["codes_200"])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    top.step(codes, dnl, where="mid", color="tab:blue")
    top.axhline(0.5, color="grey", linestyle=":")
    top.axhline(-0.5, color="grey", linestyle=":")
    top.set_ylabel("DNL (LSB)")
    top.set_title("200 MS/s ramp at tt, 256 samples of 0.25 LSB")
    bottom.plot(np.arange(1, measure.CODES), inl, marker=".", color="tab:red")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code (INL at the transition into the code)")
    save(figure, path)


def plot_histogram(data, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for mode, offset, colour in (("200", -0.2, "tab:blue"), ("50", 0.2, "tab:orange")):
        rows = data[f"histogram_{mode}"]
        axis.bar([int(row["code"]) + offset for row in rows], [int(row["hits"]) for row in rows], width=0.4,
                 color=colour, label=f"{mode} MS/s")
    axis.axhline(RAMP_CODES / measure.CODES, color="grey", linestyle=":")
    axis.set_xlabel("code")
    axis.set_ylabel("hits")
    axis.set_title("Code histogram of the ramps at tt")
    axis.legend()
    save(figure, path)


def plot_crossings(data, path):
    plt = pyplot()
    figure, axes = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    for axis, mode in zip(axes, MODES):
        rows = [row for row in data["crossings"] if row["mode"] == mode]
        samples = sorted({int(row["sample"]) for row in rows})
        table = np.full((len(samples), measure.CODES - 1), np.nan)
        for row in rows:
            table[samples.index(int(row["sample"])), int(row["transition"]) - 1] = float(row["error_lsb"])
        transitions = np.arange(1, measure.CODES)
        for line in table:
            axis.plot(transitions, line, color="#9ecae1", linewidth=0.6)
        axis.plot(transitions, np.nanmean(table, axis=0), color="black", linewidth=1.2, label="mean of samples")
        axis.set_ylabel(f"error at {mode} MS/s (LSB)")
        axis.legend(loc="upper right")
    axes[0].set_title(f"Fine crossing errors at tt, {len(samples)} mismatch samples, extracted core")
    axes[1].set_xlabel("transition")
    save(figure, path)


def plot_spectrum(rows, corner, mode, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    axis.plot([int(row["bin"]) for row in rows], [float(row["dBFS"]) for row in rows], linewidth=0.8)
    axis.set_xlabel("bin")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Model spectrum at {mode} MS/s, {corner}")
    save(figure, path)


# ============================================================================
# Text
# ============================================================================
DIAGRAM = """\
    vin ── track_hold ──┬────────────────────────────────────────────┐
                        │                                            │
    vrefh ─┐            ▼                                            ▼
           ladder ── taps 0,4,..,64 ──► folding_core ── 16 phases ──► 16 fine comparators ──┐
    vrefl ─┘   └──── taps 16,32,48 ─────────────────────────────────► 3 coarse comparators ─┤
                                                                                           ▼
    clk ── clock_driver ── clk_th, clk_thb, clk_latch                    encoder (rtl) ── d[5:0]
    ibias, speed ── bias ── tail gate lines, speed_b"""

PORTS = [
    ("vdda, vssa", "supply", "Analog supply, 1.71 to 1.89 V"),
    ("vin", "in", "Input, 0.95 to 1.59 V"),
    ("vrefh, vrefl", "in", "Ladder ends, 1.59 V and 0.95 V, about 0.4 mA through 1.6 kOhm"),
    ("ibias", "in", "Bias current, 10 uA into the pin"),
    ("clk", "in", "Sampling clock, 50% duty"),
    ("speed", "in", "1 for 200 MS/s, 0 for 50 MS/s"),
    ("fine0 to fine15", "out", "Fine comparator outputs at vdda levels"),
    ("coarse0 to coarse2", "out", "Coarse comparator outputs at vdda levels"),
    ("rst_n", "in", "Encoder reset, synchronous, active low (digital supply)"),
    ("d[5:0]", "out", "Output code (digital supply)"),
]

TIMING = [
    ("Sampling instant", "falling clk edge", "falling clk edge"),
    ("Hold time before the strobe", "2.5 ns", "10 ns"),
    ("Comparator strobe", "rising clk edge", "rising clk edge"),
    ("Track_hold turns on", "0.4 ns after the strobe", "0.4 ns after the strobe"),
    ("Encoder registers", "falling clk edges", "falling clk edges"),
    ("Latency", "2 cycles", "2 cycles"),
]


class Tables:
    """Table numbers in order of appearance."""

    def __init__(self):
        self.count = 0

    def next(self):
        self.count += 1
        return self.count


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def mode_of(row):
    if bench_of(row) in BOTH_MODES:
        return "worst of both"
    if bench_of(row) == "model_agreement":
        return "200 MS/s"
    match = re.search(r"(200|50) MS/s", row.get("about", ""))
    return f"{match.group(1)} MS/s" if match else ""


def limit_of(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}{unit}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}{unit}")
    return ", ".join(parts)


def source_of(row, netlist):
    bench = bench_of(row)
    if row["figure"] == "model_nyquist.sinad_transistor_db":
        return "transistors"
    if row["figure"] == "model_nyquist.model_error_db":
        return "model and transistors"
    if bench.startswith("model"):
        return "model"
    if bench == "encoder_bench":
        return "RTL"
    if bench == "encoder_flow":
        return "routed netlist"
    if netlist in ("configured", "layout"):
        return "extracted"
    if netlist == "schematic":
        return "transistors"
    return netlist or ""


def corner_values(values, name):
    """Figure of a row at each corner; a range where mismatch samples give several."""
    found = {}
    for entry in values:
        if entry["row"] == name:
            corner = entry["where"].split(" ")[0]
            found.setdefault(corner, []).append(float(entry["value"]))
    cells = {}
    for corner, numbers in found.items():
        low, high = min(numbers), max(numbers)
        cells[corner] = number(low) if low == high else f"{number(low)} to {number(high)}"
    netlists = {entry["netlist"] for entry in values if entry["row"] == name}
    return cells, netlists.pop() if len(netlists) == 1 else ", ".join(sorted(netlists))


def status_of(row, status, pending):
    key = f"tahfoldadc:spec:{row['name']}"
    if key in pending:
        return f"pending, {pending[key]}"
    text = status.get(row.get("about", ""), "")
    if row.get("stretch"):
        return f"stretch, {text}" if text else "stretch"
    if text.startswith("met"):
        return "met"
    return text or "no figure"


def results_section(data, pending, tables):
    specification = load_specification()
    rows, unmet = [], []
    for row in specification:
        cells, netlist = corner_values(data["values"], row["name"])
        status = status_of(row, data["table"], pending)
        if not cells and bench_of(row).startswith("model"):
            source = "model, not yet available"
        else:
            source = source_of(row, netlist)
        rows.append([row.get("about", row["name"]), mode_of(row) or "", limit_of(row)]
                    + [cells.get(corner, "") for corner in CORNERS] + [source, status])
        if status not in ("met",) and not status.startswith("stretch"):
            unmet.append((row["name"], status))

    cells = data["cells"].get("schematic_cells", "").split()
    described = " and ".join([", ".join(cells[:-1]), cells[-1]] if len(cells) > 1 else cells)
    drawn = (f"with the drawn blocks simulated from their extracted layouts and {described} from their "
             "schematics" if cells else "with every block simulated from its extracted layout")
    text = [
        "## 3 Results",
        "",
        "Every figure below comes from one sign-off run, R1 in section 8, at the corners of the sign-off "
        "configuration: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, passives high) and ff_hot (ff, 1.89 V, "
        "85 C, passives low). A range is given where fixed-seed mismatch samples give several values. "
        f"The source is \"transistors\" for the whole converter, {drawn}. "
        "\"Extracted\" means that every block of the testbench ran from its extracted layout.",
        "",
        f"Table {tables.next()} gives each row of the specification.",
        "",
        table(["Figure", "Mode", "Limit", "tt", "ss_cold", "ff_hot", "Source", "Status"], rows),
        "",
        "DNL and power are binding at tt only. SNDR is taken from the real-number model, which reads its "
        "parameters from block simulations at the same corner.",
    ]
    return text, unmet


def linearity_section(data, tables):
    codes = {mode: np.array([int(row["code"]) for row in data[f"codes_{mode}"]]) for mode in MODES}
    inl = transition_errors(data["codes_200"])
    histogram = data["histogram_200"]
    dnl = [abs(float(row["dnl_lsb"])) for row in histogram if row["dnl_lsb"]]
    rows = [
        ["Largest DNL, 200 MS/s", f"{max(dnl):.2f} LSB"],
        ["Largest INL, 200 MS/s", f"{np.nanmax(np.abs(inl)):.2f} LSB"],
        ["Codes seen, 200 MS/s / 50 MS/s", f"{np.unique(codes['200']).size} / {np.unique(codes['50']).size}"],
    ]
    return [
        "### 3.1 Static linearity",
        "",
        "The ramps apply 256 samples in steps of 0.25 LSB from 0.125 LSB above VREFL, so each code is hit "
        "four times and DNL is resolved to 0.25 LSB. INL is the error of each code transition against the "
        "line through the voltages measured at the vrefl and vrefh pins, so the drop in the reference sources "
        f"is not counted. Table {tables.next()} gives the figures of the typical ramps of run R1.",
        "",
        table(["Figure at tt", "Value"], rows),
        "",
        "![DNL and INL of the 200 MS/s ramp at tt](datasheet_linearity.png)",
        "",
        "![Code histogram of both ramps at tt](datasheet_histogram.png)",
        "",
        "### 3.2 Crossing errors with mismatch",
        "",
        "The fine zero crossings of the 16 phases were measured on the extracted folding core with fixed-seed "
        "mismatch samples at tt, against the same pin line. The plot shows each sample and their mean, which is "
        "the systematic part of the error.",
        "",
        "![Fine crossing errors with mismatch](datasheet_crossings.png)",
    ]


def spectrum_section(data, plots):
    text = ["### 3.3 Model spectra", ""]
    if not data["spectra"]:
        text.append("The recorded run holds no model spectrum, so the model spectra and SNDR figures are not "
                    "yet available. The SNDR rows in section 3 and the agreement of model and transistors are open.")
        return text
    text.append("The spectra below come from the real-number model at fin = 127/4096 fs over 4096 samples, "
                "in run R1, from each corner's nominal run or else its first mismatch sample.")
    for (corner, mode), name in plots:
        text += ["", f"![Model spectrum at {mode} MS/s, {corner}]({name})"]
    return text


def noise_section(data, tables):
    text = ["## 4 Noise", ""]
    noise = data["noise"]
    if noise is None:
        text.append("The noise testbench has not been run yet, so no noise estimate is available.")
        return text
    rows = {row["corner"]: row for row in noise["rows"]}
    corners = [corner for corner in CORNERS if corner in rows]
    labels = {
        "th_noise_uv": "Track_hold, sampled noise",
        "th_ktc_uv": "kT/C of the hold node",
        "folder_noise_200_uv": "One folder, 200 MS/s",
        "folder_noise_50_uv": "One folder, 50 MS/s",
    }
    body = []
    for name in (n for n in NOISE_NAMES if n in labels):
        body.append([labels[name]] + [f"{float(rows[corner][name]):.1f} ({float(rows[corner][name]) / LSB_UV:.4f})"
                                      for corner in corners])
    hold = ", ".join(f"{float(rows[corner]['th_hold_pf']):.2f} pF at {corner}" for corner in corners)
    text += [
        "ngspice has no periodic noise analysis and its devices are silent in transient, so these figures are "
        "estimates from a small-signal .noise analysis at one operating point. The track_hold figure is the "
        "noise on the hold node with the switch on and the input pin driven from a zero-impedance source, "
        "integrated from 10 kHz to 100 GHz, which the falling clk edge samples. It is kT/C of the whole hold "
        f"node, whose capacitance in track mode is {hold}, taken from the node's admittance at 10 MHz. That "
        "is more than twice the 1.6 pF MIM capacitor, because the switch channel, the dummies, their junctions "
        "and the folder and coarse preamp gates add to it. The folder figure is the "
        "output noise of folder 1 (phase 4) at its crossing on tap 36, integrated over the same band and "
        f"divided by its low-frequency gain from vin. Table {tables.next()} gives the estimates of run R2 in uV rms referred "
        "to vin, with LSB in parentheses.",
        "",
        table(["Estimate"] + corners, body),
    ]
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        text += ["", f"No estimate was recorded at {', '.join(missing)}."]
    return text


def speed_section(data, tables):
    text = ["## 5 Speed change", ""]
    speed = data["speed"]
    if speed is None:
        text.append("The speed-change testbench has not been run yet, so the recovery after a change of the "
                    "speed pin is not available. Codes must not be used for 1 us after a change.")
        return text
    row = speed["rows"][0]
    body = []
    for name, label in (("recovery_to_50_cycles", "200 to 50 MS/s mode"),
                        ("recovery_to_200_cycles", "50 to 200 MS/s mode")):
        cycles = int(float(row[name]))
        body.append([label, cycles, f"{cycles * SPEED_CLOCK[name] * 1e6:.2f}"])
    gate, amplitude = float(row["gate_settling_ns"]), float(row["amplitude_settling_ns"])
    text += [
        "A change of the speed pin switches the tail currents and the load resistors, and the tail gate lines "
        "then settle. The design allows 1 us after a change before codes are valid. The testbench runs the "
        f"whole converter with the encoder at {row['corner']}, with the input held at the centre of code 30, a "
        "5 ns clock at 200 MS/s and "
        "a 20 ns clock at 50 MS/s, changes the pin from high to low and back, and counts the cycles from each "
        "change to the first code after which every code stays within one code of the ideal code until the "
        f"next change. Table {tables.next()} gives the recovery of run R3.",
        "",
        table(["Change", "Cycles", "Time (us)"], body),
        "",
        "A slow tail only scales the phases, so the codes alone can hide it. After the change to 200 MS/s the "
        "tail gate line nb_fold_x and the phase amplitude (the rms of the 16 phases at each strobe, times the "
        "square root of 2) are therefore held to within 1% of their values before the first change, which the "
        f"converter reached from its 200 MS/s operating point, by 1 us. In run R3 nb_fold_x settled in "
        f"{gate:.0f} ns and the phase amplitude in {amplitude:.0f} ns.",
    ]
    if int(float(row["invalid_before_change"])):
        text += ["", f"{row['invalid_before_change']} codes before the first change were off by more than one "
                     "code, so the figures above are not a clean recovery."]
    return text


def open_section(pending, unmet, tables):
    rows = [[key, reason] for key, reason in pending.items()]
    listed = set(pending)
    rows += [[f"tahfoldadc:spec:{name}", status] for name, status in unmet
             if f"tahfoldadc:spec:{name}" not in listed]
    return [
        "## 7 Open items",
        "",
        f"tahfoldadc is not released while any item below stands. Table {tables.next()} lists every row that is not met and "
        "every part that is not built yet.",
        "",
        table(["Item", "Reason"], rows),
    ]


def layout_section(data, tables):
    text = [
        "## 6 Layout",
        "",
        "Every analog block is drawn by its own gdstk script from the kit's unit devices, with the matching that "
        "it needs, and passes DRC, LVS and extraction in a sign-off configuration of its own (the folding core's "
        "also holds the ladder, the bias block and the preamp). Every converter testbench above simulates the "
        "extracted blocks. The top level is not drawn, so the nets between blocks carry estimated wire loads.",
    ]
    areas = data["areas"]
    if areas is None:
        text += ["", "The drawn blocks' sign-off has not been recorded yet, so no area is given."]
    else:
        rows, total = [], 0.0
        for row in areas["rows"]:
            copies = COPIES[row["cell"]]
            total += copies * float(row["area_um2"])
            rows.append([row["cell"], str(copies), f"{float(row['area_um2']):.0f}", f"{float(row['wiring_ff']):.0f}"])
        rows.append(["converter, estimate", "", f"{total:.0f}", ""])
        text += ["", f"Table {tables.next()} gives each drawn block's area and extracted wiring from run R4. The "
                 "converter's area is an estimate, the sum of its blocks with 19 comparators, because the top level "
                 "with its wiring is not drawn.", "", table(["Block", "Copies", "Area (um^2)", "Wiring (fF)"], rows)]
    blocks = data["blocks"]
    if blocks is None:
        text += ["", "The block testbenches of make blocks have not been recorded yet."]
    else:
        labels = {(block, name): label for block, _, name, label in BLOCK_FIGURES}
        rows = [[labels[(row["block"], row["figure"])], row["schematic"], row["extracted"]] for row in blocks["rows"]]
        text += ["", f"Table {tables.next()} gives each block's main figure at tt on its schematic and extracted, "
                 "from run R5 (`make blocks`). The schematic column has every block of its testbench on its "
                 "schematic with junction areas. A drawn block's schematic carries no wire estimates of its own, "
                 "because its extraction replaces them, so the two columns show what the drawing adds.", "",
                 table(["Figure at tt", "Schematic", "Extracted"], rows)]
    text += ["", f"![Layout of the folding core]({LAYOUT_PLOT})"]
    return text


def runs_section(data, tables):
    rows = [["R1", data["run"]]]
    rows.append(["R2", data["noise"]["run"] if data["noise"] else "not run"])
    rows.append(["R3", data["speed"]["run"] if data["speed"] else "not run"])
    rows.append(["R4", data["areas"]["run"] if data["areas"] else "not run"])
    rows.append(["R5", data["blocks"]["run"] if data["blocks"] else "not run"])
    return [
        "## 8 Runs",
        "",
        f"Table {tables.next()} names the runs behind the figures. The datasheet is written by `make datasheet` from the "
        "record under doc/record, which `make record` refreshes from a complete sign-off run.",
        "",
        table(["Run", "Source"], rows),
    ]


def write_datasheet(data, doc):
    pending = dict(load_pending())

    plot_linearity(data, doc / "datasheet_linearity.png")
    plot_histogram(data, doc / "datasheet_histogram.png")
    plot_crossings(data, doc / "datasheet_crossings.png")
    for stale in doc.glob("datasheet_spectrum_*.png"):
        stale.unlink()
    spectrum_plots = []
    for (corner, mode), rows in sorted(data["spectra"].items()):
        name = f"datasheet_spectrum_{corner}_{mode}.png"
        plot_spectrum(rows, corner, mode, doc / name)
        spectrum_plots.append(((corner, mode), name))

    tables = Tables()
    interface = [
        "### 2.2 Ports",
        "",
        f"Table {tables.next()} lists the ports of the top-level subcircuit tahfoldadc and of the encoder.",
        "",
        table(["Port", "Direction", "Function"], PORTS),
        "",
        "### 2.3 Timing",
        "",
        f"Table {tables.next()} gives the clock timing in each mode.",
        "",
        table(["Event", "200 MS/s", "50 MS/s"], TIMING),
        "",
        "Codes are not valid at once after power-up, while the tail gate lines charge; allow 1 us after the "
        "supply, ibias and the references are up, as after a change of the speed pin.",
    ]
    results, unmet = results_section(data, pending, tables)
    text = [
        "# tahfoldadc datasheet",
        "",
        "tahfoldadc is a 6-bit folding-and-interpolating analog-to-digital converter for the SKY130 process, "
        "sold as analog IP. It converts one single-ended input at 200 MS/s, or at 50 MS/s in a low-power mode "
        "selected by the speed pin, and is intended for the acquisition chip of a digital oscilloscope or "
        "waveform recorder.",
        "",
        "## 1 Description",
        "",
        "The input range runs from VREFL = 0.95 V to VREFH = 1.59 V, so 1 LSB is 10 mV. The analog supply is "
        "1.71 to 1.89 V and the temperature range is -20 to 85 C. A transmission-gate track_hold samples the "
        "input. Four folders of folding factor 4 and a resistive interpolator by 4 turn the held input into 16 "
        "differential phases, whose zero crossings lie on the 63 code transitions. Sixteen fine comparators read "
        "the phases, three coarse comparators on ladder taps 16, 32 and 48 tell the folds apart, and the "
        "encoder turns both into binary with bit synchronisation. Each comparator is a resistive-load "
        "preamplifier followed by a StrongARM latch and a set-reset latch. In the 50 MS/s mode the folder and "
        "preamplifier tails are divided by 4 and their loads multiplied by 4, so the folded swing holds.",
        "",
        "## 2 Interface",
        "",
        "### 2.1 Block diagram",
        "",
        "```",
        DIAGRAM,
        "```",
        "",
        *interface,
        "",
        *results,
        "",
        *linearity_section(data, tables),
        "",
        *spectrum_section(data, spectrum_plots),
        "",
        *noise_section(data, tables),
        "",
        *speed_section(data, tables),
        "",
        *layout_section(data, tables),
        "",
        *open_section(pending, unmet, tables),
        "",
        *runs_section(data, tables),
        "",
    ]
    (doc / "datasheet.md").write_text("\n".join(text))


# ============================================================================
# Entry point
# ============================================================================
def refresh_record(options):
    """Refresh each part of the record whose run is present; report what was used."""
    record = Path(options.record)
    run = Path(options.run)
    if run.exists():
        print(f"datasheet: record from {record_signoff(run, record)}")
    elif options.action == "record":
        raise DatasheetError(f"no sign-off run at {run}, so the record can't be refreshed")
    else:
        print(f"datasheet: no sign-off run at {run}, the record under {record} stands")
    for name, refresh, folders in (("noise", record_noise, options.noise), ("speed", record_speed, options.speed),
                                   ("blocks", record_blocks, options.blocks)):
        made = refresh([Path(folder) for folder in folders], record)
        print(f"datasheet: {name} from {made}" if made else f"datasheet: no {name} run, the record stands")
    made = record_areas(Path(options.signoff), record)
    print(f"datasheet: areas from {made}" if made else "datasheet: no drawn blocks' sign-off, the record stands")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tahfold.datasheet", description=__doc__)
    parser.add_argument("action", choices=["record", "build"])
    parser.add_argument("--run", default=str(RUN), help="spec folder of a sign-off run")
    parser.add_argument("--noise", action="append", default=None, help="folder of the noise runs by corner")
    parser.add_argument("--speed", action="append", default=None, help="run folder of the speed-change bench")
    parser.add_argument("--blocks", action="append", default=None, help="output folder of make blocks")
    parser.add_argument("--signoff", default=str(SIGNOFF), help="folder of the sign-off reports")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--doc", default=str(DOC))
    options = parser.parse_args(argv)
    options.noise = options.noise or [str(path) for path in NOISE_RUNS]
    options.speed = options.speed or [str(path) for path in SPEED_RUNS]
    options.blocks = options.blocks or [str(path) for path in BLOCK_RUNS]

    try:
        refresh_record(options)
        if options.action == "build":
            write_datasheet(load_record(Path(options.record)), Path(options.doc))
            print(f"datasheet: wrote {Path(options.doc) / 'datasheet.md'}")
    except (DatasheetError, OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
