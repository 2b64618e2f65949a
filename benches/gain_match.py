"""gain_match: stage-1 residue gain of each channel from four DC levels, and their mismatch."""

import os
import sys

import numpy as np

import residue
import run
from model import measure

LEVELS = 4
DECISIONS = {"i": ("h1i", "l1i"), "q": ("h1q", "l1q")}


def settled(wave, held, vddd):
    """Residue of each channel at each DC level, taken where the amplification just before it
    was the other channel's at the mirrored level.

    The shared amplifier carries about 1% of the other channel's last residue into the next
    phase, so only those residues show the gain of a DC sweep. Where a level has more than one,
    the last is kept. Each one kept must have been amplified with the middle decision.
    """
    t = wave["t"]
    ends = residue.residues(wave, vddd)
    sampled = {"i": residue.falling_edges(t, wave["p1e"], vddd / 2),
               "q": residue.falling_edges(t, wave["p2e"], vddd / 2)}
    source = {"i": wave["id"], "q": wave["qd"]}
    phases = []
    for ch in "iq":
        for end, value in zip(*ends[ch]):
            k = np.flatnonzero(sampled[ch] < end)
            if k.size:
                phases.append((end, ch, float(np.interp(sampled[ch][k[-1]], t, source[ch])), float(value)))
    phases.sort()

    found = {"i": {}, "q": {}}
    for before, (end, ch, level, value) in zip(phases, phases[1:]):
        if before[1] != ch and abs(before[2] + level) < 1e-6:
            found[ch][round(level, 6)] = (end, value)
    for ch, levels in found.items():
        if len(levels) != LEVELS:
            raise measure.RecordError(f"channel {ch}: {len(levels)} levels read, expected {LEVELS}")
        for level, (end, _) in levels.items():
            if max(np.interp(end - 50e-12, held["t"], held[name]) for name in DECISIONS[ch]) > vddd / 2:
                raise measure.RecordError(f"channel {ch}: {level * 1e3:.1f} mV is outside the middle decision region")
        found[ch] = {level: value for level, (_, value) in levels.items()}
    return found


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    run.simulate("gain_match.sp", run.environment(), controller=False)
    held = residue.load("gain_match_decisions.dat", ["h1i", "l1i", "h1q", "l1q"])
    found = settled(residue.load("gain_match.dat"), held, vddd)
    gains = {ch: measure.gain(list(found[ch]), list(found[ch].values())) for ch in "iq"}
    print(f"gain_mismatch_pct = {measure.gain_mismatch_pct(gains['i'], gains['q']):.5f}")
    print(f"gain_i = {gains['i']:.5f}")
    print(f"gain_q = {gains['q']:.5f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(f"gain_match: {error}")
