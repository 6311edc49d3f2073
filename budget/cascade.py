#!/usr/bin/env python3
import csv
import math
import sys
from pathlib import Path

import numpy as np

import netlist

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "budget"

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
FREQUENCY = 4e9
BEAT = 20e6                               # tones at 3.99 and 4.01 GHz
TONE_DBM = -30.0
LOW_TONE_DBM = -20.0                      # the low-gain two-tone
COIL_LOSS = 2.5132741e9                   # ohm per henry at every frequency, as in lumped_inductor
RSIL_AREA_CAP = 90e-18                    # F/um2 and F/um to the substrate, half at each end (kit rsil)
RSIL_EDGE_CAP = 25e-18
RSIL_HEAD = 0.86                          # um
CMIM_EDGE_CAP = 40e-18                    # F/um of perimeter (kit cmim_core)
GAMMA = "gamma_noise"                     # drain noise from .noise at 4 GHz

# CORNERS
CORNERS = {
    "tt": dict(vdd=1.2, temp=27.0),
    "ss_cold": dict(vdd=1.08, temp=-20.0),
    "ss_hot": dict(vdd=1.08, temp=85.0),
    "ff_cold": dict(vdd=1.32, temp=-20.0),
    "ss_hot_bcs": dict(vdd=1.08, temp=85.0),
}
LOW_GAIN_CORNERS = ["tt", "ss_hot", "ss_hot_bcs"]

# CIRCUIT
# Devices are (table, width in um), and each table holds one instance as drawn. cap_cmim
# sides and w=1u rsil lengths are in um as drawn, coils in H, wire loads in F, all read
# from circuits/ by instance name. The core (M2, M3, M5 and M6) is drawn and extracted,
# so its schematic carries no wire loads.
CG = dict(device=("m1", netlist.width("cg_stage", "XM1")),
          input_cap=netlist.sides("cg_stage", "XCin"), source_coil=netlist.inductance("cg_stage", "XLs"),
          source_wire=netlist.capacitance("cg_stage", "XCws"),
          gate_bias=netlist.narrow_length("cg_stage", "XRg"), gate_cap=netlist.sides("cg_stage", "XCg"),
          gate_wire=netlist.capacitance("cg_stage", "XCwg"),
          tank_coil=netlist.inductance("cg_stage", "XL1"), tank_length=netlist.sides("cg_stage", "XR1")[1],
          tank_width=netlist.sides("cg_stage", "XR1")[0], drain_wire=netlist.capacitance("cg_stage", "XCwo"))
GAIN = dict(main=("m2", netlist.width("lna_core", "XM2")),
            aux=("m5", netlist.group_width("lna_core", "XM5")), replica=("m6", netlist.group_width("lna_core", "XM6")),
            cascode=("m3", netlist.width("lna_core", "XM3")),
            series_cap=netlist.sides("gain_stage", "XCs"), shunt_coil=netlist.inductance("gain_stage", "XLh"),
            main_cap=netlist.sides("gain_stage", "XCc2"), main_bias=netlist.narrow_length("gain_stage", "XRb"),
            aux_cap=netlist.sides("gain_stage", "XCc5"), aux_bias=netlist.narrow_length("gain_stage", "XRa"),
            load_coil=netlist.inductance("gain_stage", "XL2"), load_length=netlist.sides("gain_stage", "XR2")[1],
            load_width=netlist.sides("gain_stage", "XR2")[0])
AUX_UNITS = len(netlist.group("lna_core", "XM5"))
BUFFER = dict(device=("m4", netlist.width("buffer", "XM4")), sink=("m7", netlist.width("buffer", "XM7")),
              coupling=netlist.sides("buffer", "XCc4"), gate_bias=netlist.narrow_length("buffer", "XRg"),
              source_wire=netlist.capacitance("buffer", "XCws"),
              choke=netlist.inductance("buffer", "XLch"), hold_cap=netlist.sides("buffer", "XCx"),
              series_cap=netlist.sides("buffer", "XCout"), shunt_coil=netlist.inductance("buffer", "XLout"),
              ripple_cap=netlist.sides("buffer", "XCr"), ripple_coil=netlist.inductance("buffer", "XLr"))

# LOW-GAIN SHUNTS
# A cap_cmim, an rppd and an NMOS switch in series from the stage output to vss. The switch
# gate sits at vdd in low gain and at vss in high gain, and both states come from the mlo
# tables. sweep.py tables both rppd under these names.
SHUNTS = {
    "cg": dict(cap=netlist.sides("cg_stage", "XCLO"), resistor="rlo_cg",
               switch=("mlo", netlist.width("cg_stage", "XMLO"))),
    "gain": dict(cap=netlist.sides("gain_stage", "XCLO"), resistor="rlo_gain",
                 switch=("mlo", netlist.width("gain_stage", "XMLO"))),
}

# The follower drain is the vdd pin, held by the on-chip decoupling (rsil w=10u l=4u, about
# 3 ohm, and XCdec) and fed through the 0.5 nH and 0.2 ohm of the RF benches.
SUPPLY = dict(damping=3.0, decoupling=netlist.sides("lna", "XCdec"), bond_coil=0.5e-9, bond_ohm=0.2)

# BIAS
# Design currents, held at every corner because the bias block copies the reference. M5
# follows from the replica current and M4 from the units of M7.
DESIGN_BIAS = dict(M1=3.8e-3, M2=4.0e-3, M4=14.5e-3)

# ngspice op of the LNA at each corner of lna.limits.toml (2026-12-25). The deck is the
# run.sp and cells.spice of signoff sim signoff/lna.toml op --corner tt,ss_cold,ss_hot,ff_cold
# --samples 0 --schematic, with print lines added. The currents are the [ids] of xm1, xm2
# and xm4, of one aux unit (xm5a) and of one replica unit (xm6a), and vb_cas is v(xdut.vb_cas).
OPERATING_CODE = 6
OPERATING_BIAS = {
    "tt": dict(M1=3.80e-3, M2=3.88e-3, M4=13.95e-3, M5_unit=7.98e-6, M6_unit=6.41e-6, vb_cas=1.113),
    "ss_cold": dict(M1=3.40e-3, M2=3.36e-3, M4=13.04e-3, M5_unit=4.58e-6, M6_unit=5.50e-6, vb_cas=1.040),
    "ss_hot": dict(M1=4.08e-3, M2=3.44e-3, M4=12.93e-3, M5_unit=5.85e-6, M6_unit=5.78e-6, vb_cas=1.012),
    "ff_cold": dict(M1=3.55e-3, M2=4.34e-3, M4=14.78e-3, M5_unit=10.55e-6, M6_unit=7.09e-6, vb_cas=1.198),
}

