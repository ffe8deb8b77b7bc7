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
SINE_DECK    = ROOT / "benches" / "sine_nyquist.sp"

# Staircase of model_phases.sp: first step, spacing, and the phase that
# crosses on each step
STEP_START   = 2e-9
STEP_SPACING = {"200": 8e-9, "50": 24e-9}
STEP_PHASES  = (0, 1, 2, 3)
EDGE_MIDDLE  = 25e-12
POSITIONS    = 4

# Two-pole fit of the preamp output's step response: residues fitted, and
# the grid of time constants searched
FIT_FROM     = 0.8
FIT_TO       = 0.02
FIT_SPAN     = 0.75
FIT_POINTS   = 400
FIT_GRID     = np.geomspace(20e-12, 12e-9, 240)
FIT_SPREAD   = 1.01
FIT_ERROR    = 0.02

# The phase nodes' poles serve only the jump recovery's fit, and a fast
# start of position 0 at ff_hot leaves 0.021 to 0.023 of one or two poles
PHASE_FIT_ERROR = 0.04

# Jumps of model_phases.sp: spacing, and the grid of the core input's
# recovery (share of the jump left, up and down, and its time constant)
JUMP_SPACING  = {"200": 12e-9, "50": 36e-9}
JUMP_STEP     = {"200": 10e-12, "50": 30e-12}
JUMP_FIT      = (0.25, 0.9)
KICK_UP       = np.linspace(0.0, 0.6, 13)
KICK_DOWN     = np.linspace(0.0, 1.0, 21)
KICK_TAU      = np.geomspace(0.2, 5.0, 17)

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

# Sine near Nyquist of benches/sine_nyquist.sp: 63/128 fs, 128 samples
NYQUIST_SAMPLES = 128
NYQUIST_BIN     = 63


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


def two_pole_residue(time, slow, fast):
    """Residue of a unit step through poles slow and fast (fast may be 0)."""
    time, slow, fast = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (time, slow, fast)))
    single = fast <= 0
    safe = np.where(single, 1.0, fast)
    double = (slow * np.exp(-time / slow) - safe * np.exp(-time / safe)) / np.where(single, 1.0, slow - safe)
    return np.where(single, np.exp(-time / slow), double)


def best_fit(moments, residue, slow_grid, fast_grid, end):
    """Best pair of the grid. The model is normalised to its level at end,
    as the measured response is, since neither has quite settled there."""
    fitted = two_pole_residue(moments[None, :], slow_grid[:, None], fast_grid[:, None])
    left = two_pole_residue(end, slow_grid[:, None], fast_grid[:, None])
    fitted = (fitted - left) / (1.0 - left)
    errors = np.sqrt(np.mean((fitted - residue) ** 2, axis=1))
    best = int(np.argmin(errors))
    return float(slow_grid[best]), float(fast_grid[best]), float(errors[best])


