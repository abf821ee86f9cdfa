"""The model store: arc-states by key, sensitivity and segment tables, and stores of older versions."""

import json

import numpy as np
import pytest

from hisens import model, parametric
from hisens.characterise import ElementTables, Table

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


# Sensitivity and segment tables

AXES = [np.array([-0.8, 0.3, 1.2, 2.6]), np.array([-0.8, 0.9, 2.6])]


def ramp_table(offset):
    return Table(AXES, offset + np.arange(12.0).reshape(4, 3) ** 1.3)


def with_sensitivities():
    """One pull-down element with its current and charge tables, their sensitivities and segments.

    Every table has droop segments too, and the current table a droop sensitivity at every current knot.
    """
    element = {"name": "dn0", "network": "dn", "axes": ["A", "Y"], "currents": ["Y"]}
    sensitivities = {(kind, net): {parameter: ramp_table(100 * k + 10 * m)
                                   for m, parameter in enumerate(parametric.PARAMETERS)}
                     for k, (kind, net) in enumerate([("I", "Y"), ("Q", "A"), ("Q", "Y")], start=1)}
    charges = {"A": ramp_table(1.5), "Y": ramp_table(2.5)}
    segments = {(kind, net): {shift: [ramp_table(1000 * k + 10 * m + index)
                                      for index in range(len(parametric.KNOTS[kind]) - 1)]
                              for m, shift in enumerate(parametric.SHIFTS)}
                for k, (kind, net) in enumerate([("I", "Y"), ("Q", "A"), ("Q", "Y")], start=1)}
    for k, key in enumerate(segments):
        segments[key]["droop"] = [ramp_table(700 + 10 * k + index) for index in range(3)]
    segments[("I", "Y")]["droop_at_shift"] = [ramp_table(500 + 3 * index)
                                              for index in range(len(parametric.KNOTS["I"]))]
    tables = ElementTables("dn0", "dn", ["A", "Y"], {"Y": ramp_table(0.5)}, charges, {"peak_a": 1e-3},
                           sensitivities, segments)
    states = {"rise": {"A": 0.0, "Y": 1.8}, "fall": {"A": 1.8, "Y": 0.0}}
    return model.ArcCsm("sky130_fd_sc_hd__inv_1", "hd", CORNER, "A", "Y", {}, "negative_unate", ["Y"],
                        [element], {"dn0": tables}, states)


def same_table(found, expected):
    return (all(np.array_equal(a, b) for a, b in zip(found.axes, expected.axes))
            and len(found.axes) == len(expected.axes) and np.array_equal(found.values, expected.values))


def test_sensitivity_tables_read_back(tmp_path):
    csm = with_sensitivities()
    path = model.model_path(tmp_path, "hd", "tt", "inv_1")
    model.save([csm], path, {"parameters": parametric.parameter_record()})
    [found] = model.load(path)

    stored, expected = found.tables["dn0"].sensitivities, csm.tables["dn0"].sensitivities
    assert set(stored) == {("I", "Y"), ("Q", "A"), ("Q", "Y")}
    for key, by_parameter in expected.items():
        assert set(stored[key]) == set(parametric.PARAMETERS)
        for parameter, table in by_parameter.items():
            assert same_table(stored[key][parameter], table), (key, parameter)
    assert same_table(found.tables["dn0"].currents["Y"], csm.tables["dn0"].currents["Y"])
    assert parametric.stored_ranges(found.meta) == parametric.RANGES


def test_store_without_sensitivity_tables_loads_without_them(tmp_path):
    csm = with_sensitivities()
    csm.tables["dn0"].sensitivities = {}
    csm.tables["dn0"].segments = {}
    path = model.model_path(tmp_path, "hd", "tt", "inv_1")
    model.save([csm], path, {})

    # a store from before the sensitivities names neither kind of table
    document = json.loads(path.with_suffix(".json").read_text())
    element = document["arcs"][0]["elements"][0]
    assert element.pop("sensitivity_tables") == [] and element.pop("segment_tables") == []
    path.with_suffix(".json").write_text(json.dumps(document))
    [found] = model.load(path)
    assert found.tables["dn0"].sensitivities == {} and found.tables["dn0"].segments == {}
    assert set(found.tables["dn0"].charges) == {"A", "Y"}


