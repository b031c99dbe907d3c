"""Delay tables from one swept line transient"""

import math
import os
from pathlib import Path

import numpy as np

from hibskew import handover, ngspice, pulses, skew, spicegen, walk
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
# The line bench runs at 12 ps. At 15 ps its smallest coarse step moved by 1.4 ps at half the step (make converge
# at tt, extracted fine line), and at 12 ps every figure held its tolerance against 6 ps (signoff sim at tt).
LINE_STEP_LIMIT = 12e-12
# Codes the logic releases land at once, at this time after clk100 within the flow's window. The handover
# bench covers the rest of the window and every phase.
RELEASE = "release"
RELEASE_AFTER_CLK100 = handover.RELEASE_WINDOW[0]
# The select thermometer fills one cell a mesh cycle after the clear
FILL_PER_CELL = 1
# The restart from the lock code at ff, (C, F) = (6, 17) with m = 18, the highest code that the loop's runs
# lock at. The nominal sweep's second walk starts there, and a mismatch sample at ss walks from there down to
# (0, 1) before its sweep.
FF_LOCK_RESTART = (6, 17)
FINE_AND_BUFFER_GUESS = 0.45e-9


def line_step():
    """The line bench's step limit, or SIGNOFF_MAX_STEP where signoff sets it (--at max_step=6p)."""
    return ngspice.max_step() if os.environ.get("SIGNOFF_MAX_STEP") is not None else LINE_STEP_LIMIT


def schedule(fine_coarse=15, fine_stride=1, downward=False, logic=False, restart=None):
    """Codes and their periods: every coarse code at m = 0, then every fine code at C = fine_coarse.

    Each fine code holds two periods, so the pulse at its first edge gives the duty cycle, and each coarse code
    three, whose second edge is measured. Sweeping the fine codes at the longest coarse code keeps the coarse
    code from ever going down and reaches the far corner (C = 15, m = 34) last. The code (0, 34) sits between
    (0, 0) and (1, 0), so the sweep carries the handover step from the end of the fine line to the next cell.
    With downward, the sweep first fills the line to (15, 34) and steps the coarse code from 14 down to 0 at
    m = 34, a period a code after the lead that plan() gives a downward step, so it also carries every bare
    downward coarse change, and then steps the fine code down to (0, 2) eight cells at a time. With logic, the
    changes of logic_changes() follow. With restart (C, F), the run starts at that code and first makes the
    restart walk from it down to (0, 1), released as the logic releases it, whose last code is one fine cell
    from the sweep's first. The tables take each code's first row.

    Note that one period a fine code cannot give the duty. The enables land while the falling edge after their
    strobe crosses the line, and at ss that edge still sees the old code in some stages, up to 14 ps off the
    settled edge (line bench at ss, nominal and the first mismatch sample, 12 ps, extracted fine line)."""
    codes = []
    if restart is not None:
        codes += [(code, DUTY_PERIODS, RELEASE) for code in walk_codes(restart)]
    # step every coarse code down from a filled line, for the pulses that carry those changes
    # The fine code then comes down to 0 in steps of eight cells, as the logic moves it.
    if downward:
        codes += [((coarse, 34), DELAY_PERIODS) for coarse in range(fine_coarse, -1, -1)]
        codes += [((0, m), DELAY_PERIODS) for m in range(26, 0, -8)]
    codes += [((0, 0), COARSE_PERIODS), ((0, 34), DUTY_PERIODS)]
    codes += [((coarse, 0), COARSE_PERIODS) for coarse in range(1, 16)]
    fine = [m for m in range(-1, 35) if m != 0 and (m < 0 or m % fine_stride == 0 or m == 34)]
    codes += [((fine_coarse, m), DUTY_PERIODS) for m in fine]
    if logic:
        codes += logic_changes()
    return codes


def walk_codes(start):
    """The restart walk's codes from (C, F) to (0, 0), each (C, m) with m = F + 1, its start first."""
    codes = [start] + walk.walk(start, (0, 0), handover.HANDOVER_UP, handover.HANDOVER_DOWN)
    return [(coarse, fine + 1) for coarse, fine in codes]


def until_met(codes, walked):
    """codes up to and with the first one that walked holds.

    A walk's next code follows from its present code alone, and every released code lands at the same time
    after clk100, so from a code of walked on a walk makes walked's changes again, code for code."""
    for k, code in enumerate(codes):
        if code in walked:
            return codes[:k + 1]
    return list(codes)


