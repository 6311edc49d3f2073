import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import common, noise, power, sparam, twotone
from model import fit

ROOT = Path(__file__).resolve().parents[1]
BAND = (3.1e9, 4.8e9)
POLE_SPAN = (1e9, 12e9)
TONE_EMF = 0.02  # -30 dBm available from 50 ohm
TONES = (3.99e9, 4.01e9)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
BLOCK_TONES = (3.95e9, 4.05e9)
BLOCK_WINDOW = 20e-9
BLOCK_STEP = 8e-12
BLOCK_SETTLE = 5e-9
OFF_WINDOW = (1.7e-6, 1.8e-6)  # after en falls, the window of benches/power.sp
SHAPE = ("series", "shunt", "coil", "capacitor")


class BenchError(RuntimeError):
    pass


# GAIN MODES
class Mode(NamedTuple):
    suffix: str             # of step folders and figure names
    prefix: str             # of the model's parameters
    gain_lo: int
    tone_dbm: float         # available power of each tone
    block_tones: tuple      # of the block two-tones, whole cycles of the window
    block_window: float
    block_step: float

    @property
    def tone_emf(self):
        return TONE_EMF * 10 ** ((self.tone_dbm + 30) / 20)

    def overrides(self, whole=False):
        """.param values of the mode, and for a whole-LNA two-tone its level."""
        values = {"gain_lo": 1} if self.gain_lo else {}
        if whole and self.tone_dbm != -30:
            values["tone_dbm"] = self.tone_dbm
        return values

    def block_overrides(self):
        """.param values of the block two-tone decks, which settle for 5 ns before the window."""
        return {
            **self.overrides(),
            "tone_low": self.block_tones[0],
            "tone_high": self.block_tones[1],
            "tran_step": self.block_step,
            "tran_stop": self.block_window + BLOCK_SETTLE,
        }


HIGH = Mode("", "", 0, -30.0, BLOCK_TONES, BLOCK_WINDOW, BLOCK_STEP)

# The low-gain block runs take tones 200 MHz apart, so that a 10 ns window is coherent,
# and a 12.5 ps step, to hold the bench's cost. At tt this moved the model's low-gain
# IIP3 by 0.02 dB against runs set up as the high-gain ones, in 41 % of their iterations.
LOW = Mode("_lo", "lo_", 1, -20.0, (3.9e9, 4.1e9), 10e-9, 12.5e-12)


# DECKS
def compose(deck, folder, header, params=None, variables=None, model=False, overrides=None):
    """Writes folder/run.sp from a project deck with the corner's header in front.

    params are new .param lines. overrides replace values of every .param line that the
    deck or its included fixtures under benches/ hold, which those fixtures are copied in
    for. The model's decks take their reference feed from benches/model_blocks.inc.
    """
    overrides = dict(overrides or {})
    lines = (ROOT / deck).read_text().splitlines()
    out = [lines[0], f".include {header}"]
    out += [f".param {name}={value:.12g}" for name, value in (params or {}).items()]
    expanded = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(benches/\S+\.inc)\s*$", line, re.IGNORECASE)
        if match and model and match.group(1) == "benches/reference.inc":
            expanded += [f".include {ROOT / 'benches' / 'model_blocks.inc'}", "Xfeed vdd_pin iref model_reference"]
        elif match and overrides:
            expanded += (ROOT / match.group(1)).read_text().splitlines()
        else:
            expanded.append(line)
    replaced = set()
    for line in expanded:
        if line.lower().startswith(".param"):
            for name, value in overrides.items():
                line, count = re.subn(rf"\b{name}\s*=\s*[^\s]+", f"{name}={value:.12g}", line)
                if count:
                    replaced.add(name)
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            path = match.group(1)
            if model and path == "circuits/lna.spice":
                line = f".include {ROOT / 'model' / 'lna_model.spice'}\n.include lna_fit.inc"
            elif model and path == "circuits/gain_stage.spice":
                continue
            elif not Path(path).is_absolute():
                line = f".include {ROOT / path}"
        out.append(line)
        if line.strip().lower() == ".control":
            if model:
                out.append("pre_osdi lna.osdi")
            for name, values in (variables or {}).items():
                out.append(f"set {name} = ( {' '.join(str(value) for value in values)} )")
    missing = [name for name in overrides if name not in replaced]
    if missing:
        raise BenchError(f"{deck} holds no .param for {', '.join(missing)}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(out) + "\n")


def start(folder):
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(folder, outputs, started):
    process, log = started
    returncode = process.wait()
    log.close()
    text = (folder / "run.log").read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {returncode})")
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise BenchError(f"{folder}/run.log line {number}: {line.strip()}")
    try:
        common.check_log(folder)
    except common.MeasureError as error:
        raise BenchError(f"{folder}: {error}") from None
    for name in outputs:
        if not (folder / name).is_file():
            raise BenchError(f"{folder} wrote no {name}")
    return text


