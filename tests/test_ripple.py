# ============================================================================
# test_ripple.py: tone fit on synthetic ramps
# ============================================================================
import json
from pathlib import Path

import numpy as np
import pytest

from tahfold import ripple
from tahfold.spiceout import SpiceOutputError

VREFL = 0.951
VREFH = 1.589
LSB   = (VREFH - VREFL) / 64
RATE  = 0.2e6
STEP  = 8e-9
CASES = json.loads((Path(__file__).parent / "cases" / "ripple.json").read_text())["cases"]


def write_ramp(path, shift_lsb, gain=2.0, step=STEP, rate=RATE):
    """Sine-shaped phases whose crossings move by shift_lsb at 10 MHz.

    shift_lsb is one value, or a function of the position in LSB. The
    ramp runs from 0.92 to 1.62 V, as in the testbench.
    """
    time = np.arange(0, (1.62 - 0.92) / rate + step / 2, step)
    vin = 0.92 + rate * time
    amplitude = shift_lsb((vin - VREFL) / LSB) if callable(shift_lsb) else shift_lsb
    tone = amplitude * LSB * np.sin(2 * np.pi * 10e6 * time)
    position = (vin + tone - VREFL) / LSB
    names = ["v(vin)", "v(vrefl)", "v(vrefh)"] + [f"d{phase}" for phase in range(16)]
    columns = [vin, np.full_like(vin, VREFL), np.full_like(vin, VREFH)]
    columns += [gain * LSB * 16 / np.pi * np.sin(np.pi * (position - phase) / 16) for phase in range(16)]
    lines = ["time " + " ".join(names)]
    for index in range(len(time)):
        lines.append(" ".join(f"{value:.9e}" for value in [time[index]] + [c[index] for c in columns]))
    path.write_text("\n".join(lines) + "\n")


def test_known_shift(tmp_path):
    write_ramp(tmp_path / "ripple_200.txt", 0.2)
    write_ramp(tmp_path / "ripple_50.txt", 0.0)
    figures = ripple.evaluate(tmp_path)
    assert figures["zc_shift_200_lsb"] == pytest.approx(0.2, rel=0.05)
    assert figures["zc_shift_50_lsb"] < 0.01


def test_shift_does_not_depend_on_gain(tmp_path):
    write_ramp(tmp_path / "ripple_200.txt", 0.1, gain=1.0)
    write_ramp(tmp_path / "ripple_50.txt", 0.1, gain=3.0)
    figures = ripple.evaluate(tmp_path)
    assert figures["zc_shift_200_lsb"] == pytest.approx(0.1, rel=0.05)
    assert figures["zc_shift_50_lsb"] == pytest.approx(0.1, rel=0.05)


@pytest.mark.parametrize("worse", ["200", "50"])
def test_worst_mode_is_taken(tmp_path, worse):
    better = "50" if worse == "200" else "200"
    write_ramp(tmp_path / f"ripple_{worse}.txt", 0.25)
    write_ramp(tmp_path / f"ripple_{better}.txt", 0.05)
    figures = ripple.evaluate(tmp_path)
    assert figures["zc_shift_lsb"] == pytest.approx(0.25, rel=0.05)


@pytest.mark.parametrize("name", sorted(CASES))
def test_one_crossing_worse(tmp_path, name):
    case = CASES[name]

    def profile(position):
        bump = np.exp(-((position - case["bump_transition"]) / case["width_lsb"]) ** 2)
        return case["floor_lsb"] + case["peak_lsb"] * bump

    write_ramp(tmp_path / "ripple_200.txt", profile)
    write_ramp(tmp_path / "ripple_50.txt", case["floor_lsb"])
    figures = ripple.evaluate(tmp_path)
    assert figures["zc_shift_200_lsb"] == pytest.approx(case["expected"]["zc_shift_lsb"], rel=0.05)
    assert figures["zc_shift_200_worst_transition"] == case["expected"]["worst_transition"]
    assert figures["zc_shift_lsb"] == pytest.approx(case["expected"]["zc_shift_lsb"], rel=0.05)


# ----------------------------------------------------------------------------
# Tone fit in one window
# ----------------------------------------------------------------------------
def window(step=STEP, half_window=100e-9, centre=1.234e-6):
    time = centre + np.arange(-half_window, half_window + step / 2, step)
    return time, (time - centre) / half_window


