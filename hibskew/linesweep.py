"""Delay tables from one swept line transient"""

import math
import os
from pathlib import Path

import numpy as np

from hibskew import ngspice, skew, spicegen
from hibskew.spicegen import COARSE_PINS, FINE_PINS, PERIOD

DELAY_PERIODS = 1
DUTY_PERIODS = 2
# A coarse step can narrow the first pulse after it at ss under mismatch, so coarse codes hold three periods and
# the second edge is measured.
COARSE_PERIODS = 3
# The fine latches are open from just after a rising edge at the line input to at least 0.6 ns before the
# next one, so their enables change 0.3 periods before that next edge, as the fine line's own bench does.
FINE_CHANGE_LEAD = 0.3 * PERIOD
PROBE_EDGE = 9
PROBE_TAIL = 4.5e-9
FINE_INPUT_LOAD = "30f"
# The fine line at m = 34 and the buffer take about 0.6 ns at ss, and the record must hold the rising edge that
# ends the last measured pulse, which a 0.7 ns allowance missed by 86 ps in the lean samples at ss.
FINE_AND_BUFFER = 1.2e-9
TREE_ALLOWANCE = 0.9e-9
# forward delay of one coarse cell from the probe runs of this line at each process corner
NOMINAL_CELL = {"tt": 68e-12, "ss": 90e-12, "ff": 52e-12}
# The line bench runs at 12 ps. At 15 ps its smallest coarse step moved by 1.4 ps at half the step (make converge
# at tt, extracted fine line), and at 12 ps every figure held its tolerance against 6 ps (signoff sim at tt).
LINE_STEP_LIMIT = 12e-12


def line_step():
    """The line bench's step limit, or SIGNOFF_MAX_STEP where signoff sets it (--at max_step=6p)."""
    return ngspice.max_step() if os.environ.get("SIGNOFF_MAX_STEP") is not None else LINE_STEP_LIMIT


def schedule(fine_coarse=15, fine_stride=1):
    """Codes and their periods: every coarse code at m = 0, then every fine code at C = fine_coarse.

    Each fine code holds two periods, so the pulse at its first edge gives the duty cycle, and each coarse code
    three, whose second edge is measured. Sweeping the fine codes at the longest coarse code keeps the coarse
    code from ever going down and reaches the far corner (C = 15, m = 34) last.

    Note that one period a fine code cannot give the duty. The enables land while the falling edge after their
    strobe crosses the line, and at ss that edge still sees the old code in some stages, up to 14 ps off the
    settled edge (line bench at ss, nominal and the first mismatch sample, 12 ps, extracted fine line)."""
    codes = [((coarse, 0), COARSE_PERIODS) for coarse in range(16)]
    fine = [m for m in range(-1, 35) if m != 0 and (m < 0 or m % fine_stride == 0 or m == 34)]
    codes += [((fine_coarse, m), DUTY_PERIODS) for m in fine]
    return codes


def preset_schedule(coarse_codes=11, fine_stride=6):
    """A short sweep for the loop's preset codes: fine codes at C = 0, then the low coarse codes at m = 0.

    Each fine code holds two periods although only delay is read. With one period a code, the leaf lost an edge
    at ss where the sweep left (0, 34) for (1, 0). Each coarse code holds three and its second edge is
    measured, as in the whole sweep, because the first pulse after a coarse step was lost at tt at (12, 0)."""
    fine = [m for m in range(0, 35) if m % fine_stride == 0 or m == 34]
    codes = [((0, m), DUTY_PERIODS) for m in fine]
    codes += [((coarse, 0), COARSE_PERIODS) for coarse in range(1, coarse_codes)]
    return codes


def preset_tables(rows, corner):
    """Coarse delays of the swept codes and the fine table interpolated over the strided codes."""
    fine_rows = [r for r in rows if r["coarse"] == 0]
    base = fine_rows[0]["line_ps"]
    fine = np.interp(range(-1, 35), [r["fine"] for r in fine_rows], [r["line_ps"] - base for r in fine_rows])
    coarse = [base] + [r["line_ps"] for r in rows if r["coarse"] > 0]
    tree = float(np.mean([r["tree_ps"] for r in rows]))
    return {"corner": corner, "coarse_ps": coarse, "fine_ps": [float(value) for value in fine], "tree_ps": tree,
            "period_ps": PERIOD * 1e12}


