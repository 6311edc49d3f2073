import io
import os
import shutil
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as boltzmann

from measure import function, noise, ripple, sparam, supply, twotone

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CLEAN_LOG = """Note: No compatibility mode selected!

Circuit: pommel-front testbench

Starting dynamic gmin stepping
Dynamic gmin stepping completed
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 12001
"""

FALLBACK_LOG = """Note: No compatibility mode selected!

Circuit: pommel-front testbench

Starting dynamic gmin stepping
Dynamic gmin stepping failed
Starting source stepping
source stepping failed
Transient op started
Transient op finished successfully
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""


# What benches/twotone.sp writes at its defaults
TONES = """tone1_hz 3.99E+09
tone2_hz 4.01E+09
tone_dbm -30
tone_emf_v 0.02
"""


# HELPERS
@pytest.fixture
def folder(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    (tmp_path / "tones.txt").write_text(TONES)
    return tmp_path


def write_table(path, columns):
    names, data = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + " ".join(f"{name:<22}" for name in names)]
    lines += [" " + " ".join(f"{value: .15e}" for value in row) for row in np.column_stack(data)]
    Path(path).write_text("\n".join(lines) + "\n")


def run(module, folder, *options):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = module.main(["--dir", str(folder), *map(str, options)])
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, errors.getvalue()


def figures(module, folder, *options):
    status, result, errors = run(module, folder, *options)
    assert status == 0, errors
    return result


def failure(module, folder, *options):
    status, result, errors = run(module, folder, *options)
    lines = errors.splitlines()
    assert status == 1 and result == {}
    assert len(lines) == 1 and lines[0].startswith(f"measure.{module.__name__.split('.')[-1]}: ")
    return lines[0]


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / (2 * 50) / 1e-3)


# TWO-TONE
AMPLITUDE = 0.01  # tone amplitude at the input, -30 dBm available from 50 ohm
LOW, HIGH = 3.99e9, 4.01e9


def time_grid(stop, step):
    return np.arange(round(stop / step) + 1) * step


def tones(time, phase_low=0.3, phase_high=-1.1):
    return AMPLITUDE * (
        np.cos(2 * np.pi * LOW * time + phase_low) + np.cos(2 * np.pi * HIGH * time + phase_high)
    )


def write_cubic(folder, a1, a3, stop=120e-9, step=1e-11):
    time = time_grid(stop, step)
    drive = tones(time)
    write_table(folder / "twotone.dat", [("time", time), ("v(rfout)", a1 * drive + a3 * drive**3)])
    return time


def cubic_iip3_dbm(a1, a3):
    return dbm(np.sqrt(4 / 3 * abs(a1 / a3)))


def test_pin_referral():
    assert dbm(AMPLITUDE) == pytest.approx(-30, abs=1e-12)


def test_cubic_iip3(folder):
    write_cubic(folder, 3.0, -25.0)
    result = figures(twotone, folder)
    expected = cubic_iip3_dbm(3.0, -25.0)
    assert expected == pytest.approx(2.04, abs=0.01)
    for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm"):
        assert result[name] == pytest.approx(expected, abs=0.1)
    assert result["im3_low_dbc"] == pytest.approx(2 * (-30 - expected), abs=0.2)
    assert result["gain_db"] == pytest.approx(20 * np.log10(3.0), abs=0.05)


def test_tone_order(folder):
    write_cubic(folder, 3.0, -25.0)
    forward = figures(twotone, folder, "--f1", LOW, "--f2", HIGH, "--pin-dbm", -30)
    reverse = figures(twotone, folder, "--f1", HIGH, "--f2", LOW, "--pin-dbm", -30)
    assert forward.keys() == reverse.keys()
    for name in forward:
        assert reverse[name] == pytest.approx(forward[name], abs=1e-9)


@pytest.mark.parametrize(
    "a1, a3, sign",
    [(3.0, -25.0, -1), (3.0, 25.0, 1), (-3.0, 25.0, -1), (-3.0, -25.0, 1)],
)
def test_cubic_sign(folder, a1, a3, sign):
    write_cubic(folder, a1, a3)
    result = figures(twotone, folder)
    assert result["cubic_sign"] == sign
    phase = abs(result["cubic_phase_deg"])
    assert phase == pytest.approx(0 if sign > 0 else 180, abs=1)
    assert result["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(a1, a3), abs=0.1)


@pytest.mark.parametrize("larger", ["low", "high"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_unequal_products(folder, larger, sign, order):
    # The upper tone comes out 1 dB below the lower one, so a product paired
    # with the wrong tone reads 1 dB off.
    tone_low, tone_high = 3 * AMPLITUDE, 3 * AMPLITUDE * 10 ** (-1 / 20)
    big, small = sign * 10 ** (-60 / 20), -sign * 10 ** (-68 / 20)
    if larger == "low":
        product_low, product_high = big * tone_low, small * tone_high
    else:
        product_low, product_high = small * tone_low, big * tone_high
    time = time_grid(120e-9, 1e-11)
    output = (
        tone_low * np.cos(2 * np.pi * LOW * time)
        + tone_high * np.cos(2 * np.pi * HIGH * time)
        + product_low * np.cos(2 * np.pi * (2 * LOW - HIGH) * time)
        + product_high * np.cos(2 * np.pi * (2 * HIGH - LOW) * time)
    )
    write_table(folder / "twotone.dat", [("time", time), ("v(rfout)", output)])
    result = figures(twotone, folder, "--f1", order[0], "--f2", order[1], "--pin-dbm", -30)

    im3_low = -60.0 if larger == "low" else -68.0
    im3_high = -128.0 - im3_low
    assert result["im3_low_dbc"] == pytest.approx(im3_low, abs=1e-6)
    assert result["im3_high_dbc"] == pytest.approx(im3_high, abs=1e-6)
    assert result["iip3_low_dbm"] == pytest.approx(-30 - im3_low / 2, abs=1e-6)
    assert result["iip3_high_dbm"] == pytest.approx(-30 - im3_high / 2, abs=1e-6)
    assert result["iip3_dbm"] == pytest.approx(0, abs=1e-6)
    assert result["gain_db"] == pytest.approx(20 * np.log10(3), abs=1e-6)
    assert result["cubic_sign"] == sign


def test_truncated_record(folder):
    write_cubic(folder, 3.0, -25.0, stop=80e-9)
    assert "shorter than the" in failure(twotone, folder)


def test_uneven_grid(folder):
    time = time_grid(120e-9, 1e-11)
    time = np.insert(time, 9000, (time[8999] + time[9000]) / 2)
    drive = tones(time)
    write_table(folder / "twotone.dat", [("time", time), ("v(rfout)", 3 * drive)])
    assert "not uniform" in failure(twotone, folder)


@pytest.mark.parametrize("shift, passes", [(1e-4, True), (1e-2, False)])
def test_grid_tolerance(folder, shift, passes):
    time = time_grid(120e-9, 1e-11)
    time[9000] += shift * 1e-11
    write_table(folder / "twotone.dat", [("time", time), ("v(rfout)", 3 * tones(time))])
    if passes:
        figures(twotone, folder)
    else:
        assert "not uniform" in failure(twotone, folder)


def test_short_landing_step(folder):
    time = time_grid(120e-9, 1e-11)
    write_table(folder / "twotone.dat", [("time", time), ("v(rfout)", 3 * tones(time))])
    reference = figures(twotone, folder)
    landed = np.append(time, time[-1] + 0.37e-11)
    write_table(folder / "twotone.dat", [("time", landed), ("v(rfout)", 3 * tones(landed))])
    assert figures(twotone, folder) == reference


def test_short_step_inside_window(folder):
    time = time_grid(120e-9, 1e-11)
    time = np.append(time[:-1], [time[-2] + 0.37e-11, time[-1] + 0.37e-11])
    write_table(folder / "twotone.dat", [("time", time), ("v(rfout)", 3 * tones(time))])
    assert "not uniform" in failure(twotone, folder)


def test_uneven_grid_before_window(folder):
    time = time_grid(120e-9, 1e-11)
    time = np.insert(time, 1000, (time[999] + time[1000]) / 2)
    write_table(folder / "twotone.dat", [("time", time), ("v(rfout)", 3 * tones(time))])
    figures(twotone, folder)


def test_incoherent_window(folder):
    write_cubic(folder, 3.0, -25.0)
    assert "whole number of cycles" in failure(twotone, folder, "--f1", 3.995e9, "--f2", HIGH, "--pin-dbm", -30)


def test_transient_op_fallback(folder):
    write_cubic(folder, 3.0, -25.0)
    figures(twotone, folder)
    (folder / "run.log").write_text(FALLBACK_LOG)
    assert "transient fallback" in failure(twotone, folder)


def test_missing_log(folder):
    write_cubic(folder, 3.0, -25.0)
    (folder / "run.log").unlink()
    assert "run.log is missing" in failure(twotone, folder)


# S-PARAMETERS
def write_touchstone(path, frequency, s11, s21, s12, s22):
    lines = ["! two-port for the measure tests", "# Hz S RI R 50"]
    columns = [np.broadcast_to(np.asarray(value, complex), np.shape(frequency)) for value in (s11, s21, s12, s22)]
    for point, row in zip(frequency, zip(*columns)):
        values = " ".join(f"{value.real: .15e} {value.imag: .15e}" for value in row)
        lines.append(f"{point:.12e} {values}")
    Path(path).write_text("\n".join(lines) + "\n")


SWEEP = np.arange(1, 201) * 1e8  # 0.1 to 20 GHz


def db(value):
    return 20 * np.log10(abs(value))


def test_matched_attenuator(folder):
    loss = 0.5 * np.exp(-0.7j)
    write_touchstone(folder / "sparam.s2p", SWEEP, 0, loss, loss, 0)
    result = figures(sparam, folder)
    assert result["s21_min_db"] == pytest.approx(db(0.5), abs=1e-6)
    assert result["s21_4g_db"] == pytest.approx(db(0.5), abs=1e-6)
    assert result["s11_max_db"] == -300  # floor for an exact match
    assert result["k_min"] == pytest.approx(2.125, abs=1e-6)
    assert result["b1_min"] == pytest.approx(0.9375, abs=1e-6)


def test_series_resistor(folder):
    write_touchstone(folder / "sparam.s2p", SWEEP, 1 / 3, 2 / 3, 2 / 3, 1 / 3)
    result = figures(sparam, folder)
    assert result["s21_min_db"] == pytest.approx(db(2 / 3), abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(db(1 / 3), abs=1e-6)
    assert result["s22_max_db"] == pytest.approx(db(1 / 3), abs=1e-6)
    assert result["k_min"] == pytest.approx(1, abs=1e-6)
    assert result["b1_min"] == pytest.approx(8 / 9, abs=1e-6)


def test_asymmetric_two_port(folder):
    s11 = 0.3 * np.exp(-1.0j)
    s21 = 3.0 * np.exp(2.6j)
    s12 = 0.05 * np.exp(0.3j)
    s22 = 0.5 * np.exp(-0.5j)
    write_touchstone(folder / "sparam.s2p", SWEEP, s11, s21, s12, s22)
    result = figures(sparam, folder)
    delta = abs(s11 * s22 - s12 * s21)
    rollett = (1 - 0.3**2 - 0.5**2 + delta**2) / (2 * 3.0 * 0.05)
    assert result["s21_min_db"] == pytest.approx(db(3.0), abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(db(0.3), abs=1e-6)
    assert result["s22_max_db"] == pytest.approx(db(0.5), abs=1e-6)
    assert result["k_min"] == pytest.approx(rollett, abs=1e-6)
    assert result["b1_min"] == pytest.approx(1 + 0.3**2 - 0.5**2 - delta**2, abs=1e-6)


@pytest.mark.parametrize(
    "slope, edge, worst",
    [(2.0, 3.1e9, 8.0), (-2.0, 4.8e9, 6.0)],
)
def test_band_edges(folder, slope, edge, worst):
    gain_db = worst + slope * (SWEEP - edge) / 1e9
    s21 = 10 ** (gain_db / 20)
    s11 = np.where(SWEEP == edge, 0.4, 0.1)
    write_touchstone(folder / "sparam.s2p", SWEEP, s11, s21, 0.01, 0.2)
    result = figures(sparam, folder)
    assert result["s21_min_db"] == pytest.approx(worst, abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(db(0.4), abs=1e-6)


def test_k_undefined(folder):
    write_touchstone(folder / "sparam.s2p", SWEEP, 0.1, 2.0, np.where(SWEEP == 9e9, 0, 0.01), 0.1)
    assert "K is undefined" in failure(sparam, folder)


@pytest.mark.parametrize("sweep", [SWEEP[4:], SWEEP[:45]])
def test_sweep_coverage(folder, sweep):
    write_touchstone(folder / "sparam.s2p", sweep, 0.1, 2.0, 0.01, 0.1)
    assert "does not cover" in failure(sparam, folder)


def test_ngspice_touchstone(folder):
    # Seven digits in the file, so the tolerance is looser here.
    shutil.copy(CASES / "tee_attenuator.s2p", folder / "sparam.s2p")
    assert "does not cover the stability range" in failure(sparam, folder)
    result = figures(sparam, folder, "--stability", 0.1e9, 10e9)
    s11, s21 = -1 / 39, 25 / 39
    delta = abs(s11**2 - s21**2)
    assert result["s11_max_db"] == pytest.approx(db(s11), abs=1e-5)
    assert result["s21_min_db"] == pytest.approx(db(s21), abs=1e-5)
    assert result["k_min"] == pytest.approx((1 - 2 * s11**2 + delta**2) / (2 * s21**2), abs=1e-5)
    assert result["b1_min"] == pytest.approx(1 - delta**2, abs=1e-5)


def test_garbled_touchstone(folder):
    write_touchstone(folder / "sparam.s2p", SWEEP, 0.1, 2.0, 0.01, 0.1)
    lines = (folder / "sparam.s2p").read_text().splitlines()
    lines[10] = lines[10].replace("e-01", "e-0x", 1)
    (folder / "sparam.s2p").write_text("\n".join(lines) + "\n")
    assert "does not parse" in failure(sparam, folder)


# NOISE
def noise_density(nf_db, t0=290, rs=50):
    return np.sqrt(10 ** (nf_db / 10) * 4 * boltzmann * t0 * rs)


def write_noise(folder, frequency, density):
    write_table(
        folder / "noise.dat",
        [("frequency", frequency), ("inoise_spectrum", density), ("onoise_spectrum", 3 * density)],
    )


def test_noise_figure(folder):
    write_noise(folder, [3.9e9, 4e9, 4.1e9], noise_density(np.array([6.0, 10 * np.log10(2), 1.0])))
    assert figures(noise, folder)["nf_db"] == pytest.approx(3.0103, abs=1e-4)
    assert figures(noise, folder)["nf_db"] == pytest.approx(10 * np.log10(2), abs=1e-6)


def test_noise_source_options(folder):
    write_noise(folder, [3.9e9, 4e9], noise_density(np.array([6.0, 2.5]), t0=300, rs=75))
    assert figures(noise, folder, "--t0", 300, "--rs", 75)["nf_db"] == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("frequency", [[3.9e9, 4.1e9], [3.9e9, 4.0001e9]])
def test_noise_point_missing(folder, frequency):
    write_noise(folder, frequency, noise_density(np.array([3.0, 3.0])))
    assert "no point at 4e+09 Hz" in failure(noise, folder)


# SUPPLY
SUPPLY_SWEEP = np.array([1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8, 2e8, 5e8, 1e9])


@pytest.mark.parametrize(
    "transfer, worst_mhz",
    [
        (0.01 * np.sqrt(SUPPLY_SWEEP / 1e6), 200),
        (0.05 * np.sqrt(1e6 / SUPPLY_SWEEP), 1),
    ],
)
def test_supply_rejection(folder, transfer, worst_mhz):
    vdd = 0.8 * np.exp(0.5j) * np.ones(SUPPLY_SWEEP.size)
    rfout = transfer * vdd * np.exp(-1j * SUPPLY_SWEEP / 1e8)
    write_table(folder / "supply.dat", [("frequency", SUPPLY_SWEEP), ("v(rfout)", rfout), ("v(vdd)", vdd)])
    result = figures(supply, folder)
    worst = transfer[SUPPLY_SWEEP == worst_mhz * 1e6][0]
    assert result["ripple_mv"] == pytest.approx(10 * worst, rel=1e-9)
    assert result["rejection_db"] == pytest.approx(-20 * np.log10(worst), abs=1e-7)
    assert result["worst_mhz"] == pytest.approx(worst_mhz, rel=1e-9)


def test_supply_band_not_covered(folder):
    sweep = SUPPLY_SWEEP[3:]
    vdd = np.full(sweep.size, 1 + 0j)
    write_table(folder / "supply.dat", [("frequency", sweep), ("v(rfout)", 0.01 * vdd), ("v(vdd)", vdd)])
    assert "does not cover the band" in failure(supply, folder)


def test_supply_needs_complex(folder):
    write_table(folder / "supply.dat", [("frequency", SUPPLY_SWEEP), ("v(rfout)", 0.01 * SUPPLY_SWEEP), ("v(vdd)", SUPPLY_SWEEP)])
    assert "expected complex" in failure(supply, folder)


# FUNCTION
FUNCTION_TONE = 4e9


def write_function(folder, spur=0.0, saturation=True, settling=0.0):
    time = time_grid(25e-9, 5e-12)
    angle = 2 * np.pi * FUNCTION_TONE * time
    tone = np.sqrt(2 * 50 * 1e-5)  # -20 dBm into 50 ohm, so 10 dB of gain from -30 dBm
    envelope = 1 + settling * np.exp(-time / 5e-9)
    output = (
        0.3
        + tone * envelope * np.cos(angle + 0.4)
        + 0.03 * tone * np.cos(2 * angle)
        + 0.02 * tone * np.cos(3 * angle - 1.0)
        + spur * tone * np.cos(2 * np.pi * 3.3e9 * time)
    )
    columns = [
        ("time", time),
        ("v(rfout)", output),
        ("v(vdd)", 1.2 + 0.01 * np.cos(angle)),
        ("i(vsupply)", -0.02 - 0.002 * np.cos(angle)),
    ]
    if saturation:
        dip = np.full(time.size, 0.06)
        dip[3000] = 0.045
        dip[200] = 0.01  # before the window
        columns += [
            ("sat_m1", 0.15 + 0.05 * np.cos(angle)),
            ("sat_m2", 0.2 - 0.03 * np.cos(angle)),
            ("sat_m3", dip),
        ]
    write_table(folder / "function.dat", columns)


def test_function_figures(folder):
    write_function(folder, spur=0.01)
    status, result, errors = run(function, folder)
    assert status == 0, errors
    assert result["gain_db"] == pytest.approx(10, abs=1e-6)
    assert result["power_mw"] == pytest.approx(24.01, abs=1e-6)
    assert result["headroom_mv"] == pytest.approx(45, abs=1e-6)
    assert result["spur_dbc"] == pytest.approx(-40, abs=1e-6)
    assert "headroom_device" not in result
    assert "info: headroom_device = m3" in errors
    assert "3300.0 MHz" in errors


def test_function_without_spur(folder):
    write_function(folder)
    status, result, errors = run(function, folder)
    assert status == 0, errors
    assert result["spur_dbc"] < -60
    assert "MHz" not in errors


def test_function_settling_is_not_a_spur(folder):
    # Under a rectangular window this envelope reads near -57 dBc.
    write_function(folder, settling=0.05)
    assert figures(function, folder)["spur_dbc"] < -60


def test_function_needs_saturation(folder):
    write_function(folder, saturation=False)
    assert "no sat_ column" in failure(function, folder)


def test_function_incoherent(folder):
    write_function(folder)
    assert "whole number of cycles" in failure(function, folder, "--freq", 4.01e9)


# FILE ERRORS
MODULES = [
    (twotone, "twotone.dat"),
    (sparam, "sparam.s2p"),
    (noise, "noise.dat"),
    (supply, "supply.dat"),
    (function, "function.dat"),
]


@pytest.mark.parametrize("module, name", MODULES)
def test_missing_file(folder, module, name):
    assert f"{name} is missing" in failure(module, folder)


@pytest.mark.parametrize("module, name", MODULES)
def test_empty_file(folder, module, name):
    shutil.copy(CASES / "empty.dat", folder / name)
    assert f"{name} is empty" in failure(module, folder)


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled.dat", "line 4 does not parse"),
        ("ragged.dat", "line 4 has 1 values, expected 2"),
        ("missing_column.dat", "has no column v(rfout)"),
        ("nonfinite.dat", "line 3 holds a NaN"),
    ],
)
def test_bad_file(folder, case, message):
    shutil.copy(CASES / case, folder / "twotone.dat")
    assert message in failure(twotone, folder)


def test_missing_folder(tmp_path):
    assert "is missing" in failure(twotone, tmp_path / "absent")


def test_bad_option(folder):
    assert "--window" in failure(twotone, folder, "--window", "long")


# COMMAND LINE
def command(module, environment, *options):
    return subprocess.run(
        [sys.executable, "-m", f"measure.{module}", *options],
        cwd=ROOT,
        env={**os.environ, **environment},
        capture_output=True,
        text=True,
    )


def test_command_line(folder):
    write_cubic(folder, 3.0, -25.0)
    done = command("twotone", {"SIGNOFF_DIR": str(folder)})
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == [
        "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "im3_low_dbc",
        "im3_high_dbc", "gain_db", "gain_high_db", "cubic_sign", "cubic_phase_deg",
    ]
    for line in done.stdout.splitlines():
        float(line.split(" = ")[1])


def test_command_line_dir_wins(folder, tmp_path):
    write_noise(folder, [4e9], noise_density(np.array([3.0])))
    done = command("noise", {"SIGNOFF_DIR": str(tmp_path / "absent")}, "--dir", str(folder))
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("nf_db = 3")


def test_command_line_failure(tmp_path):
    done = command("noise", {"SIGNOFF_DIR": str(tmp_path / "absent")})
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("measure.noise: ") and done.stderr.count("\n") == 1


# RIPPLE
def write_ripple(folder, depths):
    # depths: {ripple frequency: AM depth on both tones}
    time = time_grid(120e-9, 1e-11)
    envelope = 1 + sum(depth * np.cos(2 * np.pi * ripple_hz * time + 0.4) for ripple_hz, depth in depths.items())
    write_table(folder / "ripple.dat", [("time", time), ("v(rfout)", 3 * tones(time) * envelope)])
    (folder / "ripples.txt").write_text("".join(f"ripple_hz {ripple_hz:.10g}\n" for ripple_hz in depths))


@pytest.mark.parametrize("ripple_hz", [30e6, 50e6, 200e6])
def test_ripple_sidebands(folder, ripple_hz):
    write_ripple(folder, {ripple_hz: 0.02})
    result = figures(ripple, folder)
    assert result["sideband_dbc"] == pytest.approx(20 * np.log10(0.01), abs=1e-6)
    assert result["gain_db"] == pytest.approx(20 * np.log10(3), abs=1e-6)


@pytest.mark.parametrize("depths", [{30e6: 0.02, 200e6: 0.002}, {30e6: 0.002, 200e6: 0.02}])
def test_ripple_pair_worst_in_both_orders(folder, depths):
    write_ripple(folder, depths)
    result = figures(ripple, folder)
    assert result["sideband_30mhz_dbc"] == pytest.approx(20 * np.log10(depths[30e6] / 2), abs=1e-6)
    assert result["sideband_200mhz_dbc"] == pytest.approx(20 * np.log10(depths[200e6] / 2), abs=1e-6)
    assert result["sideband_dbc"] == pytest.approx(20 * np.log10(0.01), abs=1e-6)


def test_ripple_frequency_given(folder):
    write_ripple(folder, {50e6: 0.002})
    (folder / "ripples.txt").unlink()
    assert figures(ripple, folder, "--ripple-hz", 50e6)["sideband_dbc"] == pytest.approx(20 * np.log10(0.001), abs=1e-6)


def test_ripple_file_missing(folder):
    write_ripple(folder, {50e6: 0.02})
    (folder / "ripples.txt").unlink()
    assert "ripples.txt is missing" in failure(ripple, folder)


@pytest.mark.parametrize("text, message", [
    ("", "names no ripple frequency"),
    ("ripple_hz 5e7x\n", "does not parse"),
    ("ripple 5e7\n", "is not 'ripple_hz VALUE'"),
    ("ripple_hz -5e7\n", "is not positive"),
    ("ripple_hz 5e7\nripple_hz 5e7\n", "given twice"),
])
def test_ripple_file_garbled(folder, text, message):
    write_ripple(folder, {50e6: 0.02})
    (folder / "ripples.txt").write_text(text)
    assert message in failure(ripple, folder)


# 50 - 30 MHz is the tone spacing, so 3.99 GHz + 50 MHz and 4.01 GHz + 30 MHz coincide.
def test_ripple_sidebands_that_coincide(folder):
    write_ripple(folder, {30e6: 0.02, 50e6: 0.02})
    assert "fall on the same line at 4.04 GHz" in failure(ripple, folder)


def test_ripple_sideband_on_im3_product(folder):
    write_ripple(folder, {20e6: 0.02})
    assert "IM3 product" in failure(ripple, folder)


def test_low_gain_step(folder):
    write_touchstone(folder / "sparam.s2p", SWEEP, 0.1, 4.0, 0.01, 0.2)
    write_touchstone(folder / "sparam_lo.s2p", SWEEP, 0.3, 1.0, 0.01, 0.2)
    result = figures(sparam, folder, "--low", "sparam_lo.s2p")
    assert result["s21_step_db"] == pytest.approx(db(4.0) - db(1.0), abs=1e-6)
    assert result["s21_lo_4g_db"] == pytest.approx(0.0, abs=1e-6)
    assert result["s11_lo_max_db"] == pytest.approx(db(0.3), abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(db(0.1), abs=1e-6)


def test_low_gain_sweep_missing(folder):
    write_touchstone(folder / "sparam.s2p", SWEEP, 0.1, 4.0, 0.01, 0.2)
    assert "sparam_lo.s2p is missing" in failure(sparam, folder, "--low", "sparam_lo.s2p")
