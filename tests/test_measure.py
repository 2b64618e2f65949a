import numpy as np
import pytest

from model import measure

N = 128
CYCLES = 13
PERIOD_NS = 40.0
AMPLITUDE = 0.4 * 10 ** (-1 / 20)


def quantise(v):
    return measure.ideal_code(v)


def sine(phase=0.0, noise=0.0, seed=1, shift_ns=0.0):
    t = (np.arange(N) * PERIOD_NS + shift_ns) * 1e-9
    f = CYCLES / (N * PERIOD_NS * 1e-9)
    rng = np.random.default_rng(seed)
    return AMPLITUDE * np.sin(2 * np.pi * f * t + phase) + noise * rng.standard_normal(N)


def pipeline(v, vref=0.4):
    """Behavioural 1.5-bit pipeline with a 2-bit flash, as the controller corrects it."""
    code = 0
    r = v
    for weight in (8, 4, 2):
        d = 1 if r > vref / 4 else (-1 if r < -vref / 4 else 0)
        code += weight * (d + 1)
        r = 2 * r - d * vref
    code += sum(r > th for th in (-vref / 2, 0, vref / 2))
    return code


def test_ideal_5bit_sndr():
    sndr = measure.sndr_db(quantise(sine()), CYCLES)
    assert 30.0 < sndr < 31.8


def test_known_noise_sndr():
    sigma = 0.01
    x = sine(noise=sigma)
    expected = 10 * np.log10(AMPLITUDE ** 2 / 2 / sigma ** 2)
    assert abs(measure.sndr_db(x, CYCLES) - expected) < 1.0


def test_factor_of_two_in_noise_is_seen():
    a = measure.sndr_db(sine(noise=0.01), CYCLES)
    b = measure.sndr_db(sine(noise=0.02), CYCLES)
    assert 5.0 < a - b < 7.0


def test_wrong_bin_is_refused_or_poor():
    x = sine(noise=0.001)
    assert measure.sndr_db(x, CYCLES) > 40
    assert measure.sndr_db(x, 11) < 0


def test_pipeline_matches_ideal_code():
    v = np.linspace(-0.45, 0.45, 2001) + 1e-6
    codes = np.array([pipeline(x) for x in v])
    assert np.all(np.abs(codes - measure.ideal_code(v)) <= 0)


def test_skew_of_half_clock():
    i = quantise(sine())
    q = quantise(sine(phase=np.pi / 2, shift_ns=20.0))
    skew = measure.channel_skew_ns(i, q, CYCLES, PERIOD_NS)
    assert abs(skew - 20.0) < 1.0


def test_swapped_channels_refused():
    i = quantise(sine())
    q = quantise(sine(phase=np.pi / 2, shift_ns=20.0))
    assert measure.check_channels(i, q, CYCLES, PERIOD_NS, 20.0, 5.0) == pytest.approx(20.0, abs=1.0)
    with pytest.raises(measure.RecordError):
        measure.check_channels(q, i, CYCLES, PERIOD_NS, 20.0, 5.0)


def test_sign_of_q_refused():
    i = quantise(sine())
    q = quantise(-sine(phase=np.pi / 2, shift_ns=20.0))
    with pytest.raises(measure.RecordError):
        measure.check_channels(i, q, CYCLES, PERIOD_NS, 20.0, 5.0)


def test_pairing_with_earlier_q_refused():
    i = quantise(sine())
    q = quantise(sine(phase=np.pi / 2, shift_ns=-20.0))
    with pytest.raises(measure.RecordError):
        measure.check_channels(i, q, CYCLES, PERIOD_NS, 20.0, 5.0)


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")] * 64, "garbage", [[1, 2], [3, 4]]])
def test_garbled_codes_fail(bad):
    with pytest.raises(measure.RecordError):
        measure.sndr_db(bad, CYCLES)


def test_short_record_fails():
    with pytest.raises(measure.RecordError):
        measure.sndr_db(np.ones(8), 3)
    with pytest.raises(measure.RecordError):
        measure.channel_skew_ns(quantise(sine()), quantise(sine())[:64], CYCLES, PERIOD_NS)


def test_wake_time():
    t = np.linspace(0, 3e-6, 3001)
    pd = np.where(t < 1e-6, 1.2, 0.0)
    valid = np.where(t < 1.85e-6, 0.0, 1.2)
    assert measure.wake_us(t, pd, valid, 1.2) == pytest.approx(0.85, abs=0.002)


def test_wake_time_ignores_valid_before_release():
    t = np.linspace(0, 3e-6, 3001)
    pd = np.where(t < 1e-6, 1.2, 0.0)
    valid = np.where((t > 0.2e-6) & (t < 0.4e-6) | (t > 1.5e-6), 1.2, 0.0)
    assert measure.wake_us(t, pd, valid, 1.2) == pytest.approx(0.5, abs=0.002)


