# ============================================================================
# test_probe.py: probe analysis on synthetic runs
# ============================================================================
import numpy as np
import pytest

from tahfold import probe
from bench_tables import table_lines

PERIOD   = 5e-9
SAMPLES  = 128
VREFL    = 0.95
VREFH    = 1.59
LSB      = (VREFH - VREFL) / 64
MIDDLE   = 0.5 * (VREFL + VREFH)
STROBE   = 100e-12
DELAY    = 200e-12
PEDESTAL = 3e-3
FRACTIONS = (0.05, 0.10, 0.20, 0.30)


def input_voltage(time):
    return MIDDLE + 31 * LSB * np.sin(2 * np.pi * 63 * time / (SAMPLES * PERIOD))


def settled(phase, vin):
    return 0.1 * np.sin(np.pi * (vin - VREFL - phase * LSB) / (16 * LSB))


def synthetic_run(span=100e-12, fractions=FRACTIONS, step=25e-12):
    """Clocks, held node and phases of an ideal probe run.

    The sampling delay is DELAY plus span across the full range, and phase
    p settles from its value at the sampling instant toward its settled
    value, leaving fractions[p % 4] of the step at the strobe.
    """
    cycles = probe.WARMUP + SAMPLES + 3
    time = np.arange(int(round(cycles * PERIOD / step)) + 1) * step
    phase_of_cycle = (time / PERIOD) % 1.0
    edge = 50e-12 / PERIOD
    corners = [0, 0.5 - edge / 2, 0.5 + edge / 2, 1 - edge, 1]
    clock = np.interp(phase_of_cycle, corners, [1.8, 1.8, 0, 0, 1.8])
    strobe_phase = ((time - STROBE) / PERIOD) % 1.0
    strobe = np.interp(strobe_phase, corners, [1.8, 1.8, 0, 0, 1.8])
    strobe[time < STROBE] = 0.0
    vin = input_voltage(time)

    falls = (np.arange(cycles) + 0.5) * PERIOD
    nominal = input_voltage(falls + DELAY)
    held_values = input_voltage(falls + DELAY + span * (nominal - MIDDLE) / (VREFH - VREFL)) + PEDESTAL
    index = np.clip(np.searchsorted(falls, time, side="right") - 1, 0, cycles - 1)
    holding = time >= falls[0]
    held = np.where(holding, held_values[index], vin)

    columns = {"time": time, "v(clk)": clock, "v(vinp)": vin, "v(vreflp)": np.full_like(time, VREFL),
               "v(vrefhp)": np.full_like(time, VREFH), "v(xadc.vhold)": held, "v(xadc.clk_latch)": strobe}
    hold_to_strobe = 0.5 * PERIOD + STROBE
    for phase in range(probe.PHASES):
        tau = -hold_to_strobe / np.log(fractions[phase % probe.POSITIONS])
        trace = np.empty_like(time)
        start_value = settled(phase, vin[0])
        trace[~holding] = settled(phase, vin[~holding])
        for cycle in range(cycles):
            inside = holding & (index == cycle)
            target = settled(phase, held_values[cycle])
            elapsed = time[inside] - falls[cycle]
            trace[inside] = target + (start_value - target) * np.exp(-elapsed / tau)
            start_value = target + (start_value - target) * np.exp(-PERIOD / tau)
        columns[probe.phase_column(phase)] = trace
        columns[probe.preamp_column(phase)] = 5 * trace
    # Up and down the range, with the phases 2 mV behind the held node
    sweep_time = np.linspace(0, 4e-6, 2001)
    sweep = 1.27 - 0.37 * np.cos(2 * np.pi * sweep_time / 4e-6)
    lag = 2e-3 * np.sign(np.sin(2 * np.pi * sweep_time / 4e-6))
    static = {"time": sweep_time, "v(vinp)": sweep, "v(xadc.vhold)": sweep}
    for phase in range(probe.PHASES):
        static[probe.phase_column(phase)] = settled(phase, sweep - lag)
        static[probe.preamp_column(phase)] = 5 * settled(phase, sweep - lag)
    return columns, static


def write_run(folder, columns, static, rows=None):
    (folder / "probe_tran.txt").write_text("\n".join(table_lines(columns, rows)) + "\n")
    (folder / "probe_static.txt").write_text("\n".join(table_lines(static)) + "\n")
    return folder


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = write_run(tmp_path_factory.mktemp("probe"), *synthetic_run())
    return probe.analyse(folder, PERIOD, SAMPLES)