def settle_constants(table, mode, column="q", single=False, limit=FIT_ERROR):
    """Two time constants (s) of each interpolation position at the preamp output.

    The residue of each normalised step response at the preamp output is
    fitted between FIT_FROM and FIT_TO by a cascade of two poles, searched
    on a grid, so the residue at the strobe comes out as measured.
    """
    time = table["time"]
    spacing = STEP_SPACING[mode]
    slow_grid, fast_grid = np.meshgrid(FIT_GRID, FIT_GRID, indexing="ij")
    ordered = slow_grid > FIT_SPREAD * fast_grid
    slow_grid, fast_grid = slow_grid[ordered], fast_grid[ordered]
    constants = []
    for index, phase in enumerate(STEP_PHASES):
        start = STEP_START + index * spacing + EDGE_MIDDLE
        end = STEP_START + (index + 1) * spacing
        values = table[f"{column}{phase}"]
        before = float(np.interp(start, time, values))
        after = float(np.interp(end - 1e-12, time, values))
        node = "preamp" if column == "q" else "phase"
        if abs(after - before) < 5e-3:
            raise ModelError(f"{node} {phase} moves {1e3 * (after - before):.2f} mV on its step at {mode} MS/s")
        moments = np.linspace(0.0, FIT_SPAN * spacing, FIT_POINTS)
        residue = 1.0 - (np.interp(start + moments, time, values) - before) / (after - before)
        tail = (residue < FIT_FROM) & (residue > FIT_TO)
        if np.count_nonzero(tail) < 8:
            raise ModelError(f"{node} {phase} has {np.count_nonzero(tail)} points to fit at {mode} MS/s")
        slows, fasts = slow_grid, fast_grid
        if single:
            slows = np.concatenate((slow_grid, FIT_GRID))
            fasts = np.concatenate((fast_grid, np.zeros_like(FIT_GRID)))
        slow, fast, error = best_fit(moments[tail], residue[tail], slows, fasts, end - 1e-12 - start)
        if slow >= FIT_GRID[-1]:
            raise ModelError(f"{node} {phase} fits at the edge of the grid at {mode} MS/s")

        # A second pole at the bottom of the grid is one pole where one is allowed
        if single and fast <= FIT_GRID[0]:
            if error > limit:
                raise ModelError(f"{node} {phase} departs from one pole by {error:.3f} rms at {mode} MS/s")
            constants.append((slow, 0.0, error))
            continue
        if fast <= FIT_GRID[0]:
            raise ModelError(f"{node} {phase} fits at the edge of the grid at {mode} MS/s")

        # A finer grid of one coarse step either side
        ratio = FIT_GRID[1] / FIT_GRID[0]
        fine = np.geomspace(1 / ratio, ratio, 41)
        slow_fine, fast_fine = np.meshgrid(slow * fine, fast * fine, indexing="ij")
        ordered = slow_fine > FIT_SPREAD * fast_fine
        slow, fast, error = best_fit(moments[tail], residue[tail], slow_fine[ordered], fast_fine[ordered],
                                     end - 1e-12 - start)
        if error > limit:
            raise ModelError(f"{node} {phase} departs from two poles by {error:.3f} rms at {mode} MS/s")
        constants.append((slow, fast, error))
    return constants


