# ============================================================================
# ripple.py: crossing shift under a supply tone
# ============================================================================
"""Figures of the supply_ripple testbench, from the ramps it writes.

Each crossing is passed while the tone runs. Around it the phase is fitted
with a cubic in time plus the tone, whose amplitude may change linearly
across the window. The tone amplitude at the crossing over the slope is the
input-referred shift of that crossing.
"""

import sys
from pathlib import Path

import numpy as np

from tahfold.crossings import (MODES, PHASES, STEPS, TRANSITIONS, CrossingError, phase_of, run_post,
                               zero_crossings)
from tahfold.spiceout import read_wrdata

TONE_HZ     = 10e6
WINDOW_LSB  = 2.0
SEARCH_LSB  = 4.0
MIN_PERIODS = 1.5
MIN_POINTS  = 20


def tone_fit(time, diff, centre, half_window, frequency=TONE_HZ):
    """Slope (per second) and tone amplitude of diff at time centre."""
    # Time is scaled to the window. Unscaled, the square and cube columns
    # fell below the cut-off of lstsq, and the fit was a straight line.
    scaled = (time - centre) / half_window
    omega = 2 * np.pi * frequency
    sine = np.sin(omega * time)
    cosine = np.cos(omega * time)
    basis = np.column_stack([np.ones_like(scaled), scaled, scaled ** 2, scaled ** 3,
                             sine, cosine, scaled * sine, scaled * cosine])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, diff, rcond=None)
    if rank < basis.shape[1]:
        raise CrossingError(f"tone fit of rank {rank} around {centre:.4g} s")
    return coefficients[1] / half_window, float(np.hypot(coefficients[4], coefficients[5]))


def shifts(table, frequency=TONE_HZ):
    """Input-referred shift (LSB) of T1..T63 in one ramp."""
    time = table["scale"]
    vin = table["v(vin)"]
    rate = (vin[-1] - vin[0]) / (time[-1] - time[0])
    if not rate > 0:
        raise CrossingError("vin does not rise through the ramp")
    vrefl = float(np.mean(table["v(vrefl)"]))
    vrefh = float(np.mean(table["v(vrefh)"]))
    lsb = (vrefh - vrefl) / STEPS
    # The window is set in vin, because over a wider span the cubic no longer
    # follows the phase and part of its residue is read as tone
    half_window = WINDOW_LSB * lsb / rate
    if 2 * half_window * frequency < MIN_PERIODS:
        raise CrossingError(f"the fit window holds {2 * half_window * frequency:.2f} tone periods")

    result = []
    for transition in TRANSITIONS:
        diff = table[f"d{phase_of(transition)}"]
        ideal_time = time[0] + (vrefl + transition * lsb - vin[0]) / rate
        positions, _ = zero_crossings(time, diff)
        if len(positions) == 0:
            raise CrossingError(f"phase {phase_of(transition)} never crosses")
        nearest = positions[np.argmin(np.abs(positions - ideal_time))]
        if abs(nearest - ideal_time) * rate > SEARCH_LSB * lsb:
            raise CrossingError(f"T{transition}: no crossing within {SEARCH_LSB} LSB")
        inside = np.abs(time - nearest) <= half_window
        if np.count_nonzero(inside) < MIN_POINTS:
            raise CrossingError(f"T{transition}: {np.count_nonzero(inside)} points in the fit window")
        slope, amplitude = tone_fit(time[inside], diff[inside], nearest, half_window, frequency)
        if slope == 0:
            raise CrossingError(f"T{transition}: flat phase")
        result.append(amplitude / abs(slope / rate) / lsb)
    return np.array(result)


def evaluate(folder):
    folder = Path(folder)
    names = ["v(vin)", "v(vrefl)", "v(vrefh)"] + [f"d{phase}" for phase in range(PHASES)]
    figures = {}
    for mode in MODES:
        table = read_wrdata(folder / f"ripple_{mode}.txt", names, min_rows=200)
        values = shifts(table)
        worst = int(np.argmax(values))
        figures[f"zc_shift_{mode}_lsb"] = float(values[worst])
        figures[f"zc_shift_{mode}_worst_transition"] = float(TRANSITIONS[worst])
    figures["zc_shift_lsb"] = max(figures[f"zc_shift_{mode}_lsb"] for mode in MODES)
    return figures


# ----------------------------------------------------------------------------
# Small-signal check at one crossing
# ----------------------------------------------------------------------------
def evaluate_ac(folder):
    """Shift (LSB) of the phase that crosses at the .ac operating point.

    That phase is the one nearest its zero referred to vin. Its supply
    response over its input response is the input-referred tone.
    """
    folder = Path(folder)
    operating = read_wrdata(folder / "ripple_ac_op.txt", ["lsb"] + [f"dc{p}" for p in range(PHASES)], min_rows=1)
    supply = read_wrdata(folder / "ripple_ac_supply.txt", [f"hs{p}" for p in range(PHASES)], min_rows=1)
    inputs = read_wrdata(folder / "ripple_ac_input.txt", [f"hi{p}" for p in range(PHASES)], min_rows=1)
    lsb = float(operating["lsb"][0])
    if not lsb > 0:
        raise CrossingError(f"LSB of {lsb} V at the operating point")
    slopes = np.array([inputs[f"hi{p}"][0] for p in range(PHASES)])
    if np.any(slopes <= 0):
        raise CrossingError("a phase does not follow vin")
    distance = np.array([abs(operating[f"dc{p}"][0]) for p in range(PHASES)]) / slopes / lsb
    phase = int(np.argmin(distance))
    return {
        "ac_phase": float(phase),
        "ac_distance_lsb": float(distance[phase]),
        "ac_slope": float(slopes[phase]),
        "zc_shift_ac_lsb": float(supply[f"hs{phase}"][0] / slopes[phase] / lsb),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if "--ac" in argv:
        argv.remove("--ac")
        return run_post("ripple", evaluate_ac, argv)
    return run_post("ripple", evaluate, argv)


if __name__ == "__main__":
    sys.exit(main())
