# Fine line layout

import math
import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "blocks" / "fine_line.spice"
OUTPUT = ROOT / "build" / "layout" / "fine_line.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "met1_label": (68, 5), "met1_pin": (68, 16),
}

GRID = 0.005
TIGHT, LOOSE = 0.165, 0.265   # contact column centre to gate edge
END = 0.145                   # contact column centre to diffusion end
BREAK = 0.56                  # column to column across a diffusion break
CUT_PITCH = 0.36
HEIGHT = {"tri_p": 4.1, "tri_n": 2.2, "latch_p": 2.0, "latch_n": 1.0, "strobe_p": 3.64, "strobe_n": 2.2}
LEVEL_EDGE = 0.36             # gap edge to the first pad or track level
LEVEL_PITCH = 0.46
LATCH_LEVELS = 7
LATCH_SPACE = BREAK           # column to column between latch tiles
TRI_LEVELS = 5
UPPER, LOWER = 1, 3     # stage track levels in the cell gap
RAIL_CLEAR = 0.8              # rail centre to the far edge of a strip
RAIL_WIDTH = 0.48
STAGE_TRACK = 0.14
STAGES = 4
LANDING = (0.26, 0.32)


def snap(value):
    return round(value / GRID) * GRID


def odd_fingers(*ratios):
    count = max(1, math.ceil(max(ratios) - 1e-9))
    return count + 1 - count % 2


# read the devices of the subcircuit
def read_schematic():
    ports, devices, inside = [], {}, False
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "fine_line":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            params = dict(word.split("=") for word in words[6:])
            devices[words[0]] = {
                "name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
                "model": words[5], "w": float(params["w"]), "l": float(params["l"]),
            }
    return ports, devices


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("fine_line")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.origin, self.sign = 0.0, 1
        self.npc = db.Region()
        self.labels = set()

    def frame(self, origin, sign):
        self.origin, self.sign = origin, sign

    def x(self, local):
        return self.origin + self.sign * local

    def box(self, layer, x1, x2, y1, y2):
        xa, xb = self.x(x1), self.x(x2)
        box = db.DBox(snap(min(xa, xb)), snap(min(y1, y2)), snap(max(xa, xb)), snap(max(y1, y2)))
        if layer == "npc":
            self.npc.insert(box.to_itype(0.001))
        else:
            self.top.shapes(self.index[layer]).insert(box)

    def label(self, text, x, y):
        self.labels.add(text)
        position = db.DTrans(db.DVector(snap(self.x(x)), snap(y)))
        for layer in ("met1_label", "met1_pin"):
            self.top.shapes(self.index[layer]).insert(db.DText(text, position))
        self.box("met1_pin", x - 0.07, x + 0.07, y - 0.07, y + 0.07)

    # stack cuts along a column from its gap edge outwards, so that two tiles sharing it agree
    def cuts(self, x, edge, sign, height, metal):
        count = max(1, int((height - 0.31) / CUT_PITCH + 1e-9) + 1)
        for index in range(count):
            near = edge + sign * (0.08 + index * CUT_PITCH)
            self.box("licon", x - 0.085, x + 0.085, near, near + sign * 0.17)
            if metal:
                self.box("mcon", x - 0.085, x + 0.085, near, near + sign * 0.17)
        far = edge + sign * max(0.08 + (count - 1) * CUT_PITCH + 0.25, 0.33)
        self.box("li", x - 0.085, x + 0.085, edge, far)

    def landing(self, x, y):
        self.box("met1", x - LANDING[0] / 2, x + LANDING[0] / 2, y - LANDING[1] / 2, y + LANDING[1] / 2)

    def via(self, x, y):
        self.box("via", x - 0.075, x + 0.075, y - 0.075, y + 0.075)
        self.landing(x, y)
        self.box("met2", x - LANDING[0] / 2, x + LANDING[0] / 2, y - LANDING[1] / 2, y + LANDING[1] / 2)

    # contact a poly line, optionally up to met1 (and met2)
    def pad(self, x, y, length, metal=0):
        half = max(length, 0.27) / 2
        self.box("poly", x - half, x + half, y - 0.175, y + 0.175)
        self.box("licon", x - 0.085, x + 0.085, y - 0.085, y + 0.085)
        self.box("li", x - 0.085, x + 0.085, y - 0.165, y + 0.165)
        if metal:
            self.box("mcon", x - 0.085, x + 0.085, y - 0.085, y + 0.085)
            self.landing(x, y)
        if metal > 1:
            self.via(x, y)


# lay out a strip of ("col", net, contact), ("gate", device, finger height) and ("break",) elements
def place_strip(elements, start, gap, quiet=()):
    xs, x = [], start
    for index, item in enumerate(elements):
        if item[0] == "col":
            xs.append(x)
        elif item[0] == "gate":
            left = TIGHT if index - 1 in quiet else gap
            right = TIGHT if index + 1 in quiet else gap
            xs.append(x + left)
            x += left + right + item[1]["l"]
        else:
            xs.append(None)
            x += BREAK
    return xs


