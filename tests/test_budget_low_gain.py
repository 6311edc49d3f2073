import csv
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

BUDGET = Path(__file__).resolve().parents[1] / "budget"
sys.path.insert(0, str(BUDGET))


def load(name):
    # scripts/ holds a sweep.py of its own, so the budget's modules get names of their own.
    spec = importlib.util.spec_from_file_location(f"budget_{name}", BUDGET / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cascade = load("cascade")
sweep = load("sweep")

OMEGA = 2 * math.pi * 4e9
OPEN = 1e18


def elements(resistor=55.0, switch=1 / 30.0, cap=3e-12):
    return dict(cap=1 / (1j * OMEGA * cap), resistor=resistor, end=OPEN, switch=dict(y=switch))


# SHUNT
def test_shunt_impedance_is_the_series_chain():
    expected = 85.0 - 1j / (OMEGA * 3e-12)
    assert cascade.shunt_impedance(elements()) == pytest.approx(expected, rel=1e-9)


def test_shunt_in_the_network_matches_its_impedance():
    network = cascade.Network("out", "lo", "sw")
    cascade.add_shunt(network, "out", elements())
    assert network.solve({"out": 1.0})["out"] == pytest.approx(cascade.shunt_impedance(elements()), rel=1e-9)


def test_off_shunt_is_the_series_capacitance():
    state = cascade.shunt_state(elements(switch=1j * OMEGA * 15e-15))
    assert state["farad"] == pytest.approx(3e-12 * 15e-15 / (3e-12 + 15e-15), rel=1e-6)
    assert state["ohm"] == pytest.approx(55.0, rel=1e-6)


def test_shunt_noise_goes_to_its_own_nodes():
    injected = []
    noise = cascade.shunt_noise(300.0, dict(elements(), switch=dict(y=1 / 30.0, noise=2e-23)),
                                lambda injections: injected.append(injections) or 1.0, "lo1")
    assert noise["Rlo1"] == pytest.approx(4 * cascade.BOLTZMANN * 300.0 / 55.0)
    assert noise["Mlo1"] == 2e-23
    assert injected == [{"lo": 1, "sw": -1}, {"sw": 1}]


# SWITCH TABLE
@pytest.fixture
def table(monkeypatch, tmp_path):
    monkeypatch.setattr(cascade, "TABLES", tmp_path)
    monkeypatch.setattr(cascade, "TABLE_CACHE", {})
    rows = [dict(vgs_v=0.0, ydd_re_per_um_s=0.0, ydd_im_per_um_s=1e-6, cdd_per_um_f=1e-15,
                 noise_per_um_a2_per_hz=0.0, noise_vs_thermal=1.0),
            dict(vgs_v=1.2, ydd_re_per_um_s=2e-3, ydd_im_per_um_s=3e-6, cdd_per_um_f=1e-15,
                 noise_per_um_a2_per_hz=4e-23, noise_vs_thermal=1.1)]
    with open(tmp_path / "mlo_tt.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return tmp_path


def test_switch_point_scales_with_width(table):
    point = cascade.switch_point(("mlo", 20.0), "tt", 0.9)
    assert point["y"] == pytest.approx(20.0 * (1.5e-3 + 2.5e-6j))
    assert point["noise"] == pytest.approx(20.0 * 3e-23)


def test_switch_gate_outside_the_table_fails(table):
    with pytest.raises(SystemExit, match="outside mlo_tt"):
        cascade.switch_point(("mlo", 20.0), "tt", 1.32)


def test_missing_switch_table_fails(table):
    with pytest.raises(SystemExit, match="missing"):
        cascade.switch_point(("mlo", 20.0), "ss_hot", 1.08)


# GAIN STEP AND NOISE
def test_step_is_high_less_low():
    high = dict(s21_db=16.0, nf_db=3.8, iip3_dbm=-4.0)
    low = dict(s21_db=3.5, nf_db=7.8, iip3_dbm=4.4)
    assert cascade.low_gain_figures(high, low) == dict(s21_db=3.5, step_db=12.5, nf_db=7.8, iip3_dbm=4.4)


def test_noise_growth_in_db():
    growth = cascade.noise_growth({"M2": 0.1, "Lh": 0.2}, {"M2": 0.8, "Lh": 0.1})
    assert growth["M2"]["growth_db"] == pytest.approx(9.031, abs=1e-3)
    assert growth["Lh"]["growth_db"] == pytest.approx(-3.010, abs=1e-3)


def test_noise_sources_must_match():
    with pytest.raises(SystemExit, match="Rlo1"):
        cascade.noise_growth({"M2": 0.1}, {"M2": 0.8, "Rlo1": 0.5})


def test_silent_noise_source_fails():
    with pytest.raises(SystemExit, match="no noise"):
        cascade.noise_growth({"M2": 0.0}, {"M2": 0.8})


# MISSES
def figures(s21=3.5, step=12.5, nf=7.8, iip3=5.0):
    return dict(s21_db=s21, step_db=step, nf_db=nf, iip3_dbm=iip3)


def test_misses_largest_first_in_either_order():
    simulated = {"schematic": {"tt": figures(), "ss_hot": figures()}}
    budget = {"tt": figures(s21=5.0), "ss_hot": figures(iip3=2.5, nf=8.7)}
    expected = [("ss_hot", "schematic", "iip3_dbm", -2.5), ("tt", "schematic", "s21_db", 1.5)]
    assert cascade.low_gain_misses(budget, simulated) == expected
    reversed_budget = dict(reversed(list(budget.items())))
    assert cascade.low_gain_misses(reversed_budget, simulated) == expected


def test_missing_or_garbled_simulation_fails():
    budget = {"tt": figures()}
    with pytest.raises(SystemExit, match="no simulated s21_db at tt"):
        cascade.low_gain_misses(budget, {"schematic": {}})
    for bad in (None, math.nan, "7.8"):
        with pytest.raises(SystemExit, match="no simulated nf_db"):
            cascade.low_gain_misses(budget, {"schematic": {"tt": dict(figures(), nf_db=bad)}})


def test_committed_simulation_covers_the_low_gain_corners():
    for corners in cascade.LOW_GAIN_SIMULATED.values():
        assert set(corners) == set(cascade.LOW_GAIN_CORNERS)


# SWITCH TABLE FROM THE SWEEP
def write_runs(folder, conductance, susceptance, noise_scale=1.0, kelvin=300.15):
    points = sweep.TABLE_POINTS
    for driven in sweep.TERMINALS:
        rows = []
        for _ in range(points):
            for frequency in (sweep.CAP_FREQ, sweep.RF_FREQ):
                values = [0.0] * 6
                if driven == "d":
                    values[2], values[3] = conductance, susceptance * frequency / sweep.RF_FREQ
                rows.append(" ".join(f"{value:.9e}" for value in [frequency] + values))
        (folder / f"y{driven}.txt").write_text("\n".join(rows) + "\n")
    density = math.sqrt(noise_scale * 4 * sweep.BOLTZMANN * kelvin * conductance)
    (folder / "noise.txt").write_text("".join(f"{sweep.NOISE_FREQ:.9e} {density:.9e}\n" for _ in range(points)))


def test_switch_table_known_answer(tmp_path, monkeypatch):
    monkeypatch.setitem(sweep.DEVICES, "mlo", dict(sweep.DEVICES["mlo"], width=20.0))
    monkeypatch.setitem(sweep.CORNERS, "test", dict(sweep.CORNERS["tt"], temp=27.0))
    write_runs(tmp_path, conductance=0.032, susceptance=4.8e-4, noise_scale=2.0)
    rows = sweep.build_switch_table("mlo", "test", tmp_path)
    assert rows[-1]["ydd_re_per_um_s"] == pytest.approx(1.6e-3, rel=1e-6)
    assert rows[-1]["cdd_per_um_f"] == pytest.approx(4.8e-4 / (2 * math.pi * 4e9) / 20.0, rel=1e-6)
    assert rows[-1]["noise_vs_thermal"] == pytest.approx(2.0, rel=1e-6)
    assert np.allclose([row["vgs_v"] for row in rows], sweep.table_voltages())


def test_switch_table_with_short_noise_file_fails(tmp_path):
    write_runs(tmp_path, conductance=0.032, susceptance=4.8e-4)
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    (tmp_path / "noise.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(RuntimeError, match="rows, expected"):
        sweep.build_switch_table("mlo", "tt", tmp_path)


def test_switch_table_with_garbled_admittance_fails(tmp_path):
    write_runs(tmp_path, conductance=0.032, susceptance=4.8e-4)
    text = (tmp_path / "yd.txt").read_text()
    (tmp_path / "yd.txt").write_text(text.replace("4.000000000e+09", "4.0e+09 nan", 1))
    with pytest.raises(RuntimeError, match="8 fields, expected 7"):
        sweep.build_switch_table("mlo", "tt", tmp_path)
