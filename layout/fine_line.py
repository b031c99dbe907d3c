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
    "met2_label": (69, 5), "met2_pin": (69, 16),
}

GRID = 0.005
FINGER_MAX = {"p": 4.0, "n": 2.0}
EDGE = 0.145            # diffusion edge to contact column centre
GATE_GAP = 0.165        # contact column centre to gate edge
PAD = 0.33              # diffusion end to gate contact centre
LEFT, RIGHT = 0.2, 0.1  # footprint margins around a device
TAP = 0.8
TAP_SPAN = 8.0
CUT_PITCH = 0.36
TRACK_PITCH = 0.5
SHARED_PITCH = 1.0
TRACK_WIDTH = 0.3
STUB = 0.26
ROW_CLEAR = 1.0         # diffusion edge to the nearest track centre
BAND_GAP = 1.5
STAGES = 4
FULL_NETS = ["vss", "strobe", "vddl", "strobe_b"]
STAGE_NETS = ["in", "n1", "n2", "n3", "out"]
GLOBAL_NETS = FULL_NETS + STAGE_NETS


def snap(value):
    return round(value / GRID) * GRID


def track_key(net, row):
    return (net, row) if net in STAGE_NETS else net


# read the devices of the subcircuit
def read_schematic():
    ports, devices, inside = [], [], False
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
            devices.append({
                "name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
                "model": words[5], "w": float(params["w"]), "l": float(params["l"]),
                "row": "p" if "pfet" in words[5] else "n", "lvt": words[5].endswith("_lvt"),
            })
    return ports, devices


# group the devices by stage: base and cells, the strobe in stage 0, then the latches
def bands_of(devices):
    bands = [{"cells": [], "latches": {}, "strobe": []} for _ in range(STAGES)]
    for device in devices:
        base = re.match(r"XM[PN]B(\d)$", device["name"])
        cell = re.match(r"XM[PN](\d+)[ei]$", device["name"])
        latch = re.match(r"XML(\d+)[a-z]$", device["name"])
        if base:
            bands[int(base.group(1))]["cells"].insert(0, device)
        elif cell:
            bands[int(cell.group(1)) % STAGES]["cells"].append(device)
        elif latch:
            bit = int(latch.group(1))
            bands[bit % STAGES]["latches"].setdefault(bit, []).append(device)
        else:
            bands[0]["strobe"].append(device)
    return [[band["cells"]] + ([band["strobe"]] if band["strobe"] else [])
            + [band["latches"][bit] for bit in sorted(band["latches"])] for band in bands]


def fingers(device):
    count = math.ceil(device["w"] / FINGER_MAX[device["row"]] - 1e-9)
    return count, snap(device["w"] / count)


def device_width(device):
    count, _ = fingers(device)
    return snap(LEFT + 2 * EDGE + count * (device["l"] + 2 * GATE_GAP) + PAD + 0.165 + RIGHT)


# place a slice along x, each device at its own x, with a well and a substrate tap at most TAP_SPAN apart
def place_slice(devices, x):
    items, last_tap = [], None
    for device in devices:
        if last_tap is None or x - last_tap > TAP_SPAN:
            items += [{"kind": "tap", "row": "p", "net": "vddl", "x": x},
                      {"kind": "tap", "row": "n", "net": "vss", "x": x + TAP}]
            last_tap = x
            x += 2 * TAP
        items.append(dict(device, kind="mos", x=x))
        x += device_width(device)
    return items, x


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("fine_line")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, x2, y1, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index[layer]).insert(box)

    def label(self, text, x, y):
        for layer in ("met2_label", "met2_pin"):
            self.top.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.box("met2_pin", x - 0.1, x + 0.1, y - 0.1, y + 0.1)


