import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mismatch  # noqa: E402
import records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SS_HOT = {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "wcs"}
HEADER = "* run at ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs\n"
MISMATCH_LIB = ".lib /pdk/models/cornerMOSlv.lib mos_ss_mismatch\n"
NOMINAL_LIB = ".lib /pdk/models/cornerMOSlv.lib mos_ss\n"
PRINTED = (
    "twotone ss_hot: iip3_dbm=-3.7835, gain_db=13.966, cubic_phase_deg=-173.3\n"
    "twotone ss_hot mismatch: iip3_dbm=-4.0446..-3.9737(sigma 0.0501), gain_db=14.078..14.094(sigma 0.0111)\n"
)


def samples(*values):
    return [{"sample": index, "iip3_dbm": value} for index, value in enumerate(values, 1)]


# STATISTICS
def test_spread_known_samples():
    found = mismatch.spread(samples(0.5, -2.5, 3.5, 2.5))
    assert found["least"] == -2.5 and found["sample"] == 2
    assert found["mean"] == pytest.approx(1.0)
    assert found["sigma"] == pytest.approx(7 ** 0.5)
    assert found["count"] == 4


def test_spread_least_in_either_order():
    assert mismatch.spread(samples(-4.0, -3.0))["sample"] == 1
    assert mismatch.spread(samples(-3.0, -4.0))["sample"] == 2


def test_spread_needs_two_samples():
    with pytest.raises(records.RecordError, match="fewer than two"):
        mismatch.spread(samples(1.0))


@pytest.mark.parametrize("values, expected", [
    ((-4.9, -5.1, -6.0), ("missed", 2)),
    ((-6.0, -5.1, -4.9), ("missed", 2)),
    ((-5.0, 2.0), ("met", 0)),
    ((2.0, 5.1), ("met", 0)),
])
def test_aim(values, expected):
    assert mismatch.aim(samples(*values), -5) == expected


# TT RECORD
def test_tt_reference():
    found = mismatch.tt_reference(CASES / "mismatch_tt.csv")
    assert (found["least"], found["sample"], found["count"]) == (-2.5, 2, 4)
    assert found["mean"] == pytest.approx(1.0)


def test_tt_reference_garbled():
    with pytest.raises(records.RecordError, match="row 2, iip3_dbm"):
        mismatch.tt_reference(CASES / "mismatch_tt_garbled.csv")


def test_tt_reference_missing(tmp_path):
    with pytest.raises(records.RecordError, match="is missing"):
        mismatch.tt_reference(tmp_path / "mismatch_tt.csv")


def test_tt_reference_with_failed_sample(tmp_path):
    path = tmp_path / "mismatch_tt.csv"
    path.write_text((CASES / "mismatch_tt.csv").read_text() + "5,5,no figure: no post.log,,,\n")
    with pytest.raises(records.RecordError, match="1 samples without a figure"):
        mismatch.tt_reference(path)


def test_table_beside_tt():
    good = [{**entry, "seed": str(entry["sample"])} for entry in samples(-3.9, -4.1)]
    reference = mismatch.tt_reference(CASES / "mismatch_tt.csv")
    table = mismatch.summary_table("ss_hot", 2, good, ["1", "2"], -3.78, ("met", 0), -5, reference)
    assert table[0] == "| Figure | ss_hot | tt (runs/mismatch_tt.csv) |"
    assert "| least iip3_dbm | -4.10 dBm (sample 2) | -2.50 dBm (sample 2) |" in table
    assert "| mean iip3_dbm | -4.00 dBm | 1.00 dBm |" in table
    assert "| seeds | 1 to 2, fixed, one a sample, read from each run's deck | 1 to 4 |" in table
    assert "| every sample at least -5 dBm | met, 0 of 2 under |  |" in table


# CONFIGURATIONS
def test_corner_in_either_configuration():
    assert mismatch.holding_config("ss_hot")[0] == "signoff/lna.toml"
    config, corner = mismatch.holding_config("ff_hot_wcs")
    assert config == "runs/crossings.toml" and corner["process"] == "ff" and corner["temp"] == 85


def test_unknown_corner():
    with pytest.raises(records.RecordError, match="no corner nokit_hot"):
        mismatch.holding_config("nokit_hot")


