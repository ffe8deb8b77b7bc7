# ============================================================================
# test_speed.py: speed-change post script on synthetic bench tables
# ============================================================================
import numpy as np
import pytest

from bench_tables import DELAY, run_main, table_lines
from tahfold import measure, speed

VREFL   = 0.95
VREFH   = 1.59
LSB     = (VREFH - VREFL) / 64
VDD     = 1.8
EDGE    = 50e-12
STEP    = 125e-12
LATENCY = 2

# Mode windows in clock cycles, as in the bench
FIRST = 24
LOW   = 40
BACK  = 240
TO_LOW  = FIRST - measure.WARMUP
TO_HIGH = FIRST + LOW - measure.WARMUP
SAMPLES = FIRST + LOW + BACK - measure.WARMUP - LATENCY - 1

GATE      = 0.55
AMPLITUDE = 0.2


# ----------------------------------------------------------------------------
# Synthetic bench table
# ----------------------------------------------------------------------------
def rises(periods=(5e-9, 20e-9, 5e-9)):
    """Strobe times of the three windows, each window with its own clock period."""
    first = np.arange(FIRST) * periods[0]
    low = first[-1] + periods[0] + np.arange(LOW) * periods[1]
    back = low[-1] + periods[1] + np.arange(BACK + 1) * periods[2]
    return np.concatenate((first, low, back)), (low[0], back[0])


def ramp_input(time):
    """Half an LSB a 20 ns cycle from 2 LSB above VREFL, as in the bench."""
    return VREFL + LSB * (2 + 0.025e9 * time)


def recovery(time, change, start, tau):
    """A trace at 1 before the change, start just after it, and back with time constant tau."""
    return np.where(time < change, 1.0, 1.0 - (1.0 - start) * np.exp(-(time - change) / tau))


def write_table(path, codes=None, periods=(5e-9, 20e-9, 5e-9), pin=("50", "200"), gate_tau=100e-9,
                amplitude_tau=150e-9, rows=None, garble=None):
    """A wrdata table of the speed bench. codes[n] belongs to sample n after warm-up."""
    strobes, windows = rises(periods)
    falls = 0.5 * (strobes[:-1] + strobes[1:])
    time = np.arange(int(strobes[-1] / STEP) + 1) * STEP
    clock_times = np.sort(np.concatenate((strobes - EDGE / 2, strobes + EDGE / 2, falls - EDGE / 2, falls + EDGE / 2)))
    clock_levels = np.tile([0.0, VDD, VDD, 0.0], strobes.size)[:clock_times.size]
    clk = np.interp(time, clock_times, clock_levels)

    if codes is None:
        codes = ideal_codes(periods)
    passed = np.searchsorted(falls + DELAY, time, side="right")
    index = passed - 1 - LATENCY - measure.WARMUP
    shown = np.where((index >= 0) & (index < len(codes)), np.asarray(codes)[np.clip(index, 0, len(codes) - 1)], 0)

    changes = [windows[0] + 1e-9, windows[1] + 1e-9]
    level = np.full_like(time, VDD)
    for when, mode in zip(changes, pin):
        level[time >= when] = VDD if mode == "200" else 0.0
    gate = GATE * np.where((time >= changes[0]) & (time < changes[1]), 0.0,
                           recovery(time, changes[1], 0.0, gate_tau))
    amplitude = AMPLITUDE * recovery(time, changes[1], 0.8, amplitude_tau)

    columns = {
        "time": time,
        "v(clk)": clk,
        "v(vinp)": ramp_input(time),
        "v(vreflp)": np.full_like(time, VREFL),
        "v(vrefhp)": np.full_like(time, VREFH),
        "v(speed)": level,
    }
    for bit in range(6):
        columns[f"v(d{bit})"] = VDD * ((shown >> bit) & 1)
    columns["v(xadc.nb_fold_x)"] = gate
    columns["amplitude"] = amplitude

    lines = table_lines(columns, rows)
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal_codes(periods=(5e-9, 20e-9, 5e-9)):
    strobes, _ = rises(periods)
    falls = 0.5 * (strobes[:-1] + strobes[1:])
    instants = falls[measure.WARMUP:measure.WARMUP + SAMPLES]
    return measure.ideal_codes(ramp_input(instants), VREFL, VREFH)


