"""convert: whole circuit at one corner, 128 codes of each channel, SNDR and power."""

import sys

import numpy as np

import error_model
import residue
import run
from model import measure, pipeline

N = 128
CYCLES = 13
PERIOD = 40e-9
SKEW_NS = 20.0
# clocks from a channel's held sample to the falling clk edge where its code is read
LATENCY = {"i": 4.0, "q": 3.5}
SAMPLING_PHASE = {"i": "p1e", "q": "p2e"}
COLUMNS = ["clk", "pd", "valid", "p1e", "p2e"] + [f"di{k}" for k in range(5)] + [f"dq{k}" for k in range(5)] + \
          ["iavdd", "idvdd", "irefp", "irefn"]


def codes(wave, prefix, times, vddd):
    bits = [np.interp(times, wave["t"], wave[f"{prefix}{k}"]) > vddd / 2 for k in range(5)]
    return sum(bit.astype(int) << k for k, bit in enumerate(bits))


def instants(wave, times, vddd):
    """Each code's sampling instant: the falling edge of its channel's early phase, one latency
    before the code is read."""
    found = {}
    for channel, phase in SAMPLING_PHASE.items():
        edges = residue.falling_edges(wave["t"], wave[phase], vddd / 2)
        wanted = times - LATENCY[channel] * PERIOD
        nearest = np.abs(edges[None, :] - wanted[:, None]).argmin(axis=1)
        if np.any(np.abs(edges[nearest] - wanted) > PERIOD / 4):
            raise measure.RecordError(f"{phase}: no falling edge within a quarter clock of a sampling instant")
        found[channel] = edges[nearest]
    return found


def main():
    env = run.environment()
    vdd, vddd = float(env["vdd"]), float(env["vddd"])
    folder = run.simulate("convert.sp", env)
    t, wave = run.table(folder / "convert.dat", COLUMNS)
    wave["t"] = t

    ready = measure.crossing(t, wave["valid"], vddd / 2, rising=True)
    first = (np.floor(ready / PERIOD) + 1) * PERIOD + PERIOD / 2
    times = first + PERIOD * np.arange(N)
    if times[-1] > t[-1]:
        sys.exit(f"only {int((t[-1] - first) // PERIOD) + 1} valid samples, need {N}")
    if np.any(np.interp(times, t, wave["valid"]) < vddd / 2):
        sys.exit("valid fell during the record")
    di = codes(wave, "di", times, vddd)
    dq = codes(wave, "dq", times, vddd)
    np.savetxt(folder / "codes.txt", np.column_stack([di, dq]), fmt="%d", header="di dq")

    skew = measure.check_channels(di, dq, CYCLES, PERIOD * 1e9, SKEW_NS, 5.0)
    sndr = {"i": measure.sndr_db(di, CYCLES), "q": measure.sndr_db(dq, CYCLES)}
    _, worst = measure.worst(sndr, larger_is_worse=False)

    window = (t >= times[0] - PERIOD / 2) & (t < times[-1] + PERIOD / 2)
    core = -vdd * wave["iavdd"][window].mean() - vddd * wave["idvdd"][window].mean()
    reference = -float(env["vrefp"]) * wave["irefp"][window].mean() - float(env["vrefn"]) * wave["irefn"][window].mean()

    print(f"sndr_db = {worst:.3f}")
    print(f"sndr_i_db = {sndr['i']:.3f}")
    print(f"sndr_q_db = {sndr['q']:.3f}")
    print(f"skew_ns = {skew:.3f}")
    print(f"power_mw = {core * 1e3:.4f}")
    print(f"power_avdd_mw = {-vdd * wave['iavdd'][window].mean() * 1e3:.4f}")
    print(f"power_dvdd_mw = {-vddd * wave['idvdd'][window].mean() * 1e3:.4f}")
    print(f"power_ref_mw = {reference * 1e3:.4f}")
    print(f"valid_us = {(ready - 40e-9) * 1e6:.4f}")

    # the error model at the same corner and draw, on the instants that this run sampled, without noise
    sampled = instants(wave, times, vddd)
    np.savetxt(folder / "instants.txt", np.column_stack([sampled["i"], sampled["q"]]), fmt="%.6e",
               header="sampling instants of i and q (s), the falling edges of p1e and p2e")
    params, model = error_model.simulate(env, prefix="model_", instants=sampled)
    vin = pipeline.sine_at(sampled, CYCLES / (N * PERIOD), vref=float(env["vrefp"]) - float(env["vrefn"]))
    gap = {channel: abs(model[channel] - sndr[channel]) for channel in pipeline.CHANNELS}
    print(f"model_sndr_i_db = {model['i']:.3f}")
    print(f"model_sndr_q_db = {model['q']:.3f}")
    for channel, record in (("i", di), ("q", dq)):
        differ = pipeline.convert_channel(params, channel, vin[channel]).codes != record
        print(f"model_codes_differing_{channel} = {int(np.count_nonzero(differ))}")
    print(f"sndr_gap_db = {max(gap.values()):.3f}")
    print(f"cpu_s = {run.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.RecordError, error_model.blocks.RecordError, error_model.pipeline.ParameterError) as error:
        sys.exit(f"convert: {error}")
