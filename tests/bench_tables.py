# ============================================================================
# bench_tables.py: synthetic wrdata tables of the converter testbenches
# ============================================================================
import numpy as np

from tahfold import measure

STEPS = 40
EDGE  = 100e-12
DELAY = 200e-12


def clock_and_codes(codes, period, vdd, latency=2, extra_edges=0):
    """Time, clock and output code of a converter run.

    The clock rises at k period and falls at (k + 1/2) period. codes[n]
    reaches the outputs DELAY after falling edge n + WARMUP + latency.
    """
    codes = np.asarray(codes, dtype=int)
    edges = measure.WARMUP + codes.size + latency + extra_edges
    time = np.arange(edges * STEPS + 1) * (period / STEPS)
    phase = (time / period) % 1.0
    clk = np.interp(phase, [0, 0.5 - EDGE / period / 2, 0.5 + EDGE / period / 2, 1 - EDGE / period, 1],
                    [vdd, vdd, 0, 0, vdd])
    clk[0] = 0.0

    falls = (np.arange(edges) + 0.5) * period
    passed = np.searchsorted(falls + DELAY, time, side="right")
    index = passed - 1 - latency - measure.WARMUP
    shown = np.where((index >= 0) & (index < codes.size), codes[np.clip(index, 0, codes.size - 1)], 0)
    return time, clk, shown


def table_lines(columns, rows=None):
    """Header and rows of a wrdata table, cut to rows when given."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    if rows is not None:
        table = table[:rows]
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in table]
    return lines


def run_main(main, argv, capsys, kind=float):
    """Exit status, printed figures and error text of a post script's main."""
    status = main(argv)
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = kind(value)
    return status, figures, output.err