def plan(codes, expected=None):
    """Each code's first edge, measured edge, lead periods and periods, counted in mesh periods.

    Where the coarse code goes down, the code is applied early by the old code's delay in whole periods and one
    more, so that every edge of the longer code has left the line before the measured edge enters."""
    blocks, edge = [], 0
    for k, (code, periods) in enumerate(codes):
        if periods not in (DELAY_PERIODS, DUTY_PERIODS, COARSE_PERIODS):
            raise ValueError(f"code {code} holds {periods} periods, not {DELAY_PERIODS}, {DUTY_PERIODS} or "
                             f"{COARSE_PERIODS}")
        lead = 0
        if k and code[0] < codes[k - 1][0][0]:
            old = expected["coarse"][codes[k - 1][0][0]] if expected else 3 * PERIOD
            lead = math.ceil(old / PERIOD) + 1
        measured = edge + lead + (1 if periods == COARSE_PERIODS else 0)
        blocks.append({"code": code, "periods": periods, "lead": lead, "first": edge, "edge": measured})
        edge += lead + periods
    return blocks, edge


def window_starts(codes, start, expected=None):
    """Nominal time of each code's measured mesh edge, then the end of the last code."""
    blocks, end = plan(codes, expected)
    return [start + block["edge"] * PERIOD for block in blocks] + [start + end * PERIOD]


def settle_periods(code):
    """Periods before the first measured edge, enough for the first code to reach every select it uses."""
    return 3 + code[0] // 2


def pin_changes(codes, expected, start):
    """Time of each pin's change into each code, by pin name, from the expected delays.

    A select is registered by the rising edge at the cell before, which follows the rising mesh edge in odd
    cells and the falling one in even cells, and a fine enable by the strobe after a rising edge at the fine
    line's input. Code j must be registered by the edge before its first edge, and the old code by the one
    before that, so each pin changes half a period after that earlier register edge."""
    blocks, _ = plan(codes, expected)

    def coarse_at(edge):
        for block in reversed(blocks):
            if block["first"] <= edge:
                return block["code"][0]
        return blocks[0]["code"][0]

    changes = [0.0]
    for block in blocks[1:]:
        last_old = block["first"] - 2
        mesh = start + expected["mesh_offset"] + last_old * PERIOD
        times = {}
        for i, pin in enumerate(COARSE_PINS):
            polarity = PERIOD / 2 if i % 2 == 0 else 0.0
            latency = expected["forward"][i - 1] if i else 0.0
            times[pin] = mesh + polarity + latency + PERIOD / 2
        fine_input = mesh + PERIOD + expected["coarse"][coarse_at(last_old + 1)]
        times.update({pin: fine_input - FINE_CHANGE_LEAD for pin in FINE_PINS})
        changes.append(times)
    return changes


def nearest(edges, target):
    """The edge closest to target, or None where none lies within half a period."""
    if len(edges) == 0:
        return None
    index = int(np.argmin(np.abs(edges - target)))
    return edges[index] if abs(edges[index] - target) < PERIOD / 2 else None


