#!/usr/bin/env python3
import csv
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import netlist

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "budget"
PDK = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_DIR = PDK_ROOT / PDK / "libs.tech" / "ngspice"
MODELS = NGSPICE_DIR / "models"
BOLTZMANN = 1.380649e-23

# CORNERS
CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", vdd=1.2, temp=27.0),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=1.08, temp=-20.0),
    "ss_hot": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=1.08, temp=85.0),
    "ff_cold": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", vdd=1.32, temp=-20.0),
    "ss_hot_bcs": dict(mos="mos_ss", res="res_bcs", cap="cap_bcs", vdd=1.08, temp=85.0),
}

# TABLE DEVICES
# One RF instance of each core device as drawn, at its drain and bulk bias at tt. M7 is a
# 40 um slice with its own 4 um fingers. Widths are in um and every extensive result is
# written per um of width. The low-gain switch carries no DC, because its drain sits behind
# the shunt capacitor, so its table holds only its drain admittance and noise.
DEVICES = {
    "m1": dict(length=0.13, width=18.0, fingers=9, rfmode=1, vds=1.03, vsb=0.095),  # source lifted by the 25 ohm of Ls
    "m2": dict(length=0.13, width=10.0, fingers=5, rfmode=1, vds=0.45, vsb=0.0),
    "m3": dict(length=0.13, width=10.0, fingers=5, rfmode=1, vds=0.66, vsb=0.45),
    "m4": dict(length=0.13, width=30.0, fingers=15, rfmode=1, vds=0.65, vsb=0.55),
    "m5": dict(length=0.13, width=40.0, fingers=8, rfmode=1, vds=0.45, vsb=0.0),
    "m6": dict(length=0.13, width=40.0, fingers=8, rfmode=0, vds=0.33, vsb=0.0),   # replica diode, VDS near its VGS, DC model
    "m7": dict(length=0.26, width=40.0, fingers=10, rfmode=0, vds=0.44, vsb=0.0),  # drain under the choke's DC drop
    "mlo": dict(netlist.switch(), vds=0.0, vsb=0.0),
}
MODEL = "sg13_lv_nmos"
SWITCHES = ["mlo"]

# RESISTORS
# CG tank, gain stage load, the w=1u gate bias resistors and the rppd of the low-gain
# shunts, sized as in circuits/
RESISTORS = netlist.resistors()
CMIM_SIDE = 30.0                          # um, sets the cmim area density

# SWEEP
TABLE_STEP = 0.01
TABLE_POINTS = 121                        # 0 to 1.2 V
FINE_START = -0.1
FINE_STOP = 1.3
FINE_STEP = 0.002
FIT_HALF_WIDTH = 0.06                     # two tones of 51 mV
FIT_DEGREE = 5
CAP_FREQ = 1e8
RF_FREQ = 4e9
NOISE_FREQ = 4e9
TERMINALS = ["g", "d", "s"]
PARALLEL_RUNS = 1

OP_VARIABLES = ["gm", "gds", "gmb", "sid", "vth"]

# y<terminal><driven> is the current into one terminal per volt on another, at RF_FREQ.
ADMITTANCES = [f"y{terminal}{driven}" for driven in TERMINALS for terminal in TERMINALS]
TABLE_COLUMNS = [
    "vgs_v", "id_per_um_a", "gm_id_per_v", "gm_per_um_s", "gds_per_um_s", "gmb_per_um_s",
    "cgg_per_um_f", "cgd_per_um_f", "cgs_per_um_f", "cdd_per_um_f", "css_per_um_f",
    "ft_hz", "vth_v", "gamma_sid", "gamma_noise",
    "a1_per_um_a_per_v", "a2_per_um_a_per_v2", "a3_per_um_a_per_v3",
] + [f"{name}_{part}_per_um_s" for name in ADMITTANCES for part in ("re", "im")]
SWITCH_COLUMNS = ["vgs_v", "ydd_re_per_um_s", "ydd_im_per_um_s", "cdd_per_um_f", "noise_per_um_a2_per_hz",
                  "noise_vs_thermal"]


def table_voltages():
    return [round(index * TABLE_STEP, 6) for index in range(TABLE_POINTS)]


