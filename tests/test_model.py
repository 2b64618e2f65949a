import copy
import pathlib
import sys

import numpy as np
import pytest

from model import blocks, measure, pipeline

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import convert  # noqa: E402

VREF = 0.4
N, CYCLES = 128, 13
PERIOD = 40e-9


def quantizer(vin, vref=VREF):
    """An ideal 5-bit quantizer of the same range."""
    return np.clip(np.floor((vin / vref + 1) * 16), 0, 31).astype(int)


def reference_codes(params, vin, channel="i"):
    """The stage equations, written out sample by sample, with an ideal amplifier."""
    vref = params["vref"]
    codes = []
    for v in vin:
        code = 0
        for stage, weight in zip(params["stages"], pipeline.WEIGHTS):
            low, high = stage["thresholds"][channel]
            d = 1 if v > high else -1 if v < low else 0
            cs = stage["channels"][channel]["cs_over_cf"]
            v = (1 + cs) * v - cs * d * vref
            code += weight * (d + 1)
        code += sum(v > t for t in params["flash"]["thresholds"][channel])
        codes.append(code)
    return np.array(codes)


def test_ideal_pipeline_is_an_ideal_quantizer():
    params = pipeline.ideal(VREF)
    vin = np.random.default_rng(1).uniform(-0.99 * VREF, 0.99 * VREF, 4000)
    codes = pipeline.convert_channel(params, "i", vin).codes
    assert np.mean(codes == quantizer(vin)) > 0.999


def test_ideal_sndr_is_the_ideal_5_bit_figure():
    sndr = pipeline.sndr_db(pipeline.ideal(VREF))
    vi, _ = pipeline.test_inputs(N, CYCLES, vref=VREF)
    ideal = measure.sndr_db(quantizer(vi), CYCLES)
    assert sndr["i"] == pytest.approx(ideal, abs=0.01)
    # 6.02 N + 1.76 dB less the 1 dB back-off, within what one 128-sample record scatters
    assert sndr["i"] == pytest.approx(6.02 * 5 + 1.76 - 1, abs=1.0)


def test_stage_gain_error_moves_codes_as_the_equations_give():
    params = pipeline.ideal(VREF)
    cell = params["stages"][0]["channels"]["i"]
    cell["cs_over_cf"] = 0.9          # stage-1 gain 1.9, 5% low
    cell["ctot_over_cf"] = 1.9
    vi, _ = pipeline.test_inputs(N, CYCLES, vref=VREF)
    codes = pipeline.convert_channel(params, "i", vi).codes
    expected = reference_codes(params, vi)
    assert np.array_equal(codes, expected)
    assert not np.array_equal(codes, quantizer(vi))
    ideal = pipeline.sndr_db(pipeline.ideal(VREF))["i"]
    assert pipeline.sndr_db(params)["i"] == pytest.approx(measure.sndr_db(expected, CYCLES), abs=1e-9)
    assert pipeline.sndr_db(params)["i"] < ideal


def test_finite_amplifier_gain_gives_the_closed_loop_gain():
    params = pipeline.ideal(VREF)
    stage = params["stages"][0]
    gain = 200.0
    stage["ota_vout"] = [-1.0, 1.0]
    stage["ota_vx"] = [1 / gain, -1 / gain]
    stage["channels"]["i"]["ctot_over_cf"] = 3.0
    assert pipeline.stage_gain(stage, "i") == pytest.approx(2 / (1 + 3 / gain), rel=1e-6)


def test_comparator_offset_inside_the_redundancy_changes_no_code():
    params = pipeline.ideal(VREF)
    params["stages"][0]["thresholds"]["i"] = [-VREF / 4 + 0.06, VREF / 4 + 0.06]
    vi, _ = pipeline.test_inputs(N, CYCLES, vref=VREF)
    ideal = pipeline.convert_channel(pipeline.ideal(VREF), "i", vi).codes
    assert np.array_equal(pipeline.convert_channel(params, "i", vi).codes, ideal)


def test_comparator_offset_beyond_the_redundancy_costs_sndr():
    params = pipeline.ideal(VREF)
    params["stages"][0]["thresholds"]["i"] = [-VREF / 4 + 0.15, VREF / 4 + 0.15]
    vi, _ = pipeline.test_inputs(N, CYCLES, vref=VREF)
    codes = pipeline.convert_channel(params, "i", vi).codes
    assert np.array_equal(codes, reference_codes(params, vi))
    assert pipeline.sndr_db(params)["i"] < pipeline.sndr_db(pipeline.ideal(VREF))["i"] - 3


