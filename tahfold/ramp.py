# ============================================================================
# ramp.py: linearity figures of a full-scale ramp run
# ============================================================================
"""Missing codes, reversals, DNL and code error from a ramp bench's wrdata table."""

import argparse
import sys

import numpy as np

from tahfold import measure
from tahfold.spiceout import SpiceOutputError


def analyse(path, period, cycles=256, latency=2):
    samples = measure.read_samples(path, period, cycles, latency)
    codes = samples["codes"]
    hits = measure.histogram(codes)
    dnl = measure.dnl_lsb(hits, cycles / measure.CODES)
    return {
        "missing_codes":      measure.missing_codes(hits),
        "code_reversals":     measure.code_reversals(codes),
        "dnl_max_lsb":        measure.largest_magnitude(dnl),
        "code_error_max_lsb": measure.code_error_lsb(codes, samples["vin"], samples["vrefl"], samples["vrefh"]),
        "samples":            int(codes.size),
        "hits":               hits,
        "dnl":                dnl,
    }


def write_histogram(path, hits, dnl):
    with open(path, "w") as output:
        output.write("code,hits,dnl_lsb\n")
        for code, (count, value) in enumerate(zip(hits, dnl)):
            output.write(f"{code},{count},{'' if np.isnan(value) else f'{value:.3f}'}\n")


def write_plot(path, hits, dnl):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(measure.CODES)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.step(codes, dnl, where="mid")
    top.axhline(0.5, color="grey", linestyle=":")
    top.axhline(-0.5, color="grey", linestyle=":")
    top.set_ylabel("DNL (LSB)")
    bottom.bar(codes, hits, width=0.8)
    bottom.set_xlabel("code")
    bottom.set_ylabel("hits")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tahfold.ramp", description=__doc__)
    parser.add_argument("table", help="wrdata table of the ramp bench")
    parser.add_argument("--period", type=float, required=True, help="clock period (s)")
    parser.add_argument("--cycles", type=int, default=256, help="ramp samples to use")
    parser.add_argument("--latency", type=int, default=2, help="encoder latency (clock cycles)")
    parser.add_argument("--plot", help="PNG of DNL and histogram")
    parser.add_argument("--histogram", help="CSV of hits and DNL per code")
    options = parser.parse_args(argv)

    try:
        result = analyse(options.table, options.period, options.cycles, options.latency)
    except (SpiceOutputError, measure.MeasurementError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1

    print(f"missing_codes = {result['missing_codes']}")
    print(f"code_reversals = {result['code_reversals']}")
    print(f"dnl_max_lsb = {result['dnl_max_lsb']:.3f}")
    print(f"code_error_max_lsb = {result['code_error_max_lsb']:.0f}")
    print(f"samples = {result['samples']}")

    if options.histogram:
        write_histogram(options.histogram, result["hits"], result["dnl"])
    if options.plot:
        write_plot(options.plot, result["hits"], result["dnl"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
