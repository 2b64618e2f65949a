"""MOS instances of a cell and of each instance below it, through the project's cells and the kit's gates."""

import collections
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_GATES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVES = {"cap_cmim", "rppd", "rsil", "rhigh", "cparasitic"}


def subcircuits(paths):
    found = {}
    for path in paths:
        current = None
        for line in pathlib.Path(path).read_text().splitlines():
            words = line.split("$")[0].split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = found.setdefault(words[1].lower(), [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].lower() == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                current.append(nodes[-1].lower())
    return found


def count(cell, found, memo):
    if cell not in memo:
        if cell not in found:
            raise KeyError(f"unknown subcircuit {cell}")
        total = 0
        for model in found[cell]:
            if model in DEVICES:
                total += 1
            elif model not in PASSIVES:
                total += count(model, found, memo)
        memo[cell] = total
    return memo[cell]


def main(argv):
    top = argv[1] if len(argv) > 1 else "llapipe"
    found = subcircuits(sorted((ROOT / "cells").glob("*.spice")) + [KIT_GATES])
    memo = {}
    try:
        print(f"{top} {count(top, found, memo)}")
        per_model = collections.Counter()
        for model in found[top]:
            if model not in DEVICES | PASSIVES:
                per_model[model] += count(model, found, memo)
    except KeyError as error:
        sys.exit(f"instances: {error}")
    for model, total in per_model.most_common():
        print(f"  {model} {total}")


if __name__ == "__main__":
    main(sys.argv)