def test_noise_is_drawn_only_with_a_seed():
    params = pipeline.ideal(VREF, c_sample_f=1e-15)
    assert pipeline.sndr_db(params) == pipeline.sndr_db(params)
    assert pipeline.sndr_db(params, seed=3) == pipeline.sndr_db(params, seed=3)
    assert pipeline.sndr_db(params, seed=3)["i"] < pipeline.sndr_db(params)["i"]


@pytest.mark.parametrize("path, message", [
    (("vref",), "vref: missing"),
    (("stages", 1, "thresholds"), "stages[2].thresholds: missing"),
    (("stages", 0, "thresholds", "q"), "stages[1].thresholds.q: missing"),
    (("stages", 0, "channels", "q", "cs_over_cf"), "stages[1].q.cs_over_cf: missing"),
    (("flash", "thresholds"), "flash.thresholds: missing"),
    (("flash", "thresholds", "i"), "flash.thresholds.i: missing"),
])
def test_missing_parameter_fails_with_its_name(path, message):
    params = pipeline.ideal(VREF)
    table = params
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    with pytest.raises(pipeline.ParameterError, match=message.replace("[", r"\[").replace("]", r"\]")):
        pipeline.sndr_db(params)


@pytest.mark.parametrize("change, message", [
    (lambda p: p.update(vref=1.5), "vref: 1.5 outside"),
    (lambda p: p["stages"][0]["channels"]["i"].update(cs_over_cf=3.0), "cs_over_cf: 3 outside"),
    (lambda p: p["stages"][2]["thresholds"].update(q=[0.05, -0.05]), "thresholds.q: low 0.05 not below"),
    (lambda p: p["stages"][1].update(noise_out_v=float("nan")), "noise_out_v: nan outside"),
    (lambda p: p["stages"][0].update(ota_vx=[0.5, 0.5]), "amplifier is not working"),
])
def test_out_of_range_parameter_fails_with_its_name(change, message):
    params = copy.deepcopy(pipeline.ideal(VREF))
    change(params)
    with pytest.raises(pipeline.ParameterError, match=message):
        pipeline.validate(params)


def test_garbled_records_fail(tmp_path):
    path = tmp_path / "dac_i.dat"
    path.write_text("frequency v(a)\n1e4 0.5 nan\n")
    with pytest.raises(blocks.RecordError, match="NaN"):
        blocks.phasors(path, 1)
    path.write_text("frequency v(a)\n1e4 0.5 x\n")
    with pytest.raises(blocks.RecordError, match="unparsed"):
        blocks.phasors(path, 1)
    with pytest.raises(blocks.RecordError, match="unreadable"):
        blocks.phasors(tmp_path / "missing.dat", 1)
    (tmp_path / "noise1.txt").write_text("no figure here\n")
    with pytest.raises(blocks.RecordError, match="onoise_total"):
        blocks.noise(tmp_path / "noise1.txt")


def test_each_channel_uses_its_own_thresholds():
    params = pipeline.ideal(VREF)
    params["stages"][0]["thresholds"]["q"] = [-VREF / 4 + 0.15, VREF / 4 + 0.15]
    vi, vq = pipeline.test_inputs(N, CYCLES, vref=VREF)
    ideal = pipeline.ideal(VREF)
    assert np.array_equal(pipeline.convert_channel(params, "i", vi).codes,
                          pipeline.convert_channel(ideal, "i", vi).codes)
    assert np.array_equal(pipeline.convert_channel(params, "q", vq).codes, reference_codes(params, vq, "q"))
    sndr = pipeline.sndr_db(params)
    assert sndr["q"] < sndr["i"] - 3


def comparator_records(folder, gates, residual, held, shared, latch=None):
    """The comparator deck's records: the servo's inputs and residuals without and with the latch's
    offset, and the held nodes' phasors at 10 kHz with each channel connected and with both open."""
    latch = [0.0] * len(gates) if latch is None else latch
    for name, inputs in (("preamp.dat", gates), ("preamp_latch.dat", np.add(gates, latch))):
        row = np.concatenate([[inputs[0]], inputs, residual])
        np.savetxt(folder / name, [row], header=" ".join(f"c{k}" for k in range(19)), comments="")
    for name, values in (("shared_i", shared["i"]), ("shared_q", shared["q"]), ("held", held["i"] + held["q"])):
        row = [1e4] + [part for value in values for part in (0.0, -value)]
        np.savetxt(folder / f"{name}.dat", [row], header="frequency", comments="")


