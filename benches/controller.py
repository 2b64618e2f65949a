"""Runs the controller's self-checking testbench and its reset test in Icarus and prints their figures."""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/controller.sv"
VECTORS = ROOT / "tests/cases/controller_vectors.mem"


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.MULTILINE)}


def simulate(run, name, bench, plusargs=()):
    image = run / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(bench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"{name}: iverilog failed\n{compiled.stdout}{compiled.stderr}")

    result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=run, capture_output=True, text=True)
    (run / f"{name}.log").write_text(result.stdout + result.stderr)
    found = figures(result.stdout)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        sys.exit(f"{name}: vvp failed with status {result.returncode}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"{name}: {line}")
    return found


def require(found, name, keys):
    missing = [key for key in keys if key not in found]
    if missing:
        sys.exit(f"{name}: the run ended without {', '.join(missing)}")


def vector_count():
    lines = VECTORS.read_text().splitlines()
    return sum(1 for line in lines if line.strip() and not line.startswith("//"))


def main(run):
    bench = simulate(run, "bench", ROOT / "tests/controller_tb.sv", [f"+vectors={VECTORS}"])
    require(bench, "bench", ("samples", "checks", "failures", "wake_clocks"))
    samples = vector_count()
    if bench["samples"] != samples:
        sys.exit(f"bench: read {bench['samples']} vectors of the {samples} in {VECTORS.name}")
    # each vector is checked on both channels at least once, plus valid at every clock
    if bench["checks"] < 3 * samples:
        sys.exit(f"bench: {bench['checks']} checks, fewer than three for each of {samples} vectors")

    reset = simulate(run, "reset", ROOT / "tests/controller_reset_tb.sv")
    require(reset, "reset", ("checks", "unknown_outputs"))
    if reset["checks"] == 0:
        sys.exit("reset: no output was checked")

    print(f"bench: {bench['samples']} vectors, {bench['checks']} checks, valid {bench['wake_clocks']} clocks "
          f"after the synchroniser released the reset")
    print(f"reset: {reset['checks']} output checks")
    print(f"failures = {bench['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    if "SIGNOFF_DIR" in os.environ:
        main(pathlib.Path(os.environ["SIGNOFF_DIR"]))
    else:
        (ROOT / "build").mkdir(exist_ok=True)
        with tempfile.TemporaryDirectory(dir=ROOT / "build", prefix="controller.") as folder:
            main(pathlib.Path(folder))
