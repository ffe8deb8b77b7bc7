# ============================================================================
# model.py: model bench, parameters from block decks, model spectra
# ============================================================================
"""Model bench: block decks at the corner and sample, then the Verilator model."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from tahfold import deck, measure
from tahfold.crossings import zero_crossings
from tahfold.spiceout import SpiceOutputError, read_wrdata

ROOT = deck.ROOT

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
MODES        = ("200", "50")
PERIODS      = {"200": 5e-9, "50": 20e-9}
PHASES       = 16
COMPARATORS  = 19
STEPS        = 64
SOURCE_VREFL = 0.95
SOURCE_VREFH = 1.59
FULL_SCALE   = 32.0
MODEL_BINARY = ROOT / "build" / "model" / "tahfold_model"
PHASE_DECK   = ROOT / "benches" / "model_phases.sp"
OFFSET_DECK  = ROOT / "benches" / "model_offsets.sp"
TRACK_DECK   = ROOT / "benches" / "model_track.sp"
NOISE_DECK   = ROOT / "benches" / "noise.sp"
RAMP_DECK    = ROOT / "benches" / "ramp_200.sp"

# Staircase of model_phases.sp: first step, spacing, and the phase that
# crosses on each step
STEP_START   = 2e-9
STEP_SPACING = {"200": 8e-9, "50": 24e-9}
STEP_PHASES  = (0, 1, 2, 3)
EDGE_MIDDLE  = 25e-12

# The time constant is the slope of the settling tail between these residues
TAIL_FROM    = 0.5
TAIL_TO      = 0.05

# Comparator thresholds: the 200 MS/s search reaches +-10.5 mV, and the
# 50 MS/s search starts from its result and reaches +-3.0 mV
THRESHOLD_EDGE        = 10e-3
THRESHOLD_SEEDED_EDGE = 2.9e-3

# Records: spectra of 4096 samples, ramp of 256 quarter-LSB steps
RECORDS = {
    "200":         {"mode": "200", "bin": 127},
    "50":          {"mode": "50", "bin": 127},
    "200_nyquist": {"mode": "200", "bin": 1999},
}
SAMPLES      = 4096
RAMP_SAMPLES = 256
RAMP_STEP    = 0.25


class ModelError(RuntimeError):
    """A block deck, a parameter or a model run that can't give a figure."""


# ----------------------------------------------------------------------------
# Phase transfer and time constants
# ----------------------------------------------------------------------------
def step_constants(table, mode):
    """Settling time constant and ramp lags (s) of the phases on the staircase.

    The time constant is fitted to the tail of each normalised step response
    and averaged. The lag is the area above each response, which is the delay
    of a ramp, one for each interpolation position.
    """
    time = table["time"]
    spacing = STEP_SPACING[mode]
    taus, lags = [], []
    for index, phase in enumerate(STEP_PHASES):
        start = STEP_START + index * spacing
        end = start + spacing
        column = table[f"d{phase}"]
        before = float(np.interp(start, time, column))
        after = float(np.interp(end - 1e-12, time, column))
        if abs(after - before) < 1e-3:
            raise ModelError(f"phase {phase} moves {1e3 * (after - before):.2f} mV on its step at {mode} MS/s")
        inside = (time >= start) & (time < end)
        residue = 1.0 - (column[inside] - before) / (after - before)
        moments = time[inside]
        tail = (residue < TAIL_FROM) & (residue > TAIL_TO)
        if np.count_nonzero(tail) < 4:
            raise ModelError(f"phase {phase} has {np.count_nonzero(tail)} points on its settling tail at {mode} MS/s")
        slope = np.polyfit(moments[tail], np.log(residue[tail]), 1)[0]
        if slope >= 0:
            raise ModelError(f"phase {phase} does not settle at {mode} MS/s")
        if abs(residue[-1]) > 0.01:
            raise ModelError(f"phase {phase} is {100 * residue[-1]:.1f}% short of its step at {mode} MS/s")
        taus.append(-1.0 / slope)
        lags.append(float(np.trapezoid(residue, moments)) - EDGE_MIDDLE)
    return float(np.mean(taus)), [float(lag) for lag in lags]


