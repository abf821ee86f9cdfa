from pathlib import Path

import numpy as np
import pytest

from hisens import kit, kitlib

CASE = Path(__file__).parent / "cases" / "liberty_kit_like.lib"


def tt(lib):
    return kit.corner(lib, "tt")


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return str(path)


# kit header

def test_hd_header():
    header = kitlib.header("hd", tt("hd"))
    assert header.kit_library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.units["time_unit"] == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.slew_derate == 1.0
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 80.0
    assert header.nom_voltage == 1.8 and header.nom_temperature == 25.0
    assert header.operating_conditions["voltage"] == 1.8
    assert header.voltage_map["VPWR"] == 1.8 and header.voltage_map["VGND"] == 0.0
    assert header.defaults["default_max_transition"] == 1.5
    waveform = header.driver_waveform
    assert waveform.name == "ramp"
    assert waveform.values.shape == (waveform.index_1.size, waveform.index_2.size)


def test_hdll_header_has_derate_and_no_driver_waveform():
    header = kitlib.header("hdll", tt("hdll"))
    assert header.kit_library == "sky130_fd_sc_hdll__tt_025C_1v80"
    assert header.slew_derate == 0.75
    assert header.driver_waveform is None


def test_header_copies_are_independent():
    first = kitlib.header("hd", tt("hd"))
    first.voltage_map["VPWR"] = 0.0
    assert kitlib.header("hd", tt("hd")).voltage_map["VPWR"] == 1.8


def test_with_supply_moves_supplies_and_keeps_grounds():
    header = kitlib.header("hd", tt("hd"))
    droop = header.with_supply(1.53, "tt_025C_1v53")
    assert droop.nom_voltage == 1.53 and droop.operating_conditions["voltage"] == 1.53
    assert droop.voltage_map["VPWR"] == droop.voltage_map["VPB"] == 1.53
    assert droop.voltage_map["VGND"] == droop.voltage_map["VNB"] == 0.0
    assert droop.operating_conditions_name == "tt_025C_1v53"
    assert droop.defaults["default_operating_conditions"] == "tt_025C_1v53"
    assert header.nom_voltage == 1.8
    with pytest.raises(kitlib.KitLibError):
        header.with_supply(float("nan"))


def test_case_header_reads_every_value():
    header = kitlib.read_header(str(CASE))
    assert header.thresholds["input_threshold_pct_fall"] == 40.0
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 90.0
    assert header.slew_derate == 0.5
    assert header.operating_conditions_name == "fake_cond"
    assert header.defaults["default_wire_load"] == "Small"


@pytest.mark.parametrize("old, new", [
    ("slew_derate_from_library : 0.5;", ""),
    ("slew_derate_from_library : 0.5;", 'slew_derate_from_library : "half";'),
    ('time_unit : "1ns";', "time_unit : 1;"),
    ("input_threshold_pct_rise : 45.0;", "input_threshold_pct_rise : 100.5;"),
    ("nom_voltage : 1.1;", "nom_voltage 1.1;"),
    ("voltage_map (", "other_map ("),
    ("default_max_transition : 2.5;", ""),
])
def test_garbled_header_raises(tmp_path, old, new):
    path = variant(tmp_path, old, new)
    with pytest.raises(kitlib.KitLibError):
        kitlib.read_header(path)


def test_missing_file_and_missing_cell_raise(tmp_path):
    with pytest.raises(kitlib.KitLibError):
        kitlib.read_header(str(tmp_path / "absent.lib"))
    with pytest.raises(kitlib.KitLibError):
        kitlib.read_cell(str(CASE), "fake_absent")


# cells

def test_nand3_indices_and_pins():
    found = kitlib.cell_indices("hd", tt("hd"), "nand3_1")
    assert found.index_1.size == found.index_2.size == 7
    assert np.all(np.diff(found.index_1) > 0) and np.all(np.diff(found.index_2) > 0)
    assert found.pins == {"A": "input", "B": "input", "C": "input", "Y": "output"}


def test_hdll_indices_use_hdll_names():
    found = kitlib.cell_indices("hdll", tt("hdll"), "sky130_fd_sc_hdll__inv_8")
    assert found.pins == {"A": "input", "Y": "output"}
    assert found.index_1.size == 7


def test_split_grids_raise():
    name = "fake_split"
    with pytest.raises(kitlib.KitLibError):
        kitlib.indices_of(name, kitlib.read_cell(str(CASE), name))
    found = kitlib.indices_of("fake_one", kitlib.read_cell(str(CASE), "fake_one"))
    assert list(found.index_2) == [0.01, 0.02, 0.04]


def test_wrong_kit_and_unshipped_corner_raise():
    with pytest.raises(kit.KitError):
        kitlib.cell_indices("nokit", tt("hd"), "inv_8")
    droop = kit.Corner("droop", "tt", 1.53, 25.0)
    with pytest.raises(kit.KitError):
        kitlib.header("hd", droop)


def test_kit_table_picks_one_group():
    index_1, index_2, values = kitlib.kit_table("hd", tt("hd"), "xor2_1", "A", "cell_rise",
                                                sense="negative_unate")
    assert values.shape == (index_1.size, index_2.size) == (7, 7)
    with pytest.raises(kitlib.KitLibError):
        kitlib.kit_table("hd", tt("hd"), "xor2_1", "A", "cell_rise")
    with pytest.raises(kitlib.KitLibError):
        kitlib.kit_table("hd", tt("hd"), "inv_8", "A", "rise_power")
    with pytest.raises(kitlib.KitLibError):
        kitlib.kit_table("hd", tt("hd"), "inv_8", "B", "cell_rise")


# LEF

def test_area_from_lef_size():
    assert kitlib.area("hd", "inv_8") == pytest.approx(4.14 * 2.72)
    assert kitlib.area("hdll", "inv_8") == pytest.approx(4.60 * 2.72)


def test_area_of_unknown_cell_or_missing_lef_raises(monkeypatch, tmp_path):
    with pytest.raises(kit.KitError):
        kitlib.area("hd", "inv_99")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitlib.KitLibError):
        kitlib.area("hd", "inv_8")
