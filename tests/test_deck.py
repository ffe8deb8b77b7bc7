# ============================================================================
# test_deck.py: ngspice failures that void a hand-run deck
# ============================================================================
import pytest

from tahfold import deck


@pytest.mark.parametrize("line", [
    "TRAN:  Timestep too small; time = 1.234e-08, timestep = 1.25e-22: trouble with node \"xadc.vhold\"",
    "Error: no such vector v(xadc.vhold)",
    "run simulation(s) aborted",
])
def test_failure_lines_are_seen(line):
    assert deck.NGSPICE_ERROR.search(line)


@pytest.mark.parametrize("line", ["vdda_power_mw = 13.7", "Note: Starting dynamic gmin stepping",
                                  "Reference value :  1.00000e-08"])
def test_ordinary_lines_pass(line):
    assert not deck.NGSPICE_ERROR.search(line)
