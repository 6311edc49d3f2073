import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402
import records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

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
    assert len(problems) == len(crossings.BINDING) + len(crossings.AIMS) - 2


def test_command_that_cannot_start(tmp_path):
    (code, output), = records.run_all([[str(tmp_path / "absent")]], 1)
    assert code is None and "could not start" in output


# SIGN-OFF RUN FOLDERS
def test_values_read():
    values = records.read_values(CASES / "values.csv")
    assert [value["row"] for value in values] == ["s21", "iip3_mismatch", "ripple_sideband", "stability_k"]
    assert values[2]["where"] == "ss_cold ripple_mhz=200"
    assert values[2]["value"] == pytest.approx(-50.84292183)
    assert values[3]["unit"] == ""


def test_values_garbled_line():
    with pytest.raises(records.RecordError, match=r"row 2: not a finite number: '3.47x'"):
        records.read_values(CASES / "values_garbled.csv")


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\ns21,tt,11.3,dB\n", "row 1 has 4 fields, expected 5"),
    ("row,where,value,unit,netlist\ns21,tt,nan,dB,schematic\n", "not a finite number"),
    ("row,where,value,unit,netlist\ns21,,11.3,dB,schematic\n", "row 1 is unreadable"),
    ("row,where,value,unit\ns21,tt,11.3,dB\n", "first line"),
    ("row,where,value,unit,netlist\n", "holds no figure"),
])
def test_values_malformed(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(records.RecordError, match=message):
        records.read_values(path)


def test_values_missing(tmp_path):
    with pytest.raises(records.RecordError, match="values.csv is missing"):
        records.read_values(tmp_path / "values.csv")


def test_report_without_spec(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": "lna", "version": "1.6c", "verdict": "OPEN", "figures": {},
                                "checks": {}, "inputs": {}}))
    with pytest.raises(records.RecordError, match="no spec check"):
        records.read_report(path)


def test_run_read():
    assert records.read_run(CASES / "ci_run.txt") == {"date": "2026-12-25", "commit": "1a2b3c4"}


@pytest.mark.parametrize("text, message", [
    ("date 2026-12-25\n", "no commit line"),
    ("commit 1a2b3c4\n", "no date line"),
    ("date 2026-12-25\ncommit: 1a2b3c4\n", "line 2 is not a date or commit line"),
    ("date 25.12.2026\ncommit 1a2b3c4\n", "line 1 is not a date or commit line"),
    ("date 2026-12-25\ncommit 1a2b3\n", "line 2 is not a date or commit line"),
    ("date 2026-12-25\ncommit 1a2b3c4\nhost ci-7\n", "line 3 is not a date or commit line"),
    ("date 2026-12-25\ncommit 1a2b3c4\n\n", "line 3 is not a date or commit line"),
    ("date 2026-12-25\ncommit 1a2b3c4\ncommit 5e6f7a8\n", "line 3 repeats the commit"),
    ("date 2026-13-25\ncommit 1a2b3c4\n", "not a calendar date"),
])
def test_run_garbled(tmp_path, text, message):
    path = tmp_path / "ci_run.txt"
    path.write_text(text)
    with pytest.raises(records.RecordError, match=message):
        records.read_run(path)


def test_run_missing(tmp_path):
    with pytest.raises(records.RecordError, match="ci_run.txt is missing"):
        records.read_run(tmp_path / "ci_run.txt")


def git(repo, *args):
    identity = ["-c", "user.name=tests", "-c", "user.email=tests@localhost", "-c", "commit.gpgsign=false"]
    done = subprocess.run(["git", *identity, *args], cwd=repo, capture_output=True, text=True, check=True)
    return done.stdout.strip()


@pytest.fixture
def repo(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "lna.spice").write_text(".subckt lna rfin rfout vdd vss\n.ends\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", "circuits/lna.spice")
    git(tmp_path, "commit", "-q", "-m", "lna")
    return tmp_path


def report(spice):
    return {"name": "lna", "inputs": {"circuits/lna.spice": hashlib.sha256(spice).hexdigest(),
                                      "build/gds/lna_core.gds": "0" * 64}}


def test_commit_matches(repo):
    commit = git(repo, "rev-parse", "--short", "HEAD")
    found = report((repo / "circuits" / "lna.spice").read_bytes())
    assert list(records.check_commit([found], commit, "ci_run.txt", repo)) == ["circuits/lna.spice"]


def test_commit_with_other_files(repo):
    commit = git(repo, "rev-parse", "--short", "HEAD")
    found = report(b".subckt lna rfin rfout vdd vss iref\n.ends\n")
    message = r"names commit \w+, but the run read other versions of circuits/lna.spice \(lna\)"
    with pytest.raises(records.RecordError, match=message):
        records.check_commit([found], commit, "ci_run.txt", repo)


def test_commit_unknown(repo):
    found = report((repo / "circuits" / "lna.spice").read_bytes())
    with pytest.raises(records.RecordError, match="ci_run.txt names commit 1a2b3c4, which git does not know"):
        records.check_commit([found], "1a2b3c4", "ci_run.txt", repo)


def test_commit_with_no_tracked_input(repo):
    commit = git(repo, "rev-parse", "--short", "HEAD")
    found = {"name": "lna", "inputs": {"build/gds/lna_core.gds": "0" * 64}}
    with pytest.raises(records.RecordError, match="no input of the run is tracked"):
        records.check_commit([found], commit, "ci_run.txt", repo)


