"""Netlist pieces shared by the command benches"""

PERIOD = 1250e-12
COARSE_PINS = [f"sel{i}" for i in range(16)]
FINE_PINS = [f"en{i}" for i in range(35)]
KIT_BUFFER = "sky130_fd_sc_hd__buf_1"
KIT_INVERTER = "sky130_fd_sc_hd__inv_1"
MESH_DRIVER = "sky130_fd_sc_hd__clkbuf_8"


def coarse_bits(code):
    """Thermometer select: cell i passes the edge on for i < C, sel15 stays low."""
    return [int(i < code and i < 15) for i in range(16)]


def fine_bits(m):
    """Thermometer enable of n = 34 - m cells."""
    return [int(i < 34 - m) for i in range(35)]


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
        f"Xmeshdriver mesh_source 0 0 vmesh vmesh mesh {MESH_DRIVER}",
        "Cmeshwire mesh 0 20f",
    ])


def chain(step="0", divider=True):
    """Line, buffer, tree stand-in, detector and divider as in the product.

    Without the divider the detector loads every mesh edge, as it does with hold tied high."""
    sel, en = " ".join(COARSE_PINS), " ".join(FINE_PINS)
    lines = [
        "* deskew chain",
        f"Xcoarse mesh coarse_out {sel} vddl 0 coarse_line",
        f"Xfine coarse_out fine_out {en} vddl 0 fine_line",
        "Xbuffer fine_out tree_in vddl 0 clock_buffer",
        f"Xtree tree_in leaf {step} vtree 0 tree_load",
        "Xdetector mesh leaf hold early vdd 0 detector",
        f"Xearlyload early 0 0 vdd vdd early_load {KIT_BUFFER}",
        "Cearlyload early_load 0 2f",
    ]
    if divider:
        lines.append("Xdivider mesh clk100 hold vdd 0 divider")
    else:
        lines.append("Vhold hold 0 {vdd}")
    return "\n".join(lines)


def pwl(times_values, name, node):
    points = " ".join(f"{t:.6g} {v}" for t, v in times_values)
    return f"V{name} {node} 0 pwl({points})"


def code_sources(schedule, changes, edge=100e-12):
    """Bench sources that set the line codes, one (C, m) per window, changing at the given times."""
    lines = ["* code sources"]
    for pin_index, pin in enumerate(COARSE_PINS + FINE_PINS):
        def level(code):
            bits = coarse_bits(code[0]) + fine_bits(code[1])
            return "{vdd}" if bits[pin_index] else "0"
        points = [(0, level(schedule[0]))]
        for k in range(1, len(schedule)):
            before, after = level(schedule[k - 1]), level(schedule[k])
            if before != after:
                t = changes[k]
                points += [(t, before), (t + edge, after)]
        lines.append(pwl(points, f"code{pin}", pin))
    return "\n".join(lines)