# draw one item of a row (or only list its pins) and return its pins as (x, net, far end of the stub)
def draw_item(drawing, item, base=0.0, sign=1):
    def rect(layer, x1, x2, d1, d2):
        if drawing:
            drawing.box(layer, x1, x2, base + sign * d1, base + sign * d2)

    def cuts(xc, d1, d2):
        count = max(1, int((d2 - d1 - 0.17) / CUT_PITCH + 1e-9) + 1)
        start = snap((d1 + d2 - (count - 1) * CUT_PITCH - 0.17) / 2)
        for index in range(count):
            d = start + index * CUT_PITCH
            rect("licon", xc - 0.085, xc + 0.085, d, d + 0.17)
            rect("mcon", xc - 0.085, xc + 0.085, d, d + 0.17)
        rect("li", xc - 0.085, xc + 0.085, min(start - 0.08, d1), max(d + 0.25, d1 + 0.41))
        return d + 0.23

    x0 = item["x"]
    if item["kind"] == "tap":
        rect("tap", x0 + 0.2, x0 + 0.61, 0, 0.41)
        return [(x0 + 0.405, item["net"], cuts(x0 + 0.405, 0.0, 0.41))]

    count, width = fingers(item)
    length = item["l"]
    pitch = length + 2 * GATE_GAP
    start = x0 + LEFT
    end = start + 2 * EDGE + count * pitch
    rect("diff", start, end, 0, width)
    pins = []
    for column in range(count + 1):
        xc = start + EDGE + column * pitch
        net = item["source"] if column % 2 == 0 else item["drain"]
        pins.append((xc, net, cuts(xc, 0.06, width - 0.06)))
        if column < count:
            rect("poly", xc + GATE_GAP, xc + GATE_GAP + length, -0.30, width + 0.13)

    # join the gates on the channel side and contact them beyond the diffusion end
    xg = end + PAD
    rect("poly", start + EDGE + GATE_GAP, xg + 0.165, -0.30, -0.13)
    rect("poly", xg - 0.165, xg + 0.165, -0.46, -0.13)
    rect("licon", xg - 0.085, xg + 0.085, -0.38, -0.21)
    rect("mcon", xg - 0.085, xg + 0.085, -0.38, -0.21)
    rect("li", xg - 0.165, xg + 0.165, -0.46, -0.13)
    rect("npc", xg - 0.185, xg + 0.185, -0.48, -0.11)
    pins.append((xg, item["gate"], -0.15))
    return pins


# pack the local nets of a band onto shared tracks, left edge first, on the side of each net's leftmost pin
def pack(pins):
    spans = {}
    for xc, net, row in pins:
        if net not in GLOBAL_NETS:
            low, high, side = spans.get(net, (xc, xc, row))
            spans[net] = (min(low, xc), max(high, xc), side if low <= xc else row)
    tracks, counts = {}, {}
    for row in ("n", "p"):
        ends = []
        for net, (low, high, side) in sorted(spans.items(), key=lambda pair: pair[1][0]):
            if side == row:
                track = next((index for index, end in enumerate(ends) if end + 0.8 < low), len(ends))
                ends[track:track + 1] = [high]
                tracks[net] = (row, track)
        counts[row] = len(ends)
    return tracks, spans, counts