def device_deck(name, corner_name):
    device = DEVICES[name]
    corner = CORNERS[corner_name]
    model = device.get("model", MODEL)
    path = f"n.xm1.n{model}"
    op_vectors = " ".join(f"@{path}[{variable}]" for variable in OP_VARIABLES)
    gate_values = " ".join(f"{voltage:.3f}" for voltage in table_voltages())
    admittance_runs = []
    for driven in TERMINALS:
        vectors = []
        admittance_runs += [f"  alter v{terminal} acmag = {1 if terminal == driven else 0}" for terminal in TERMINALS]
        for terminal in TERMINALS:
            vectors += [f"y{terminal}{driven}_re", f"y{terminal}{driven}_im"]
        for frequency in (CAP_FREQ, RF_FREQ):
            admittance_runs.append(f"  ac lin 1 {frequency:g} {frequency:g}")
            for terminal in TERMINALS:
                admittance_runs.append(f"  let y{terminal}{driven}_re = -real(i(v{terminal}))")
                admittance_runs.append(f"  let y{terminal}{driven}_im = -imag(i(v{terminal}))")
            admittance_runs.append(f"  wrdata y{driven}.txt {' '.join(vectors)}")
            admittance_runs.append("  destroy all")
    admittance_runs = "\n".join(admittance_runs)

    return f"""{model} W={device['width']}u L={device['length']}u table at {corner_name}
.lib {MODELS}/cornerMOSlv.lib {corner['mos']}
.temp {corner['temp']}
.options itl1=200 itl2=100

VD d 0 {device['vds']}
VG g 0 0 ac 1
VS s 0 0
VB b 0 {-device['vsb']}
XM1 d g s b {model} w={device['width']}u l={device['length']}u ng={device['fingers']} rfmode={device['rfmode']}
H1 out 0 VD 1

.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames
save i(vd) i(vg) {op_vectors}
dc vg {FINE_START} {FINE_STOP} {FINE_STEP}
wrdata dc.txt i(vd) {op_vectors}
destroy all
delete all

* Each terminal is driven alone in turn with the others at AC ground. The terminal
* currents give the admittance matrix at {CAP_FREQ:g} Hz (capacitances) and at {RF_FREQ:g} Hz.
* The drain current noise is read through H1 at 1 V/A.
unset wr_vecnames
set appendwrite
foreach vgate {gate_values}
  alter vg dc = $vgate
{admittance_runs}
  alter vg acmag = 1
  noise v(out) vg lin 1 {NOISE_FREQ:g} {NOISE_FREQ:g}
  wrdata noise.txt onoise_spectrum
  destroy all
end
.endc
.end
"""


def passive_deck(corner_name):
    corner = CORNERS[corner_name]
    lines = [
        f"rsil, rppd and cap_cmim at {corner_name}",
        f".lib {MODELS}/cornerRES.lib {corner['res']}",
        f".lib {MODELS}/cornerCAP.lib {corner['cap']}",
        f".temp {corner['temp']}",
        "",
    ]
    for name, geometry in RESISTORS.items():
        lines.append(f"V{name} {name} 0 0.1")
        lines.append(f"X{name} {name} 0 0 {geometry['device']} w={geometry['width']}u l={geometry['length']}u")
    lines.append("VC cap 0 0 ac 1")
    lines.append(f"XC cap 0 cap_cmim w={CMIM_SIDE}u l={CMIM_SIDE}u")
    lets = "\n".join(f"let {name} = v({name})/abs(i(v{name}))" for name in RESISTORS)
    names = " ".join(RESISTORS)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        lets,
        f"wrdata resistors.txt {names}",
        f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
        "let cmim = abs(imag(i(vc))/(2*pi*frequency))",
        "wrdata cmim.txt cmim",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RUNNING
def check_kit():
    if shutil.which("ngspice") is None:
        sys.exit("ngspice not found on PATH")
    spiceinit = NGSPICE_DIR / ".spiceinit"
    for path in [spiceinit, MODELS / "cornerMOSlv.lib", MODELS / "cornerRES.lib"]:
        if not path.is_file():
            sys.exit(f"missing kit file {path}")
    return spiceinit