# SIMULATED LOW GAIN
# Schematic: signoff sim signoff/lna.toml sparam noise --corner tt,ss_hot,ss_hot_bcs --samples 0
# -j 1 --schematic, and the twotone bench the same way with --at gain_lo=1 --at tone_dbm=-20, on
# 2026-12-25 at trim code 6 on the tree before the noise source went to 290 K and the clamp feed
# to 5 kohm, so its NF reads about 0.07 dB high. Extracted core: the clean-clone sign-off run of
# 2026-12-25 on commit dab2154 (s21_lo_4g_db and s21_step_db of the sparam bench, nf_lo, iip3_lo).
LOW_GAIN_CODE = 6
LOW_GAIN_SIMULATED = {
    "schematic": {
        "tt": dict(s21_db=3.448, step_db=12.299, nf_db=7.911, iip3_dbm=8.791),
        "ss_hot": dict(s21_db=3.663, step_db=10.884, nf_db=8.326, iip3_dbm=6.147),
        "ss_hot_bcs": dict(s21_db=1.866, step_db=11.610, nf_db=9.196, iip3_dbm=7.238),
    },
    "extracted core": {
        "tt": dict(s21_db=4.075, step_db=12.637, nf_db=7.532, iip3_dbm=7.823),
        "ss_hot": dict(s21_db=4.258, step_db=11.183, nf_db=7.975, iip3_dbm=6.016),
        "ss_hot_bcs": dict(s21_db=2.415, step_db=11.833, nf_db=8.847, iip3_dbm=6.968),
    },
}
LOW_GAIN_FIGURES = ["s21_db", "step_db", "nf_db", "iip3_dbm"]
MISS_LIMIT_DB = 1.0

# The DAC sums one base unit and code units of vn, and its output mirror copies the sum
# into the replica in the ratio of its output units to its diode units.
DAC_BASE = 8.2e-6
DAC_STEP = 6.9e-6
DAC_MIRROR = len(netlist.group("trim_dac", "XPO")) / len(netlist.group("trim_dac", "XPD"))
BIAS_CURRENT = 0.28e-3                    # bias block with the vb_cas clamp branch
REFERENCE_CURRENT = 100e-6
TRIM_FILE = ROOT / "benches" / "trim.inc"


def committed_code():
    for line in TRIM_FILE.read_text().splitlines():
        if line.startswith(".param trim_code="):
            return int(line.split("=")[1].split()[0])
    sys.exit(f"no .param trim_code= line in {TRIM_FILE}")


TRIM_CODE = committed_code()
TARGETS = dict(s21_min_db=7.0, nf_max_db=5.0, iip3_min_dbm=-5.0, power_max_mw=32.0)

RESISTORS = netlist.resistors()
CMIM_SIDE = 30.0
PASSIVE_COLUMNS = dict({name: netlist.resistor_column(name, geometry) for name, geometry in RESISTORS.items()},
                       cmim=f"cmim_{CMIM_SIDE:g}x{CMIM_SIDE:g}_f")
RB_LENGTH = RESISTORS["rb"]["length"]
PER_CURRENT = ["gm_per_um_s", "gds_per_um_s", "gmb_per_um_s",
               "a1_per_um_a_per_v", "a2_per_um_a_per_v2", "a3_per_um_a_per_v3"]
CAPACITANCES = ["cgg_per_um_f", "cgd_per_um_f", "cgs_per_um_f", "cdd_per_um_f", "css_per_um_f"]
TERMINALS = ["g", "d", "s"]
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
        if "id_per_um_a" in table and np.any(np.diff(table["id_per_um_a"]) <= 0):
            sys.exit(f"{name}_{corner}: drain current is not monotonic in VGS")
        TABLE_CACHE[name, corner] = table
    return TABLE_CACHE[name, corner]


def load_passives():
    rows = {row["corner"]: row for row in read_csv(TABLES / "passives.csv")}
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        sys.exit(f"passives.csv has no row for {missing}")
    passives = {}
    for corner in CORNERS:
        values = {key: float(rows[corner][column]) for key, column in PASSIVE_COLUMNS.items()}
        passives[corner] = dict(r1=values["r1"], r2=values["r2"], rlo_cg=values["rlo_cg"],
                                rlo_gain=values["rlo_gain"],
                                rsil_per_um=values["rb"] / RB_LENGTH,
                                cmim_per_um2=(values["cmim"] - 4 * CMIM_SIDE * CMIM_EDGE_CAP) / CMIM_SIDE ** 2,
                                rsil_vs_tt=values["r1"] / float(rows["tt"][PASSIVE_COLUMNS["r1"]]),
                                cmim_vs_tt=values["cmim"] / float(rows["tt"][PASSIVE_COLUMNS["cmim"]]))
    return passives


def interpolate(table, vgs, key):
    return float(np.interp(vgs, table["vgs_v"], table[key]))


def bias_point(device, corner, current):
    """Operating point of a device (table, width) carrying this current."""
    name, width = device
    table = load_table(name, corner)
    density = current / width
    drain = table["id_per_um_a"]
    if not drain[0] < density < drain[-1]:
        sys.exit(f"{density:.3g} A/um is outside {name}_{corner}")
    vgs = float(np.interp(np.log(density), np.log(drain), table["vgs_v"]))
    point = dict(vgs=vgs, current=current)
    for key in INTENSIVE:
        point[key] = interpolate(table, vgs, key)

    # Terms that scale with the current are interpolated as ratios to ID, which are smooth
    # in weak inversion where ID itself moves by 30 % in one 10 mV step.
    for key in PER_CURRENT:
        point[key.split("_per_um")[0]] = current * float(np.interp(vgs, table["vgs_v"], table[key] / drain))
    for key in CAPACITANCES:
        point[key.split("_per_um")[0]] = width * interpolate(table, vgs, key)

    # Admittances at 4 GHz, rows and columns in the order gate, drain, source with the bulk
    # at AC ground. The real parts follow the current and the imaginary parts the width.
    point["y"] = np.array([[
        current * float(np.interp(vgs, table["vgs_v"], table[f"y{row}{column}_re_per_um_s"] / drain))
        + 1j * width * interpolate(table, vgs, f"y{row}{column}_im_per_um_s")
        for column in TERMINALS] for row in TERMINALS])
    return point