# Columns with a supply on both strips carry no metal into the gap, so their gates may sit closer.
def place_tile(top, bottom, start):
    supplies = {"vddl", "vss"}
    quiet = {index for index, (a, b) in enumerate(zip(top, bottom))
             if a[0] == "col" and a[1] in supplies and b[1] in supplies}
    return place_strip(top, start, LOOSE, quiet)


def column_height(elements, index):
    heights = [elements[i][2] for i in (index - 1, index + 1)
               if 0 <= i < len(elements) and elements[i][0] == "gate"]
    return min(heights)


# draw diffusion and contacts of a strip growing away from its gap edge, and return its columns
def draw_strip(drawing, elements, xs, edge, sign, cap=None):
    columns = []
    for index, item in enumerate(elements):
        if item[0] == "gate":
            left, length, height = xs[index], item[1]["l"], item[2]
            ends = [(index - 1 == 0 and not cap) or (index > 1 and elements[index - 2][0] == "break"),
                    index + 1 == len(elements) - 1 or elements[index + 2][0] == "break"]
            gaps = [left - xs[index - 1], xs[index + 1] - left - length]
            extend = [side + (END if end else 0.085) for side, end in zip(gaps, ends)]
            drawing.box("diff", left - extend[0], left + length + extend[1], edge, edge + sign * height)
        elif item[0] == "col" and item[1] is not None:
            height = column_height(elements, index)
            if index == 0 and cap:
                height = min(height, cap)
            net, contact = item[1], item[2]
            if contact:
                drawing.cuts(xs[index], edge, sign, height, contact == "metal")
            columns.append({"x": xs[index], "net": net, "contact": contact, "height": height})
            if contact == "metal":
                drawing.box("met1", xs[index] - 0.13, xs[index] + 0.13, edge, edge + sign * max(height, 0.45))
    return columns


def gates_of(elements, xs):
    return [{"x": xs[i] + item[1]["l"] / 2, "l": item[1]["l"], "height": item[2], "device": item[1]}
            for i, item in enumerate(elements) if item[0] == "gate"]


def poly_line(drawing, gate, edge, sign, far):
    half = gate["l"] / 2
    drawing.box("poly", gate["x"] - half, gate["x"] + half, edge + sign * (gate["height"] + 0.13), far)


def other_end(device, net):
    if net not in (device["drain"], device["source"]):
        raise SystemExit(f"fine_line: {device['name']} does not touch {net}")
    return device["source"] if device["drain"] == net else device["drain"]


# fold a chain of device pairs on two strips, each next column on the far terminal of its device
# A step may draw only one of several parts of its pair (given as part count), for stacks that are
# folded around a shared middle column.
def chain(start, steps, heights, internal=()):
    top, bottom = [("col", start[0], "metal")], [("col", start[1], "metal")]
    for step in steps:
        top_device, bottom_device = step[:2]
        parts = step[2] if len(step) > 2 else None
        count = 1 if parts else odd_fingers(top_device["w"] / heights[0], bottom_device["w"] / heights[1])
        for finger in range(count):
            for strip, device in ((top, top_device), (bottom, bottom_device)):
                net = other_end(device, strip[-1][1])
                strip += [("gate", device, snap(device["w"] / (parts or count))),
                          ("col", net, "li" if net in internal else "metal")]
    return top, bottom
def join(*chains):
    top, bottom = [], []
    for chain_top, chain_bottom in chains:
        if top:
            top.append(("break",))
            bottom.append(("break",))
        top += chain_top
        bottom += chain_bottom
    return top, bottom


