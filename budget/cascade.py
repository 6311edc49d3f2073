#!/usr/bin/env python3
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "budget"

REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
FREQUENCY = 4e9
BEAT = 20e6                               # tones at 3.99 and 4.01 GHz
TONE_DBM = -30.0
COIL_LOSS = 2 * math.pi * FREQUENCY / 10  # ohm per henry, Q = 10 at 4 GHz as in lumped_inductor
GAMMA = "gamma_noise"                     # drain noise from .noise at 4 GHz

# CORNERS
CORNERS = {
    "tt": dict(vdd=1.2, temp=27.0),
    "ss_cold": dict(vdd=1.08, temp=-20.0),
    "ss_hot": dict(vdd=1.08, temp=85.0),
    "ff_cold": dict(vdd=1.32, temp=-20.0),
}

# BLOCKS
# Widths in um, currents in A, capacitances in F, inductances in H. Loads and cmim
# capacitors are tt values and follow the kit's rsil and cap_cmim at each corner.
INPUT = dict(loss_db=0.15)
CG = dict(table="nmos_l013", width=144.0, current=3.5e-3, load_ohm=220.0,
          input_cap=6e-12, source_coil=4.7e-9, source_wire=40e-15)
GAIN = dict(table="nmos_l013", width=80.0, current=4.0e-3, load_ohm=25.0,
            coupling=2.0e-12, gate_wire=15e-15,
            aux_table="nmos_l013", aux_width=8 * 2.5, aux_plan_current=14e-6,
            aux_coupling=0.5e-12, aux_wire=10e-15)
BUFFER = dict(table="nmos_l013", width=480.0, current=10e-3, coupling=1.35e-12,
              sink_table="nmos_l026", sink_width=1000.0,
              output_cap=1.85e-12, output_coil=1.05e-9, source_wire=60e-15)
OTHER_CURRENTS = {"replica_dac": 0.6e-3, "bias": 0.6e-3}

PLAN_TT = dict(cg_iip3_dbm=9.0, gain_iip3_dbm=-5.1, buffer_iip3_dbm=6.0,
               gate_swing_mv=51.0, power_mw=22.8)
TARGETS = dict(s21_min_db=7.0, nf_max_db=5.0, iip3_min_dbm=-5.0, power_max_mw=32.0)

PASSIVE_COLUMNS = dict(r1="r1_w2_l80_ohm", r2="r2_w4_l14_ohm", cmim="cmim_30x30_f")
PER_CURRENT = ["gm_per_um_s", "gds_per_um_s", "gmb_per_um_s",
               "a1_per_um_a_per_v", "a2_per_um_a_per_v2", "a3_per_um_a_per_v3"]
INTENSIVE = ["gm_id_per_v", "ft_hz", "vth_v", "gamma_sid", "gamma_noise"]


# TABLES
def read_csv(path):
    if not path.is_file():
        sys.exit(f"missing {path}, run budget/sweep.py first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path} is empty")
    return rows


TABLE_CACHE = {}


def load_table(name, corner):
    if (name, corner) not in TABLE_CACHE:
        rows = read_csv(TABLES / f"{name}_{corner}.csv")
        table = {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}
        if np.any(np.diff(table["id_per_um_a"]) <= 0):
            sys.exit(f"{name}_{corner}: drain current is not monotonic in VGS")
        TABLE_CACHE[name, corner] = table
    return TABLE_CACHE[name, corner]


def load_passives():
    rows = {row["corner"]: row for row in read_csv(TABLES / "passives.csv")}
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        sys.exit(f"passives.csv has no row for {missing}")
    return {corner: {key: float(rows[corner][column]) / float(rows["tt"][column])
                     for key, column in PASSIVE_COLUMNS.items()}
            for corner in CORNERS}


def bias_point(table_name, corner, width, current):
    """Operating point of a device of this width carrying this current."""
    table = load_table(table_name, corner)
    density = current / width
    drain = table["id_per_um_a"]
    if not drain[0] < density < drain[-1]:
        sys.exit(f"{density:.3g} A/um is outside {table_name}_{corner}")
    vgs = float(np.interp(np.log(density), np.log(drain), table["vgs_v"]))
    point = dict(vgs=vgs, current=current)
    for key in INTENSIVE:
        point[key] = float(np.interp(vgs, table["vgs_v"], table[key]))

    # Terms that scale with the current are interpolated as ratios to ID, which are smooth
    # in weak inversion where ID itself moves by 30 % in one 10 mV step.
    for key in PER_CURRENT:
        point[key.split("_per_um")[0]] = current * float(np.interp(vgs, table["vgs_v"], table[key] / drain))
    point["cgg"] = width * float(np.interp(vgs, table["vgs_v"], table["cgg_per_um_f"]))
    return point


