import math
import os
import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/stage1_core.gds"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "Metal4.label": (50, 25), "Metal4.pin": (50, 2),
}
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4"]

TRACK = 0.6
WIRE = 0.2
PAD = 0.29
CUT = 0.19


def snap(value):
    return round(value / 0.005) * 0.005


# schematic

def number(text, scope):
    text = text.strip("{}'")
    scale = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3"}
    text = re.sub(r"(\d)([fpnum])(?![a-z])", lambda match: match[1] + scale[match[2]], text)
    return eval(text, {"sqrt": math.sqrt}, dict(scope))


def read_subcircuits(paths):
    found = {}
    for path in paths:
        current = None
        for line in Path(path).read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = found.setdefault(words[1].lower(), (ports, defaults, []))
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current is not None and words[0][0].lower() == "x":
                current[2].append(words)
    return found


def flatten(found, name, nets, scope, prefix, devices):
    ports, defaults, elements = found[name]
    local = {key: number(value, scope) for key, value in defaults.items()}
    local.update(scope)
    wiring = dict(zip(ports, nets))
    for words in elements:
        nodes = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model, nodes = nodes[-1], [wiring.get(node, prefix + node) for node in nodes[:-1]]
        if model == "cparasitic":
            continue
        if model in found:
            given = {key: number(value, local) for key, value in values.items()}
            inner = {key: number(value, given) for key, value in found[model][1].items()} | given
            flatten(found, model, nodes, inner, prefix + words[0] + ".", devices)
        else:
            sizes = {key: number(value, local) for key, value in values.items() if key in ("w", "l", "ng")}
            devices[prefix + words[0]] = (model, nodes, sizes)


def schematic():
    found = read_subcircuits([ROOT / "cells" / f"{cell}.spice" for cell in ("stage1_core", "mdac", "ota", "cmfb")])
    ports = found["stage1_core"][0]
    devices = {}
    flatten(found, "stage1_core", ports, {}, "", devices)
    return ports, devices


# drawing helpers

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, upper, x, y):
        self.square(CUTS[(lower, upper)], x, y, CUT)
        self.square(lower, x, y, PAD)
        self.square(upper, x, y, PAD)

    def stack(self, lower, upper, x, y):
        first, last = STACK.index(lower), STACK.index(upper)
        for below, above in zip(STACK[first:last], STACK[first + 1:last + 1]):
            self.via(below, above, x, y)
        for middle in STACK[first + 1:last]:
            self.box(middle, x - PAD / 2, y - 0.26, x + PAD / 2, y + 0.26)


def pcell(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) if isinstance(value, str) else value for key, value in params.items()})


def boxes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    return sorted({(round(shape.dbbox().left, 3), round(shape.dbbox().right, 3), round(shape.dbbox().bottom, 3), round(shape.dbbox().top, 3))
                   for shape in cell.each_shape(index) if shape.is_box() or shape.is_polygon()}) if index is not None else []


def microns(value):
    return f"{value * 1e6:.4g}u"


# elements: a cell and its terminals (net, x, y, stub layer); stubs leave downwards