def switch_point(device, corner, vgs):
    """Drain admittance at 4 GHz and drain noise of a switch with no DC across it."""
    name, width = device
    table = load_table(name, corner)
    if not table["vgs_v"][0] <= vgs <= table["vgs_v"][-1]:
        sys.exit(f"a switch gate at {vgs} V is outside {name}_{corner}")
    admittance = interpolate(table, vgs, "ydd_re_per_um_s") + 1j * interpolate(table, vgs, "ydd_im_per_um_s")
    return dict(y=width * admittance, noise=width * interpolate(table, vgs, "noise_per_um_a2_per_hz"),
                noise_vs_thermal=interpolate(table, vgs, "noise_vs_thermal"))


def current_at(device, corner, vgs):
    name, width = device
    table = load_table(name, corner)
    return width * math.exp(float(np.interp(vgs, table["vgs_v"], np.log(table["id_per_um_a"]))))


# ELEMENTS
def omega(frequency):
    return 2 * math.pi * frequency


def coil(inductance, frequency=FREQUENCY):
    return COIL_LOSS * inductance + 1j * omega(frequency) * inductance


def capacitor(capacitance, frequency=FREQUENCY):
    return 1 / (1j * omega(frequency) * capacitance)


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def cmim(passive, sides):
    return sides[0] * sides[1] * passive["cmim_per_um2"] + 2 * (sides[0] + sides[1]) * CMIM_EDGE_CAP


def rsil(passive, length):
    return length * passive["rsil_per_um"]


def rsil_end(length, width=1.0):
    """Substrate capacitance at one end of an rsil, which loads the high-impedance gates.

    The kit gives rppd the same area and edge capacitance and the same head length.
    """
    area = 0.5 * (length + RSIL_HEAD) * width
    return RSIL_AREA_CAP * area + RSIL_EDGE_CAP * (length + RSIL_HEAD + width)


def thermal(kelvin):
    return 4 * BOLTZMANN * kelvin


def coil_noise(kelvin, inductance):
    """Noise current density of a coil's series loss, as a source across the coil."""
    return thermal(kelvin) * COIL_LOSS * inductance / abs(coil(inductance)) ** 2


# LINEARITY
def degenerated_cubic(a1, a2, a3, fundamental, beat, second):
    """Input-referred cubic (IM3 over the linear term, per V^2) of a device with an
    impedance in its source, from the third-order Volterra kernel of series feedback.

    The second-order current returns through the source impedance at the beat and at
    twice the carrier and adds to a3 there.
    """
    def fed(impedance):
        return impedance / (1 + a1 * impedance)

    epsilon = a3 - 2 / 3 * a2 ** 2 * (2 * fed(beat) + fed(second))
    loop = 1 / (1 + a1 * fundamental)
    return epsilon * loop * abs(loop) ** 2 / a1


def iip3_dbm(cubic):
    """Available IIP3 for an input-referred cubic at the source EMF."""
    if cubic == 0:
        return math.inf
    amplitude = math.sqrt(4 / 3 / abs(cubic))
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3)


def tone_emf():
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (TONE_DBM / 10))


def db20(ratio):
    return 20 * math.log10(abs(ratio))


# NODE EQUATIONS
class Network:
    """Node admittance matrix of one block at 4 GHz. Ground is None."""

    def __init__(self, *nodes):
        self.index = {node: number for number, node in enumerate(nodes)}
        self.matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def branch(self, first, second, impedance):
        admittance = 1 / impedance
        for node, other in ((first, second), (second, first)):
            if node is not None:
                self.matrix[self.index[node], self.index[node]] += admittance
                if other is not None:
                    self.matrix[self.index[node], self.index[other]] -= admittance

    def device(self, point, gate, drain, source):
        terminals = [gate, drain, source]
        for row, node in enumerate(terminals):
            for column, other in enumerate(terminals):
                if node is not None and other is not None:
                    self.matrix[self.index[node], self.index[other]] += point["y"][row, column]

    def solve(self, injections):
        """Node voltages for currents injected into nodes (a negative value draws current out)."""
        currents = np.zeros(len(self.index), dtype=complex)
        for node, current in injections.items():
            currents[self.index[node]] += current
        voltages = np.linalg.solve(self.matrix, currents)
        return {node: voltages[number] for node, number in self.index.items()}

    def copy(self):
        twin = Network(*self.index)
        twin.matrix = self.matrix.copy()
        return twin


def driven(network, node, series):
    """Voltages per volt of a source driving node through a series impedance."""
    response = network.solve({node: 1.0})
    return {name: value / (series + response[node]) for name, value in response.items()}, series + response[node]


def output_power(network, node, impedance):
    loaded = network.copy()
    loaded.branch(node, None, impedance)
    return lambda injections: abs(loaded.solve(injections)["out"]) ** 2


def channel_noise(kelvin, point, gamma):
    return thermal(kelvin) * point[gamma] * point["gm"]


# LOW-GAIN SHUNTS
def shunt(corner, passive, stage, low):
    """Elements of one low-gain shunt, with its switch on in low gain and off otherwise."""
    place = SHUNTS[stage]
    geometry = RESISTORS[place["resistor"]]
    gate = CORNERS[corner]["vdd"] if low else 0.0
    return dict(cap=capacitor(cmim(passive, place["cap"])), resistor=passive[place["resistor"]],
                end=capacitor(rsil_end(geometry["length"], geometry["width"])),
                switch=switch_point(place["switch"], corner, gate))


def add_shunt(network, node, elements):
    network.branch(node, "lo", elements["cap"])
    network.branch("lo", None, elements["end"])
    network.branch("lo", "sw", elements["resistor"])
    network.branch("sw", None, elements["end"])
    network.branch("sw", None, 1 / elements["switch"]["y"])


def shunt_impedance(elements):
    switch = parallel(elements["end"], 1 / elements["switch"]["y"])
    return elements["cap"] + parallel(elements["end"], elements["resistor"] + switch)


def shunt_noise(kelvin, elements, output, suffix):
    return {f"R{suffix}": thermal(kelvin) / elements["resistor"] * output({"lo": 1, "sw": -1}),
            f"M{suffix}": elements["switch"]["noise"] * output({"sw": 1})}


