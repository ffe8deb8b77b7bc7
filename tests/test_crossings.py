# ============================================================================
# test_crossings.py: crossing errors from synthetic phase sweeps
# ============================================================================
import json
from pathlib import Path

import numpy as np
import pytest

from tahfold import crossings
from tahfold.spiceout import SpiceOutputError, read_wrdata

VREFL = 0.951
VREFH = 1.589
LSB   = (VREFH - VREFL) / 64
CASES = json.loads((Path(__file__).parent / "cases" / "crossings.json").read_text())["cases"]


# ----------------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------------
def phases(vin, errors, gain=2.0):
    """Phases that cross at tap p + 16j plus errors[n - 1] LSB, sine shaped.

    gain is the slope at every crossing (V/V), one value or one a phase.
    """
    position = (vin - VREFL) / LSB
    gains = np.broadcast_to(np.asarray(gain, float), (16,))
    table = {}
    for phase in range(16):
        gain = gains[phase]
        actual = [phase + 16 * j + (errors[phase + 16 * j - 1] if 1 <= phase + 16 * j <= 63 else 0)
                  for j in range(-1, 6)]
        ideal = [phase + 16.0 * j for j in range(-1, 6)]
        warped = np.interp(position, actual, ideal)
        table[f"d{phase}"] = gain * LSB * 16 / np.pi * np.sin(np.pi * (warped - phase) / 16)
    return table


def write_sweep(path, errors, gain=2.0, step=0.0005, vin=None):
    if vin is None:
        vin = np.arange(0.90, 1.64 + step / 2, step)
    table = phases(vin, errors, gain)
    names = ["v(vin)", "v(vrefl)", "v(vrefh)"] + [f"d{phase}" for phase in range(16)]
    columns = [vin, np.full_like(vin, VREFL), np.full_like(vin, VREFH)] + \
        [table[f"d{phase}"] for phase in range(16)]
    lines = ["time " + " ".join(names)]
    for index in range(len(vin)):
        lines.append(" ".join(f"{value:.9e}" for value in [index * 1e-8] + [c[index] for c in columns]))
    path.write_text("\n".join(lines) + "\n")


def known_errors(amplitude):
    return amplitude * np.sin(np.arange(1, 64) * 0.7)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_ideal_sweep_has_no_error(tmp_path):
    write_sweep(tmp_path / "crossings_200.txt", np.zeros(63))
    write_sweep(tmp_path / "crossings_50.txt", np.zeros(63))
    figures = crossings.evaluate(tmp_path)
    assert figures["zc_sigma_lsb"] < 0.005
    assert figures["zc_systematic_max_lsb"] < 0.01
    assert figures["phase_slope_200_min"] == pytest.approx(2.0, rel=0.02)


def test_known_errors_are_measured(tmp_path):
    errors = known_errors(0.3)
    write_sweep(tmp_path / "crossings_200.txt", errors)
    write_sweep(tmp_path / "crossings_50.txt", np.zeros(63))
    figures = crossings.evaluate(tmp_path)
    assert figures["zc_sigma_200_lsb"] == pytest.approx(np.std(errors, ddof=1), abs=0.01)
    assert figures["zc_systematic_200_max_lsb"] == pytest.approx(np.max(np.abs(errors)), abs=0.01)


def test_sign_of_error(tmp_path):
    errors = np.zeros(63)
    errors[20] = 0.6
    write_sweep(tmp_path / "crossings_200.txt", errors)
    table = read_wrdata(tmp_path / "crossings_200.txt")
    measured, _ = crossings.measure(table)
    assert measured[20] == pytest.approx(0.6, abs=0.01)
    assert abs(measured[19]) < 0.01


def test_end_fold_covers_only_end_transitions(tmp_path):
    errors = np.zeros(63)
    errors[31] = 0.5
    write_sweep(tmp_path / "crossings_200.txt", errors)
    write_sweep(tmp_path / "crossings_50.txt", errors)
    figures = crossings.evaluate(tmp_path)
    assert figures["end_fold_max_lsb"] < 0.01
    assert figures["zc_systematic_max_lsb"] == pytest.approx(0.5, abs=0.01)



@pytest.mark.parametrize("transition", [1, 12, 52, 63])
def test_end_fold_window_reaches_the_twelfth_transition(tmp_path, transition):
    errors = np.zeros(63)
    errors[transition - 1] = 0.5
    write_sweep(tmp_path / "crossings_200.txt", errors)
    write_sweep(tmp_path / "crossings_50.txt", errors)
    figures = crossings.evaluate(tmp_path)
    assert figures["end_fold_max_lsb"] == pytest.approx(0.5, abs=0.01)