def transistor(layout, name, model, nets, sizes):
    drain, gate, source, _ = nets
    kind = "nmos" if model.endswith("nmos") else "pmos"
    device = pcell(layout, kind, w=microns(sizes["w"]), l=microns(sizes["l"]), ng=int(sizes["ng"]))
    cell = layout.create_cell(name.replace(".", "_"))
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    draw = Canvas(layout, cell)
    strips = [strip for strip in boxes(layout, device, "Metal1") if strip[2] == 0]
    strips = sorted(dict.fromkeys((left, right) for left, right, _, _ in strips))
    gates = sorted(dict.fromkeys((left, right) for left, right, _, _ in boxes(layout, device, "GatPoly")))
    finger = sizes["w"] * 1e6 / sizes["ng"]

    # gates joined by a poly bar under the device, contacted at its left end
    for left, right in gates:
        draw.box("GatPoly", left, -0.36, right, -0.18)
    draw.box("GatPoly", -0.77, -0.66, gates[-1][1], -0.36)
    draw.square("Cont", -0.62, -0.51, 0.16)
    draw.box("Metal1", -0.77, -0.66, -0.47, -0.36)
    draw.via("Metal1", "Metal2", -0.62, -0.51)

    # sources up to a bar above, drains down across the poly bar to a bar below
    sources, drains = strips[0::2], strips[1::2]
    for left, right in sources:
        draw.box("Metal1", left, finger, right, finger + 0.52)
    draw.box("Metal1", sources[0][0], finger + 0.26, sources[-1][1], finger + 0.52)
    for left, right in drains:
        draw.box("Metal1", left, -1.06, right, 0)
    draw.box("Metal1", drains[0][0], -1.06, drains[-1][1], -0.8)
    source_x = (sources[0][0] + sources[0][1]) / 2
    drain_x = (drains[0][0] + drains[0][1]) / 2
    draw.via("Metal1", "Metal2", source_x, finger + 0.39)
    draw.via("Metal1", "Metal2", drain_x, -0.93)
    draw.box("Metal2", source_x - WIRE / 2, -0.93, source_x + WIRE / 2, finger + 0.39)
    terminals = [(gate, -0.62, -0.51, "Metal2"), (source, source_x, -0.93, "Metal2"), (drain, drain_x, -0.93, "Metal2")]
    right = strips[-1][1] + 0.07 + (0.31 if kind == "pmos" else 0)
    return cell, terminals, (-0.77, -1.06, right, finger + 0.52), kind


