"""wakeup: release of pd to valid, wrong codes while valid, skew and capture margins."""

import sys

import numpy as np

import run
from model import measure

PERIOD = 40e-9
LATENCY = 3.5 * PERIOD
# the controller registers the pair of the I sample taken at F(k) and the Q sample of R(k+1) at R(k+4)
HELD = ["h1i", "l1i", "h2i", "l2i", "h3i", "l3i", "f0i", "f1i", "f2i",
        "h1q", "l1q", "h2q", "l2q", "h3q", "l3q", "f0q", "f1q", "f2q"]
COLUMNS = ["clk", "pd", "valid", "clkg"] + [f"di{k}" for k in range(5)] + [f"dq{k}" for k in range(5)] + \
          ["vinip", "vinin", "vinqp", "vinqn", "p1e", "p2e"] + HELD + ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n"]
ON_RISING = {"h1i", "l1i", "h3i", "l3i", "h2q", "l2q", "f0q", "f1q", "f2q"}


def edges(t, v, level, rising):
    above = v > level
    k = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def all_edges(t, v, level):
    return np.sort(np.concatenate([edges(t, v, level, True), edges(t, v, level, False)]))


def word(wave, prefix, times, vddd):
    """Code of each read, and whether any of its bits sat between 0.3 and 0.7 of vddd (an unknown)."""
    levels = np.array([np.interp(times, wave["t"], wave[f"{prefix}{k}"]) for k in range(5)])
    codes = sum((levels[k] > vddd / 2).astype(int) << k for k in range(5))
    unknown = np.any((levels > 0.3 * vddd) & (levels < 0.7 * vddd), axis=0)
    return codes, unknown


def load(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: unreadable ({error})")
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) + 1:
        sys.exit(f"{path}: expected {len(COLUMNS) + 1} columns, got shape {np.shape(data)}")
    wave = {name: data[:, k + 1] for k, name in enumerate(COLUMNS)}
    wave["t"] = data[:, 0]
    return wave


def figures(wave, vddd):
    t = wave["t"]
    half = vddd / 2

    wake = measure.wake_us(t, wave["pd"], wave["valid"], vddd)
    released = measure.crossing(t, wave["pd"], half, rising=False)
    ready = measure.crossing(t, wave["valid"], half, rising=True, after=released)

    sample_i = edges(t, wave["p1e"], half, rising=False)
    sample_q = edges(t, wave["p2e"], half, rising=False)
    sample_i = sample_i[sample_i > released]
    sample_q = sample_q[sample_q > released]
    following = np.searchsorted(sample_q, sample_i)
    ok = following < sample_q.size
    skew = float(np.mean(sample_q[following[ok]] - sample_i[ok])) * 1e9

    # each output pair is read mid-period after its register edge, from the first gated edge on
    rising = edges(t, wave["clkg"], half, True)
    rising = rising[rising > released]
    raised = rising[rising <= ready]
    if raised.size == 0:
        sys.exit("wakeup: valid rose before the first gated clock edge")
    reads = np.arange(rising[0] + PERIOD / 2, t[-1] - 1e-9, PERIOD)
    wrong = {}
    for prefix, samples, pins in (("di", sample_i, ("vinip", "vinin")), ("dq", sample_q, ("vinqp", "vinqn"))):
        instants = reads - PERIOD / 2 - LATENCY + (PERIOD / 2 if prefix == "dq" else 0)
        nearest = samples[np.argmin(np.abs(samples[None, :] - instants[:, None]), axis=1)]
        vin = np.interp(nearest, t, wave[pins[0]]) - np.interp(nearest, t, wave[pins[1]])
        codes, unknown = word(wave, prefix, reads, vddd)
        wrong[prefix] = (np.abs(codes - measure.ideal_code(vin)) > 1) | unknown
    first_valid = int(np.argmin(np.abs(reads - raised[-1] - PERIOD / 2)))
    valid = (np.arange(reads.size) >= first_valid) & (np.interp(reads, t, wave["valid"]) > half)
    if np.count_nonzero(valid) < 16:
        sys.exit(f"wakeup: only {np.count_nonzero(valid)} valid samples, need 16")
    errors = sum(int(np.count_nonzero(words & valid)) for words in wrong.values())
    # clocks between the first word of the all-correct tail and the first valid word
    either = wrong["di"] | wrong["dq"]
    settled = int(np.flatnonzero(either)[-1]) + 1 if either.any() else 0
    margin = first_valid - settled

    falling = edges(t, wave["clkg"], half, False)
    setup, hold = [], []
    for name in HELD:
        capture = rising if name in ON_RISING else falling
        capture = capture[capture > released + 4 * PERIOD]
        changes = all_edges(t, wave[name], half)
        if changes.size == 0:
            continue
        k = np.searchsorted(changes, capture)
        before = k > 0
        after = k < changes.size
        setup += list(capture[before] - changes[k[before] - 1])
        hold += list(changes[k[after]] - capture[after])
    if not setup or not hold:
        sys.exit("wakeup: no held decision changed, so no capture margin")

    result = {"wake_us": wake, "code_errors": errors, "valid_samples": int(np.count_nonzero(valid)),
              "margin_clocks": margin, "skew_ns": skew,
              "capture_setup_ns": min(setup) * 1e9, "capture_hold_ns": min(hold) * 1e9}
    for stage in (1, 2, 3):
        cm = (np.interp(ready, t, wave[f"o{stage}p"]) + np.interp(ready, t, wave[f"o{stage}n"])) / 2
        result[f"ota{stage}_cm_v"] = cm
    return result


def main():
    env = run.environment()
    folder = run.simulate("wakeup.sp", env)
    print(f"runs = {len((folder / 'attempts.txt').read_text().splitlines())}")
    wave = load(folder / "wakeup.dat")
    vddd = float(env["vddd"])
    for name, value in figures(wave, vddd).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {run.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(f"wakeup: {error}")
