import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import common
from model import bench, block_map, fit

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import records  # noqa: E402

import block_map as map_record  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
EMF = 0.02
STEP = 8e-12

# Three memoryless stages with complex cubics, and linear nodes between them
CG = (1.3, -0.3 + 0.05j)
GAIN = (6.9, 0.9 - 0.1j)
BUFFER = (0.7, -0.05 - 0.01j)


def stage(x, gain, k3):
    # The quadrature part of the cubic acts on the Hilbert pair of x^3, which is exact for
    # the products next to the tones.
    cube = x**3
    spectrum = np.fft.rfft(cube)
    spectrum[1:] *= -1j
    return gain * (x + k3.real * cube - k3.imag * np.fft.irfft(spectrum, x.size))


def cascade(tones, amplitude, window):
    points = round(window / STEP)
    time = np.arange(points) * STEP
    source = amplitude * (np.cos(2 * np.pi * tones[0] * time) + np.cos(2 * np.pi * tones[1] * time + 0.4))
    cg_out = stage(source, *CG)
    gain_out = stage(cg_out, *GAIN)
    src = stage(gain_out, *BUFFER)
    nodes = {
        "v(rfin)": 0.5 * source,
        "v(xdut.cg_out)": cg_out,
        "v(xdut.gain_out)": gain_out,
        "v(xdut.xbuf.gate)": 0.98 * gain_out,
        "v(xdut.xbuf.src)": src,
        "v(rfout)": 0.9 * src,
    }
    return time, nodes


def write_table(path, time, vectors):
    # one period more than the window, closed on its first sample, as a transient ends
    time = np.append(time, time[-1] + STEP)
    names = list(vectors)
    columns = [np.append(vectors[name], vectors[name][0]) for name in names]
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{value:.15e}" for value in values) for values in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def whole(tmp_path):
    time, nodes = cascade(bench.TONES, EMF, 100e-9)
    path = tmp_path / "nodes.dat"
    write_table(path, time, nodes)
    probes = [node for node, _ in block_map.NODES]
    return block_map.node_cubics(path, probes, bench.TONES, EMF, 100e-9)


def referred():
    return {
        "cg_stage": CG[1],
        "gain_stage": GAIN[1] * CG[0] ** 2,
        "buffer": BUFFER[1] * (CG[0] * GAIN[0]) ** 2,
    }


def test_cascade_in_situ_shares(whole):
    for index in (0, 1):
        steps, shares = block_map.in_situ({node: pair[index] for node, pair in whole.items()})
        for name, value in referred().items():
            assert shares[name] == pytest.approx(value, rel=2e-2, abs=2e-3)
        assert abs(steps["v(rfin)"]) < 1e-6
        assert abs(steps["v(xdut.xbuf.gate)"]) < 1e-6
        assert whole["v(rfout)"][index] == pytest.approx(sum(referred().values()), rel=2e-2)


def test_cascade_block_runs_add_up(tmp_path, whole):
    # Each stage run alone at the block tones from its drive, as the block decks do
    low, high = bench.BLOCK_TONES
    points = round(bench.BLOCK_WINDOW / STEP)
    time = np.arange(points) * STEP
    cubics, drive = {}, EMF
    for name, (gain, k3) in zip(block_map.BLOCKS, (CG, GAIN, BUFFER)):
        x = drive * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time + 1.1))
        path = tmp_path / f"{name}.dat"
        write_table(path, time, {"v(out)": stage(x, gain, k3)})
        cubics[name] = bench.block_cubic(path, "v(out)", drive)
        drive *= gain
    gains = {"cg_stage": 1.0, "gain_stage": CG[0], "buffer": CG[0] * GAIN[0]}
    shares = block_map.block_shares(cubics, gains)
    for index, side in enumerate(block_map.SIDES):
        for name, value in referred().items():
            assert shares[side][name] == pytest.approx(value, rel=1e-2)
        assert shares[side]["sum"] == pytest.approx(whole["v(rfout)"][index], rel=2e-2)


