"""model: block parameters from the stage and comparator decks at this corner and draw, then the
error model's SNDR of the test sine on both channels."""

import os
import pathlib
import sys

import run
from model import blocks, pipeline


def setting(name, kind=float):
    try:
        return kind(os.environ[f"SIGNOFF_{name}"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model: corner setting missing or unreadable ({error})")


def noise_seed():
    """The draw's seed also seeds the noise; a run without mismatch draws with seed 0."""
    return int(os.environ.get("SIGNOFF_SEED") or 0)


def first_attempts(name, plain):
    """Starting points for a deck's first operating point, in turn: the solution at this corner
    without mismatch (benches/guesses/NAME_CORNER.spice, from make model-guesses), then the typed
    guesses in benches/guesses/NAME.spice with each option of plain."""
    typed = run.ROOT / f"benches/guesses/{name}.spice"
    corner = run.ROOT / f"benches/guesses/{name}_{setting('CORNER', str)}.spice"
    attempts = [(corner, "option itl1=1000")] if corner.exists() else []
    return attempts + [(typed, option) for option in plain]


def operating_point(env, name, folder, plain):
    """Solve a deck's operating point alone, at the inputs that start its first analysis, and keep
    the solution as nodesets for every analysis of the deck."""
    target = pathlib.Path(env["dir"]) / folder
    target.mkdir(exist_ok=True)
    solution = target / "solution.txt"
    tried = []
    for guess, option in first_attempts(name, plain):
        (target / "nodeset.spice").write_text(guess.read_text())
        solution.unlink(missing_ok=True)
        run.simulate(f"{name}.sp", env, controller=False, folder=folder, check=False,
                     control=f"{option}\nop\nwrnodev {solution}")
        log = (target / "ngspice.log").read_text(errors="replace")
        if solution.exists() and "error" not in log.lower():
            (target / "nodeset.spice").write_text(nodesets(solution))
            return
        tried.append(f"{guess.name} with {option}")
    sys.exit(f"model: the operating point of {name}.sp did not converge from " + ", ".join(tried))


def nodesets(solution):
    """wrnodev's .ic lines as .nodeset lines."""
    lines = [line for line in pathlib.Path(solution).read_text().splitlines() if line.startswith(".ic v(")]
    if not lines:
        sys.exit(f"model: {solution} holds no node voltages")
    return "".join(".nodeset " + line[4:].replace(" = ", "=") + "\n" for line in lines)


DECKS = (("model", "stages", ["option itl1=400", "option noopiter"]),
         ("model_comparators", "comparators", ["option noopiter", "option itl1=400"]))


def deck(env, name, folder, plain):
    """One run of a block deck from its corner's starting point. The draw without mismatch, which
    make model-guesses keeps, and a draw whose run fails, first solve the operating point alone from
    every starting point in turn (operating_point) and then run from that solution."""
    corner = run.ROOT / f"benches/guesses/{name}_{setting('CORNER', str)}.spice"
    if noise_seed() != 0 and corner.exists():
        target = pathlib.Path(env["dir"]) / folder
        target.mkdir(exist_ok=True)
        (target / "nodeset.spice").write_text(corner.read_text())
        result = run.simulate(f"{name}.sp", env, controller=False, folder=folder, check=False)
        text = (result / "ngspice.log").read_text(errors="replace")
        if "error" not in text.lower().replace("reltol", "") and f"{name}_done" in text:
            return result
        (result / "ngspice.log").rename(result / "ngspice.first.log")
    operating_point(env, name, folder, plain)
    return run.simulate(f"{name}.sp", env, controller=False, folder=folder)


def simulate(env, prefix="", instants=None):
    """The stage and comparator decks in subfolders of the run, then the model's parameters and SNDR.
    With the sampling instants of a transistor run, the sine is converted at those instants without noise."""
    stages, comparators = (deck(env, name, prefix + folder, plain) for name, folder, plain in DECKS)
    params = blocks.parameters(stages, comparators, setting("TEMP"))
    full_scale = float(env["vrefp"]) - float(env["vrefn"])
    if instants is not None:
        return params, pipeline.sndr_db(params, full_scale=full_scale, instants=instants)
    return params, pipeline.sndr_db(params, seed=noise_seed(), full_scale=full_scale)


def main():
    env = run.environment()
    sndr_min, sndr_stretch = setting("SNDR_MIN_DB"), setting("SNDR_STRETCH_DB")
    params, sndr = simulate(env)
    worst = min(sndr.values())
    print(f"sndr_db = {worst:.3f}")
    print(f"sndr_i_db = {sndr['i']:.3f}")
    print(f"sndr_q_db = {sndr['q']:.3f}")
    print(f"sndr_met = {int(worst >= sndr_min)}")
    print(f"sndr_stretch_met = {int(worst >= sndr_stretch)}")
    for k, stage in enumerate(params["stages"], 1):
        for channel in pipeline.CHANNELS:
            cell = stage["channels"][channel]
            print(f"stage{k}_{channel}_gain = {pipeline.stage_gain(stage, channel):.5f}")
            print(f"stage{k}_{channel}_cs_over_cf = {cell['cs_over_cf']:.5f}")
            low, high = stage["thresholds"][channel]
            print(f"stage{k}_{channel}_threshold_low_mv = {low * 1e3:.2f}")
            print(f"stage{k}_{channel}_threshold_high_mv = {high * 1e3:.2f}")
        print(f"stage{k}_noise_mv = {stage['noise_out_v'] * 1e3:.4f}")
    for channel in pipeline.CHANNELS:
        for k, threshold in enumerate(params["flash"]["thresholds"][channel]):
            print(f"flash{k}_{channel}_threshold_mv = {threshold * 1e3:.2f}")
    print(f"vref_mv = {params['vref'] * 1e3:.2f}")
    for k, offset in enumerate(blocks.latch_offsets(pathlib.Path(env["dir"]) / "comparators"), 1):
        print(f"comparator{k}_latch_mv = {offset * 1e3:.2f}")
    print(f"cpu_s = {run.cpu_seconds():.1f}")


def guesses(runs, corners):
    """make model-guesses: each corner's solutions without mismatch as the next runs' starting points."""
    for corner in corners:
        for name, folder, _ in DECKS:
            solution = pathlib.Path(runs) / corner / "spec/model" / corner / folder / "solution.txt"
            text = f"* generated by make model-guesses (benches/error_model.py guesses) from {solution}\n"
            (run.ROOT / f"benches/guesses/{name}_{corner}.spice").write_text(text + nodesets(solution))


if __name__ == "__main__":
    if sys.argv[1:2] == ["guesses"]:
        guesses(sys.argv[2], sys.argv[3:])
        sys.exit(0)
    try:
        main()
    except (blocks.RecordError, pipeline.ParameterError) as error:
        sys.exit(f"model: {error}")