# RECORDS OF FIGURES
def test_figures_set_aside_failed_rows(tmp_path):
    path = tmp_path / "trim_tt.csv"
    shutil.copy(records.ROOT / "runs" / "trim_tt.csv", path)
    with open(path, "a") as handle:
        handle.write("16,timeout,,,,,,\n")
    found = records.read_figures(path, ["code", "iip3_dbm"], ["status"])
    assert len(found["rows"]) == 16
    assert [row["code"] for row in found["skipped"]] == ["16"]
    assert found["first"].startswith("# written by scripts/trim.py")


@pytest.mark.parametrize("text, message", [
    ("corner,code,freq_ghz\ntt,4,4.0\n", "no column iip3_dbm"),
    ("corner,code,freq_ghz,iip3_dbm\ntt,4,4.0\n", "row 1 has 3 fields, expected 4"),
    ("corner,code,freq_ghz,iip3_dbm\ntt,4,4.0,high\n", "row 1, iip3_dbm: not a finite number: 'high'"),
    ("# header only\ncorner,code,freq_ghz,iip3_dbm\n", "holds no row with figures"),
])
def test_figures_malformed(tmp_path, text, message):
    path = tmp_path / "model_sweep.csv"
    path.write_text(text)
    with pytest.raises(records.RecordError, match=message):
        records.read_figures(path, ["code", "freq_ghz", "iip3_dbm"], ["corner"])


def test_figures_need_slope_columns(tmp_path):
    path = tmp_path / "levels_tt.csv"
    path.write_text("tone_dbm,iip3_dbm\n-30,1.27\n")
    with pytest.raises(records.RecordError, match="no column matching 'slope'"):
        records.read_figures(path, ["tone_dbm", "iip3_dbm"], optional="slope")


def test_figures_blank_slope():
    found = records.read_figures(CASES / "levels_tt.csv", ["tone_dbm", "iip3_dbm"], optional="slope")
    assert found["rows"][0]["im3_slope_db_per_db"] is None
    assert found["rows"][1]["im3_slope_db_per_db"] == pytest.approx(3.21498)


def test_figures_missing(tmp_path):
    with pytest.raises(records.RecordError, match="spot_tt.csv is missing"):
        records.read_figures(tmp_path / "spot_tt.csv", ["freq_ghz"])


# RUN DECKS
def test_deck_corner(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt, 1.2 V, 27 C\n.lib models.lib mos_tt\n")
    assert records.deck_corner(deck) == {"process": "tt", "vdd": 1.2, "temp": 27}
    deck.write_text("* run at ff, 1.08 V, -20 C, res wcs, cap bcs, hbt wcs\n")
    assert records.deck_corner(deck) == {"process": "ff", "vdd": 1.08, "temp": -20, "res": "wcs", "cap": "bcs", "hbt": "wcs"}


@pytest.mark.parametrize("first", [
    "pommel-front twotone",
    "* run at ff, 1.08, -20 C",
    "* run at ff, 1.08 V, -20 C, rsil wcs",
    "* run at ff, 1.08 V, -20 C, res wcs, res bcs",
])
def test_deck_corner_garbled(tmp_path, first):
    deck = tmp_path / "run.sp"
    deck.write_text(first + "\n.end\n")
    with pytest.raises(records.RecordError):
        records.deck_corner(deck)


def test_deck_at_other_corner(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at ff, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs\n")
    corner = {"name": "ff_cold", "process": "ff", "vdd": 1.08, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"}
    with pytest.raises(records.RecordError, match="another corner than ff_cold: temp 85.0 for -20"):
        records.check_deck_corner(deck, corner)
    records.check_deck_corner(deck, {**corner, "temp": 85})
    with pytest.raises(records.RecordError, match="res wcs for absent"):
        records.check_deck_corner(deck, {"name": "ff", "process": "ff", "vdd": 1.08, "temp": 85})
    with pytest.raises(records.RecordError, match="is missing"):
        records.check_deck_corner(tmp_path / "absent.sp", corner)


def test_corner_table():
    table = records.corner_table([{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}], "Crossing")
    assert table == ["| Crossing | Process | VDD (V) | Temp (C) | res | cap | hbt |", "|---|---|---|---|---|---|---|",
                     "| tt | tt | 1.2 | 27 |  |  |  |"]


# RECORD HEADERS
HEADER = [
    "Transistor two-tone at tt against tone level, lna_core extracted, trim code 4, 3.99 and 4.01 GHz, 2026-12-24 14:05 UTC",
    "tree: commit 85b120a, no uncommitted change in circuits, benches, measure or signoff",
]


def test_record_origin():
    found = records.record_origin(HEADER, "levels_tt.csv", 4)
    assert found == {"code": 4, "date": "2026-12-24 14:05 UTC", "commit": "85b120a", "tree": HEADER[1]}


@pytest.mark.parametrize("header, code, message", [
    (HEADER, 6, "taken at trim code 4, but the committed code is 6"),
    ([HEADER[0].replace("lna_core extracted, ", "")], 4, "does not say that lna_core ran extracted"),
    ([HEADER[0], HEADER[1], HEADER[1]], 4, "2 tree lines"),
    ([], 4, "gives no trim code and date"),
])
def test_record_origin_refused(header, code, message):
    with pytest.raises(records.RecordError, match=message):
        records.record_origin(header, "levels_tt.csv", code)


def test_closing_line():
    records.check_closing("# header\n\n| a |\n\nEvery bench gave its figures.\n\n", "t.txt", "Every bench gave")
    with pytest.raises(records.RecordError, match="cut short"):
        records.check_closing("# header\n\n| a |\n", "t.txt", "Every bench gave")
    with pytest.raises(records.RecordError, match="FAILED: no op and 1 more"):
        records.check_closing("FAILED: no op\nFAILED: no twotone\n", "t.txt", "Every bench gave")
