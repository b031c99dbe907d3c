"""Netlist pieces shared by the command benches"""

import random
from pathlib import Path

PERIOD = 1250e-12
COARSE_PINS = [f"sel{i}" for i in range(16)]
FINE_PINS = [f"en{i}" for i in range(35)]
IP_PINS = COARSE_PINS + FINE_PINS + ["hold"]
KIT_BUFFER = "sky130_fd_sc_hd__buf_1"
KIT_INVERTER = "sky130_fd_sc_hd__inv_1"
KIT_TREE_ROOT = "sky130_fd_sc_hd__clkinv_4"
MESH_DRIVER = "sky130_fd_sc_hd__clkbuf_8"

# The kit's cell netlists carry no junction areas, so every kit-cell output gets its drains as a lumped
# capacitor (about 1 fF for an inv_1 or buf_1, 6 fF for the clkbuf_8 and clkinv_4 outputs) beside its wire.
# A code pin or hold wire runs about 20 um from the logic to its register, about 4 fF.
KIT_DRAIN = {KIT_BUFFER: "1f", KIT_INVERTER: "1f", KIT_TREE_ROOT: "6f", MESH_DRIVER: "6f"}
PIN_WIRE = "4f"


def line_instances(source="mesh", coarse_out="coarse_out", fine_out="fine_out", fine=True):
    """The coarse line, and the fine line after it, with every pin the blocks carry."""
    lines = [f"Xcoarse {source} {coarse_out} {' '.join(COARSE_PINS)} line_clear vddl 0 coarse_line"]
    if fine:
        lines.append(f"Xfine {coarse_out} {fine_out} {' '.join(FINE_PINS)} vddl 0 fine_line")
    return "\n".join(lines)


def coarse_bits(code):
    """Thermometer select: cell i passes the edge on for i < C, sel15 stays low."""
    return [int(i < code and i < 15) for i in range(16)]


def fine_bits(m):
    """Thermometer enable of n = 34 - m cells."""
    return [int(i < 34 - m) for i in range(35)]


def code_bits(code):
    """Pin levels of one (C, m) code, by pin name."""
    return dict(zip(COARSE_PINS + FINE_PINS, coarse_bits(code[0]) + fine_bits(code[1])))


def kit_cell(name, cell, source, output, supply="vdd", wire=PIN_WIRE):
    """One kit cell with its drain and wire capacitance."""
    return "\n".join([
        f"X{name} {source} 0 0 {supply} {supply} {output} {cell}",
        f"Cdrain_{name} {output} 0 {KIT_DRAIN[cell]}",
        f"Cwire_{name} {output} 0 {wire}",
    ])


def supplies():
    return "\n".join([
        "* supplies",
        "Vvdd vdd 0 {vdd}",
        "Vline line_source 0 {vddl}",
        "* 2 ohm supply impedance of the line rail",
        "Rline line_source vddl 2",
        "Xdecap vddl 0 line_decap",
        "Vtree vtree 0 {vdd}",
        "Vmeshsupply vmesh 0 {vdd}",
    ])


def mesh_driver(period=PERIOD, edge=40e-12):
    """The mesh clock reaches the IP through a kit clock buffer on its own supply."""
    high = period / 2 - edge
    return "\n".join([
        "* mesh clock",
        f"Vmeshsource mesh_source 0 pulse(0 {{vdd}} {period / 4:.4g} {edge:.4g} {edge:.4g} {high:.4g} {period:.4g})",
        kit_cell("meshdriver", MESH_DRIVER, "mesh_source", "mesh", supply="vmesh", wire="20f"),
    ])


def mesh_node(netlist=Path(__file__).resolve().parents[1] / "blocks" / "coarse_line.spice"):
    """The mesh driver with the coarse line's input end and the divider on the mesh, for a bench that holds the
    detector alone.

    At C = 1 the edge enters the head cell, turns in the second cell and leaves through the head's return
    gate, and the other 14 cells stay static, so the head and second cells (subcircuits copied from the coarse
    line's netlist) load the mesh as the whole line does, at about a tenth of its devices. A higher code
    changes only the load on the head's forward output."""
    text = Path(netlist).read_text()
    cells = []
    for name in ("coarse_line_flop", "coarse_line_head", "coarse_line_second"):
        begin = text.index(f".subckt {name} ")
        cells.append(text[begin:text.index(f".ends {name}", begin) + len(f".ends {name}")])
    return "\n".join([
        mesh_driver(),
        "* coarse line cells, copied from its netlist",
        *cells,
        "* coarse line input end at C = 1",
        "Xcoarsehead mesh f1 r1 coarse_out vddl 0 vddl 0 coarse_line_head",
        "Xcoarsesecond mesh f1 f2 vddl r1 0 0 vddl 0 coarse_line_second",
        "Cf1 f1 0 2f",
        "Cf2 f2 0 2f",
        "Cr1 r1 0 2f",
        "* third cell's flop tap on f1",
        "Cthirdtap f1 0 1f",
        "* fine line input: 35.5 um of gate and 9.1 fF of extracted wiring",
        "Cfineinput coarse_out 0 60f",
        "* divider",
        "Xdivider mesh clk100 divider_hold vdd 0 divider",
        kit_cell("clkload", KIT_BUFFER, "clk100", "clk_logic", wire="20f"),
        "Cclk100wire clk100 0 20f",
        f"Cdividerhold divider_hold 0 {PIN_WIRE}",
    ])