def measure(codes, mesh_rise, out_rise, out_fall, leaf_rise, start, expected=None):
    """Line delay, tree delay and duty for each code.

    The first code's output edge is the first after its launch. Later ones are unwrapped from the last delay,
    less the expected coarse difference where the coarse code went down. A code held two periods gives the
    duty of the pulse at its measured edge. Without leaf edges (a lean deck) the tree is not measured."""
    blocks, _ = plan(codes, expected)
    rows, line_delay, tree_delay = [], None, None
    for k, block in enumerate(blocks):
        code = block["code"]
        launch = nearest(mesh_rise, start + block["edge"] * PERIOD)
        if launch is None:
            raise ValueError(f"no mesh edge for code {code}")

        # take the output edge
        if k == 0:
            later = out_rise[out_rise > launch]
            if len(later) == 0 or later[0] - launch >= PERIOD:
                raise ValueError(f"no output edge within a period of the first launch ({code})")
            out = later[0]
        else:
            guess = line_delay
            before = blocks[k - 1]["code"][0]
            if code[0] < before:
                if expected is None:
                    raise ValueError(f"the coarse code goes down at {code} and no delays are expected")
                guess -= expected["coarse"][before] - expected["coarse"][code[0]]
            out = nearest(out_rise, launch + guess)
            if out is None:
                raise ValueError(f"output edge lost at code {code}")
        line_delay = out - launch

        # take the leaf edge after the buffer output
        tree = None
        if leaf_rise is not None:
            if tree_delay is None:
                later = leaf_rise[leaf_rise > out]
                if len(later) == 0 or later[0] - out >= PERIOD:
                    raise ValueError("no leaf edge within a period of the buffer output")
                leaf = later[0]
            else:
                leaf = nearest(leaf_rise, out + tree_delay)
                if leaf is None:
                    raise ValueError(f"leaf edge lost at code {code}")
            tree_delay = leaf - out
            tree = tree_delay * 1e12

        # duty of the pulse at the measured edge
        duty = None
        if block["periods"] >= DUTY_PERIODS:
            following = nearest(out_rise, out + PERIOD)
            if following is None:
                raise ValueError(f"output pulse cut off at code {code}")
            fall = single_fall(out_fall, out_rise, out, following, code)
            duty = 100 * (fall - out) / (following - out)
        rows.append({"coarse": code[0], "fine": code[1], "line_ps": line_delay * 1e12, "tree_ps": tree,
                     "duty_pct": duty})
    return rows


def single_fall(out_fall, out_rise, rise, next_rise, code):
    """The one falling edge between two rising output edges; none, or a pulse more, fails."""
    falls = out_fall[(out_fall > rise) & (out_fall < next_rise)]
    extra = out_rise[(out_rise > rise) & (out_rise < next_rise)]
    if len(falls) == 0:
        raise ValueError(f"output pulse cut off at code {code}")
    if len(falls) > 1 or len(extra):
        raise ValueError(f"output pulse split at code {code}")
    return falls[0]


def tables(rows, corner):
    """The model's tables (hibskew.tables.LineTables fields) from the measured rows.

    The coarse table is the line at m = 0, and the fine table is taken at the coarse code of the fine sweep,
    relative to its m = 0. A lean run has no tree delay."""
    def line(coarse, fine):
        found = [r["line_ps"] for r in rows if (r["coarse"], r["fine"]) == (coarse, fine)]
        if not found:
            raise ValueError(f"code C={coarse} m={fine} was not swept")
        return found[0]

    coarse = [line(c, 0) for c in range(16)]
    if len(rows) <= 16:
        raise ValueError("no fine code was swept")
    fine_coarse = rows[16]["coarse"]
    swept = {r["fine"]: r["line_ps"] for r in reversed(rows) if r["coarse"] == fine_coarse}
    base = line(fine_coarse, 0)
    codes = sorted(swept)
    # codes left out of a strided sweep are interpolated
    fine = [float(value) for value in np.interp(range(-1, 35), codes, [swept[m] - base for m in codes])]
    trees = [r["tree_ps"] for r in rows if r["tree_ps"] is not None]
    tree = float(np.mean(trees)) if trees else None
    return {"corner": corner, "coarse_ps": coarse, "fine_ps": fine, "tree_ps": tree, "period_ps": PERIOD * 1e12}


