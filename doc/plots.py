"""Datasheet plots from the runs of make plots: convert spectra, wake-up waveform, model SNDR yield.

usage: python3 doc/plots.py CONVERT_RUN WAKEUP_RUN MODEL_RUNS
CONVERT_RUN and WAKEUP_RUN are run folders of signoff sim; MODEL_RUNS holds one folder a draw.
"""

import pathlib
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402

DOC = pathlib.Path(__file__).resolve().parent
CYCLES = 13
SIZE = (6, 3.2)


def spectrum(codes_path):
    data = np.loadtxt(codes_path, dtype=int)
    if data.ndim != 2 or data.shape != (128, 2):
        sys.exit(f"{codes_path}: expected 128 rows of di and dq")
    figure, axes = pyplot.subplots(figsize=SIZE)
    for column, name in enumerate(("I", "Q")):
        codes = data[:, column]
        power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        power_db = 10 * np.log10(power / power[CYCLES] + 1e-12)
        sndr = measure.sndr_db(codes, CYCLES)
        axes.plot(np.arange(power.size), power_db, marker=".", lw=0.8, label=f"{name}, SNDR {sndr:.2f} dB")
    axes.set_xlabel("bin (25 MS/s, 128 samples)")
    axes.set_ylabel("dB from the tone")
    axes.set_ylim(-70, 5)
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "convert_spectrum.png", dpi=100)


def wakeup(data_path):
    data = np.loadtxt(data_path)
    t = data[:, 0] * 1e6
    names = ["pd", "valid", "o1p", "o1n"]
    columns = {"pd": 2, "valid": 3, "o1p": 39, "o1n": 40}
    figure, axes = pyplot.subplots(2, 1, figsize=(6, 4), sharex=True)
    for name in names[:2]:
        axes[0].plot(t, data[:, columns[name]], lw=0.8, label=name)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="right")
    for name in names[2:]:
        axes[1].plot(t, data[:, columns[name]], lw=0.5, label=f"stage 1 {name[-1]}")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("us")
    axes[1].legend(loc="right")
    for a in axes:
        a.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "wakeup.png", dpi=100)


def yield_histogram(folder, corner):
    values = []
    for log in sorted(pathlib.Path(folder).glob(f"{corner}_sample_*/command.log")):
        found = re.search(r"^sndr_db = (\S+)$", log.read_text(), re.M)
        if not found:
            sys.exit(f"{log}: no sndr_db")
        values.append(float(found.group(1)))
    if len(values) != 200:
        sys.exit(f"{folder}: {len(values)} draws, need 200")
    values = np.array(values)
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.hist(values, bins=30)
    axes.axvline(28, color="k", lw=1)
    axes.set_xlabel(f"model SNDR of the worse channel, dB ({corner}, 200 draws)")
    axes.set_ylabel("draws")
    axes.set_title(f"{np.mean(values >= 28):.0%} at least 28 dB, lowest {values.min():.2f} dB", fontsize=10)
    figure.tight_layout()
    figure.savefig(DOC / "model_yield.png", dpi=100)


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    convert, wake, model, corner = sys.argv[1:]
    spectrum(pathlib.Path(convert) / "codes.txt")
    wakeup(pathlib.Path(wake) / "wakeup.dat")
    yield_histogram(model, corner)


if __name__ == "__main__":
    main()
