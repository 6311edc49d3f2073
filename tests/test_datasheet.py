import hashlib
import json
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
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


# MODES
MODE_SPECS = {
    "off_current": {"max": 50, "unit": "uA"},
    "off_current_tt": {"max": 5, "unit": "uA", "corners": ["tt"]},
    "wake_time": {"max": 1000, "unit": "ns"},
    "s21_lo": {"min": 9, "max": 15, "unit": "dB"},
    "s11_lo": {"max": -8, "unit": "dB"},
    "iip3_lo": {"min": 5, "unit": "dBm"},
    "nf_lo": {"max": 10, "unit": "dB"},
}
T_ON = 2.02e-6
TAU = {"tt": 1.0, "ss_hot": 1.5}  # scale of every line's time constant
# signal: (on value, off value, time constant at tt)
TRACES = {"i(vsupply)": (-0.02, -1e-6, 20e-9), "v(xdut.vb_cas)": (1.1131, 1.1131, 1e-9),
          "v(xdut.xgain.g_aux)": (0.33, 0.13, 100e-9)}


def settled_ns(on, off, tau):
    # First 2 ns sample inside 1 % of the on value after en rises
    if abs(off - on) <= 0.01 * abs(on):
        return 0.0
    return 2 * np.ceil(1e9 * tau * np.log(abs(off - on) / (0.01 * abs(on))) / 2)


def write_power(run, scale, lines=None):
    run.mkdir(parents=True)
    (run / "steps.txt").write_text("t_off 2E-08\nt_on 2.02E-06\n")
    time = np.arange(1761) * 2e-9
    columns = [" time " + " ".join(TRACES)]
    traces = []
    for on, off, tau in TRACES.values():
        after = on + (off - on) * np.exp(-np.clip(time - T_ON, 0, None) / (tau * scale))
        traces.append(np.where(time < 20e-9, on, np.where(time < T_ON, off, after)))
    columns += [" ".join(f"{value:.15e}" for value in (t, *row)) for t, row in zip(time, np.transpose(traces))]
    (run / "power.dat").write_text("\n".join(columns) + "\n")
    lines = lines or {name: settled_ns(on, off, tau * scale) for name, (on, off, tau) in TRACES.items()}
    table = "signal,on_value,off_value,wake_ns\n"
    table += "".join(f"{name},{TRACES[name][0]},{TRACES[name][1]},{ns:.4f}\n" for name, ns in lines.items())
    (run / "power_lines.csv").write_text(table)


def two_port(s21_db, s11_db):
    frequency = skrf.Frequency.from_f(np.linspace(0.1e9, 20e9, 200), unit="hz")
    s = np.zeros((200, 2, 2), complex)
    s[:, 1, 0], s[:, 0, 0], s[:, 0, 1], s[:, 1, 1] = 10 ** (s21_db / 20), 10 ** (s11_db / 20), 0.01, 0.3
    return skrf.Network(frequency=frequency, s=s)


@pytest.fixture
def modes(tmp_path):
    spec = tmp_path / "signoff" / "lna" / "spec"
    values = [("off_current", "tt", 1.06), ("off_current", "ss_hot", 1.32), ("off_current_tt", "tt", 1.06),
              ("s21_lo", "tt", 12.5), ("s21_lo", "ss_hot", 11.0), ("s11_lo", "tt", -10.0),
              ("s11_lo", "ss_hot", -11.0), ("iip3_lo", "tt gain_lo=1 tone_dbm=-20", 7.8),
              ("iip3_lo", "ss_hot gain_lo=1 tone_dbm=-20", 5.8), ("nf_lo", "tt gain_lo=1", 7.9),
              ("nf_lo", "ss_hot gain_lo=1", 8.1)]
    networks = {}
    for corner, step, match in (("tt", 12.5, -10.0), ("ss_hot", 11.0, -11.0)):
        write_power(spec / "power" / corner, TAU[corner])
        values.append(("wake_time", corner, settled_ns(0.33, 0.13, 100e-9 * TAU[corner])))
        (spec / "sparam" / corner).mkdir(parents=True)
        networks[corner] = two_port(16.0, -9.5)
        two_port(16.0 - step, match).write_touchstone("sparam_lo", dir=str(spec / "sparam" / corner))
    (spec / "noise" / "tt_gain_lo_1").mkdir(parents=True)
    frequency = np.linspace(3.1e9, 4.8e9, 35)
    write_noise(spec / "noise" / "tt_gain_lo_1" / "noise.dat", frequency, np.linspace(7.0, 8.7, 35))
    data = {"signoff": tmp_path / "signoff", "corners": [{"name": "tt"}, {"name": "ss_hot"}],
            "values": [{"row": row, "where": where, "value": value} for row, where, value in values],
            "networks": networks, "noise": {"tt": (frequency, np.linspace(3.5, 4.2, 35))}}
    return rows_of(data)