def logic_changes():
    """Code changes that the logic makes, each released at once after clk100 and held two periods.

    A restart walk from (15, 30) down to (0, 1), the search's climb at m = 1 to (7, 1) and its end at (6, 17)
    (its coarse steps hold three periods, as the sweep's own), then the dither steps of one, two and
    three cells both ways at the lock code (6, 17) and a handover up and down there, and a restart walk from
    (6, 18) until it reaches (6, 2), a code of the first walk, after which it would repeat the first walk's
    changes. The fine moves to (6, 29) and to (6, 18) set up the next change and are no change of the logic."""
    first = walk_codes((15, 29))
    codes = [(code, DUTY_PERIODS, RELEASE) for code in first]
    codes += [((coarse, 1), COARSE_PERIODS, RELEASE) for coarse in range(1, 8)]
    codes += [(handover.LOCK_CODE, DUTY_PERIODS, RELEASE)]
    coarse, fine = handover.LOCK_CODE
    dither = [fine + 1, fine - 1, fine + 2, fine - 1, fine + 1, fine]
    codes += [((coarse, m), DUTY_PERIODS, RELEASE) for m in dither]
    up = handover.HANDOVER_FINE - handover.HANDOVER_UP
    codes += [((coarse, handover.HANDOVER_FINE), DUTY_PERIODS, RELEASE),
              ((coarse + 1, up), DUTY_PERIODS, RELEASE), ((coarse, up + handover.HANDOVER_DOWN), DUTY_PERIODS, RELEASE)]
    codes += [(code, DUTY_PERIODS, RELEASE) for code in until_met(walk_codes(FF_LOCK_RESTART), set(first))]
    return codes


def released(entry):
    """Whether a schedule entry is released at once at the logic's timing."""
    return len(entry) > 2 and entry[2] == RELEASE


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
    for k, entry in enumerate(codes):
        code, periods, release = entry[0], entry[1], released(entry)
        if periods not in (DELAY_PERIODS, DUTY_PERIODS, COARSE_PERIODS):
            raise ValueError(f"code {code} holds {periods} periods, not {DELAY_PERIODS}, {DUTY_PERIODS} or "
                             f"{COARSE_PERIODS}")
        lead = 0
        if k and code[0] < codes[k - 1][0][0] and not release:
            old = expected["coarse"][codes[k - 1][0][0]] if expected else 3 * PERIOD
            lead = math.ceil(old / PERIOD) + 1
        # a released code's window ends at its last edge, the furthest from both of its changes
        if release:
            measured = edge + periods - 1
        else:
            measured = edge + lead + (1 if periods == COARSE_PERIODS else 0)
        blocks.append({"code": code, "periods": periods, "lead": lead, "first": edge, "edge": measured,
                       "release": release})
        edge += lead + periods
    return blocks, edge


def window_starts(codes, start, expected=None):
    """Nominal time of each code's measured mesh edge, then the end of the last code."""
    blocks, end = plan(codes, expected)
    return [start + block["edge"] * PERIOD for block in blocks] + [start + end * PERIOD]


def settle_periods(code):
    """Periods before the first measured edge, enough for the first code to reach every select it uses."""
    return 3 + code[0] // 2


def fill_periods(code):
    """Periods before the line sweep's first edge, one a cell as the thermometer fills after the clear."""
    return 3 + FILL_PER_CELL * code[0]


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
        # land every pin at once after the clk100 rise that the mesh edge before the code's first starts
        if block["release"]:
            if "clk100_lag" not in expected:
                raise ValueError(f"code {block['code']} is released after clk100, and the divider was not probed")
            changes.append(start + expected["mesh_offset"] + (block["first"] - 1) * PERIOD +
                           expected["clk100_lag"] + RELEASE_AFTER_CLK100)
            continue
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


