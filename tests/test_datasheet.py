import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as boltzmann

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_noise(path, frequency, nf_db):
    density = np.sqrt(10 ** (np.asarray(nf_db) / 10) * 4 * boltzmann * 290 * 50)
    lines = [" frequency inoise_spectrum onoise_spectrum"]
    lines += [f" {f:.15e} {d:.15e} {3 * d:.15e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")
    return path


# VALUES
def test_values_read():
    values = datasheet.read_values(CASES / "values.csv")
    assert [value["row"] for value in values] == ["s21", "iip3_mismatch", "ripple_sideband", "stability_k"]
    assert values[2]["where"] == "ss_cold ripple_mhz=200"
    assert values[3]["unit"] == ""
    assert datasheet.slug(values[2]["where"]) == "ss_cold_ripple_mhz_200"


def test_values_garbled_line():
    with pytest.raises(datasheet.DatasheetError, match=r"line 3: '3.47x' is not a finite number"):
        datasheet.read_values(CASES / "values_garbled.csv")


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\ns21,tt,11.3,dB\n", "line 2: 4 fields, expected 5"),
    ("row,where,value,unit,netlist\ns21,tt,nan,dB,schematic\n", "not a finite number"),
    ("row,where,value,unit\ns21,tt,11.3,dB\n", "first line"),
    ("row,where,value,unit,netlist\n", "holds no figure"),
])
def test_values_malformed(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path)


def test_values_missing(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.read_values(tmp_path / "values.csv")


# WHOLE RUN
def test_missing_run_fails(tmp_path, capsys):
    code = datasheet.main(["--signoff", str(tmp_path / "signoff"), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "lna/report.json is missing" in capsys.readouterr().err
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_report_without_spec(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": "lna", "version": "1.6c", "verdict": "OPEN", "figures": {},
                                "checks": {}, "inputs": {}}))
    with pytest.raises(datasheet.DatasheetError, match="no spec check"):
        datasheet.read_report(path)


# NOISE
def test_noise_band(tmp_path):
    frequency = np.linspace(3.1e9, 4.8e9, 35)
    path = write_noise(tmp_path / "noise.dat", frequency, np.linspace(5, 4, 35))
    read, nf = datasheet.read_noise(path)
    assert datasheet.at_spot(read, nf, path) == pytest.approx(np.linspace(5, 4, 35)[18], abs=1e-9)


def test_noise_three_points_fail(tmp_path):
    path = write_noise(tmp_path / "noise.dat", [3.9e9, 4e9, 4.1e9], [3.9, 3.89, 3.88])
    with pytest.raises(datasheet.DatasheetError, match="not the band"):
        datasheet.read_noise(path)


def test_noise_missing(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="noise.dat is missing"):
        datasheet.read_noise(tmp_path / "noise.dat")


# MODEL
def test_model_read():
    record = datasheet.read_model(CASES / "model_params.json", "tt", 4)
    assert record["figures"]["iip3_error_db"] == pytest.approx(0.4)


@pytest.mark.parametrize("change, message", [
    (lambda record: record["figures"].pop("transistor_nf_db"), "figures.transistor_nf_db is missing"),
    (lambda record: record["params"].update(gain="high"), "params.gain is 'high'"),
    (lambda record: record.update(code=5), "the committed code is 4"),
    (lambda record: record.update(corner="ss_hot"), "expected 'tt'"),
])
def test_model_faults(tmp_path, change, message):
    record = json.loads((CASES / "model_params.json").read_text())
    change(record)
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(record))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_model(path, "tt", 4)


def test_model_not_json(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text("{\"corner\": \"tt\",")
    with pytest.raises(datasheet.DatasheetError, match="not valid JSON"):
        datasheet.read_model(path, "tt", 4)


# RECORDS
def test_record_sets_aside_failed_rows(tmp_path):
    path = tmp_path / "trim_tt.csv"
    shutil.copy(Path(datasheet.ROOT) / "runs" / "trim_tt.csv", path)
    with open(path, "a") as handle:
        handle.write("16,timeout,,,,,,\n")
    found = datasheet.read_record(path, ["code", "iip3_dbm"], ["status"])
    assert len(found["rows"]) == 16
    assert [row["code"] for row in found["skipped"]] == ["16"]
    assert found["header"].startswith("# written by scripts/trim.py")


@pytest.mark.parametrize("text, message", [
    ("corner,code,freq_ghz\ntt,4,4.0\n", "no column iip3_dbm"),
    ("corner,code,freq_ghz,iip3_dbm\ntt,4,4.0\n", "line 2: 3 fields, expected 4"),
    ("corner,code,freq_ghz,iip3_dbm\ntt,4,4.0,high\n", "line 2: 'high' is not a finite number"),
    ("# header only\ncorner,code,freq_ghz,iip3_dbm\n", "holds no row with figures"),
])
def test_record_malformed(tmp_path, text, message):
    path = tmp_path / "model_sweep.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_record(path, ["code", "freq_ghz", "iip3_dbm"], ["corner"])


def test_record_needs_slope_columns(tmp_path):
    path = tmp_path / "levels_tt.csv"
    path.write_text("tone_dbm,iip3_dbm\n-30,1.27\n")
    with pytest.raises(datasheet.DatasheetError, match="no column matching 'slope'"):
        datasheet.read_record(path, ["tone_dbm", "iip3_dbm"], extra="slope")