def test_thresholds_of_each_channel(tmp_path):
    gates = [0.06 * k / 9 for k in range(9)]
    gates[3] = 0.35
    residual = [0.0] * 9
    residual[3] = 0.02
    held = {"i": [1000.0] * 9, "q": [1100.0] * 9}
    shared = {"i": [600.0] * 9, "q": [605.0] * 9}
    comparator_records(tmp_path, gates, residual, held, shared)
    found = blocks.thresholds(tmp_path)
    assert found["i"][1] == pytest.approx(0.06 / 9 / 0.6, rel=1e-6)
    assert found["q"][1] == pytest.approx(0.06 / 9 / 0.55, rel=1e-6)
    # never trips within the servo's swing: the swing's end, scaled to the held sample
    assert found["i"][3] == pytest.approx(0.35 / 0.6, rel=1e-6)

    residual[4] = 0.02
    comparator_records(tmp_path, gates, residual, held, shared)
    with pytest.raises(blocks.RecordError, match="comparator 5"):
        blocks.thresholds(tmp_path)

    residual[4] = 0.0
    shared["q"][2] = 1200.0
    comparator_records(tmp_path, gates, residual, held, shared)
    with pytest.raises(blocks.RecordError, match="channel q outside"):
        blocks.thresholds(tmp_path)


def test_latch_offset_moves_the_threshold_at_the_gates(tmp_path):
    gates = [0.01 * k for k in range(9)]
    latch = [0.002 * (k - 4) for k in range(9)]
    held = {"i": [1000.0] * 9, "q": [1000.0] * 9}
    shared = {"i": [500.0] * 9, "q": [500.0] * 9}
    comparator_records(tmp_path, gates, [0.0] * 9, held, shared, latch)
    assert blocks.latch_offsets(tmp_path) == pytest.approx(latch, abs=1e-12)
    assert blocks.thresholds(tmp_path)["i"][0] == pytest.approx((gates[0] + latch[0]) / 0.5, rel=1e-9)


def test_coarse_curve_resampled_to_the_fine_grid():
    vout = np.linspace(-0.45, 0.45, 19)
    curve = lambda v: 1e-3 * (0.5 + v / 0.3 + 2 * v**3)
    fine, vx = blocks.resample(vout, curve(vout))
    assert fine.size == 91 and fine[0] == vout[0] and fine[-1] == vout[-1]
    assert np.max(np.abs(vx - curve(fine))) < 1e-6


def test_ideal_pipeline_at_measured_instants_gives_an_ideal_quantizer_codes():
    table = np.loadtxt(ROOT / "tests/cases/convert_instants.txt")
    instants = {"i": table[:, 0], "q": table[:, 1]}
    vin = pipeline.sine_at(instants, CYCLES / (N * PERIOD), vref=VREF)
    params = pipeline.ideal(VREF)
    sndr = pipeline.sndr_db(params, instants=instants)
    for channel in pipeline.CHANNELS:
        expected = quantizer(vin[channel])
        assert np.array_equal(pipeline.convert_channel(params, channel, vin[channel]).codes, expected)
        assert sndr[channel] == measure.sndr_db(expected, CYCLES)


def test_sampling_phase_alone_moves_an_ideal_quantizer_sndr():
    # half a dB between phases 0 to 20 ns, as much as the agreement row has to resolve
    params = pipeline.ideal(VREF)
    sndr = [pipeline.sndr_db(params, instants={channel: PERIOD * np.arange(N) + delay * 1e-9
                                               for channel in pipeline.CHANNELS})["i"] for delay in range(21)]
    assert max(sndr) - min(sndr) > 0.5


def test_sampling_instants_follow_the_latency():
    t = np.arange(0, 2e-6, 0.05e-9)
    phase = (t % PERIOD) / PERIOD
    wave = {"t": t,
            "p1e": np.where((phase > 0.01) & (phase < 0.5), 1.2, 0.0),
            "p2e": np.where(phase > 0.51, 1.2, 0.0)}
    times = 20 * PERIOD + PERIOD / 2 + PERIOD * np.arange(8)
    found = convert.instants(wave, times, 1.2)
    assert np.allclose(found["i"], times - convert.LATENCY["i"] * PERIOD, atol=0.1e-9)
    assert np.allclose(found["q"], np.round(found["q"] / PERIOD) * PERIOD, atol=0.1e-9)
    assert np.all(found["q"] > found["i"])