def test_segment_tables_read_back(tmp_path):
    csm = with_sensitivities()
    path = model.model_path(tmp_path, "hd", "tt", "inv_1")
    model.save([csm], path, {"parameters": parametric.parameter_record()})

    document = json.loads(path.with_suffix(".json").read_text())
    assert document["arcs"][0]["elements"][0]["segment_tables"] == [
        ["I", "Y", "n_shift", 10], ["I", "Y", "p_shift", 10], ["I", "Y", "droop", 3],
        ["I", "Y", "droop_at_shift", 11],
        ["Q", "A", "n_shift", 6], ["Q", "A", "p_shift", 6], ["Q", "A", "droop", 3],
        ["Q", "Y", "n_shift", 6], ["Q", "Y", "p_shift", 6], ["Q", "Y", "droop", 3]]
    arrays = np.load(path.with_suffix(".npz"))
    assert "A/dn0/sI/Y/p_shift/9/values" in arrays and "A/dn0/sI/Y/n_shift/0/axis1" in arrays
    assert "A/dn0/sQ/A/p_shift/5/values" in arrays and "A/dn0/sQ/A/p_shift/6/values" not in arrays
    assert "A/dn0/sI/Y/droop_at_shift/10/values" in arrays and "A/dn0/sI/Y/droop_at_shift/11/values" not in arrays
    assert "A/dn0/sQ/Y/droop/2/values" in arrays and "A/dn0/sQ/Y/droop/3/values" not in arrays

    [found] = model.load(path)
    stored, expected = found.tables["dn0"].segments, csm.tables["dn0"].segments
    assert set(stored) == {("I", "Y"), ("Q", "A"), ("Q", "Y")}
    assert set(stored[("I", "Y")]) == {"n_shift", "p_shift", "droop", "droop_at_shift"}
    for key, by_shift in expected.items():
        assert set(stored[key]) == set(by_shift)
        for shift, slopes in by_shift.items():
            assert len(stored[key][shift]) == len(slopes)
            for index, table in enumerate(slopes):
                assert same_table(stored[key][shift][index], table), (key, shift, index)
    assert parametric.stored_ranges(found.meta) == parametric.RANGES
    assert found.meta["parameters"]["n_shift"]["current_knots"] == list(parametric.KNOTS["I"])
    assert found.meta["parameters"]["p_shift"]["charge_knots"] == list(parametric.KNOTS["Q"])
    assert found.meta["parameters"]["droop"]["knots"] == list(parametric.DROOP_KNOTS)


def test_store_without_segment_tables_keeps_its_sensitivities(tmp_path):
    csm = with_sensitivities()
    path = model.model_path(tmp_path, "hd", "tt", "inv_1")
    model.save([csm], path, {"parameters": parametric.parameter_record()})

    # a store of the linear version names sensitivities but no segments, and holds none of their arrays
    document = json.loads(path.with_suffix(".json").read_text())
    document["arcs"][0]["elements"][0].pop("segment_tables")
    path.with_suffix(".json").write_text(json.dumps(document))
    arrays = {name: values for name, values in np.load(path.with_suffix(".npz")).items()
              if "/sI/" not in name and "/sQ/" not in name}
    np.savez_compressed(path.with_suffix(".npz"), **arrays)

    [found] = model.load(path)
    assert found.tables["dn0"].segments == {}
    assert set(found.tables["dn0"].sensitivities) == {("I", "Y"), ("Q", "A"), ("Q", "Y")}
    formed = parametric.at(found, parametric.Vector(n_shift=0.02))
    for kind, group in (("I", "currents"), ("Q", "charges")):
        for net, table in getattr(found.tables["dn0"], group).items():
            linear = found.tables["dn0"].sensitivities[(kind, net)]["n_shift"]
            assert np.allclose(getattr(formed.tables["dn0"], group)[net].values,
                               table.values + 0.02 * linear.values, rtol=0, atol=1e-12), (kind, net)


def test_loaded_droop_segments_form_the_tables_at_the_own_shift(tmp_path):
    path = model.model_path(tmp_path, "hd", "tt", "inv_1")
    model.save([with_sensitivities()], path, {"parameters": parametric.parameter_record()})
    [found] = model.load(path)
    tables = found.tables["dn0"]

    # 25 mV lies 10 mV in the segment above zero and 15 mV in the next, for currents and charges alike,
    # and a 7% droop lies 5% in the first droop segment and 2% in the second
    formed = parametric.at(found, parametric.Vector(n_shift=0.025, p_shift=-0.05, droop=0.07)).tables["dn0"]
    slopes = tables.segments[("I", "Y")]
    expected = (tables.currents["Y"].values + 0.01 * slopes["n_shift"][5].values
                + 0.015 * slopes["n_shift"][6].values - 0.01 * slopes["p_shift"][4].values
                - 0.015 * slopes["p_shift"][3].values - 0.025 * slopes["p_shift"][2].values
                + 0.05 * slopes["droop"][0].values + 0.02 * slopes["droop"][1].values
                + 0.07 * (slopes["droop_at_shift"][7].values - slopes["droop_at_shift"][5].values))
    assert np.allclose(formed.currents["Y"].values, expected, rtol=0, atol=1e-9)
    for net, table in tables.charges.items():
        slopes = tables.segments[("Q", net)]
        expected = (table.values + 0.01 * slopes["n_shift"][3].values + 0.015 * slopes["n_shift"][4].values
                    - 0.01 * slopes["p_shift"][2].values - 0.04 * slopes["p_shift"][1].values
                    + 0.05 * slopes["droop"][0].values + 0.02 * slopes["droop"][1].values)
        assert np.allclose(formed.charges[net].values, expected, rtol=0, atol=1e-9), net