# BLOCK MODELS
# Every block is solved at 4 GHz on its own nodes, with each device as its admittance
# matrix from the tables. A block is built after the one it drives, so that it sees the
# input impedance of its load. Noise sources are injected as currents and kept as voltage
# densities (V^2/Hz) at the block output.
def buffer_block(corner, passive, gamma, current):
    m4 = bias_point(BUFFER["device"], corner, current)
    m7 = bias_point(BUFFER["sink"], corner, current)
    kelvin = CORNERS[corner]["temp"] + 273.15
    series = cmim(passive, BUFFER["series_cap"])
    ripple = cmim(passive, BUFFER["ripple_cap"])
    hold = cmim(passive, BUFFER["hold_cap"])
    gate_bias = rsil(passive, BUFFER["gate_bias"])
    coupling = capacitor(cmim(passive, BUFFER["coupling"]))

    network = Network("gate", "src", "sink", "lmatch", "out", "vdd")
    network.branch("gate", "vdd", gate_bias)
    network.branch("gate", None, capacitor(rsil_end(BUFFER["gate_bias"])))
    network.device(m4, "gate", "vdd", "src")
    network.branch("src", None, capacitor(BUFFER["source_wire"]))
    network.branch("src", "sink", coil(BUFFER["choke"]))
    network.branch("sink", None, capacitor(hold))
    network.device(m7, None, "sink", None)
    network.branch("src", "lmatch", capacitor(series))
    network.branch("lmatch", None, coil(BUFFER["shunt_coil"]))
    network.branch("lmatch", "out", capacitor(ripple))
    network.branch("out", None, coil(BUFFER["ripple_coil"]))
    network.branch("out", None, LOAD_OHM)
    network.branch("vdd", None, SUPPLY["bond_ohm"] + 1j * omega(FREQUENCY) * SUPPLY["bond_coil"])
    network.branch("vdd", None, SUPPLY["damping"] * passive["rsil_vs_tt"]
                   + capacitor(cmim(passive, SUPPLY["decoupling"])))
    signal, input_impedance = driven(network, "gate", coupling)

    # NOISE
    # The gate bias resistor sees the coupling capacitor back into the gain stage output,
    # which is filled in once that block is known.
    def noise(driving):
        output = output_power(network, "gate", coupling + driving)

        return {
            "M4": channel_noise(kelvin, m4, gamma) * output({"vdd": -1, "src": 1}),
            "M7": channel_noise(kelvin, m7, gamma) * output({"sink": -1}),
            "Rg4": thermal(kelvin) / gate_bias * output({"gate": 1, "vdd": -1}),
            "Lch": coil_noise(kelvin, BUFFER["choke"]) * output({"src": 1, "sink": -1}),
            "Lout": coil_noise(kelvin, BUFFER["shunt_coil"]) * output({"lmatch": 1}),
            "Lr": coil_noise(kelvin, BUFFER["ripple_coil"]) * output({"out": 1}),
        }

    # LINEARITY
    # The source node apart from the channel of M4, with table capacitances off the carrier.
    # M7 loads it only through the choke, which is nearly a short at the beat and a high
    # impedance at twice the carrier, where Cx holds the sink node down.
    def output_network(frequency):
        last = capacitor(ripple, frequency) + parallel(coil(BUFFER["ripple_coil"], frequency), LOAD_OHM)
        return capacitor(series, frequency) + parallel(coil(BUFFER["shunt_coil"], frequency), last)

    def sink_branch(frequency):
        return coil(BUFFER["choke"], frequency) + 1 / (m7["gds"] + 1j * omega(frequency) * (hold + m7["cdd"]))

    def source_node(frequency):
        return 1 / (1 / output_network(frequency) + 1 / sink_branch(frequency) + m4["gmb"] + m4["gds"]
                    + 1j * omega(frequency) * (BUFFER["source_wire"] + m4["css"] - m4["cgs"]))

    cubic = degenerated_cubic(m4["a1"], m4["a2"], m4["a3"], source_node(FREQUENCY),
                              source_node(BEAT), source_node(2 * FREQUENCY))
    return dict(input_impedance=input_impedance, gate_gain=signal["gate"], gain=signal["out"],
                noise=noise, cubic=cubic, devices=dict(M4=m4, M7=m7),
                follower=abs(signal["src"] / signal["gate"]), match_ohm=output_network(FREQUENCY).real,
                sink_ohm=abs(sink_branch(FREQUENCY)))


def aux_current(corner, replica_current):
    """M5 copies the VGS of its replica M6, at a higher drain voltage."""
    replica = bias_point(GAIN["replica"], corner, replica_current)
    return current_at(GAIN["aux"], corner, replica["vgs"])


def gain_network(passive, m2, m5, m3, follower_input, elements):
    """Interstage, gates, cascode, load and shunt of the gain stage, without Cs."""
    network = Network("hp", "main", "aux", "mid", "out", "lo", "sw")
    network.branch("hp", None, coil(GAIN["shunt_coil"]))
    network.branch("hp", "main", capacitor(cmim(passive, GAIN["main_cap"])))
    network.branch("hp", "aux", capacitor(cmim(passive, GAIN["aux_cap"])))
    network.branch("main", None, rsil(passive, GAIN["main_bias"]))
    network.branch("main", None, capacitor(rsil_end(GAIN["main_bias"])))
    network.branch("aux", None, rsil(passive, GAIN["aux_bias"]))
    network.branch("aux", None, capacitor(rsil_end(GAIN["aux_bias"])))
    network.device(m2, "main", "mid", None)
    network.device(m5, "aux", "mid", None)
    network.device(m3, None, "out", "mid")
    network.branch("out", None, gain_load(passive))
    network.branch("out", None, follower_input)
    add_shunt(network, "out", elements)
    return network


def gain_load(passive):
    """R2 beside L2 from vddf, with the substrate capacitance of the R2 end at the drain."""
    return parallel(passive["r2"], coil(GAIN["load_coil"]),
                    capacitor(rsil_end(GAIN["load_length"], GAIN["load_width"])))


def gain_cubic(main, aux, k_main, k_aux):
    """Linear and cubic drain current per volt at the CG drain.

    The cubic of each device is delayed like its channel current at 4 GHz, which is its
    forward admittance without the Cgd feedthrough.
    """
    def channel(point):
        return (point["y"][1, 0] + 1j * omega(FREQUENCY) * point["cgd"]) / point["gm"]

    c1 = k_main * main["y"][1, 0] + k_aux * aux["y"][1, 0]
    c3 = (k_main * abs(k_main) ** 2 * main["a3"] * channel(main)
          + k_aux * abs(k_aux) ** 2 * aux["a3"] * channel(aux))
    return c1, c3


