import numpy as np
import pytest

from measure import power
from test_measure import failure, figures, folder, write_table  # noqa: F401

T_OFF, T_ON = 20e-9, 2.02e-6
STEPS = f"t_off {T_OFF}\nt_on {T_ON}\n"
ON_CURRENT = -22e-3


def record(folder, off_current=1e-6, line_tau=50e-9, supply_tau=30e-9, stop=3.52e-6, step=2e-9):
    time = np.arange(round(stop / step) + 1) * step
    off = (time > T_OFF) & (time < T_ON)
    woken = np.clip(time - T_ON, 0, None)
    supply = np.where(time < T_ON, ON_CURRENT, ON_CURRENT * (1 - np.exp(-woken / supply_tau)))
    supply = np.where(off, -off_current, supply)
    line = np.where(time < T_ON, 0.65, 0.65 * (1 - np.exp(-woken / line_tau)))
    line = np.where(off, 0.0, line)
    held = np.full_like(time, 1.1)
    (folder / "steps.txt").write_text(STEPS)
    write_table(folder / "power.dat", [("time", time), ("i(vsupply)", supply), ("v(vdd)", np.full_like(time, 1.2)),
                                       ("v(xdut.vb_cg)", line), ("v(xdut.vb_cas)", held)])


def test_off_current_and_wake(folder):
    record(folder, off_current=3e-6, line_tau=80e-9, supply_tau=30e-9)
    result = figures(power, folder)
    assert result["off_current_ua"] == pytest.approx(3.0, rel=1e-6)
    assert result["on_current_ma"] == pytest.approx(22.0, rel=1e-6)
    # 1 % of a first-order rise is reached after ln(100) time constants, within one 2 ns step
    assert result["wake_ns"] == pytest.approx(80 * np.log(100), abs=2.1)


@pytest.mark.parametrize("line_tau, supply_tau, slowest", [(80e-9, 30e-9, 80e-9), (30e-9, 80e-9, 80e-9)])
def test_slowest_signal_either_order(folder, line_tau, supply_tau, slowest):
    record(folder, line_tau=line_tau, supply_tau=supply_tau)
    result = figures(power, folder)
    assert result["wake_ns"] == pytest.approx(1e9 * slowest * np.log(100), abs=2.1)
    table = (folder / "power_lines.csv").read_text().splitlines()
    assert table[0] == "signal,on_value,off_value,wake_ns" and len(table) == 4


def test_not_settled(folder):
    record(folder, line_tau=600e-9)
    assert "still outside" in failure(power, folder)


def test_missing_steps(folder):
    record(folder)
    (folder / "steps.txt").unlink()
    assert "steps.txt is missing" in failure(power, folder)


def test_garbled_steps(folder):
    record(folder)
    (folder / "steps.txt").write_text("t_off 2e-8\nt_on soon\n")
    assert "does not parse" in failure(power, folder)


def test_record_ends_before_wake(folder):
    record(folder, stop=1.5e-6)
    assert "before en rises" in failure(power, folder)