# SIGNOFF OUTPUT AND RUN FOLDERS
def test_printed_range():
    assert mismatch.printed_range(PRINTED, "ss_hot") == (-4.0446, -3.9737)


@pytest.mark.parametrize("output, message", [
    (PRINTED.splitlines()[0], "printed 0 mismatch lines"),
    (PRINTED + PRINTED.splitlines()[1], "printed 2 mismatch lines"),
    ("twotone ss_hot mismatch: iip3_dbm=-4.04x..-3.97(sigma 0.05)\n", "no range of iip3_dbm"),
])
def test_printed_range_garbled(output, message):
    with pytest.raises(records.RecordError, match=message):
        mismatch.printed_range(output, "ss_hot")


def test_range_check():
    mismatch.check_range(samples(-3.97372, -4.04462), (-4.0446, -3.9737))
    with pytest.raises(records.RecordError, match="run folders give"):
        mismatch.check_range(samples(3.97372, 4.04462), (-4.0446, -3.9737))


def test_judged_values(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "iip3,ss_hot,-3.78,dBm,schematic\n"
        "iip3_mismatch,ss_hot sample 1,-3.97,dBm,schematic\n"
        "iip3_mismatch,ss_hot sample 12,-4.04,dBm,schematic\n"
        "iip3_mismatch,ss_hot_bcs sample 2,-2.0,dBm,schematic\n"
    )
    assert mismatch.judged_values(tmp_path, "ss_hot") == {1: -3.97, 12: -4.04}


def test_judged_values_garbled(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\niip3_mismatch,ss_hot sample 1,-3.9x,dBm,schematic\n")
    with pytest.raises(records.RecordError, match="not a finite number"):
        mismatch.judged_values(tmp_path, "ss_hot")


def sample_folder(root, deck, log="iip3_dbm = -3.97\ngain_db = 14.09\ncubic_phase_deg = -172.6\n", index=1):
    run = root / "spec" / "twotone" / f"ss_hot_sample_{index}"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(deck)
    if log is not None:
        (run / "post.log").write_text(log)
    return root


def test_sample_read(tmp_path):
    folder = sample_folder(tmp_path, HEADER + MISMATCH_LIB + ".option seed=7\n")
    entry = mismatch.read_sample(folder, SS_HOT, 1, {1: -3.97})
    assert entry["status"] == "ok" and entry["seed"] == "7"
    assert entry["iip3_dbm"] == -3.97 and entry["cubic_phase_deg"] == -172.6


@pytest.mark.parametrize("deck, log, judged, message", [
    (HEADER + NOMINAL_LIB + ".option seed=1\n", "", {1: -3.97}, "draws no MOS mismatch"),
    (HEADER.replace("85 C", "-20 C") + MISMATCH_LIB + ".option seed=1\n", "", {1: -3.97}, "temp -20.0 for 85"),
    (HEADER + MISMATCH_LIB, "", {1: -3.97}, "sets no seed"),
    (HEADER + MISMATCH_LIB + ".option seed=1\n", None, {1: -3.97}, "post.log"),
    (HEADER + MISMATCH_LIB + ".option seed=1\n", "iip3_dbm = -3.97\n", {1: -3.97}, "lacks gain_db"),
    (HEADER + MISMATCH_LIB + ".option seed=1\n", "", {}, "judged no iip3_mismatch"),
    (HEADER + MISMATCH_LIB + ".option seed=1\n", "", {1: 3.97}, "values.csv has 3.97"),
])
def test_sample_refused(tmp_path, deck, log, judged, message):
    default = "iip3_dbm = -3.97\ngain_db = 14.09\ncubic_phase_deg = -172.6\n"
    folder = sample_folder(tmp_path, deck, default if log == "" else log)
    entry = mismatch.read_sample(folder, SS_HOT, 1, judged)
    assert entry["status"].startswith("no figure") and "iip3_dbm" not in entry
    assert message in entry["status"]


def test_sample_folder_missing(tmp_path):
    entry = mismatch.read_sample(tmp_path, SS_HOT, 3, {3: -3.97})
    assert "ss_hot_sample_3/run.sp" in entry["status"] and "iip3_dbm" not in entry