# draw a tile of two strips whose local nets run on met2 tracks in the gap between them
# Gates on one net across both strips share one poly contacted at its track. A column with one net
# on both strips is one li line across the gap, and a column of one strip drops to its track alone.
# The columns cross the gap on li rather than met1 to keep the strobe tracks above them light.
def loose_tile(drawing, top, bottom, start, edges, levels, preset, hooks, rails, avoid=(), joins=()):
    xs = place_tile(top, bottom, start)
    columns = {"top": draw_strip(drawing, top, xs, edges[0], 1),
               "bottom": draw_strip(drawing, bottom, xs, edges[1], -1)}
    gates = {"top": gates_of(top, xs), "bottom": gates_of(bottom, xs)}
    supplies = {"vddl", "vss"}

    # collect the pins of each local net
    pins = {}
    for side in ("top", "bottom"):
        for column in columns[side]:
            if column["contact"] == "metal" and column["net"] not in supplies:
                pins.setdefault(column["net"], set()).add(column["x"])
        for gate in gates[side]:
            pins.setdefault(gate["device"]["gate"], set()).add(gate["x"])
    for net, x in hooks.items():
        pins.setdefault(net, set()).add(x)

    # assign every net with pins at two places to a level, left edge first
    level_of, spans = dict(preset), {}
    free = [index for index in range(len(levels)) if index not in preset.values() and index not in avoid]
    ends = {index: -1e9 for index in free}
    for net in sorted(pins, key=lambda name: min(pins[name])):
        low, high = min(pins[net]), max(pins[net])
        if net in level_of:
            spans[net] = (low, high)
            continue
        if low == high:
            continue
        index = next((index for index in free if ends[index] + 0.8 < low), None)
        if index is None:
            raise SystemExit(f"fine_line: no free track for {net}")
        level_of[net], ends[index] = index, high
        spans[net] = (low, high)
    for net, (low, high) in spans.items():
        if high > low:
            y = levels[level_of[net]]
            drawing.box("met2", low - 0.13, high + 0.13, y - 0.07, y + 0.07)

    # draw the gates and their contacts
    joined = {pair[0] for pair in joins}
    for gate_top, gate_bottom in zip(gates["top"], gates["bottom"]):
        net_top, net_bottom = gate_top["device"]["gate"], gate_bottom["device"]["gate"]
        if net_top == net_bottom:
            poly_line(drawing, gate_top, edges[0], 1, edges[1] - gate_bottom["height"] - 0.13)
            y = levels[level_of[net_top]]
            drawing.pad(gate_top["x"], y, gate_top["l"], metal=2 if net_top in spans and spans[net_top][1] > spans[net_top][0] else 1)
            continue
        for gate, side, edge, sign, level in ((gate_top, "top", edges[0], 1, 0),
                                              (gate_bottom, "bottom", edges[1], -1, len(levels) - 1)):
            if gate["device"]["name"] in joined:
                continue
            net, y = gate["device"]["gate"], levels[level]
            poly_line(drawing, gate, edge, sign, y - sign * 0.175)
            target = levels[level_of[net]]
            drawing.pad(gate["x"], y, gate["l"], metal=1)
            if target != y:
                drawing.box("met1", gate["x"] - 0.07, gate["x"] + 0.07, y, target)
            drawing.via(gate["x"], target)

    # join a gate of the top strip to a gate of the bottom strip with a poly bend below the top pads
    for name_top, name_bottom in joins:
        gate_top = next(gate for gate in gates["top"] if gate["device"]["name"] == name_top)
        gate_bottom = next(gate for gate in gates["bottom"] if gate["device"]["name"] == name_bottom)
        bend = levels[0] - 0.175 - 0.21 - 0.075
        poly_line(drawing, gate_top, edges[0], 1, bend - 0.075)
        poly_line(drawing, gate_bottom, edges[1], -1, bend + 0.075)
        low, high = sorted([gate_top["x"], gate_bottom["x"]])
        drawing.box("poly", low - 0.075, high + 0.075, bend - 0.075, bend + 0.075)

    # run the columns into the gap
    tops = {column["x"]: column for column in columns["top"]}
    bottoms = {column["x"]: column for column in columns["bottom"]}
    for x in sorted(set(tops) | set(bottoms)):
        ends_y = []
        for column, edge in ((tops.get(x), edges[0]), (bottoms.get(x), edges[1])):
            if column and column["contact"] == "metal" and column["net"] not in supplies:
                ends_y.append((column["net"], edge))
        if not ends_y:
            continue
        nets = {net for net, _ in ends_y}
        if len(ends_y) == 2 and len(nets) == 1:
            drawing.box("li", x - 0.085, x + 0.085, edges[1], edges[0])
        for net, edge in ends_y:
            if net in level_of:
                y = levels[level_of[net]]
                if len(ends_y) == 1 or len(nets) > 1:
                    drawing.box("li", x - 0.085, x + 0.085, edge, y)
                if net in spans and spans[net][1] > spans[net][0]:
                    drawing.box("li", x - 0.085, x + 0.085, y - 0.165, y + 0.165)
                    drawing.box("mcon", x - 0.085, x + 0.085, y - 0.085, y + 0.085)
                    drawing.via(x, y)

    # strap the supplies to their rails and join the stack nodes on li beyond the far edge
    for side, edge, sign, rail in (("top", edges[0], 1, rails[0]), ("bottom", edges[1], -1, rails[1])):
        for column in columns[side]:
            if column["net"] in supplies:
                drawing.box("met1", column["x"] - 0.13, column["x"] + 0.13, edge, rail)
        nodes = [column for column in columns[side] if column["contact"] == "li"]
        if nodes:
            bar = rail - sign * 0.515
            for column in nodes:
                drawing.box("li", column["x"] - 0.085, column["x"] + 0.085, edge + sign * 0.06, bar)
            drawing.box("li", nodes[0]["x"] - 0.085, nodes[-1]["x"] + 0.085, bar - 0.085, bar + 0.085)
    return {"columns": columns, "gates": gates, "xs": xs, "levels": level_of,
            "right": max(x for x in xs if x is not None) + END}


