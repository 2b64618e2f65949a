"""settling: stage-1 residue error at the end of its phase, input-referred, against a slow clock."""

import os
import sys

import numpy as np

import residue
import run
from model import measure

TSTART, TSTEP = 600e-9, 160e-9
SLOW_TSTART, SLOW_TSTEP = 1200e-9, 600e-9


def top_plate_mv(wave, vddd):
    """Worst distance of an I top plate from vcmi just before p1e falls, ahead of the switch's own charge."""
    edges = residue.falling_edges(wave["t"], wave["p1e"], 0.9 * vddd) - 0.5e-9
    edges = edges[edges > TSTART]
    worst = 0.0
    for plate in ("tsp", "tsn"):
        distance = np.interp(edges, wave["t"], wave[plate]) - np.interp(edges, wave["t"], wave["vcmi"])
        worst = max(worst, float(np.max(np.abs(distance))))
    return worst * 1e3


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    folder = run.simulate("settling.sp", run.environment(), controller=False)
    print(f"runs = {len((folder / 'attempts.txt').read_text().splitlines())}")
    fast_wave = residue.load("settling_fast.dat", residue.COLUMNS + ["vcmi", "tsp", "tsn"])
    fast = residue.residues(fast_wave, vddd)
    slow = residue.residues(residue.load("settling_slow.dat"), vddd)

    def at(run, ch, start, step, config):
        edges, values = run[ch]
        return residue.last_before(edges, values, start + (config + 1) * step)

    settled = {(ch, c): at(slow, ch, SLOW_TSTART, SLOW_TSTEP, c) for ch in "iq" for c in (0, 1)}
    step = {}
    for c in (0, 1):
        for ch in "iq":
            step[f"{ch}{c}"] = abs(at(fast, ch, TSTART, TSTEP, c) - settled[(ch, c)]) / 2 * 1e3
    over = {"i": abs(at(fast, "i", TSTART, TSTEP, 2) - settled[("i", 0)]) / 2 * 1e3,
            "q": abs(at(fast, "q", TSTART, TSTEP, 3) - settled[("q", 1)]) / 2 * 1e3}
    _, settle = measure.worst(step)
    _, overrange = measure.worst(over)
    print(f"settle_error_mv = {settle:.4f}")
    print(f"overrange_error_mv = {overrange:.4f}")
    print(f"top_plate_mv = {top_plate_mv(fast_wave, vddd):.4f}")
    for name, value in sorted(step.items()):
        print(f"settle_{name}_mv = {value:.4f}")
    for (ch, c), value in sorted(settled.items()):
        print(f"settled_{ch}{c}_v = {value:.5f}")
    print(f"cpu_s = {run.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(f"settling: {error}")