def test_shares_refer_by_the_squared_drive_gain():
    # Carried from 3.85 and 4.15 GHz to 3.97 and 4.03 GHz, 0.4 and 0.6 of the way
    cubics = {"cg_stage": (1.0, 4.0), "gain_stage": (2j, 2j), "buffer": (-1.0, -1.0)}
    gains = {"cg_stage": 1.0, "gain_stage": 2.0 * np.exp(0.7j), "buffer": 3.0}
    shares = block_map.block_shares(cubics, gains)
    assert shares["low"]["cg_stage"] == pytest.approx(2.2)
    assert shares["high"]["cg_stage"] == pytest.approx(2.8)
    assert shares["low"]["gain_stage"] == pytest.approx(8j)
    assert shares["low"]["buffer"] == pytest.approx(-9.0)
    assert shares["high"]["sum"] == pytest.approx(2.8 + 8j - 9.0)


def test_shares_need_every_block_and_gain():
    cubics = {"cg_stage": (1.0, 1.0), "gain_stage": (1.0, 1.0)}
    with pytest.raises(bench.BenchError):
        block_map.block_shares(cubics, {"cg_stage": 1.0, "gain_stage": 1.0})
    cubics["buffer"] = (1.0, 1.0)
    with pytest.raises(bench.BenchError):
        block_map.block_shares(cubics, {"cg_stage": 1.0, "gain_stage": 1.0})


def test_worse_side_both_orders():
    assert block_map.worse_side((1.0, 2.0j)) == "high"
    assert block_map.worse_side((-3.0, 2.0j)) == "low"


def test_gap_parts_add_up():
    shares = {"cg_stage": 1 + 1j, "gain_stage": 2.0, "buffer": -4.0, "gain_and_buffer": -1.5 - 1j}
    shares["sum"] = shares["cg_stage"] + shares["gain_stage"] + shares["buffer"]
    parts = block_map.account(shares, -1.0 - 2.0j, -0.5 - 1.5j)
    assert parts["split_at_gain_out"] == pytest.approx(-0.5 + 1j)
    assert parts["split_at_cg_out"] == pytest.approx(0.0 + 1.5j)
    assert parts["tone_spacing"] == pytest.approx(0.5 + 0.5j)
    assert parts["total"] == pytest.approx(parts["split_at_gain_out"] + parts["split_at_cg_out"] + parts["tone_spacing"])


def test_in_situ_needs_a_node_for_every_block():
    with pytest.raises(bench.BenchError):
        block_map.in_situ({"v(rfin)": 1.0, "v(rfout)": 2.0}, [("v(rfin)", "cg_stage"), ("v(rfout)", "buffer")])