def rows_of(data):
    data["rows"] = [{"config": "lna", "spec": {"name": name, **spec}, "verdict": ("met", None),
                     "netlist": "core extracted", "values": [value for value in data["values"] if value["row"] == name]}
                    for name, spec in MODE_SPECS.items()]
    return data


def test_modes_read(modes):
    found = datasheet.read_modes(modes)
    tt, hot = found["power"]["tt"], found["power"]["ss_hot"]
    assert tt["lines"][0]["signal"] == "v(xdut.xgain.g_aux)" and tt["lines"][0]["wake_ns"] == 412
    assert hot["lines"][0]["wake_ns"] == 616 and tt["off_us"] == pytest.approx(2)
    assert [row["signal"] for row in tt["lines"]] == ["v(xdut.xgain.g_aux)", "i(vsupply)", "v(xdut.vb_cas)"]
    sweeps = found["low_gain"]["sweeps"]
    assert sweeps["tt"]["s21_low_db"] == pytest.approx(3.5) and sweeps["ss_hot"]["s21_high_db"] == pytest.approx(16)


@pytest.mark.parametrize("row, where, value, message", [
    ("wake_time", "tt", 824, "gives 412 ns at most against wake_time 824 ns"),
    ("s21_lo", "tt", 25.0, "give 12.5000 dB for s21_lo at tt against 25.0000 dB"),
    ("s21_lo", "ss_hot", -11.0, "give 11.0000 dB for s21_lo at ss_hot against -11.0000 dB"),
    ("s11_lo", "tt", -11.0, "give -10.0000 dB for s11_lo at tt against -11.0000 dB"),
    ("nf_lo", "tt gain_lo=1", 15.2, "against nf_lo 15.200 dB"),
])
def test_modes_other_run(modes, row, where, value, message):
    [entry] = [entry for entry in modes["values"] if entry["row"] == row and entry["where"] == where]
    entry["value"] = value
    with pytest.raises(RecordError, match=re.escape(message)):
        datasheet.read_modes(rows_of(modes))


def test_modes_missing_corner(modes):
    modes["values"] = [entry for entry in modes["values"] if (entry["row"], entry["where"]) != ("off_current", "ss_hot")]
    with pytest.raises(RecordError, match="no off_current figure at ss_hot"):
        datasheet.read_modes(rows_of(modes))


def test_modes_tt_row_alone(modes):
    modes["values"].append({"row": "off_current_tt", "where": "ss_hot", "value": 1.32})
    _, values = datasheet.corner_values(rows_of(modes), "off_current_tt")
    assert list(values) == ["tt"] and values["tt"]["value"] == 1.06


def test_modes_two_figures(modes):
    modes["values"].append({"row": "iip3_lo", "where": "tt gain_lo=1 tone_dbm=-25", "value": 7.0})
    with pytest.raises(RecordError, match="two iip3_lo figures at tt"):
        datasheet.corner_values(rows_of(modes), "iip3_lo")


@pytest.mark.parametrize("change, message", [
    (lambda spec: (spec / "power" / "ss_hot" / "power.dat").unlink(), "power.dat is missing"),
    (lambda spec: (spec / "sparam" / "tt" / "sparam_lo.s2p").unlink(), "sparam_lo.s2p is missing"),
    (lambda spec: (spec / "noise" / "tt_gain_lo_1" / "noise.dat").write_text(""), "noise.dat is empty"),
    (lambda spec: shutil.rmtree(spec / "power" / "tt"), "steps.txt is missing"),
])
def test_modes_missing_file(modes, change, message):
    change(modes["signoff"] / "lna" / "spec")
    with pytest.raises(RecordError, match=message):
        datasheet.read_modes(modes)


def test_modes_trace_of_another_run(modes):
    # power_lines.csv agrees with values.csv, but power.dat settles twice as slowly.
    run = modes["signoff"] / "lna" / "spec" / "power" / "tt"
    shutil.rmtree(run)
    write_power(run, 2.0, {name: settled_ns(on, off, tau) for name, (on, off, tau) in TRACES.items()})
    with pytest.raises(RecordError, match="power.dat gives 822 ns for v\\(xdut.xgain.g_aux\\)"):
        datasheet.read_modes(modes)


@pytest.mark.parametrize("order", [1, -1])
def test_modes_slowest_in_either_order(modes, order):
    run = modes["signoff"] / "lna" / "spec" / "power" / "tt"
    lines = (run / "power_lines.csv").read_text().splitlines()
    (run / "power_lines.csv").write_text("\n".join([lines[0], *lines[1:][::order]]) + "\n")
    assert datasheet.read_modes(modes)["power"]["tt"]["lines"][0]["signal"] == "v(xdut.xgain.g_aux)"