def gain_block(corner, passive, gamma, current, aux, buffer, elements):
    kelvin = CORNERS[corner]["temp"] + 273.15
    m2 = bias_point(GAIN["main"], corner, current)
    m5 = bias_point(GAIN["aux"], corner, aux)
    m3 = bias_point(GAIN["cascode"], corner, current + aux)
    series = capacitor(cmim(passive, GAIN["series_cap"]))
    load = gain_load(passive)
    network = gain_network(passive, m2, m5, m3, buffer["input_impedance"], elements)
    signal, input_impedance = driven(network, "hp", series)
    own_output = parallel(load, capacitor(m3["cdd"]), shunt_impedance(elements))

    # NOISE
    # The trap coil and the gate bias resistors see the CG drain back through Cs.
    def noise(cg_drain):
        output = output_power(network, "hp", series + cg_drain)

        return {
            "Lh": coil_noise(kelvin, GAIN["shunt_coil"]) * output({"hp": 1}),
            "Rb": thermal(kelvin) / rsil(passive, GAIN["main_bias"]) * output({"main": 1}),
            "Ra": thermal(kelvin) / rsil(passive, GAIN["aux_bias"]) * output({"aux": 1}),
            "M2": channel_noise(kelvin, m2, gamma) * output({"mid": -1}),
            "M5": channel_noise(kelvin, m5, gamma) * output({"mid": -1}),
            "M3": channel_noise(kelvin, m3, gamma) * output({"out": -1, "mid": 1}),
            "R2 and L2": thermal(kelvin) * (1 / load).real * output({"out": 1}),
            **shunt_noise(kelvin, elements, output, "lo2"),
        }

    k_main, k_aux = signal["main"], signal["aux"]
    c1, c3 = gain_cubic(m2, m5, k_main, k_aux)
    main_c1, main_c3 = gain_cubic(m2, m5, k_main, 0)
    return dict(gain=signal["out"], noise=noise, own_output=own_output, input_impedance=input_impedance,
                cubic=c3 / c1, alone_cubic=main_c3 / main_c1,
                residue=abs(c3 / main_c3), devices=dict(M2=m2, M5=m5, M3=m3),
                k_main=abs(k_main), k_aux=abs(k_aux), mid_gain=abs(signal["mid"] / k_main),
                output_ohm=abs(parallel(own_output, buffer["input_impedance"])))


def cg_block(corner, passive, gamma, current, load, elements):
    kelvin = CORNERS[corner]["temp"] + 273.15
    m1 = bias_point(CG["device"], corner, current)
    source_branch = SOURCE_OHM + capacitor(cmim(passive, CG["input_cap"]))
    gate_bias = rsil(passive, CG["gate_bias"])

    network = Network("src", "gate", "drain", "lo", "sw")
    network.branch("src", None, coil(CG["source_coil"]))
    network.branch("src", None, capacitor(CG["source_wire"]))
    network.branch("gate", None, gate_bias)
    network.branch("gate", None, capacitor(cmim(passive, CG["gate_cap"]) + CG["gate_wire"] + rsil_end(CG["gate_bias"])))
    network.device(m1, "gate", "drain", "src")
    network.branch("drain", None, passive["r1"])
    network.branch("drain", None, coil(CG["tank_coil"]))
    network.branch("drain", None, capacitor(CG["drain_wire"] + rsil_end(CG["tank_length"], CG["tank_width"])))
    add_shunt(network, "drain", elements)
    own = network.copy()
    network.branch("drain", None, load)
    signal, loop_impedance = driven(network, "src", source_branch)
    input_impedance = loop_impedance - SOURCE_OHM
    reflection = (input_impedance - SOURCE_OHM) / (input_impedance + SOURCE_OHM)
    own_drain = own.solve({"drain": 1.0})["drain"]

    # NOISE
    # The source branch is part of the network, so every output is referred to the EMF
    # through the signal gain to the drain.
    loaded = network.copy()
    loaded.branch("src", None, source_branch)

    def emf(injections):
        return abs(loaded.solve(injections)["drain"] / signal["drain"]) ** 2

    emf_noise = {
        "Ls": coil_noise(kelvin, CG["source_coil"]) * emf({"src": 1}),
        "Rg": thermal(kelvin) / gate_bias * emf({"gate": 1}),
        "M1": channel_noise(kelvin, m1, gamma) * emf({"drain": -1, "src": 1}),
        "R1": thermal(kelvin) / passive["r1"] * emf({"drain": 1}),
        "L1": coil_noise(kelvin, CG["tank_coil"]) * emf({"drain": 1}),
        **shunt_noise(kelvin, elements, emf, "lo1"),
    }

    # LINEARITY
    # M1 sees the source network as its degeneration, driven by the Thevenin EMF at its
    # source, with table capacitances off the carrier.
    def outside(frequency):
        return (1 / (SOURCE_OHM + capacitor(cmim(passive, CG["input_cap"]), frequency))
                + 1 / coil(CG["source_coil"], frequency)
                + 1j * omega(frequency) * (CG["source_wire"] + m1["css"]))

    def degeneration(frequency):
        return 1 / outside(frequency)

    thevenin = abs(1 / (source_branch * outside(FREQUENCY)))
    cubic = degenerated_cubic(m1["a1"] + m1["gmb"], m1["a2"], m1["a3"], degeneration(FREQUENCY),
                              degeneration(BEAT), degeneration(2 * FREQUENCY)) * thevenin ** 2
    return dict(gain=signal["drain"], emf_noise=emf_noise, cubic=cubic, own_drain=own_drain,
                devices=dict(M1=m1), s11_db=db20(reflection), input_impedance=input_impedance,
                source_gain=abs(signal["src"]), drain_ohm=abs(parallel(own_drain, load)))


# CASCADE
def replica_current(code):
    return DAC_BASE + code * DAC_STEP


def dac_input_current(code):
    return replica_current(code) / DAC_MIRROR


def gate_drive(corner, passive, main, current, load):
    """Aux operating point and both gate voltages per volt at the CG drain."""
    aux = bias_point(GAIN["aux"], corner, current)
    cascode = bias_point(GAIN["cascode"], corner, main["current"] + current)
    network = gain_network(passive, main, aux, cascode, load, shunt(corner, passive, "gain", low=False))
    signal, _ = driven(network, "hp", capacitor(cmim(passive, GAIN["series_cap"])))
    return aux, signal["main"], signal["aux"]


def aux_null_current(corner, passive, load):
    """Aux current that cancels the cubic of the main device at this corner, or None."""
    main = bias_point(GAIN["main"], corner, DESIGN_BIAS["M2"])

    def residue(current):
        aux, k_main, k_aux = gate_drive(corner, passive, main, current, load)
        return (gain_cubic(main, aux, k_main, k_aux)[1] / gain_cubic(main, aux, k_main, 0)[1]).real

    # The aux cubic rises from zero in weak inversion, so the first sign change is the null.
    currents = np.geomspace(1e-7, 1e-3, 200)
    values = [residue(current) for current in currents]
    for index in range(1, len(currents)):
        if values[index - 1] > 0 >= values[index]:
            low, high = currents[index - 1], currents[index]
            for _ in range(40):
                middle = math.sqrt(low * high)
                if residue(middle) > 0:
                    low = middle
                else:
                    high = middle
            return math.sqrt(low * high)
    return None


