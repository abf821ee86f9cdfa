"""Arc-states looked up by key in a stored model."""

import pytest

from hisens import model

CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0}


def stored(root, arcs):
    csms = [model.ArcCsm("sky130_fd_sc_hd__nand2_1", "hd", CORNER, pin, "Y", side, "negative_unate",
                         [], [], {}, {}) for pin, side in arcs]
    model.save(csms, model.model_path(root, "hd", "tt", "nand2_1"), {"inputs": ["A", "B"]})


def test_arc_state_by_key(tmp_path):
    stored(tmp_path, [("A", {"B": 1}), ("B", {"A": 1})])
    found = model.arc_state(tmp_path, "hd", "tt", "nand2_1", "B_A1")
    assert (found.pin, found.side) == ("B", {"A": 1})


def test_arc_state_that_is_not_stored(tmp_path):
    stored(tmp_path, [("A", {"B": 1})])
    with pytest.raises(model.ModelError, match="0 arc-states B_A1"):
        model.arc_state(tmp_path, "hd", "tt", "nand2_1", "B_A1")


def test_arc_state_of_a_cell_that_is_not_built(tmp_path):
    with pytest.raises(model.ModelError, match="no model"):
        model.arc_state(tmp_path, "hd", "tt", "nand2_1", "A_B1")