@pytest.mark.parametrize("bow", [0.0, 0.02, -0.05])
def test_curved_phase_is_not_tone(bow):
    time, scaled = window()
    tone = 0.8e-3 * np.sin(2 * np.pi * 10e6 * time + 0.3)
    diff = 0.04 * scaled + bow * (scaled ** 2 - scaled ** 3) + tone
    slope, amplitude = ripple.tone_fit(time, diff, 1.234e-6, 100e-9)
    assert slope == pytest.approx(0.04 / 100e-9, rel=1e-3)
    assert amplitude == pytest.approx(0.8e-3, rel=0.01)


def test_tone_is_taken_at_the_crossing():
    time, scaled = window()
    tone = 0.8e-3 * (1 + 0.5 * scaled) * np.cos(2 * np.pi * 10e6 * time)
    slope, amplitude = ripple.tone_fit(time, -0.04 * scaled + tone, 1.234e-6, 100e-9)
    assert slope == pytest.approx(-0.04 / 100e-9, rel=1e-3)
    assert amplitude == pytest.approx(0.8e-3, rel=0.01)


def test_ramp_too_fast_for_the_tone_fails(tmp_path):
    write_ramp(tmp_path / "ripple_200.txt", 0.1, rate=0.8e6, step=2e-9)
    write_ramp(tmp_path / "ripple_50.txt", 0.1)
    with pytest.raises(ripple.CrossingError, match="tone periods"):
        ripple.evaluate(tmp_path)


def test_sparse_window_fails(tmp_path):
    write_ramp(tmp_path / "ripple_200.txt", 0.1)
    write_ramp(tmp_path / "ripple_50.txt", 0.1, step=12e-9)
    with pytest.raises(ripple.CrossingError, match="points in the fit window"):
        ripple.evaluate(tmp_path)
    assert ripple.main([str(tmp_path)]) == 1


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------
def test_missing_ramp_fails(tmp_path):
    write_ramp(tmp_path / "ripple_200.txt", 0.1)
    with pytest.raises(SpiceOutputError):
        ripple.evaluate(tmp_path)
    assert ripple.main([str(tmp_path)]) == 1


def test_garbled_ramp_fails(tmp_path):
    write_ramp(tmp_path / "ripple_200.txt", 0.1)
    write_ramp(tmp_path / "ripple_50.txt", 0.1)
    text = (tmp_path / "ripple_50.txt").read_text().replace("e-01", "e-0x", 1)
    (tmp_path / "ripple_50.txt").write_text(text)
    assert ripple.main([str(tmp_path)]) == 1


# ----------------------------------------------------------------------------
# .ac check at one crossing
# ----------------------------------------------------------------------------
def write_ac(folder, distances_v, supply, slopes, lsb=0.01):
    folder.mkdir(exist_ok=True)
    columns = ["lsb"] + [f"dc{p}" for p in range(16)]
    (folder / "ripple_ac_op.txt").write_text(
        " ".join(columns) + "\n" + " ".join(f"{v:.6e}" for v in [lsb] + list(distances_v)) + "\n")
    (folder / "ripple_ac_supply.txt").write_text(
        "frequency " + " ".join(f"hs{p}" for p in range(16)) + "\n"
        + " ".join(f"{v:.6e}" for v in [1e7] + list(supply)) + "\n")
    (folder / "ripple_ac_input.txt").write_text(
        "frequency " + " ".join(f"hi{p}" for p in range(16)) + "\n"
        + " ".join(f"{v:.6e}" for v in [1e3] + list(slopes)) + "\n")


@pytest.mark.parametrize("crossing", [3, 12])
def test_ac_takes_the_crossing_phase(tmp_path, crossing):
    distances = np.full(16, 0.05)
    distances[crossing] = 0.001
    supply = np.full(16, 0.02)
    supply[crossing] = 0.004
    slopes = np.full(16, 0.5)
    slopes[crossing] = 2.0
    write_ac(tmp_path, distances, supply, slopes)
    figures = ripple.evaluate_ac(tmp_path)
    assert figures["ac_phase"] == crossing
    assert figures["zc_shift_ac_lsb"] == pytest.approx(0.004 / 2.0 / 0.01)


def test_ac_missing_table_fails(tmp_path):
    write_ac(tmp_path, np.full(16, 0.05), np.full(16, 0.02), np.full(16, 0.5))
    (tmp_path / "ripple_ac_input.txt").unlink()
    assert ripple.main(["--ac", str(tmp_path)]) == 1