def test_probe_around_the_transient(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.control\nsave v(rfout)\ntran 8p 110n 0 8p\nwrdata twotone.dat v(rfout)\n.endc\n")
    block_map.probe(deck, ["v(rfin)", "v(rfout)"], "nodes.dat")
    lines = deck.read_text().splitlines()
    assert lines[3:6] == ["save v(rfin) v(rfout)", "tran 8p 110n 0 8p", "wrdata nodes.dat v(rfin) v(rfout)"]


@pytest.mark.parametrize("body", ["title\n.control\nop\n.endc\n", "title\ntran 8p 1n\ntran 8p 2n\n"])
def test_probe_needs_one_transient(tmp_path, body):
    deck = tmp_path / "run.sp"
    deck.write_text(body)
    with pytest.raises(bench.BenchError):
        block_map.probe(deck, ["v(rfin)"], "nodes.dat")


def test_garbled_node_table_fails(tmp_path):
    path = tmp_path / "nodes.dat"
    path.write_text("time v(rfin) v(rfout)\n0 0.1 0.2\n8e-12 0.1 x\n")
    with pytest.raises(common.MeasureError):
        block_map.node_cubics(path, ["v(rfin)", "v(rfout)"], bench.TONES, EMF, 100e-9)


def test_missing_node_fails(tmp_path):
    time, nodes = cascade(bench.TONES, EMF, 100e-9)
    del nodes["v(xdut.xbuf.src)"]
    path = tmp_path / "nodes.dat"
    write_table(path, time, nodes)
    with pytest.raises(common.MeasureError):
        block_map.node_cubics(path, [node for node, _ in block_map.NODES], bench.TONES, EMF, 100e-9)


def test_describe_gives_the_intercept():
    k3 = -4 / 3 * 1e-3 / 0.02**2 * 1j  # IM3 at -60 dBc at -30 dBm a tone
    found = block_map.describe(k3)
    assert found["iip3_dbm"] == pytest.approx(0.0, abs=1e-9)
    assert found["phase_deg"] == pytest.approx(-90.0)
    assert found["magnitude"] == pytest.approx(abs(k3))


# RECORD OF A RUN
def case():
    return json.loads((CASES / "block_map_tt.json").read_text())


def test_record_reads():
    data = case()
    record = map_record.parse_record(data, "tt")
    side = record["side"]
    whole = record["nodes"][side]["v(rfout)"]
    assert fit.iip3_dbm(whole) == pytest.approx(record["whole"][side], abs=0.1)
    total = record["shares"][side]["sum"] - whole
    assert record["account"][side]["total"] == pytest.approx(total)
    rows = map_record.table_rows("tt", record)
    assert {row["kind"] for row in rows} >= {"block", "whole", "node", "step", "in_situ", "gap", "whole_block_tones"}


def test_record_rows_write(tmp_path):
    rows = map_record.table_rows("tt", map_record.parse_record(case()))
    path = tmp_path / "block_map.csv"
    records.write_csv(path, ["test"], map_record.COLUMNS, rows, blank_ok=map_record.BLANK_OK)
    _, columns, read = records.read_csv(path)
    assert columns == map_record.COLUMNS and len(read) == len(rows)


def garble(path, value):
    data = case()
    keys = path.split("/")
    target = data
    for key in keys[:-1]:
        target = target[int(key)] if isinstance(target, list) else target[key]
    if value is KeyError:
        del target[keys[-1]]
    else:
        target[int(keys[-1]) if isinstance(target, list) else keys[-1]] = value
    return data


@pytest.mark.parametrize(
    "path, value",
    [
        ("side", "middle"),
        ("shares/high/buffer", KeyError),
        ("shares/low/sum/0", 12.0),
        ("nodes/high/v(rfout)", [1.0]),
        ("nodes/low/v(rfin)/1", "nan"),
        ("whole/iip3_dbm", float("inf")),
        ("fits/cg_open_gain", True),
        ("code", 4.5),
        ("node_blocks", {"v(rfin)": "lna"}),
    ],
)
def test_garbled_record_fails(path, value):
    with pytest.raises(records.RecordError):
        map_record.parse_record(garble(path, value))


def test_record_of_another_corner_fails():
    with pytest.raises(records.RecordError):
        map_record.parse_record(case(), "ss_hot")


def test_missing_or_unreadable_record_fails(tmp_path):
    with pytest.raises(records.RecordError):
        map_record.read_record(tmp_path / "block_map.json")
    (tmp_path / "block_map.json").write_text('{"side": "high", ')
    with pytest.raises(records.RecordError):
        map_record.read_record(tmp_path / "block_map.json")


def test_printed_figures_must_match_the_record():
    data = case()
    figures = block_map.printed(data)
    map_record.check_printed(figures, data)
    shifted = copy.deepcopy(figures)
    shifted["sum_k3_real"] *= 2
    with pytest.raises(records.RecordError):
        map_record.check_printed(shifted, data)
    del shifted["sum_k3_real"]
    with pytest.raises(records.RecordError):
        map_record.check_printed(shifted, data)


def test_configuration_lists_the_model_cells():
    config = records.load_config(map_record.CONFIG)
    benches = {entry["name"]: entry for entry in config["bench"]}
    assert benches[map_record.BENCH]["cell"] == benches["model"]["cell"]
    names = {corner["name"] for corner in config["corner"]}
    assert set(map_record.CORNERS) <= names