def kick_constants(jump, ramp, lag_v, poles, mode, vrefl, vrefh):
    """Recovery of the core input after a jump, fitted to the phases' jumps.

    The phases see vc = vh + K (z - vh), where z follows the held input vh
    with time constant tau and K is kick_up for a rising and kick_down for
    a falling input. Each candidate is run through the phase's static
    transfer (the ramp, less its lag) and its own two poles, and the one
    nearest the measured phases after each jump is kept. tau is searched
    in units of the slowest phase pole.
    """
    time = jump["time"]
    spacing = JUMP_SPACING[mode]
    half = spacing / 2.0
    count = int(round(time[-1] / spacing))
    if count < 2:
        raise ModelError(f"phases_jump_{mode}.txt holds {count} jumps")
    lsb = (vrefh - vrefl) / STEPS
    scale = max(slow for slow, _, _ in poles)
    up, down, tau = (grid.ravel() for grid in np.meshgrid(KICK_UP, KICK_DOWN, KICK_TAU * scale, indexing="ij"))
    step = JUMP_STEP[mode]
    moments = np.arange(1, int(half / step) + 1) * step
    window = (moments > JUMP_FIT[0] * half) & (moments < JUMP_FIT[1] * half)
    cost = np.zeros(up.size)
    for index in range(count):
        moment = half + index * spacing
        start = float(np.interp(moment - 1e-9, time, jump["v(vin)"]))
        final = float(np.interp(moment + half - 1e-12, time, jump["v(vin)"]))
        phase = int(np.floor((final - vrefl) / lsb)) % PHASES
        if phase not in STEP_PHASES or abs(final - start) < 5 * lsb:
            raise ModelError(f"jump {index} at {mode} MS/s does not end near a crossing of phases 0 to 3")
        static = ramp[f"d{phase}"]
        shifted = ramp["v(vin)"] - lag_v[phase]
        slow, fast, _ = poles[phase]
        slow_factor = math.exp(-step / slow)
        fast_factor = math.exp(-step / fast) if fast > 0 else 0.0
        coupling = slow / (slow - fast)
        kick_factor = np.exp(-step / tau)
        memory = np.full(up.size, start)
        first = np.full(up.size, float(np.interp(start, shifted, static)))
        second = first.copy()
        measured = np.interp(moment + EDGE_MIDDLE + moments, time, jump[f"d{phase}"])
        for point, moment_after in enumerate(moments):
            memory = final + (memory - final) * kick_factor
            share = np.where(memory < final, up, down)
            target = np.interp(final + share * (memory - final), shifted, static)
            first_error, second_error = first - target, second - target
            first = target + first_error * slow_factor
            second = target + second_error * fast_factor + first_error * coupling * (slow_factor - fast_factor)
            if window[point]:
                cost += (second - measured[point]) ** 2
    best = int(np.argmin(cost))
    if up[best] >= KICK_UP[-1] or down[best] >= KICK_DOWN[-1] or tau[best] in (KICK_TAU[0] * scale, KICK_TAU[-1] * scale):
        raise ModelError(f"the jump recovery at {mode} MS/s fits at the edge of its grid")
    return float(up[best]), float(down[best]), float(tau[best]), float(np.sqrt(cost[best] / (count * np.count_nonzero(window))))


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
    if not NOISE_DECK.is_file():
        raise ModelError(f"{NOISE_DECK} is missing, so the model would have no noise")
    deck.run(PHASE_DECK, folder, header, netlist, expect=["model_phases_runs"])
    thresholds = deck.run(OFFSET_DECK, folder, header, netlist,
                          expect=[f"threshold_{mode}_{index}" for mode in MODES for index in range(COMPARATORS)])
    track = deck.run(TRACK_DECK, folder, header, netlist, expect=["track_levels", "track_delay_s"])
    noise = deck.run(NOISE_DECK, folder, header, netlist,
                     expect=["th_noise_uv", "folder_noise_200_uv", "folder_noise_50_uv"])

    names = ["v(vin)", "v(vrefl)", "v(vrefh)", "v(t16)", "v(t32)", "v(t48)"] + [f"d{p}" for p in range(PHASES)]
    parameters = {
        "source_vrefl": SOURCE_VREFL,
        "source_vrefh": SOURCE_VREFH,
        "track_delay":  track["track_delay_s"],
        "th_noise":     1e-6 * noise["th_noise_uv"],
    }
    parameters.update(track_table(track))
    crossings = []
    fits = {}
    for mode in MODES:
        ramp = read_wrdata(folder / f"phases_ramp_{mode}.txt", names, min_rows=200)
        step = read_wrdata(folder / f"phases_step_{mode}.txt",
                           ["v(vin)"] + [f"d{p}" for p in range(PHASES)] + [f"q{p}" for p in STEP_PHASES],
                           min_rows=100)
        jump = read_wrdata(folder / f"phases_jump_{mode}.txt", ["v(vin)"] + [f"d{p}" for p in STEP_PHASES],
                           min_rows=100)
        _, lags = step_constants(step, mode)
        settle = settle_constants(step, mode)
        poles = settle_constants(step, mode, column="d", single=True, limit=PHASE_FIT_ERROR)
        vin = ramp["v(vin)"]
        if np.any(np.diff(vin) <= 0):
            raise ModelError(f"vin does not rise throughout phases_ramp_{mode}.txt")
        rate = (vin[-1] - vin[0]) / (ramp["time"][-1] - ramp["time"][0])
        lag_v = [rate * lags[phase % len(lags)] for phase in range(PHASES)]
        vrefl = float(np.mean(ramp["v(vrefl)"]))
        vrefh = float(np.mean(ramp["v(vrefh)"]))
        kick_up, kick_down, kick_tau, kick_error = kick_constants(jump, ramp, lag_v, poles, mode, vrefl, vrefh)
        if mode == "200":
            parameters["vrefl"] = vrefl
            parameters["vrefh"] = vrefh
            for tap in (16, 32, 48):
                parameters[f"tap{tap}"] = float(np.mean(ramp[f"v(t{tap})"]))
        prefix = f"m{mode}"
        for position, (slow, fast, _) in enumerate(settle):
            parameters[f"{prefix}_settle_slow_{position}"] = slow
            parameters[f"{prefix}_settle_fast_{position}"] = fast
        parameters[f"{prefix}_kick_up"] = kick_up
        parameters[f"{prefix}_kick_down"] = kick_down
        parameters[f"{prefix}_kick_tau"] = kick_tau
        fits[f"kick_fit_{mode}_mv"] = 1e3 * kick_error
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
    return parameters, crossings, fits


