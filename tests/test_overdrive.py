# ============================================================================
# test_overdrive.py: overdrive post script on synthetic bench tables
# ============================================================================
import numpy as np
import pytest

from tahfold import measure, overdrive
from bench_tables import run_main
from test_ramp import LSB, PERIOD, VREFH, VREFL, write_table

SAMPLES = 128


def overdriven_input(time, amplitude=43):
    return 0.5 * (VREFL + VREFH) + amplitude * LSB * np.sin(2 * np.pi * time / (SAMPLES * PERIOD) + 0.17)


def sample_inputs(amplitude=43):
    instants = (measure.WARMUP + np.arange(SAMPLES) + 0.5) * PERIOD
    return overdriven_input(instants, amplitude)


def ideal():
    return measure.ideal_codes(sample_inputs(), VREFL, VREFH)


def entries():
    vin = sample_inputs()
    return overdrive.returns((vin >= VREFL) & (vin < VREFH))


def run(capsys, path, samples=SAMPLES):
    return run_main(overdrive.main, [str(path), "--period", str(PERIOD), "--samples", str(samples)], capsys, int)


def test_ideal_converter(tmp_path, capsys):
    status, figures, _ = run(capsys, write_table(tmp_path / "sine.txt", ideal(), overdriven_input))
    assert status == 0
    assert figures["code_error_max_lsb"] == 0
    assert figures["returns"] == 2
    assert figures["errors_over_one"] == 0


@pytest.mark.parametrize("which", [0, 1])
def test_error_after_either_return(tmp_path, capsys, which):
    codes = ideal()
    start = entries()[which]
    codes[start + 1] += 2 if codes[start + 1] < 32 else -2
    status, figures, _ = run(capsys, write_table(tmp_path / "sine.txt", codes, overdriven_input))
    assert status == 0
    assert figures["return_error_max_lsb"] == 2
    assert figures["inside_error_max_lsb"] == 0
    assert figures["errors_over_one"] == 1


def test_error_inside_is_apart_from_returns(tmp_path, capsys):
    codes = ideal()
    middle = int(np.argmin(np.abs(sample_inputs() - 0.5 * (VREFL + VREFH))))
    codes[middle] += 3
    status, figures, _ = run(capsys, write_table(tmp_path / "sine.txt", codes, overdriven_input))
    assert status == 0
    assert figures["inside_error_max_lsb"] == 3
    assert figures["return_error_max_lsb"] == 0


def test_wrong_clamp_outside(tmp_path, capsys):
    codes = ideal()
    low = int(np.argmin(sample_inputs()))
    codes[low] = 1
    status, figures, _ = run(capsys, write_table(tmp_path / "sine.txt", codes, overdriven_input))
    assert status == 0
    assert figures["outside_error_max_lsb"] == 1


def test_input_inside_the_range_fails(tmp_path, capsys):
    codes = measure.ideal_codes(sample_inputs(20), VREFL, VREFH)
    path = write_table(tmp_path / "sine.txt", codes, lambda time: overdriven_input(time, 20))
    status, _, error = run(capsys, path)
    assert status == 1
    assert "never leaves" in error


def test_truncated_output_fails(tmp_path, capsys):
    path = write_table(tmp_path / "sine.txt", ideal(), overdriven_input, rows=4000)
    status, figures, error = run(capsys, path)
    assert status == 1
    assert figures == {}
