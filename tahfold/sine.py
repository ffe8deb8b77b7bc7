# ============================================================================
# sine.py: SINAD and ENOB of a coherent sine run
# ============================================================================
"""SINAD and ENOB from a sine bench's wrdata table."""

import argparse
import sys

from tahfold import measure
from tahfold.spiceout import SpiceOutputError


def analyse(path, period, samples=128, signal_bin=5, latency=2):
    codes = measure.read_samples(path, period, samples, latency)["codes"]
    sinad = measure.sinad_db(codes, signal_bin)
    return {"sinad_db": sinad, "enob": measure.enob(sinad)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tahfold.sine", description=__doc__)
    parser.add_argument("table", help="wrdata table of the sine bench")
    parser.add_argument("--period", type=float, required=True, help="clock period (s)")
    parser.add_argument("--samples", type=int, required=True, help="record length")
    parser.add_argument("--bin", type=int, required=True, help="FFT bin of the tone")
    parser.add_argument("--latency", type=int, default=2, help="encoder latency (clock cycles)")
    options = parser.parse_args(argv)

    try:
        result = analyse(options.table, options.period, options.samples, options.bin, options.latency)
    except (SpiceOutputError, measure.MeasurementError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1

    print(f"sinad_db = {result['sinad_db']:.2f}")
    print(f"enob = {result['enob']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
