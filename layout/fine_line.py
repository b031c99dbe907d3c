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


# group the devices by stage: the latches and strobe on the left, then the bases and inputs, then the enables
def bands_of(devices):
    bands = [{"inputs": [], "enables": [], "latches": {}, "strobe": []} for _ in range(STAGES)]
    for device in devices:
        base = re.match(r"XM[PN]B(\d)$", device["name"])
        cell = re.match(r"XM[PN](\d+)([ei])$", device["name"])
        latch = re.match(r"XML(\d+)[a-z]$", device["name"])
        if base:
            bands[int(base.group(1))]["inputs"].insert(0, device)
        elif cell:
            kind = "inputs" if cell.group(2) == "i" else "enables"
            bands[int(cell.group(1)) % STAGES][kind].append(device)
        elif latch:
            bit = int(latch.group(1))
            bands[bit % STAGES]["latches"].setdefault(bit, []).append(device)
        else:
            bands[0]["strobe"].append(device)
    result = []
    for band in bands:
        left = [slot for bit in sorted(band["latches"]) for slot in pairs(band["latches"][bit])]
        left += list(reversed(pairs(band["strobe"])))
        result.append({"left": left, "inputs": pairs(band["inputs"]), "enables": pairs(band["enables"])})
    return result


# pair each nmos with the pmos of the same gate and drain, so that their stubs share nets
def partner(name):
    latch = re.match(r"(XML\d+)([a-n])$", name)
    if latch:
        swap = {"a": "b", "b": "a", "c": "d", "d": "c", "e": "f", "f": "e",
                "i": "j", "j": "i", "k": "l", "l": "k", "m": "n", "n": "m"}
        return latch.group(1) + swap[latch.group(2)] if latch.group(2) in swap else None
    return "XMP" + name[3:] if name.startswith("XMN") else "XMN" + name[3:]


def pairs(devices):
    names = {device["name"]: device for device in devices}
    slots, used = [], set()
    for device in devices:
        if device["name"] in used:
            continue
        other = names.get(partner(device["name"]))
        used.update({device["name"], other["name"] if other else None})
        pmos, nmos = (device, other) if device["row"] == "p" else (other, device)
        slots.append((pmos, nmos))
    return slots


def fingers(device):
    count = math.ceil(device["w"] / FINGER_MAX[device["row"]] - 1e-9)
    return count, snap(device["w"] / count)


def device_width(device):
    count, _ = fingers(device)
    return snap(LEFT + 2 * EDGE + count * (device["l"] + 2 * GATE_GAP) + PAD + 0.165 + RIGHT)


# place slots along x, a pmos over an nmos, with a well and a substrate tap at most TAP_SPAN apart
def place_slots(slots, x, last_tap=None):
    items = []
    for slot in slots:
        if last_tap is None or x - last_tap > TAP_SPAN:
            items += [{"kind": "tap", "row": "p", "net": "vddl", "x": x},
                      {"kind": "tap", "row": "n", "net": "vss", "x": x}]
            last_tap = x
            x += TAP
        items += [dict(device, kind="mos", x=x) for device in slot if device]
        x += max(device_width(device) for device in slot if device)
    return items, x, last_tap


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


# pack the local nets of a band onto shared tracks, left edge first
# A net with pins in both rows takes a pmos side track, except the nmos enables, whose gates sit
# under the pmos enable gates and must reach a track below them.
def pack(pins):
    spans, rows = {}, {}
    for xc, net, row in pins:
        if net not in GLOBAL_NETS:
            low, high = spans.get(net, (xc, xc))
            spans[net] = (min(low, xc), max(high, xc))
            rows.setdefault(net, set()).add(row)
    sides = {net: (rows[net].pop() if len(rows[net]) == 1 else "n" if re.match(r"en\d+_q$", net) else "p")
             for net in spans}
    tracks, counts = {}, {}
    for row in ("n", "p"):
        ends = []
        for net, (low, high) in sorted(spans.items(), key=lambda pair: pair[1][0]):
            if sides[net] == row:
                track = next((index for index, end in enumerate(ends) if end + 0.8 < low), len(ends))
                ends[track:track + 1] = [high]
                tracks[net] = (row, track)
        counts[row] = len(ends)
    return tracks, spans, counts


