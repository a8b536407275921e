import re

import pytest

from lodestep import spice
from lodestep.spice import SimulationError

NAMES = ["xbit.rf_bias", "supply_current"]
PRINTED = "xbit.rf_bias = 4.3e-01\nsupply_current = -4.6e-04\n"
DECK = """* figures of a run
r1 a 0 1k
.control
op
echo "a = 1.5"
echo "b = nan"
.endc
.end
"""


# FIGURES OF A LOG

def test_every_expected_figure_is_read():
    assert spice.figures(PRINTED, NAMES) == {"xbit.rf_bias": 0.43, "supply_current": -4.6e-4}
    assert spice.figures(PRINTED.upper(), NAMES) == {"xbit.rf_bias": 0.43, "supply_current": -4.6e-4}


def test_missing_figure_fails_with_its_name():
    with pytest.raises(SimulationError, match="no figure for supply_current"):
        spice.figures("xbit.rf_bias = 0.43\n", NAMES)
    with pytest.raises(SimulationError, match="op.out: no figure for xbit.rf_bias, supply_current$"):
        spice.figures("rf_bias = 0.43\n", NAMES, "op.out")


@pytest.mark.parametrize("line", ["xbit.rf_bias = 0.43.7", "xbit.rf_bias = nan", "xbit.rf_bias = ",
                                  "xbit.rf_bias = inf", "xbit.rf_bias = -inf", "xbit.rf_bias = 1e999",
                                  "xbit.rf_bias = 0.43 V", "XBIT.RF_BIAS = NaN"])
def test_unreadable_figure_fails_with_its_line(line):
    with pytest.raises(SimulationError, match=f"unparsed line '{re.escape(line.strip())}'"):
        spice.figures(f"{line}\nsupply_current = -4.6e-04\n", NAMES)


# FIGURES OF A RUN

def test_run_holds_its_expected_figures(tmp_path):
    assert spice.run(DECK, tmp_path, "present", expect=["a"])["a"] == 1.5
    with pytest.raises(SimulationError, match=r"garbled\.out: unparsed line 'b = nan'"):
        spice.run(DECK, tmp_path, "garbled", expect=["a", "b"])
    with pytest.raises(SimulationError, match=r"missing\.out: no figure for c$"):
        spice.run(DECK, tmp_path, "missing", expect=["c"])