def aux_peak_cubic(corner, passive, load):
    """Largest cubic the aux can put at the main gate, at any current."""
    main = bias_point(GAIN["main"], corner, DESIGN_BIAS["M2"])
    peak = 0.0
    for current in np.geomspace(1e-7, 1e-3, 200):
        aux, k_main, k_aux = gate_drive(corner, passive, main, current, load)
        peak = max(peak, abs(gain_cubic(main, aux, 0, k_aux)[1]) / abs(k_main) ** 3)
    return peak


def corner_budget(corner, passive, gamma=GAMMA, code=TRIM_CODE, bias=None, low=False):
    """Budget at the design currents, or at the currents given in bias, in high or low gain."""
    replica = replica_current(code)
    bias = bias or dict(DESIGN_BIAS, M5=aux_current(corner, replica))
    aux = bias["M5"]
    shunts = {stage: shunt(corner, passive, stage, low) for stage in SHUNTS}
    buffer = buffer_block(corner, passive, gamma, bias["M4"])
    gain = gain_block(corner, passive, gamma, bias["M2"], aux, buffer, shunts["gain"])
    cg = cg_block(corner, passive, gamma, bias["M1"], gain["input_impedance"], shunts["cg"])

    # Everything is referred to the source EMF through the gain ahead of it.
    front = abs(cg["gain"])
    ahead_gate = front * abs(gain["gain"] * buffer["gate_gain"])
    to_output = abs(cg["gain"] * gain["gain"] * buffer["gain"])
    sources = {name: ("cg", value) for name, value in cg["emf_noise"].items()}
    for name, value in gain["noise"](cg["own_drain"]).items():
        sources[name] = ("gain", value / abs(cg["gain"] * gain["gain"]) ** 2)
    for name, value in buffer["noise"](gain["own_output"]).items():
        sources[name] = ("buffer", value / to_output ** 2)
    reference = thermal(REFERENCE_KELVIN) * SOURCE_OHM
    noise_factors = {name: value / reference for name, (_, value) in sources.items()}

    # The cubics are summed with their phases, since the follower and the gain stage can
    # oppose each other. The in-phase sum is kept as the bound.
    shares = [
        dict(block="cg", gain=abs(cg["gain"]), cubic=cg["cubic"]),
        dict(block="gain", gain=abs(gain["gain"]), cubic=gain["cubic"] * front ** 2),
        dict(block="buffer", gain=abs(buffer["gain"]), cubic=buffer["cubic"] * ahead_gate ** 2),
    ]
    factor = 1.0
    for share in shares:
        before = factor
        factor += sum(noise_factors[name] for name, (block, _) in sources.items() if block == share["block"])
        share["gain_db"] = db20(share["gain"])
        share["nf_share_db"] = 10 * math.log10(factor / before)
        share["iip3_dbm"] = iip3_dbm(share["cubic"])
        share["cubic_deg"] = math.degrees(np.angle(share["cubic"]))

    currents = {
        "M1": bias["M1"], "M3 (M2 and M5)": bias["M2"] + aux, "M4": bias["M4"],
        "M6 replica": replica, "DAC input branch": dac_input_current(code),
        "bias": BIAS_CURRENT, "reference": REFERENCE_CURRENT,
    }
    current = sum(currents.values())

    return dict(
        shares=shares, noise_factors=noise_factors, noise_blocks={name: block for name, (block, _) in sources.items()},
        devices={**cg["devices"], **gain["devices"], **buffer["devices"]}, currents=currents,
        s21_db=db20(2 * to_output), s11_db=cg["s11_db"], nf_db=10 * math.log10(factor),
        iip3_dbm=iip3_dbm(sum(share["cubic"] for share in shares)),
        iip3_bound_dbm=iip3_dbm(sum(abs(share["cubic"]) for share in shares)),
        cubic_deg=math.degrees(np.angle(sum(share["cubic"] for share in shares))),
        current_ma=current * 1e3, power_mw=current * CORNERS[corner]["vdd"] * 1e3,
        aux=aux, source_gain=cg["source_gain"], drain_ohm=cg["drain_ohm"],
        k_main=gain["k_main"], k_aux=gain["k_aux"], mid_gain=gain["mid_gain"], output_ohm=gain["output_ohm"],
        follower=buffer["follower"], match_ohm=buffer["match_ohm"], sink_ohm=buffer["sink_ohm"],
        buffer_input=buffer["input_impedance"],
        swing_mv=tone_emf() * front * gain["k_main"] * 1e3, shunts=shunts,
        gain_alone_dbm=iip3_dbm(gain["alone_cubic"] * front ** 2), residue=gain["residue"],
    )


# LOW GAIN
def low_gain_figures(high, low):
    return dict(s21_db=low["s21_db"], step_db=high["s21_db"] - low["s21_db"], nf_db=low["nf_db"],
                iip3_dbm=low["iip3_dbm"])


def low_gain_misses(budget, simulated, limit=MISS_LIMIT_DB):
    """Every budget figure more than limit from a simulated one, as (corner, netlist, figure,
    budget less simulation), the largest first."""
    misses = []
    for netlist_name, corners in simulated.items():
        for corner, figures in budget.items():
            for key in LOW_GAIN_FIGURES:
                value = corners.get(corner, {}).get(key)
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    sys.exit(f"no simulated {key} at {corner} on the {netlist_name}")
                gap = figures[key] - value
                if abs(gap) > limit:
                    misses.append((corner, netlist_name, key, gap))
    return sorted(misses, key=lambda miss: -abs(miss[3]))


def noise_growth(high, low):
    """Noise factor of each source in high and low gain, and its growth in dB."""
    if set(high) != set(low):
        sys.exit(f"the gains list different noise sources: {sorted(set(high) ^ set(low))}")
    growth = {}
    for name, value in low.items():
        if not (high[name] > 0 and value > 0):
            sys.exit(f"noise source {name} has no noise in one of the gains")
        growth[name] = dict(high=high[name], low=value, growth_db=10 * math.log10(value / high[name]))
    return growth


def shunt_state(elements):
    """Series resistance and reactance of a shunt, and the capacitance that it presents."""
    impedance = shunt_impedance(elements)
    return dict(ohm=impedance.real, reactance_ohm=impedance.imag,
                farad=-1 / (omega(FREQUENCY) * impedance.imag))