def phase_nodes(vin, diff, lag_v):
    """Hermite nodes of one phase: every zero crossing, and the extreme between.

    Crossings are moved down by the ramp lag. Outer extremes sit 8 LSB past
    the first and last crossings, within the sweep.
    """
    positions, slopes = zero_crossings(vin, diff)
    if len(positions) == 0:
        raise ModelError("a phase never crosses zero")
    positions = positions - lag_v
    shifted = vin - lag_v
    lsb = (SOURCE_VREFH - SOURCE_VREFL) / STEPS
    bounds = np.concatenate(([max(positions[0] - 8 * lsb, shifted[0])], positions,
                             [min(positions[-1] + 8 * lsb, shifted[-1])]))
    nodes = []
    for index in range(len(bounds) - 1):
        low, high = bounds[index], bounds[index + 1]
        if index > 0:
            nodes.append((positions[index - 1], 0.0, float(slopes[index - 1])))
        inside = (shifted > low) & (shifted < high)
        if not np.any(inside):
            continue
        peak = int(np.argmax(np.abs(diff[inside])))
        place = shifted[inside][peak]
        level = diff[inside][peak]
        if index == 0 or index == len(bounds) - 2:
            place = low if index == 0 else high
            level = float(np.interp(place, shifted, diff))
        if np.sign(level) == 0:
            continue
        nodes.append((float(place), float(level), 0.0))
    nodes.sort()
    cleaned = [nodes[0]]
    for node in nodes[1:]:
        if node[0] > cleaned[-1][0] + 1e-6:
            cleaned.append(node)
    return cleaned


def transition_errors(vin, table, lag_v, vrefl, vrefh):
    """Position error (LSB) of T1..T63 against the line through the pins."""
    lsb = (vrefh - vrefl) / STEPS
    found = {phase: zero_crossings(vin, table[f"d{phase}"])[0] - lag_v[phase] for phase in range(PHASES)}
    rows = []
    for transition in range(1, STEPS):
        phase = transition % PHASES
        ideal = vrefl + transition * lsb
        positions = found[phase]
        if len(positions) == 0:
            raise ModelError(f"phase {phase} never crosses")
        # A crossing far from its transition is kept, because the model then
        # shows its cost in SNDR
        error = (positions[np.argmin(np.abs(positions - ideal))] - ideal) / lsb
        rows.append((phase, transition, float(error)))
    return rows


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def write_parameters(path, parameters):
    """One 'name value' line a parameter, in the order given."""
    with open(path, "w") as output:
        for name, number in parameters.items():
            if not math.isfinite(number):
                raise ModelError(f"parameter {name} is {number}")
            output.write(f"{name} {number:.12g}\n")


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {words[1]!r} is not a number") from None
    return parameters


