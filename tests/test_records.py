import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402
import records  # noqa: E402

SPARAM = """sparam ss_hot_bcs: s21_min_db=9.5231, s11_max_db=-10.518, s22_max_db=-7.34, s21_4g_db=12.686, k_min=82.013, b1_min=0.33797
row s21, met on the schematic: 9.523127 dB (at least 7) at ss_hot_bcs
row s11, met on the schematic: -10.51821 dB (at most -8) at ss_hot_bcs
row stability_k, met on the schematic: 82.01316 (at least 1) at ss_hot_bcs
Not a sign-off. Schematic of cg_stage, buffer, trim_dac, bias, lna_core; runs in build/crossings/ss_hot_bcs_sparam/spec
"""

POST_FAILED = """noise ss_hot_bcs: the post of bench noise exited with 1: ModuleNotFoundError: No module named 'scipy'; see post.log
row nf, not measured: 1 of 1 runs gave no value: at ss_hot_bcs, the post of bench noise exited with 1
"""


def test_bench_line():
    figures = records.bench_figures(SPARAM, "sparam", "ss_hot_bcs")
    assert figures["s21_min_db"] == pytest.approx(9.5231)
    assert figures["b1_min"] == pytest.approx(0.33797)
    assert len(figures) == 6


def test_bench_failure_message():
    with pytest.raises(records.RecordError, match="exited with 1"):
        records.bench_figures(POST_FAILED, "noise", "ss_hot_bcs")


def test_bench_absent():
    with pytest.raises(records.RecordError, match="no line"):
        records.bench_figures(SPARAM, "sparam", "ff_hot_wcs")


@pytest.mark.parametrize("body", [
    "s21_min_db=9.52, s11_max_db=-10.5dB",
    "s21_min_db=9.52 s11_max_db=-10.5",
    "s21_min_db=nan",
    "s21_min_db=1e999",
    "s21_min_db=",
])
def test_garbled_bench_line(body):
    with pytest.raises(records.RecordError):
        records.bench_figures(f"sparam tt: {body}\n", "sparam", "tt")


def test_verdicts():
    rows = records.verdicts(SPARAM + "row aux_weak, missed on the schematic: 19.5 1/V (at least 20) at ss_hot_bcs\n")
    assert [row["row"] for row in rows] == ["s21", "s11", "stability_k", "aux_weak"]
    assert rows[1]["bound"] == "most" and rows[1]["limit"] == -8
    assert rows[2]["unit"] == ""
    assert rows[3]["verdict"] == "missed" and rows[3]["unit"] == "1/V"


def test_unmeasured_row():
    row = records.verdicts(POST_FAILED)[0]
    assert row["verdict"] == "not measured" and "no value" in row["reason"]


def test_garbled_row_line():
    with pytest.raises(records.RecordError):
        records.verdicts("row nf, met on the schematic: 4.2x dB (at least 5) at tt\n")


def test_trim_code(tmp_path):
    trim = tmp_path / "trim.inc"
    trim.write_text("* code\n.param trim_code=6\nVT0 trim0 0 0\n")
    assert records.trim_code(trim) == 6
    trim.write_text("* code\nVT0 trim0 0 0\n")
    with pytest.raises(records.RecordError):
        records.trim_code(trim)


def test_printed_figures():
    assert records.printed_figures("iip3_dbm = -1.547070368\ngain_db = 15.0038\nnoise\n") == {
        "iip3_dbm": -1.547070368, "gain_db": 15.0038,
    }


def test_worst_over_crossings():
    def row(name, value, bound, limit):
        return {"row": name, "verdict": "met", "netlist": "schematic", "value": value, "unit": "dB",
                "bound": bound, "limit": limit}

    rows = {
        "hot": {"nf": row("nf", 4.9, "most", 5), "s21": row("s21", 9.0, "least", 7)},
        "cold": {"nf": row("nf", 3.7, "most", 5), "s21": row("s21", 12.0, "least", 7)},
    }
    table, problems = crossings.worst_table(["hot", "cold"], rows)
    assert "| s21 | >= 7 dB | 9 | hot | met |" in table
    assert "| nf | <= 5 dB | 4.9 | hot | met |" in table
    assert any(line.startswith("| iip3 |  | no figure at hot, cold") for line in table)
    assert len(problems) == len(crossings.BINDING) - 2


def test_command_that_cannot_start(tmp_path):
    (code, output), = records.run_all([[str(tmp_path / "absent")]], 1)
    assert code is None and "could not start" in output
