# ============================================================================
# test_ramp.py: ramp post script on synthetic bench tables
# ============================================================================
import numpy as np
import pytest

from bench_tables import STEPS, clock_and_codes, table_lines
from tahfold import measure, ramp

PERIOD = 5e-9
VREFL  = 0.95
VREFH  = 1.59
LSB    = (VREFH - VREFL) / 64
VDDD   = 1.8


# ----------------------------------------------------------------------------
# Synthetic bench table
# ----------------------------------------------------------------------------
def write_table(path, codes, vin, latency=2, extra_edges=2, swap=None, rows=None):
    """A wrdata table as a ramp or sine bench writes it.

    The clock rises at k period and falls at (k + 1/2) period. codes[n] is
    the code of the input sampled at falling edge n + WARMUP, and reaches
    d0..d5 DELAY after falling edge n + WARMUP + latency. vin is a function
    of time. swap exchanges two output columns, rows cuts the table short.
    """
    time, clk, shown = clock_and_codes(codes, PERIOD, VDDD, latency, extra_edges)

    columns = {
        "time": time,
        "v(clk)": clk,
        "v(vinp)": vin(time),
        "v(vreflp)": np.full_like(time, VREFL),
        "v(vrefhp)": np.full_like(time, VREFH),
    }
    for bit in range(6):
        columns[f"v(d{bit})"] = VDDD * ((shown >> bit) & 1)
    if swap:
        first, second = swap
        columns[first], columns[second] = columns[second], columns[first]

    path.write_text("\n".join(table_lines(columns, rows)) + "\n")
    return path


def ramp_input(time):
    """The ramp bench's input: 0.25 LSB a cycle from VREFL + 0.125 LSB at the first kept sample."""
    first = (measure.WARMUP + 0.5) * PERIOD
    return VREFL + LSB * (0.125 + 0.25 * (time - first) / PERIOD)


def ideal_ramp_codes(cycles=256):
    instants = (measure.WARMUP + np.arange(cycles) + 0.5) * PERIOD
    return measure.ideal_codes(ramp_input(instants), VREFL, VREFH)


def figures(capsys, argv):
    status = ramp.main(argv)
    output = capsys.readouterr()
    values = {}
    for line in output.out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return status, values, output.err


# ----------------------------------------------------------------------------
# Good ramps
# ----------------------------------------------------------------------------
def test_ideal_ramp(tmp_path, capsys):
    path = write_table(tmp_path / "ramp.txt", ideal_ramp_codes(), ramp_input)
    status, values, _ = figures(capsys, [str(path), "--period", "5e-9"])
    assert status == 0
    assert values == {"missing_codes": 0, "code_reversals": 0, "dnl_max_lsb": 0.0,
                      "code_error_max_lsb": 0, "samples": 256}


def test_ideal_codes_hit_four_times():
    assert list(measure.histogram(ideal_ramp_codes())) == [4] * 64


def test_missing_code(tmp_path, capsys):
    codes = ideal_ramp_codes()
    codes[codes == 20] = 21
    path = write_table(tmp_path / "ramp.txt", codes, ramp_input)
    status, values, _ = figures(capsys, [str(path), "--period", "5e-9"])
    assert status == 0
    assert values["missing_codes"] == 1
    assert values["dnl_max_lsb"] == 1.0
    assert values["code_error_max_lsb"] == 1
    assert values["code_reversals"] == 0



@pytest.mark.parametrize("end, neighbour", [(0, 1), (63, 62)])
def test_end_code_never_reached(tmp_path, capsys, end, neighbour):
    codes = ideal_ramp_codes()
    codes[codes == end] = neighbour
    path = write_table(tmp_path / "ramp.txt", codes, ramp_input)
    histogram = tmp_path / "histogram.csv"
    status, values, _ = figures(capsys, [str(path), "--period", "5e-9", "--histogram", str(histogram)])
    assert status == 0
    assert values["missing_codes"] == 1
    rows = histogram.read_text().splitlines()[1:]
    assert [int(row.split(",")[0]) for row in rows] == list(range(64))
    assert rows[end].split(",")[1] == "0"


def test_swapped_output_bits(tmp_path, capsys):
    # Within every group of four codes 0 1 2 3 reads 0 2 1 3: one reversal each
    path = write_table(tmp_path / "ramp.txt", ideal_ramp_codes(), ramp_input, swap=("v(d0)", "v(d1)"))
    status, values, _ = figures(capsys, [str(path), "--period", "5e-9"])
    assert status == 0
    assert values["code_reversals"] == 16
    assert values["code_error_max_lsb"] == 1
    assert values["missing_codes"] == 0