def simulate(folder, outputs):
    return finish(folder, outputs, start(folder))


def transistor_header(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    combined = folder / "transistors.spice"
    combined.write_text(f".include {header}\n.include {netlist}\n")
    return combined


def model_header(folder, vdd, temperature):
    path = folder / "model_header.spice"
    path.write_text(f".param vdd={vdd:.6g}\n.temp {temperature:.6g}\n")
    return path


# BLOCK RUNS
def operating_points(folder, header):
    step = folder / "dc"
    compose("benches/model_dc.sp", step, header)
    table_path = step / "model_dc.txt"
    table_path.unlink(missing_ok=True)  # the deck appends, one line a code
    simulate(step, ["model_dc.txt"])
    rows = {}
    for number, line in enumerate(table_path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 6:
                raise ValueError
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"model_dc.txt line {number} does not parse: {line}") from None
        code = int(values[0])
        if code in rows:
            raise BenchError(f"model_dc.txt holds code {code} twice")
        rows[code] = values[1:]
    if sorted(rows) != list(range(16)):
        raise BenchError(f"operating points for codes {sorted(rows)}, expected 0 to 15")
    table = np.array([rows[code] for code in range(16)])
    return {
        "code": np.arange(16),
        "idd": table[:, 0],
        "irep": table[:, 1],
        "cg_current": table[:, 2],
        "gain_current": table[:, 3],
        "viref": table[:, 4],
    }


def sparameters(folder, header, model=False):
    """Both sweeps of benches/sparam.sp, high gain then low gain, as {mode: network}."""
    step = folder / ("model_sparam" if model else "sparam")
    compose("benches/sparam.sp", step, header, model=model)
    simulate(step, ["sparam.s2p", "sparam_lo.s2p"])
    networks = {HIGH: sparam.read_network(step / "sparam.s2p"), LOW: sparam.read_network(step / "sparam_lo.s2p")}
    for network in networks.values():
        common.band(network.f, *BAND, "band")
    return networks


def in_band(network):
    inside = common.band(network.f, *BAND, "band")
    return network.f[inside], network.s[inside]


def sparam_figures(network, mode=HIGH):
    _, s = in_band(network)
    return {
        f"s21{mode.suffix}_db": float(20 * np.log10(abs(s[:, 1, 0])).min()),
        f"s11{mode.suffix}_db": float(20 * np.log10(abs(s[:, 0, 0])).max()),
        f"s22{mode.suffix}_db": float(20 * np.log10(abs(s[:, 1, 1])).max()),
    }


def noise_figure(folder, header, model=False, mode=HIGH, name=None):
    step = folder / (name or (("model_noise" if model else "noise") + mode.suffix))
    compose("benches/noise.sp", step, header, model=model, overrides=mode.overrides())
    simulate(step, ["noise.dat"])
    args = noise.options().parse_args(["--dir", str(step)])
    return noise.measure(args, step)["nf_db"]


def whole_twotone(folder, header, model=False, overrides=None, name=None, mode=HIGH):
    step = folder / (name or (("model_twotone" if model else "twotone") + mode.suffix))
    overrides = {**mode.overrides(whole=True), **(overrides or {})}
    compose("benches/twotone.sp", step, header, model=model, overrides=overrides)
    simulate(step, ["twotone.dat"])
    args = twotone.options().parse_args(["--dir", str(step)])
    return twotone.measure(args, step)


def read_off_current(step):
    """Supply current averaged over OFF_WINDOW after en falls, in A."""
    t_off = common.read_values(step / "steps.txt", ("t_off",))["t_off"]
    time, vectors = common.read_table(step / "off.dat", "time", real=["i(vsupply)"])
    start, stop = (t_off + edge for edge in OFF_WINDOW)
    if time[0] > t_off or time[-1] < stop * (1 - 1e-9):
        raise common.MeasureError(
            f"off.dat runs from {time[0]:.6g} to {time[-1]:.6g} s, not over {t_off:.6g} to {stop:.6g} s"
        )

    # The supply source's current is negative while it delivers.
    return -power.average(time, vectors["i(vsupply)"], start, min(stop, time[-1]))


def off_current(folder, header, model=False):
    step = folder / ("model_off" if model else "off")
    compose("benches/model_off.sp", step, header, model=model)
    simulate(step, ["off.dat", "steps.txt"])
    return read_off_current(step)


def split_impedances(folder, header, currents, mode=HIGH):
    step = folder / ("port" + mode.suffix)
    compose("benches/model_port.sp", step, header, params=currents, overrides=mode.overrides())
    simulate(step, ["cg_open.dat", "cg_output.dat", "gain_input.dat"])
    frequency, open_voltage = common.read_table(step / "cg_open.dat", "frequency", complex=["v(cg_out)"])
    _, output = common.read_table(step / "cg_output.dat", "frequency", complex=["v(cg_out)"])
    _, admittance = common.read_table(step / "gain_input.dat", "frequency", complex=["yin"])
    return frequency, open_voltage["v(cg_out)"], output["v(cg_out)"], admittance["yin"]


def block_phasors(path, node, tones=BLOCK_TONES, window=BLOCK_WINDOW):
    time, vectors = common.read_table(path, "time", real=[node])
    samples = vectors[node][common.last_window(time, window)]
    low, high = tones
    return common.phasors(samples, window, [low, high, 2 * low - high, 2 * high - low])


def block_cubic(path, node, drive, tones=BLOCK_TONES, window=BLOCK_WINDOW):
    return fit.cubic(*block_phasors(path, node, tones, window), drive)


def at_product(pair, product, tones=BLOCK_TONES):
    """Cubics of the block products (low, high) carried along a line to another product."""
    low, high = tones
    blocks = (2 * low - high, 2 * high - low)
    share = (product - blocks[0]) / (blocks[1] - blocks[0])
    return pair[0] + (pair[1] - pair[0]) * share


def cg_cubic(folder, header, load, currents, mode=HIGH):
    step = folder / ("cg" + mode.suffix)
    params = {"tone_emf": mode.tone_emf, "load_r": load["r"], "load_l": load["l"], "load_c": load["c"], **currents}
    compose("benches/model_cg.sp", step, header, params=params, overrides=mode.block_overrides())
    simulate(step, ["cg_twotone.dat"])
    return block_cubic(step / "cg_twotone.dat", "v(cg_out)", mode.tone_emf, mode.block_tones, mode.block_window)


def gain_twotones(folder, header, source, norton, currents, codes, mode=HIGH):
    """Runs the gain-stage two-tone at each code, and gives each code's folder and the drive
    of each tone."""
    # The codes run side by side, one ngspice each, since they are the longest steps of the
    # fit and the planted model fault runs the fit on one core at each corner in turn.
    step = folder / ("gain" + mode.suffix)
    params = {"norton_amp": norton, "source_r": source["r"], "source_l": source["l"], "source_c": source["c"], **currents}
    folders = {code: step / f"code_{code}" for code in codes}
    for code, place in folders.items():
        compose(
            "benches/model_gain.sp", place, header, params=params, variables={"fit_codes": [code]},
            overrides=mode.block_overrides(),
        )
    started = {code: start(place) for code, place in folders.items()}
    for code, place in folders.items():
        finish(place, [f"gain_twotone_{code}.dat"], started[code])

    # The drive of each tone is the Norton source's open-circuit voltage.
    return folders, norton * abs(1 / fit.parallel_rlc_admittance(4e9, **source))


def gain_cubics(folder, header, source, norton, currents, codes, mode=HIGH):
    folders, drive = gain_twotones(folder, header, source, norton, currents, codes, mode)
    return {
        code: block_cubic(folders[code] / f"gain_twotone_{code}.dat", "v(rfout)", drive, mode.block_tones, mode.block_window)
        for code in codes
    }


def split_at_cg(folder, header, currents, mode=HIGH):
    """The CG's output as a parallel R, L, C source, the gain stage's input as one, the CG's
    open-circuit gain from the source EMF at 4 GHz and the Norton current of one tone."""
    port_frequency, open_voltage, output_impedance, gain_admittance = split_impedances(folder, header, currents, mode)
    source = fit.parallel_rlc(port_frequency, 1 / output_impedance)
    load = fit.parallel_rlc(port_frequency, gain_admittance)
    centre = int(np.argmin(abs(port_frequency - 4e9)))
    open_gain = abs(open_voltage[centre])
    norton = mode.tone_emf * open_gain * abs(fit.parallel_rlc_admittance(4e9, **source))
    return source, load, open_gain, norton


def block_currents(dc, code):
    index = int(np.flatnonzero(dc["code"] == code)[0])
    return index, {"cg_current": dc["cg_current"][index], "gain_current": dc["gain_current"][index]}


# FIT
def fit_ports(network, reference=None):
    """Port networks and band poles of one mode. Given the poles of another mode, the fit
    also tries those poles with the gain alone refitted, and keeps whichever fits better."""
    frequency, s = in_band(network)
    z_in = 50 * (1 + s[:, 0, 0]) / (1 - s[:, 0, 0])
    z_out = 50 * (1 + s[:, 1, 1]) / (1 - s[:, 1, 1])
    port_in = fit.port_network(frequency, z_in)
    port_out = fit.port_network(frequency, z_out)

    # Open-circuit gain behind the output network, from rfin, taken through the fitted
    # port networks, so that the model's S21 carries no error of the port fits. The span
    # around the band only keeps the pole pairs from peaking out of band.
    span = common.band(network.f, *POLE_SPAN, "pole span")
    z_in_fit = fit.port_impedance(network.f[span], *(port_in[key] for key in SHAPE))
    z_out_fit = fit.port_impedance(network.f[span], *(port_out[key] for key in SHAPE))
    response = network.s[span, 1, 0] * (50 + z_out_fit) * (z_in_fit + 50) / (2 * 50 * z_in_fit)
    return port_in, port_out, fit.pole_fit(network.f[span], response, BAND, reference)


def fit_cubic(folder, header, dc, committed, currents, fit_codes, z_in_4g, mode):
    """The cubic law of one mode against the replica current, referred to the model's input pin."""
    source, load, open_gain, norton = split_at_cg(folder, header, currents, mode)
    k3_cg = cg_cubic(folder, header, load, currents, mode)
    k3_gain = gain_cubics(folder, header, source, norton, currents, fit_codes, mode)

    # Cubic referred to the source EMF, then to the model's input pin. Near the null the
    # residue moves fast with frequency, so the cubics of the block products (3.85 and
    # 4.15 GHz in high gain) are carried along a line to the products of the 3.99 and
    # 4.01 GHz tones.
    irep = [dc["irep"][c] for c in fit_codes]
    degree = min(2, len(fit_codes) - 1)
    laws = {}
    for side, product in zip(("low", "high"), PRODUCTS):
        total = [
            at_product([k3_cg[n] + open_gain**2 * k3_gain[c][n] for n in (0, 1)], product, mode.block_tones)
            for c in fit_codes
        ]
        laws[side] = fit.polynomial(irep, np.array(total), degree)
    at_code = {side: fit.evaluate(laws[side], dc["irep"][committed]) for side in laws}
    side = max(at_code, key=lambda name: abs(at_code[name]))
    pin = abs(z_in_4g / (z_in_4g + 50)) ** 2
    k3 = np.concatenate([laws[side], np.zeros(3 - len(laws[side]))]) / pin
    details = {
        "cubic_side": side,
        "predicted_iip3_dbm": {name: float(fit.iip3_dbm(value)) for name, value in at_code.items()},
        "cg_k3": [k3_cg[0].real, k3_cg[0].imag, k3_cg[1].real, k3_cg[1].imag],
        "gain_k3": {str(c): [k3_gain[c][0].real, k3_gain[c][0].imag, k3_gain[c][1].real, k3_gain[c][1].imag] for c in fit_codes},
        "cg_open_gain": open_gain,
        "cg_source": source,
        "gain_load": load,
    }
    return k3, details


def fit_mode(folder, header, network, dc, committed, currents, fit_codes, mode, reference=None):
    """Parameters of one gain mode under their names in the high-gain set, with the poles
    and the fit's details."""
    port_in, port_out, poles = fit_ports(network, reference)
    nf_db = noise_figure(folder, header, mode=mode)
    z_in_4g = fit.port_impedance(4e9, *(port_in[key] for key in SHAPE))
    k3, details = fit_cubic(folder, header, dc, committed, currents, fit_codes, z_in_4g, mode)
    params = {
        "rin_series": port_in["series"],
        "rin_shunt": port_in["shunt"],
        "lin_shunt": port_in["coil"],
        "cin_shunt": port_in["capacitor"],
        "rout_series": port_out["series"],
        "rout_shunt": port_out["shunt"],
        "lout_shunt": port_out["coil"],
        "cout_shunt": port_out["capacitor"],
        "gain": poles["gain"],
        "f_low": poles["f_low"],
        "q_low": poles["q_low"],
        "f_high": poles["f_high"],
        "q_high": poles["q_high"],
        "k3_real0": k3[0].real,
        "k3_real1": k3[1].real,
        "k3_real2": k3[2].real,
        "k3_quad0": k3[0].imag,
        "k3_quad1": k3[1].imag,
        "k3_quad2": k3[2].imag,
        "noise_density": fit.noise_density(nf_db, z_in_4g),
        "noise_target_db": nf_db,
    }
    details.update({
        "port_in_error_ohm": port_in["max_error_ohm"],
        "port_out_error_ohm": port_out["max_error_ohm"],
        "band_error_db": poles["max_error_db"],
        "band_fit": poles["kind"],
    })
    figures = {f"transistor_{name}": value for name, value in sparam_figures(network, mode).items()}
    figures[f"transistor_nf{mode.suffix}_db"] = nf_db
    return params, poles, details, figures


def fit_model(folder, header, code, fit_codes, modes):
    dc = operating_points(folder, header)
    committed, currents = block_currents(dc, code)
    networks = sparameters(folder, header)
    high, poles, details, transistor = fit_mode(folder, header, networks[HIGH], dc, committed, currents, fit_codes, HIGH)
    # In low gain the cubic moves faster with the code near the committed one, so its law
    # runs through the committed code and the two ends of the fit codes.
    low_codes = sorted({min(fit_codes), code, max(fit_codes)})
    if LOW in modes:
        low, _, low_details, low_transistor = fit_mode(
            folder, header, networks[LOW], dc, committed, currents, low_codes, LOW, reference=poles
        )
        idd_off = off_current(folder, header)

    dac = np.polyfit(dc["code"], dc["irep"], 1)
    supply = np.polyfit(dc["code"], dc["idd"], 1)
    params = {name: value for name, value in high.items() if not name.startswith("noise")}
    params.update({
        "irep_base": dac[1],
        "irep_step": dac[0],
        "noise_density": high["noise_density"],
        "noise_target_db": high["noise_target_db"],
        "idd_base": supply[1],
        "idd_step": supply[0],
        "riref": dc["viref"][committed] / 100e-6,
    })
    details.update({
        "fit_codes": list(fit_codes),
        "dac_error_a": float(np.abs(np.polyval(dac, dc["code"]) - dc["irep"]).max()),
        "idd_error_a": float(np.abs(np.polyval(supply, dc["code"]) - dc["idd"]).max()),
        "irep": dc["irep"].tolist(),
        "idd": dc["idd"].tolist(),
    })
    if LOW in modes:
        params.update({LOW.prefix + name: value for name, value in low.items()})
        params["idd_off"] = idd_off
        details.update({"low_fit_codes": low_codes, "low_gain": low_details})
        transistor.update(low_transistor)
        transistor["transistor_off_current_ua"] = 1e6 * idd_off
    return params, details, transistor


def model_card(params):
    values = " ".join(f"{name}={value:.10g}" for name, value in params.items())
    return f".model lna_fit lna {values}\n"


def place_model(folder, params):
    """Compiles the Verilog-A model into the run folder and writes its card."""
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on PATH")
    osdi = folder / "lna.osdi"
    done = subprocess.run(
        ["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(osdi)], capture_output=True, text=True
    )
    if done.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed: {done.stderr.strip() or done.stdout.strip()}")
    (folder / "lna_fit.inc").write_text(model_card(params))


def run_model(folder, params, vdd, temperature, modes):
    """The model's own S-parameters, noise, two-tones and off current, each in its own
    folder, with its figures and the parameters as run."""
    params = dict(params)
    targets = {mode: params.pop(f"{mode.prefix}noise_target_db") for mode in modes}
    header = model_header(folder, vdd, temperature)
    steps = ["model_sparam", "model_off"] if LOW in modes else ["model_sparam"]
    noisy = [name + mode.suffix for name in ("model_noise", "model_twotone") for mode in modes]
    for name in steps + noisy:
        place_model(folder / name, params)
    networks = sparameters(folder, header, model=True)

    # The density from the formula misses the model's own NF by a few percent. A run at
    # the formula's density and one without noise, the bench's own floor, scale it.
    for mode in modes:
        name = f"{mode.prefix}noise_density"
        first = noise_figure(folder, header, model=True, mode=mode)
        place_model(folder / f"model_noise_floor{mode.suffix}", {**params, name: 0.0})
        floor = noise_figure(folder, header, model=True, mode=mode, name=f"model_noise_floor{mode.suffix}")
        params[name] = fit.scaled_density(params[name], targets[mode], first, floor)
    for name in noisy:
        place_model(folder / name, params)

    figures = {}
    for mode in modes:
        figures[f"model_iip3{mode.suffix}_dbm"] = whole_twotone(folder, header, model=True, mode=mode)["iip3_dbm"]
        figures.update({f"model_{name}": value for name, value in sparam_figures(networks[mode], mode).items()})
        figures[f"model_nf{mode.suffix}_db"] = noise_figure(folder, header, model=True, mode=mode)
    if LOW in modes:
        figures["model_off_current_ua"] = 1e6 * off_current(folder, header, model=True)
    return figures, params


def committed_code():
    text = (ROOT / "benches" / "trim.inc").read_text()
    match = re.search(r"^\.param\s+trim_code\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError("benches/trim.inc has no '.param trim_code=N' line")
    return int(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--compare", action="store_true", help="run the transistors' two-tone beside the model's")
    parser.add_argument("--codes", default="0,4,15", help="trim codes of the gain-stage two-tone fit")
    parser.add_argument("--high-only", action="store_true", help="fit and run high gain alone, leaving the low-gain and off parameters at their defaults")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
            raise BenchError("SIGNOFF_DIR is not a folder")
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        code = committed_code()
        fit_codes = sorted({int(value) for value in args.codes.split(",")})
        header = transistor_header(folder)

        modes = (HIGH,) if args.high_only else (HIGH, LOW)
        params, details, transistor = fit_model(folder, header, code, fit_codes, modes)
        model, params = run_model(folder, params, vdd, temperature, modes)
        found = {**model, **transistor}
        names = []
        for mode in modes:
            names.append(f"model_iip3{mode.suffix}_dbm")
            names += [
                f"{side}_{name}{mode.suffix}_db" for name in ("s21", "s11", "s22", "nf") for side in ("model", "transistor")
            ]
        if LOW in modes:
            names += ["model_off_current_ua", "transistor_off_current_ua"]
        figures = {name: found[name] for name in names}
        if args.compare:
            for mode in modes:
                measured = whole_twotone(folder, header, mode=mode)["iip3_dbm"]
                figures[f"transistor_iip3{mode.suffix}_dbm"] = measured
                figures[f"iip3{mode.suffix}_error_db"] = abs(figures[f"model_iip3{mode.suffix}_dbm"] - measured)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise BenchError(f"{name} is not finite")
    except (BenchError, fit.FitError, common.MeasureError, KeyError, ValueError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": vdd,
        "temp": temperature,
        "code": code,
        "params": {name: float(value) for name, value in params.items()},
        "figures": {name: float(value) for name, value in figures.items()},
        "fit": details,
    }
    (folder / "model_params.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    (folder / "lna_fit.inc").write_text(model_card(params))
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
