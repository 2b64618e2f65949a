"""Stage-1 residues at the end of each channel's amplification phase."""

import os
import pathlib
import sys

import numpy as np

from model import measure

COLUMNS = ["o1p", "o1n", "p1e", "p2e", "id", "qd"]


def load(name, columns=COLUMNS):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / name
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: unreadable ({error})")
    if data.ndim != 2 or data.shape[1] != len(columns) + 1 or data.shape[0] < 100:
        sys.exit(f"{path}: expected {len(columns) + 1} columns, got shape {np.shape(data)}")
    wave = {name: data[:, k + 1] for k, name in enumerate(columns)}
    wave["t"] = data[:, 0]
    return wave


def falling_edges(t, v, level):
    above = v > level
    k = np.flatnonzero(above[:-1] & ~above[1:])
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def residues(wave, vddd):
    """Differential stage-1 output just before each channel's amplification ends.

    I is amplified in p2 and Q in p1, and the next stage samples at the early phase's fall.
    """
    t = wave["t"]
    out = wave["o1p"] - wave["o1n"]
    ends = {"i": falling_edges(t, wave["p2e"], vddd / 2), "q": falling_edges(t, wave["p1e"], vddd / 2)}
    if min(len(e) for e in ends.values()) < 2:
        raise measure.RecordError("phases: fewer than two amplification phases in the record")
    return {ch: (e, np.interp(e - 50e-12, t, out)) for ch, e in ends.items()}


def last_before(edges, values, end):
    k = np.flatnonzero(edges < end)
    if k.size == 0:
        raise measure.RecordError(f"no amplification phase ends before {end * 1e9:.1f} ns")
    return float(values[k[-1]])
