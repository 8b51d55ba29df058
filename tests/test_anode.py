"""The bench anode's shot noise against 2qI, from ngspice at both ends of the temperature range."""

import shutil
import subprocess
from pathlib import Path

import pytest

from metsdd.measure import ELECTRON
from metsdd.spicedata import read_columns

ROOT = Path(__file__).resolve().parents[1]

DECK = """* anode shot noise at {temp} C
.param ileak = {ileak}
.include {root}/benches/anode.inc
.temp {temp}
* the input held at 0 V, its current copied to a voltage at 1 V/A
Vhold in 0 0
Hsense sense 0 Vhold 1
Vdummy dummy 0 dc 0 ac 1
Rdummy dummy 0 1k
.control
set wr_singlescale
set wr_vecnames
op
let leak = i(vhold)
echo "leak_a = $&leak" > dc.txt
noise v(sense) vdummy dec 5 10 1meg
setplot noise1
wrdata density.txt onoise_spectrum
.endc
.end
"""


def shot_density(tmp_path, temp, ileak):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path / f"t{temp}"
    folder.mkdir()
    (folder / "deck.sp").write_text(DECK.format(temp=temp, ileak=ileak, root=ROOT))
    run = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120
    )
    assert run.returncode == 0, run.stdout + run.stderr
    leak = float((folder / "dc.txt").read_text().split("=")[1])
    density = read_columns(folder / "density.txt", ["onoise_spectrum"])["onoise_spectrum"]
    return leak, density


@pytest.mark.parametrize("temp", [-20, 70])
@pytest.mark.parametrize("ileak", [1e-12, 100e-12])
def test_anode_shot_noise_is_2qi(tmp_path, temp, ileak):
    leak, density = shot_density(tmp_path, temp, ileak)
    expected = (2 * ELECTRON * ileak) ** 0.5
    # the held input returns exactly the leakage, and the noise is flat at 2qI
    assert abs(leak) == pytest.approx(ileak, rel=1e-6)
    assert density.min() == pytest.approx(expected, rel=0.01)
    assert density.max() == pytest.approx(expected, rel=0.01)
