import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from measure import common, twotone
from model import bench, fit

# WHOLE-LNA PROBES
# Input to output, each with the block whose share ends at that node. The inner names
# follow the instances of circuits/lna.spice and the nets of circuits/buffer.spice.
NODES = [
    ("v(rfin)", "cg_stage"),
    ("v(xdut.cg_out)", "cg_stage"),
    ("v(xdut.gain_out)", "gain_stage"),
    ("v(xdut.xbuf.gate)", "buffer"),
    ("v(xdut.xbuf.src)", "buffer"),
    ("v(rfout)", "buffer"),
]
BLOCKS = ("cg_stage", "gain_stage", "buffer")
SIDES = ("low", "high")
GAIN_OUT = "v(xdut.gain_out)"  # gain stage output inside gain_block, benches/model_gain.sp
RECORD = "block_map.json"


# CUBICS REFERRED TO THE SOURCE EMF
def refer(k3, drive_gain):
    """A block's cubic, taken from its own drive over to the source EMF."""
    return k3 * abs(drive_gain) ** 2


def describe(k3):
    return {
        "real": float(np.real(k3)),
        "imag": float(np.imag(k3)),
        "magnitude": float(abs(k3)),
        "phase_deg": float(np.degrees(np.angle(k3))),
        "iip3_dbm": float(fit.iip3_dbm(k3)),
    }


def block_shares(cubics, drive_gains):
    """Each block's cubic pair at the block products, carried to the LNA's own products and
    referred to the source EMF, with their sum, by side (low, high)."""
    missing = [name for name in BLOCKS if name not in cubics]
    if missing:
        raise bench.BenchError(f"no block run for {', '.join(missing)}")
    missing = [name for name in cubics if name not in drive_gains]
    if missing:
        raise bench.BenchError(f"no drive gain for {', '.join(missing)}")
    shares = {}
    for side, product in zip(SIDES, bench.PRODUCTS):
        shares[side] = {name: refer(bench.at_product(pair, product), drive_gains[name]) for name, pair in cubics.items()}
        shares[side]["sum"] = sum(shares[side][name] for name in BLOCKS)
    return shares


def worse_side(pair):
    return SIDES[int(abs(pair[1]) > abs(pair[0]))]


# IN-SITU SPLIT
def node_cubics(path, nodes, tones, emf, window):
    """Cumulative cubic pair at each node, referred to the source EMF."""
    time, vectors = common.read_table(path, "time", real=nodes)
    span = common.last_window(time, window)
    low, high = sorted(tones)
    cubics = {}
    for node in nodes:
        found = common.phasors(vectors[node][span], window, [low, high, 2 * low - high, 2 * high - low])
        cubics[node] = fit.cubic(*found, emf)
    return cubics


def in_situ(cumulative, nodes=NODES):
    """Each node's step over the one before it, and each block's share, for one side."""
    steps, shares = {}, {}
    previous = 0
    reached = {}
    for node, block in nodes:
        steps[node] = cumulative[node] - previous
        previous = cumulative[node]
        reached[block] = cumulative[node]
    before = 0
    for block in BLOCKS:
        if block not in reached:
            raise bench.BenchError(f"no probe node closes {block}")
        shares[block] = reached[block] - before
        before = reached[block]
    return steps, shares


def probe(deck, nodes, name):
    """Saves the nodes in a composed deck and writes them beside its own output."""
    lines = deck.read_text().splitlines()
    runs = [index for index, line in enumerate(lines) if line.strip().lower().startswith("tran ")]
    if len(runs) != 1:
        raise bench.BenchError(f"{deck} holds {len(runs)} tran lines, expected one")
    listed = " ".join(nodes)
    index = runs[0]
    lines[index:index + 1] = [f"save {listed}", lines[index], f"wrdata {name} {listed}"]
    deck.write_text("\n".join(lines) + "\n")


# BLOCK RUNS
def source_fit_error(frequency, admittance, rlc):
    fitted = fit.parallel_rlc_admittance(frequency, **rlc)
    return float(np.max(abs(fitted - admittance) / abs(admittance)))