def test_wake_time_swapped_edge():
    t = np.linspace(0, 3e-6, 3001)
    pd = np.where(t < 1e-6, 0.0, 1.2)
    valid = np.where(t < 1.85e-6, 0.0, 1.2)
    with pytest.raises(measure.RecordError):
        measure.wake_us(t, pd, valid, 1.2)


def test_wake_time_never_valid():
    t = np.linspace(0, 3e-6, 3001)
    pd = np.where(t < 1e-6, 1.2, 0.0)
    with pytest.raises(measure.RecordError):
        measure.wake_us(t, pd, np.zeros_like(t), 1.2)


def test_wake_time_garbled():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(measure.RecordError):
        measure.wake_us(t, np.zeros(100), np.zeros_like(t), 1.2)
    with pytest.raises(measure.RecordError):
        measure.wake_us(t[::-1], np.zeros_like(t), np.zeros_like(t), 1.2)


def test_gain_and_mismatch():
    v = np.array([-0.05, -0.02, 0.02, 0.05])
    assert measure.gain(v, 1.98 * v + 0.01) == pytest.approx(1.98)
    assert measure.gain_mismatch_pct(2.0, 1.98) == pytest.approx(100 * 0.02 / 1.99)
    assert measure.gain_mismatch_pct(1.98, 2.0) == pytest.approx(100 * 0.02 / 1.99)
    assert measure.gain_mismatch_pct(-2.0, -1.98) == pytest.approx(100 * 0.02 / 1.99)


def test_gain_sign_and_factor():
    v = np.array([-0.05, -0.02, 0.02, 0.05])
    assert measure.gain(v, -2 * v) == pytest.approx(-2.0)
    assert measure.gain_mismatch_pct(2.0, 1.0) == pytest.approx(100 / 1.5)


def test_gain_garbled():
    with pytest.raises(measure.RecordError):
        measure.gain([0.1, 0.1], [0.2, 0.2])
    with pytest.raises(measure.RecordError):
        measure.gain([0.1, 0.2], [0.2])


def test_gain_apart_from_coupling():
    v = np.array([-0.03, -0.01, 0.01, 0.03])
    gain = {"i": 1.985, "q": 1.978}
    coupling = {"i": 0.004, "q": -0.002}
    slopes = {}
    for ch in "iq":
        mirrored = gain[ch] * v + coupling[ch] * -v + 0.002
        equal = gain[ch] * v + coupling[ch] * v + 0.002
        slopes[ch] = (measure.gain(v, mirrored), measure.gain(v, equal))
    match = measure.channel_match(slopes)
    mean = (gain["i"] + gain["q"]) / 2
    assert match["gain_i"] == pytest.approx(gain["i"])
    assert match["gain_q"] == pytest.approx(gain["q"])
    assert match["gain_mismatch_pct"] == pytest.approx(100 * 0.007 / mean)
    assert match["coupling_pct"] == pytest.approx(100 * 0.006 / mean)
    assert match["coupling_i_pct"] == pytest.approx(100 * 0.004 / mean)
    assert match["coupling_q_pct"] == pytest.approx(-100 * 0.002 / mean)


def test_mirrored_pattern_alone_reads_coupling_as_gain():
    slopes = {"i": (1.980, 1.990), "q": (1.981, 1.975)}
    match = measure.channel_match(slopes)
    alone = measure.gain_mismatch_pct(slopes["i"][0], slopes["q"][0])
    assert alone == pytest.approx(abs(match["signed_mismatch_pct"] - match["coupling_pct"]), rel=1e-3)
    both = measure.gain_mismatch_pct(slopes["i"][1], slopes["q"][1])
    assert both == pytest.approx(abs(match["signed_mismatch_pct"] + match["coupling_pct"]), rel=1e-3)
    swapped = measure.channel_match({"i": slopes["q"], "q": slopes["i"]})
    assert swapped["gain_mismatch_pct"] == pytest.approx(match["gain_mismatch_pct"])
    assert swapped["coupling_pct"] == pytest.approx(-match["coupling_pct"])


def test_channel_match_garbled():
    with pytest.raises(measure.RecordError):
        measure.channel_match({"i": (1.98, 1.99)})
    with pytest.raises(measure.RecordError):
        measure.channel_match({"i": (1.98, float("nan")), "q": (1.98, 1.99)})
    with pytest.raises(measure.RecordError):
        measure.channel_match({"i": (1.0, -1.0), "q": (1.0, -1.0)})


def test_worst_in_both_orders():
    assert measure.worst({"i": 29.0, "q": 28.5}, larger_is_worse=False) == ("q", 28.5)
    assert measure.worst({"q": 28.5, "i": 29.0}, larger_is_worse=False) == ("q", 28.5)
    assert measure.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert measure.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)


def test_code_errors():
    v = np.linspace(-0.39, 0.39, 40)
    codes = measure.ideal_code(v)
    assert measure.code_errors(codes, v) == 0
    bad = codes.copy()
    bad[3] += 2
    bad[7] -= 1
    assert measure.code_errors(bad, v) == 1
    with pytest.raises(measure.RecordError):
        measure.code_errors(codes[:10], v)