def line_clear(release=20e-12, edge=30e-12):
    """The logic's reset clears the coarse select registers through a kit buffer. The clear is high at the
    operating point and released before the first mesh edge, as the logic leaves reset before the line runs."""
    return "\n".join([
        "* coarse select clear from the logic's reset",
        f"Vclearsource clear_source 0 pwl(0 {{vdd}} {release:.4g} {{vdd}} {release + edge:.4g} 0)",
        kit_cell("cleardriver", KIT_BUFFER, "clear_source", "line_clear", wire="12f"),
    ])


def select_powerup(seed, vddl, instance="xcoarse"):
    """Initial conditions that start both latches of every coarse select register at a random level, as a
    power-up leaves them, before the clear acts."""
    draw = random.Random(seed)
    lines = [f"* power-up levels of the coarse select latches, seed {seed}"]
    for cell in range(16):
        for latch in ("master", "slave"):
            lines.append(f".ic v({instance}.xcell{cell}.xflop.{latch})={draw.choice((0.0, vddl)):g}")
    return "\n".join(lines)


def tree_instance(step="0", step_side=None):
    """The tree stand-in on the chain's nodes, with its step capacitor's side in um where one is given."""
    side = "" if step_side is None else f" step_side={step_side:g}"
    return f"Xtree tree_in leaf {step} vtree 0 tree_load{side}"


def chain(step="0", divider=True, lean=False, clear=True, step_side=None):
    """Line, buffer, tree stand-in, detector and divider as in the product.

    Without the divider the detector loads every mesh edge, as it does with hold tied high. A lean chain ends
    at the buffer, loaded by the tree's kit root cell, for runs that read neither the tree nor the detector.
    Without clear the deck drives the line_clear node itself. step_side sizes the tree's step capacitor."""
    lines = [
        *([line_clear()] if clear else []),
        "* deskew chain",
        line_instances(),
        "Xbuffer fine_out tree_in vddl 0 clock_buffer",
    ]
    if lean:
        lines += ["* kit cells stand in for the tree's root and the detector's mesh input",
                  kit_cell("treeroot", KIT_TREE_ROOT, "tree_in", "root", supply="vtree", wire="32f"),
                  kit_cell("detectorload", KIT_INVERTER, "mesh", "mesh_load", wire="2f")]
        return "\n".join(lines)
    lines += [
        tree_instance(step, step_side),
        "Xdetector mesh leaf hold early vdd 0 detector",
        kit_cell("earlyload", KIT_BUFFER, "early", "early_load", wire="2f"),
    ]
    if divider:
        lines += ["Xdivider mesh clk100 hold vdd 0 divider",
                  "* the logic's clock buffer and 20 fF of wire load clk100",
                  kit_cell("clkload", KIT_BUFFER, "clk100", "clk_logic", wire="20f"),
                  "Cclk100wire clk100 0 20f"]
    else:
        lines += ["Vholdsource hold_source 0 {vdd}",
                  kit_cell("holddriver", KIT_BUFFER, "hold_source", "hold")]
    return "\n".join(lines)


def pwl(times_values, name, node):
    points = " ".join(f"{t:.6g} {v}" for t, v in times_values)
    return f"V{name} {node} 0 pwl({points})"


def driver_cell(netlist):
    """The kit inverter where the run's netlist holds it, else the kit buffer, to drive the code pins."""
    text = Path(netlist).read_text(errors="replace").lower() if Path(netlist).is_file() else ""
    return KIT_INVERTER if f".subckt {KIT_INVERTER}" in text else KIT_BUFFER


def code_sources(schedule, changes, edge=100e-12, pins=None, cell=KIT_INVERTER):
    """Kit cells that set the line codes, one (C, m) per window.

    changes[k] is the time at which window k's code is applied, either one time for every pin or a dict of
    times by pin name (a pin left out changes at the earliest time given). An inverter is fed the inverted
    code."""
    lines = [f"* code pins, each driven by a {cell}"]
    inverted = cell == KIT_INVERTER
    for pin in pins or COARSE_PINS + FINE_PINS:
        def level(code):
            return "0" if bool(code_bits(code)[pin]) == inverted else "{vdd}"
        points = [(0, level(schedule[0]))]
        for k in range(1, len(schedule)):
            before, after = level(schedule[k - 1]), level(schedule[k])
            if before != after:
                change = changes[k]
                if isinstance(change, dict):
                    change = change.get(pin, min(change.values()))
                if change <= points[-1][0]:
                    raise ValueError(f"{pin}: code change at {change:.4g} s is not after the last at {points[-1][0]:.4g} s")
                points += [(change, before), (change + edge, after)]
        lines.append(pwl(points, f"code_{pin}", f"code_{pin}"))
        lines.append(kit_cell(f"drive_{pin}", cell, f"code_{pin}", pin))
    return "\n".join(lines)