def measure_blocks(folder, header=None, netlist=None):
    """Run the block decks in folder and return the parameters and crossing rows."""
    folder = Path(folder)
    deck.run(PHASE_DECK, folder, header, netlist, expect=["model_phases_runs"])
    thresholds = deck.run(OFFSET_DECK, folder, header, netlist,
                          expect=[f"threshold_{mode}_{index}" for mode in MODES for index in range(COMPARATORS)])
    track = deck.run(TRACK_DECK, folder, header, netlist,
                     expect=["track_tau_up_s", "track_tau_down_s", "track_delay_s"])
    if NOISE_DECK.is_file():
        noise = deck.run(NOISE_DECK, folder, header, netlist,
                         expect=["th_noise_uv", "folder_noise_200_uv", "folder_noise_50_uv"])
        noise_source = "benches/noise.sp"
    else:
        noise = {"th_noise_uv": 0.0, "folder_noise_200_uv": 0.0, "folder_noise_50_uv": 0.0}
        noise_source = "none"

    names = ["v(vin)", "v(vrefl)", "v(vrefh)", "v(t16)", "v(t32)", "v(t48)"] + [f"d{p}" for p in range(PHASES)]
    parameters = {
        "source_vrefl": SOURCE_VREFL,
        "source_vrefh": SOURCE_VREFH,
        "track_tau":    0.5 * (track["track_tau_up_s"] + track["track_tau_down_s"]),
        "track_delay":  track["track_delay_s"],
        "th_noise":     1e-6 * noise["th_noise_uv"],
    }
    crossings = []
    for mode in MODES:
        ramp = read_wrdata(folder / f"phases_ramp_{mode}.txt", names, min_rows=200)
        step = read_wrdata(folder / f"phases_step_{mode}.txt", ["v(vin)"] + [f"d{p}" for p in STEP_PHASES], min_rows=100)
        tau, lags = step_constants(step, mode)
        vin = ramp["v(vin)"]
        if np.any(np.diff(vin) <= 0):
            raise ModelError(f"vin does not rise throughout phases_ramp_{mode}.txt")
        rate = (vin[-1] - vin[0]) / (ramp["time"][-1] - ramp["time"][0])
        lag_v = [rate * lags[phase % len(lags)] for phase in range(PHASES)]
        vrefl = float(np.mean(ramp["v(vrefl)"]))
        vrefh = float(np.mean(ramp["v(vrefh)"]))
        if mode == "200":
            parameters["vrefl"] = vrefl
            parameters["vrefh"] = vrefh
            for tap in (16, 32, 48):
                parameters[f"tap{tap}"] = float(np.mean(ramp[f"v(t{tap})"]))
        prefix = f"m{mode}"
        parameters[f"{prefix}_phase_tau"] = tau
        for position, lag in enumerate(lags):
            parameters[f"{prefix}_phase_lag_{position}"] = lag
        parameters[f"{prefix}_folder_noise"] = 1e-6 * noise[f"folder_noise_{mode}_uv"]
        for index in range(COMPARATORS):
            parameters[f"{prefix}_threshold_{index}"] = thresholds[f"threshold_{mode}_{index}"]
        for phase in range(PHASES):
            nodes = phase_nodes(vin, ramp[f"d{phase}"], lag_v[phase])
            parameters[f"{prefix}_phase_{phase}_nodes"] = len(nodes)
            for index, (place, level, slope) in enumerate(nodes):
                parameters[f"{prefix}_phase_{phase}_x_{index}"] = place
                parameters[f"{prefix}_phase_{phase}_y_{index}"] = level
                parameters[f"{prefix}_phase_{phase}_s_{index}"] = slope
        for phase, transition, error in transition_errors(vin, ramp, lag_v, vrefl, vrefh):
            crossings.append((mode, phase, transition, error))
    check_thresholds(parameters)
    return parameters, crossings, noise_source


def check_thresholds(parameters):
    """Fail on a threshold that the offset search may have cut short."""
    for name, number in parameters.items():
        if "threshold" in name and abs(number) > THRESHOLD_EDGE:
            raise ModelError(f"{name} = {1e3 * number:.2f} mV is at the edge of the offset search")
    for index in range(COMPARATORS):
        shift = parameters[f"m50_threshold_{index}"] - parameters[f"m200_threshold_{index}"]
        if abs(shift) > THRESHOLD_SEEDED_EDGE:
            raise ModelError(f"m50_threshold_{index} is {1e3 * shift:.2f} mV from m200_threshold_{index}, "
                             f"at the edge of the 50 MS/s search")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def run_model(parameters_path, output_path, mode, kind, samples, signal_bin=1, seed=1):
    """Run the Verilator model once and return its samples and codes."""
    if not MODEL_BINARY.is_file():
        raise ModelError(f"{MODEL_BINARY} is missing; run make model")
    command = [str(MODEL_BINARY), f"+params={parameters_path}", f"+out={output_path}",
               f"+mode={mode}", f"+input={kind}", f"+samples={samples}", f"+bin={signal_bin}",
               f"+step_lsb={RAMP_STEP}", f"+seed={seed}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run failed ({result.returncode}): {result.stdout.strip()} {result.stderr.strip()}")
    return read_record(output_path, samples)


