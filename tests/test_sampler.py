# ============================================================================
# test_sampler.py: sampler post script on a synthetic run
# ============================================================================
import pytest

from tahfold import sampler
from test_probe import DELAY, PEDESTAL, LSB, PERIOD, synthetic_run
from bench_tables import run_main, table_lines

NAMES = {"v(vinp)": "v(vin)", "v(xadc.vhold)": "v(vhold)", "v(xadc.clk_latch)": "v(clk_latch)"}


def write_run(path, span=100e-12, rows=None):
    columns, _ = synthetic_run(span=span, fractions=(0.1,) * 4, step=40e-12)
    table = {"time": columns["time"], "v(clk)": columns["v(clk)"], "v(vin_s)": columns["v(vinp)"]}
    table.update({new: columns[old] for old, new in NAMES.items()})
    path.write_text("\n".join(table_lines(table, rows)) + "\n")
    return path


def run(capsys, path):
    return run_main(sampler.main, [str(path), "--period", str(PERIOD)], capsys)


def test_known_delay_span_and_pedestal(tmp_path, capsys):
    status, figures, _ = run(capsys, write_run(tmp_path / "sampler.txt"))
    assert status == 0
    assert figures["sampler_delay_ps"] == pytest.approx(1e12 * DELAY, abs=5)
    assert figures["source_delay_ps"] == pytest.approx(1e12 * DELAY, abs=10)
    assert figures["sampler_pedestal_lsb"] == pytest.approx(PEDESTAL / LSB, abs=0.02)
    assert figures["sampler_delay_span_ps"] == pytest.approx(100, abs=5)
    assert figures["sampler_level_rms_lsb"] < 0.02


def test_span_of_the_other_sign(tmp_path, capsys):
    status, figures, _ = run(capsys, write_run(tmp_path / "sampler.txt", span=-100e-12))
    assert status == 0
    assert figures["sampler_delay_span_ps"] == pytest.approx(-100, abs=5)


def test_short_run_fails(tmp_path, capsys):
    status, figures, error = run(capsys, write_run(tmp_path / "sampler.txt", rows=600))
    assert status == 1
    assert figures == {}
    assert "samples with a strobe" in error


def test_missing_file_fails(tmp_path, capsys):
    status, figures, error = run(capsys, tmp_path / "absent.txt")
    assert status == 1
    assert "no such file" in error
