import re
import shutil
import subprocess
from pathlib import Path

import pytest
from scipy.constants import k as boltzmann

ROOT = Path(__file__).resolve().parents[1]
DECK = """noise source temperature
.temp {temp}
VIN src 0 dc 0 ac 1
{source}
RLOAD rfin 0 50 noisy=0
.control
noise v(rfin) VIN lin 3 3e9 5e9
setplot noise1
print onoise_spectrum[1]
.endc
.end
"""


def source_line():
    lines = [line for line in (ROOT / "benches" / "noise.sp").read_text().splitlines() if line.startswith("RSRC ")]
    assert len(lines) == 1, "benches/noise.sp must hold one RSRC line"
    return lines[0]


@pytest.mark.parametrize("temp", [-20, 27, 85])
def test_source_at_290_kelvin(tmp_path, temp):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "source.sp").write_text(DECK.format(temp=temp, source=source_line()))
    done = subprocess.run(["ngspice", "-b", "source.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    match = re.search(r"onoise_spectrum\[1\]\s*=\s*(\S+)", done.stdout)
    assert match, done.stdout
    # 50 ohm into a noiseless 50 ohm load: the output sees a quarter of 4 k T R
    kelvin = float(match.group(1)) ** 2 / (boltzmann * 50)
    assert kelvin == pytest.approx(290, rel=1e-3)
