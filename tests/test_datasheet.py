import hashlib
import json
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as boltzmann

from model import fit

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import block_map as map_record  # noqa: E402
import datasheet  # noqa: E402
import records  # noqa: E402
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


# BLOCK MAP
def test_block_map_read():
    found = datasheet.read_block_map(CASES / "block_map.csv", 4)
    assert list(found["corners"]) == ["tt", "ss_hot"]
    assert found["origin"]["date"] == "2026-12-25 12:15 UTC" and found["origin"]["commit"] == "d5933a3"
    tt = found["corners"]["tt"]
    assert tt["product_ghz"] == pytest.approx(4.03)
    assert tt["k3"]["whole"] == pytest.approx(-1.75032 - 1.80305j)
    assert tt["k3"]["gain_stage"] == pytest.approx(1.60082 - 0.044589j)
    assert tt["in_situ"]["buffer"] == pytest.approx(-3.36497 - 1.46446j)
    assert tt["iip3"]["cg_stage"] == pytest.approx(10.124)
    assert found["corners"]["ss_hot"]["iip3"]["sum"] == pytest.approx(-4.15391)


def synthetic_map(path, wholes, reverse=False):
    # One corner whose whole-LNA cubic is wholes[0] at 3.97 GHz and wholes[1] at 4.03 GHz
    rows = []
    shares = {"cg_stage": -0.3 + 0.02j, "gain_stage": 2.0 - 0.5j, "buffer": -3.0 - 0.6j}
    shares["sum"] = sum(shares.values())
    for product, whole in zip((3.97e9, 4.03e9), wholes):
        for name, k3 in shares.items():
            rows.append(map_record.row("tt", product, "block", name, k3))
        rows.append(map_record.row("tt", product, "whole", "v(rfout)", whole, 1.0, fit.iip3_dbm(whole)))
        for name, part in zip(map_record.BLOCKS, (0.5, 0.7, -0.2)):
            rows.append(map_record.row("tt", product, "in_situ", name, part * whole))
    comments = ["Block map of the residual cubic, lna_core extracted, trim code 4, 2026-12-25 12:15 UTC",
                "tree: commit d5933a3, no uncommitted change in circuits, benches, measure or signoff"]
    records.write_csv(path, comments, map_record.COLUMNS, rows[::-1] if reverse else rows, blank_ok=map_record.BLANK_OK)
    return path


@pytest.mark.parametrize("wholes, product", [((-2.0 - 1j, 1.5j), 3.97), ((1.5j, -2.0 - 1j), 4.03)])
@pytest.mark.parametrize("reverse", [False, True])
def test_block_map_worse_product(tmp_path, wholes, product, reverse):
    found = datasheet.read_block_map(synthetic_map(tmp_path / "block_map.csv", wholes, reverse), 4)
    assert found["corners"]["tt"]["product_ghz"] == pytest.approx(product)
    assert found["corners"]["tt"]["k3"]["whole"] == pytest.approx(-2.0 - 1j)


def edited_map(tmp_path, old, new):
    text = (CASES / "block_map.csv").read_text()
    assert text.count(old) == 1
    path = tmp_path / "block_map.csv"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("tt,4.03,block,gain_stage,1.30859,1.60082,-0.044589", "tt,4.03,block,gain_stage,1.30859,-1.60082,0.044589",
     "the block shares at tt add up to"),
    ("tt,4.03,in_situ,buffer,,-3.36497", "tt,4.03,in_situ,buffer,,3.36497", "the in-situ shares at tt add up to"),
    ("177.082,10.124,", "177.082,20.248,", "iip3_dbm 20.248 for cg_stage at tt"),
    ("tt,4.03,block,sum,,-3.04195", "tt,4.03,block,sum,,-3.0x4195", "k3_real: not a finite number"),
    ("ss_hot,4.03,block,buffer,", "ss_hot,4.03,block,buffer_out,", "0 rows 'block,buffer' at ss_hot and 4.03 GHz"),
    ("tt,4.03,whole,v(rfout),1,-1.75032,-1.80305,2.51289,-134.15,1.22706,",
     "tt,4.03,whole,v(rfout),1,-1.75032,-1.80305,2.51289,-134.15,,", "no iip3_dbm for whole at tt"),
    ("trim code 4,", "trim code unreadable,", "written with the trim code unreadable"),
    ("# tree: commit d5933a3", "# tree: not a git checkout", "names no commit: 'tree: not a git checkout"),
    ("# tree: commit d5933a3", "# commit d5933a3", "0 tree lines"),
    ("# Every figure", "# No figures for ss_cold, see runs/block_map.txt.\n# Every figure", "No figures for ss_cold"),
])
def test_block_map_garbled(tmp_path, old, new, message):
    with pytest.raises(RecordError, match=re.escape(message)):
        datasheet.read_block_map(edited_map(tmp_path, old, new), 4)