def inverter(layout, name, nets):
    source = db.Layout()
    source.read(str(KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    gate = layout.create_cell("sg13g2_inv_1")
    gate.copy_tree(source.cell("sg13g2_inv_1"))
    output, data, vdd, vss = nets
    cell = layout.create_cell(name.replace(".", "_"))
    cell.insert(db.DCellInstArray(gate.cell_index(), db.DTrans()))
    draw = Canvas(layout, cell)
    draw.box("Metal1", -0.5, -0.22, 0, 0.22)
    draw.box("Metal1", 1.44, 3.56, 1.9, 4.0)
    draw.via("Metal1", "Metal2", -0.35, 0)
    draw.via("Metal1", "Metal2", 0.44, 1.685)
    draw.via("Metal1", "Metal2", 0.97, 1.0)
    draw.via("Metal1", "Metal2", 1.75, 3.78)
    terminals = [(vss, -0.35, 0, "Metal2"), (data, 0.44, 1.685, "Metal2"), (output, 0.97, 1.0, "Metal2"), (vdd, 1.75, 3.78, "Metal2")]
    return cell, terminals, (-0.5, -0.22, 1.9, 4.17), "gate"


def capacitor(layout, name, side, top, bottom):
    """A MIM with its top plate (TopMetal1) and bottom plate (Metal5) brought down to Metal4 below it.
    A dummy has both plates on one net."""
    device = pcell(layout, "cmim", w=microns(side * 1e-6), l=microns(side * 1e-6))
    cell = layout.create_cell(name.replace(".", "_"))
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    draw = Canvas(layout, cell)
    landing = pcell(layout, "via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
    top_x = snap(side - 0.945)
    cell.insert(db.DCellInstArray(landing.cell_index(), db.DTrans(db.DVector(top_x, -1.9))))
    cell.shapes(layout.layer(126, 0)).insert(db.DBox(top_x - 0.82, -2.72, top_x + 0.82, 0.12 + 1.64))
    draw.square("Metal4", top_x, -1.9, PAD)
    terminals = [(top, top_x, -1.9, "Metal4")]
    if top == bottom:
        draw.box("Metal5", top_x - 0.31, -1.9, top_x + 0.31, -0.6)
    else:
        draw.box("Metal5", 0, -1.3, 0.5, -0.6)
        draw.via("Metal4", "Metal5", 0.25, -1.0)
        terminals.append((bottom, 0.25, -1.0, "Metal4"))
    return cell, terminals, (-0.6, -2.72, side + 0.6, side + 0.6), "cap"


# rows and channels

class Row:
    """Elements side by side. A row that faces down has its stubs going down; one that faces up is mirrored."""

    def __init__(self, elements, gap, down=True):
        self.elements, self.gap, self.down = elements, gap, down
        self.placed = []

    def place(self, top):
        low = min(extent[1] for _, _, extent, _ in self.elements)
        high = max(extent[3] for _, _, extent, _ in self.elements)
        origin = snap(top - high if self.down else top + low)
        x = 0.0
        for cell, terminals, extent, kind in self.elements:
            x = snap(x - extent[0])
            transform = db.DTrans(db.DTrans.R0 if self.down else db.DTrans.M0, db.DVector(x, origin))
            self.placed.append((cell, [(net, transform * db.DPoint(tx, ty), layer) for net, tx, ty, layer in terminals], transform, kind))
            x = snap(x + extent[2] + self.gap)
        self.right, self.origin = x - self.gap, origin
        self.top = top
        return origin + low if self.down else origin - high

    def terminals(self):
        return [terminal for _, terminals, _, _ in self.placed for terminal in terminals]

    def nets(self):
        return list(dict.fromkeys(terminal[0] for _, terminals, _, _ in self.elements for terminal in terminals))


PAIRS = [("sump", "sumn"), ("outp", "outn"), ("vinip", "vinin"), ("vinqp", "vinqn"),
         ("xota.drn", "xota.drp"), ("xota.srn", "xota.srp")]
GAP = "gap"
SHIELD = "shield"
LOCAL = ("sump", "sumn", "outp", "outn")


PLATES = [(f"{channel}.bs{side}", f"{channel}.ts{side}", f"{channel}.bf{side}") for channel in ("xmi", "xmq") for side in "pn"]


def with_pairs(nets):
    """Pairs next to each other with one empty track between them, which halves their coupling. A top plate
    runs between its sampling and its feedback bottom plates, so that both caps gain the same coupling."""
    ordered = [net for net in nets if net != GAP]
    for sampling, top, feedback in PLATES:
        if top in ordered:
            for net in (sampling, feedback):
                if net in ordered:
                    ordered.remove(net)
            at = ordered.index(top)
            ordered[at:at + 1] = [sampling, top, feedback]
    for first, second in PAIRS:
        if first in ordered and second in ordered:
            ordered.remove(second)
            ordered[ordered.index(first) + 1:ordered.index(first) + 1] = [GAP, second]
    return ordered


def shielded(nets, nearest, side):
    """The two channels' plate groups apart, with a vss shield track between them, and the group of
    `nearest` on the side of the capacitor row that feeds the channel. The vss track of the dummies
    stays at the edge, because a dummy stub that crossed a plate group would meet a plate stub."""
    groups = {channel: [net for net in nets if net.startswith(channel + ".")] for channel in ("xmi", "xmq")}
    far = "xmq" if nearest == "xmi" else "xmi"
    if side == "below":
        plates = groups[far] + [SHIELD] + groups[nearest]
    else:
        plates = groups[nearest] + [SHIELD] + groups[far]
    start = min(nets.index(net) for net in groups["xmi"] + groups["xmq"])
    rest = [net for net in nets if net not in plates]
    return rest[:start] + plates + rest[start:]


def plate_spines(nets):
    """Q's plate spines, then vss, then I's, so that no spine of one channel runs beside one of the other."""
    group = [net for side in "np" for plates in PLATES if plates[1] == f"xmq.ts{side}" for net in plates]
    group += ["vss"] + [net for side in "pn" for plates in PLATES if plates[1] == f"xmi.ts{side}" for net in plates]
    return group + [net for net in nets if net not in group]


def main():
    ports, devices = schematic()

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    core = layout.create_cell("stage1_core")
    draw = Canvas(layout, core)

    def element(name):
        model, nets, sizes = devices[name]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            return transistor(layout, name, model, nets, sizes)
        if model == "sg13g2_inv_1":
            return inverter(layout, name, nets)
        return capacitor(layout, name, snap(sizes["w"] * 1e6), nets[0], nets[1])

    count = iter(range(1000))

    def dummies(number):
        return [capacitor(layout, f"dummy{next(count)}", 4.025, "vss", "vss") for _ in range(number)]

    # capacitor array: each cap's four units sit at mirrored places around the centre, with I and Q interleaved
    quads = [["xmi.xcsp", "xmq.xcsp", "xmi.xcfp", "xmq.xcfp"], ["xmq.xcsn", "xmi.xcsn", "xmq.xcfn", "xmi.xcfn"]]
    grid = [[None] * 8 for _ in range(4)]
    for row, names in enumerate(quads):
        for column, cap in enumerate(names):
            # rows 2 and 3 swap each I unit with its Q neighbour, so that over the two rows of each side a top
            # plate lands as often beside the other channel's sampling plate as beside its feedback plate,
            # and both channels have units at the row ends
            for unit, (r, c) in enumerate([(row, column), (row, 7 - column), (3 - row, column ^ 1), (3 - row, 7 - (column ^ 1))], 1):
                grid[r][c] = f"{cap}{unit}"
    array = [Row(dummies(1) + [element(name) for name in grid[r]] + dummies(1), 0.3, down=r < 2) for r in range(4)]
    dummy_top, dummy_bottom = Row(dummies(10), 0.3), Row(dummies(10), 0.3, down=False)

    # switch rows keep p and n mirrored about the summing-node switches in the middle
    switches = {
        "pmos": ["xp1p", "xp2p", "xp5p", "xp6p", "xp7p", "xp7n", "xp6n", "xp5n", "xp2n", "xp1n"],
        "nmos": ["xn1p", "xn2p", "xn3p", "xn5p", "xn6p", "xn7p", "xn4p", "xn4n", "xn7n", "xn6n", "xn5n", "xn3n", "xn2n", "xn1n"],
    }
    cmfb = [name for name in devices if name.startswith("xcmfb.")]
    device_rows = []
    for channel in ("xmi", "xmq"):
        for kind in ("pmos", "nmos"):
            device_rows.append((kind, Row([element(f"{channel}.xsw.{name}") for name in switches[kind]], 0.9)))
    device_rows.append(("pmos", Row([element(f"xota.{name}") for name in ("xpcn", "xpsn", "xpsp", "xpcp")], 0.9)))
    device_rows.append(("nmos", Row([element(name) for name in ("xota.xcn", "xota.xinp", "xota.xt", "xeq", "xota.xinn", "xota.xcp")], 0.9)))
    device_rows.append(("nmos", Row([element(name) for name in ("xsump2", "xsump1", "xsump", "xsumn", "xsumn1", "xsumn2")], 0.9)))
    device_rows.append(("pmos", Row([element(name) for name in cmfb if devices[name][0] == "sg13_lv_pmos"], 0.9)))
    device_rows.append(("nmos", Row([element(name) for name in cmfb if devices[name][0] in ("sg13_lv_nmos", "sg13g2_inv_1")], 0.9)))
    cmfb_caps = Row([element(name) for name in cmfb if devices[name][0] == "cap_cmim"], 1.8)

    # bands from the top; a channel lists the rows that feed it from above and from below
    # each channel's plate tracks run nearest the capacitors in one p row and one n row
    bands = [("row", dummy_top), ("channel", [dummy_top], [array[3]], ("xmq", "below")), ("row", array[3]),
             ("channel", [], [array[2]], ("xmi", "below")), ("row", array[2]), ("row", array[1]),
             ("channel", [array[1]], [], ("xmq", "above")), ("row", array[0]),
             ("channel", [array[0]], [dummy_bottom], ("xmi", "above")), ("row", dummy_bottom)]
    for kind, row in device_rows:
        bands += [("tap", kind, row), ("row", row), ("channel", [row], [])]
    bands += [("row", cmfb_caps), ("channel", [cmfb_caps], [])]

    tracks, stubs, taps, channels = {}, [], [], []
    y = 0.0
    for band in bands:
        if band[0] == "row":
            y = band[1].place(y) - 0.8
        elif band[0] == "tap":
            height = 1.0 if band[1] == "pmos" else 0.6
            taps.append((band[1], y - height, band[2]))
            y -= height + 0.9
        else:
            above, below = band[1], band[2]
            upper = [net for row in above for net in row.nets()]
            lower = [net for row in below for net in row.nets()]
            nets = [net for net in upper if net not in lower] + [net for net in upper if net in lower] + [net for net in lower if net not in upper]
            nets = with_pairs(dict.fromkeys(nets))
            if len(band) > 3:
                nets = shielded(nets, *band[3])
            levels = {net: snap(y - n * TRACK) for n, net in enumerate(nets)}
            channels.append((levels, above + below))
            y = snap(y - (len(nets) - 1) * TRACK) - 1.0

    for levels, feeders in channels:
        for row in feeders:
            for net, point, layer in row.terminals():
                stubs.append((net, point.x, point.y, levels[net], layer))
                tracks.setdefault((net, levels[net]), []).append(point.x)
        if SHIELD in levels:
            reached = [x for net, level in levels.items() if net.startswith("xm") for x in tracks.get((net, level), [])]
            tracks[("vss", levels[SHIELD])] = [min(reached), max(reached)]

    # spines on the right, one for each net; the summing nodes and outputs get theirs over their leftmost
    # stub, which keeps them short and apart
    right = max(row.right for _, row in device_rows + [("", row) for row in array + [cmfb_caps]]) + 2.0
    nets = plate_spines(with_pairs(dict.fromkeys([net for net, _ in tracks if net not in LOCAL])))
    spines = {net: snap(right + n * TRACK) for n, net in enumerate(nets) if net != GAP}
    for net in LOCAL:
        spines[net] = min(x for (name, _), xs in tracks.items() if name == net for x in xs)

    # paired tracks span the same x, so that p and n run the same length
    spans = {}
    for (net, level), xs in tracks.items():
        spans[(net, level)] = (min(xs + [spines[net]]), max(xs + [spines[net]]))
    for group in PAIRS + [plates[::2] for plates in PLATES] + [plates[:2] for plates in PLATES]:
        first, second = group
        for net, level in list(spans):
            twin = next((key for key in spans if net == first and key[0] == second and abs(key[1] - level) < TRACK * 2.5), None)
            if twin:
                spans[(net, level)] = spans[twin] = (min(spans[(net, level)][0], spans[twin][0]), max(spans[(net, level)][1], spans[twin][1]))

    # stubs, tracks and spines
    for net, x, y0, level, layer in stubs:
        draw.box(layer, x - WIRE / 2, min(y0, level), x + WIRE / 2, max(y0, level))
        draw.via(layer, "Metal3", x, level) if layer == "Metal2" else draw.via("Metal3", layer, x, level)
    reach = {}
    for (net, level), (start, end) in spans.items():
        draw.box("Metal3", start - PAD / 2, level - WIRE / 2, end + PAD / 2, level + WIRE / 2)
        draw.via("Metal3", "Metal4", spines[net], level)
        reach.setdefault(net, []).append(level)

    # substrate and well ties above each device row
    for kind, level, row in taps:
        width = snap(row.right + 0.6)
        if kind == "pmos":
            tie = pcell(layout, "ntap1", w=microns(width * 1e-6), l="1u")
            low = min(row.origin - 0.31, level)
            draw.box("NWell", -1.0, low, width - 0.3, level + 1.24)
            net, middle = "avdd", level + 0.5
        else:
            tie = pcell(layout, "ptap1", w=microns(width * 1e-6), l="0.6u")
            net, middle = "vss", level + 0.3
        core.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(-0.3, level))))
        draw.box("Metal1", 0, middle - 0.13, spines[net] + PAD / 2, middle + 0.13)
        draw.stack("Metal1", "Metal4", spines[net], middle)
        reach[net].append(middle)

    for net, levels in reach.items():
        x = spines[net]
        low, high = min(levels) - PAD / 2, max(levels) + PAD / 2
        if high - low < 0.8:
            low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
        draw.box("Metal4", x - WIRE / 2, low, x + WIRE / 2, high)

    # port labels on the spines
    for port in ports:
        x, level = spines[port], max(reach[port])
        draw.box("Metal4.pin", x - WIRE / 2, level - PAD / 2, x + WIRE / 2, level + PAD / 2)
        core.shapes(layout.layer(*LAYERS["Metal4.label"])).insert(db.DText(port, db.DTrans(db.DVector(x, level))))

    for row in rows_of(bands):
        for cell, _, transform, _ in row.placed:
            core.insert(db.DCellInstArray(cell.cell_index(), transform))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = core.dbbox()
    print(f"stage1_core {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2, {len(devices)} devices, {len(spines)} nets")


def rows_of(bands):
    return list(dict.fromkeys(band[1] for band in bands if band[0] == "row"))


if __name__ == "__main__":
    main()