def read_record(path, samples):
    """Samples of a model record: sample index, vin, held value and code."""
    table = read_wrdata(path, ["sample", "vin", "vhold", "code"], min_rows=samples)
    if table["sample"].size != samples or np.any(table["sample"] != np.arange(samples)):
        raise ModelError(f"{path}: samples are not 0..{samples - 1}")
    codes = table["code"]
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= measure.CODES):
        raise ModelError(f"{path}: a code outside 0..63")
    return {"vin": table["vin"], "vhold": table["vhold"], "codes": codes.astype(int)}


def spectrum_dbfs(codes):
    """Single-sided amplitude spectrum of a coherent record, dB against full scale.

    Bin 0 holds the mean departure from mid-scale (31.5).
    """
    codes = np.asarray(codes, dtype=float) - (measure.CODES - 1) / 2.0
    amplitude = 2.0 * np.abs(np.fft.rfft(codes)) / codes.size
    amplitude[0] /= 2.0
    return 20.0 * np.log10(np.maximum(amplitude, 1e-12) / FULL_SCALE)


def write_spectrum(path, codes):
    with open(path, "w") as output:
        output.write("bin,dBFS\n")
        for index, level in enumerate(spectrum_dbfs(codes)):
            output.write(f"{index},{level:.3f}\n")


def transitions(vin, codes):
    """Positions of T1..T63 from a rising ramp: first input plus the hits below."""
    vin = np.asarray(vin, dtype=float)
    step = float(np.mean(np.diff(vin)))
    if step <= 0:
        raise ModelError("the ramp does not rise")
    start = vin[0] - step / 2.0
    codes = np.asarray(codes)
    return np.array([start + step * np.count_nonzero(codes < level) for level in range(1, measure.CODES)])


def seed_of(environment, record):
    base = environment.get("SIGNOFF_SEED") or "0"
    if not base.isdigit():
        raise ModelError(f"SIGNOFF_SEED {base!r} is not a number")
    return 1 + 16 * int(base) + record


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def model_bench(folder):
    folder = Path(folder)
    parameters, crossings, noise_source = measure_blocks(folder)
    parameters_path = folder / "params.txt"
    write_parameters(parameters_path, parameters)
    with open(folder / "crossings.csv", "w") as output:
        output.write("mode,phase,transition,error_lsb\n")
        for mode, phase, transition, error in crossings:
            output.write(f"{mode},{phase},{transition},{error:.4f}\n")

    figures = {}
    for index, (name, record) in enumerate(RECORDS.items()):
        result = run_model(parameters_path, folder / f"record_{name}.txt", record["mode"], "sine",
                           SAMPLES, record["bin"], seed_of(os.environ, index))
        figures[f"sndr_{name}_db"] = measure.sinad_db(result["codes"], record["bin"])
        if name in MODES:
            write_spectrum(folder / f"spectrum_{name}.csv", result["codes"])
    if noise_source == "none":
        print("model: benches/noise.sp is not there, so both noise sources are 0", file=sys.stderr)
    for name in ("sndr_200_db", "sndr_50_db", "sndr_200_nyquist_db"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"phase_tau_200_ns = {1e9 * parameters['m200_phase_tau']:.3f}")
    print(f"phase_tau_50_ns = {1e9 * parameters['m50_phase_tau']:.3f}")
    print(f"track_tau_ps = {1e12 * parameters['track_tau']:.1f}")