def track(codes, mesh_rise, out_rise, start, expected=None):
    """Each code's launch and output edge, at its measured edge or else the first later edge of the code found.

    The first code's output edge is the first within a period of its launch. Later ones are unwrapped from the
    last delay found, less the expected coarse difference where the coarse code went down. A code with no
    output edge near any of its own launches gives None."""
    blocks, _ = plan(codes, expected)
    found, delay, coarse = [], None, None
    # a first code past the first cell takes more than a period, so its edge is found from the probe
    if expected is not None and blocks[0]["code"][0] > 0:
        delay = expected["coarse"][blocks[0]["code"][0]] + FINE_AND_BUFFER_GUESS
        coarse = blocks[0]["code"][0]
    for block in blocks:
        code = block["code"]
        guess = delay
        if coarse is not None and code[0] < coarse:
            if expected is None:
                raise ValueError(f"the coarse code goes down at {code} and no delays are expected")
            guess -= expected["coarse"][coarse] - expected["coarse"][code[0]]

        # try the measured edge, then the code's later edges
        edge = None
        for index in range(block["edge"], block["first"] + block["lead"] + block["periods"]):
            launch = nearest(mesh_rise, start + index * PERIOD)
            if launch is None:
                raise ValueError(f"no mesh edge for code {code}")
            if guess is None:
                later = out_rise[out_rise > launch]
                out = later[0] if len(later) and later[0] - launch < PERIOD else None
            else:
                out = nearest(out_rise, launch + guess)
            if out is not None:
                edge = {"index": index, "launch": launch, "out": out}
                break
        if edge is None and delay is None:
            raise ValueError(f"no output edge within a period of the first launch ({code})")
        if edge is not None:
            delay, coarse = edge["out"] - edge["launch"], code[0]
        found.append(edge)
    return found


def measure(codes, mesh_rise, out_rise, out_fall, leaf_rise, start, expected=None):
    """Line delay, tree delay and duty for each code.

    The output edges are those of track(), and every code must have one at its measured edge. A code held two
    periods gives the duty of the pulse at its measured edge. Without leaf edges (a lean deck) the tree is not
    measured."""
    blocks, _ = plan(codes, expected)
    rows, tree_delay = [], None
    for k, (block, edge) in enumerate(zip(blocks, track(codes, mesh_rise, out_rise, start, expected))):
        code = block["code"]
        # a released code is judged by its pulses alone
        if block["release"]:
            continue
        if edge is None or edge["index"] != block["edge"]:
            if k == 0:
                raise ValueError(f"no output edge within a period of the first launch ({code})")
            raise ValueError(f"output edge lost at code {code}")
        out = edge["out"]
        line_delay = out - edge["launch"]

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


def changes(codes, mesh_rise, out_rise, out_fall, start, expected=None):
    """Pulses across every code change, from one code's settled output edge to the next code's.

    The window of a change holds every pulse launched after the old code's measured edge up to the new code's,
    as pulses.window() counts them. A code with no settled output edge is spanned by a longer window that
    names every code it crosses. Where the record holds no settled edge after the last window, a window
    without count ends the list."""
    blocks, _ = plan(codes, expected)
    found = track(codes, mesh_rise, out_rise, start, expected)
    windows, begin = [], 0
    for k in range(1, len(blocks)):
        if found[k] is None:
            continue
        window = pulses.window(out_rise, out_fall, found[begin]["out"], found[k]["out"],
                               found[k]["index"] - found[begin]["index"], PERIOD)
        window["codes"] = [block["code"] for block in blocks[begin:k + 1]]
        windows.append(window)
        begin = k
    if begin < len(blocks) - 1:
        windows.append({"codes": [block["code"] for block in blocks[begin:]], "count": None})
    return windows


def integrity(windows):
    """Edge errors, shortest period and shortest phases over every code change. A window without count fails."""
    if not windows:
        raise ValueError("no code change was measured")
    for window in windows:
        if window["count"] is None:
            raise ValueError(f"no settled output edge after code {window['codes'][0]}, so the changes to "
                             f"{window['codes'][-1]} were not counted")
    lost = sum(window["lost"] for window in windows)
    added = sum(window["added"] for window in windows)
    return {
        "edge_errors": lost + added,
        "edges_lost": lost,
        "edges_added": added,
        "shortest_period_ps": min(window["shortest_period"] for window in windows) * 1e12,
        "shortest_high_pct": min(window["shortest_high_pct"] for window in windows),
        "shortest_low_pct": min(window["shortest_low_pct"] for window in windows),
    }


def single_fall(out_fall, out_rise, rise, next_rise, code):
    """The one falling edge between two rising output edges; none, or a pulse more, fails."""
    falls = out_fall[(out_fall > rise) & (out_fall < next_rise)]
    extra = out_rise[(out_rise > rise) & (out_rise < next_rise)]
    if len(falls) == 0:
        raise ValueError(f"output pulse cut off at code {code}")
    if len(falls) > 1 or len(extra):
        raise ValueError(f"output pulse split at code {code}")
    return falls[0]


