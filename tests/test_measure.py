# ============================================================================
# test_measure.py: histogram, DNL, code error and SINAD arithmetic
# ============================================================================
import json
from pathlib import Path

import numpy as np
import pytest

from tahfold import measure

N_SINE = 128
BIN    = 5
SINES  = json.loads((Path(__file__).parent / "cases" / "sine.json").read_text())["cases"]


def quantised_sine(amplitude=31.9, phase=0.3):
    """An ideal 6-bit quantiser fed a coherent sine around mid-scale."""
    n = np.arange(N_SINE)
    x = 32 + amplitude * np.sin(2 * np.pi * BIN * n / N_SINE + phase)
    return np.clip(np.floor(x), 0, 63).astype(int)


def swap_low_bits(codes):
    return (codes & ~3) | ((codes & 1) << 1) | ((codes >> 1) & 1)


# ----------------------------------------------------------------------------
# Histogram and DNL
# ----------------------------------------------------------------------------
def test_histogram_counts():
    hits = measure.histogram([0, 0, 5, 63, 5, 5])
    assert hits.size == 64
    assert (hits[0], hits[5], hits[63], hits.sum()) == (2, 3, 1, 6)


@pytest.mark.parametrize("codes", [[0, 64], [-1, 3], [1.5, 2]])
def test_histogram_rejects_bad_codes(codes):
    with pytest.raises(measure.MeasurementError):
        measure.histogram(codes)


def test_dnl_resolution_and_open_ends():
    hits = np.full(64, 4)
    hits[0], hits[63] = 9, 1
    hits[7], hits[8] = 5, 3
    dnl = measure.dnl_lsb(hits, 4)
    assert np.isnan(dnl[0]) and np.isnan(dnl[63])
    assert dnl[7] == 0.25 and dnl[8] == -0.25
    assert measure.largest_magnitude(dnl) == 0.25


@pytest.mark.parametrize("values, worst", [([0.75, -0.5, 0.25], 0.75), ([0.5, -0.75, 0.25], 0.75),
                                           ([-0.25, 1.0, np.nan], 1.0), ([np.nan, -1.0, 0.5], 1.0)])
def test_largest_magnitude_both_signs(values, worst):
    assert measure.largest_magnitude(values) == worst


def test_missing_codes_include_ends_only_when_never_hit():
    hits = np.full(64, 4)
    assert measure.missing_codes(hits) == 0
    hits[0], hits[30], hits[63] = 0, 0, 0
    assert measure.missing_codes(hits) == 3


def test_reversals():
    assert measure.code_reversals([0, 1, 1, 3, 2, 4, 5, 4, 6]) == 2
    assert measure.code_reversals(range(64)) == 0


# ----------------------------------------------------------------------------
# Code error against the reference line
# ----------------------------------------------------------------------------
def test_ideal_codes_follow_pins():
    # 1 LSB is 10 mV between 0.95 and 1.59 V, and 11 mV between 0.9 and 1.604 V
    vin = np.array([0.90, 0.955, 1.1049, 1.1051, 1.585, 1.70])
    assert list(measure.ideal_codes(vin, 0.95, 1.59)) == [0, 0, 15, 15, 63, 63]
    assert list(measure.ideal_codes(np.array([0.9105, 1.0745]), 0.9, 1.604)) == [0, 15]


def test_ideal_codes_need_ordered_pins():
    with pytest.raises(measure.MeasurementError):
        measure.ideal_codes([1.0], 1.59, 0.95)


@pytest.mark.parametrize("codes, worst", [([12, 22, 30], 2), ([8, 20, 31], 2), ([10, 21, 30], 1)])
def test_code_error_both_signs(codes, worst):
    # Ideal codes of these inputs are 10, 20 and 30
    vin = 0.95 + 0.01 * np.array([10.5, 20.5, 30.5])
    assert measure.code_error_lsb(codes, vin, 0.95, 1.59) == worst


