# ============================================================================
# test_ripple.py: tone fit on synthetic ramps
# ============================================================================
import numpy as np
import pytest

from tahfold import ripple
from tahfold.spiceout import SpiceOutputError

VREFL = 0.951
VREFH = 1.589
LSB   = (VREFH - VREFL) / 64
RAMP  = 14.8e-6


def write_ramp(path, shift_lsb, gain=2.0, step=5e-9):
    """Sine-shaped phases whose crossings move by shift_lsb at 10 MHz."""
    time = np.arange(0, RAMP + step / 2, step)
    vin = 0.90 + (1.64 - 0.90) * time / RAMP
    tone = shift_lsb * LSB * np.sin(2 * np.pi * 10e6 * time)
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
