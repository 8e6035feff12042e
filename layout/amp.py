import itertools
import math
import os
import pathlib
import sys
import tempfile

import gdstk

KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build/layout/amp.gds"

# LAYERS
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = (30, 25)  # Metal3 text

PITCH = 0.6       # track pitch of Metal2 in a channel and of Metal3 trunks
SPACED = {"SUMP", "SUMN", "FOLDP", "FOLDN", "GP", "GN", "TRIM_FEEDP", "TRIM_FEEDN",
          "TRIM_COPYP", "TRIM_COPYN", "TRIM_DIODEP", "TRIM_DIODEN", "TOFS7", "TOFS7_B",
          "TRIM_GATE", "TR2", "TR2S"}  # an empty track either side, against coupling
SHIELDED = {"TRIM_FEEDP", "TRIM_FEEDN", "TRIM_GATE"}  # AVDD in the empty tracks and columns either side
FOLLOWING = {"TR1", "TR2S", "TRIM_GATE", "TRIM_CASCODE", "TRIM_BUS", "TRIM_DUMP", "TRIM_FEEDP", "TRIM_FEEDN",
             "TRIM_COPYP", "TRIM_COPYN", *(f"TRIM_DRAIN{bit}" for bit in range(7))}  # ahead of the other nets in a channel
QUIET = {"TRIM_DIODEP", "TRIM_DIODEN", "TRIM_CCP", "TRIM_CCN"}  # after the other nets, away from those that follow AVDD
LOGIC = {*(f"TOFS{bit}" for bit in range(8)), *(f"TOFS{bit}_B" for bit in range(8))}  # last in a channel, away from the reference
TRACK = 0.3
GAP = 2.0         # between devices in a row
PORTS = ("SUMP SUMN OUTP OUTN VCM IBIAS TOFS0 TOFS1 TOFS2 TOFS3 TOFS4 TOFS5 TOFS6 TOFS7 AVDD AVSS").split()


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# KIT CELLS
kit = db.Layout()
store = db.Layout()
variants = {}


def pcell(name, **params):
    """One kit PCell variant, kept as a plain cell, and the x of its Metal1 stripes and gates."""
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        made = kit.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        copy = store.create_cell(f"{name}_{len(variants)}")
        copy.copy_tree(made)
        def xs(layer):
            region = db.Region(made.begin_shapes_rec(kit.layer(*layer))).merged()
            active = db.Region(made.begin_shapes_rec(kit.layer(*ACTIV)))
            if layer == METAL[1] and not active.is_empty():
                region = region & active
            return sorted(shape.bbox().center().x * kit.dbu for shape in region.each())
        variants[key] = (copy.name, xs(METAL[1]), xs(GATPOLY), made.dbbox())
    return variants[key]


# DEVICES
# A group is one PCell: its Metal1 stripes and its gates each carry the net listed, so fingers
# of different devices that share a source share one diffusion.
def mos(model, finger, length, stripes, gates):
    assert len(stripes) == len(gates) + 1
    return {"kind": "mos", "model": model, "finger": finger, "length": length, "stripes": stripes, "gates": gates}