def test_block_map_at_other_code():
    with pytest.raises(RecordError, match="taken at trim code 4, but the committed code is 6"):
        datasheet.read_block_map(CASES / "block_map.csv", 6)


def test_block_map_missing(tmp_path):
    with pytest.raises(RecordError, match="block_map.csv is missing"):
        datasheet.read_block_map(tmp_path / "block_map.csv", 4)


def test_block_map_section_and_plot(tmp_path):
    data = {"block_map": datasheet.read_block_map(CASES / "block_map.csv", 4)}
    title, blocks = datasheet.section_block_map(data)
    text = "\n\n".join(blocks)
    assert title == "Block map"
    assert ("| `tt` | 4.03 | -0.32 +0.02j | 1.60 -0.04j | -4.32 -0.60j | -3.04 -0.63j | -1.75 -1.80j | 70 % |"
            in text)
    assert "| `ss_hot` | 10.02 | -1.77 | -0.13 | -4.15 | -3.78 |" in text
    assert "`runs/block_map.csv` (written by `scripts/block_map.py` on 2026-12-25 12:15 UTC at commit d5933a3," in text
    datasheet.plot_block_map(data, tmp_path)
    assert (tmp_path / "block_map.png").read_bytes()[:4] == b"\x89PNG"


# MISMATCH AT ANOTHER CORNER
@pytest.fixture
def runs(tmp_path):
    for name in ("mismatch_ss_hot.txt", "mismatch_ss_hot.csv", "temperature_ff_1v08_wcs.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    (tmp_path / "mismatch_tt.txt").write_text("# the tt record, which the corner reader passes over\n")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_mismatch_corner_read(runs):
    found = datasheet.read_mismatch_corner(runs, 4)
    assert found["corner"] == "ss_hot" and found["name"] == "mismatch_ss_hot.txt"
    assert found["table"][0] == "| Figure | ss_hot | tt (runs/mismatch_tt.csv) |"
    assert "| least iip3_dbm | -4.50 dBm (sample 3) | -2.50 dBm (sample 2) |" in found["table"]
    assert [row["iip3_dbm"] for row in found["samples"]["rows"]] == [-4.0, -3.5, -4.5, -3.0]
    blocks = datasheet.mismatch_corner_blocks(found)
    assert blocks[0].startswith("The same two-tone at ss_hot over 4 fixed-seed samples")
    assert blocks[1] == "\n".join(found["table"])


def test_mismatch_corner_none(runs):
    (runs / "mismatch_ss_hot.txt").unlink()
    message = "exactly one record mismatch_*.txt besides mismatch_tt.txt, and holds none"
    with pytest.raises(RecordError, match=re.escape(message)):
        datasheet.read_mismatch_corner(runs, 4)


def test_mismatch_corner_two(runs):
    shutil.copy(runs / "mismatch_ss_hot.txt", runs / "mismatch_ff_hot_wcs.txt")
    with pytest.raises(RecordError, match="holds mismatch_ff_hot_wcs.txt, mismatch_ss_hot.txt"):
        datasheet.read_mismatch_corner(runs, 4)


@pytest.mark.parametrize("name, old, new, message", [
    ("mismatch_ss_hot.txt", "Every sample gave", "FAILED: sample 3, no figure: no post.log\nEvery sample gave",
     "records a failure: FAILED: sample 3"),
    ("mismatch_ss_hot.txt", "Every sample gave its figures (signoff exit 0).\n", "", "cut short"),
    ("mismatch_ss_hot.txt", "| Figure | ss_hot |", "| Figure | ss_cold |", "first column is not ss_hot"),
    ("mismatch_ss_hot.txt", "| Figure |", "| Figures |", "no table starting '| Figure |'"),
    ("mismatch_ss_hot.txt", "trim_dac, bias;", "trim_dac, bias, lna_core;", "lna_core ran on its schematic"),
    ("mismatch_ss_hot.txt", "IIP3 at ss_hot over", "IIP3 at ss_cold over", "not open as the mismatch record of ss_hot"),
    ("mismatch_ss_hot.csv", "16:40 UTC", "17:05 UTC", "were written by different runs"),
    ("mismatch_ss_hot.csv", "3,3,ok,-4.5,", "3,3,ok,-4.5dB,", "row 3, iip3_dbm"),
    ("mismatch_ss_hot.csv", "3,3,ok,-4.5,14.03,-173.0", "3,3,no figure: no post.log,,,", "1 samples without a figure"),
])
def test_mismatch_corner_garbled(runs, name, old, new, message):
    edit(runs / name, old, new)
    with pytest.raises(RecordError, match=re.escape(message)):
        datasheet.read_mismatch_corner(runs, 4)


def test_mismatch_corner_without_samples(runs):
    (runs / "mismatch_ss_hot.csv").unlink()
    with pytest.raises(RecordError, match="mismatch_ss_hot.csv is missing"):
        datasheet.read_mismatch_corner(runs, 4)


def test_mismatch_plot_names_both_corners(runs, tmp_path):
    data = {"mismatch": records.read_figures(CASES / "mismatch_tt.csv", ["sample", "iip3_dbm"], ["status"]),
            "mismatch_corner": datasheet.read_mismatch_corner(runs, 4),
            "rows": [{"spec": {"name": "iip3", "min": -5}}]}
    datasheet.plot_mismatch(data, tmp_path)
    assert (tmp_path / "iip3_mismatch.png").read_bytes()[:4] == b"\x89PNG"


# TEMPERATURE
def test_temperature_read(runs):
    found = datasheet.read_temperature(runs, 4)
    assert found["conditions"] == "ff, 1.08 V, res wcs, cap wcs, hbt wcs"
    assert [row["values"]["Temp (C)"] for row in found["rows"]] == [-20, 27, 50, 85]
    assert found["rows"][3]["values"]["iip3_dbm"] == -4.871
    assert found["rows"][0]["values"]["aux_unit_ua"] == 48.25
    title, blocks = datasheet.section_temperature({"temperature": found})
    assert title == "Temperature"
    assert blocks[1].splitlines()[0] == ("| Temp (C) | IIP3 (dBm) | Gain (dB) | Cubic phase (deg) | Aux gm/ID (1/V) "
                                         "| Aux unit current (uA) |")
    assert blocks[1].splitlines()[5] == "| 85 | -4.871 | 14.21 | -175.6 | 22.05 | 63.74 |"


def test_temperature_none(runs):
    (runs / "temperature_ff_1v08_wcs.txt").unlink()
    with pytest.raises(RecordError, match="exactly one record temperature_\\*.txt, and holds none"):
        datasheet.read_temperature(runs, 4)


def test_temperature_two(runs):
    shutil.copy(runs / "temperature_ff_1v08_wcs.txt", runs / "temperature_ss_1v08_wcs.txt")
    with pytest.raises(RecordError, match="holds temperature_ff_1v08_wcs.txt, temperature_ss_1v08_wcs.txt"):
        datasheet.read_temperature(runs, 4)


@pytest.mark.parametrize("old, new, message", [
    ("| 85 | -4.871 |", "| 85 | missing |", "not a finite number: 'missing'"),
    ("| 50 | -4.52 | 14.6 | -173.4 | 24.03 | 58.91 |", "| 50 | -4.52 | 14.6 | -173.4 | 24.03 |", "has 5 cells"),
    ("| 50 | -4.52 |", "| 27 | -4.52 |", "repeats a temperature"),
    ("| aux_gm_id | aux_unit_ua |", "| aux_unit_ua | aux_gm_id |", "the table has columns"),
    ("Every bench gave its figures.", "FAILED: no iip3_dbm at 85 C", "records a failure"),
    ("| Temp (C) | iip3_dbm", "| Temperature | iip3_dbm", "no table starting '| Temp (C) |'"),
    ("Temperature sweep at", "Sweep at", "does not open as a temperature sweep"),
    (", 2026-12-25 16:40 UTC", "", "gives no trim code and date"),
])
def test_temperature_garbled(runs, old, new, message):
    edit(runs / "temperature_ff_1v08_wcs.txt", old, new)
    with pytest.raises(RecordError, match=re.escape(message)):
        datasheet.read_temperature(runs, 4)
