import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import temperature  # noqa: E402

WCS = ("wcs", "wcs", "wcs")
EXTRACTED = "Not a sign-off. Schematic of cg_stage, buffer, trim_dac, bias; runs in build/temperature/x/spec\n"
OP = (
    "op ff_1v08_wcs_m20c: aux_gm_id=27.5, aux_unit_ua=48.25\n"
    "row aux_weak, met on the schematic: 27.5 1/V (at least 20) at ff_1v08_wcs_m20c\n"
)


def test_names():
    assert temperature.stem("ff", 1.08, WCS) == "temperature_ff_1v08_wcs"
    assert temperature.stem("ss", 1.2, ("wcs", "bcs", "wcs")) == "temperature_ss_1v20_wcs_bcs_wcs"
    names = [corner["name"] for corner in temperature.corners("ff", 1.08, WCS, [-20.0, 27.0, 62.5])]
    assert names == ["ff_1v08_wcs_m20c", "ff_1v08_wcs_27c", "ff_1v08_wcs_62p5c"]


def test_configuration():
    entries = temperature.corners("ff", 1.08, ("wcs", "bcs", "typ"), [-20.0, 85.0])
    config = tomllib.loads(temperature.config_text(entries))
    assert config["include"] == "signoff/lna.toml"
    assert config["corner"] == entries
    assert config["corner"][0]["temp"] == -20 and config["corner"][1]["cap"] == "bcs"


def deck(root, entry, bench, temp):
    run = root / f"{entry['name']}_{bench}" / "spec" / bench / entry["name"]
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run at ff, 1.08 V, {temp:g} C, res wcs, cap wcs, hbt wcs\n")


@pytest.fixture
def cold(tmp_path, monkeypatch):
    monkeypatch.setattr(temperature, "WORK", tmp_path)
    return temperature.corners("ff", 1.08, WCS, [-20.0])[0]


def test_bench_read(tmp_path, cold):
    deck(tmp_path, cold, "op", -20)
    rows, figures, problems = temperature.read_bench(cold, "op", 0, OP + EXTRACTED)
    assert figures == {"aux_gm_id": 27.5, "aux_unit_ua": 48.25}
    assert rows[0]["row"] == "aux_weak" and problems == []


def test_bench_at_other_temperature(tmp_path, cold):
    deck(tmp_path, cold, "op", 85)
    _, figures, problems = temperature.read_bench(cold, "op", 0, OP + EXTRACTED)
    assert figures == {} and "temp 85.0 for -20" in problems[0]


def test_bench_on_schematic_core(tmp_path, cold):
    deck(tmp_path, cold, "op", -20)
    output = OP + EXTRACTED.replace("bias;", "bias, lna_core;")
    _, _, problems = temperature.read_bench(cold, "op", 0, output)
    assert problems == ["op at ff_1v08_wcs_m20c: lna_core ran on its schematic, not extracted"]


def test_bench_without_figures(tmp_path, cold):
    output = "op ff_1v08_wcs_m20c: ngspice exited with 1; see run.log\n" + EXTRACTED
    _, figures, problems = temperature.read_bench(cold, "op", 1, output)
    assert figures == {} and problems[0].startswith("NO FIGURE from op at ff_1v08_wcs_m20c (signoff exit 1)")


def test_table_marks_missing():
    entries = temperature.corners("ff", 1.08, WCS, [-20.0, 85.0])
    figures = {
        ("ff_1v08_wcs_m20c", "twotone"): {"iip3_dbm": -4.2137, "gain_db": 15.01, "cubic_phase_deg": -171.0},
        ("ff_1v08_wcs_m20c", "op"): {"aux_gm_id": 27.5, "aux_unit_ua": 48.25},
        ("ff_1v08_wcs_85c", "op"): {"aux_gm_id": 24.0, "aux_unit_ua": 61.0},
    }
    table = temperature.figure_table(entries, figures)
    assert table[0] == "| Temp (C) | iip3_dbm | gain_db | cubic_phase_deg | aux_gm_id | aux_unit_ua |"
    assert table[2] == "| -20 | -4.214 | 15.01 | -171 | 27.5 | 48.25 |"
    assert table[3] == "| 85 | missing | missing | missing | 24 | 61 |"
