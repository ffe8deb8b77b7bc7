# ============================================================================
# test_speed.py: speed-change post script on synthetic bench tables
# ============================================================================
import numpy as np
import pytest

from bench_tables import STEPS, clock_and_codes, table_lines
from tahfold import measure, speed

PERIOD  = 20e-9
VREFL   = 0.95
VREFH   = 1.59
LSB     = (VREFH - VREFL) / 64
VDD     = 1.8
SAMPLES = 100
TO_LOW  = 20
TO_HIGH = 55


# ----------------------------------------------------------------------------
# Synthetic bench table
# ----------------------------------------------------------------------------
def ramp_input(time):
    """Half an LSB a cycle from 2 LSB above VREFL, as in the bench."""
    return VREFL + LSB * (2 + 0.5 * time / PERIOD)


def ideal_codes():
    instants = (measure.WARMUP + np.arange(SAMPLES) + 0.5) * PERIOD
    return measure.ideal_codes(ramp_input(instants), VREFL, VREFH)


def change_time(sample):
    """2 ns after the strobe that follows sample - 1, as the bench places it."""
    return (measure.WARMUP + sample) * PERIOD + 2e-9


def write_table(path, codes, changes=((TO_LOW, 0.0), (TO_HIGH, VDD)), latency=2, rows=None, garble=None):
    """A wrdata table of the speed bench. codes[n] belongs to sample n after warm-up."""
    time, clk, shown = clock_and_codes(codes, PERIOD, VDD, latency)
    pin = np.full_like(time, VDD)
    for sample, level in changes:
        pin[time >= change_time(sample)] = level

    columns = {
        "time": time,
        "v(clk)": clk,
        "v(vinp)": ramp_input(time),
        "v(vreflp)": np.full_like(time, VREFL),
        "v(vrefhp)": np.full_like(time, VREFH),
        "v(speed)": pin,
    }
    for bit in range(6):
        columns[f"v(d{bit})"] = VDD * ((shown >> bit) & 1)

    lines = table_lines(columns, rows)
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def codes_with(bad):
    """Ideal codes with the samples in bad moved by 3 codes."""
    codes = ideal_codes()
    for sample in bad:
        codes[sample] = (codes[sample] + 3) % 64
    return codes


def run(capsys, path):
    status = speed.main([str(path), "--period", str(PERIOD)])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    return status, figures, output.err


# ----------------------------------------------------------------------------
# Known recovery
# ----------------------------------------------------------------------------
def test_known_recovery_in_both_directions(tmp_path, capsys):
    bad = list(range(TO_LOW, TO_LOW + 4)) + list(range(TO_HIGH, TO_HIGH + 11))
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", codes_with(bad)))
    assert status == 0
    assert figures["recovery_to_50_cycles"] == 4
    assert figures["recovery_to_200_cycles"] == 11
    assert figures["invalid_before_change"] == 0
    assert figures["samples"] == SAMPLES


def test_unequal_recoveries_in_the_other_order(tmp_path, capsys):
    bad = list(range(TO_LOW, TO_LOW + 11)) + list(range(TO_HIGH, TO_HIGH + 4))
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", codes_with(bad)))
    assert status == 0
    assert figures["recovery_to_50_cycles"] == 11
    assert figures["recovery_to_200_cycles"] == 4


def test_clean_change_is_zero(tmp_path, capsys):
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", ideal_codes()))
    assert status == 0
    assert figures["recovery_to_50_cycles"] == 0
    assert figures["recovery_to_200_cycles"] == 0


def test_late_error_counts_to_its_end(tmp_path, capsys):
    """A good stretch followed by one more bad code does not count as recovered."""
    bad = [TO_HIGH, TO_HIGH + 1, TO_HIGH + 9]
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", codes_with(bad)))
    assert status == 0
    assert figures["recovery_to_200_cycles"] == 10


def test_error_of_one_code_is_valid(tmp_path, capsys):
    codes = ideal_codes()
    codes[TO_LOW:TO_LOW + 5] = np.clip(codes[TO_LOW:TO_LOW + 5] + 1, 0, 63)
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", codes))
    assert status == 0
    assert figures["recovery_to_50_cycles"] == 0


def test_error_before_change_is_counted(tmp_path, capsys):
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", codes_with([5, 6])))
    assert status == 0
    assert figures["invalid_before_change"] == 2


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------
def test_truncated_output_fails(tmp_path, capsys):
    rows = (measure.WARMUP + TO_HIGH + 3) * STEPS
    status, figures, error = run(capsys, write_table(tmp_path / "speed.txt", ideal_codes(), rows=rows))
    assert status == 1
    assert figures == {}
    assert "speed:" in error


def test_cut_before_second_change_fails(tmp_path, capsys):
    rows = (measure.WARMUP + TO_HIGH - 5) * STEPS
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", ideal_codes(), rows=rows))
    assert status == 1
    assert figures == {}


def test_garbled_line_fails(tmp_path, capsys):
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", ideal_codes(), garble=500))
    assert status == 1
    assert figures == {}


def test_missing_file_fails(tmp_path, capsys):
    status, figures, _ = run(capsys, tmp_path / "absent.txt")
    assert status == 1
    assert figures == {}


def test_never_settled_fails(tmp_path, capsys):
    bad = range(TO_HIGH, SAMPLES - 3)
    status, figures, error = run(capsys, write_table(tmp_path / "speed.txt", codes_with(bad)))
    assert status == 1
    assert "not settled" in error


def test_swapped_order_of_changes_fails(tmp_path, capsys):
    changes = ((0, 0.0), (TO_LOW, VDD), (TO_HIGH, 0.0))
    status, figures, error = run(capsys, write_table(tmp_path / "speed.txt", ideal_codes(), changes=changes))
    assert status == 1
    assert "expected" in error


def test_pin_that_never_moves_fails(tmp_path, capsys):
    status, _, error = run(capsys, write_table(tmp_path / "speed.txt", ideal_codes(), changes=()))
    assert status == 1
    assert "never changes" in error


def test_wrong_period_fails(tmp_path, capsys):
    path = write_table(tmp_path / "speed.txt", ideal_codes())
    assert speed.main([str(path), "--period", str(PERIOD / 2)]) == 1


@pytest.mark.parametrize("sample", [TO_LOW - 1, TO_LOW])
def test_change_splits_samples_at_its_instant(tmp_path, capsys, sample):
    """The sample just before a change belongs to the old window, the next one to the new."""
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", codes_with([sample])))
    assert status == 0
    if sample < TO_LOW:
        assert figures["invalid_before_change"] == 1
        assert figures["recovery_to_50_cycles"] == 0
    else:
        assert figures["invalid_before_change"] == 0
        assert figures["recovery_to_50_cycles"] == 1
