import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wake  # noqa: E402
from records import RecordError  # noqa: E402

EXTRACTED = "Not a sign-off. Schematic of cg_stage, buffer, trim_dac, bias; runs in build/wake/x/spec\n"
SS_HOT = "* run at ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs\n"
LINES = {
    "i(vsupply)": (-0.0205, -5.0e-7, 823.236),
    "v(xdut.vb_cas)": (1.0141371, 1.0164, 612.5),
    "v(xdut.xgain.g_cas)": (1.01413705, 1.0161, 1012.25),
    "v(xdut.xgain.g_aux)": (0.3373, 1.3e-8, 683.236),
}


def case(kind):
    return {found["case"]: found for found in wake.cases(["tt", "ss_hot"], "ss_hot")}[kind]


def signoff_line(where, wake_ns=1012.25, off_ua=1.3228):
    return (f"power {where}: off_current_ua={off_ua:.5g}, on_current_ma=20.489, wake_ns={wake_ns:.5g}\n"
            f"row wake_time, missed on the schematic: {wake_ns} ns (at most 1000) at {where}\n" + EXTRACTED)


def run_folder(work, kind, folder, lines=LINES, off_us=2, slowest=None, deck=SS_HOT):
    run = work / kind / "spec" / "power" / folder
    run.mkdir(parents=True)
    (run / "run.sp").write_text(deck)
    t_on = 20e-9 + off_us * 1e-6
    (run / "steps.txt").write_text(f"t_off 2E-08\nt_on {t_on:.6E}\n")
    time = np.linspace(0, t_on + 1.5e-6, 50)
    (run / "power.dat").write_text(" time i(vsupply)\n" + "".join(f" {t:.12e} -2.0e-02\n" for t in time))
    table = "signal,on_value,off_value,wake_ns\n"
    table += "".join(f"{name},{on:.9g},{off:.9g},{ns:.4f}\n" for name, (on, off, ns) in lines.items())
    (run / "power_lines.csv").write_text(table)
    last = slowest or max(lines, key=lambda name: lines[name][2])
    (run / "post.log").write_text(f"off_current_ua = 1.32282019\non_current_ma = 20.48922824\n"
                                  f"wake_ns = {max(ns for _, _, ns in lines.values())}\n"
                                  f"info: wake_slowest = {last}\n")
    return run


# CASES
def test_cases_and_commands():
    found = wake.cases(["tt", "ss_cold"], "ss_hot")
    assert [entry["case"] for entry in found] == ["tt", "ss_cold", "ss_hot_discharged", "ss_hot_off50"]
    assert wake.command(found[2])[-6:] == ["--at", "discharged=1", "--at", "wake_us=3", "--out",
                                           "build/wake/ss_hot_discharged"]
    assert wake.command(found[3])[-4:-2] == ["--at", "off_us=50"]
    assert "--at" not in wake.command(found[0])


@pytest.mark.parametrize("output, kind, where", [
    ("power ss_hot discharged=1.0 wake_us=3.0: wake_ns=1", "ss_hot_discharged", "ss_hot discharged=1.0 wake_us=3.0"),
    ("power ss_hot off_us=50: wake_ns=1", "ss_hot_off50", "ss_hot off_us=50"),
    ("power tt: wake_ns=1", "tt", "tt"),
])
def test_where(output, kind, where):
    assert wake.printed_where(output + "\n", case(kind)) == where


@pytest.mark.parametrize("output, kind, message", [
    ("power ss_hot discharged=0.0 wake_us=3.0: wake_ns=1", "ss_hot_discharged", "not ss_hot with"),
    ("power ss_hot discharged=1.0: wake_ns=1", "ss_hot_discharged", "not ss_hot with"),
    ("power ss_hot off_us=5: wake_ns=1", "ss_hot_off50", "not ss_hot with"),
    ("power tt off_us=50: wake_ns=1", "tt", "no parameter"),
    ("power ss_cold: wake_ns=1", "tt", "printed 0 power lines"),
])
def test_where_wrong(output, kind, message):
    with pytest.raises(RecordError, match=message):
        wake.printed_where(output + "\n", case(kind))


# ONE RUN
def test_discharged_run(tmp_path):
    discharged = {**LINES, "v(xdut.vb_cas)": (1.0141371, -6.8e-9, 612.5),
                  "v(xdut.xgain.g_cas)": (1.01413705, -2.1e-7, 1012.25)}
    run_folder(tmp_path, "ss_hot_discharged", "ss_hot_discharged_1.0_wake_us_3.0", discharged)
    entry, lines, problems = wake.read_run(case("ss_hot_discharged"), 0,
                                           signoff_line("ss_hot discharged=1.0 wake_us=3.0"), work=tmp_path)
    assert problems == []
    assert entry["status"] == "ok" and entry["slowest"] == "v(xdut.xgain.g_cas)"
    assert entry["wake_ns"] == pytest.approx(1012.25) and entry["off_current_ua"] == pytest.approx(1.32282019)
    assert entry["vb_cas_shift_mv"] == pytest.approx(-1014.1371068, abs=1e-4)
    assert entry["record_ns"] == pytest.approx(1500)
    assert len(lines) == 4


