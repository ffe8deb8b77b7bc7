# ============================================================================
# generate.py: writes the self-made measurement cases
# ============================================================================
"""Writes crossings.json, ripple.json and sine.json beside this file.

Each case names the errors, gains or tone shifts planted in a synthetic
sweep, and the figures that the measurement code must recover. The tests
build the sweeps from these files; test_cases.py checks that the files are
what this script writes.
"""

import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TRANSITIONS = np.arange(1, 64)
END_FOLDS = [n for n in TRANSITIONS if n <= 12 or n >= 52]


def rounded(values):
    return [round(float(value), 6) for value in values]


def crossing_case(errors_200, errors_50, gains_200=None, gains_50=None):
    gains_200 = np.full(16, 2.0) if gains_200 is None else np.asarray(gains_200, float)
    gains_50 = np.full(16, 2.0) if gains_50 is None else np.asarray(gains_50, float)
    expected = {}
    for mode, errors, gains in (("200", errors_200, gains_200), ("50", errors_50, gains_50)):
        errors = np.asarray(errors, float)
        expected[f"zc_sigma_{mode}_lsb"] = float(np.std(errors, ddof=1))
        expected[f"zc_systematic_{mode}_max_lsb"] = float(np.max(np.abs(errors)))
        expected[f"end_fold_{mode}_max_lsb"] = float(np.max(np.abs(errors[np.array(END_FOLDS) - 1])))
        expected[f"phase_slope_{mode}_min"] = float(np.min(gains))
    for name in ("zc_sigma", "zc_systematic", "end_fold"):
        suffix = "_lsb" if name == "zc_sigma" else "_max_lsb"
        expected[f"{name}{suffix}"] = max(expected[f"{name}_200{suffix}"], expected[f"{name}_50{suffix}"])
    return {
        "errors_200": rounded(errors_200),
        "errors_50": rounded(errors_50),
        "gains_200": rounded(gains_200),
        "gains_50": rounded(gains_50),
        "expected": {name: round(value, 6) for name, value in expected.items()},
    }


def crossing_cases():
    zero = np.zeros(63)
    wave = 0.05 * np.sin(TRANSITIONS * 0.7)

    # common offset: sigma about the mean, not about zero
    offset = 0.3 + wave

    # largest magnitude negative, then positive
    negative_peak = zero.copy()
    negative_peak[19], negative_peak[39] = 0.1, -0.45
    positive_peak = zero.copy()
    positive_peak[19], positive_peak[39] = 0.45, -0.1

    # end folds: largest magnitude negative at T60, then positive
    end_negative = zero.copy()
    end_negative[4], end_negative[59] = 0.2, -0.5
    end_positive = zero.copy()
    end_positive[4], end_positive[59] = -0.2, 0.5

    # phase gains rising and falling with the phase index
    rising = np.linspace(1.0, 2.5, 16)

    return {
        "offset_wave": crossing_case(offset, zero),
        "negative_peak": crossing_case(negative_peak, zero),
        "positive_peak": crossing_case(positive_peak, zero),
        "end_fold_negative": crossing_case(end_negative, zero),
        "end_fold_positive": crossing_case(end_positive, zero),
        "end_fold_worse_200": crossing_case(end_positive, 0.4 * end_positive),
        "end_fold_worse_50": crossing_case(0.4 * end_positive, end_positive),
        "slopes_rising": crossing_case(zero, zero, gains_200=rising, gains_50=rising[::-1]),
        "slopes_falling": crossing_case(zero, zero, gains_200=rising[::-1], gains_50=rising + 0.5),
    }


def ripple_case(bump_transition, peak, floor=0.05, width=8.0):
    return {
        "floor_lsb": floor,
        "peak_lsb": peak,
        "bump_transition": bump_transition,
        "width_lsb": width,
        "expected": {"zc_shift_lsb": round(floor + peak, 6), "worst_transition": bump_transition},
    }


def ripple_cases():
    return {
        "bump_low": ripple_case(10, 0.25),
        "bump_high": ripple_case(50, 0.25),
    }


def fitted_sinad_db(codes, signal_bin):
    """SINAD from a three-parameter sine fit, apart from any FFT."""
    n = np.arange(len(codes))
    omega = 2 * np.pi * signal_bin / len(codes)
    basis = np.column_stack([np.sin(omega * n), np.cos(omega * n), np.ones(len(codes))])
    coefficients, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ coefficients
    signal = 0.5 * (coefficients[0] ** 2 + coefficients[1] ** 2)
    return float(10 * np.log10(signal / np.mean(residual ** 2)))


def sine_cases(samples=128, signal_bin=5):
    n = np.arange(samples)
    clean = np.clip(np.floor(32 + 31.9 * np.sin(2 * np.pi * signal_bin * n / samples + 0.3)), 0, 63).astype(int)
    swapped = (clean & ~3) | ((clean & 1) << 1) | ((clean >> 1) & 1)
    return {
        name: {"signal_bin": signal_bin, "codes": [int(code) for code in codes],
               "expected": {"sinad_db": round(fitted_sinad_db(codes.astype(float), signal_bin), 3)}}
        for name, codes in (("quantised", clean), ("bits_0_1_swapped", swapped))
    }


def main():
    for name, cases in (("crossings.json", crossing_cases()), ("ripple.json", ripple_cases()),
                        ("sine.json", sine_cases())):
        text = json.dumps({"generator": "tests/cases/generate.py", "cases": cases}, indent=1)
        (HERE / name).write_text(text + "\n")


if __name__ == "__main__":
    main()
