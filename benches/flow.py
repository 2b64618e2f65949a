"""flow: the controller through the stock OpenROAD flow, then slack, router DRC and leakage."""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

WORK = pathlib.Path("build/flow")
RESULTS = WORK / "results/ihp-sg13g2/controller/base"
LOGS = WORK / "logs/ihp-sg13g2/controller/base"
KIT_LIBS = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
POWER_UNITS = {"1pW": 1e-3, "1nW": 1.0, "1uW": 1e3, "1mW": 1e6}


def fail(message):
    sys.exit(f"flow: {message}")


def run_flow():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    with open(WORK / "flow.log", "w") as log:
        done = subprocess.run(["flow/run.sh"], stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        fail(f"the flow stopped with status {done.returncode}, see {WORK / 'flow.log'}")
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (RESULTS / name).is_file():
            fail(f"the flow ended without {name}")


def slacks(corner):
    log = WORK / f"timing_{corner}.log"
    env = dict(os.environ, FLOW_RESULTS=str(RESULTS), TIMING_LIB=str(KIT_LIBS / CORNERS[corner]))
    with open(log, "w") as out:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "flow/timing.tcl"],
                              stdout=out, stderr=subprocess.STDOUT, env=env)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^(Error|Warning)", text, re.M):
        fail(f"OpenSTA at the {corner} corner failed or warned, see {log}")
    found = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match:
            fail(f"no {name} in {log}")
        value = float(match.group(1))
        # an empty path set reads as a huge slack
        if abs(value) > 1e3:
            fail(f"{name} at the {corner} corner is {value}: no constrained path")
        found[name] = value
    return found


def route_violations():
    path = LOGS / "5_2_route.json"
    try:
        value = json.loads(path.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no router DRC count in {path} ({error})")
    return int(value)


def instances():
    text = (RESULTS / "6_final.v").read_text()
    cells = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", text, re.M)
    if not cells:
        fail("no cell instances in 6_final.v")
    return cells


# cell_leakage_power of the fast Liberty (1.32 V, -40 C), given in its leakage_power_unit (1pW), summed in nW
def leakage_nw(cells):
    text = (KIT_LIBS / CORNERS["fast"]).read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"?(\w+)"?\s*;', text)
    if not unit or unit.group(1) not in POWER_UNITS:
        fail("no known leakage_power_unit in the fast Liberty")
    leakage = {}
    for block in re.split(r"^\s*cell\s*\(", text, flags=re.M)[1:]:
        name = block.split(")", 1)[0].strip().strip('"')
        value = re.search(r"^\s*cell_leakage_power\s*:\s*([-0-9.eE+]+)\s*;", block, re.M)
        if value:
            leakage[name] = float(value.group(1))
    missing = sorted(set(cells) - set(leakage))
    if missing:
        fail(f"no cell_leakage_power for {', '.join(missing)}")
    return sum(leakage[cell] for cell in cells) * POWER_UNITS[unit.group(1)]


def main():
    if "--read" not in sys.argv[1:]:
        run_flow()

    timing = {corner: slacks(corner) for corner in CORNERS}
    violations = route_violations()
    cells = instances()

    for corner, found in timing.items():
        for name, value in found.items():
            print(f"{name.replace('_ns', '')}_{corner}_ns = {value:.3f}")
    print(f"setup_slack_ns = {min(found['setup_slack_ns'] for found in timing.values()):.3f}")
    print(f"hold_slack_ns = {min(found['hold_slack_ns'] for found in timing.values()):.3f}")
    print(f"route_violations = {violations}")
    print(f"instances = {len(cells)}")
    print(f"leakage_nw = {leakage_nw(cells):.2f}")


if __name__ == "__main__":
    main()