# ----------------------------------------------------------------------------
# SINAD
# ----------------------------------------------------------------------------
def test_ideal_quantiser_sinad():
    sinad = measure.sinad_db(quantised_sine(), BIN)
    assert sinad == pytest.approx(6.02 * 6 + 1.76, abs=1.0)
    assert measure.enob(sinad) == pytest.approx(6.0, abs=0.17)


def test_swapped_bits_lower_sinad():
    clean = measure.sinad_db(quantised_sine(), BIN)
    swapped = measure.sinad_db(swap_low_bits(quantised_sine()), BIN)
    assert swapped < clean - 6


@pytest.mark.parametrize("name", sorted(SINES))
def test_sinad_of_cases(name):
    case = SINES[name]
    assert measure.sinad_db(np.array(case["codes"]), case["signal_bin"]) == pytest.approx(
        case["expected"]["sinad_db"], abs=0.01)


def test_swapped_bits_known_sinad():
    # 29.39 dB from a three-parameter sine fit of the swapped codes
    assert SINES["bits_0_1_swapped"]["codes"] == swap_low_bits(quantised_sine()).tolist()
    assert measure.sinad_db(swap_low_bits(quantised_sine()), BIN) == pytest.approx(29.39, abs=0.01)


def test_swapped_bits_break_ramp():
    codes = swap_low_bits(np.repeat(np.arange(64), 4))
    assert measure.code_reversals(codes) == 16


def test_sinad_of_known_distortion():
    # Tone of 20 and third harmonic of 2 in exact values: SINAD 20 dB
    n = np.arange(N_SINE)
    codes = 40 + 20 * np.sin(2 * np.pi * BIN * n / N_SINE) + 2 * np.sin(2 * np.pi * 3 * BIN * n / N_SINE)
    assert measure.sinad_db(codes, BIN) == pytest.approx(20.0, abs=1e-9)


def test_sinad_counts_nyquist_bin_once():
    # A Nyquist tone of 2 next to a tone of 20: 10 log10(200 / 4)
    n = np.arange(N_SINE)
    codes = 20 * np.sin(2 * np.pi * BIN * n / N_SINE) + 2 * np.cos(np.pi * n)
    assert measure.sinad_db(codes, BIN) == pytest.approx(10 * np.log10(50), abs=1e-9)


def test_sinad_ignores_dc():
    assert measure.sinad_db(quantised_sine() + 0, BIN) == pytest.approx(
        measure.sinad_db(quantised_sine().astype(float) + 17, BIN))


@pytest.mark.parametrize("signal_bin", [0, 64, 70])
def test_sinad_rejects_bin(signal_bin):
    with pytest.raises(measure.MeasurementError):
        measure.sinad_db(quantised_sine(), signal_bin)


def test_sinad_rejects_pure_tone():
    n = np.arange(N_SINE)
    with pytest.raises(measure.MeasurementError):
        measure.sinad_db(np.sin(2 * np.pi * BIN * n / N_SINE), BIN)


# ----------------------------------------------------------------------------
# Output levels
# ----------------------------------------------------------------------------
def test_bits_to_codes():
    levels = np.array([[0.0, 1.8, 1.75], [1.8, 0.0, 1.8], [0, 0, 0], [0, 0, 0], [0, 0, 0], [0.05, 0, 1.8]])
    assert list(measure.bits_to_codes(levels, 0.0, 1.8)) == [2, 1, 35]


def test_bits_to_codes_rejects_middle_level():
    levels = np.zeros((6, 3))
    levels[2, 1] = 0.9
    with pytest.raises(measure.MeasurementError, match="d2 .* neither low nor high"):
        measure.bits_to_codes(levels, 0.0, 1.8)



@pytest.mark.parametrize("level", [0.6, 1.2])
def test_bits_to_codes_rejects_a_third_of_the_swing(level):
    levels = np.zeros((6, 3))
    levels[4, 2] = level
    with pytest.raises(measure.MeasurementError, match="d4 .* neither low nor high"):
        measure.bits_to_codes(levels, 0.0, 1.8)


def test_bits_to_codes_rejects_flat_outputs():
    with pytest.raises(measure.MeasurementError, match="never toggle"):
        measure.bits_to_codes(np.zeros((6, 3)), 0.0, 0.0)
