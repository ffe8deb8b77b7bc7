# ============================================================================
# probe.py: sampler error and phase residue near Nyquist
# ============================================================================
"""Sampler error and phase residue at the strobe from a probe run.

Reads probe_tran.txt and probe_static.txt of the probe testbench from the
run folder given, or from $SIGNOFF_DIR, and prints name = number lines.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tahfold import measure
from tahfold.crossings import zero_crossings
from tahfold.spiceout import SpiceOutputError, read_wrdata

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
PHASES        = 16
POSITIONS     = 4
STEPS         = 64
WARMUP        = 3
DELAY_RANGE   = (-100e-12, 800e-12)
DELAY_SPAN    = 1e-9
NEAR_LSB      = 2.0
MIN_STEP_V    = 0.02
MIN_NEAR      = 8


class ProbeError(RuntimeError):
    """A probe run that can't give a figure."""


def phase_column(phase):
    return f"v(xadc.ph{phase}p,xadc.ph{phase}n)"


def preamp_column(phase):
    return f"v(xadc.xfine{phase}.outp,xadc.xfine{phase}.outn)"


# ----------------------------------------------------------------------------
# Instants
# ----------------------------------------------------------------------------
def rising_edges(time, signal):
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low < measure.MIN_SWING_V:
        raise ProbeError(f"a clock swings {high - low:.3f} V")
    threshold = 0.5 * (low + high)
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_instants(time, clock, strobe, period, samples):
    """Sampling instants (falling clk) and the first strobe after each."""
    edges = measure.falling_edges(time, clock)
    if edges.size >= 2 and abs(float(np.median(np.diff(edges))) - period) > measure.PERIOD_SLACK * period:
        raise ProbeError(f"clock period {float(np.median(np.diff(edges))):.4g} s, but --period is {period:.4g} s")
    edges = edges[WARMUP:WARMUP + samples]
    if edges.size < samples:
        raise ProbeError(f"{edges.size} samples after warm-up, {samples} needed")
    rises = rising_edges(time, strobe)
    following = np.searchsorted(rises, edges)
    if np.any(following >= rises.size):
        raise ProbeError("the last sample has no strobe")
    strobes = rises[following]
    if np.any(strobes - edges > period):
        raise ProbeError("a strobe comes more than one period after its sample")
    return edges, strobes


# ----------------------------------------------------------------------------
# Sampler
# ----------------------------------------------------------------------------
def delay_fit(time, vin, instants, held, slope_per_volt=0.0, middle=0.0):
    """Delay, pedestal and rms error of held against vin(instant + delay).

    The delay is d0 + slope_per_volt (held - middle). Returns the d0 with the
    smallest rms error, the mean offset (pedestal) and that rms error.
    """
    def error_at(delay):
        moments = instants + delay + slope_per_volt * (held - middle)
        error = held - np.interp(moments, time, vin)
        return error

    coarse = np.arange(DELAY_RANGE[0], DELAY_RANGE[1], 2e-12)
    spread = [float(np.std(error_at(delay))) for delay in coarse]
    best = coarse[int(np.argmin(spread))]
    fine = np.arange(best - 2e-12, best + 2e-12, 0.05e-12)
    spread = [float(np.std(error_at(delay))) for delay in fine]
    delay = float(fine[int(np.argmin(spread))])
    error = error_at(delay)
    return delay, float(np.mean(error)), float(np.std(error))


def sampler_figures(time, vin, instants, held, lsb):
    delay, pedestal, rms = delay_fit(time, vin, instants, held)
    middle = float(np.mean(held))
    slopes = np.linspace(-DELAY_SPAN, DELAY_SPAN, 201)
    fits = [delay_fit(time, vin, instants, held, slope, middle) for slope in slopes]
    best = int(np.argmin([fit[2] for fit in fits]))
    span = float(slopes[best]) * STEPS * lsb
    return {
        "sampler_delay_ps":        1e12 * delay,
        "sampler_pedestal_lsb":    pedestal / lsb,
        "sampler_error_rms_lsb":   rms / lsb,
        "sampler_delay_span_ps":   1e12 * span,
        "sampler_level_rms_lsb":   fits[best][2] / lsb,
    }


