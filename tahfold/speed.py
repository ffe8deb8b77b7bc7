# ============================================================================
# speed.py: code recovery after speed pin changes
# ============================================================================
"""Cycles from each change of the speed pin to the first code after which
every code stays within one code of the ideal code until the next change."""

import argparse
import sys

import numpy as np

from tahfold import measure
from tahfold.spiceout import SpiceOutputError, read_wrdata

COLUMNS     = measure.COLUMNS + ["v(speed)"]
MAX_ERROR   = 1
MIN_SETTLED = 8


# ----------------------------------------------------------------------------
# Samples and changes from the bench table
# ----------------------------------------------------------------------------
def pin_changes(time, level):
    """Times at which the speed pin crosses half its swing, and the new mode."""
    low, high = float(np.min(level)), float(np.max(level))
    if high - low < measure.MIN_SWING_V:
        raise measure.MeasurementError(f"v(speed) swings {high - low:.3f} V, the pin never changes")
    above = level > 0.5 * (low + high)
    index = np.nonzero(above[1:] != above[:-1])[0]
    return [(float(time[i + 1]), "200" if above[i + 1] else "50") for i in index]


def read_run(path, period, latency=2):
    """Sampling instants, codes, ideal codes and pin changes of a speed run.

    Sample n is taken at falling edge n and its code is read half a period
    after falling edge n + latency, as in the ramp benches.
    """
    if period <= 0:
        raise measure.MeasurementError("period must be positive")
    table = read_wrdata(path, COLUMNS)
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise measure.MeasurementError(f"{path}: time does not increase")

    edges = measure.falling_edges(time, table["v(clk)"])
    if edges.size < 2:
        raise measure.MeasurementError(f"{path}: fewer than two clock edges")
    spacing = float(np.median(np.diff(edges)))
    if abs(spacing - period) > measure.PERIOD_SLACK * period:
        raise measure.MeasurementError(f"clock period {spacing:.4g} s, but --period is {period:.4g} s")

    reads = edges[latency:] + 0.5 * period
    reads = reads[reads <= time[-1]]
    instants = edges[:reads.size]
    instants, reads = instants[measure.WARMUP:], reads[measure.WARMUP:]
    if instants.size == 0:
        raise measure.MeasurementError(f"{path}: no valid samples after warm-up")

    outputs = [table[f"v(d{bit})"] for bit in range(measure.BITS)]
    levels = [np.interp(reads, time, column) for column in outputs]
    codes = measure.bits_to_codes(levels, float(np.min(outputs)), float(np.max(outputs)))
    ideal = measure.ideal_codes(np.interp(instants, time, table["v(vinp)"]),
                                np.interp(instants, time, table["v(vreflp)"]),
                                np.interp(instants, time, table["v(vrefhp)"]))
    return {
        "instants": instants,
        "codes":    codes,
        "ideal":    ideal,
        "changes":  pin_changes(time, table["v(speed)"]),
    }


# ----------------------------------------------------------------------------
# Recovery
# ----------------------------------------------------------------------------
def recovery_cycles(valid, start, stop):
    """Samples from start to the first one after which every sample up to stop is valid."""
    if stop - start < MIN_SETTLED:
        raise measure.MeasurementError(f"{stop - start} samples after the change, at least {MIN_SETTLED} needed")
    settled = stop
    while settled > start and valid[settled - 1]:
        settled -= 1
    if stop - settled < MIN_SETTLED:
        raise measure.MeasurementError(f"codes are not settled within {stop - start} samples of the change "
                                       f"(last {stop - settled} valid)")
    return settled - start


def analyse(path, period, latency=2):
    run = read_run(path, period, latency)
    changes = run["changes"]
    modes = [mode for _, mode in changes]
    if modes != ["50", "200"]:
        raise measure.MeasurementError(f"speed pin changes to {', '.join(modes) or 'nothing'}; "
                                       "one change to 50 then one to 200 expected")

    instants = run["instants"]
    valid = np.abs(run["codes"] - run["ideal"]) <= MAX_ERROR
    bounds = [int(np.searchsorted(instants, when, side="right")) for when, _ in changes] + [instants.size]
    if bounds[0] == 0:
        raise measure.MeasurementError("the speed pin changes before the first valid sample")
    return {
        "recovery_to_50_cycles":  recovery_cycles(valid, bounds[0], bounds[1]),
        "recovery_to_200_cycles": recovery_cycles(valid, bounds[1], bounds[2]),
        "invalid_before_change":  int(np.count_nonzero(~valid[:bounds[0]])),
        "samples":                int(instants.size),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tahfold.speed", description=__doc__)
    parser.add_argument("table", help="wrdata table of the speed_change bench")
    parser.add_argument("--period", type=float, required=True, help="clock period (s)")
    parser.add_argument("--latency", type=int, default=2, help="encoder latency (clock cycles)")
    options = parser.parse_args(argv)

    try:
        result = analyse(options.table, options.period, options.latency)
    except (SpiceOutputError, measure.MeasurementError) as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
