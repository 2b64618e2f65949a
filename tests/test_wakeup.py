import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wakeup  # noqa: E402

VDD = 1.2
PERIOD = wakeup.PERIOD
STEP = 0.1e-9
RELEASE = 100e-9
VALID_EDGE = 17
VIN_I, VIN_Q = 0.1, -0.15


def square(t, delay, high_first=True):
    phase = ((t - delay) % PERIOD) < PERIOD / 2
    return np.where(phase if high_first else ~phase, VDD, 0.0)


def record(first_word=None, unknown_bit=None):
    """A clean wake-up record: constant inputs, correct codes from the edge that raises valid on."""
    t = np.arange(0, 1.6e-6, STEP)
    wave = {name: np.zeros_like(t) for name in wakeup.COLUMNS}
    wave["t"] = t
    wave["clk"] = square(t, 0.0)
    wave["pd"] = np.where(t < RELEASE, VDD, 0.0)
    wave["clkg"] = np.where(t > RELEASE, square(t, 1e-9), 0.0)
    wave["p1e"] = np.where(t > RELEASE, square(t, 1.5e-9) * (((t - 1.5e-9) % PERIOD) < PERIOD / 2 - 1e-9), 0.0)
    wave["p2e"] = np.where(t > RELEASE, square(t, PERIOD / 2 + 1.5e-9) * (((t - PERIOD / 2 - 1.5e-9) % PERIOD) < PERIOD / 2 - 1e-9), 0.0)
    wave["h1i"] = np.where(t > RELEASE, square(t, 10e-9), 0.0)
    wave["vinip"] = np.full_like(t, 0.6 + VIN_I / 2)
    wave["vinin"] = np.full_like(t, 0.6 - VIN_I / 2)
    wave["vinqp"] = np.full_like(t, 0.6 + VIN_Q / 2)
    wave["vinqn"] = np.full_like(t, 0.6 - VIN_Q / 2)
    for stage in (1, 2, 3):
        wave[f"o{stage}p"] = wave[f"o{stage}n"] = np.full_like(t, 0.6)

    edge = VALID_EDGE * PERIOD + 1.3e-9
    wave["valid"] = np.where(t > edge, VDD, 0.0)
    codes = {"di": int(wakeup.measure.ideal_code(VIN_I)), "dq": int(wakeup.measure.ideal_code(VIN_Q))}
    first = t < edge + PERIOD
    for prefix, value in codes.items():
        for k in range(5):
            bit = np.where(t > edge, VDD * ((value >> k) & 1), 0.0)
            if first_word is not None:
                bit = np.where((t > edge) & first, VDD * ((first_word >> k) & 1), bit)
            if unknown_bit == (prefix, k):
                bit = np.where((t > edge) & first, VDD / 2, bit)
            wave[f"{prefix}{k}"] = bit
    return wave


def test_clean_record_has_no_errors():
    result = wakeup.figures(record(), VDD)
    assert result["code_errors"] == 0
    assert result["wake_us"] == pytest.approx((VALID_EDGE * PERIOD + 1.3e-9 - RELEASE) * 1e6, abs=1e-3)


def test_wrong_first_valid_word_is_counted():
    wrong = (int(wakeup.measure.ideal_code(VIN_I)) + 8) % 32
    result = wakeup.figures(record(first_word=wrong), VDD)
    assert result["code_errors"] == 2


def test_margin_counts_clocks_from_the_last_wrong_word():
    wrong = (int(wakeup.measure.ideal_code(VIN_I)) + 8) % 32
    assert wakeup.figures(record(), VDD)["margin_clocks"] == 0
    assert wakeup.figures(record(first_word=wrong), VDD)["margin_clocks"] == -1


def test_unknown_bit_of_a_right_code_is_counted():
    # di bit 0 is low in the right code, and mid-rail reads as low at vdd/2, so only the band can catch it
    assert int(wakeup.measure.ideal_code(VIN_I)) & 1 == 0
    result = wakeup.figures(record(unknown_bit=("di", 0)), VDD)
    assert result["code_errors"] == 1
