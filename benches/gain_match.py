"""gain_match: stage-1 residue gain of each channel apart from its coupling to the other, and their mismatch."""

import os
import sys

import numpy as np

import residue
import run
from model import measure

LEVELS = 4
PATTERNS = ("mirrored", "equal")
DECISIONS = {"i": ("h1i", "l1i"), "q": ("h1q", "l1q")}
OTHER = {"i": "q", "q": "i"}
COMMON_MODE_MV = 20


def settled(wave, held, vddd):
    """Residue of each channel at each level of each pattern: {"i": {"mirrored": {level: residue}, ...}, ...}.

    A residue belongs to the level that its channel sampled, and to the pattern set by the level that
    the other channel sampled in the same clock, I at the fall of p1e and Q at the fall of p2e after it.
    Where a level has more than one, the last is kept.
    Each one kept must have been amplified with the middle decision and with the output common mode
    within COMMON_MODE_MV of its value at the last read, so that no read falls in the common mode's
    settling.
    """
    t = wave["t"]
    ends = residue.residues(wave, vddd)
    sampled = {"i": residue.falling_edges(t, wave["p1e"], vddd / 2),
               "q": residue.falling_edges(t, wave["p2e"], vddd / 2)}
    source = {"i": wave["id"], "q": wave["qd"]}
    common = (wave["o1p"] + wave["o1n"]) / 2

    found = {ch: {pattern: {} for pattern in PATTERNS} for ch in "iq"}
    for ch in "iq":
        for end, value in zip(*ends[ch]):
            k = np.flatnonzero(sampled[ch] < end)
            if not k.size:
                continue
            edge = sampled[ch][k[-1]]
            if ch == "i":
                partner = sampled["q"][sampled["q"] > edge][:1]
            else:
                partner = sampled["i"][sampled["i"] < edge][-1:]
            if not partner.size:
                continue
            level = round(float(np.interp(edge, t, source[ch])), 6)
            other = round(float(np.interp(partner[0], t, source[OTHER[ch]])), 6)
            if level == 0 or abs(abs(other) - abs(level)) > 1e-6:
                continue
            pattern = "equal" if other == level else "mirrored"
            found[ch][pattern][level] = (end, float(value))

    # a mismatch draw can hold the common mode 20 mV from vcm, so each read is taken against the last one's
    last = max(end for ch in "iq" for levels in found[ch].values() for end, _ in levels.values()) \
        if any(levels for ch in "iq" for levels in found[ch].values()) else t[-1]
    settled_common = np.interp(last - 50e-12, t, common)
    for ch in "iq":
        for pattern, levels in found[ch].items():
            if len(levels) != LEVELS:
                raise measure.RecordError(f"channel {ch}, {pattern}: {len(levels)} levels read, expected {LEVELS}")
            for level, (end, _) in levels.items():
                if max(np.interp(end - 50e-12, held["t"], held[name]) for name in DECISIONS[ch]) > vddd / 2:
                    raise measure.RecordError(f"channel {ch}, {pattern}: {level * 1e3:.1f} mV is outside the middle decision region")
                offset = 1e3 * (np.interp(end - 50e-12, t, common) - settled_common)
                if abs(offset) > COMMON_MODE_MV:
                    raise measure.RecordError(f"channel {ch}, {pattern}: {level * 1e3:.1f} mV read with the output "
                                              f"common mode {offset:+.1f} mV from its last read")
            found[ch][pattern] = {level: value for level, (_, value) in levels.items()}
    return found


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    run.simulate("gain_match.sp", run.environment(), controller=False)
    held = residue.load("gain_match_decisions.dat", ["h1i", "l1i", "h1q", "l1q"])
    found = settled(residue.load("gain_match.dat"), held, vddd)
    slopes = {ch: tuple(measure.gain(list(found[ch][pattern]), list(found[ch][pattern].values())) for pattern in PATTERNS)
              for ch in "iq"}
    match = measure.channel_match(slopes)
    print(f"gain_mismatch_pct = {match['gain_mismatch_pct']:.5f}")
    print(f"coupling_pct = {match['coupling_pct']:.5f}")
    print(f"coupling_i_pct = {match['coupling_i_pct']:.5f}")
    print(f"coupling_q_pct = {match['coupling_q_pct']:.5f}")
    print(f"gain_i = {match['gain_i']:.5f}")
    print(f"gain_q = {match['gain_q']:.5f}")
    for ch in "iq":
        for pattern, slope in zip(PATTERNS, slopes[ch]):
            print(f"gain_{ch}_{pattern} = {slope:.5f}")
    print(f"cpu_s = {run.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(f"gain_match: {error}")
