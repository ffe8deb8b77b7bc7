# ============================================================================
# test_model.py: model bench scripts and deck composer
# ============================================================================
import math
import re
import subprocess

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


# ----------------------------------------------------------------------------
# Settling and track tables
# ----------------------------------------------------------------------------
def step_table(slow, fast, mode="200"):
    spacing = model.STEP_SPACING[mode]
    time = np.arange(0, model.STEP_START + 4 * spacing, 10e-12)
    table = {"time": time}
    for index, phase in enumerate(model.STEP_PHASES):
        start = model.STEP_START + index * spacing + model.EDGE_MIDDLE
        moved = np.where(time > start, 1 - model.two_pole_residue(np.maximum(time - start, 0), slow, fast), 0.0)
        table[f"q{phase}"] = -40e-3 + 80e-3 * moved
    return table


def test_two_pole_fit_keeps_the_residue_at_the_strobe():
    constants = model.settle_constants(step_table(1.5e-9, 0.4e-9), "200")
    assert len(constants) == model.POSITIONS
    for slow, fast, error in constants:
        assert error < 0.005
        found = model.two_pole_residue(2.5e-9, slow, fast)
        assert found == pytest.approx(model.two_pole_residue(2.5e-9, 1.5e-9, 0.4e-9), abs=0.005)


def test_two_pole_residue_falls_back_to_one_pole():
    assert model.two_pole_residue(1e-9, 1e-9, 0.0) == pytest.approx(math.exp(-1))
    assert model.two_pole_residue(1e-9, 1e-9, 1e-13) == pytest.approx(math.exp(-1), rel=1e-3)


def test_track_table_in_level_order():
    track = {"track_levels": 2, "track_level_0": 1.0, "track_tau_0": 3e-10, "track_pedestal_0": 1e-3,
             "track_level_1": 1.5, "track_tau_1": 2.5e-10, "track_pedestal_1": -1e-3}
    table = model.track_table(track)
    assert table["track_levels"] == 2 and table["track_tau_1"] == 2.5e-10
    with pytest.raises(model.ModelError):
        model.track_table(dict(track, track_level_1=0.9))
    with pytest.raises(model.ModelError):
        model.track_table({key: value for key, value in track.items() if key != "track_pedestal_1"})


def test_missing_noise_deck_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "NOISE_DECK", tmp_path / "noise.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model.main([]) == 1
    assert "noise.sp is missing" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Verilator model on known parameters
# ----------------------------------------------------------------------------
AMPLITUDE = 0.1


