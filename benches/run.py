"""Runs a whole-circuit deck under signoff's command bench: header, cells, deck, then ngspice."""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in
                ("dir", "header", "netlist", "corner", "vdd", "vddd", "vrefp", "vrefn", "vcm")}
    except KeyError as missing:
        sys.exit(f"not run by signoff: {missing} is not set")


def expand(text, run, controller=None):
    """Project files included through $ROOT are read into the deck, so that $ROOT inside them is
    replaced too (the controller's cosim model names its build)."""
    text = re.sub(r"^\.include \$ROOT/(\S+)$", lambda m: (ROOT / m.group(1)).read_text(), text, flags=re.M)
    if controller is not None:
        text = text.replace("$ROOT/build/rtl/controller", str(controller))
    return text.replace("$ROOT", str(ROOT)).replace("$RUNDIR", str(run))


STEP_SCALES = (1.0, 0.93, 0.87)


def simulate(deck_name, env, controller=True, folder=None, control=None, check=True):
    """Run a deck; control, when given, stands in for its .control block.

    A run that stops with "timestep too small" is run again with the maximum step of every tran line
    scaled down, twice at most, and run/attempts.txt records the runs. The stop comes from the XSPICE
    bridges of the controller and moves with any change of the time points (doc/design_notes.rst).
    """
    run = pathlib.Path(env["dir"])
    if folder:
        run = run / folder
        run.mkdir(exist_ok=True)
    if controller and not (ROOT / "build/rtl/controller").exists():
        sys.exit("build/rtl/controller is missing: run make rtl first")
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    (run / ".spiceinit").write_text("\n".join(init) + "\n")
    body = expand((ROOT / "benches" / deck_name).read_text(), run)
    if control is not None:
        start, end = body.index(".control"), body.index(".endc")
        body = body[:start] + ".control\n" + control.strip() + "\n" + body[end:]
    title, rest = body.split("\n", 1)
    # the levels above the leaf cells use sg13g2 gates that the leaf netlist may lack
    cells = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    deck = [title, f".include {env['header']}", f".include {env['netlist']}", f".include {cells}", rest]
    deck = "\n".join(deck)
    log = run / "ngspice.log"
    attempts = []
    for scale in STEP_SCALES:
        (run / "run.sp").write_text(re.sub(r"^(tran \S+ \S+ \S+ )(\S+)n", lambda m: f"{m.group(1)}{float(m.group(2)) * scale:.4g}n",
                                           deck, flags=re.M))
        with open(log, "w") as out:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=out, stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        stop = re.search(r"Timestep too small; time = ([0-9.eE+-]+)", text)
        attempts.append(f"max step x{scale}: " + (f"timestep too small at {stop.group(1)} s" if stop else f"exit {status}"))
        if not stop:
            break
        log.rename(run / f"ngspice.{len(attempts)}.log")
    (run / "attempts.txt").write_text("\n".join(attempts) + "\n")
    if not check:
        return run
    if status != 0 or "error" in text.lower().replace("reltol", ""):
        bad = [line for line in text.splitlines() if "error" in line.lower()][:5]
        sys.exit(f"ngspice failed ({status}): " + " | ".join(bad))
    return run


def cpu_seconds():
    """User and system time of this process and every ngspice run it waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def table(path, columns):
    """wrdata with a single time scale: time then one column a vector."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: unreadable ({error})")
    if data.ndim != 2 or data.shape[1] != len(columns) + 1 or data.shape[0] < 10:
        sys.exit(f"{path}: expected {len(columns) + 1} columns, got shape {data.shape}")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(columns)}
