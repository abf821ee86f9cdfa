"""The least charge-table slope that the model-forms report prints, by hand."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from hisens.characterise import Table

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "model_forms.py"
spec = importlib.util.spec_from_file_location("model_forms", SCRIPT)
model_forms = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_forms)

# a non-uniform output axis and a pin axis, so a slope is taken over each interval
OUTPUT = np.array([-0.6, 0.0, 0.5, 1.8, 2.4])
PIN = np.array([0.0, 0.9, 1.8])


def csm(output_slope, pin_slope):
    """One element on (A, Y): Q_Y = output_slope * Y + pin_slope * A, and Q_A steeper along A."""
    values = output_slope * OUTPUT[None, :] + pin_slope * PIN[:, None]
    pin_values = -100.0 * PIN[:, None] + 0.0 * OUTPUT[None, :]
    charges = {"Y": Table([PIN, OUTPUT], values), "A": Table([PIN, OUTPUT], pin_values)}
    element = {"name": "dn0", "axes": ["A", "Y"], "currents": ["Y"]}
    return SimpleNamespace(elements=[element], tables={"dn0": SimpleNamespace(charges=charges)})


@pytest.mark.parametrize("order", [1, -1])
def test_least_capacitance_takes_the_least_slope_along_a_channel_node(order):
    # Y falls by 2 fF/V in one cell and rises by 3 fF/V in the other; the steeper
    # fall of A's own table is on no channel node and stays out
    found = model_forms.least_capacitance([csm(3.0, 5.0), csm(-2.0, 5.0)][::order])
    assert found == pytest.approx(-2.0)


def test_least_capacitance_without_the_charge_table_fails():
    broken = csm(3.0, 0.0)
    del broken.tables["dn0"].charges["Y"]
    with pytest.raises(KeyError):
        model_forms.least_capacitance([broken])