def run_deck(run_dir, deck_text, spiceinit, outputs):
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    (run_dir / "deck.sp").write_text(deck_text)

    environment = dict(os.environ, PDK=PDK, PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    with open(run_dir / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = (run_dir / "ngspice.log").read_text(errors="replace")
    problems = [line for line in log_text.splitlines()
                if "error" in line.lower() or "not available" in line.lower()
                or "no convergence" in line.lower() or "singular" in line.lower()]
    if result.returncode != 0 or problems:
        detail = "\n".join(problems[:5])
        raise RuntimeError(f"ngspice failed in {run_dir} (rc {result.returncode})\n{detail}")
    for output in outputs:
        if not (run_dir / output).is_file():
            raise RuntimeError(f"ngspice wrote no {output} in {run_dir}")
    return run_dir


def read_columns(path, expected_columns, expected_rows=None, header=False):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = None
    if header:
        names, lines = lines[0], lines[1:]
    for number, fields in enumerate(lines, start=1):
        if len(fields) != expected_columns:
            raise RuntimeError(f"{path}: line {number} has {len(fields)} fields, expected {expected_columns}")
    data = np.array(lines, dtype=float)
    if expected_rows is not None and data.shape[0] != expected_rows:
        raise RuntimeError(f"{path}: {data.shape[0]} rows, expected {expected_rows}")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: non-finite values")
    return names, data


# TABLES
def range_fit(vgs, current, centre):
    window = np.abs(vgs - centre) <= FIT_HALF_WIDTH + 1e-9
    if np.count_nonzero(window) < 2 * FIT_DEGREE + 1:
        raise RuntimeError(f"fit window at {centre} V holds too few points")
    scaled = (vgs[window] - centre) / FIT_HALF_WIDTH
    coefficients = np.polynomial.polynomial.polyfit(scaled, current[window], FIT_DEGREE)
    return [coefficients[order] / FIT_HALF_WIDTH ** order for order in (1, 2, 3)]


def small_signal(run_dir):
    """Admittances at CAP_FREQ and RF_FREQ and the drain noise density at every table point."""
    admittance = {}
    for driven in TERMINALS:
        _, data = read_columns(run_dir / f"y{driven}.txt", 7, 2 * TABLE_POINTS)
        if not (np.allclose(data[0::2, 0], CAP_FREQ) and np.allclose(data[1::2, 0], RF_FREQ)):
            raise RuntimeError(f"{run_dir}/y{driven}.txt: rows at the wrong frequency")
        for index, terminal in enumerate(TERMINALS):
            values = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
            admittance[f"y{terminal}{driven}"] = dict(low=values[0::2], rf=values[1::2])
    _, noise = read_columns(run_dir / "noise.txt", 2, TABLE_POINTS)
    if not np.allclose(noise[:, 0], NOISE_FREQ):
        raise RuntimeError(f"{run_dir}/noise.txt: rows at the wrong frequency")
    return admittance, noise[:, 1] ** 2


def build_switch_table(name, corner_name, run_dir):
    """Drain admittance at RF_FREQ and drain noise of a device with no DC across it.

    The device is then in equilibrium, so its noise should be the thermal noise of the real
    part of its admittance, and noise_vs_thermal shows how far the kit's .noise departs.
    """
    width = DEVICES[name]["width"]
    kelvin = CORNERS[corner_name]["temp"] + 273.15
    admittance, drain_noise = small_signal(run_dir)
    drain = admittance["ydd"]
    rows = []
    for index, voltage in enumerate(table_voltages()):
        rows.append({
            "vgs_v": voltage,
            "ydd_re_per_um_s": float(drain["rf"][index].real) / width,
            "ydd_im_per_um_s": float(drain["rf"][index].imag) / width,
            "cdd_per_um_f": float(drain["low"][index].imag) / (2 * math.pi * CAP_FREQ) / width,
            "noise_per_um_a2_per_hz": drain_noise[index] / width,
            "noise_vs_thermal": drain_noise[index] / (4 * BOLTZMANN * kelvin * float(drain["rf"][index].real)),
        })
    return rows


def build_table(name, corner_name, run_dir):
    width = DEVICES[name]["width"]
    kelvin = CORNERS[corner_name]["temp"] + 273.15
    fine_points = int(round((FINE_STOP - FINE_START) / FINE_STEP)) + 1

    names, dc = read_columns(run_dir / "dc.txt", 2 + len(OP_VARIABLES), fine_points, header=True)
    if len(names) != 2 + len(OP_VARIABLES):
        raise RuntimeError(f"{run_dir}/dc.txt: unexpected header {names}")
    vgs = dc[:, 0]
    order = np.argsort(vgs)
    vgs = vgs[order]
    drain = np.abs(dc[order, 1])
    op = {variable: np.abs(dc[order, 2 + index]) for index, variable in enumerate(OP_VARIABLES)}

    admittance, drain_noise = small_signal(run_dir)

    def capacitance(name, sign=1):
        return sign * admittance[name]["low"].imag / (2 * math.pi * CAP_FREQ)

    gate_cap = capacitance("ygg")

    rows = []
    for index, voltage in enumerate(table_voltages()):
        fine = int(np.argmin(np.abs(vgs - voltage)))
        if abs(vgs[fine] - voltage) > 1e-6:
            raise RuntimeError(f"{run_dir}: no fine point at {voltage} V")
        gm = op["gm"][fine]
        a1, a2, a3 = range_fit(vgs, drain, voltage)
        thermal = 4 * BOLTZMANN * kelvin * gm
        rows.append({
            "vgs_v": voltage,
            "id_per_um_a": drain[fine] / width,
            "gm_id_per_v": gm / drain[fine],
            "gm_per_um_s": gm / width,
            "gds_per_um_s": op["gds"][fine] / width,
            "gmb_per_um_s": op["gmb"][fine] / width,
            "cgg_per_um_f": gate_cap[index] / width,
            "cgd_per_um_f": capacitance("ygd", -1)[index] / width,
            "cgs_per_um_f": capacitance("ygs", -1)[index] / width,
            "cdd_per_um_f": capacitance("ydd")[index] / width,
            "css_per_um_f": capacitance("yss")[index] / width,
            "ft_hz": gm / (2 * math.pi * gate_cap[index]),
            "vth_v": op["vth"][fine],
            "gamma_sid": op["sid"][fine] / thermal,
            "gamma_noise": drain_noise[index] / thermal,
            "a1_per_um_a_per_v": a1 / width,
            "a2_per_um_a_per_v2": a2 / width,
            "a3_per_um_a_per_v3": a3 / width,
        })
        for entry in ADMITTANCES:
            rows[-1][f"{entry}_re_per_um_s"] = float(admittance[entry]["rf"][index].real) / width
            rows[-1][f"{entry}_im_per_um_s"] = float(admittance[entry]["rf"][index].imag) / width
    return rows


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def main():
    started = time.monotonic()
    spiceinit = check_kit()
    OUT.mkdir(parents=True, exist_ok=True)
    runs = OUT / "runs"

    jobs = []
    for corner_name in CORNERS:
        for name in DEVICES:
            jobs.append((runs / f"{name}_{corner_name}", device_deck(name, corner_name),
                         ["dc.txt", "yg.txt", "yd.txt", "ys.txt", "noise.txt"]))
        jobs.append((runs / f"passives_{corner_name}", passive_deck(corner_name),
                     ["resistors.txt", "cmim.txt"]))

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(run_deck, run_dir, deck, spiceinit, outputs)
                   for run_dir, deck, outputs in jobs]
        for future in futures:
            future.result()

    # DEVICE TABLES
    index_rows = []
    for corner_name, corner in CORNERS.items():
        for name, device in DEVICES.items():
            run_dir = runs / f"{name}_{corner_name}"
            path = OUT / f"{name}_{corner_name}.csv"
            if name in SWITCHES:
                write_csv(path, SWITCH_COLUMNS, build_switch_table(name, corner_name, run_dir))
            else:
                write_csv(path, TABLE_COLUMNS, build_table(name, corner_name, run_dir))
            index_rows.append(dict(table=path.name, model=device.get("model", MODEL), corner=corner_name,
                                   length_um=device["length"], width_um=device["width"],
                                   fingers=device["fingers"], rfmode=device["rfmode"],
                                   vds_v=device["vds"], vsb_v=device["vsb"], temp_c=corner["temp"]))
    write_csv(OUT / "tables.csv", list(index_rows[0]), index_rows)

    # PASSIVES
    passive_rows = []
    for corner_name, corner in CORNERS.items():
        run_dir = runs / f"passives_{corner_name}"
        names, data = read_columns(run_dir / "resistors.txt", 1 + len(RESISTORS), 1, header=True)
        resistance = dict(zip(names[1:], data[0, 1:]))
        _, cmim = read_columns(run_dir / "cmim.txt", 2, 1, header=True)
        row = dict(corner=corner_name, res=corner["res"], cap=corner["cap"], temp_c=corner["temp"])
        for name, geometry in RESISTORS.items():
            row[netlist.resistor_column(name, geometry)] = float(resistance[name])
        row[f"cmim_{CMIM_SIDE:g}x{CMIM_SIDE:g}_f"] = float(cmim[0, 1])
        passive_rows.append(row)
    write_csv(OUT / "passives.csv", list(passive_rows[0]), passive_rows)

    elapsed = time.monotonic() - started
    print(f"wrote {len(index_rows)} device tables and passives.csv to {OUT} in {elapsed:.1f} s")


if __name__ == "__main__":
    main()