def agreement_bench(folder):
    folder = Path(folder)
    ramp_folder = folder / "transistors"
    ramp_folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # The transistor ramp starts first and runs beside the block decks,
    # because sign-off starts this bench late and the ramp then ends the run
    composed = ramp_folder / "ramp_200.sp"
    composed.write_text(deck.compose(RAMP_DECK, header, netlist, ramp_folder))
    with open(ramp_folder / "ramp_200.log", "w") as log:
        ramp = subprocess.Popen(["ngspice", "-b", composed.name], cwd=ramp_folder,
                                stdout=log, stderr=subprocess.STDOUT)
        try:
            parameters, _, _ = measure_blocks(folder / "blocks")
            parameters_path = folder / "params.txt"
            write_parameters(parameters_path, parameters)
            model = run_model(parameters_path, folder / "record_ramp.txt", "200", "ramp", RAMP_SAMPLES, seed=1)
        except BaseException:
            ramp.kill()
            ramp.wait()
            raise
        status = ramp.wait()

    text = (ramp_folder / "ramp_200.log").read_text(errors="replace")
    if status != 0:
        raise ModelError(f"transistor ramp: ngspice exited with {status}")
    errors = [line.strip() for line in text.splitlines() if deck.NGSPICE_ERROR.search(line)]
    if errors:
        raise ModelError(f"transistor ramp: {errors[0]}")
    transistors = measure.read_samples(ramp_folder / "ramp.txt", PERIODS["200"], RAMP_SAMPLES)

    lsb = float(np.mean(transistors["vrefh"] - transistors["vrefl"])) / STEPS
    difference = (transitions(model["vin"], model["codes"])
                  - transitions(transistors["vin"], transistors["codes"])) / lsb
    with open(folder / "transitions.csv", "w") as output:
        output.write("transition,model_minus_transistors_lsb\n")
        for index, value in enumerate(difference, start=1):
            output.write(f"{index},{value:.3f}\n")
    print(f"transition_rms_lsb = {float(np.sqrt(np.mean(difference ** 2))):.3f}")
    print(f"transition_max_lsb = {float(np.max(np.abs(difference))):.3f}")


# ----------------------------------------------------------------------------
# Summary of a finished run (make sndr)
# ----------------------------------------------------------------------------
def summary(folder, mode, plot):
    folder = Path(folder)
    figures = deck.figures_of((folder / "command.log").read_text(errors="replace"))
    names = ["sndr_200_db", "sndr_200_nyquist_db"] if mode == "200" else ["sndr_50_db"]
    absent = [name for name in names if name not in figures]
    if absent:
        raise ModelError(f"{folder}: no figure {', '.join(absent)}")
    for name in names:
        print(f"{name} = {figures[name]:.2f}")
    table = np.loadtxt(folder / f"spectrum_{mode}.csv", delimiter=",", skiprows=1, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 2:
        raise ModelError(f"{folder}/spectrum_{mode}.csv is not a spectrum")
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    Path(plot).parent.mkdir(parents=True, exist_ok=True)
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    axis.plot(table[:, 0], table[:, 1], linewidth=0.7)
    axis.set_xlabel("bin (fs / 4096)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-120, 5)
    axis.set_title(f"Model spectrum, {mode} MS/s, fin = 127/4096 fs, SNDR {figures[names[0]]:.2f} dB")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(plot)
    plt.close(figure)
    print(f"plot: {plot}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tahfold.model", description=__doc__)
    parser.add_argument("--agreement", action="store_true", help="model against the transistor ramp")
    parser.add_argument("--summary", help="print the figures of a finished model run folder")
    parser.add_argument("--mode", choices=MODES, default="200")
    parser.add_argument("--plot", help="spectrum PNG for --summary")
    options = parser.parse_args(argv)

    try:
        if options.summary:
            summary(options.summary, options.mode, options.plot or f"build/sndr/spectrum_{options.mode}.png")
            return 0
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ModelError("SIGNOFF_DIR is not set")
        if options.agreement:
            agreement_bench(folder)
        else:
            model_bench(folder)
    except (ModelError, deck.DeckError, SpiceOutputError, measure.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
