# ============================================================================
# crossings.py: zero-crossing errors of the 16 phases
# ============================================================================
"""Figures of the crossings testbench, from the sweeps it writes.

Run from the project root; the sweeps are read from $SIGNOFF_DIR, or from
the folder given on the command line.
"""

import os
import sys
from pathlib import Path

import numpy as np

from tahfold.spiceout import SpiceOutputError, read_wrdata

# ----------------------------------------------------------------------------
# Crossing map
# ----------------------------------------------------------------------------
PHASES       = 16
STEPS        = 64
TRANSITIONS  = range(1, STEPS)
END_FOLDS    = [n for n in TRANSITIONS if n <= 12 or n >= 52]
SEARCH_LSB   = 4.0
MODES        = ("200", "50")


class CrossingError(RuntimeError):
    """A phase that does not cross where the map puts it."""


def phase_of(transition):
    return transition % PHASES


# ----------------------------------------------------------------------------
# One sweep
# ----------------------------------------------------------------------------
def zero_crossings(vin, diff):
    """Every sign change of diff against vin: positions and slopes.

    The position comes from a cubic through the four points around the
    change, so a coarse sweep step does not bias it.
    """
    positions, slopes = [], []
    sign = np.sign(diff)
    for index in np.nonzero(sign[:-1] * sign[1:] < 0)[0]:
        low = max(index - 1, 0)
        high = min(index + 3, len(vin))
        x = vin[low:high]
        y = diff[low:high]
        degree = min(3, len(x) - 1)
        centre = 0.5 * (vin[index] + vin[index + 1])
        polynomial = np.polynomial.Polynomial.fit(x - centre, y, degree)
        roots = [root.real for root in polynomial.roots()
                 if abs(root.imag) < 1e-12
                 and vin[index] - centre <= root.real <= vin[index + 1] - centre]
        if roots:
            root = roots[0]
        else:
            root = (vin[index] - centre) - diff[index] * (vin[index + 1] - vin[index]) \
                / (diff[index + 1] - diff[index])
        positions.append(centre + root)
        slopes.append(polynomial.deriv()(root))
    return np.array(positions), np.array(slopes)


def measure(table):
    """Errors (LSB) and slopes (V/V) of T1..T63 from one sweep."""
    vin = table["v(vin)"]
    if np.any(np.diff(vin) < 0):
        raise CrossingError("vin falls during the sweep")
    advancing = np.concatenate(([True], np.diff(vin) > 0))
    table = {name: column[advancing] for name, column in table.items()}
    vin = table["v(vin)"]
    vrefl = float(np.mean(table["v(vrefl)"]))
    vrefh = float(np.mean(table["v(vrefh)"]))
    if not vrefh > vrefl:
        raise CrossingError(f"vrefh {vrefh:.4f} V is not above vrefl {vrefl:.4f} V")
    lsb = (vrefh - vrefl) / STEPS

    found = {}
    for phase in range(PHASES):
        found[phase] = zero_crossings(vin, table[f"d{phase}"])

    errors, slopes = [], []
    for transition in TRANSITIONS:
        ideal = vrefl + transition * lsb
        positions, phase_slopes = found[phase_of(transition)]
        if len(positions) == 0:
            raise CrossingError(f"phase {phase_of(transition)} never crosses")
        nearest = int(np.argmin(np.abs(positions - ideal)))
        error = (positions[nearest] - ideal) / lsb
        if abs(error) > SEARCH_LSB:
            raise CrossingError(f"T{transition}: nearest crossing of phase "
                                f"{phase_of(transition)} is {error:+.2f} LSB away")
        rising = (transition // PHASES) % 2 == 0
        if (phase_slopes[nearest] > 0) != rising:
            raise CrossingError(f"T{transition}: phase {phase_of(transition)} crosses "
                                f"with the wrong sign")
        errors.append(error)
        slopes.append(abs(phase_slopes[nearest]))
    return np.array(errors), np.array(slopes)


def figures_of(errors, slopes):
    end_fold = [errors[n - 1] for n in END_FOLDS]
    return {
        "sigma": float(np.std(errors, ddof=1)),
        "systematic": float(np.max(np.abs(errors))),
        "end_fold": float(np.max(np.abs(end_fold))),
        "slope_min": float(np.min(slopes)),
    }


# ----------------------------------------------------------------------------
# Both modes
# ----------------------------------------------------------------------------
def evaluate(folder):
    folder = Path(folder)
    names = ["v(vin)", "v(vrefl)", "v(vrefh)"] + [f"d{phase}" for phase in range(PHASES)]
    per_mode = {}
    for mode in MODES:
        table = read_wrdata(folder / f"crossings_{mode}.txt", names, min_rows=100)
        per_mode[mode] = figures_of(*measure(table))

    figures = {}
    for mode in MODES:
        values = per_mode[mode]
        figures[f"zc_sigma_{mode}_lsb"] = values["sigma"]
        figures[f"zc_systematic_{mode}_max_lsb"] = values["systematic"]
        figures[f"end_fold_{mode}_max_lsb"] = values["end_fold"]
        figures[f"phase_slope_{mode}_min"] = values["slope_min"]
    figures["zc_sigma_lsb"] = max(per_mode[mode]["sigma"] for mode in MODES)
    figures["zc_systematic_max_lsb"] = max(per_mode[mode]["systematic"] for mode in MODES)
    figures["end_fold_max_lsb"] = max(per_mode[mode]["end_fold"] for mode in MODES)
    return figures


def run_post(program, evaluate, argv=None):
    """Print a post script's figures for the run folder in argv or SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = evaluate(folder)
    except (SpiceOutputError, CrossingError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def main(argv=None):
    return run_post("crossings", evaluate, argv)


if __name__ == "__main__":
    sys.exit(main())
