import hashlib
import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as boltzmann

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402
from records import RecordError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_noise(path, frequency, nf_db):
    density = np.sqrt(10 ** (np.asarray(nf_db) / 10) * 4 * boltzmann * 290 * 50)
    lines = [" frequency inoise_spectrum onoise_spectrum"]
    lines += [f" {f:.15e} {d:.15e} {3 * d:.15e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_slug():
    assert datasheet.slug("ss_cold ripple_mhz=200") == "ss_cold_ripple_mhz_200"


# WHOLE RUN
def test_missing_run_fails(tmp_path, capsys):
    code = datasheet.main(["--signoff", str(tmp_path / "signoff"), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "lna/report.json is missing" in capsys.readouterr().err
    assert not (tmp_path / "out" / "datasheet.md").exists()


# GDS OF THE RUN
def core_report(digest):
    return {"name": "lna_core", "inputs": {"circuits/lna_core.spice": "0" * 64, "build/gds/lna_core.gds": digest}}


def test_gds_of_the_run(tmp_path):
    gds = tmp_path / "lna_core.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    datasheet.check_gds(gds, core_report(hashlib.sha256(gds.read_bytes()).hexdigest()))


def test_gds_with_other_digest(tmp_path):
    gds = tmp_path / "lna_core.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    with pytest.raises(RecordError, match="lna_core.gds is not the GDS that the sign-off run read"):
        datasheet.check_gds(gds, core_report(hashlib.sha256(b"another layout").hexdigest()))


def test_gds_without_digest(tmp_path):
    gds = tmp_path / "lna_core.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    report = core_report("")
    del report["inputs"]["build/gds/lna_core.gds"]
    with pytest.raises(RecordError, match="records no digest of build/gds/lna_core.gds"):
        datasheet.check_gds(gds, report)


def test_gds_missing(tmp_path):
    with pytest.raises(RecordError, match="lna_core.gds is missing"):
        datasheet.check_gds(tmp_path / "lna_core.gds", core_report("0" * 64))


# MACHINE FOLDERS
@pytest.mark.parametrize("text, kept", [
    ("276.7 fF and 0 resistors of wiring in /tmp/ci/main/build/signoff/lna_core/netlists/lna_core.spice",
     "276.7 fF and 0 resistors of wiring in the run's lna_core.spice"),
    ("wiring in build/signoff/lna_core/netlists/lna_core.spice", "wiring in the run's lna_core.spice"),
    ("18 devices and 6 ports match", "18 devices and 6 ports match"),
    ("aux_weak >= 20 1/V, res / cap / hbt, plots/layout.png", "aux_weak >= 20 1/V, res / cap / hbt, plots/layout.png"),
])
def test_folder_cut(text, kept):
    assert datasheet.FOLDER.sub("the run's ", text) == kept


# NOISE
def test_noise_band(tmp_path):
    frequency = np.linspace(3.1e9, 4.8e9, 35)
    path = write_noise(tmp_path / "noise.dat", frequency, np.linspace(5, 4, 35))
    read, nf = datasheet.read_noise(path)
    assert datasheet.at_spot(read, nf, path) == pytest.approx(np.linspace(5, 4, 35)[18], abs=1e-9)


def test_noise_three_points_fail(tmp_path):
    path = write_noise(tmp_path / "noise.dat", [3.9e9, 4e9, 4.1e9], [3.9, 3.89, 3.88])
    with pytest.raises(RecordError, match="not the band"):
        datasheet.read_noise(path)


def test_noise_missing(tmp_path):
    with pytest.raises(RecordError, match="noise.dat is missing"):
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
    with pytest.raises(RecordError, match=message):
        datasheet.read_model(path, "tt", 4)


def test_model_not_json(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text("{\"corner\": \"tt\",")
    with pytest.raises(RecordError, match="not valid JSON"):
        datasheet.read_model(path, "tt", 4)