def build():
    ports, devices = read_schematic()
    strap_x = [1.0 + index * SHARED_PITCH for index in range(len(GLOBAL_NETS))]
    origin = strap_x[-1] + 1.0
    placed = []
    for band in bands_of(devices):
        items, x = [], origin
        for group in band:
            more, x = place_slice(group, x)
            items += more
        placed.append(items)
    right = max(item["x"] + (TAP if item["kind"] == "tap" else device_width(item))
                for items in placed for item in items) + 1.0

    drawing = Drawing()
    strap_y = {net: [] for net in GLOBAL_NETS}
    owner = {}
    y = 0.0
    for band_index, items in enumerate(placed):

        # assign tracks from the pins alone
        pins = [(xc, net, item["row"]) for item in items for xc, net, _ in draw_item(None, item)]
        tracks, spans, counts = pack(pins)
        for net in tracks:
            if owner.setdefault(net, band_index) != band_index:
                raise SystemExit(f"fine_line: net {net} spans two bands")

        # stack the tracks from the nmos row up
        # Each band holds one stage with its cells next to the straps, so a stage node covers the
        # cell groups of the two bands it joins. The four groups are within 4 % of each other in
        # width, which keeps the wire on n1, n2 and n3 alike. A stage node has one track beside
        # each row, joined at its strap, to keep its stubs short.
        stages = [net for net in STAGE_NETS if any(name == net for _, name, _ in pins)]
        order = ([(net, "n") for net in stages] + [("local", "n", track) for track in range(counts["n"])]
                 + FULL_NETS + [("local", "p", track) for track in range(counts["p"])]
                 + [(net, "p") for net in reversed(stages)])

        # space the shared tracks widely to cut their coupling to the neighbouring tracks
        yn = y + FINGER_MAX["n"] + 0.6
        track_y, level, last = {}, yn + ROW_CLEAR, None
        for name in order:
            if last is not None:
                level += TRACK_PITCH if name[0] == last[0] == "local" else SHARED_PITCH
            track_y[name], last = level, name
        for net, (row, track) in tracks.items():
            track_y[net] = track_y[("local", row, track)]
        yp = level + ROW_CLEAR
        devices_here = sum(item["kind"] == "mos" for item in items)
        print(f"fine_line: band {band_index}, {devices_here} devices, {len(order)} tracks")

        # draw the rows and drop a stub from every pin to its track
        for item in items:
            base, sign = (yp, 1) if item["row"] == "p" else (yn, -1)
            for xc, net, far in draw_item(drawing, item, base, sign):
                yt = track_y[track_key(net, item["row"])]
                drawing.box("met1", xc - STUB / 2, xc + STUB / 2, base + sign * far, yt - sign * 0.16)
                drawing.box("via", xc - 0.075, xc + 0.075, yt - 0.075, yt + 0.075)

        # run the supplies and strobes across the band, the stage nodes from the strap to their last pin
        for index, net in enumerate(GLOBAL_NETS):
            for name in ([(net, "n"), (net, "p")] if net in STAGE_NETS else [net]):
                xs = [xc for xc, pin_net, row in pins if track_key(pin_net, row) == name]
                if not xs:
                    continue
                yt = track_y[name]
                strap_y[net].append(yt)
                end = right if net in FULL_NETS else max(xs) + 0.2
                drawing.box("met2", strap_x[index] - 0.2, end, yt - TRACK_WIDTH / 2, yt + TRACK_WIDTH / 2)
                drawing.box("via", strap_x[index] - 0.075, strap_x[index] + 0.075, yt - 0.075, yt + 0.075)
                if len(strap_y[net]) == 1 and net in ports:
                    drawing.label(net, strap_x[index] + 0.3, yt)

        # draw the local tracks
        for net, (low, high, _) in spans.items():
            yt = track_y[net]
            drawing.box("met2", low - 0.2, high + 0.2, yt - TRACK_WIDTH / 2, yt + TRACK_WIDTH / 2)
            if net in ports:
                drawing.label(net, low, yt)

        # cover the rows with wells and implants, taps taking the opposite implant
        rows = {"p": (yp - 0.6, yp + FINGER_MAX["p"] + 0.3, "psdm", "nsdm"),
                "n": (yn - FINGER_MAX["n"] - 0.3, yn + 0.6, "nsdm", "psdm")}
        for row, (low, high, body, opposite) in rows.items():
            region = db.Region(db.DBox(origin, low, right - 0.5, high).to_itype(0.001))
            for item in items:
                if item["kind"] == "tap" and item["row"] == row:
                    tap = db.Region(db.DBox(item["x"], low, item["x"] + TAP, high).to_itype(0.001))
                    region -= tap
                    drawing.top.shapes(drawing.index[opposite]).insert(tap)
            drawing.top.shapes(drawing.index[body]).insert(region)
        for item in items:
            if item["kind"] == "mos" and item["lvt"]:
                drawing.box("lvtn", item["x"], item["x"] + device_width(item), *rows["n"][:2])
        drawing.box("nwell", origin - 0.2, right - 0.3, yp - 0.75, yp + FINGER_MAX["p"] + 0.45)
        y = yp + FINGER_MAX["p"] + 0.45 + BAND_GAP

    # tie each global track of every band to its strap
    for index, net in enumerate(GLOBAL_NETS):
        ys = strap_y[net]
        drawing.box("met1", strap_x[index] - STUB / 2, strap_x[index] + STUB / 2, min(ys) - 0.16, max(ys) + 0.16)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"fine_line: {len(devices)} devices, {box.width():.1f} x {box.height():.1f} um, wrote {OUTPUT}")


if __name__ == "__main__":
    build()