def gain_port(folder, header, source, currents):
    """Open-circuit transfer of the gain stage at 4 GHz, from the CG's open-circuit voltage to
    gain_out with the buffer split off, and the gain stage's output as a parallel R, L, C."""
    step = folder / "gain_port"
    params = {"source_r": source["r"], "source_l": source["l"], "source_c": source["c"], **currents}
    bench.compose("benches/model_gain_port.sp", step, header, params=params)
    bench.simulate(step, ["gain_open.dat", "gain_output.dat"])
    frequency, opened = common.read_table(step / "gain_open.dat", "frequency", complex=["v(gain_out)"])
    _, output = common.read_table(step / "gain_output.dat", "frequency", complex=["v(gain_out)"])

    # One ampere into the Norton source is 1 / Y of open-circuit voltage.
    transfer = opened["v(gain_out)"] * fit.parallel_rlc_admittance(frequency, **source)
    admittance = 1 / output["v(gain_out)"]
    rlc = fit.parallel_rlc(frequency, admittance)
    centre = int(np.argmin(abs(frequency - 4e9)))
    return abs(transfer[centre]), rlc, source_fit_error(frequency, admittance, rlc)


def buffer_cubic(folder, header, source, drive, currents):
    step = folder / "buffer"
    norton = drive * abs(fit.parallel_rlc_admittance(4e9, **source))
    params = {"norton_amp": norton, "source_r": source["r"], "source_l": source["l"], "source_c": source["c"], **currents}
    bench.compose("benches/model_buffer.sp", step, header, params=params)
    bench.simulate(step, ["buffer_twotone.dat"])
    path = step / "buffer_twotone.dat"
    return bench.block_cubic(path, "v(rfout)", drive), bench.block_cubic(path, "v(buffer_in)", drive)


def whole_lna(folder, header, nodes, name, tones, overrides=None):
    """The whole LNA's two-tone with its inner nodes saved: the post's figures and each
    node's cumulative cubic pair."""
    step = folder / name
    bench.compose("benches/twotone.sp", step, header, overrides=overrides)
    probe(step / "run.sp", nodes, "nodes.dat")
    bench.simulate(step, ["twotone.dat", "nodes.dat"])
    options = twotone.options()
    figures = twotone.measure(options.parse_args(["--dir", str(step)]), step)
    written = twotone.read_tones(step / "tones.txt")
    pair = sorted((written["tone1_hz"], written["tone2_hz"]))
    if not np.allclose(pair, tones, rtol=1e-9):
        raise bench.BenchError(f"{name} ran at {pair[0]:.6g} and {pair[1]:.6g} Hz, not at {tones[0]:.6g} and {tones[1]:.6g} Hz")
    cubics = node_cubics(step / "nodes.dat", nodes, pair, written["tone_emf_v"], options.get_default("window"))
    return {name: float(value) for name, value in figures.items() if not isinstance(value, str)}, cubics


def split_by_side(cubics):
    steps, blocks = {}, {}
    for index, side in enumerate(SIDES):
        steps[side], blocks[side] = in_situ({node: pair[index] for node, pair in cubics.items()})
    return steps, blocks


def account(shares, whole, whole_block_tones):
    """The gap between the sum of the block shares and the whole LNA, at one product, in
    three parts that add up to it exactly."""
    joined = shares["cg_stage"] + shares["gain_and_buffer"]
    parts = {
        "split_at_gain_out": shares["sum"] - joined,
        "split_at_cg_out": joined - whole_block_tones,
        "tone_spacing": whole_block_tones - whole,
    }
    parts["total"] = shares["sum"] - whole
    return parts


