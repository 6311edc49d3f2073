import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "budget"))
import netlist  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases(monkeypatch):
    monkeypatch.setattr(netlist, "CIRCUITS", CASES)


@pytest.fixture
def garbled(monkeypatch, tmp_path):
    def write(old, new):
        text = (CASES / "budget_cell.spice").read_text()
        assert old in text
        (tmp_path / "budget_cell.spice").write_text(text.replace(old, new))
        monkeypatch.setattr(netlist, "CIRCUITS", tmp_path)
    return write


# KNOWN VALUES
def test_sizes_in_budget_units(cases):
    assert netlist.sides("budget_cell", "XC1") == (45.0, 30.0)
    assert netlist.inductance("budget_cell", "XL1") == 3e-9
    assert netlist.capacitance("budget_cell", "XCw") == 60e-15


def test_width_takes_the_multiplier_and_continuation(cases):
    assert netlist.width("budget_cell", "XM1") == 720.0
    assert netlist.width("budget_cell", "XM2") == 1120.0
    assert netlist.element("budget_cell", "XM2", "ng")["ng"] == 280


def test_unit_group(cases):
    assert netlist.group("budget_cell", "XU") == ["XU1", "XU2", "XU3"]
    assert netlist.group_width("budget_cell", "XU") == 120.0


def test_narrow_rsil_only(cases):
    assert netlist.narrow_length("budget_cell", "XR1") == 1400.0
    with pytest.raises(SystemExit, match="2.0 um wide"):
        netlist.narrow_length("budget_cell", "XR2")


def test_resistor_column_follows_geometry():
    assert netlist.resistor_column("r2", dict(width=2.0, length=80.0)) == "r2_w2_l80_ohm"


# MISSING OR GARBLED
def test_missing_file_fails(cases):
    with pytest.raises(SystemExit, match="missing"):
        netlist.sides("no_cell", "XC1")


def test_missing_instance_fails(cases):
    with pytest.raises(SystemExit, match="0 instances named XC9"):
        netlist.sides("budget_cell", "XC9")
    with pytest.raises(SystemExit, match="no instance named XQ"):
        netlist.group("budget_cell", "XQ")


def test_missing_key_fails(cases):
    with pytest.raises(SystemExit, match="has no c"):
        netlist.capacitance("budget_cell", "XL1")


def test_duplicate_instance_fails(garbled):
    garbled("XL1 mid vss lumped_inductor l=3n", "XL1 mid vss lumped_inductor l=3n\nXL1 in vss lumped_inductor l=4n")
    with pytest.raises(SystemExit, match="2 instances named XL1"):
        netlist.inductance("budget_cell", "XL1")


def test_garbled_value_fails(garbled):
    garbled("l=3n", "l={choke}")
    with pytest.raises(SystemExit, match="unreadable value l={choke}"):
        netlist.inductance("budget_cell", "XL1")


# LOW-GAIN SHUNT
def test_device_is_the_last_field_before_the_parameters(cases):
    assert netlist.model("budget_shunt", "XRLO") == "rppd"
    assert netlist.model("budget_shunt", "XMLO") == "sg13_lv_nmos"


def test_resistors_carry_their_kit_device(cases):
    places = {"tank": ("budget_shunt", "XR1"), "shunt": ("budget_shunt", "XRLO")}
    assert netlist.resistors(places) == {"tank": dict(device="rsil", width=2.0, length=300.0),
                                         "shunt": dict(device="rppd", width=10.0, length=1.9)}


def test_untabled_resistor_fails(cases):
    with pytest.raises(SystemExit, match="XRHI is a rhigh"):
        netlist.resistors({"shunt": ("budget_shunt", "XRHI")})


def test_switch_size(cases):
    places = (("budget_shunt", "XMLO"), ("budget_shunt", "XMLP"))
    assert netlist.switch(places) == dict(model="sg13_lv_nmos", width=20.0, length=0.13, fingers=4, rfmode=0)


@pytest.mark.parametrize("other", ["XMLQ", "XMLR"])
def test_unequal_switches_fail_in_either_order(cases, other):
    for places in ((("budget_shunt", "XMLO"), ("budget_shunt", other)),
                   (("budget_shunt", other), ("budget_shunt", "XMLO"))):
        with pytest.raises(SystemExit, match="differ"):
            netlist.switch(places)


def test_instance_without_device_fails(garbled):
    garbled("XL1 mid vss lumped_inductor l=3n", "XL1 l=3n")
    with pytest.raises(SystemExit, match="names no device"):
        netlist.model("budget_cell", "XL1")


def test_group_holds_units_only(cases):
    assert netlist.group("budget_shunt", "XP") == ["XP1", "XP2", "XPa"]
