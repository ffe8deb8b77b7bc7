# ============================================================================
# sampler.py: held value against the input at the sampling instant
# ============================================================================
"""Sampler error of a near-Nyquist run, after a fixed and a level-dependent delay."""

import argparse
import sys

import numpy as np

from tahfold import measure, probe
from tahfold.spiceout import SpiceOutputError, read_wrdata

LSB = 0.01


class SamplerError(RuntimeError):
    """A run too short or too broken to hold the samples asked for."""


def fit_gain(edges, held, time, signal, low=-200e-12, high=600e-12, step=0.5e-12):
    best = None
    for delay in np.arange(low, high, step):
        value = np.interp(edges + delay, time, signal)
        basis = np.column_stack([value, np.ones_like(value)])
        residual = held - basis @ np.linalg.lstsq(basis, held, rcond=None)[0]
        rms = float(np.sqrt(np.mean(residual ** 2)))
        if best is None or rms < best[1]:
            best = (delay, rms, residual)
    return best[0], best[2]


def analyse(path, period, warmup, table=None):
    data = read_wrdata(path, ["v(clk)", "v(vin_s)", "v(vin)", "v(vhold)", "v(clk_latch)"])
    time = data["scale"]
    falls = measure.falling_edges(time, data["v(clk)"])
    strobes = probe.rising_edges(time, data["v(clk_latch)"])
    falls = falls[falls > warmup * period]
    used_falls, used_strobes = [], []
    for edge in falls:
        later = strobes[(strobes > edge) & (strobes < edge + period)]
        if len(later):
            used_falls.append(edge)
            used_strobes.append(later[0])
    if len(used_falls) < 8:
        raise SamplerError(f"{path}: only {len(used_falls)} samples with a strobe")
    edges = np.array(used_falls)
    held = np.interp(np.array(used_strobes), time, data["v(vhold)"])

    # The input is taken at the pin, after the 50 ohm source, as the probe
    # of the whole converter takes it, so both give the same figures.
    figures = probe.sampler_figures(time, data["v(vin)"], edges, held, LSB)

    # Against the source, the 50 ohm share of the track time constant adds a
    # small linear attenuation, so the gain is fitted with the delay.
    source_delay, error_source = fit_gain(edges, held, time, data["v(vin_s)"])
    figures["source_delay_ps"] = source_delay * 1e12
    figures["source_error_rms_lsb"] = float(np.sqrt(np.mean(error_source ** 2))) / LSB
    figures["sampler_samples"] = len(edges)

    if table:
        delay = figures["sampler_delay_ps"] * 1e-12
        error = held - np.interp(edges + delay, time, data["v(vin)"])
        with open(table, "w") as handle:
            handle.write("edge_s,held_v,error_lsb\n")
            for row in zip(edges, held, (error - error.mean()) / LSB):
                handle.write(",".join(f"{x:.6g}" for x in row) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tahfold.sampler", description=__doc__)
    parser.add_argument("table", help="wrdata table of the sampler bench")
    parser.add_argument("--period", type=float, required=True, help="clock period (s)")
    parser.add_argument("--warmup", type=int, default=3, help="clock cycles left out")
    parser.add_argument("--csv", default=None, help="per-sample table to write")
    options = parser.parse_args(argv)

    try:
        result = analyse(options.table, options.period, options.warmup, options.csv)
    except (SpiceOutputError, SamplerError, measure.MeasurementError, probe.ProbeError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.4g}" if isinstance(number, float) else f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
