"""Zero-tap threshold sigma of the error model over its mismatch draws against the comparator
transient's over its seeds, each channel or phase about its own mean and then pooled."""

import pathlib
import re
import sys

import numpy as np

FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        sys.exit(f"offset_agreement: {path} unreadable ({error})")
    return {m.group(1): float(m.group(2)) for m in map(FIGURE.match, text.splitlines()) if m}


def pooled(groups):
    """Pooled sigma of groups about their own means, and its degrees of freedom."""
    squares = sum(float(np.sum((np.array(g) - np.mean(g)) ** 2)) for g in groups)
    freedom = sum(len(g) - 1 for g in groups)
    if freedom < 2:
        sys.exit("offset_agreement: too few values")
    return np.sqrt(squares / freedom), freedom


def collect(paths, names):
    groups = {name: [] for name in names}
    for path in paths:
        found = figures(path)
        for name in names:
            if name not in found:
                sys.exit(f"offset_agreement: {path} has no {name}")
            groups[name].append(found[name])
    return list(groups.values())


def main(model_runs, transient_runs):
    model_logs = sorted(pathlib.Path(model_runs).glob("spec/model/typical_sample_*/command.log"))
    transient = sorted(pathlib.Path(transient_runs).glob("mismatch_*/figures.txt"))
    if not model_logs or not transient:
        sys.exit(f"offset_agreement: no model draws in {model_runs} or no seeds in {transient_runs}")
    model, model_freedom = pooled(collect(model_logs, ["flash1_i_threshold_mv", "flash1_q_threshold_mv"]))
    # both channels of a draw come from one comparator, so a draw counts once
    model_freedom = len(model_logs) - 1
    seeds, seed_freedom = pooled(collect(transient, ["err_zero_1_mv", "err_zero_2_mv"]))
    model_error = model / np.sqrt(2 * model_freedom)
    seed_error = seeds / np.sqrt(2 * seed_freedom)
    print(f"model_draws = {len(model_logs)}")
    print(f"model_sigma_mv = {model:.2f}")
    print(f"model_sigma_error_mv = {model_error:.2f}")
    print(f"transient_seeds = {len(transient)}")
    print(f"transient_sigma_mv = {seeds:.2f}")
    print(f"transient_sigma_error_mv = {seed_error:.2f}")
    print(f"gap_in_errors = {(model - seeds) / np.hypot(model_error, seed_error):.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: offset_agreement.py MODEL_RUNS TRANSIENT_RUNS")
    main(*sys.argv[1:])
