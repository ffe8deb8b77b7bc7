# ============================================================================
# measure.py: converter linearity and spectrum from output codes
# ============================================================================
"""Histogram, DNL, missing codes, reversals, code error and SINAD of 6-bit codes."""

import numpy as np

from tahfold.spiceout import read_wrdata

# ----------------------------------------------------------------------------
# Converter constants
# ----------------------------------------------------------------------------
BITS    = 6
CODES   = 1 << BITS
WARMUP  = 3
COLUMNS = ["time", "v(clk)", "v(vinp)", "v(vreflp)", "v(vrefhp)"] + [f"v(d{bit})" for bit in range(BITS)]

MIN_SWING_V   = 0.5
LEVEL_MARGIN  = 0.25
PERIOD_SLACK  = 0.05


class MeasurementError(RuntimeError):
    """Samples that can't give a figure: too few, undefined or inconsistent."""


# ----------------------------------------------------------------------------
# Static linearity
# ----------------------------------------------------------------------------
def histogram(codes):
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasurementError("no codes")
    if np.any(codes < 0) or np.any(codes >= CODES) or np.any(codes != np.round(codes)):
        raise MeasurementError(f"codes must be integers 0..{CODES - 1}")
    return np.bincount(codes.astype(int), minlength=CODES)


def dnl_lsb(hits, hits_per_code):
    """DNL of codes 1..62 in LSB; the end codes are NaN because they are open."""
    if hits_per_code <= 0:
        raise MeasurementError("hits_per_code must be positive")
    dnl = np.asarray(hits, dtype=float) / hits_per_code - 1.0
    dnl[0] = np.nan
    dnl[-1] = np.nan
    return dnl


def largest_magnitude(values):
    """Largest |value|, ignoring NaN."""
    values = np.asarray(values, dtype=float)
    values = values[~np.isnan(values)]
    if values.size == 0:
        raise MeasurementError("no values to pick from")
    return float(np.max(np.abs(values)))


def missing_codes(hits):
    return int(np.count_nonzero(np.asarray(hits) == 0))


def code_reversals(codes):
    """Samples whose code is below the previous one, on a rising ramp."""
    return int(np.count_nonzero(np.diff(np.asarray(codes, dtype=int)) < 0))


def ideal_codes(vin, vrefl, vrefh):
    """Codes of an ideal converter on the line through the two reference pins."""
    vin, vrefl, vrefh = (np.asarray(x, dtype=float) for x in (vin, vrefl, vrefh))
    if np.any(vrefh <= vrefl):
        raise MeasurementError("vrefh is not above vrefl")
    lsb = (vrefh - vrefl) / CODES
    return np.clip(np.floor((vin - vrefl) / lsb), 0, CODES - 1).astype(int)


def code_error_lsb(codes, vin, vrefl, vrefh):
    """Largest |output code - ideal code|."""
    error = np.asarray(codes, dtype=int) - ideal_codes(vin, vrefl, vrefh)
    return largest_magnitude(error)


# ----------------------------------------------------------------------------
# Dynamic performance
# ----------------------------------------------------------------------------
def sinad_db(codes, signal_bin):
    """SINAD of a coherent record, no window; every bin but DC and the tone is noise."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if not 0 < signal_bin < count / 2:
        raise MeasurementError(f"signal bin {signal_bin} is outside 1..{count // 2 - 1}")
    power = np.abs(np.fft.fft(codes)) ** 2
    signal = power[signal_bin] + power[count - signal_bin]
    noise = power.sum() - power[0] - signal
    if signal <= 0:
        raise MeasurementError("no signal in the tone bin")
    if noise <= 0:
        raise MeasurementError("no noise outside the tone bin; the record is not a quantised sine")
    return float(10.0 * np.log10(signal / noise))


def enob(sinad):
    return (sinad - 1.76) / 6.02


# ----------------------------------------------------------------------------
# Samples from a transient table
# ----------------------------------------------------------------------------
def falling_edges(time, clock):
    """Times at which the clock falls through half of its swing."""
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low < MIN_SWING_V:
        raise MeasurementError(f"v(clk) swings {high - low:.3f} V, no clock")
    threshold = 0.5 * (low + high)
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def bits_to_codes(levels, low, high):
    """Binary codes from d0..d5 levels at the read instants (d0 first).

    low and high are the output levels, taken over the whole record.
    """
    levels = np.asarray(levels, dtype=float)
    swing = high - low
    if swing < MIN_SWING_V:
        raise MeasurementError(f"d0..d5 swing {swing:.3f} V, the outputs never toggle")
    is_low = levels < low + LEVEL_MARGIN * swing
    is_high = levels > high - LEVEL_MARGIN * swing
    undefined = ~(is_low | is_high)
    if np.any(undefined):
        bit, sample = np.argwhere(undefined)[0]
        raise MeasurementError(f"d{bit} is {levels[bit, sample]:.3f} V at read {sample}, neither low nor high")
    weights = (1 << np.arange(levels.shape[0]))[:, None]
    return (is_high * weights).sum(axis=0).astype(int)


def read_samples(path, period, count, latency=2):
    """Input, reference pins and code of the first count valid samples of a wrdata table.

    Sample n is taken at falling clock edge n, and its code is read half a
    period after falling edge n + latency.
    """
    if period <= 0:
        raise MeasurementError("period must be positive")
    if latency < 0:
        raise MeasurementError("latency must not be negative")
    table = read_wrdata(path, COLUMNS)
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")

    edges = falling_edges(time, table["v(clk)"])
    if edges.size >= 2:
        spacing = float(np.median(np.diff(edges)))
        if abs(spacing - period) > PERIOD_SLACK * period:
            raise MeasurementError(f"clock period {spacing:.4g} s, but --period is {period:.4g} s")

    # The first samples are warm-up, so drop them. Reset is low and the
    # encoder pipeline still holds its cleared registers there.
    reads = edges[latency:] + 0.5 * period
    reads = reads[reads <= time[-1]]
    available = reads.size - WARMUP
    if available < count:
        raise MeasurementError(f"{path}: {max(available, 0)} valid samples after warm-up, {count} needed")
    instants = edges[WARMUP:WARMUP + count]
    reads = reads[WARMUP:WARMUP + count]

    outputs = [table[f"v(d{bit})"] for bit in range(BITS)]
    levels = [np.interp(reads, time, column) for column in outputs]
    low, high = float(np.min(outputs)), float(np.max(outputs))
    return {
        "vin":   np.interp(instants, time, table["v(vinp)"]),
        "vrefl": np.interp(instants, time, table["v(vreflp)"]),
        "vrefh": np.interp(instants, time, table["v(vrefhp)"]),
        "codes": bits_to_codes(levels, low, high),
    }
