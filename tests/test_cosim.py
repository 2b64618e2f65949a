import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 40e-9
RELEASE = 100e-9
SWAP = 1.2e-6


@pytest.fixture(scope="module")
def wave(tmp_path_factory):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    run = tmp_path_factory.mktemp("cosim")
    controller = run / "controller"
    subprocess.run(["iverilog", "-g2012", "-o", str(controller), str(ROOT / "rtl/controller.sv")], check=True)
    deck = (ROOT / "tests/cases/controller_cosim.sp").read_text()
    deck = deck.replace("$ROOT", str(ROOT)).replace("$RUNDIR", str(run)).replace("$CONTROLLER", str(controller))
    (run / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    data = np.loadtxt(run / "cosim.dat")
    assert data.shape[1] == 12
    return data


def at(wave, time):
    row = wave[np.searchsorted(wave[:, 0], time)]
    bits = row[1:] > 0.6
    di = sum(int(bit) << k for k, bit in enumerate(bits[1:6]))
    dq = sum(int(bit) << k for k, bit in enumerate(bits[6:11]))
    return bool(bits[0]), di, dq


def test_valid_after_wake_count(wave):
    risen = [time for time in np.arange(RELEASE, SWAP, PERIOD / 4) if at(wave, time)[0]]
    assert risen, "valid never rose"
    count = int(re.search(r"WAKE_CLOCKS = (\d+);", (ROOT / "rtl/controller.sv").read_text()).group(1))
    assert count <= (risen[0] - RELEASE) / PERIOD <= count + 4


def test_codes_of_each_channel(wave):
    assert at(wave, RELEASE + 2 * PERIOD)[0] is False
    assert at(wave, SWAP - PERIOD / 4) == (True, 19, 15)
    assert at(wave, 2e-6 - PERIOD / 4) == (True, 0, 31)