# ----------------------------------------------------------------------------
# Settled transfer
# ----------------------------------------------------------------------------
def settled_curves(static, columns, spacing=0.5e-3):
    """Each column against the held node, the mean of the up and down sweeps.

    The phases lag a moving input by the same voltage on the way up and on
    the way down, so the mean of the two halves is the settled transfer.
    """
    held = static["v(xadc.vhold)"]
    turn = int(np.argmax(held))
    if turn < 10 or turn > held.size - 10:
        raise ProbeError("the static sweep does not run up and then down")
    halves = []
    for part in (slice(0, turn + 1), slice(turn, None)):
        level = held[part]
        order = np.argsort(level)
        level = level[order]
        keep = np.concatenate(([True], np.diff(level) > 0))
        halves.append((level[keep], {name: static[name][part][order][keep] for name in columns}))
    low = max(half[0][0] for half in halves)
    high = min(half[0][-1] for half in halves)
    if high - low < 0.5:
        raise ProbeError(f"the static sweep spans {high - low:.3f} V of the held node")
    grid = np.arange(low, high, spacing)
    curves = {name: 0.5 * sum(np.interp(grid, level, values[name]) for level, values in halves)
              for name in columns}
    return grid, curves


# ----------------------------------------------------------------------------
# Residue at the strobe
# ----------------------------------------------------------------------------
def residue_figures(prefix, column_of, tran, sweep, curves, instants, strobes, held, lsb):
    """Residue at the strobe by interpolation position, in LSB near the crossings and as a fraction of the step."""
    time = tran["time"]
    figures = {}
    near_all = []
    for position in range(POSITIONS):
        near_lsb, residues, steps = [], [], []
        for phase in range(position, PHASES, POSITIONS):
            settled_curve = curves[column_of(phase)]
            positions, slopes = zero_crossings(sweep, settled_curve)
            if len(positions) == 0:
                raise ProbeError(f"{column_of(phase)} never crosses zero in the static sweep")
            settled = np.interp(held, sweep, settled_curve)
            residue = np.interp(strobes, time, tran[column_of(phase)]) - settled
            step = np.interp(instants, time, tran[column_of(phase)]) - settled
            nearest = np.argmin(np.abs(held[:, None] - positions[None, :]), axis=1)
            distance = np.abs(held - positions[nearest])
            near = distance <= NEAR_LSB * lsb
            near_lsb.extend(residue[near] / np.abs(slopes[nearest][near]) / lsb)
            large = np.abs(step) > MIN_STEP_V
            residues.extend(residue[large])
            steps.extend(step[large])
        if len(near_lsb) < MIN_NEAR:
            raise ProbeError(f"{prefix} position {position}: {len(near_lsb)} samples near a crossing")
        residues, steps = np.array(residues), np.array(steps)
        fraction = float(np.dot(residues, steps) / np.dot(steps, steps))
        figures[f"{prefix}_residue_rms_lsb_{position}"] = float(np.sqrt(np.mean(np.square(near_lsb))))
        figures[f"{prefix}_residue_fraction_{position}"] = fraction
        near_all.extend(near_lsb)
    figures[f"{prefix}_residue_rms_lsb"] = float(np.sqrt(np.mean(np.square(near_all))))
    return figures


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
def analyse(folder, period, samples=128):
    folder = Path(folder)
    phases = [phase_column(phase) for phase in range(PHASES)]
    preamps = [preamp_column(phase) for phase in range(PHASES)]
    tran = read_wrdata(folder / "probe_tran.txt",
                       ["time", "v(clk)", "v(vinp)", "v(vreflp)", "v(vrefhp)", "v(xadc.vhold)",
                        "v(xadc.clk_latch)"] + phases + preamps)
    static = read_wrdata(folder / "probe_static.txt", ["time", "v(xadc.vhold)"] + phases + preamps, min_rows=100)
    time = tran["time"]
    if np.any(np.diff(time) <= 0):
        raise ProbeError("time does not increase")

    instants, strobes = sample_instants(time, tran["v(clk)"], tran["v(xadc.clk_latch)"], period, samples)
    held = np.interp(strobes, time, tran["v(xadc.vhold)"])
    lsb = float(np.mean(tran["v(vrefhp)"] - tran["v(vreflp)"])) / STEPS
    figures = sampler_figures(time, tran["v(vinp)"], instants, held, lsb)
    sweep, curves = settled_curves(static, phases + preamps)
    figures.update(residue_figures("phase", phase_column, tran, sweep, curves, instants, strobes, held, lsb))
    figures.update(residue_figures("preamp", preamp_column, tran, sweep, curves, instants, strobes, held, lsb))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tahfold.probe", description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder of a probe testbench (default $SIGNOFF_DIR)")
    parser.add_argument("--period", type=float, required=True, help="clock period (s)")
    parser.add_argument("--samples", type=int, default=128, help="record length")
    options = parser.parse_args(argv)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("probe: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        figures = analyse(folder, options.period, options.samples)
    except (ProbeError, SpiceOutputError, measure.MeasurementError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
