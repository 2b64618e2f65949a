"""convert: whole circuit at one corner, 128 codes of each channel, SNDR and power."""

import sys

import numpy as np

import error_model
import run
from model import measure

N = 128
CYCLES = 13
PERIOD = 40e-9
SKEW_NS = 20.0
COLUMNS = ["clk", "pd", "valid"] + [f"di{k}" for k in range(5)] + [f"dq{k}" for k in range(5)] + \
          ["iavdd", "idvdd", "irefp", "irefn"]


def codes(wave, prefix, times, vddd):
    bits = [np.interp(times, wave["t"], wave[f"{prefix}{k}"]) > vddd / 2 for k in range(5)]
    return sum(bit.astype(int) << k for k, bit in enumerate(bits))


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

    # the error model at the same corner and draw, for model_agreement
    _, model = error_model.simulate(env, prefix="model_")
    print(f"model_sndr_db = {min(model.values()):.3f}")
    print(f"sndr_gap_db = {abs(min(model.values()) - worst):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.RecordError, error_model.blocks.RecordError, error_model.pipeline.ParameterError) as error:
        sys.exit(f"convert: {error}")
