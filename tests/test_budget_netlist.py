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
