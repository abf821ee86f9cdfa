"""ngspice runs that must fail, and the analysis temperature of a run."""

import numpy as np
import pytest

from hisens import kit, spice

RUNS = kit.ROOT / "build" / "run" / "test_spice"
TT = kit.Corner("tt", "tt", 1.8, 25.0)

BROKEN = {
    "dot_command": "v1 a 0 1\nr1 a 0 1k\n.bogus 1 2\n.op\n",
    "expression": "v1 a 0 1\nr1 a 0 {1k*(2}\n.op\n",
    "instance_line": "v1 a 0 1\nr1 a\nr2 a 0 1k\n.op\n",
    "unknown_model": "v1 a 0 1\nm1 a a 0 0 nosuchmodel w=1u l=1u\n.op\n",
    "unknown_subckt": "v1 a 0 1\nx1 a 0 nosuchcell\n.op\n",
    "control_expression": "v1 a 0 1\nr1 a 0 1k\n.control\nop\nlet q = (1 +\n.endc\n",
    "missing_vector": "v1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(zz)\n.endc\n",
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_deck_raises(name):
    deck = f"broken deck {name}\n{BROKEN[name]}.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, RUNS / name, name)


def test_good_deck_runs():
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nwrdata divider.dat v(b)\n.endc\n.end\n"
    spice.run(deck, RUNS / "divider", "divider")
    _, columns = spice.read_wrdata(RUNS / "divider" / "divider.dat", 1)
    assert columns[0, 0] == pytest.approx(0.75)


def test_missing_ngspice_raises(monkeypatch):
    monkeypatch.setenv("PATH", str(RUNS / "empty"))
    with pytest.raises(spice.SpiceError):
        spice.run("no simulator\nr1 a 0 1\n.op\n.end\n", RUNS / "no_ngspice", "deck")


# analysis temperature

def run_at(temp, name):
    deck = f"temperature\n.temp {temp:g}\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
    return spice.run(deck, RUNS / name, name)


def test_run_reports_corner_temperature():
    log = run_at(TT.temp, "temp_tt")
    assert spice.temperatures(log) == [25.0]
    assert spice.check_temperature(log, TT) == [25.0]


def test_run_at_other_temperature_fails_check():
    log = run_at(-40.0, "temp_ss")
    assert spice.temperatures(log) == [-40.0]
    with pytest.raises(spice.SpiceError):
        spice.check_temperature(log, TT)


def test_default_temperature_fails_check():
    log = spice.run("no temperature\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", RUNS / "temp_none", "temp_none")
    with pytest.raises(spice.SpiceError):
        spice.check_temperature(log, TT)


def test_temperature_just_off_corner_fails_check():
    log = "Doing analysis at TEMP = 25.000010 and TNOM = 27.000000\n"
    with pytest.raises(spice.SpiceError):
        spice.check_temperature(log, TT)


@pytest.mark.parametrize("temps", [(25.0, -40.0), (-40.0, 25.0)])
def test_one_wrong_analysis_among_two_fails_check(temps):
    log = "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" for temp in temps)
    with pytest.raises(spice.SpiceError):
        spice.check_temperature(log, TT)


def test_log_without_temperature_fails_check():
    with pytest.raises(spice.SpiceError):
        spice.check_temperature("No. of Data Rows : 1\n", TT)


# wrdata files

def test_wrdata_missing_or_short_raises():
    folder = RUNS / "wrdata"
    folder.mkdir(parents=True, exist_ok=True)
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(folder / "none.dat", 1)
    np.savetxt(folder / "three.dat", np.ones((2, 3)))
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(folder / "three.dat", 2)


def test_wrdata_of_complex_vectors():
    deck = ("rc\nv1 a 0 dc 0 ac 1\nr1 a b 1k\nc1 b 0 1n\n.control\nac lin 3 1e5 3e5\n"
            "wrdata rc.dat v(b) i(v1)\n.endc\n.end\n")
    folder = RUNS / "wrdata_complex"
    (folder / "rc.dat").unlink(missing_ok=True)
    spice.run(deck, folder, "rc")
    frequencies, values = spice.read_wrdata(folder / "rc.dat", 2, complex_values=True)
    assert np.allclose(frequencies, [1e5, 2e5, 3e5])
    expected = 1 / (1 + 2j * np.pi * frequencies * 1e-6)
    assert np.allclose(values[:, 0], expected, rtol=1e-8)
    assert np.allclose(values[:, 1], -(1 - expected) / 1e3, rtol=1e-8)
    with pytest.raises(spice.SpiceError, match="expected 9 columns"):
        spice.read_wrdata(folder / "rc.dat", 3, complex_values=True)