# WAKE RECORD
@pytest.fixture
def wake_runs(tmp_path):
    for name in ("wake.csv", "wake.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def test_wake_record_read(wake_runs):
    found = datasheet.read_wake_record(wake_runs, 4, ["tt", "ss_hot"])
    assert found["discharged"]["wake_ns"] == pytest.approx(1499.24)
    assert found["discharged"]["slowest"] == "v(xdut.xgain.g_cas)"
    assert found["long"]["off_us"] == 50 and found["long"]["vb_cas_shift_mv"] == pytest.approx(-3.5)
    assert found["origin"]["date"] == "2026-12-26 09:30 UTC"


@pytest.mark.parametrize("name, old, new, message", [
    ("wake.txt", "Every run gave its figures.", "FAILED: ss_hot_discharged: no power lines", "records a failure"),
    ("wake.txt", "Every run gave its figures.\n", "", "cut short"),
    ("wake.txt", "09:30 UTC", "10:05 UTC", "written by different runs"),
    ("wake.csv", "ss_hot_off50,ss_hot,ok,50,0,", "ss_hot_off50,ss_hot,ok,50,1,", "has 2 discharged runs"),
    ("wake.csv", "ss_hot_off50,ss_hot,ok,50,0,", "ss_hot_off50,ss_hot,ok,5,0,", "has 0 long runs"),
    ("wake.csv", "ss_hot,ss_hot,ok,2,0,1.3228", "ss_hot,ss_hot,no figure: no post.log,2,0,1.3228",
     "1 runs without a figure"),
    ("wake.csv", "tt,tt,ok,2,0,1.0553", "tt,tt,ok,2,0,1.0553uA", "row 1, off_current_ua"),
    ("wake.csv", "trim code 4,", "trim code 6,", "taken at trim code 6"),
])
def test_wake_record_garbled(wake_runs, name, old, new, message):
    edit(wake_runs / name, old, new)
    with pytest.raises(RecordError, match=re.escape(message)):
        datasheet.read_wake_record(wake_runs, 4, ["tt", "ss_hot"])


def test_wake_record_without_a_corner(wake_runs):
    with pytest.raises(RecordError, match="no run of 2 us off at ss_cold"):
        datasheet.read_wake_record(wake_runs, 4, ["tt", "ss_cold", "ss_hot"])


def test_wake_record_missing(wake_runs):
    (wake_runs / "wake.txt").unlink()
    with pytest.raises(RecordError, match="wake.txt is missing"):
        datasheet.read_wake_record(wake_runs, 4, ["tt", "ss_hot"])


def test_modes_section_and_plots(modes, wake_runs, tmp_path):
    modes["modes"] = datasheet.read_modes(modes)
    modes["wake"] = datasheet.read_wake_record(wake_runs, 4, ["tt", "ss_hot"])
    title, blocks = datasheet.section_modes(modes)
    text = "\n\n".join(blocks)
    assert title == "Modes"
    assert "| `wake_time` | <= 1000 ns | 412.00 | 616.00 | core extracted | met |" in text
    assert "| `off_current_tt` | <= 5 uA | 1.06 |  | core extracted | met |" in text
    assert "| slowest signal |  | `v(xdut.xgain.g_aux)` | `v(xdut.xgain.g_aux)` |  |  |" in text
    assert "| `iip3_lo` | >= 5 dBm | 7.80 | 5.80 | core extracted | met |" in text
    assert "| S21 at 4 GHz, low gain (dB) |  | 3.50 | 5.00 | core extracted |  |" in text
    assert "the wake time is 1499 ns, which misses the 1000 ns limit by 499 ns" in text
    assert "enters its band 0.8 ns before the record ends, so the figure is a lower bound" in text
    assert "vb_cas is -3.5 mV and g_cas -3.2 mV" in text
    assert "on 2026-12-26 09:30 UTC at commit d5933a3, core extracted" in text
    for plot, name in ((datasheet.plot_wake, "wake.png"), (datasheet.plot_low_gain, "low_gain.png")):
        plot(modes, tmp_path)
        assert (tmp_path / name).read_bytes()[:4] == b"\x89PNG"


def test_modes_discharged_within_limit(modes, wake_runs):
    edit(wake_runs / "wake.csv", "ss_hot_discharged,ss_hot,ok,2,1,1.3228,20.4892,1499.24,",
         "ss_hot_discharged,ss_hot,ok,2,1,1.3228,20.4892,750.5,")
    modes["modes"] = datasheet.read_modes(modes)
    modes["wake"] = datasheet.read_wake_record(wake_runs, 4, ["tt", "ss_hot"])
    text = "\n\n".join(datasheet.section_modes(modes)[1])
    assert "the wake time is 750 ns, which holds the 1000 ns limit, and" in text
    assert "lower bound" not in text