# ----------------------------------------------------------------------------
# Sampler
# ----------------------------------------------------------------------------
def test_fixed_delay_and_pedestal(figures):
    assert figures["sampler_delay_ps"] == pytest.approx(1e12 * DELAY, abs=5)
    assert figures["sampler_pedestal_lsb"] == pytest.approx(PEDESTAL / LSB, abs=0.02)


def test_level_dependent_delay(figures):
    # 100 ps across the range on a 31 LSB tone near Nyquist leaves about
    # 0.33 LSB rms after one fixed delay, and nothing once the delay follows
    # the level
    assert figures["sampler_delay_span_ps"] == pytest.approx(100, abs=5)
    assert figures["sampler_error_rms_lsb"] == pytest.approx(0.33, abs=0.03)
    assert figures["sampler_level_rms_lsb"] < 0.02


def test_delay_span_sign(tmp_path):
    columns, static = synthetic_run(span=-100e-12, fractions=(0.1,) * 4, step=40e-12)
    result = probe.analyse(write_run(tmp_path, columns, static), PERIOD, SAMPLES)
    assert result["sampler_delay_span_ps"] == pytest.approx(-100, abs=5)


def test_ideal_sampler(tmp_path):
    columns, static = synthetic_run(span=0.0, fractions=(0.1,) * 4, step=40e-12)
    result = probe.analyse(write_run(tmp_path, columns, static), PERIOD, SAMPLES)
    assert result["sampler_error_rms_lsb"] < 0.02


# ----------------------------------------------------------------------------
# Residue
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("position", range(probe.POSITIONS))
def test_residue_fraction_by_position(figures, position):
    assert figures[f"phase_residue_fraction_{position}"] == pytest.approx(FRACTIONS[position], abs=0.01)
    assert figures[f"preamp_residue_fraction_{position}"] == pytest.approx(FRACTIONS[position], abs=0.01)


def test_residue_grows_with_fraction(figures):
    rms = [figures[f"phase_residue_rms_lsb_{position}"] for position in range(probe.POSITIONS)]
    assert rms == sorted(rms)
    assert rms[3] > 3 * rms[0]


def test_residue_in_lsb_is_independent_of_gain(figures):
    # The preamp outputs are five times the phases, so in LSB they agree
    for position in range(probe.POSITIONS):
        assert figures[f"preamp_residue_rms_lsb_{position}"] == \
            pytest.approx(figures[f"phase_residue_rms_lsb_{position}"], rel=1e-3)


# ----------------------------------------------------------------------------
# Broken runs
# ----------------------------------------------------------------------------
def test_truncated_run_fails(tmp_path):
    columns, static = synthetic_run(step=40e-12)
    folder = write_run(tmp_path, columns, static, rows=len(columns["time"]) // 2)
    with pytest.raises(probe.ProbeError, match="samples after warm-up"):
        probe.analyse(folder, PERIOD, SAMPLES)


def test_one_way_static_sweep_fails(tmp_path):
    columns, static = synthetic_run(step=40e-12)
    rising = static["time"] <= 2e-6
    folder = write_run(tmp_path, columns, {name: values[rising] for name, values in static.items()})
    with pytest.raises(probe.ProbeError, match="up and then down"):
        probe.analyse(folder, PERIOD, SAMPLES)


def test_missing_static_sweep_fails(tmp_path, capsys):
    columns, static = synthetic_run(step=40e-12)
    folder = write_run(tmp_path, columns, static)
    (folder / "probe_static.txt").unlink()
    assert probe.main([str(folder), "--period", "5e-9"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    columns, static = synthetic_run(step=40e-12)
    folder = write_run(tmp_path, columns, static)
    lines = (folder / "probe_tran.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (folder / "probe_tran.txt").write_text("\n".join(lines) + "\n")
    assert probe.main([str(folder), "--period", "5e-9"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_wrong_period_fails(tmp_path):
    columns, static = synthetic_run(step=40e-12)
    with pytest.raises(probe.ProbeError, match="period"):
        probe.analyse(write_run(tmp_path, columns, static), 2 * PERIOD, SAMPLES)