# make rebuilds a missing or stale binary and does nothing otherwise
@pytest.fixture(scope="module")
def binary():
    result = subprocess.run(["make", "model"], cwd=model.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"make model failed:\n{result.stdout}\n{result.stderr}"
    assert model.MODEL_BINARY.is_file()
    return model.MODEL_BINARY


def ideal_parameters(moved=None):
    """Ideal converter: every crossing on its tap, zero thresholds, no noise.

    Phase p is AMPLITUDE sin(pi (u - p) / 16) of the input u in LSB, drawn
    as Hermite nodes at its crossings and extremes. moved = (transition,
    shift_lsb) moves that transition's crossing.
    """
    vrefl, vrefh = model.SOURCE_VREFL, model.SOURCE_VREFH
    lsb = (vrefh - vrefl) / model.STEPS
    parameters = {"source_vrefl": vrefl, "source_vrefh": vrefh, "vrefl": vrefl, "vrefh": vrefh,
                  "track_delay": 0.4e-9, "th_noise": 0.0, "track_levels": 2}
    for index, level in enumerate((vrefl, vrefh)):
        parameters[f"track_level_{index}"] = level
        parameters[f"track_tau_{index}"] = 1e-12
        parameters[f"track_pedestal_{index}"] = 0.0
    for tap in (16, 32, 48):
        parameters[f"tap{tap}"] = vrefl + tap * lsb
    for mode in model.MODES:
        prefix = f"m{mode}"
        parameters[f"{prefix}_folder_noise"] = 0.0
        parameters[f"{prefix}_kick_up"] = 0.0
        parameters[f"{prefix}_kick_down"] = 0.0
        parameters[f"{prefix}_kick_tau"] = 1e-9
        for position in range(model.POSITIONS):
            parameters[f"{prefix}_settle_slow_{position}"] = 1e-12
            parameters[f"{prefix}_settle_fast_{position}"] = 0.0
        for index in range(model.COMPARATORS):
            parameters[f"{prefix}_threshold_{index}"] = 0.0
        for phase in range(model.PHASES):
            crossings = [phase + 16 * turn for turn in range(5) if phase + 16 * turn <= model.STEPS]
            nodes = [(crossings[0] - 8, -AMPLITUDE, 0.0)]
            for turn, crossing in enumerate(crossings):
                shift = moved[1] if moved and crossing == moved[0] else 0.0
                nodes.append((crossing + shift, 0.0, (-1) ** turn * AMPLITUDE * math.pi / 16 / lsb))
                nodes.append((crossing + 8, (-1) ** turn * AMPLITUDE, 0.0))
            parameters[f"{prefix}_phase_{phase}_nodes"] = len(nodes)
            for index, (place, level, slope) in enumerate(nodes):
                parameters[f"{prefix}_phase_{phase}_x_{index}"] = vrefl + place * lsb
                parameters[f"{prefix}_phase_{phase}_y_{index}"] = level
                parameters[f"{prefix}_phase_{phase}_s_{index}"] = slope
    return parameters


def run_ideal(binary, folder, name, kind, samples, signal_bin=1, moved=None):
    path = folder / f"{name}.txt"
    model.write_parameters(path, ideal_parameters(moved))
    return model.run_model(path, folder / f"record_{name}.txt", "200", kind, samples, signal_bin, seed=1)


def test_ideal_model_gives_the_ideal_sinad(binary, tmp_path):
    record = run_ideal(binary, tmp_path, "sine", "sine", model.SAMPLES, 127)
    ideal = measure.ideal_codes(record["vin"], model.SOURCE_VREFL, model.SOURCE_VREFH)
    expected = measure.sinad_db(ideal, 127)
    assert measure.sinad_db(record["codes"], 127) == pytest.approx(expected, abs=0.3)


def test_moved_crossing_moves_one_transition(binary, tmp_path):
    lsb = (model.SOURCE_VREFH - model.SOURCE_VREFL) / model.STEPS
    before = run_ideal(binary, tmp_path, "ramp", "ramp", model.RAMP_SAMPLES)
    after = run_ideal(binary, tmp_path, "moved", "ramp", model.RAMP_SAMPLES, moved=(38, 1.0))
    placed = model.transitions(before["vin"], before["codes"])
    ideal = model.SOURCE_VREFL + lsb * np.arange(1, model.STEPS)
    assert np.max(np.abs(placed - ideal)) / lsb <= 0.125 + 1e-9

    shift = (model.transitions(after["vin"], after["codes"]) - placed) / lsb
    assert np.count_nonzero(np.abs(shift) > 1e-9) == 1
    assert shift[38 - 1] == pytest.approx(1.0, abs=1e-6)


JUMPS = [(32.5, 30), (32.5, -15), (32.5, -30), (33.5, 30), (34.5, -28), (35.5, 25), (48.5, 45), (16.5, -45), (16.5, 14)]


def test_kick_fit_finds_known_recovery():
    vrefl, lsb, slow = 0.95, 0.01, 1.5e-9
    up, down, tau = 0.15, 0.4, model.KICK_TAU[8] * slow
    vin = np.linspace(0.9, 1.64, 4000)
    ramp = {"time": np.linspace(0, 1e-6, vin.size), "v(vin)": vin}
    for phase in model.STEP_PHASES:
        ramp[f"d{phase}"] = 0.1 * np.sin(np.pi * ((vin - vrefl) / lsb - phase) / 16)
    poles = [(slow, 0.0, 0.0)] * len(model.STEP_PHASES)

    # The model's own equations, sampled on the fit's time step
    spacing, step = model.JUMP_SPACING["200"], model.JUMP_STEP["200"]
    half = spacing / 2
    times, levels, phases = [], [], {phase: [] for phase in model.STEP_PHASES}
    for index, (final_lsb, jump_lsb) in enumerate(JUMPS):
        moment = half + index * spacing
        final = vrefl + final_lsb * lsb
        start = final - jump_lsb * lsb
        static = {phase: (lambda v, p=phase: float(np.interp(v, vin, ramp[f"d{p}"]))) for phase in model.STEP_PHASES}
        states = {phase: static[phase](start) for phase in model.STEP_PHASES}
        times += [moment - half + 1e-12, moment + model.EDGE_MIDDLE]
        levels += [start, start]
        for phase in model.STEP_PHASES:
            phases[phase] += [states[phase]] * 2
        memory = start
        for point in range(1, int(half / step)):
            memory = final + (memory - final) * math.exp(-step / tau)
            core = final + (up if memory < final else down) * (memory - final)
            times.append(moment + model.EDGE_MIDDLE + point * step)
            levels.append(final)
            for phase in model.STEP_PHASES:
                target = static[phase](core)
                states[phase] = target + (states[phase] - target) * math.exp(-step / slow)
                phases[phase].append(states[phase])
    jump = {"time": np.array(times), "v(vin)": np.array(levels)}
    for phase in model.STEP_PHASES:
        jump[f"d{phase}"] = np.array(phases[phase])

    found = model.kick_constants(jump, ramp, [0.0] * model.PHASES, poles, "200", vrefl, vrefl + 64 * lsb)
    assert found[:3] == pytest.approx((up, down, tau), rel=1e-6)
    assert found[3] < 1e-4