def figures(rows, table):
    coarse, fine = table["coarse_ps"], table["fine_ps"]
    steps = np.diff(coarse)
    # fine steps over the codes that the loop uses, m = 0 to 34
    fine_steps = np.diff(fine[1:])
    far = next(r["line_ps"] for r in rows if (r["coarse"], r["fine"]) == (15, 34))
    fine_range = fine[35] - fine[1]
    result = {
        "range_ns": (far - coarse[0]) / 1000,
        "fine_over_coarse": fine_range / steps.max(),
        "coarse_step_min_ps": float(steps.min()),
        "coarse_step_max_ps": float(steps.max()),
        "fine_range_ps": fine_range,
        "fine_step_max_ps": float(fine_steps.max()),
        "fine_step_min_ps": float(fine_steps.min()),
        "shortest_ps": coarse[0],
    }
    if table["tree_ps"] is not None:
        result["tree_ps"] = table["tree_ps"]
        result["lock_multiple"] = int(np.ceil((coarse[0] + table["tree_ps"]) / table["period_ps"]))
    return result


def probe_deck(header, netlist, stop, step=None):
    nodes = [f"xcoarse.f{i}" for i in range(1, 16)] + [f"xcoarse.r{i}" for i in range(15, 0, -1)]
    return "\n".join([
        "line probe",
        f'.include "{header}"',
        f'.include "{netlist}"',
        spicegen.supplies(),
        spicegen.mesh_driver(),
        "* coarse line alone at C = 15, its output loaded as by the fine line's input",
        f"Xcoarse mesh coarse_out {' '.join(COARSE_PINS)} vddl 0 coarse_line",
        f"Cfineinput coarse_out 0 {FINE_INPUT_LOAD}",
        spicegen.code_sources([(15, 0)], [0.0], pins=COARSE_PINS, cell=spicegen.driver_cell(netlist)),
        ".option klu",
        f".tran 10p {stop:.6g} 0 {step or ngspice.max_step():.3g}",
        ".control",
        "run",
        f"wrdata probe.txt v(mesh) {' '.join(f'v({node})' for node in nodes)} v(coarse_out)",
        ".endc",
        ".end",
    ])


def probe_delays(t, mesh, forward, returns, out, vdd, vddl, edge_time):
    """Forward and coarse output delays from one mesh edge through the coarse line at C = 15.

    Each node's edge is the first crossing after the node before it, so delays may run past a period."""
    mesh_rise = skew.crossings(t, mesh, vdd / 2, rising=True)
    launch = nearest(mesh_rise, edge_time)
    if launch is None:
        raise ValueError(f"probe: no mesh edge near {edge_time * 1e9:.2f} ns")

    def after(values, time, label):
        both = np.sort(np.concatenate([skew.crossings(t, values, vddl / 2, rising=True),
                                       skew.crossings(t, values, vddl / 2, rising=False)]))
        later = both[both > time]
        if len(later) == 0 or later[0] - time >= PERIOD / 2:
            raise ValueError(f"probe: {label} made no edge within half a period of the node before it")
        return later[0]

    times = [launch]
    for index, values in enumerate(forward, 1):
        times.append(after(values, times[-1], f"f{index}"))
    returned = {}
    time = times[-1]
    for index, values in zip(range(15, 0, -1), returns):
        time = returned[index] = after(values, time, f"r{index}")
    returned[0] = after(out, time, "the coarse output")
    forward_delays = [time - launch for time in times]
    turn = returned[15] - times[15]
    coarse = [forward_delays[c] + turn + returned[0] - returned[c] for c in range(16)]
    return {"forward": forward_delays, "coarse": coarse, "mesh_offset": launch - edge_time}