# HAND EQUATIONS
def omega(frequency):
    return 2 * math.pi * frequency


def coil(inductance, frequency):
    return COIL_LOSS * inductance + 1j * omega(frequency) * inductance


def capacitor(capacitance, frequency):
    return 1 / (1j * omega(frequency) * capacitance)


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def gate_coupling(coupling, wire, gate):
    return coupling / (coupling + wire + gate)


def degenerated_iip3(a1, a2, a3, fundamental, beat, second):
    """IIP3 amplitude at the input of a device with an impedance in its source.

    The second-order current returns through the source impedance at the beat and at twice
    the carrier and adds to a3 there (third-order Volterra kernel of series feedback).
    """
    def fed(impedance):
        return impedance / (1 + a1 * impedance)

    epsilon = a3 - 2 / 3 * a2 ** 2 * (2 * fed(beat) + fed(second))
    return math.sqrt(4 / 3 * abs(a1) * abs(1 + a1 * fundamental) ** 3 / abs(epsilon))


def iip3_amplitude(c1, c3):
    return math.inf if c3 == 0 else math.sqrt(4 / 3 * abs(c1 / c3))


def available_dbm(emf_amplitude):
    if math.isinf(emf_amplitude):
        return math.inf
    return 10 * math.log10(emf_amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3)


def tone_emf():
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (TONE_DBM / 10))


def db20(ratio):
    return 20 * math.log10(ratio)


# BLOCK MODELS
# Each block returns its voltage gain, its noise referred to its own input in units of
# 4kT0 (ohm, or plain factor for the first two) and its IIP3 amplitude at its input.
def input_block(noise_scale):
    loss = 10 ** (INPUT["loss_db"] / 10)
    return dict(gain=1 / math.sqrt(loss), noise_factor=(loss - 1) * noise_scale, amplitude=math.inf)


def cg_block(corner, scale, noise_scale, gamma):
    m1 = bias_point(CG["table"], corner, CG["width"], CG["current"])
    r1 = CG["load_ohm"] * scale["r1"]
    loop = m1["gm"] * SOURCE_OHM
    noise_factor = noise_scale * (m1[gamma] / loop
                                  + SOURCE_OHM * (1 + loop) ** 2 / (loop ** 2 * r1))

    def source_node(frequency):
        return parallel(SOURCE_OHM + capacitor(CG["input_cap"] * scale["cmim"], frequency),
                        coil(CG["source_coil"], frequency),
                        capacitor(CG["source_wire"] + m1["cgg"], frequency))

    # The match is resonant at the carrier, so M1 sees Rs there.
    amplitude = degenerated_iip3(m1["a1"], m1["a2"], m1["a3"], SOURCE_OHM,
                                 source_node(BEAT), source_node(2 * FREQUENCY))
    return dict(gain=m1["gm"] * r1 / (1 + loop), noise_factor=noise_factor, amplitude=amplitude,
                devices=dict(M1=m1), gm1_rs=loop, r1=r1)


def gain_coupling(scale, main, aux):
    k_main = gate_coupling(GAIN["coupling"] * scale["cmim"], GAIN["gate_wire"], main["cgg"])
    k_aux = gate_coupling(GAIN["aux_coupling"] * scale["cmim"], GAIN["aux_wire"], aux["cgg"])
    return k_main, k_aux


def gain_cubic(main, aux, k_main, k_aux):
    c1 = k_main * main["a1"] + k_aux * aux["a1"]
    c3 = k_main ** 3 * main["a3"] + k_aux ** 3 * aux["a3"]
    return c1, c3


def gain_block(corner, scale, noise_scale, gamma, aux_current):
    m2 = bias_point(GAIN["table"], corner, GAIN["width"], GAIN["current"])
    m5 = bias_point(GAIN["aux_table"], corner, GAIN["aux_width"], aux_current)
    k_main, k_aux = gain_coupling(scale, m2, m5)
    z2 = GAIN["load_ohm"] * scale["r2"]
    transconductance = k_main * m2["gm"] + k_aux * m5["gm"]
    gain = transconductance * z2
    drain_noise = m2[gamma] * m2["gm"] + m5[gamma] * m5["gm"]
    noise_ohm = noise_scale * (drain_noise / transconductance ** 2 + z2 / gain ** 2)
    c1, c3 = gain_cubic(m2, m5, k_main, k_aux)
    main_c3 = k_main ** 3 * m2["a3"]
    return dict(gain=gain, noise_ohm=noise_ohm, amplitude=iip3_amplitude(c1, c3),
                alone_amplitude=iip3_amplitude(k_main * m2["a1"], main_c3), residue=c3 / main_c3,
                devices=dict(M2=m2, M5=m5), z2=z2, k_main=k_main, k_aux=k_aux)