# list the strips of a tri-state cell or base inverter, from its output column outwards
def cell_strips(output, pair, enables, heights, supplies, node):
    strips = []
    for side in range(2):
        inputs = pair[side]
        fingers = odd_fingers(inputs["w"] / heights[side])
        elements = [("col", output, "metal")]
        for finger in range(fingers):
            last = supplies[side] if enables is None else node[side]
            elements += [("gate", inputs, snap(inputs["w"] / fingers)),
                         ("col", last if finger % 2 == 0 else output, "metal")]
        if enables is not None:
            enable = enables[side]
            count = odd_fingers(enable["w"] / heights[side])
            for finger in range(count):
                elements += [("gate", enable, snap(enable["w"] / count)),
                             ("col", supplies[side] if finger % 2 == 0 else node[side], "metal")]
            internal = sum(1 for item in elements if item[0] == "col" and item[1] == node[side])
            elements = [("col", item[1], "li" if internal > 1 else None)
                        if item[0] == "col" and item[1] == node[side] else item for item in elements]
        strips.append(elements)
    return strips


# draw a cell in its own frame, its output column at x = 0
def draw_cell(drawing, strips, frame, in_level, out_level, caps=(None, None)):
    edges, rails = frame["tri_edges"], frame["tri_rails"]
    gap_levels = frame["tri_levels"]
    xs = [place_strip(strip, 0.0, TIGHT) for strip in strips]
    columns = [draw_strip(drawing, strips[0], xs[0], edges[0], 1, caps[0]),
               draw_strip(drawing, strips[1], xs[1], edges[1], -1, caps[1])]
    gates = [gates_of(strips[0], xs[0]), gates_of(strips[1], xs[1])]
    output = strips[0][0][1]
    input_net = gates[0][0]["device"]["gate"]
    inputs = [[gate for gate in side if gate["device"]["gate"] == input_net] for side in gates]
    enables = [[gate for gate in side if gate["device"]["gate"] != input_net] for side in gates]
    signs = (1, -1)
    bars = [edges[0] - 0.145, edges[1] + 0.145]
    bar_far = [edges[0] - 0.495, edges[1] + 0.495]
    pad_y = [gap_levels[0], gap_levels[-1]]

    # share the input polys across the gap and contact them at the input track
    shared = min(len(inputs[0]), len(inputs[1]))
    extra_inputs = []
    for index in range(shared):
        top, bottom = inputs[0][index], inputs[1][index]
        poly_line(drawing, top, edges[0], 1, edges[1] - bottom["height"] - 0.13)
        drawing.pad(top["x"], gap_levels[in_level], top["l"])
        drawing.box("mcon", top["x"] - 0.085, top["x"] + 0.085,
                    gap_levels[in_level] - 0.085, gap_levels[in_level] + 0.085)
        drawing.box("met1", top["x"] - 0.115, top["x"] + 0.115,
                    gap_levels[in_level] - 0.145, gap_levels[in_level] + 0.145)
    # The extra fingers of the wider input device are contacted at the input track when it is the
    # level next to their strip, where a bar would crowd the input contacts, and joined by a bar otherwise.
    for side in range(2):
        if len(inputs[side]) > shared:
            if in_level == (1 if side == 0 else len(gap_levels) - 2):
                for gate in inputs[side][shared:]:
                    poly_line(drawing, gate, edges[side], signs[side], gap_levels[in_level])
                    drawing.pad(gate["x"], gap_levels[in_level], gate["l"])
                    drawing.box("mcon", gate["x"] - 0.085, gate["x"] + 0.085,
                                gap_levels[in_level] - 0.085, gap_levels[in_level] + 0.085)
                    drawing.box("met1", gate["x"] - 0.115, gate["x"] + 0.115,
                                gap_levels[in_level] - 0.145, gap_levels[in_level] + 0.145)
                    extra_inputs.append(gate["x"])
                continue
            for gate in inputs[side][shared:]:
                poly_line(drawing, gate, edges[side], signs[side], bar_far[side])
            drawing.box("poly", inputs[side][0]["x"] - 0.075, inputs[side][-1]["x"] + 0.075,
                        bars[side], bar_far[side])

    # join the enable fingers with a bar and contact it where the enable riser lands
    junction = max(inputs[side][-1]["x"] + inputs[side][-1]["l"] / 2 + TIGHT for side in range(2))
    # Set the enable risers 0.5 um further out than their pads need, because beside the output jumper
    # they couple to the stage node.
    risers = [junction + 0.8, junction + 1.26] if enables[0] else []
    right = max(column["x"] for side in columns for column in side) + END + 0.2
    for side in range(2):
        if not enables[side]:
            continue
        for gate in enables[side]:
            poly_line(drawing, gate, edges[side], signs[side], bar_far[side])
        low = enables[side][0]["x"] - enables[side][0]["l"] / 2
        high = max(enables[side][-1]["x"] + enables[side][-1]["l"] / 2, risers[side] + 0.135,
                   max(column["x"] for column in columns[side]) + 0.3)
        drawing.box("poly", low, high, bars[side], bar_far[side])
        drawing.pad(risers[side], pad_y[side], 0.27, metal=2)
        right = max(right, high + 0.15)

    # carry the outputs to their track and the supplies to their rails
    outputs = {}
    for side in range(2):
        for column in columns[side]:
            if column["net"] == output:
                outputs.setdefault(column["x"], []).append(side)
            elif column["contact"] == "metal":
                drawing.box("met1", column["x"] - 0.13, column["x"] + 0.13, edges[side], rails[side])
    track_y = gap_levels[out_level]
    for x, sides in outputs.items():
        ys = [track_y]
        for side in sides:
            y = edges[side] + signs[side] * 0.25
            drawing.via(x, y)
            ys.append(y)
        drawing.via(x, track_y)
        drawing.box("met2", x - 0.07, x + 0.07, min(ys), max(ys))

    # join the internal nodes of folded stacks on li beyond the far edge
    for side in range(2):
        nodes = [column for column in columns[side] if column["contact"] == "li"]
        if nodes:
            bar = rails[side] - signs[side] * 0.515
            for column in nodes:
                drawing.box("li", column["x"] - 0.085, column["x"] + 0.085, edges[side] + signs[side] * 0.06, bar)
            drawing.box("li", nodes[0]["x"] - 0.085, nodes[-1]["x"] + 0.085, bar - 0.085, bar + 0.085)
    return {"right": right, "risers": risers, "inputs": [gate["x"] for gate in inputs[0][:shared]] + extra_inputs,
            "outputs": sorted(outputs)}