def test_slope_halved_is_seen(tmp_path):
    write_sweep(tmp_path / "crossings_200.txt", np.zeros(63), gain=2.0)
    write_sweep(tmp_path / "crossings_50.txt", np.zeros(63), gain=1.0)
    figures = crossings.evaluate(tmp_path)
    assert figures["phase_slope_50_min"] == pytest.approx(0.5 * figures["phase_slope_200_min"], rel=0.03)


# ----------------------------------------------------------------------------
# Worst of the two modes, in both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("worse", ["200", "50"])
def test_worst_mode_is_taken(tmp_path, worse):
    better = "50" if worse == "200" else "200"
    write_sweep(tmp_path / f"crossings_{worse}.txt", known_errors(0.4))
    write_sweep(tmp_path / f"crossings_{better}.txt", known_errors(0.1))
    figures = crossings.evaluate(tmp_path)
    assert figures["zc_sigma_lsb"] == pytest.approx(figures[f"zc_sigma_{worse}_lsb"])
    assert figures["zc_sigma_lsb"] > 2 * figures[f"zc_sigma_{better}_lsb"]
    assert figures["zc_systematic_max_lsb"] == pytest.approx(figures[f"zc_systematic_{worse}_max_lsb"])


# ----------------------------------------------------------------------------
# Self-made cases: offsets, signs, end folds and slopes in both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(CASES))
def test_case(tmp_path, name):
    case = CASES[name]
    for mode in ("200", "50"):
        write_sweep(tmp_path / f"crossings_{mode}.txt", np.array(case[f"errors_{mode}"]),
                    gain=case[f"gains_{mode}"])
    figures = crossings.evaluate(tmp_path)
    for figure, expected in case["expected"].items():
        tolerance = 0.02 * expected if figure.startswith("phase_slope") else 0.01
        assert figures[figure] == pytest.approx(expected, abs=tolerance), figure


def test_offset_is_not_sigma():
    expected = CASES["offset_wave"]["expected"]
    assert expected["zc_sigma_200_lsb"] < 0.05
    assert np.sqrt(np.mean(np.square(CASES["offset_wave"]["errors_200"]))) > 0.25


def test_phase_of_wrong_sign_fails(tmp_path):
    write_sweep(tmp_path / "crossings_200.txt", np.zeros(63))
    gains = np.full(16, 2.0)
    gains[5] = -2.0
    write_sweep(tmp_path / "crossings_50.txt", np.zeros(63), gain=gains)
    with pytest.raises(crossings.CrossingError, match="wrong sign"):
        crossings.evaluate(tmp_path)


def test_falling_vin_fails(tmp_path):
    vin = np.arange(0.90, 1.64, 0.0005)
    vin[700] = vin[698]
    write_sweep(tmp_path / "crossings_200.txt", np.zeros(63))
    write_sweep(tmp_path / "crossings_50.txt", np.zeros(63), vin=vin)
    with pytest.raises(crossings.CrossingError, match="falls"):
        crossings.evaluate(tmp_path)


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------
def test_missing_sweep_fails(tmp_path):
    write_sweep(tmp_path / "crossings_200.txt", np.zeros(63))
    with pytest.raises(SpiceOutputError):
        crossings.evaluate(tmp_path)
    assert crossings.main([str(tmp_path)]) == 1


def test_truncated_sweep_fails(tmp_path):
    write_sweep(tmp_path / "crossings_200.txt", np.zeros(63))
    write_sweep(tmp_path / "crossings_50.txt", np.zeros(63))
    text = (tmp_path / "crossings_50.txt").read_text().splitlines()
    (tmp_path / "crossings_50.txt").write_text("\n".join(text[: len(text) // 2]) + "\n1.0 2.0\n")
    assert crossings.main([str(tmp_path)]) == 1


def test_garbled_sweep_fails(tmp_path):
    write_sweep(tmp_path / "crossings_200.txt", np.zeros(63))
    write_sweep(tmp_path / "crossings_50.txt", np.zeros(63))
    text = (tmp_path / "crossings_50.txt").read_text().replace("e-01", "e-0x", 1)
    (tmp_path / "crossings_50.txt").write_text(text)
    assert crossings.main([str(tmp_path)]) == 1


def test_phase_that_never_crosses_fails(tmp_path):
    write_sweep(tmp_path / "crossings_200.txt", np.zeros(63))
    write_sweep(tmp_path / "crossings_50.txt", np.zeros(63))
    text = (tmp_path / "crossings_50.txt").read_text().splitlines()
    header = text[0].split()
    column = header.index("d7")
    rows = []
    for line in text[1:]:
        words = line.split()
        words[column] = "1.0e-01"
        rows.append(" ".join(words))
    (tmp_path / "crossings_50.txt").write_text("\n".join([text[0]] + rows) + "\n")
    with pytest.raises(crossings.CrossingError):
        crossings.evaluate(tmp_path)


def test_no_folder_given_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert crossings.main([]) == 2
