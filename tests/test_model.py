# ============================================================================
# test_model.py: model bench scripts and deck composer
# ============================================================================
import math
import re

import numpy as np
import pytest

from tahfold import deck, measure, model
from tahfold.spiceout import SpiceOutputError

LEAVES = ["folding_core", "ladder", "bias", "preamp", "latch", "track_hold", "clock_driver"]


def ideal_codes(samples=4096, signal_bin=127, amplitude=31.0):
    index = np.arange(samples)
    level = 32.0 + amplitude * np.sin(2 * np.pi * signal_bin * index / samples + 0.3)
    return np.clip(np.floor(level), 0, 63).astype(int)


# ----------------------------------------------------------------------------
# Spectrum of an ideal quantiser
# ----------------------------------------------------------------------------
def test_ideal_quantiser_sndr():
    # 31 LSB amplitude over 1/12 LSB^2 of quantisation noise
    expected = 10 * math.log10(31.0 ** 2 / 2 / (1 / 12))
    assert measure.sinad_db(ideal_codes(), 127) == pytest.approx(expected, abs=0.3)


def test_half_amplitude_loses_six_db():
    full = measure.sinad_db(ideal_codes(), 127)
    half = measure.sinad_db(ideal_codes(amplitude=15.5), 127)
    assert full - half == pytest.approx(6.0, abs=0.5)


def test_swapped_bits_spoil_sndr():
    codes = ideal_codes()
    swapped = (codes & ~0b11) | ((codes & 1) << 1) | ((codes >> 1) & 1)
    assert measure.sinad_db(swapped, 127) < measure.sinad_db(codes, 127) - 6


def test_spectrum_tone_in_dbfs():
    levels = model.spectrum_dbfs(ideal_codes())
    assert levels.size == 2049
    assert int(np.argmax(levels)) == 127
    assert levels[127] == pytest.approx(20 * math.log10(31 / 32), abs=0.1)

    # Two codes above mid-scale on average
    raised = model.spectrum_dbfs(ideal_codes(amplitude=29.0) + 2)
    assert raised[0] == pytest.approx(20 * math.log10(2 / 32), abs=0.1)


# ----------------------------------------------------------------------------
# Transitions from a ramp
# ----------------------------------------------------------------------------
def test_transitions_of_ideal_ramp():
    step = 0.25
    vin = step / 2 + step * np.arange(256)
    codes = np.floor(vin).astype(int)
    assert np.allclose(model.transitions(vin, codes), np.arange(1, 64))


def test_transition_shift_is_seen():
    step = 0.25
    vin = step / 2 + step * np.arange(256)
    late = np.floor(vin - 0.5).clip(0).astype(int)
    shift = model.transitions(vin, late) - model.transitions(vin, np.floor(vin).astype(int))
    assert np.allclose(shift, 0.5)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def test_parameter_round_trip(tmp_path):
    parameters = {"track_tau": 2.34113e-10, "m200_phase_0_x_3": 1.27014567891,
                  "m50_threshold_18": -7.23151e-4, "m200_phase_0_nodes": 11}
    path = tmp_path / "params.txt"
    model.write_parameters(path, parameters)
    assert model.read_parameters(path) == pytest.approx(parameters, rel=1e-11)
    assert list(model.read_parameters(path)) == list(parameters)


def test_parameter_file_rejects_garbage(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("track_tau 2.3e-10\nm200_phase_tau one\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(path)
    with pytest.raises(model.ModelError):
        model.write_parameters(path, {"track_tau": float("nan")})


# ----------------------------------------------------------------------------
# Broken simulator output
# ----------------------------------------------------------------------------
def write_record(path, rows):
    path.write_text("sample vin vhold code\n" + "".join(f"{row}\n" for row in rows))


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [f"{n} 1.0 1.0 {n % 64}" for n in range(100)] + ["100 1.0"])
    with pytest.raises(SpiceOutputError):
        model.read_record(path, 101)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [f"{n} 1.0 1.0 {n % 64}" for n in range(10)] + ["10 1.0 1.0 x7"])
    with pytest.raises(SpiceOutputError):
        model.read_record(path, 11)