# list the strips of an enable latch: predriver, enable drivers, then the loop ending in its clocked gates
# The clocked gates sit at the far end, so that only the latch node track passes their strobe contacts.
def latch_strips(bit, devices, heights):
    device = {name[len(f"XML{bit}"):]: value for name, value in devices.items() if re.match(rf"XML{bit}[a-z]$", name)}
    chains = []
    if "i" in device:
        chains.append(chain((device["i"]["drain"],) * 2, [(device["i"], device["j"])], heights))
    chains.append(chain((device["m"]["drain"],) * 2, [(device["m"], device["n"]), (device["k"], device["l"])], heights))
    chains.append(chain((device["c"]["drain"],) * 2, [(device["c"], device["d"]), (device["e"], device["f"]),
                                                      (device["g"], device["h"]), (device["a"], device["b"])], heights))
    return join(*chains)


# find the far strobe gate of a latch in its own frame
def tile_strobe_x(strips):
    xs = place_tile(strips[0], strips[1], 0.0)
    gates = [xs[index] + item[1]["l"] / 2 for index, item in enumerate(strips[0])
             if item[0] == "gate" and item[1]["gate"] in ("strobe", "strobe_b")]
    return max(gates) + 0.13


# list the strips of the strobe generator, its drivers first and the input inverter last
def strobe_strips(devices):
    heights = (HEIGHT["strobe_p"], HEIGHT["strobe_n"])
    device = {name[2:]: value for name, value in devices.items() if re.match(r"XM[PN][TDNS]\d$", name)}
    drivers = chain((device["PS1"]["drain"],) * 2, [(device["PS1"], device["NS1"]), (device["PS2"], device["NS2"])], heights)

    # fold each nand stack in two around its output, so that the stack node stays on li
    stack = device["NN2"]["drain"]
    nand = chain(("vddl", "vss"), [(device["PN2"], device["NN2"], 2), (device["PN1"], device["NN1"], 2),
                                   (device["PN1"], device["NN1"], 2), (device["PN2"], device["NN2"], 2),
                                   (device["PD4"], device["ND4"])], heights, internal={stack})
    delays = chain((device["PD3"]["drain"],) * 2, [(device["PD3"], device["ND3"]), (device["PD2"], device["ND2"])], heights)
    first = chain((device["PD1"]["drain"],) * 2, [(device["PD1"], device["ND1"])], heights)
    tap = chain((device["PT1"]["drain"],) * 2, [(device["PT1"], device["NT1"])], heights)
    return join(drivers, nand, delays, first, tap)