def block_shares(corner, budget):
    rows = [dict(corner=corner, block=share["block"], gain_db=share["gain_db"], nf_share_db=share["nf_share_db"],
                 iip3_in_dbm=share["iip3_dbm"], cubic_deg=share["cubic_deg"]) for share in budget["shares"]]
    rows.append(dict(corner=corner, block="total (S21)", gain_db=budget["s21_db"], nf_share_db=budget["nf_db"],
                     iip3_in_dbm=budget["iip3_dbm"], cubic_deg=budget["cubic_deg"]))
    return rows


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
    budgets = {corner: corner_budget(corner, passives[corner]) for corner in CORNERS}
    channel_only = {corner: corner_budget(corner, passives[corner], "gamma_sid") for corner in CORNERS}
    aux_at_tt = budgets["tt"]["devices"]["M5"]["a3"]
    operating = {}
    for corner, bias in OPERATING_BIAS.items():
        currents = dict(M1=bias["M1"], M2=bias["M2"], M4=bias["M4"], M5=AUX_UNITS * bias["M5_unit"])
        operating[corner] = corner_budget(corner, passives[corner], bias=currents)
    operating_aux_at_tt = operating["tt"]["devices"]["M5"]["a3"]
    low_budgets = {corner: corner_budget(corner, passives[corner], low=True) for corner in LOW_GAIN_CORNERS}

    share_rows, summary_rows, noise_rows, device_rows, load_rows, cancel_rows = [], [], [], [], [], []
    operating_rows, aux_rows, trim_rows = [], [], []
    for corner, budget in budgets.items():
        share_rows += block_shares(corner, budget)

        summary_rows.append(dict(corner=corner, s21_4ghz_db=budget["s21_db"], s11_4ghz_db=budget["s11_db"],
                                 nf_db=budget["nf_db"], nf_sid_db=channel_only[corner]["nf_db"],
                                 iip3_dbm=budget["iip3_dbm"], iip3_bound_dbm=budget["iip3_bound_dbm"],
                                 current_ma=budget["current_ma"],
                                 power_mw=budget["power_mw"],
                                 meets_targets="yes" if meets(corner, budget) else "no"))

        excess = sum(budget["noise_factors"].values())
        for name, value in budget["noise_factors"].items():
            noise_rows.append(dict(corner=corner, block=budget["noise_blocks"][name], source=name,
                                   noise_factor=value, excess_pct=100 * value / excess))

        for name, point in budget["devices"].items():
            device_rows.append(dict(corner=corner, device=name, current_ma=point["current"] * 1e3,
                                    vgs_v=point["vgs"], vov_v=point["vgs"] - point["vth_v"],
                                    gm_id_per_v=point["gm_id_per_v"], gm_ms=point["gm"] * 1e3,
                                    cgg_ff=point["cgg"] * 1e15, gamma_noise=point["gamma_noise"],
                                    gamma_sid=point["gamma_sid"], ft_ghz=point["ft_hz"] / 1e9,
                                    a3_ma_per_v3=point["a3"] * 1e3))

        load_rows.append(dict(corner=corner, rsil_vs_tt=passives[corner]["rsil_vs_tt"],
                              cmim_vs_tt=passives[corner]["cmim_vs_tt"], m1_source=budget["source_gain"],
                              cg_drain_ohm=budget["drain_ohm"], k_main=budget["k_main"], k_aux=budget["k_aux"],
                              mid_vs_gate=budget["mid_gain"], gain_out_ohm=budget["output_ohm"],
                              follower=budget["follower"], match_ohm=budget["match_ohm"],
                              sink_ohm=budget["sink_ohm"], m2_swing_mv=budget["swing_mv"]))

        null = aux_null_current(corner, passives[corner], budget["buffer_input"])
        cancel_rows.append(dict(corner=corner, m2_a3_ma_per_v3=budget["devices"]["M2"]["a3"] * 1e3,
                                aux_peak_ma_per_v3=aux_peak_cubic(corner, passives[corner], budget["buffer_input"]) * 1e3,
                                null_ua=None if null is None else null * 1e6,
                                aux_ua=budget["aux"] * 1e6,
                                aux_a3_vs_tt=budget["devices"]["M5"]["a3"] / aux_at_tt,
                                stage_vs_m2_pct=100 * budget["residue"],
                                gain_alone_dbm=budget["gain_alone_dbm"],
                                gain_trimmed_dbm=budget["shares"][1]["iip3_dbm"]))

    for corner, bias in OPERATING_BIAS.items():
        budget, at_op = budgets[corner], operating[corner]
        operating_rows.append(dict(corner=corner, m1_ma=bias["M1"] * 1e3, m2_ma=bias["M2"] * 1e3,
                                   m4_ma=bias["M4"] * 1e3, s21_4ghz_db=at_op["s21_db"],
                                   s11_4ghz_db=at_op["s11_db"], nf_db=at_op["nf_db"],
                                   iip3_dbm=at_op["iip3_dbm"], iip3_bound_dbm=at_op["iip3_bound_dbm"]))
        aux_rows.append(dict(corner=corner, m5_unit_ua=bias["M5_unit"] * 1e6, m6_unit_ua=bias["M6_unit"] * 1e6,
                             aux_vs_replica=bias["M5_unit"] / bias["M6_unit"],
                             budget_unit_ua=budget["aux"] / AUX_UNITS * 1e6, vb_cas_v=bias["vb_cas"],
                             aux_a3_vs_tt=at_op["devices"]["M5"]["a3"] / operating_aux_at_tt,
                             gain_trimmed_dbm=at_op["shares"][1]["iip3_dbm"]))

    # LOW GAIN
    low_figures = {corner: low_gain_figures(budgets[corner], low) for corner, low in low_budgets.items()}
    misses = low_gain_misses(low_figures, LOW_GAIN_SIMULATED)
    low_rows, low_share_rows, low_noise_rows, shunt_rows = [], [], [], []
    for corner, low in low_budgets.items():
        low_rows.append(dict(corner=corner, figures="budget", **low_figures[corner]))
        for netlist_name, corners in LOW_GAIN_SIMULATED.items():
            low_rows.append(dict(corner=corner, figures=f"sim, {netlist_name}", **corners[corner]))
        low_share_rows += block_shares(corner, low)

        excess = sum(low["noise_factors"].values())
        for name, entry in noise_growth(budgets[corner]["noise_factors"], low["noise_factors"]).items():
            low_noise_rows.append(dict(corner=corner, block=low["noise_blocks"][name], source=name,
                                       high_factor=entry["high"], low_factor=entry["low"],
                                       growth_db=entry["growth_db"], low_excess_pct=100 * entry["low"] / excess))

        for stage in SHUNTS:
            on, off = low["shunts"][stage], budgets[corner]["shunts"][stage]
            shunt_rows.append(dict(corner=corner, stage=stage, rppd_ohm=on["resistor"],
                                   switch_on_ohm=(1 / on["switch"]["y"]).real,
                                   switch_noise_vs_thermal=on["switch"]["noise_vs_thermal"],
                                   on_ohm=shunt_state(on)["ohm"], on_reactance_ohm=shunt_state(on)["reactance_ohm"],
                                   off_ff=shunt_state(off)["farad"] * 1e15))

    for code in range(16):
        trimmed = corner_budget("tt", passives["tt"], code=code)
        trim_rows.append(dict(code=code, replica_ua=replica_current(code) * 1e6, aux_ua=trimmed["aux"] * 1e6,
                              s21_4ghz_db=trimmed["s21_db"], gain_iip3_dbm=trimmed["shares"][1]["iip3_dbm"],
                              iip3_dbm=trimmed["iip3_dbm"]))

    TABLES.mkdir(parents=True, exist_ok=True)
    currents = budgets["tt"]["currents"]
    sections = [
        write_section("Corner totals (S21 and S11 at 4 GHz)", "summary.csv",
                      [("corner", 0), ("s21_4ghz_db", 2), ("s11_4ghz_db", 1), ("nf_db", 2), ("nf_sid_db", 2),
                       ("iip3_dbm", 2), ("iip3_bound_dbm", 2), ("current_ma", 2), ("power_mw", 2),
                       ("meets_targets", 0)], summary_rows),
        write_section("Block shares", "cascade.csv",
                      [("corner", 0), ("block", 0), ("gain_db", 2), ("nf_share_db", 2), ("iip3_in_dbm", 1),
                       ("cubic_deg", 0)], share_rows),
        write_section("Noise sources", "noise.csv",
                      [("corner", 0), ("block", 0), ("source", 0), ("noise_factor", 3), ("excess_pct", 1)],
                      noise_rows),
        write_section("Operating points", "devices.csv",
                      [("corner", 0), ("device", 0), ("current_ma", 4), ("vgs_v", 3), ("vov_v", 3),
                       ("gm_id_per_v", 1), ("gm_ms", 2), ("cgg_ff", 0), ("gamma_noise", 2), ("gamma_sid", 2),
                       ("ft_ghz", 1), ("a3_ma_per_v3", 2)], device_rows),
        write_section("Loads and coupling", "loads.csv",
                      [("corner", 0), ("rsil_vs_tt", 3), ("cmim_vs_tt", 3), ("m1_source", 3), ("cg_drain_ohm", 0),
                       ("k_main", 3), ("k_aux", 3), ("mid_vs_gate", 2), ("gain_out_ohm", 1),
                       ("follower", 3), ("match_ohm", 1), ("sink_ohm", 0), ("m2_swing_mv", 0)], load_rows),
        write_section(f"Cancellation, trim code {TRIM_CODE} ({replica_current(TRIM_CODE) * 1e6:.1f} uA in the replica)",
                      "cancellation.csv",
                      [("corner", 0), ("m2_a3_ma_per_v3", 2), ("aux_peak_ma_per_v3", 2), ("null_ua", 1),
                       ("aux_ua", 1), ("aux_a3_vs_tt", 2), ("stage_vs_m2_pct", 0), ("gain_alone_dbm", 1),
                       ("gain_trimmed_dbm", 1)], cancel_rows),
        write_section("Trim codes at tt", "trim.csv",
                      [("code", 0), ("replica_ua", 1), ("aux_ua", 1), ("s21_4ghz_db", 2), ("gain_iip3_dbm", 1),
                       ("iip3_dbm", 2)], trim_rows),
        write_section(f"Corner totals at the operating-point currents (op at trim code {OPERATING_CODE})",
                      "operating.csv",
                      [("corner", 0), ("m1_ma", 2), ("m2_ma", 2), ("m4_ma", 2), ("s21_4ghz_db", 2),
                       ("s11_4ghz_db", 1), ("nf_db", 2), ("iip3_dbm", 2), ("iip3_bound_dbm", 2)], operating_rows),
        write_section(f"Aux and replica units at the operating point (op at trim code {OPERATING_CODE})",
                      "aux.csv",
                      [("corner", 0), ("m5_unit_ua", 2), ("m6_unit_ua", 2), ("aux_vs_replica", 2),
                       ("budget_unit_ua", 2), ("vb_cas_v", 3), ("aux_a3_vs_tt", 2), ("gain_trimmed_dbm", 1)],
                      aux_rows),
    ]
    sections += [
        write_section(f"Low gain at 4 GHz against the simulation (trim code {TRIM_CODE} held, "
                      f"simulated IIP3 at {LOW_TONE_DBM:g} dBm a tone)", "low_gain.csv",
                      [("corner", 0), ("figures", 0), ("s21_db", 2), ("step_db", 2), ("nf_db", 2), ("iip3_dbm", 2)],
                      low_rows),
        write_section("Low-gain block shares", "low_cascade.csv",
                      [("corner", 0), ("block", 0), ("gain_db", 2), ("nf_share_db", 2), ("iip3_in_dbm", 1),
                       ("cubic_deg", 0)], low_share_rows),
        write_section("Low-gain noise sources against high gain", "low_noise.csv",
                      [("corner", 0), ("block", 0), ("source", 0), ("high_factor", 3), ("low_factor", 3),
                       ("growth_db", 1), ("low_excess_pct", 1)], low_noise_rows),
        write_section("Low-gain shunts (on in low gain, off in high gain)", "shunts.csv",
                      [("corner", 0), ("stage", 0), ("rppd_ohm", 1), ("switch_on_ohm", 1),
                       ("switch_noise_vs_thermal", 3), ("on_ohm", 1), ("on_reactance_ohm", 1), ("off_ff", 1)],
                      shunt_rows),
    ]
    sections.append(f"Low-gain figures more than {MISS_LIMIT_DB:g} dB from the simulation: "
                    + ("; ".join(f"{key} at {corner} on the {netlist_name}, budget {gap:+.2f} dB"
                                 for corner, netlist_name, key, gap in misses) or "none") + ".\n")
    if LOW_GAIN_CODE != TRIM_CODE:
        sections.append(f"The simulated low-gain figures were taken at trim code {LOW_GAIN_CODE}, and "
                        f"{TRIM_FILE.relative_to(ROOT)} commits code {TRIM_CODE}.\n")
    sections.append("Supply current at tt: " + ", ".join(f"{name} {value * 1e3:.3f} mA"
                                                         for name, value in currents.items()) + ".\n")
    if OPERATING_CODE != TRIM_CODE:
        sections.append(f"The operating-point figures were taken at trim code {OPERATING_CODE}, and "
                        f"{TRIM_FILE.relative_to(ROOT)} commits code {TRIM_CODE}.\n")
    report = "\n".join(sections)
    (TABLES / "cascade.md").write_text(report)
    print(report)


if __name__ == "__main__":
    main()