def test_short_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [f"{n} 1.0 1.0 {n % 64}" for n in range(10)])
    with pytest.raises((SpiceOutputError, model.ModelError)):
        model.read_record(path, 4096)


def test_step_table_cut_short_fails():
    time = np.linspace(0, 9e-9, 50)
    table = {"time": time, "v(vin)": np.ones_like(time)}
    for phase in model.STEP_PHASES:
        table[f"d{phase}"] = np.zeros_like(time)
    with pytest.raises(model.ModelError):
        model.step_constants(table, "200")


def test_step_constants_of_first_order_response():
    tau = 1.2e-9
    time = np.arange(0, 40e-9, 20e-12)
    table = {"time": time}
    for index, phase in enumerate(model.STEP_PHASES):
        start = model.STEP_START + index * model.STEP_SPACING["200"]
        rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
        table[f"d{phase}"] = -5e-3 + 10e-3 * rise
    found_tau, found_lag = model.step_constants(table, "200")
    assert found_tau == pytest.approx(tau, rel=0.02)
    assert found_lag == pytest.approx([tau - model.EDGE_MIDDLE] * len(model.STEP_PHASES), rel=0.05)


def test_threshold_at_search_edge_fails():
    parameters = {f"m{mode}_threshold_{index}": 0.6e-3 for mode in model.MODES for index in range(model.COMPARATORS)}
    model.check_thresholds(parameters)

    wide = dict(parameters, m200_threshold_4=10.4e-3, m50_threshold_4=10.4e-3)
    with pytest.raises(model.ModelError):
        model.check_thresholds(wide)

    # The 50 MS/s search starts from the 200 MS/s threshold and reaches 3.0 mV
    drifted = dict(parameters, m50_threshold_7=0.6e-3 + 3.03e-3)
    with pytest.raises(model.ModelError):
        model.check_thresholds(drifted)


def test_seeded_search_reaches_its_edge():
    text = model.OFFSET_DECK.read_text()
    first = float(re.search(r"^\.param first\s*=\s*([0-9.]+)m", text, re.M).group(1)) * 1e-3
    windows = re.search(r"alter @vscale\[pwl\] = \[ (.*) \]", text).group(1).split()
    levels = [float(level) for level in windows[1::2] if float(level) > 0][::2]
    assert len(levels) == 4
    assert first * sum(levels) > model.THRESHOLD_SEEDED_EDGE + first * levels[-1] / 2
    assert first * levels[-1] == pytest.approx(0.25e-3, abs=0.01e-3)


def plain_header(folder):
    """A header and an empty sign-off netlist for a deck of plain elements."""
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    netlist.write_text("* cells\n")
    return header, netlist


def test_ngspice_log_errors_fail(tmp_path):
    header, netlist = plain_header(tmp_path)
    broken = tmp_path / "broken.sp"
    broken.write_text("broken deck\nr1 a 0 1k\nv1 a 0 {vdd}\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(deck.DeckError):
        deck.run(broken, tmp_path / "run", header, netlist, expect=["anything"])


def test_missing_figure_fails(tmp_path):
    header, netlist = plain_header(tmp_path)
    quiet = tmp_path / "quiet.sp"
    quiet.write_text("quiet deck\nr1 a 0 1k\nv1 a 0 {vdd}\n.control\nop\necho \"other = 1\"\n.endc\n.end\n")
    assert deck.run(quiet, tmp_path / "run", header, netlist)["other"] == 1
    with pytest.raises(deck.DeckError):
        deck.run(quiet, tmp_path / "run", header, netlist, expect=["threshold_200_0"])


# ----------------------------------------------------------------------------
# Composition
# ----------------------------------------------------------------------------
def test_compose_drops_sign_off_lines(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in LEAVES))
    text = deck.compose(model.OFFSET_DECK, header, netlist, tmp_path).lower()
    lines = text.splitlines()
    assert lines[0].startswith("model_offsets")
    assert not any(line.startswith(".lib") for line in lines)
    assert not any(line.startswith(".param vdd") for line in lines)
    assert not any(line.startswith(".option temp") for line in lines)
    assert ".subckt comparator" in text
    assert ".subckt preamp" not in text
