import io
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from measure import common, twotone

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import levels  # noqa: E402
import records  # noqa: E402

# As benches/twotone.sp writes it at -35 dBm a tone about 3.1 GHz
GOOD = "tone1_hz 3.09E+09\ntone2_hz 3.11E+09\ntone_dbm -35\ntone_emf_v 0.0112468\n"
AMPLITUDE = 0.0112468 / 2  # at the input of the matched LNA


def write_run(folder, a1=3.0, a3=-25.0, low=3.09e9, high=3.11e9):
    time = np.arange(round(120e-9 / 1e-11) + 1) * 1e-11
    drive = AMPLITUDE * (np.cos(2 * np.pi * low * time + 0.3) + np.cos(2 * np.pi * high * time - 1.1))
    output = a1 * drive + a3 * drive**3
    lines = [" time v(rfout)"] + [f" {t: .15e} {v: .15e}" for t, v in zip(time, output)]
    (folder / "twotone.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("No. of Data Rows : 12001\n")


def run(folder, *options):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = twotone.main(["--dir", str(folder), *options])
    figures = dict(line.split(" = ") for line in output.getvalue().splitlines())
    return status, {name: float(value) for name, value in figures.items()}, errors.getvalue()


def test_good_file(tmp_path):
    (tmp_path / "tones.txt").write_text(GOOD)
    tones = twotone.read_tones(tmp_path / "tones.txt")
    assert tones["tone1_hz"] == 3.09e9 and tones["tone2_hz"] == 3.11e9 and tones["tone_dbm"] == -35

    # The post measures at the file's tones and level: a cubic's IIP3 does not move with the level.
    write_run(tmp_path)
    status, figures, errors = run(tmp_path)
    assert status == 0, errors
    expected = 10 * np.log10(4 / 3 * 3.0 / 25.0 / (2 * 50) / 1e-3)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(3.0), abs=0.05)
    assert "3.09 and 3.11 GHz at -35 dBm" in errors


def test_missing_file(tmp_path):
    write_run(tmp_path)
    status, figures, errors = run(tmp_path)
    assert status == 1 and figures == {}
    assert "tones.txt is missing" in errors


@pytest.mark.parametrize("text, message", [
    ("", "lacks tone1_hz, tone2_hz, tone_dbm, tone_emf_v"),
    (GOOD.replace("-35", "$&tone_dbm"), "line 3 does not parse"),
    (GOOD.replace("tone_dbm -35", "tone_dbm"), "line 3 is not one of"),
    (GOOD.replace("tone2_hz", "tone_hz"), "line 2 is not one of"),
    (GOOD + "tone_dbm -35\n", "line 5 repeats tone_dbm"),
    (GOOD.replace("3.09E+09", "nan"), "line 1 holds a NaN"),
    (GOOD.replace("tone_dbm -35", "tone_dbm -30"), "which is -35 dBm"),
])
def test_garbled_file(tmp_path, text, message):
    (tmp_path / "tones.txt").write_text(text)
    write_run(tmp_path)
    status, figures, errors = run(tmp_path)
    assert status == 1 and figures == {}
    assert message in errors
    with pytest.raises(common.MeasureError):
        twotone.read_tones(tmp_path / "tones.txt")


def test_partial_options(tmp_path):
    (tmp_path / "tones.txt").write_text(GOOD)
    write_run(tmp_path)
    status, _, errors = run(tmp_path, "--f1", "3.09e9", "--f2", "3.11e9")
    assert status == 1 and "give all of --f1, --f2 and --pin-dbm" in errors


def test_level_slopes():
    results = {}
    for level in (-35.0, -30.0, -25.0):
        # A pure cubic with the upper product 1 dB worse: dBc rises 2 dB a dB, output IM3 3 dB a dB.
        results[level] = {
            "tone_dbm": level, "iip3_dbm": 1.0, "iip3_low_dbm": 1.5, "iip3_high_dbm": 1.0,
            "im3_low_dbc": 2 * (level - 1.5), "im3_high_dbc": 2 * (level - 1.0), "gain_db": 16.0, "gain_high_db": 15.9,
        }
    rows = levels.table(results)
    assert rows[0]["im3_slope_db_per_db"] == "" and rows[0]["im3_side"] == "high"
    for row in rows[1:]:
        assert row["im3_slope_db_per_db"] == pytest.approx(3)
        assert row["im3_tone_slope_db_per_db"] == pytest.approx(2)


def test_record_with_extra_column(tmp_path):
    path = tmp_path / "record.csv"
    rows = [{"tone_dbm": -35.0, "iip3_dbm": 1.25}, {"tone_dbm": -30.0, "iip3_dbm": 1.27}]
    records.write_csv(path, ["made by a test"], ["tone_dbm", "iip3_dbm"], rows, extra={"model_iip3_dbm": [1.1, 1.2]})
    comments, columns, read = records.read_csv(path)
    assert comments == ["made by a test"]
    assert columns == ["tone_dbm", "iip3_dbm", "model_iip3_dbm"]
    assert read[1] == {"tone_dbm": "-30", "iip3_dbm": "1.27", "model_iip3_dbm": "1.2"}
    with pytest.raises(records.RecordError, match="not a finite number"):
        records.write_csv(path, [], ["iip3_dbm"], [{"iip3_dbm": float("nan")}])
    with pytest.raises(records.RecordError, match="blank"):
        records.write_csv(path, [], ["iip3_dbm"], [{"iip3_dbm": ""}])
    with pytest.raises(records.RecordError, match="2 values for 1 rows"):
        records.write_csv(path, [], ["iip3_dbm"], [{"iip3_dbm": 1.0}], extra={"model_iip3_dbm": [1, 2]})


def test_signoff_run_lines():
    import sweep

    output = (
        "twotone tt tone_dbm=-25.0 tran_trtol=1000.0: iip3_dbm=-1.9435, gain_db=15.966\n"
        "twotone tt tone_dbm=-35.0 tran_trtol=1000.0: the post of bench twotone exited with 1\n"
        "row iip3, met on the schematic: 1.8 dBm (at least -5) at tt tone_dbm=-35.0 tran_trtol=1000.0\n"
    )
    lines = sweep.at_lines(output, "tone_dbm", {"tran_trtol": 1000.0})
    assert lines == {-25.0: "iip3_dbm=-1.9435, gain_db=15.966", -35.0: "the post of bench twotone exited with 1"}
    with pytest.raises(records.RecordError, match="tran_trtol=1000, expected 100"):
        sweep.at_lines(output, "tone_dbm", {"tran_trtol": 100.0})
    with pytest.raises(records.RecordError, match="other parameters"):
        sweep.at_lines(output, "tone_dbm")