def test_held_lines_keep_their_sign(tmp_path):
    run_folder(tmp_path, "ss_hot_off50", "ss_hot_off_us_50.0", off_us=50)
    entry, _, problems = wake.read_run(case("ss_hot_off50"), 0, signoff_line("ss_hot off_us=50.0"), work=tmp_path)
    assert problems == []
    assert entry["vb_cas_shift_mv"] == pytest.approx(2.2629, abs=1e-4)
    assert entry["g_cas_shift_mv"] == pytest.approx(1.96295, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_in_either_order(tmp_path, order):
    lines = dict(list(LINES.items())[::order])
    run_folder(tmp_path, "tt", "tt", lines, deck="* run at tt, 1.2 V, 27 C\n")
    entry, _, problems = wake.read_run(case("tt"), 0, signoff_line("tt"), work=tmp_path)
    assert problems == [] and entry["slowest"] == "v(xdut.xgain.g_cas)"


def test_discharge_that_did_not_take(tmp_path):
    run_folder(tmp_path, "ss_hot_discharged", "ss_hot_discharged_1.0_wake_us_3.0")
    entry, _, problems = wake.read_run(case("ss_hot_discharged"), 0, signoff_line("ss_hot discharged=1.0 wake_us=3.0"),
                                       work=tmp_path)
    assert entry["status"].startswith("no figure") and "the discharge did not take" in problems[0]


@pytest.mark.parametrize("change, message", [
    (lambda run: (run / "power_lines.csv").unlink(), "power_lines.csv is missing"),
    (lambda run: (run / "steps.txt").write_text("t_off 2E-08\nt_on 4.04E-06\n"), "gives 4.02 us off, not 2 us"),
    (lambda run: (run / "post.log").write_text("off_current_ua = 2.6456\non_current_ma = 20.48922824\n"
                                               "wake_ns = 1012.25\ninfo: wake_slowest = v(xdut.xgain.g_cas)\n"),
     "post.log gives off_current_ua = 2.6456"),
    (lambda run: (run / "post.log").write_text("off_current_ua = 1.32282019\non_current_ma = 20.48922824\n"
                                               "wake_ns = 1012.25\ninfo: wake_slowest = v(xdut.vb_cas)\n"),
     "printed wake_ns = 1012.25 \\(v\\(xdut.vb_cas\\)\\)"),
    (lambda run: (run / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n"), "ran at another corner than ss_hot"),
    (lambda run: (run / "power.dat").write_text(" time i(vsupply)\n 0 nan\n"), "NaN"),
])
def test_garbled_run(tmp_path, change, message):
    change(run_folder(tmp_path, "ss_hot_off50", "ss_hot_off_us_50.0", off_us=2))
    off50 = {**case("ss_hot_off50"), "off_us": 2}
    entry, lines, problems = wake.read_run(off50, 0, signoff_line("ss_hot off_us=50.0"), work=tmp_path)
    assert entry["status"].startswith("no figure") and lines == []
    assert len(problems) == 1
    with pytest.raises(RecordError, match=message):
        raise RecordError(problems[0])


def test_core_on_schematic(tmp_path):
    run_folder(tmp_path, "ss_hot_off50", "ss_hot_off_us_50.0", off_us=50)
    output = signoff_line("ss_hot off_us=50.0").replace("bias;", "bias, lna_core;")
    entry, _, problems = wake.read_run(case("ss_hot_off50"), 0, output, work=tmp_path)
    assert entry["status"].startswith("no figure") and "lna_core ran on its schematic" in problems[0]


def test_no_figure_from_signoff(tmp_path):
    output = "power tt: measure.power: v(xdut.vb_cas) is still outside 1 % of its on value\n" + EXTRACTED
    entry, _, problems = wake.read_run(case("tt"), 1, output, work=tmp_path)
    assert entry["status"].startswith("no figure") and problems[0].startswith("NO FIGURE from power at tt")


# FINDINGS
def entry(kind, wake_ns, record_ns=1500.0, off_ua=1.0):
    found = case(kind)
    return {**{key: found[key] for key in ("case", "corner", "off_us", "discharged")}, "status": "ok",
            "off_current_ua": off_ua, "wake_ns": wake_ns, "record_ns": record_ns, "slowest": "v(xdut.vb_cas)",
            "vb_cas_shift_mv": 2.5, "g_cas_shift_mv": -1.25}


BOUNDS = {"wake": 1000, "off": 50, "off_tt": 5}


@pytest.mark.parametrize("wake_ns, words", [(1499.2, "misses the 1000 ns limit by 499.2 ns"),
                                            (750.0, "holds the 1000 ns limit with 250.0 ns to spare")])
def test_discharged_verdict(wake_ns, words):
    text = " ".join(wake.findings([entry("ss_hot_discharged", wake_ns)], BOUNDS))
    assert words in text


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    entries = [entry("tt", 450.7, off_ua=1.06), entry("ss_hot", 612.0, off_ua=0.9)][::order]
    text = wake.findings(entries, BOUNDS)[0]
    assert "longest wake time is 612.0 ns at ss_hot" in text and "off current is 1.060 uA at tt" in text


def test_long_off_and_late_end():
    text = wake.findings([entry("ss_hot_off50", 1490.0)], BOUNDS)
    assert "After 50 us off at ss_hot" in text[0] and "vb_cas is +2.50 mV and g_cas -1.25 mV" in text[0]
    assert "enters its band 10.0 ns before the record ends" in text[1]
    assert len(wake.findings([entry("ss_hot_off50", 1400.0)], BOUNDS)) == 1