def track_table(track):
    """Track time constant and pedestal against the held level, in level order."""
    count = int(track["track_levels"])
    if count < 2:
        raise ModelError(f"the track testbench gave {count} levels")
    names = [f"track_{kind}_{index}" for index in range(count) for kind in ("level", "tau", "pedestal")]
    absent = [name for name in names if name not in track]
    if absent:
        raise ModelError(f"the track testbench left out {', '.join(absent)}")
    table = {"track_levels": count}
    for index in range(count):
        level, tau, pedestal = (track[f"track_{kind}_{index}"] for kind in ("level", "tau", "pedestal"))
        if index and level <= table[f"track_level_{index - 1}"]:
            raise ModelError("the track levels do not rise")
        if not 10e-12 < tau < 5e-9:
            raise ModelError(f"track time constant {tau:.3g} s at {level} V")
        table[f"track_level_{index}"] = level
        table[f"track_tau_{index}"] = tau
        table[f"track_pedestal_{index}"] = pedestal
    return table


def settle_residue(parameters, mode, position):
    """Model residue of a phase step at the strobe, half a period after sampling."""
    slow = parameters[f"m{mode}_settle_slow_{position}"]
    fast = parameters[f"m{mode}_settle_fast_{position}"]
    return float(two_pole_residue(np.array(PERIODS[mode] / 2), slow, fast))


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
def write_model_files(folder, parameters, crossings):
    parameters_path = folder / "params.txt"
    write_parameters(parameters_path, parameters)
    with open(folder / "crossings.csv", "w") as output:
        output.write("mode,phase,transition,error_lsb\n")
        for mode, phase, transition, error in crossings:
            output.write(f"{mode},{phase},{transition},{error:.4f}\n")
    return parameters_path


def print_parameters(parameters, fits):
    levels = range(int(parameters["track_levels"]))
    taus = [parameters[f"track_tau_{index}"] for index in levels]
    pedestals = [parameters[f"track_pedestal_{index}"] for index in levels]
    lsb = (SOURCE_VREFH - SOURCE_VREFL) / STEPS
    print(f"track_tau_min_ps = {1e12 * min(taus):.1f}")
    print(f"track_tau_max_ps = {1e12 * max(taus):.1f}")
    print(f"pedestal_max_lsb = {max(abs(value) for value in pedestals) / lsb:.3f}")
    for mode in MODES:
        for position in range(POSITIONS):
            print(f"settle_residue_{mode}_{position} = {settle_residue(parameters, mode, position):.3f}")
    for mode in MODES:
        for kind in ("up", "down", "tau"):
            name = f"m{mode}_kick_{kind}"
            scale = 1e9 if kind == "tau" else 1.0
            print(f"kick_{kind}_{mode}{'_ns' if kind == 'tau' else ''} = {scale * parameters[name]:.3f}")
    for name, value in fits.items():
        print(f"{name} = {value:.2f}")


def model_bench(folder):
    folder = Path(folder)
    parameters, crossings, fits = measure_blocks(folder)
    parameters_path = write_model_files(folder, parameters, crossings)

    figures = {}
    for index, (name, record) in enumerate(RECORDS.items()):
        result = run_model(parameters_path, folder / f"record_{name}.txt", record["mode"], "sine",
                           SAMPLES, record["bin"], seed_of(os.environ, index))
        figures[f"sndr_{name}_db"] = measure.sinad_db(result["codes"], record["bin"])
        if name in MODES:
            write_spectrum(folder / f"spectrum_{name}.csv", result["codes"])
    for name in ("sndr_200_db", "sndr_50_db", "sndr_200_nyquist_db"):
        print(f"{name} = {figures[name]:.2f}")
    print_parameters(parameters, fits)


