import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run as run_deck  # noqa: E402
import wakeup  # noqa: E402

VDD = 1.2
PERIOD = 40e-9
RELEASE = 100e-9
EDGE = 2e-9
BAND = 800e-9 + EDGE
SWAP = 1.2e-6
# output delay of the cosim model in benches/controller.spice
DELAY = 2e-9
COLUMNS = ["valid"] + [f"di{k}" for k in range(5)] + [f"dq{k}" for k in range(5)]


def wake_clocks():
    return int(re.search(r"WAKE_CLOCKS = (\d+);", (ROOT / "rtl/controller.sv").read_text()).group(1))


@pytest.fixture(scope="module")
def wave(tmp_path_factory):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    run = tmp_path_factory.mktemp("cosim")
    controller = run / "controller"
    sources = [str(ROOT / "rtl/controller.sv"), str(ROOT / "benches/controller_cosim.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(controller), *sources], check=True)
    deck = (ROOT / "tests/cases/controller_cosim.sp").read_text()
    deck = run_deck.expand(deck, run, controller)
    (run / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    data = np.loadtxt(run / "cosim.dat")
    assert data.shape[1] == len(COLUMNS) + 1
    record = {name: data[:, k + 1] for k, name in enumerate(COLUMNS)}
    record["t"] = data[:, 0]
    return record


def read(wave, time):
    valid = np.interp(time, wave["t"], wave["valid"]) > VDD / 2
    di, di_unknown = wakeup.word(wave, "di", np.array([time]), VDD)
    dq, dq_unknown = wakeup.word(wave, "dq", np.array([time]), VDD)
    return bool(valid), int(di[0]) if not di_unknown[0] else None, int(dq[0]) if not dq_unknown[0] else None


def rising_edge(n):
    """The n-th rising clock edge after the release of pd, at mid-rail."""
    first = np.ceil(RELEASE / PERIOD) * PERIOD + EDGE
    return first + (n - 1) * PERIOD


def test_valid_after_exactly_the_wake_count(wave):
    # two reset flops, then the count, then the valid register: each slow clock edge must count once
    edge = rising_edge(wake_clocks() + 2)
    assert read(wave, edge - 1e-9)[0] is False
    assert read(wave, edge + DELAY + 3e-9)[0] is True
    risen = wave["t"][np.flatnonzero(wave["valid"] > VDD / 2)[0]]
    assert edge + DELAY < risen < edge + DELAY + 2e-9


def test_codes_of_each_channel(wave):
    assert read(wave, RELEASE + 2 * PERIOD)[0] is False
    assert read(wave, SWAP - PERIOD / 4) == (True, 19, 15)
    assert read(wave, 2e-6 - PERIOD / 4) == (True, 0, 31)


def test_decision_in_the_band_reaches_the_code_as_unknown(wave):
    # h1i is captured at BAND, and its word leaves the controller three rising edges later
    word = BAND + 3 * PERIOD + PERIOD / 2
    assert read(wave, word) == (True, None, 15)
    assert read(wave, word - PERIOD) == (True, 19, 15)
    assert read(wave, word + PERIOD) == (True, 19, 15)