def quads(model, finger, length, devices, order, fingers):
    """Halves of `fingers` fingers in the order given. Halves with one source share a PCell, and dummies end the row.
    A dummy has its gate on its source and drain, which the LVS drops."""
    runs = []
    for name in order:
        if runs and devices[runs[-1][-1]][2] == devices[name][2]:
            runs[-1].append(name)
        else:
            runs.append([name])
    groups = []
    for n, run in enumerate(runs):
        source = devices[run[0]][2]
        stripes, gates = ([source, source], [source]) if n == 0 else ([source], [])
        for name in run:
            drain, gate, _ = devices[name]
            stripes += [drain, source] * (fingers // 2)
            gates += [gate] * fingers
        if n == len(runs) - 1:
            stripes, gates = stripes + [source], gates + [source]
        groups.append(mos(model, finger, length, stripes, gates))
    return groups


def units(model, finger, length, gate, source, counts, rows, columns):
    """Unit fingers in rows of one PCell each, every net set point-symmetric about the array centre.
    A drain stripe inside a row serves two units and one at a row end serves one."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    def spots(columns_used):
        found = [(r, c) for r in range(rows) for c in columns_used]
        return sorted(found, key=lambda p: (math.hypot(p[0] - centre[0], p[1] - centre[1]), p))
    inner, ends = spots(range(1, columns - 1)), spots((0, columns - 1))
    place = {}
    def take(free, net, need):
        while need > 0:
            spot = free.pop(0)
            place[spot] = net
            need -= 1
            mirror = (rows - 1 - spot[0], columns - 1 - spot[1])
            if need > 0 and mirror in free:
                free.remove(mirror)
                place[mirror] = net
                need -= 1
    for net, count in counts.items():
        pairs = min(count // 2, len(inner))
        take(inner, net, pairs)
        take(ends, net, count - 2 * pairs)
    arrays = []
    for r in range(rows):
        nets = [place.get((r, c), source) for c in range(columns)]
        stripes = [nets[0], nets[0]]
        for net in nets[1:-1]:
            stripes += [source, net]
        stripes += [source, nets[-1], nets[-1]]
        gates = [gate if a != b else a for a, b in zip(stripes, stripes[1:])]
        arrays.append(mos(model, finger, length, stripes, gates))
    return arrays


def rsil(a, b, length, segments):
    return {"kind": "rsil", "nets": (a, b), "length": length, "segments": segments}


def cmim(top, bottom):
    return {"kind": "cmim", "nets": (top, bottom)}


def pair(model, finger, length, *triples):
    """Two devices around a shared source or drain stripe: (drain, gate) (shared) (drain, gate)."""
    (a, ga), shared, (b, gb) = triples
    return mos(model, finger, length, [a, shared, b], [ga, gb])


LV_N, LV_P, HV_N, HV_P = "nmos", "pmos", "nmosHV", "pmosHV"
SOURCE = {LV_N: "AVSS", HV_N: "AVSS", LV_P: "AVDD", HV_P: "AVDD"}

trim = {f"TRIM_DRAIN{bit}": 2 ** bit for bit in range(7)} | {"TRIM_GATE": 37}
bias = {"CTSP": 2, "CTRP": 2, "CTSN": 2, "CTRN": 2, "IBIAS": 4, "TAIL": 8,
        "OUTP": 24, "OUTN": 24, "CASCODE_P": 1, "TR1S": 1, "TRIM_TC": 1}
inverters = [[pair(model, width, 0.13, (f"TOFS{a}_B", f"TOFS{a}"), SOURCE[model], (f"TOFS{b}_B", f"TOFS{b}"))
              for a, b in ((0, 1), (2, 3), (4, 5), (6, 7))] for model, width in ((LV_N, 0.3), (LV_P, 0.6))]
switches, switch_gates = ["TRIM_BUS"], []
for bit in range(7):
    switches += [f"TRIM_DRAIN{bit}", "TRIM_BUS" if bit % 2 else "TRIM_DUMP"]
    switch_gates += [f"TOFS{bit}", f"TOFS{bit}_B"] if bit % 2 else [f"TOFS{bit}_B", f"TOFS{bit}"]


# TRIM MIRRORS
# Both mirrors sit whole in the bottom row beside the summing-node trunks, with the devices on
# nets that follow AVDD nearest the trunks. Only the feeds and the cascode gate run up to the
# trim block.
cascodes = [mos(LV_P, 1, 0.5, [f"TRIM_DIODE{side}", f"TRIM_FEED{side}"], ["TRIM_CASCODE"]) for side in "PN"]
copies = [group for side in "PN" for group in units(LV_P, 2, 2, f"TRIM_COPY{side}", "AVDD", {f"TRIM_COPY{side}": 2, f"SUM{side}": 2}, 1, 4)]
copy_cascodes = [mos(LV_N, 1, 0.5, [f"TRIM_COPY{side}", f"TRIM_CC{side}"], ["CASCODE_N"]) for side in "PN"]
diodes = [group for side, other in ("PN", "NP")
          for group in units(HV_N, 4, 2, f"TRIM_DIODE{side}", "AVSS", {f"TRIM_DIODE{side}": 2, f"SUM{other}": 2, f"TRIM_CC{side}": 2}, 1, 5)]


# The standing-current units have a row of their own above the side switches, so the feeds stay
# out of the array rows. Their mismatch is only an offset, which the trim removes.
keep = mos(LV_P, 1, 6, ["AVDD", "AVDD", "TRIM_FEEDP", "AVDD", "TRIM_FEEDN", "AVDD", "TRIM_FEEDN", "AVDD", "TRIM_FEEDP", "AVDD", "AVDD"],
           ["AVDD", *["TRIM_GATE"] * 8, "AVDD"])


def matched(model, finger, length, devices, fingers, orders=("AB", "BA")):
    return [quads(model, finger, length, devices, order, fingers) for order in orders]


inputs = matched(LV_N, 4, 1, {"A": ("FOLDP", "SUMP", "TAIL"), "B": ("FOLDN", "SUMN", "TAIL")}, 4)
sinks = matched(LV_N, 4, 0.5, {"A": ("GP", "CASCODE_N", "BRANCHP"), "B": ("GN", "CASCODE_N", "BRANCHN")}, 2)
sources = matched(LV_P, 2, 0.5, {"A": ("GP", "CASCODE_P", "FOLDP"), "B": ("GN", "CASCODE_P", "FOLDN")}, 2)
folds = matched(LV_P, 6.5, 0.5, {"A": ("FOLDP", "CMX", "AVDD"), "B": ("FOLDN", "CMX", "AVDD")}, 4)
loads = matched(LV_P, 4, 0.5, {"A": ("CMX", "CMX", "AVDD"), "B": ("CMY", "CMY", "AVDD")}, 4, ["ABBA"])
outputs = matched(LV_P, 4, 0.4, {"A": ("OUTP", "GP", "AVDD"), "B": ("OUTN", "GN", "AVDD")}, 4, ["ABBA"])
mirrors = units(LV_N, 1, 2, "IBIAS", "AVSS", bias, 2, 20)
branches = [[mos(LV_N, 1, 2, [a, a, "AVSS", b, b], [a, "IBIAS", "IBIAS", b])] for a, b in (("BRANCHP", "BRANCHN"), ("BRANCHN", "BRANCHP"))]
sense = [mos(LV_N, 1, 1, ["CTSP", "CMX", "CTSP"], ["SENSEP", "SENSEP"]),
         mos(LV_N, 1, 1, ["CTRP", "CMY", "CTRP"], ["VCM", "VCM"]),
         mos(LV_N, 1, 1, ["CTRN", "CMY", "CTRN"], ["VCM", "VCM"]),
         mos(LV_N, 1, 1, ["CTSN", "CMX", "CTSN"], ["SENSEN", "SENSEN"]),
         mos(LV_N, 0.5, 10, ["CTSP", "CTRP"], ["AVDD"]),
         mos(LV_N, 0.5, 10, ["CTSN", "CTRN"], ["AVDD"])]

# ROWS
# Bottom to top. The trim mirrors take the bottom row, under the input pair. The first stage
# and its compensation sit in the four rows above, so its trunks stay short, and the trim array,
# which only feeds the mirrors, is last. Matched rows come in swapped pairs, which makes each
# pair a cross-quad, and they start next to the trunks.
rows = [
    [*cascodes, *copies, *copy_cascodes, *diodes, mos(LV_N, 0.3, 0.13, ["CASCODE_N", "AVSS"], ["CASCODE_N"])],
    inputs[0] + sinks[0] + branches[0] + [mirrors[0]],
    inputs[1] + sinks[1] + branches[1] + [mirrors[1]],
    sources[0] + folds[0] + loads[0] + sense,
    sources[1] + folds[1] + outputs[0] + [rsil("OUTP", "SENSEP", 1, 2), rsil("GP", "ZP", 28, 20), cmim("ZP", "OUTP"),
                                          cmim("ZN", "OUTN"), rsil("GN", "ZN", 28, 20), rsil("OUTN", "SENSEN", 1, 2)],
    [pair(LV_P, 0.75, 1.2, ("CASCODE_P", "CASCODE_P"), "AVDD", ("CASCODE_N", "CASCODE_P")),
     mos(LV_P, 0.75, 1.2, ["TRIM_CASCODE", "AVDD"], ["TRIM_CASCODE"]),
     *units(LV_P, 1, 4, "TR1", "AVDD", {"TR1": 10, "TR2S": 1}, 1, 7), mos(LV_P, 1, 0.5, ["TR2", "TR2S"], ["CASCODE_P"])],
    [mos(LV_N, 4, 0.5, ["TR1", "TR1S", "TR1"], ["CASCODE_N", "CASCODE_N"]),
     mos(LV_N, 4, 0.5, ["TRIM_CASCODE", "TRIM_TC", "TRIM_CASCODE"], ["CASCODE_N", "CASCODE_N"]),
     mos(LV_N, 1, 0.5, ["TRIM_GATE", "TR3"], ["CASCODE_N"]), *units(HV_N, 1, 4, "TR2", "AVSS", {"TR2": 10, "TR3": 4}, 1, 9)],
    [pair(LV_P, 0.3, 0.13, ("TRIM_FEEDP", "TOFS7_B"), "TRIM_BUS", ("TRIM_FEEDN", "TOFS7")),
     mos(LV_P, 0.3, 0.13, switches, switch_gates), *inverters[1], mos(LV_P, 1, 0.5, ["AVSS", "TRIM_DUMP"], ["TRIM_CASCODE"]),
     *inverters[0]],
    [keep],
    *[[group] for group in units(LV_P, 1, 6, "TRIM_GATE", "AVDD", trim, 9, 11)],
]


# PLACEMENT
def shape(group):
    """PCell, its lift above the row's device line, height, and terminals (x, y, net, kind, gate length)."""
    if group["kind"] == "mos":
        fingers = len(group["gates"])
        name, stripes, gates, frame = pcell(group["model"], w=f"{group['finger'] * fingers:.3f}u", l=f"{group['length']}u", ng=fingers)
        assert len(stripes) == fingers + 1 and len(gates) == fingers, group
        pins = [(x, 0, net, "stripe", 0) for x, net in zip(stripes, group["stripes"])]
        pins += [(x, group["finger"], net, "gate", group["length"]) for x, net in zip(gates, group["gates"])]
        return name, 0, group["finger"], pins, frame
    if group["kind"] == "rsil":
        # The PCell's segment spacing is a pitch; 1.2 um keeps the EXTBlock gaps legal.
        name, _, _, frame = pcell("rsil", w="0.5u", l=f"{group['length']}u", NumberOfSegments=group["segments"],
                                  SegmentConnection="Serial", SegmentSpacing="1.2u")
        heads = [0.25, 0.25 + (group["segments"] - 1) * 1.2]
        return name, 0.8, group["length"] + 0.4, [(x, -0.2, net, "head", 0) for x, net in zip(heads, group["nets"])], frame
    name, _, _, frame = pcell("cmim", w="12u", l="12u")
    top_plate, bottom_plate = group["nets"]
    return name, 1.0, 12.6, [(1.5, -0.6, bottom_plate, "m5", 0), (8.82, 0.33, top_plate, "tm1", 0)], frame


NETS = {net for row in rows for group in row for net in [*group.get("stripes", []), *group.get("gates", []), *group.get("nets", [])]}


def tracks(nets):
    """The offset of each net's track in a channel, and the offset of the last."""
    places, at = [], 0.0
    for n, net in enumerate(nets):
        at += PITCH * (n > 0) + PITCH * (net in SPACED or (n > 0 and nets[n - 1] in SPACED))
        places.append(at)
    return places, at


def side(net):
    """0 for the P net of a pair, 2 for its N partner and 1 for the rest, which keeps partners apart."""
    swap = {"P": "N", "N": "P"}
    if net[-1] not in swap or net[:-1] + swap[net[-1]] not in NETS:
        return 1
    return 0 if net[-1] == "P" else 2


library = gdstk.Library("amp", unit=1e-6, precision=1e-9)
top = library.new_cell("amp")
placed = []    # (kit cell, x, y)
covered = []   # (bottom, top, left) of the NWell of every row of PMOS only
channels = []  # (y of the first track, nets, terminals)
base = 0.0
for row in rows:
    shapes = [shape(group) for group in row]
    wells = [group.get("model") in (LV_P, HV_P) for group in row]
    pins = [pin for *_, terminals, _ in shapes for pin in terminals]
    rails = [rail for rail, used in (("AVSS", not all(wells)), ("AVDD", any(wells))) if used]
    order = lambda net: (net in LOGIC, (net not in FOLLOWING) + (net in QUIET), side(net), net)
    lower = rails + sorted({pin[2] for pin in pins if pin[3] != "gate"} - set(rails), key=order)
    upper = sorted({pin[2] for pin in pins if pin[3] == "gate"}, key=order)
    first = base + 1.8
    line = first + tracks(lower)[1] + 0.9
    down, up, spans = [], [], []
    x, roof = 2.5, line
    for name, lift, height, terminals, frame in shapes:
        left, y = x - frame.left, line + lift
        placed.append((name, left, y))
        for px, py, net, kind, length in terminals:
            (up if kind == "gate" else down).append((left + px, y + py, net, kind, length))
        roof = max(roof, y + height)
        spans.append((x, x + frame.width(), y + height))
        x += frame.width() + GAP
    ceiling = roof + (1.45 if upper else 0.9)
    channels += [(first, lower, down), (ceiling, upper, up)]
    following = ceiling + tracks(upper)[1] + 0.9

    # Each run of devices of one kind has a tie strip below its channel. The NWell of each PMOS
    # device meets the next one halfway across the gap. In a row of PMOS only it also covers the
    # gate channel, which keeps TRIM_GATE off the substrate in the array.
    for well, run in itertools.groupby(zip(wells, spans), key=lambda item: item[0]):
        run = [span for _, span in run]
        start, end = run[0][0] - 1.0, run[-1][1]
        placed.append((pcell("ntap1" if well else "ptap1", w=f"{end - start:.2f}u", l="1u")[0], start, base))
        down.append((start + 0.4, base + 0.5, "AVDD" if well else "AVSS", "tap", 0))
        for left, right, high in run if well else ():
            box(top, NWELL, left - 1.3, base - 0.3, right + GAP / 2 - 0.3, following - 0.3 if all(wells) else high + 0.7)
    if all(wells):
        covered.append((base - 0.3, following - 0.3, spans[0][0] - 1.3))
    base = following

# KIT CELLS INTO GDSTK
with tempfile.TemporaryDirectory() as folder:
    path = pathlib.Path(folder) / "kit.gds"
    store.write(str(path))
    kitcells = {cell.name: cell for cell in gdstk.read_gds(str(path), unit=1e-6).cells}
for cell in kitcells.values():
    library.add(cell)
for name, x, y in placed:
    top.add(gdstk.Reference(kitcells[name], (snap(x), snap(y))))

# ROUTING
# Every channel holds one Metal2 track for each net it needs. A net that leaves its channel goes
# on to a Metal3 trunk left of the rows, and trunks that do not overlap share a column.
heights = {}
for first, nets, _ in channels:
    for net, offset in zip(nets, tracks(nets)[0]):
        heights.setdefault(net, []).append(first + offset)
trunked = sorted((net for net, ys in heights.items() if len(ys) > 1 or net in PORTS),
                 key=lambda net: (side(net), net not in PORTS, PORTS.index(net) if net in PORTS else net))
columns, trunk_x = [], {}


def free(column, low, high, spaced):
    """Whether a trunk fits in a column, where a spaced trunk also keeps both neighbouring columns clear."""
    def clear(number, spaced_only):
        used = columns[number] if 0 <= number < len(columns) else []
        return all(high < a or low > b for a, b, wide in used if wide or not spaced_only)
    return clear(column, False) and clear(column - 1, not spaced) and clear(column + 1, not spaced)


for net in trunked:
    low, high = min(heights[net]) - 1, max(heights[net]) + 1
    column = next(number for number in itertools.count() if free(number, low, high, net in SPACED))
    columns += [[] for _ in range(column + 1 - len(columns))]
    columns[column].append((low, high, net in SPACED))
    trunk_x[net] = -1.5 - column * PITCH
stops = {net: [] for net in trunked}

# The NWell of the PMOS rows reaches left under the trunks too, so the array nets that follow AVDD
# see the well rather than the substrate.
for bottom, upper_edge, left in covered:
    box(top, NWELL, min(trunk_x.values()) - 1.0, bottom, left + 1.0, upper_edge)

# A shielded trunk keeps both neighbouring columns clear, and these carry AVDD on Metal3. Every
# AVDD track that passes their height reaches over to them.
shields = [(trunk_x[net] + offset, min(heights[net]) - PITCH - 0.25, max(heights[net]) + PITCH + 0.25)
           for net in sorted(SHIELDED & set(trunk_x)) for offset in (-PITCH, PITCH)]
for x, low, high in shields:
    box(top, METAL[3], x - TRACK / 2, low, x + TRACK / 2, high)
    box(top, METAL[1], x - PITCH - TRACK / 2, low, x + PITCH + TRACK / 2, high)  # under the trunk, against the substrate


def stack(x, y, levels):
    for level in levels:
        square(top, VIA[level], x, y, 0.19)
        if level > 2:
            square(top, METAL[level], x, y, 0.5)


for first, nets, pins in channels:
    for net, offset in zip(nets, tracks(nets)[0]):
        y = first + offset
        mine = [pin for pin in pins if pin[2] == net]
        xs = [pin[0] for pin in mine]
        if net in trunk_x:
            xs.append(trunk_x[net])
            square(top, VIA[2], trunk_x[net], y, 0.19)
            stops[net].append(y)
        for x, low, high in shields if net == "AVDD" else ():
            if low < y < high:
                xs.append(x)
                square(top, VIA[2], x, y, 0.19)
                square(top, VIA[1], x, y, 0.19)
        box(top, METAL[2], min(xs) - 0.25, y - TRACK / 2, max(xs) + 0.25, y + TRACK / 2)
        for offset in (-PITCH, PITCH) if net in SHIELDED else ():
            ends = xs + [trunk_x["AVDD"]] + ([trunk_x[net] - PITCH, trunk_x[net] + PITCH] if net in trunk_x else [])
            box(top, METAL[2], min(ends) - 0.25, y + offset - TRACK / 2, max(xs) + 0.25, y + offset + TRACK / 2)
            for x in ends[len(xs):]:
                square(top, VIA[2], x, y + offset, 0.19)
            for x in ends[len(xs) + 1:]:
                square(top, VIA[1], x, y + offset, 0.19)
        for x, start, _, kind, length in mine:
            if kind == "m5":
                box(top, METAL[5], x - 0.5, y - 0.3, x + 0.5, start + 0.3)
                stack(x, y, (4, 3, 2))
            elif kind == "tm1":
                box(top, TOPMETAL1, x - 0.82, y - 0.63, x + 0.82, start + 1.5)
                square(top, TOPVIA1, x, y, 0.42)
                square(top, METAL[5], x, y, 1.0)
                stack(x, y, (4, 3, 2))
            elif kind == "gate":
                contact = start + 0.4
                wide = max(length, 0.3)
                box(top, GATPOLY, x - length / 2, start + 0.1, x + length / 2, contact)
                box(top, GATPOLY, x - wide / 2, contact - 0.15, x + wide / 2, contact + 0.15)
                square(top, CONT, x, contact, 0.16)
                box(top, METAL[1], x - 0.13, contact - 0.13, x + 0.13, y)
            else:
                half = 0.08 if kind == "stripe" else 0.13
                box(top, METAL[1], x - half, y, x + half, start + (0.1 if kind == "stripe" else 0))
            if kind not in ("m5", "tm1"):
                square(top, VIA[1], x, y, 0.19)
                square(top, METAL[1], x, y, 0.29)

for net, ys in stops.items():
    x = trunk_x[net]
    box(top, METAL[3], x - TRACK / 2, min(ys) - 0.25, x + TRACK / 2, max(ys) + 0.25)
    if net in PORTS:
        top.add(gdstk.Label(net, (x, (min(ys) + max(ys)) / 2), layer=LABEL[0], texttype=LABEL[1]))

OUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(OUT))
frame = top.bounding_box()
print(f"{OUT.relative_to(ROOT)}: {len(placed)} kit cells, {(frame[1][0] - frame[0][0]):.1f} x {(frame[1][1] - frame[0][1]):.1f} um")