# check that no pmos stub meets an nmos stub of another net where the rows share an x
def check_stubs(stubs, band_index):
    for xp, net_p, low_p, high_p, _ in (stub for stub in stubs if stub[4] == "p"):
        for xn, net_n, low_n, high_n, _ in (stub for stub in stubs if stub[4] == "n"):
            if (net_p != net_n and abs(xp - xn) < STUB + 0.14
                    and low_p < high_n + 0.14 and low_n < high_p + 0.14):
                raise SystemExit(f"fine_line: band {band_index}, stubs of {net_p} and {net_n} meet at x {xp:.3f}")


def build():
    ports, devices = read_schematic()
    strap_x = {net: 1.0 + index * SHARED_PITCH for index, net in enumerate(FULL_NETS)}
    origin = 1.0 + len(FULL_NETS) * SHARED_PITCH
    bands = bands_of(devices)

    # place the latches and strobe, then line up the stage straps and the inputs across the bands
    placed, taps = [], []
    for band in bands:
        items, x, last_tap = place_slots(band["left"], origin)
        placed.append(items)
        taps.append((x, last_tap))
    gap = max(x for x, _ in taps) + 0.5
    for index, net in enumerate(STAGE_NETS):
        strap_x[net] = gap + index * SHARED_PITCH
    start = gap + len(STAGE_NETS) * SHARED_PITCH
    for band, items in zip(bands, placed):
        more, x, _ = place_slots(band["inputs"] + band["enables"], start)
        items += more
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
        # A stage node has one track beside each row, joined at its strap, so its stubs stay short.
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
        stubs = []
        for item in items:
            base, sign = (yp, 1) if item["row"] == "p" else (yn, -1)
            for xc, net, far in draw_item(drawing, item, base, sign):
                yt = track_y[track_key(net, item["row"])]
                ends = sorted([base + sign * far, yt - sign * 0.16])
                stubs.append((xc, net, *ends, item["row"]))
                drawing.box("met1", xc - STUB / 2, xc + STUB / 2, *ends)
                drawing.box("via", xc - 0.075, xc + 0.075, yt - 0.075, yt + 0.075)
        check_stubs(stubs, band_index)

        # run the supplies across the band, the strobes and stage nodes from the strap to their last pin
        for net in GLOBAL_NETS:
            for name in ([(net, "n"), (net, "p")] if net in STAGE_NETS else [net]):
                xs = [xc for xc, pin_net, row in pins if track_key(pin_net, row) == name]
                if not xs:
                    continue
                yt = track_y[name]
                strap_y[net].append(yt)
                low = min(xs + [strap_x[net]]) - 0.2
                high = right if net in ("vss", "vddl") else max(xs) + 0.2
                drawing.box("met2", low, high, yt - TRACK_WIDTH / 2, yt + TRACK_WIDTH / 2)
                drawing.box("via", strap_x[net] - 0.075, strap_x[net] + 0.075, yt - 0.075, yt + 0.075)
                if len(strap_y[net]) == 1 and net in ports:
                    drawing.label(net, strap_x[net] + 0.3, yt)

        # draw the local tracks
        for net, (low, high) in spans.items():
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
        # close the gaps that narrower nmos leave between lvt devices, to keep the lvtn spacing
        lvt = db.Region()
        for item in items:
            if item["kind"] == "mos" and item["lvt"]:
                lvt.insert(db.DBox(item["x"], rows["n"][0], item["x"] + device_width(item), rows["n"][1]).to_itype(0.001))
        drawing.top.shapes(drawing.index["lvtn"]).insert(lvt.sized(200).sized(-200))
        drawing.box("nwell", origin - 0.2, right - 0.3, yp - 0.75, yp + FINGER_MAX["p"] + 0.45)
        y = yp + FINGER_MAX["p"] + 0.45 + BAND_GAP

    # tie each global track of every band to its strap
    for net in GLOBAL_NETS:
        ys = strap_y[net]
        drawing.box("met1", strap_x[net] - STUB / 2, strap_x[net] + STUB / 2, min(ys) - 0.16, max(ys) + 0.16)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"fine_line: {len(devices)} devices, {box.width():.1f} x {box.height():.1f} um, wrote {OUTPUT}")


if __name__ == "__main__":
    build()