def tables(rows, corner, fine_coarse=15):
    """The model's tables (hibskew.tables.LineTables fields) from the measured rows.

    The coarse table is the line at m = 0, and the fine table is taken at C = fine_coarse, the coarse code of
    the fine sweep, relative to its m = 0. A fine code swept twice there takes its last row. A lean run has no
    tree delay."""
    def line(coarse, fine):
        found = [r["line_ps"] for r in rows if (r["coarse"], r["fine"]) == (coarse, fine)]
        if not found:
            raise ValueError(f"code C={coarse} m={fine} was not swept")
        return found[0]

    coarse = [line(c, 0) for c in range(16)]
    base = line(fine_coarse, 0)
    swept = {r["fine"]: r["line_ps"] for r in rows if r["coarse"] == fine_coarse and r["fine"] != 0}
    if not swept:
        raise ValueError(f"no fine code was swept at C={fine_coarse}")
    swept[0] = base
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
    far = [r["line_ps"] for r in rows if (r["coarse"], r["fine"]) == (15, 34)][-1]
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
        spicegen.line_clear(),
        "* coarse line alone at C = 15, its output loaded as by the fine line's input",
        spicegen.line_instances(fine=False),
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
        # The pin changes are timed from the probe, so a line that does not pass the probe's edge cannot be swept
        raise ValueError(f"{name}: the coarse line did not pass the probe's edge, so no pin timing can be "
                         f"set ({error})") from None
    print(f"{name}: forward {expected['forward'][15] * 1e12:.0f} ps to cell 15, coarse output "
          f"{expected['coarse'][0] * 1e12:.0f} to {expected['coarse'][15] * 1e12:.0f} ps", flush=True)
    return expected


def deck(header, netlist, codes, start, stop, expected, lean=False, step=None, powerup=""):
    probes = "v(mesh) v(tree_in)" if lean else "v(mesh) v(tree_in) v(leaf)"
    return "\n".join([
        "line sweep",
        f'.include "{header}"',
        f'.include "{netlist}"',
        spicegen.supplies(),
        spicegen.mesh_driver(),
        spicegen.chain(divider=False, lean=lean),
        powerup,
        spicegen.code_sources([entry[0] for entry in codes], pin_changes(codes, expected, start),
                              cell=spicegen.driver_cell(netlist)),
        "* keep only the probed nodes, so a long sweep holds megabytes and not gigabytes",
        f".save {probes}",
        ".option klu",
        f".tran 10p {stop:.6g} 0 {step or ngspice.max_step():.3g}",
        ".control",
        "run",
        f"wrdata waves.txt {probes}",
        ".endc",
        ".end",
    ])


def simulate(folder, header, netlist, corner, vdd, vddl, codes=None, name="line", lean=False, step=None):
    """Probe the coarse line, then run the swept transient and return its edges as measure() takes them.

    step is the transient step limit, SIGNOFF_MAX_STEP or 15 ps unless given."""
    folder = Path(folder)
    codes = codes or schedule()
    step = step or ngspice.max_step()
    expected = probe(folder, header, netlist, vdd, vddl, f"{name}_probe", step)
    if any(released(entry) for entry in codes):
        expected["clk100_lag"] = handover.divider_probe(folder, header, netlist, vdd, step)["lag"]
    start = PERIOD / 4 + fill_periods(codes[0][0]) * PERIOD
    _, end = plan(codes, expected)
    # run on until the last edge that the last code needs has left the buffer and the tree
    stop = start + (end - 1) * PERIOD + expected["coarse"][codes[-1][0][0]] + FINE_AND_BUFFER + \
        (0 if lean else TREE_ALLOWANCE)
    print(f"{name}: {len(codes)} codes at {corner}{' (lean deck)' if lean else ''}, {stop * 1e9:.0f} ns, "
          f"step limit {step * 1e12:.3g} ps", flush=True)
    powerup = spicegen.select_powerup(ngspice.seed(header), vddl)
    ngspice.run(deck(header, netlist, codes, start, stop, expected, lean, step, powerup), folder, name)

    # take the edges
    t, values = skew.read_wrdata(folder / "waves.txt", 2 if lean else 3)
    out_rise, out_fall = pulses.edges(t, values[1], vddl / 2)
    return {"codes": codes, "mesh_rise": skew.crossings(t, values[0], vdd / 2, rising=True),
            "out_rise": out_rise, "out_fall": out_fall,
            "leaf_rise": None if lean else skew.crossings(t, values[2], vdd / 2, rising=True),
            "start": start + expected["mesh_offset"], "expected": expected}


def sweep(folder, header, netlist, corner, vdd, vddl, codes=None, name="line", lean=False, step=None):
    """Probe the coarse line, then run the swept transient and return its rows."""
    return measure(**simulate(folder, header, netlist, corner, vdd, vddl, codes, name, lean, step))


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
