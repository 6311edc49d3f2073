import math
import subprocess
import sys
from pathlib import Path

import pytest

from layout import rules
from tests.cases import rule_layouts as cases

ROOT = Path(__file__).resolve().parents[1]


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True, cwd=ROOT)


def rule(name):
    return next(each for each in rules.SPACE_RULES if each.name == name)


# TIE DISTANCE
def test_tie_distance_known(tmp_path):
    top = rules.load(cases.tie(tmp_path / "tie.gds", 12.0))
    distance, where = rules.tie_distance(top)
    assert distance == pytest.approx(12.0, abs=1e-6)
    assert where[0] == pytest.approx(10.0)


@pytest.mark.parametrize("far, code, verdict", [(19.99, 0, "pass"), (20.01, 1, "FAIL")])
def test_tie_distance_limit(tmp_path, far, code, verdict):
    result = run(cases.tie(tmp_path / "tie.gds", far))
    assert result.returncode == code, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("LU.b"))
    assert f"{far:.2f} um" in line and line.endswith(verdict)


def test_no_tie_fails(tmp_path):
    top = rules.load(cases.no_tie(tmp_path / "bare.gds"))
    assert rules.tie_distance(top)[0] == math.inf
    assert run(tmp_path / "bare.gds").returncode == 1


def test_no_ndiff_is_an_error(tmp_path):
    result = run(cases.no_ndiff(tmp_path / "taps.gds"))
    assert result.returncode == 2 and "no N+" in result.stderr


# WIDE-LINE SPACE
def test_space_known(tmp_path):
    top = rules.load(cases.pair(tmp_path / "m2.gds", cases.METAL2, 1.0, 0.3, 5.0))
    assert rules.wide_space(top, rule("M2.e")) == pytest.approx(0.3, abs=1e-6)
    assert rules.wide_space(top, rule("M2.f")) is None


@pytest.mark.parametrize("name, layer, wide, run_length, inside, outside", [
    ("M1.e", cases.METAL1, 0.5, 2.0, 0.22, 0.215),
    ("M2.e", cases.METAL2, 0.5, 2.0, 0.24, 0.235),
    ("M2.f", cases.METAL2, 10.5, 12.0, 0.6, 0.595),
    ("TM2.bR", cases.TOPMETAL2, 5.5, 55.0, 5.0, 4.995),
])
def test_space_limit(tmp_path, name, layer, wide, run_length, inside, outside):
    good = rules.load(cases.pair(tmp_path / "good.gds", layer, wide, inside, run_length, narrow=2.0))
    bad = rules.load(cases.pair(tmp_path / "bad.gds", layer, wide, outside, run_length, narrow=2.0))
    assert rules.wide_space(good, rule(name)) == pytest.approx(inside, abs=1e-6)
    assert rules.wide_space(bad, rule(name)) == pytest.approx(outside, abs=1e-6)
    assert rules.wide_space(good, rule(name)) >= rule(name).space
    assert rules.wide_space(bad, rule(name)) < rule(name).space


@pytest.mark.parametrize("wide, run_length, counted", [
    (0.31, 2.0, True), (0.30, 2.0, False), (0.5, 1.05, True), (0.5, 0.95, False)])
def test_space_applies_only_to_wide_long_lines(tmp_path, wide, run_length, counted):
    top = rules.load(cases.pair(tmp_path / "m1.gds", cases.METAL1, wide, 0.2, run_length))
    assert (rules.wide_space(top, rule("M1.e")) is not None) == counted


def test_space_violation_fails_the_run(tmp_path):
    result = run(cases.pair(tmp_path / "m2.gds", cases.METAL2, 1.0, 0.23, 5.0))
    assert result.returncode != 0
    assert any(line.startswith("M2.e") and line.endswith("FAIL") for line in result.stdout.splitlines())


# BROKEN INPUT
def test_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0 and "not a readable GDS" in result.stderr
    with pytest.raises(rules.LayoutError):
        rules.load(tmp_path / "absent.gds")


def test_garbled_gds(tmp_path):
    whole = cases.tie(tmp_path / "whole.gds", 12.0).read_bytes()
    for name, data in (("noise.gds", bytes(range(256)) * 8), ("cut.gds", whole[: len(whole) // 2])):
        (tmp_path / name).write_bytes(data)
        result = run(tmp_path / name)
        assert result.returncode != 0 and result.stdout == ""