def codes_with(bad):
    """Ideal codes with the samples in bad moved by 3 codes."""
    codes = ideal_codes()
    for sample in bad:
        codes[sample] = (codes[sample] + 3) % 64
    return codes


def run(capsys, path):
    return run_main(speed.main, [str(path)], capsys)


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
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt"))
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



def test_error_of_two_codes_is_invalid(tmp_path, capsys):
    codes = ideal_codes()
    window = slice(TO_LOW, TO_LOW + 5)
    codes[window] = np.where(codes[window] <= 61, codes[window] + 2, codes[window] - 2)
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", codes))
    assert status == 0
    assert figures["recovery_to_50_cycles"] == 5


def test_error_before_change_is_counted(tmp_path, capsys):
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", codes_with([5, 6])))
    assert status == 0
    assert figures["invalid_before_change"] == 2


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


# ----------------------------------------------------------------------------
# Known settling
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("gate_tau, amplitude_tau", [(100e-9, 150e-9), (150e-9, 100e-9)])
def test_settling_times_in_both_orders(tmp_path, capsys, gate_tau, amplitude_tau):
    # From 0 and from 0.8 of the final value to within 1%
    path = write_table(tmp_path / "speed.txt", gate_tau=gate_tau, amplitude_tau=amplitude_tau)
    status, figures, _ = run(capsys, path)
    assert status == 0
    assert figures["gate_settling_ns"] == pytest.approx(1e9 * gate_tau * np.log(100), abs=6)
    assert figures["amplitude_settling_ns"] == pytest.approx(1e9 * amplitude_tau * np.log(20), abs=6)


def test_error_at_the_budget(tmp_path, capsys):
    # 250 ns from 0 leaves exp(-4) at 1 us and settles at 1151 ns
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", gate_tau=250e-9))
    assert status == 0
    assert figures["gate_error_at_1us_pct"] == pytest.approx(100 * np.exp(-4), abs=0.05)
    assert figures["gate_settling_ns"] == pytest.approx(1151, abs=6)


def test_never_settled_trace_fails(tmp_path, capsys):
    status, figures, error = run(capsys, write_table(tmp_path / "speed.txt", amplitude_tau=2e-6))
    assert status == 1
    assert "not settled at the end" in error


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------
def test_slow_clock_after_change_to_200_fails(tmp_path, capsys):
    status, _, error = run(capsys, write_table(tmp_path / "speed.txt", periods=(5e-9, 20e-9, 20e-9),
                                               codes=ideal_codes((5e-9, 20e-9, 20e-9))))
    assert status == 1
    assert "clock period" in error


def test_truncated_output_fails(tmp_path, capsys):
    strobes, windows = rises()
    rows = int((windows[1] + 100e-9) / STEP)
    status, figures, error = run(capsys, write_table(tmp_path / "speed.txt", rows=rows))
    assert status == 1
    assert figures == {}
    assert "speed:" in error


def test_cut_before_second_change_fails(tmp_path, capsys):
    _, windows = rises()
    rows = int((windows[1] - 50e-9) / STEP)
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", rows=rows))
    assert status == 1
    assert figures == {}


def test_garbled_line_fails(tmp_path, capsys):
    status, figures, _ = run(capsys, write_table(tmp_path / "speed.txt", garble=500))
    assert status == 1
    assert figures == {}


def test_missing_file_fails(tmp_path, capsys):
    status, figures, _ = run(capsys, tmp_path / "absent.txt")
    assert status == 1
    assert figures == {}


def test_codes_never_settled_fail(tmp_path, capsys):
    bad = range(TO_HIGH, SAMPLES - 3)
    status, figures, error = run(capsys, write_table(tmp_path / "speed.txt", codes_with(bad)))
    assert status == 1
    assert "not settled" in error


def test_swapped_order_of_changes_fails(tmp_path, capsys):
    status, figures, error = run(capsys, write_table(tmp_path / "speed.txt", pin=("200", "50")))
    assert status == 1