def buffer_block(corner, scale, noise_scale, gamma):
    m4 = bias_point(BUFFER["table"], corner, BUFFER["width"], BUFFER["current"])
    m7 = bias_point(BUFFER["sink_table"], corner, BUFFER["sink_width"], BUFFER["current"])

    def load_branch(frequency):
        return parallel(coil(BUFFER["output_coil"], frequency), LOAD_OHM)

    def match(frequency):
        return capacitor(BUFFER["output_cap"] * scale["cmim"], frequency) + load_branch(frequency)

    def source_node(frequency):
        admittance = (1 / match(frequency) + m4["gds"] + m4["gmb"] + m7["gds"]
                      + 1j * omega(frequency) * BUFFER["source_wire"])
        return 1 / admittance

    node = source_node(FREQUENCY)
    follower = m4["gm"] * node / (1 + m4["gm"] * node)

    # Cgs4 is bootstrapped by the follower, so the coupling divider sees Cgg (1 - A).
    k_buffer = gate_coupling(BUFFER["coupling"] * scale["cmim"], 0.0, m4["cgg"] * abs(1 - follower))
    gain = k_buffer * abs(follower * load_branch(FREQUENCY) / match(FREQUENCY))
    noise_ohm = noise_scale * (m4[gamma] * m4["gm"] + m7[gamma] * m7["gm"]) / m4["gm"] ** 2
    amplitude = degenerated_iip3(m4["a1"], m4["a2"], m4["a3"], node,
                                 source_node(BEAT), source_node(2 * FREQUENCY))
    return dict(gain=gain, gate_gain=k_buffer, noise_ohm=noise_ohm, amplitude=amplitude,
                devices=dict(M4=m4, M7=m7), k_buffer=k_buffer, match_ohm=abs(match(FREQUENCY)))


# CASCADE
def aux_null_current(corner, scale):
    """Aux current whose cubic cancels the main device at this corner, or None."""
    main = bias_point(GAIN["table"], corner, GAIN["width"], GAIN["current"])
    if main["a3"] >= 0:
        return None

    def residue(current):
        aux = bias_point(GAIN["aux_table"], corner, GAIN["aux_width"], current)
        k_main, k_aux = gain_coupling(scale, main, aux)
        return gain_cubic(main, aux, k_main, k_aux)[1]

    # The aux cubic rises from zero in weak inversion, so the first sign change is the null.
    currents = np.geomspace(1e-8, 1e-3, 400)
    values = [residue(current) for current in currents]
    for index in range(1, len(currents)):
        if values[index - 1] < 0 <= values[index]:
            low, high = currents[index - 1], currents[index]
            for _ in range(60):
                middle = math.sqrt(low * high)
                if residue(middle) < 0:
                    low = middle
                else:
                    high = middle
            return math.sqrt(low * high)
    return None


def aux_peak_cubic(corner, scale):
    """Largest cubic the aux can put at the main gate, at any current."""
    main = bias_point(GAIN["table"], corner, GAIN["width"], GAIN["current"])
    peak = 0.0
    for current in np.geomspace(1e-8, 1e-3, 400):
        aux = bias_point(GAIN["aux_table"], corner, GAIN["aux_width"], current)
        k_main, k_aux = gain_coupling(scale, main, aux)
        peak = max(peak, (k_aux / k_main) ** 3 * aux["a3"])
    return peak


