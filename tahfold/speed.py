# ============================================================================
# speed.py: recovery after speed pin changes
# ============================================================================
"""Recovery of codes, phase amplitude and tail gate line after each change
of the speed pin, from the speed_change testbench's wrdata table.

Codes count from each change to the first code after which every code stays
within one code of the ideal code until the next change. The phase amplitude
and nb_fold_x are judged against their values before the first change, which
the converter reached from its operating point at 200 MS/s.
"""

import argparse
import sys

import numpy as np

from tahfold import measure
from tahfold.spiceout import SpiceOutputError, read_wrdata

COLUMNS     = measure.COLUMNS + ["v(speed)", "v(xadc.nb_fold_x)", "amplitude"]
PERIODS     = {"200": 5e-9, "50": 20e-9}
MAX_ERROR   = 1
MIN_SETTLED = 8

# Settling budget after a change to 200 MS/s
SETTLE_TIME      = 1e-6
SETTLE_TOLERANCE = 0.01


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


def check_clock(edges, pin_time, pin_level):
    """Every clock period must be the period of the mode that the pin selects."""
    threshold = 0.5 * (float(np.min(pin_level)) + float(np.max(pin_level)))
    for first, second in zip(edges[:-1], edges[1:]):
        mode = "200" if np.interp(second, pin_time, pin_level) > threshold else "50"
        previous = "200" if np.interp(first, pin_time, pin_level) > threshold else "50"
        if mode != previous:
            continue
        spacing = second - first
        if abs(spacing - PERIODS[mode]) > measure.PERIOD_SLACK * PERIODS[mode]:
            raise measure.MeasurementError(f"clock period {spacing:.4g} s at {first:.4g} s in the {mode} MS/s mode, "
                                           f"{PERIODS[mode]:.4g} s expected")


def read_run(path, latency=2):
    """Sampling instants, codes, ideal codes, pin changes and settling traces of a speed run.

    Sample n is taken at falling edge n, and its code is read half way from
    falling edge n + latency to the next one, so the read follows the clock
    of each mode.
    """
    if latency < 0:
        raise measure.MeasurementError("latency must not be negative")
    table = read_wrdata(path, COLUMNS)
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise measure.MeasurementError(f"{path}: time does not increase")

    edges = measure.falling_edges(time, table["v(clk)"])
    if edges.size < latency + 2:
        raise measure.MeasurementError(f"{path}: {edges.size} clock edges")
    check_clock(edges, time, table["v(speed)"])
    reads = 0.5 * (edges[latency:-1] + edges[latency + 1:])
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

    # Traces at each strobe, half a period after the sample
    strobes = 0.5 * (edges[:-1] + edges[1:])
    strobes = strobes[measure.WARMUP:]
    return {
        "instants":  instants,
        "codes":     codes,
        "ideal":     ideal,
        "changes":   pin_changes(time, table["v(speed)"]),
        "strobes":   strobes,
        "gate":      np.interp(strobes, time, table["v(xadc.nb_fold_x)"]),
        "amplitude": np.interp(strobes, time, table["amplitude"]),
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


def settling(moments, trace, reference, change, name):
    """Time from the change to the last moment off the reference by more than the tolerance, and the error at the budget."""
    if reference == 0:
        raise measure.MeasurementError(f"{name} is zero before the first change")
    after = moments > change
    error = np.abs(trace[after] / reference - 1.0)
    if error.size == 0 or moments[after][-1] < change + SETTLE_TIME:
        raise measure.MeasurementError(f"the run ends before {name} reaches {1e6 * SETTLE_TIME:.1f} us after the change")
    if error[-1] > SETTLE_TOLERANCE:
        raise measure.MeasurementError(f"{name} is not settled at the end of the run "
                                       f"({100 * error[-1]:.2f}% off)")
    outside = np.nonzero(error > SETTLE_TOLERANCE)[0]
    time = 0.0 if outside.size == 0 else float(moments[after][outside[-1]] - change)
    at_budget = float(np.interp(change + SETTLE_TIME, moments[after], error))
    return time, at_budget


def analyse(path, latency=2):
    run = read_run(path, latency)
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

    strobes = run["strobes"]
    before = strobes < changes[0][0]
    if np.count_nonzero(before) < 2:
        raise measure.MeasurementError("fewer than two strobes before the first change")
    to_200 = changes[1][0]
    gate_time, gate_error = settling(strobes, run["gate"], float(np.mean(run["gate"][before])), to_200,
                                     "nb_fold_x")
    amplitude_time, amplitude_error = settling(strobes, run["amplitude"], float(np.mean(run["amplitude"][before])),
                                               to_200, "the phase amplitude")
    return {
        "recovery_to_50_cycles":      recovery_cycles(valid, bounds[0], bounds[1]),
        "recovery_to_200_cycles":     recovery_cycles(valid, bounds[1], bounds[2]),
        "invalid_before_change":      int(np.count_nonzero(~valid[:bounds[0]])),
        "samples":                    int(instants.size),
        "gate_settling_ns":           1e9 * gate_time,
        "gate_error_at_1us_pct":      100 * gate_error,
        "amplitude_settling_ns":      1e9 * amplitude_time,
        "amplitude_error_at_1us_pct": 100 * amplitude_error,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tahfold.speed", description=__doc__)
    parser.add_argument("table", help="wrdata table of the speed_change bench")
    parser.add_argument("--latency", type=int, default=2, help="encoder latency (clock cycles)")
    options = parser.parse_args(argv)
    try:
        result = analyse(options.table, options.latency)
    except (SpiceOutputError, measure.MeasurementError) as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