# MAP
def block_map(folder, header, code):
    dc = bench.operating_points(folder, header)
    _, currents = bench.block_currents(dc, code)
    source, load, open_gain, norton = bench.split_at_cg(folder, header, currents)

    cg = bench.cg_cubic(folder, header, load, currents)
    folders, drive = bench.gain_twotones(folder, header, source, norton, currents, [code])
    path = folders[code] / f"gain_twotone_{code}.dat"
    gain, gain_input, gain_and_buffer = (bench.block_cubic(path, node, drive) for node in (GAIN_OUT, "v(gain_in)", "v(rfout)"))

    transfer, gain_source, gain_source_error = gain_port(folder, header, source, currents)
    buffer_drive = bench.TONE_EMF * open_gain * transfer
    buffer, buffer_input = buffer_cubic(folder, header, gain_source, buffer_drive, currents)

    # The cubics at each block's own input show how much of its share its nonlinear input
    # admittance makes on the source impedance, which the whole LNA puts on the block before.
    drive_gains = {"cg_stage": 1.0, "gain_stage": open_gain, "buffer": open_gain * transfer}
    drive_gains.update({"gain_input": open_gain, "buffer_input": drive_gains["buffer"], "gain_and_buffer": open_gain})
    cubics = {
        "cg_stage": cg,
        "gain_stage": gain,
        "buffer": buffer,
        "gain_input": gain_input,
        "buffer_input": buffer_input,
        "gain_and_buffer": gain_and_buffer,
    }
    shares = block_shares(cubics, drive_gains)

    # The whole LNA at its own tones, and at the block tones with the same window, so that
    # the tone spacing can be told apart from the split.
    probes = [node for node, _ in NODES]
    figures, nodes = whole_lna(folder, header, probes, "twotone", bench.TONES)
    low, high = bench.BLOCK_TONES
    spacing = {"spacing_mhz": (high - low) / 1e6, "centre_mhz": (high + low) / 2e6}
    wide_figures, wide = whole_lna(folder, header, probes, "twotone_block_tones", bench.BLOCK_TONES, spacing)
    steps, situ = split_by_side(nodes)
    wide_steps, wide_situ = split_by_side(wide)

    accounts = {}
    for index, side in enumerate(SIDES):
        carried = bench.at_product(wide["v(rfout)"], bench.PRODUCTS[index])
        accounts[side] = account(shares[side], nodes["v(rfout)"][index], carried)

    def pair(value):
        return [float(np.real(value)), float(np.imag(value))]

    def by_side(table):
        return {side: {name: pair(value) for name, value in table[side].items()} for side in SIDES}

    def pairs(table):
        return {side: {name: pair(value[index]) for name, value in table.items()} for index, side in enumerate(SIDES)}

    return {
        "code": code,
        "side": worse_side(nodes["v(rfout)"]),
        "products_hz": dict(zip(SIDES, bench.PRODUCTS)),
        "block_products_hz": dict(zip(SIDES, (2 * low - high, 2 * high - low))),
        "drive_gain": drive_gains,
        "block_cubics": pairs(cubics),
        "shares": by_side(shares),
        "whole": figures,
        "nodes": pairs(nodes),
        "steps": by_side(steps),
        "in_situ": by_side(situ),
        "whole_block_tones": wide_figures,
        "nodes_block_tones": pairs(wide),
        "steps_block_tones": by_side(wide_steps),
        "in_situ_block_tones": by_side(wide_situ),
        "account": by_side(accounts),
        "node_blocks": dict(NODES),
        "fits": {
            "cg_source": source,
            "gain_load": load,
            "gain_source": gain_source,
            "gain_source_error": gain_source_error,
            "cg_open_gain": open_gain,
            "gain_open_transfer": transfer,
            "gain_drive_v": drive,
            "buffer_drive_v": buffer_drive,
        },
    }


def printed(record):
    side = record["side"]
    figures = {
        "product_ghz": record["products_hz"][side] / 1e9,
        "whole_iip3_dbm": record["whole"]["iip3_dbm"],
    }
    groups = [("whole", record["nodes"][side]["v(rfout)"]), ("sum", record["shares"][side]["sum"])]
    groups += [(name, record["shares"][side][name]) for name in BLOCKS]
    groups += [(f"in_situ_{name}", record["in_situ"][side][name]) for name in BLOCKS]
    for name, (real, imag) in groups:
        figures[f"{name}_k3_real"] = real
        figures[f"{name}_k3_imag"] = imag
    return figures


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m model.block_map").parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
            raise bench.BenchError("SIGNOFF_DIR is not a folder")
        header = bench.transistor_header(folder)
        record = {
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            **block_map(folder, header, bench.committed_code()),
        }
        figures = printed(record)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise bench.BenchError(f"{name} is not finite")
    except (bench.BenchError, fit.FitError, common.MeasureError, KeyError, ValueError) as error:
        print(f"model.block_map: {error}", file=sys.stderr)
        return 1

    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