def test_store_without_droop_segments_forms_its_droop_linearly(tmp_path):
    path = model.model_path(tmp_path, "hd", "tt", "inv_1")
    model.save([with_sensitivities()], path, {"parameters": parametric.parameter_record()})

    # a store of the version before the droop knots names its shift segments alone
    document = json.loads(path.with_suffix(".json").read_text())
    element = document["arcs"][0]["elements"][0]
    element["segment_tables"] = [entry for entry in element["segment_tables"] if entry[2] in parametric.SHIFTS]
    path.with_suffix(".json").write_text(json.dumps(document))
    [found] = model.load(path)
    tables = found.tables["dn0"]
    assert all(set(by_name) == set(parametric.SHIFTS) for by_name in tables.segments.values())

    formed = parametric.at(found, parametric.Vector(n_shift=0.05, droop=0.1)).tables["dn0"]
    slopes = tables.segments[("I", "Y")]["n_shift"]
    expected = (tables.currents["Y"].values + 0.01 * slopes[5].values + 0.015 * slopes[6].values
                + 0.025 * slopes[7].values + 0.1 * tables.sensitivities[("I", "Y")]["droop"].values)
    assert np.allclose(formed.currents["Y"].values, expected, rtol=0, atol=1e-9)
    for net, table in tables.charges.items():
        slopes = tables.segments[("Q", net)]["n_shift"]
        expected = (table.values + 0.01 * slopes[3].values + 0.04 * slopes[4].values
                    + 0.1 * tables.sensitivities[("Q", net)]["droop"].values)
        assert np.allclose(formed.charges[net].values, expected, rtol=0, atol=1e-9), net


def test_missing_sensitivity_array_is_a_model_error(tmp_path):
    path = model.model_path(tmp_path, "hd", "tt", "inv_1")
    model.save([with_sensitivities()], path, {})
    arrays = dict(np.load(path.with_suffix(".npz")))
    del arrays["A/dn0/dQ/Y/droop/values"]
    np.savez_compressed(path.with_suffix(".npz"), **arrays)
    with pytest.raises(model.ModelError, match="dQ/Y/droop"):
        model.load(path)


def test_missing_segment_array_is_a_model_error(tmp_path):
    path = model.model_path(tmp_path, "hd", "tt", "inv_1")
    model.save([with_sensitivities()], path, {})
    arrays = dict(np.load(path.with_suffix(".npz")))
    del arrays["A/dn0/sI/Y/p_shift/9/values"]
    np.savez_compressed(path.with_suffix(".npz"), **arrays)
    with pytest.raises(model.ModelError, match="sI/Y/p_shift/9"):
        model.load(path)


def test_missing_charge_segment_array_is_a_model_error(tmp_path):
    path = model.model_path(tmp_path, "hd", "tt", "inv_1")
    model.save([with_sensitivities()], path, {})
    arrays = dict(np.load(path.with_suffix(".npz")))
    del arrays["A/dn0/sQ/Y/n_shift/0/axis0"]
    np.savez_compressed(path.with_suffix(".npz"), **arrays)
    with pytest.raises(model.ModelError, match="sQ/Y/n_shift/0"):
        model.load(path)


def test_missing_droop_segment_array_is_a_model_error(tmp_path):
    path = model.model_path(tmp_path, "hd", "tt", "inv_1")
    model.save([with_sensitivities()], path, {})
    arrays = dict(np.load(path.with_suffix(".npz")))
    del arrays["A/dn0/sI/Y/droop_at_shift/10/values"]
    np.savez_compressed(path.with_suffix(".npz"), **arrays)
    with pytest.raises(model.ModelError, match="sI/Y/droop_at_shift/10"):
        model.load(path)


def test_missing_charge_droop_segment_array_is_a_model_error(tmp_path):
    path = model.model_path(tmp_path, "hd", "tt", "inv_1")
    model.save([with_sensitivities()], path, {})
    arrays = dict(np.load(path.with_suffix(".npz")))
    del arrays["A/dn0/sQ/A/droop/2/axis1"]
    np.savez_compressed(path.with_suffix(".npz"), **arrays)
    with pytest.raises(model.ModelError, match="sQ/A/droop/2"):
        model.load(path)
