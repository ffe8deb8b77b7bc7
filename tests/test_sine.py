# ============================================================================
# test_sine.py: sine post script on synthetic bench tables
# ============================================================================
import numpy as np
import pytest

from tahfold import measure, sine
from test_measure import quantised_sine
from test_ramp import PERIOD, VREFH, VREFL, write_table


def sine_input(time):
    return 0.5 * (VREFL + VREFH) + 0.3 * np.sin(2 * np.pi * 5 * time / (128 * PERIOD))


def run(capsys, argv):
    status = sine.main(argv)
    output = capsys.readouterr()
    values = {}
    for line in output.out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return status, values, output.err


ARGS = ["--period", "5e-9", "--samples", "128", "--bin", "5"]


def test_ideal_sine(tmp_path, capsys):
    path = write_table(tmp_path / "sine.txt", quantised_sine(), sine_input)
    status, values, _ = run(capsys, [str(path)] + ARGS)
    assert status == 0
    assert values["sinad_db"] == pytest.approx(measure.sinad_db(quantised_sine(), 5), abs=0.01)
    assert values["sinad_db"] == pytest.approx(37.88, abs=1.0)
    assert values["enob"] == pytest.approx(6.0, abs=0.17)


def test_swapped_output_bits(tmp_path, capsys):
    path = write_table(tmp_path / "sine.txt", quantised_sine(), sine_input, swap=("v(d0)", "v(d1)"))
    status, values, _ = run(capsys, [str(path)] + ARGS)
    assert status == 0
    assert values["sinad_db"] == pytest.approx(29.39, abs=0.01)


def test_wrong_bin_is_worse(tmp_path, capsys):
    path = write_table(tmp_path / "sine.txt", quantised_sine(), sine_input)
    status, values, _ = run(capsys, [str(path), "--period", "5e-9", "--samples", "128", "--bin", "7"])
    assert status == 0
    assert values["sinad_db"] < -20


def test_empty_bin(tmp_path, capsys):
    # The quantised sine is antisymmetric over half a period, so even
    # harmonics and the bins they alias to stay empty
    path = write_table(tmp_path / "sine.txt", quantised_sine(), sine_input)
    status, _, error = run(capsys, [str(path), "--period", "5e-9", "--samples", "128", "--bin", "6"])
    assert status != 0
    assert "no signal" in error


def test_latency_option(tmp_path, capsys):
    path = write_table(tmp_path / "sine.txt", quantised_sine(), sine_input, latency=3)
    status, values, _ = run(capsys, [str(path)] + ARGS + ["--latency", "3"])
    assert status == 0
    assert values["sinad_db"] == pytest.approx(measure.sinad_db(quantised_sine(), 5), abs=0.01)


def test_truncated_table(tmp_path, capsys):
    path = write_table(tmp_path / "sine.txt", quantised_sine(), sine_input)
    text = path.read_text()
    path.write_text(text[: len(text) - 25])
    status, values, error = run(capsys, [str(path)] + ARGS)
    assert status != 0 and values == {}
    assert "columns" in error


def test_too_few_samples(tmp_path, capsys):
    path = write_table(tmp_path / "sine.txt", quantised_sine()[:100], sine_input)
    status, values, error = run(capsys, [str(path)] + ARGS)
    assert status != 0 and values == {}
    assert "128 needed" in error


def test_bin_out_of_range(tmp_path, capsys):
    path = write_table(tmp_path / "sine.txt", quantised_sine(), sine_input)
    status, _, error = run(capsys, [str(path), "--period", "5e-9", "--samples", "128", "--bin", "64"])
    assert status != 0
    assert "signal bin" in error