def corner_budget(corner, scale, aux_current, gamma=GAMMA):
    noise_scale = (CORNERS[corner]["temp"] + 273.15) / REFERENCE_KELVIN
    network = input_block(noise_scale)
    cg = cg_block(corner, scale, noise_scale, gamma)
    gain = gain_block(corner, scale, noise_scale, gamma, aux_current)
    buffer = buffer_block(corner, scale, noise_scale, gamma)

    # Everything is referred to the source EMF through the voltage gain ahead of it.
    front = network["gain"] * cg["gain"]
    ahead_buffer = front * gain["gain"] * buffer["gate_gain"]
    shares = [
        dict(block="input", gain=network["gain"], noise=network["noise_factor"], amplitude=math.inf),
        dict(block="cg", gain=cg["gain"], noise=cg["noise_factor"] / network["gain"] ** 2,
             amplitude=cg["amplitude"] / network["gain"]),
        dict(block="gain", gain=gain["gain"], noise=gain["noise_ohm"] / front ** 2 / SOURCE_OHM,
             amplitude=gain["amplitude"] / front),
        dict(block="buffer", gain=buffer["gain"], noise=buffer["noise_ohm"] / ahead_buffer ** 2 / SOURCE_OHM,
             amplitude=buffer["amplitude"] / ahead_buffer),
    ]

    factor = 1.0
    for share in shares:
        before = factor
        factor += share["noise"]
        share["gain_db"] = db20(share["gain"])
        share["nf_share_db"] = 10 * math.log10(factor / before)
        share["iip3_dbm"] = available_dbm(share["amplitude"])
    inverse = sum(10 ** (-share["iip3_dbm"] / 10) for share in shares if not math.isinf(share["iip3_dbm"]))
    current = CG["current"] + GAIN["current"] + aux_current + BUFFER["current"] + sum(OTHER_CURRENTS.values())

    return dict(
        shares=shares, devices={**cg["devices"], **gain["devices"], **buffer["devices"]},
        s21_db=db20(2 * math.prod(share["gain"] for share in shares)),
        nf_db=10 * math.log10(factor), iip3_dbm=-10 * math.log10(inverse),
        current_ma=current * 1e3, power_mw=current * CORNERS[corner]["vdd"] * 1e3,
        gm1_rs=cg["gm1_rs"], r1=cg["r1"], z2=gain["z2"], k_main=gain["k_main"], k_aux=gain["k_aux"],
        k_buffer=buffer["k_buffer"], match_ohm=buffer["match_ohm"],
        swing_mv=tone_emf() * front * gain["k_main"] * 1e3,
        gain_alone_dbm=available_dbm(gain["alone_amplitude"] / front), residue=gain["residue"],
    )


def meets(corner, budget):
    return (budget["s21_db"] >= TARGETS["s21_min_db"] and budget["nf_db"] <= TARGETS["nf_max_db"]
            and budget["iip3_dbm"] >= TARGETS["iip3_min_dbm"]
            and (corner != "tt" or budget["power_mw"] <= TARGETS["power_max_mw"]))


# REPORT
def text(value, digits):
    if value is None:
        return "none"
    if isinstance(value, str):
        return value
    if math.isinf(value):
        return "inf"
    return f"{round(value, digits) + 0.0:.{digits}f}"