def start_transistors(deck_path, folder):
    """Start a whole-converter deck in folder/transistors beside the block decks.

    Sign-off starts a command bench late, and the transistor run is the
    longest part of it, so it runs while the block decks and the model do.
    """
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    run_folder = folder / "transistors"
    run_folder.mkdir(parents=True, exist_ok=True)
    composed = run_folder / Path(deck_path).name
    composed.write_text(deck.compose(deck_path, header, netlist, run_folder))
    log_path = run_folder / (composed.stem + ".log")
    log = open(log_path, "w")
    process = subprocess.Popen(["ngspice", "-b", composed.name], cwd=run_folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log, log_path


def finish_transistors(process, log, log_path):
    status = process.wait()
    log.close()
    text = log_path.read_text(errors="replace")
    if status != 0:
        raise ModelError(f"{log_path.name}: ngspice exited with {status}")
    errors = [line.strip() for line in text.splitlines() if deck.NGSPICE_ERROR.search(line)]
    if errors:
        raise ModelError(f"{log_path.name}: {errors[0]}")


def beside_transistors(deck_path, folder, work):
    """Run work() while the transistor deck runs, and wait for both."""
    process, log, log_path = start_transistors(deck_path, folder)
    try:
        result = work()
    except BaseException:
        process.kill()
        process.wait()
        log.close()
        raise
    finish_transistors(process, log, log_path)
    return result


def agreement_bench(folder):
    folder = Path(folder)

    def blocks_and_model():
        parameters, crossings, _ = measure_blocks(folder / "blocks")
        parameters_path = write_model_files(folder, parameters, crossings)
        return run_model(parameters_path, folder / "record_ramp.txt", "200", "ramp", RAMP_SAMPLES, seed=1)

    model = beside_transistors(RAMP_DECK, folder, blocks_and_model)
    transistors = measure.read_samples(folder / "transistors" / "ramp.txt", PERIODS["200"], RAMP_SAMPLES)

    # The ideal quantiser reads the transistors' own sampled input and pins
    vrefl = float(np.mean(transistors["vrefl"]))
    vrefh = float(np.mean(transistors["vrefh"]))
    lsb = (vrefh - vrefl) / STEPS
    ideal = measure.ideal_codes(transistors["vin"], vrefl, vrefh)
    found = transitions(transistors["vin"], transistors["codes"])
    difference = (transitions(model["vin"], model["codes"]) - found) / lsb
    ideal_difference = (transitions(transistors["vin"], ideal) - found) / lsb
    with open(folder / "transitions.csv", "w") as output:
        output.write("transition,model_minus_transistors_lsb,ideal_minus_transistors_lsb\n")
        for index, (value, ideal_value) in enumerate(zip(difference, ideal_difference), start=1):
            output.write(f"{index},{value:.3f},{ideal_value:.3f}\n")
    print(f"transition_rms_lsb = {float(np.sqrt(np.mean(difference ** 2))):.3f}")
    print(f"transition_max_lsb = {float(np.max(np.abs(difference))):.3f}")
    print(f"ideal_transition_rms_lsb = {float(np.sqrt(np.mean(ideal_difference ** 2))):.3f}")


def nyquist_bench(folder):
    folder = Path(folder)

    def blocks_and_model():
        parameters, crossings, fits = measure_blocks(folder / "blocks")
        parameters_path = write_model_files(folder, parameters, crossings)
        record = run_model(parameters_path, folder / "record_sine_nyquist.txt", "200", "sine",
                           NYQUIST_SAMPLES, NYQUIST_BIN, seed_of(os.environ, 0))
        return parameters, fits, record

    parameters, fits, model = beside_transistors(SINE_DECK, folder, blocks_and_model)
    transistors = measure.read_samples(folder / "transistors" / "sine.txt", PERIODS["200"], NYQUIST_SAMPLES)
    with open(folder / "samples.csv", "w") as output:
        output.write("sample,vin_transistors,code_transistors,vin_model,code_model\n")
        for index in range(NYQUIST_SAMPLES):
            output.write(f"{index},{transistors['vin'][index]:.6f},{transistors['codes'][index]},"
                         f"{model['vin'][index]:.6f},{model['codes'][index]}\n")
    sinad_transistors = measure.sinad_db(transistors["codes"], NYQUIST_BIN)
    sinad_model = measure.sinad_db(model["codes"], NYQUIST_BIN)
    difference = sinad_model - sinad_transistors
    print(f"sinad_transistor_db = {sinad_transistors:.2f}")
    print(f"sinad_model_db = {sinad_model:.2f}")
    print(f"difference_db = {difference:.2f}")
    print(f"model_error_db = {abs(difference):.2f}")
    print_parameters(parameters, fits)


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
    parser.add_argument("--nyquist", action="store_true", help="model against the transistor sine near Nyquist")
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
        elif options.nyquist:
            nyquist_bench(folder)
        else:
            model_bench(folder)
    except (ModelError, deck.DeckError, SpiceOutputError, measure.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
