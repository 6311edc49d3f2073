import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import units  # noqa: E402


def netlist(aux, replica, extra=""):
    lines = [f"X{k} mid g_aux vss vss sg13_lv_nmos ad=0.9p w=5u l=0.13u rfmode=1" for k in range(aux)]
    lines += [f"Y{k} vss rep rep vss sg13_lv_nmos w=5u l=0.13u" for k in range(replica)]
    return "\n".join(["X0 mid g_main vss vss sg13_lv_nmos w=2u l=0.13u", *[line.replace("Y", "X", 1) for line in lines], extra])


def test_counts_each_group():
    assert units.count_fingers(netlist(64, 63)) == {"aux": 64, "replica": 63}


def test_other_sizes_and_nets_are_not_counted():
    text = netlist(3, 2, "X99 mid g_aux vss vss sg13_lv_nmos w=2u l=0.13u\nX98 out rep vss vss sg13_lv_nmos w=5u l=0.13u")
    assert units.count_fingers(text) == {"aux": 3, "replica": 2}


def test_full_count_passes_and_short_count_fails(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text(netlist(64, 64))
    short = tmp_path / "short.spice"
    short.write_text(netlist(64, 56))
    assert units.main(["units.py", str(good)]) == 0
    assert units.main(["units.py", str(short)]) == 1


def test_missing_netlist_fails(tmp_path):
    assert units.main(["units.py", str(tmp_path / "none.spice")]) == 2