def write_section(title, filename, columns, rows):
    """Write one table as CSV and return it as Markdown. Columns are (name, digits)."""
    names = [name for name, _ in columns]
    with open(TABLES / filename, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in rows:
            writer.writerow([text(row[name], 6) if isinstance(row[name], float) else text(row[name], 0)
                             for name in names])
    lines = [f"## {title}", "", "| " + " | ".join(names) + " |", "|" + "---|" * len(names)]
    for row in rows:
        lines.append("| " + " | ".join(text(row[name], digits) for name, digits in columns) + " |")
    return "\n".join(lines + [""])


def main():
    passives = load_passives()
    nulls = {corner: aux_null_current(corner, passives[corner]) for corner in CORNERS}
    trim = nulls["tt"]
    if trim is None:
        sys.exit("no aux current cancels the main cubic at tt")

    budgets = {corner: corner_budget(corner, passives[corner], trim) for corner in CORNERS}
    channel_only = {corner: corner_budget(corner, passives[corner], trim, "gamma_sid") for corner in CORNERS}
    aux_at_tt = budgets["tt"]["devices"]["M5"]["a3"]

    share_rows, summary_rows, device_rows, load_rows, cancel_rows = [], [], [], [], []
    for corner, budget in budgets.items():
        for share in budget["shares"]:
            share_rows.append(dict(corner=corner, block=share["block"], gain_db=share["gain_db"],
                                   nf_share_db=share["nf_share_db"], iip3_in_dbm=share["iip3_dbm"]))
        share_rows.append(dict(corner=corner, block="total (S21)", gain_db=budget["s21_db"],
                               nf_share_db=budget["nf_db"], iip3_in_dbm=budget["iip3_dbm"]))

        summary_rows.append(dict(corner=corner, s21_db=budget["s21_db"], nf_db=budget["nf_db"],
                                 nf_sid_db=channel_only[corner]["nf_db"], iip3_dbm=budget["iip3_dbm"],
                                 current_ma=budget["current_ma"], power_mw=budget["power_mw"],
                                 meets_targets="yes" if meets(corner, budget) else "no"))

        for name, point in budget["devices"].items():
            device_rows.append(dict(corner=corner, device=name, current_ma=point["current"] * 1e3,
                                    vgs_v=point["vgs"], vov_v=point["vgs"] - point["vth_v"],
                                    gm_id_per_v=point["gm_id_per_v"], gm_ms=point["gm"] * 1e3,
                                    gamma_noise=point["gamma_noise"], gamma_sid=point["gamma_sid"],
                                    ft_ghz=point["ft_hz"] / 1e9, a3_ma_per_v3=point["a3"] * 1e3))

        load_rows.append(dict(corner=corner, rsil_vs_tt=passives[corner]["r1"],
                              cmim_vs_tt=passives[corner]["cmim"], gm1_rs=budget["gm1_rs"], r1_ohm=budget["r1"],
                              z2_ohm=budget["z2"], k_main=budget["k_main"], k_aux=budget["k_aux"],
                              k_buffer=budget["k_buffer"], match_ohm=budget["match_ohm"],
                              m2_swing_mv=budget["swing_mv"]))

        null = nulls[corner]
        cancel_rows.append(dict(corner=corner, m2_a3_ma_per_v3=budget["devices"]["M2"]["a3"] * 1e3,
                                aux_peak_ma_per_v3=aux_peak_cubic(corner, passives[corner]) * 1e3,
                                null_ua=None if null is None else null * 1e6,
                                aux_a3_vs_tt=budget["devices"]["M5"]["a3"] / aux_at_tt,
                                residue_pct=100 * budget["residue"],
                                gain_alone_dbm=budget["gain_alone_dbm"],
                                gain_trimmed_dbm=budget["shares"][2]["iip3_dbm"]))

    TABLES.mkdir(parents=True, exist_ok=True)
    sections = [
        write_section("Block shares", "cascade.csv",
                      [("corner", 0), ("block", 0), ("gain_db", 2), ("nf_share_db", 2), ("iip3_in_dbm", 1)],
                      share_rows),
        write_section("Corner totals", "summary.csv",
                      [("corner", 0), ("s21_db", 2), ("nf_db", 2), ("nf_sid_db", 2), ("iip3_dbm", 1),
                       ("current_ma", 2), ("power_mw", 1), ("meets_targets", 0)], summary_rows),
        write_section("Operating points", "devices.csv",
                      [("corner", 0), ("device", 0), ("current_ma", 4), ("vgs_v", 3), ("vov_v", 3),
                       ("gm_id_per_v", 1), ("gm_ms", 2), ("gamma_noise", 2), ("gamma_sid", 2),
                       ("ft_ghz", 1), ("a3_ma_per_v3", 2)], device_rows),
        write_section("Loads and coupling", "loads.csv",
                      [("corner", 0), ("rsil_vs_tt", 3), ("cmim_vs_tt", 3), ("gm1_rs", 2), ("r1_ohm", 0), ("z2_ohm", 1), ("k_main", 3),
                       ("k_aux", 3), ("k_buffer", 3), ("match_ohm", 1), ("m2_swing_mv", 0)], load_rows),
        write_section(f"Cancellation, aux held at {trim * 1e6:.2f} uA", "cancellation.csv",
                      [("corner", 0), ("m2_a3_ma_per_v3", 2), ("aux_peak_ma_per_v3", 2), ("null_ua", 2), ("aux_a3_vs_tt", 2),
                       ("residue_pct", 0), ("gain_alone_dbm", 1), ("gain_trimmed_dbm", 1)], cancel_rows),
    ]
    sections.append(f"Plan at tt: CG {PLAN_TT['cg_iip3_dbm']:+.1f} dBm, gain stage "
                    f"{PLAN_TT['gain_iip3_dbm']:+.1f} dBm, buffer {PLAN_TT['buffer_iip3_dbm']:+.1f} dBm, "
                    f"M2 swing {PLAN_TT['gate_swing_mv']:.0f} mV, aux {GAIN['aux_plan_current'] * 1e6:.0f} uA, "
                    f"{PLAN_TT['power_mw']:.1f} mW.\n")
    report = "\n".join(sections)
    (TABLES / "cascade.md").write_text(report)
    print(report)


if __name__ == "__main__":
    main()