# stack the rails, strips and gaps from the bottom rail up
def frame_of():
    gap_latch = 2 * LEVEL_EDGE + (LATCH_LEVELS - 1) * LEVEL_PITCH
    gap_tri = 2 * LEVEL_EDGE + (TRI_LEVELS - 1) * LEVEL_PITCH
    y = {"rail0": 0.0}
    y["latch_low_bottom"] = y["rail0"] + RAIL_CLEAR + HEIGHT["latch_p"]
    y["latch_low_top"] = y["latch_low_bottom"] + gap_latch
    y["rail1"] = y["latch_low_top"] + HEIGHT["latch_n"] + RAIL_CLEAR
    y["tri_n"] = y["rail1"] + RAIL_CLEAR + HEIGHT["tri_n"]
    y["tri_p"] = y["tri_n"] + gap_tri
    y["rail2"] = y["tri_p"] + HEIGHT["tri_p"] + RAIL_CLEAR
    y["latch_high_bottom"] = y["rail2"] + RAIL_CLEAR + HEIGHT["latch_p"]
    y["latch_high_top"] = y["latch_high_bottom"] + gap_latch
    y["rail3"] = y["latch_high_top"] + HEIGHT["latch_n"] + RAIL_CLEAR
    y = {key: snap(value) for key, value in y.items()}
    levels = lambda top, count: [snap(top - LEVEL_EDGE - index * LEVEL_PITCH) for index in range(count)]
    return {
        "y": y,
        "tri_edges": (y["tri_p"], y["tri_n"]), "tri_rails": (y["rail2"], y["rail1"]),
        "tri_levels": levels(y["tri_p"], TRI_LEVELS),
        "latch_edges": [(y["latch_low_top"], y["latch_low_bottom"]), (y["latch_high_top"], y["latch_high_bottom"])],
        "latch_rails": [(y["rail1"], y["rail0"]), (y["rail3"], y["rail2"])],
        "latch_levels": [levels(y["latch_low_top"], LATCH_LEVELS), levels(y["latch_high_top"], LATCH_LEVELS)],
        "strobe_edges": (snap(y["tri_p"] + HEIGHT["tri_p"] - HEIGHT["strobe_p"]), y["tri_n"]),
    }


# group the fine cells by stage, in index order
def stages_of(devices):
    stages = []
    for stage in range(STAGES):
        cells = sorted((int(match.group(1)) for name in devices
                        for match in [re.match(r"XMP(\d+)e$", name)] if match and int(match.group(1)) % STAGES == stage))
        stages.append(cells)
    return stages