@pytest.mark.parametrize("hits, worst", [({10: 7, 11: 2, 12: 3}, 0.75), ({10: 1, 11: 6, 12: 5}, 0.75)])
def test_dnl_pattern(tmp_path, capsys, hits, worst):
    counts = [4] * 64
    for code, count in hits.items():
        counts[code] = count
    codes = np.repeat(np.arange(64), counts)
    path = write_table(tmp_path / "ramp.txt", codes, ramp_input)
    status, values, _ = figures(capsys, [str(path), "--period", "5e-9", "--histogram", str(tmp_path / "h.csv")])
    assert status == 0
    assert values["dnl_max_lsb"] == worst
    rows = (tmp_path / "h.csv").read_text().splitlines()
    assert rows[0] == "code,hits,dnl_lsb"
    assert rows[1] == "0,4,"
    assert rows[11] == f"10,{hits[10]},{hits[10] / 4 - 1:.3f}"
    assert len(rows) == 65


def test_latency_option(tmp_path, capsys):
    path = write_table(tmp_path / "ramp.txt", ideal_ramp_codes(), ramp_input, latency=3)
    status, values, _ = figures(capsys, [str(path), "--period", "5e-9", "--latency", "3"])
    assert status == 0 and values["code_error_max_lsb"] == 0
    status, values, _ = figures(capsys, [str(path), "--period", "5e-9"])
    assert status == 0 and values["code_error_max_lsb"] == 1


def test_plot(tmp_path, capsys):
    path = write_table(tmp_path / "ramp.txt", ideal_ramp_codes(), ramp_input)
    status, _, _ = figures(capsys, [str(path), "--period", "5e-9", "--plot", str(tmp_path / "ramp.png")])
    assert status == 0
    assert (tmp_path / "ramp.png").read_bytes()[:4] == b"\x89PNG"


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------
def test_truncated_table(tmp_path, capsys):
    path = write_table(tmp_path / "ramp.txt", ideal_ramp_codes(), ramp_input)
    text = path.read_text()
    path.write_text(text[: len(text) - 40])
    status, values, error = figures(capsys, [str(path), "--period", "5e-9"])
    assert status != 0 and values == {}
    assert "columns" in error


def test_garbled_table(tmp_path, capsys):
    path = write_table(tmp_path / "ramp.txt", ideal_ramp_codes(), ramp_input)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    status, _, error = figures(capsys, [str(path), "--period", "5e-9"])
    assert status != 0
    assert "not a number" in error


def test_missing_file(tmp_path, capsys):
    status, _, error = figures(capsys, [str(tmp_path / "none.txt"), "--period", "5e-9"])
    assert status != 0
    assert "no such file" in error


def test_missing_column(tmp_path, capsys):
    path = write_table(tmp_path / "ramp.txt", ideal_ramp_codes(), ramp_input)
    text = path.read_text().replace("v(d5)", "v(q5)", 1)
    path.write_text(text)
    status, _, error = figures(capsys, [str(path), "--period", "5e-9"])
    assert status != 0
    assert "no column v(d5)" in error


def test_run_cut_short(tmp_path, capsys):
    path = write_table(tmp_path / "ramp.txt", ideal_ramp_codes(), ramp_input, rows=200 * STEPS)
    status, _, error = figures(capsys, [str(path), "--period", "5e-9"])
    assert status != 0
    assert "256 needed" in error


def test_undefined_level(tmp_path, capsys):
    path = write_table(tmp_path / "ramp.txt", ideal_ramp_codes(), ramp_input)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(d3)")
    # Reads fall on rising clock edges, so row 1 + 100 periods is one
    row = 1 + 100 * STEPS
    for offset in (-1, 0, 1):
        words = lines[row + offset].split()
        words[column] = "9.00000000e-01"
        lines[row + offset] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    status, _, error = figures(capsys, [str(path), "--period", "5e-9"])
    assert status != 0
    assert "neither low nor high" in error


def test_wrong_period(tmp_path, capsys):
    path = write_table(tmp_path / "ramp.txt", ideal_ramp_codes(), ramp_input)
    status, _, error = figures(capsys, [str(path), "--period", "20e-9"])
    assert status != 0
    assert "clock period" in error


def test_no_clock(tmp_path, capsys):
    path = write_table(tmp_path / "ramp.txt", ideal_ramp_codes(), ramp_input)
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(clk)")
    for number in range(1, len(lines)):
        words = lines[number].split()
        words[column] = "0.00000000e+00"
        lines[number] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    status, _, error = figures(capsys, [str(path), "--period", "5e-9"])
    assert status != 0
    assert "no clock" in error