def probe(folder, header, netlist, vdd, vddl, name="probe", step=None):
    """Expected register and output delays of the coarse line, from a short run of the coarse line alone."""
    folder = Path(folder)
    edge_time = PERIOD / 4 + PROBE_EDGE * PERIOD
    ngspice.run(probe_deck(header, netlist, edge_time + PROBE_TAIL, step), folder, name)
    t, values = skew.read_wrdata(folder / "probe.txt", 32)
    try:
        expected = probe_delays(t, values[0], values[1:16], values[16:31], values[31], vdd, vddl, edge_time)
    except ValueError as error:
        # A line that does not pass the probe's edge through every cell is still swept, so that its tables
        # show what it does. Its pin timing then comes from the nominal cell delay of the corner.
        cell = NOMINAL_CELL.get(os.environ.get("SIGNOFF_PROCESS", ""), NOMINAL_CELL["tt"])
        print(f"{name}: {error}; pin timing from a nominal {cell * 1e12:.0f} ps a coarse cell", flush=True)
        expected = {"forward": [index * cell for index in range(16)],
                    "coarse": [2 * cell + 2 * index * cell for index in range(16)], "mesh_offset": 0.0}
    print(f"{name}: forward {expected['forward'][15] * 1e12:.0f} ps to cell 15, coarse output "
          f"{expected['coarse'][0] * 1e12:.0f} to {expected['coarse'][15] * 1e12:.0f} ps", flush=True)
    return expected


def deck(header, netlist, codes, start, stop, expected, lean=False, step=None):
    probes = "v(mesh) v(tree_in)" if lean else "v(mesh) v(tree_in) v(leaf)"
    return "\n".join([
        "line sweep",
        f'.include "{header}"',
        f'.include "{netlist}"',
        spicegen.supplies(),
        spicegen.mesh_driver(),
        spicegen.chain(divider=False, lean=lean),
        spicegen.code_sources([code for code, _ in codes], pin_changes(codes, expected, start),
                              cell=spicegen.driver_cell(netlist)),
        ".option klu",
        f".tran 10p {stop:.6g} 0 {step or ngspice.max_step():.3g}",
        ".control",
        "run",
        f"wrdata waves.txt {probes}",
        ".endc",
        ".end",
    ])


def sweep(folder, header, netlist, corner, vdd, vddl, codes=None, name="line", lean=False, step=None):
    """Probe the coarse line, then run the swept transient and return its rows.

    step is the transient step limit, SIGNOFF_MAX_STEP or 15 ps unless given."""
    folder = Path(folder)
    codes = codes or schedule()
    step = step or ngspice.max_step()
    expected = probe(folder, header, netlist, vdd, vddl, f"{name}_probe", step)
    start = PERIOD / 4 + settle_periods(codes[0][0]) * PERIOD
    _, end = plan(codes, expected)
    # run on until the last edge that the last code needs has left the buffer and the tree
    stop = start + (end - 1) * PERIOD + expected["coarse"][codes[-1][0][0]] + FINE_AND_BUFFER + \
        (0 if lean else TREE_ALLOWANCE)
    print(f"{name}: {len(codes)} codes at {corner}{' (lean deck)' if lean else ''}, {stop * 1e9:.0f} ns, "
          f"step limit {step * 1e12:.3g} ps", flush=True)
    ngspice.run(deck(header, netlist, codes, start, stop, expected, lean, step), folder, name)

    # measure edges
    t, values = skew.read_wrdata(folder / "waves.txt", 2 if lean else 3)
    mesh_rise = skew.crossings(t, values[0], vdd / 2, rising=True)
    out_rise = skew.crossings(t, values[1], vddl / 2, rising=True)
    out_fall = skew.crossings(t, values[1], vddl / 2, rising=False)
    leaf_rise = None if lean else skew.crossings(t, values[2], vdd / 2, rising=True)
    return measure(codes, mesh_rise, out_rise, out_fall, leaf_rise, start + expected["mesh_offset"], expected)


def edge_delays(mesh_rise, out_rise, start, delay=None):
    """Delay from each mesh edge after start to its output edge.

    Without an expected delay the output edge is the first after the mesh edge, which holds for delays under
    a period. With one, it is the edge nearest the mesh edge plus the last delay, starting from the expected
    one, so delays past a period are followed. The list ends at the first mesh edge without its output edge."""
    delays = []
    for edge in mesh_rise[mesh_rise >= start]:
        if delay is None:
            later = out_rise[out_rise > edge]
            if len(later) == 0:
                break
            out = later[0]
        else:
            out = nearest(out_rise, edge + (delays[-1] if delays else delay))
            if out is None:
                break
        delays.append(out - edge)
    return np.array(delays)