def build():
    ports, devices = read_schematic()
    frame = frame_of()
    y = frame["y"]
    drawing = Drawing()
    stage_nets = ["in", "n1", "n2", "n3", "out"]

    # draw the strobe generator left of stage 0, with its spines on either side
    strobe_top, strobe_bottom = strobe_strips(devices)
    strobe_levels = [snap(frame["strobe_edges"][0] - LEVEL_EDGE - index * LEVEL_PITCH)
                     for index in range(TRI_LEVELS + 1)]
    in_level = min(range(len(strobe_levels)), key=lambda index: abs(strobe_levels[index] - frame["tri_levels"][UPPER]))
    spine_strobe = 0.0
    start = spine_strobe + 0.8
    width = place_tile(strobe_top, strobe_bottom, start)[-1] + END - start
    spine_strobe_b = start + width + 0.7
    drawing.frame(0.0, 1)
    tile = loose_tile(drawing, strobe_top, strobe_bottom, start, frame["strobe_edges"], strobe_levels,
                      {"in": in_level}, {"strobe": spine_strobe, "strobe_b": spine_strobe_b}, frame["tri_rails"])
    strobe_gate = next(gate for gate in tile["gates"]["top"] if gate["device"]["name"] == "XMPT1")
    strobe_right = tile["right"]

    # place the slices of each stage, mirrored in pairs that share their output column
    x = spine_strobe_b + 0.8
    band_right = [x - 1.0, x - 1.0]
    slices, tracks, latch_ends = [], {net: [] for net in stage_nets}, [0.0, 0.0]
    tracks["in"].append(strobe_gate["x"])
    heights = (HEIGHT["tri_p"], HEIGHT["tri_n"])
    for stage, cells in enumerate(stages_of(devices)):
        in_level, out_level = (UPPER, LOWER) if stage % 2 == 0 else (LOWER, UPPER)
        placed = []
        for index, cell in enumerate([None] + cells):
            if cell is None:
                pair = (devices[f"XMPB{stage}"], devices[f"XMNB{stage}"])
                strips = cell_strips(pair[0]["drain"], pair, None, heights, ("vddl", "vss"), None)
            else:
                pair = (devices[f"XMP{cell}i"], devices[f"XMN{cell}i"])
                enables = (devices[f"XMP{cell}e"], devices[f"XMN{cell}e"])
                strips = cell_strips(pair[0]["drain"], pair, enables, heights, ("vddl", "vss"), (f"c{cell}p", f"c{cell}n"))
            extent = draw_cell(Drawing(), strips, frame, in_level, out_level)
            sign = -1 if index % 2 == 0 else 1
            item = {"cell": cell, "strips": strips, "sign": sign, "extent": extent, "shared": False}

            # share the output column with the previous slice unless the latch bands push it on
            if sign == -1:
                origin = x + extent["right"]
            else:
                origin = placed[-1]["origin"]
            if cell is not None:
                item["band"] = band = index % 2
                item["latch"] = latch = latch_strips(cell, devices, (HEIGHT["latch_n"], HEIGHT["latch_p"]))
                latch_xs = place_tile(latch[0], latch[1], 0.0)
                enable = devices[f"XMP{cell}e"]["gate"]
                enb_x = next(latch_xs[index] for index, element in enumerate(latch[0])
                             if element[0] == "col" and element[1] == enable)
                item["offset"] = offset = extent["risers"][0] - enb_x
                low, high = offset, offset + latch_xs[-1]
                if sign == 1:
                    origin = max(origin, band_right[band] + LATCH_SPACE - low)
                else:
                    origin = max(origin, band_right[band] + LATCH_SPACE + high)
            if sign == 1:
                if origin == placed[-1]["origin"]:
                    item["shared"] = placed[-1]["shared"] = True
                else:
                    origin = max(origin, placed[-1]["origin"] + 0.6)
            item["origin"] = origin
            if cell is not None:
                band_right[band] = max(origin + sign * low, origin + sign * high)
            x = max(origin + 0.145, origin + sign * extent["right"]) + 0.1
            placed.append(item)
        x += 0.4

        # draw the slices, contacting a shared output column only as far as the shorter neighbour
        for index, item in enumerate(placed):
            caps = (None, None)
            if item["shared"]:
                partner = placed[index + 1 if item["sign"] == -1 else index - 1]
                caps = tuple(min(item["strips"][side][1][2], partner["strips"][side][1][2]) for side in range(2))
            origin, sign = item["origin"], item["sign"]
            drawing.frame(origin, sign)
            extent = draw_cell(drawing, item["strips"], frame, in_level, out_level, caps)
            left, right_x = sorted([drawing.x(-0.145), drawing.x(extent["right"])])
            tracks[stage_nets[stage]] += [drawing.x(value) for value in extent["inputs"]]
            tracks[stage_nets[stage + 1]] += [drawing.x(value) for value in extent["outputs"]]
            slices.append({"stage": stage, "left": left, "right": right_x})
            if item["cell"] is None:
                continue

            # draw the latch under or over the slice and run its outputs to the enable pads
            number, band = item["cell"], item["band"]
            offset = item["offset"]
            band_edges, band_levels = frame["latch_edges"][band], frame["latch_levels"][band]
            drawing.frame(origin + sign * offset, sign)
            latch_ends[band] = max(latch_ends[band], drawing.x(tile_strobe_x(item["latch"])))
            tile = loose_tile(drawing, item["latch"][0], item["latch"][1], 0.0, band_edges, band_levels,
                              {"strobe": 1, "strobe_b": LATCH_LEVELS - 1}, {}, frame["latch_rails"][band],
                              avoid={0}, joins=[(f"XML{number}g", f"XML{number}b")])
            via_y = band_edges[0] + 0.25 if band == 0 else band_edges[1] - 0.25
            jog_y = y["rail1"] if band == 0 else y["rail2"]
            pads = [frame["tri_levels"][0], frame["tri_levels"][-1]]
            for index_net, net in enumerate((devices[f"XMP{number}e"]["gate"], devices[f"XMN{number}e"]["gate"])):
                column = next(column["x"] for column in tile["columns"]["top" if band == 0 else "bottom"]
                              if column["net"] == net)
                target = extent["risers"][index_net] - offset
                drawing.via(column, via_y)
                drawing.box("met2", column - 0.07, column + 0.07, via_y, jog_y)
                drawing.box("met2", min(column, target) - 0.07, max(column, target) + 0.07, jog_y - 0.07, jog_y + 0.07)
                drawing.box("met2", target - 0.07, target + 0.07, jog_y, pads[index_net])
            code = devices[f"XML{number}a"]["source"]
            code_x = next(column["x"] for column in tile["columns"]["top"] if column["net"] == code)
            drawing.label(code, code_x, band_edges[0] + 0.25)

    drawing.frame(0.0, 1)
    right = x + 1.0

    # run every stage node along its track only as far as its pins
    levels = frame["tri_levels"]
    spans = {net: [min(xs) - 0.145, max(xs) + 0.145] for net, xs in tracks.items()}
    spans["in"][0] = strobe_gate["x"]
    level_of = {"in": UPPER, "n1": LOWER, "n2": UPPER, "n3": LOWER, "out": UPPER}
    for net, (low, high) in spans.items():
        yt = levels[level_of[net]]
        drawing.box("met1", low, high, yt - STAGE_TRACK / 2, yt + STAGE_TRACK / 2)
        print(f"fine_line: {net} track {high - low:.1f} um")
    drawing.label("in", spans["in"][0] + 0.2, levels[UPPER])
    drawing.label("out", spans["out"][1] - 0.2, levels[UPPER])

    # join the strobe spines to the latch tracks
    latch_levels = frame["latch_levels"]
    drawing.box("met2", spine_strobe - 0.13, spine_strobe + 0.13, latch_levels[0][1], latch_levels[1][1])
    drawing.box("met2", spine_strobe_b - 0.13, spine_strobe_b + 0.13, latch_levels[0][0], latch_levels[1][-1])
    drawing.via(spine_strobe_b, latch_levels[0][0])
    drawing.box("met1", spine_strobe_b - 0.07, spine_strobe_b + 0.07, latch_levels[0][0], latch_levels[0][-1])
    drawing.via(spine_strobe_b, latch_levels[0][-1])
    last = max(slice_["right"] for slice_ in slices)
    for band in range(2):
        for net, start_x, level in (("strobe", spine_strobe, 1), ("strobe_b", spine_strobe_b, LATCH_LEVELS - 1)):
            yt = latch_levels[band][level]
            drawing.box("met2", start_x - 0.13, latch_ends[band], yt - 0.07, yt + 0.07)

    # run the rails with their taps, joined at the left end
    left = spine_strobe - 2.0
    for name, net in (("rail0", "vddl"), ("rail1", "vss"), ("rail2", "vddl"), ("rail3", "vss")):
        yr = y[name]
        drawing.box("met1", left, right, yr - RAIL_WIDTH / 2, yr + RAIL_WIDTH / 2)
        drawing.box("tap", left + 0.2, right - 0.2, yr - 0.205, yr + 0.205)
        xc = left + 0.5
        while xc < right - 0.5:
            drawing.box("licon", xc - 0.085, xc + 0.085, yr - 0.085, yr + 0.085)
            drawing.box("li", xc - 0.085, xc + 0.085, yr - 0.165, yr + 0.165)
            drawing.box("mcon", xc - 0.085, xc + 0.085, yr - 0.085, yr + 0.085)
            xc += 1.0
        implant = "nsdm" if net == "vddl" else "psdm"
        drawing.box(implant, left, right, yr - 0.33, yr + 0.33)
    for index, (low, high) in enumerate((("rail0", "rail2"), ("rail1", "rail3"))):
        xv = left + 0.5 + 0.6 * index
        drawing.box("met2", xv - 0.13, xv + 0.13, y[low], y[high])
        drawing.via(xv, y[low])
        drawing.via(xv, y[high])
    drawing.label("vddl", left + 1.5, y["rail2"])
    drawing.label("vss", left + 1.5, y["rail1"])

    # cover the strips with implants and wells
    regions = [("psdm", y["rail0"] + 0.33, y["latch_low_bottom"] + 0.13),
               ("nsdm", y["latch_low_top"] - 0.13, y["rail1"] - 0.33),
               ("nsdm", y["rail1"] + 0.33, y["tri_n"] + 0.13),
               ("psdm", y["tri_p"] - 0.13, y["rail2"] - 0.33),
               ("psdm", y["rail2"] + 0.33, y["latch_high_bottom"] + 0.13),
               ("nsdm", y["latch_high_top"] - 0.13, y["rail3"] - 0.33)]
    for layer, low, high in regions:
        drawing.box(layer, left, right, low, high)
    drawing.box("nwell", left - 0.2, right + 0.2, y["rail0"] - 0.6, y["latch_low_bottom"] + 0.4)
    drawing.box("nwell", left - 0.2, right + 0.2, y["tri_p"] - 0.4, y["latch_high_bottom"] + 0.4)
    first = min(slice_["left"] for slice_ in slices)
    drawing.box("lvtn", first - 0.3, last + 0.3, y["tri_n"] + 0.25, y["rail1"] + 0.55)

    # cover every gap with one poly contact implant, clear of the diffusion contacts
    for low, high in ((y["tri_n"], y["tri_p"]), (y["latch_low_bottom"], y["latch_low_top"]),
                      (y["latch_high_bottom"], y["latch_high_top"])):
        drawing.box("npc", left, right, low + 0.12, high - 0.12)
    drawing.box("npc", spine_strobe + 0.3, strobe_right + 0.2, y["tri_n"] + 0.12, frame["strobe_edges"][0] - 0.12)
    drawing.top.shapes(drawing.index["npc"]).insert(drawing.npc.merged())

    missing = [port for port in ports if port not in drawing.labels]
    if missing:
        raise SystemExit(f"fine_line: ports without a label: {' '.join(missing)}")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"fine_line: {len(devices)} devices, {box.width():.1f} x {box.height():.1f} um "
          f"({box.width() * box.height():.0f} um2), wrote {OUTPUT}")


if __name__ == "__main__":
    build()
