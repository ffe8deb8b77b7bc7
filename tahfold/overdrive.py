# ============================================================================
# overdrive.py: code errors of a sine driven past both ends
# ============================================================================
"""Code errors of a low-frequency sine that overdrives both ends of the range.

The samples that follow each return into the range are judged apart from
the rest, because that is where a preamplifier or coarse comparator still
recovering from overdrive shows.
"""

import argparse
import sys

import numpy as np

from tahfold import measure
from tahfold.spiceout import SpiceOutputError

RETURN_SAMPLES = 4


def returns(inside):
    """Index of each in-range sample that follows an out-of-range one."""
    inside = np.asarray(inside, dtype=bool)
    return np.nonzero(inside[1:] & ~inside[:-1])[0] + 1


def analyse(path, period, samples=128, latency=2):
    taken = measure.read_samples(path, period, samples, latency)
    vin, vrefl, vrefh = taken["vin"], taken["vrefl"], taken["vrefh"]
    error = np.abs(taken["codes"] - measure.ideal_codes(vin, vrefl, vrefh))
    inside = (vin >= vrefl) & (vin < vrefh)
    if np.all(inside) or not np.any(inside):
        raise measure.MeasurementError("the input never leaves the range, or never enters it")
    below, above = vin < vrefl, vin >= vrefh
    if not np.any(below) or not np.any(above):
        raise measure.MeasurementError("the input overdrives only one end of the range")
    entries = returns(inside)
    if entries.size < 2:
        raise measure.MeasurementError(f"{entries.size} returns into the range, two expected")
    after = np.zeros(error.size, dtype=bool)
    for start in entries:
        after[start:start + RETURN_SAMPLES] = True
    after &= inside
    return {
        "code_error_max_lsb":     int(error.max()),
        "return_error_max_lsb":   int(error[after].max()),
        "inside_error_max_lsb":   int(error[inside & ~after].max()),
        "outside_error_max_lsb":  int(error[~inside].max()),
        "errors_over_one":        int(np.count_nonzero(error > 1)),
        "returns":                int(entries.size),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tahfold.overdrive", description=__doc__)
    parser.add_argument("table", help="wrdata table of the overdrive bench")
    parser.add_argument("--period", type=float, required=True, help="clock period (s)")
    parser.add_argument("--samples", type=int, default=128, help="record length")
    options = parser.parse_args(argv)
    try:
        result = analyse(options.table, options.period, options.samples)
    except (SpiceOutputError, measure.MeasurementError) as error:
        print(f"overdrive: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
