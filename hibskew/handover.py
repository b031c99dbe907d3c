"""Code changes at the logic's release timing"""

import math

import numpy as np

from hibskew import ngspice, pulses, skew, spicegen
from hibskew.logic import HibskewLogic
from hibskew.spicegen import PERIOD

# The logic's code outputs land at the line pins within this window after clk100 rises.
RELEASE_WINDOW = (0.1e-9, 1.0e-9)
PHASES = 16
# The handover codes of the design, with the logic's reset H registers
HANDOVER_FINE = 29
HANDOVER_UP, HANDOVER_DOWN = HibskewLogic().H_up, HibskewLogic().H_down
HANDOVER_COARSE = (5, 6, 14)
SEARCH_END_COARSE = 6
LOCK_CODE = (6, 17)
# The modulator's largest swing, d from -1 to +2
DITHER_SWING = (-1, 2)
# A change holds at least two periods before the next. A change touches the edges launched from the coarse
# line's delay before its pins to half a period after them, so changes follow each other by that span and a
# period more, and two changes never meet on neighbouring edges as they never do in the product, where the
# codes change once an update. At ss that takes three periods at C = 6 and four at C = 14.
CHANGE_PERIODS = 2
SETTLED_AFTER = 1.5 * PERIOD
# The select thermometer fills one cell a mesh cycle, and a deck starts cleared
FILL_PERIODS = 10
FINE_AND_BUFFER_GUESS = 0.45e-9
DIVIDER_PROBE_STOP = 30e-9


def divider_probe_deck(header, netlist, stop=DIVIDER_PROBE_STOP, step=None):
    return "\n".join([
        "divider probe",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "Vvdd vdd 0 {vdd}",
        "Vmeshsupply vmesh 0 {vdd}",
        spicegen.mesh_driver(),
        "* divider with the logic's clock buffer and the detector's hold input",
        "Xdivider mesh clk100 divider_hold vdd 0 divider",
        spicegen.kit_cell("clkload", spicegen.KIT_BUFFER, "clk100", "clk_logic", wire="20f"),
        "Cclk100wire clk100 0 20f",
        f"Cdividerhold divider_hold 0 {spicegen.PIN_WIRE}",
        ".option klu",
        f".tran 10p {stop:.6g} 0 {step or ngspice.max_step():.3g}",
        ".control",
        "run",
        "wrdata divider.txt v(mesh) v(clk100)",
        ".endc",
        ".end",
    ])


def clk100_timing(t, mesh, clk100, vdd):
    """The divider's clk-to-q from the mesh edge that starts state 0 to clk100's rise, that edge's polarity, and
    clk100's lag behind the mesh rising edge before it, from every clk100 rise after the first."""
    mesh_rise = skew.crossings(t, mesh, vdd / 2, rising=True)
    mesh_fall = skew.crossings(t, mesh, vdd / 2, rising=False)
    clk_rise = skew.crossings(t, clk100, vdd / 2, rising=True)[1:]
    if len(clk_rise) < 2:
        raise ValueError("divider probe: fewer than three clk100 rising edges")
    delays, lags, polarities = [], [], set()
    for edge in clk_rise:
        rise, fall = mesh_rise[mesh_rise < edge], mesh_fall[mesh_fall < edge]
        if len(rise) == 0 or len(fall) == 0:
            raise ValueError("divider probe: no mesh edge before a clk100 rise")
        rising = rise[-1] > fall[-1]
        polarities.add("rising" if rising else "falling")
        delays.append(edge - (rise[-1] if rising else fall[-1]))
        lags.append(edge - rise[-1])
    if len(polarities) != 1 or np.ptp(lags) > 20e-12:
        raise ValueError("divider probe: clk100 does not rise at one phase of the mesh")
    return {"clk_to_q": float(np.mean(delays)), "polarity": polarities.pop(), "lag": float(np.mean(lags))}


def divider_probe(folder, header, netlist, vdd, step=None):
    ngspice.run(divider_probe_deck(header, netlist, step=step), folder, "divider_probe")
    t, values = skew.read_wrdata(folder / "divider.txt", 2)
    timing = clk100_timing(t, values[0], values[1], vdd)
    print(f"divider probe: clk100 rises {timing['clk_to_q'] * 1e12:.0f} ps after the {timing['polarity']} mesh "
          f"edge that starts state 0, {timing['lag'] * 1e12:.0f} ps after a rising mesh edge", flush=True)
    return timing


def change_periods(coarse_delay):
    """Whole periods between two changes of a code whose coarse line takes coarse_delay."""
    return max(CHANGE_PERIODS, math.ceil((SETTLED_AFTER + coarse_delay) / PERIOD))


def reference_periods(coarse_delay):
    """Periods of a hold that gives settled delays: its edges launched from SETTLED_AFTER after the pins until
    the coarse delay and a quarter period before the next pins must span a period, with the release landing
    up to the window's width late."""
    span = SETTLED_AFTER + PERIOD + PERIOD / 4 + coarse_delay + RELEASE_WINDOW[1] - RELEASE_WINDOW[0]
    return math.ceil(span / PERIOD)


def schedule(lag, coarse_delays, phases=PHASES):
    """Every code change of the bench, in order, each a dict of code, time, label and role.

    Times count from the nominal mesh rising edge 0 at the source, lag is clk100's delay after a rising mesh
    edge and coarse_delays[C] the coarse line's delay at C, which set the holds. A group's four changes at the release timing land at the window's ends, two before and two after
    its phase sweep, and their holds give both codes' settled delays. A phase sweep changes the code every
    two periods and a 32nd, so its changes there arrive at 16 phases a sixteenth of a period apart, and those
    back at the 16 between, change_periods() apart. A change marked as setup is no change that the logic makes and is not judged."""
    events, cursor = [], 0

    def add(code, time, kind=None, label="", reference=False, phase=None):
        events.append({"code": code, "time": time, "kind": kind, "label": label, "reference": reference,
                       "phase": phase})

    def release(k, end):
        return k * PERIOD + lag + RELEASE_WINDOW[end]

    def group(kind, old, new, back_judged=True, phases=phases):
        nonlocal cursor
        longest = coarse_delays[max(old[0], new[0])]
        hold, spacing = reference_periods(longest), change_periods(longest)
        back_kind = kind if back_judged else None
        name = f"{old} -> {new}"
        back = f"{new} -> {old}"
        # two changes at the release timing
        add(new, release(cursor, 0), kind, f"{name} released {RELEASE_WINDOW[0] * 1e9:g} ns after clk100", True)
        cursor += hold
        add(old, release(cursor, 1), back_kind, f"{back} released {RELEASE_WINDOW[1] * 1e9:g} ns after clk100",
            True)
        cursor += hold
        # there and back at every arrival phase
        if phases:
            cursor += 1
            base = cursor * PERIOD
            for i in range(2 * phases):
                there = i % 2 == 0
                share = i / (2 * phases)
                add(new if there else old, base + i * (spacing + 1 / (2 * phases)) * PERIOD,
                    kind if there else back_kind, f"{name if there else back} at phase {share:.4g} T",
                    phase=share)
            cursor += spacing * 2 * phases + 2
        # two more changes at the release timing
        add(new, release(cursor, 1), kind, f"{name} released {RELEASE_WINDOW[1] * 1e9:g} ns after clk100", True)
        cursor += hold
        add(old, release(cursor, 0), back_kind, f"{back} released {RELEASE_WINDOW[0] * 1e9:g} ns after clk100",
            True)
        cursor += hold

    def setup(code, periods):
        nonlocal cursor
        add(code, release(cursor, 0), None, f"setup to {code}")
        cursor += periods

    first = (HANDOVER_COARSE[0], HANDOVER_FINE)
    add(first, 0.0, None, f"start at {first}")
    cursor = FILL_PERIODS
    for coarse in HANDOVER_COARSE:
        old, new = (coarse, HANDOVER_FINE), (coarse + 1, HANDOVER_FINE - HANDOVER_UP)
        if events[-1]["code"] != old:
            setup(old, FILL_PERIODS if coarse > 7 else reference_periods(coarse_delays[coarse]))
        group("handover", old, new)
        if coarse == SEARCH_END_COARSE:
            # the search's end, and the lock code's largest dither swing
            top = (SEARCH_END_COARSE + 1, 1)
            setup(top, reference_periods(coarse_delays[top[0]]))
            group("search_end", top, (SEARCH_END_COARSE, 17), back_judged=False)
            low, high = (LOCK_CODE[0], LOCK_CODE[1] + DITHER_SWING[0]), (LOCK_CODE[0], LOCK_CODE[1] + DITHER_SWING[1])
            setup(low, reference_periods(coarse_delays[low[0]]))
            group("dither", low, high, phases=0)
    return events, cursor * PERIOD


def group_phases(events):
    return sum(event["phase"] is not None for event in events)


def deck(header, netlist, events, stop, step=None, powerup="", offset=0.0):
    """Lean chain, line and buffer with kit-cell loads, and every code pin changed at its event's time.

    offset moves the events onto the deck's time axis (the mesh source's first rising edge)."""
    times = [offset + event["time"] for event in events]
    times[0] = 0.0
    return "\n".join([
        "handover",
        f'.include "{header}"',
        f'.include "{netlist}"',
        spicegen.supplies(),
        spicegen.mesh_driver(),
        spicegen.chain(divider=False, lean=True),
        powerup,
        spicegen.code_sources([event["code"] for event in events], times, cell=spicegen.driver_cell(netlist)),
        "* keep only the probed nodes, so the long run holds megabytes and not gigabytes",
        ".save v(mesh) v(tree_in)",
        ".option klu",
        f".tran 10p {stop:.6g} 0 {step or ngspice.max_step():.3g}",
        ".control",
        "run",
        "wrdata waves.txt v(mesh) v(tree_in)",
        ".endc",
        ".end",
    ])


def _nearest(edges, target):
    if len(edges) == 0:
        return None
    index = int(np.argmin(np.abs(edges - target)))
    return edges[index] if abs(edges[index] - target) < PERIOD / 2 else None


def settled(mesh_rise, mesh_fall, out_rise, out_fall, begin, end, guess):
    """Rising and falling delay of the edges launched in [begin, end], and the high and low phase they give.

    Each launch takes the output edge of its own polarity nearest its time plus guess. A span without a
    launch of both polarities, or a launch without its edge, fails."""
    rising = [edge for edge in mesh_rise if begin <= edge <= end]
    falling = [edge for edge in mesh_fall if begin <= edge <= end]
    if not rising or not falling:
        raise ValueError(f"no settled rising and falling launch between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    delays = {}
    for name, launches, edges in (("rise", rising, out_rise), ("fall", falling, out_fall)):
        found = []
        for launch in launches:
            out = _nearest(edges, launch + guess)
            if out is None:
                raise ValueError(f"no {name} edge at the output for the launch at {launch * 1e9:.3f} ns")
            found.append(out - launch)
        delays[name] = float(np.mean(found))
    mesh_high = float(np.mean([fall - mesh_rise[mesh_rise < fall][-1] for fall in falling
                               if np.any(mesh_rise < fall)]))
    high = mesh_high + delays["fall"] - delays["rise"]
    return {"rise": delays["rise"], "fall": delays["fall"], "high": high, "low": PERIOD - high}


def own_moves(old, new):
    """The largest move of a period, a high phase and a low phase that a clean change from old to new makes.

    In a clean change every edge carries the old code or the new one and the switch comes once. A period moves
    by the rising delay change at one edge. A high phase moves by the falling delay change where its rise is
    old and its fall new, and by the falling-minus-rising change from then on, and a low phase likewise."""
    rise, fall = new["rise"] - old["rise"], new["fall"] - old["fall"]
    return {"period": abs(rise), "high": max(abs(fall), abs(fall - rise)),
            "low": max(abs(rise), abs(rise - fall))}


def judge(out_rise, out_fall, first, last, periods, old, new, period=PERIOD):
    """Edges, moves beyond the change's own amount and shortest phases in one change's window.

    The window runs from the output's rising edge at first to the one at last, periods launches apart, and
    holds every period, high phase and low phase between them. old and new are the settled() figures of both
    codes. Each item's move is from the old code's settled value, and the move beyond is its size less the
    own amount of its kind (own_moves), never below 0."""
    counted = pulses.window(out_rise, out_fall, first, last, periods, period)
    rise, fall = np.asarray(out_rise, dtype=float), np.asarray(out_fall, dtype=float)
    starts = rise[(rise >= rise[np.argmin(np.abs(rise - first))]) & (rise <= rise[np.argmin(np.abs(rise - last))])]
    falls = fall[(fall > starts[0]) & (fall < starts[-1])]
    items = {"period": (np.diff(starts) - period, starts[1:]),
             "high": (falls - starts[:-1] - old["high"], falls),
             "low": (starts[1:] - falls - old["low"], starts[1:])}
    own = own_moves(old, new)
    result = {"lost": counted["lost"], "added": counted["added"], "count": counted["count"],
              "periods": counted["periods"], "shortest_high_pct": counted["shortest_high_pct"],
              "shortest_low_pct": counted["shortest_low_pct"], "own": own}
    for name, (moves, times) in items.items():
        index = int(np.argmax(np.abs(moves)))
        result[f"{name}_move"] = max(0.0, float(abs(moves[index])) - own[name])
        result[f"{name}_at"] = float(times[index])
    return result


def worst(results):
    """Worst of each figure over the judged changes, and the change that gave it.

    results are judge() dicts that also carry a label. Edges lost and added are summed."""
    if not results:
        raise ValueError("no code change was judged")
    summary = {"edges_lost": sum(r["lost"] for r in results), "edges_added": sum(r["added"] for r in results),
               "changes": len(results)}
    for name in ("period_move", "high_move", "low_move"):
        top = max(results, key=lambda r: r[name])
        summary[name] = {"value": top[name], "label": top["label"], "at": top[f"{name.split('_')[0]}_at"]}
    for name in ("shortest_high_pct", "shortest_low_pct"):
        least = min(results, key=lambda r: r[name])
        summary[name] = {"value": least[name], "label": least["label"]}
    return summary


def measure(events, end, mesh_rise, mesh_fall, out_rise, out_fall, coarse_delays, offset=0.0):
    """judge() of every change that the logic makes, with the settled delays of every code.

    coarse_delays[C] is the coarse line's expected delay at C (linesweep.probe()), which places the settled
    spans and the first guess of each code's delay. events carry times from the nominal mesh edge 0, and
    offset is where that edge lies in the record."""
    mesh_rise, mesh_fall = np.asarray(mesh_rise, dtype=float), np.asarray(mesh_fall, dtype=float)
    out_rise, out_fall = np.asarray(out_rise, dtype=float), np.asarray(out_fall, dtype=float)
    if len(mesh_rise) < 2 or len(out_rise) < 2 or len(out_fall) < 2:
        raise ValueError("the record holds fewer than two mesh or output edges")
    times = [offset + event["time"] for event in events] + [offset + end]

    # settled delays of every code, from its reference holds
    spans = {}
    for k, event in enumerate(events):
        if not event["reference"]:
            continue
        code = event["code"]
        begin = times[k] + SETTLED_AFTER
        finish = times[k + 1] - coarse_delays[code[0]] - PERIOD / 4
        figures = settled(mesh_rise, mesh_fall, out_rise, out_fall, begin, finish,
                          coarse_delays[code[0]] + FINE_AND_BUFFER_GUESS)
        spans.setdefault(code, []).append(figures)
    codes = {code: {key: float(np.mean([f[key] for f in found])) for key in found[0]}
             for code, found in spans.items()}

    # judge each change between its own pins and the next change's
    results = []
    for k in range(1, len(events)):
        event = events[k]
        if event["kind"] is None:
            continue
        old_code, new_code = events[k - 1]["code"], event["code"]
        if old_code not in codes or new_code not in codes:
            raise ValueError(f"{event['label']}: a code has no settled hold")
        old, new = codes[old_code], codes[new_code]
        before, until = out_rise[out_rise <= times[k]], out_rise[out_rise <= times[k + 1]]
        if len(before) == 0 or len(until) == 0:
            raise ValueError(f"{event['label']}: no output edge before the change")
        first, last = before[-1], until[-1]
        launch_first = _nearest(mesh_rise, first - old["rise"])
        launch_last = _nearest(mesh_rise, last - new["rise"])
        if launch_first is None or launch_last is None:
            raise ValueError(f"{event['label']}: an output edge lies no nearer than half a period to its launch")
        periods = int(round((launch_last - launch_first) / PERIOD))
        if periods < 1:
            raise ValueError(f"{event['label']}: no whole period in the window")
        result = judge(out_rise, out_fall, first, last, periods, old, new)
        result.update({"label": event["label"], "kind": event["kind"], "phase": event["phase"],
                       "coarse": old_code[0]})
        results.append(result)
    return results, codes


def report(results, kinds=("handover", "search_end", "dither")):
    """Figures by kind of change, over all its changes, over those at the release timing and over the phases,
    and the edges and shortest phases over every change, as name = value pairs with the worst's labels."""
    figures, notes = {}, []
    for kind in kinds:
        chosen = [r for r in results if r["kind"] == kind]
        if not chosen:
            raise ValueError(f"no {kind} change was judged")
        for part, subset in (("", chosen), ("release_", [r for r in chosen if r["phase"] is None]),
                             ("phases_", [r for r in chosen if r["phase"] is not None])):
            if not subset:
                continue
            summary = worst(subset)
            for name in ("period_move", "high_move", "low_move"):
                figures[f"{kind}_{part}{name}_ps"] = summary[name]["value"] * 1e12
                if not part:
                    notes.append(f"worst {kind} {name.replace('_', ' ')}: {summary[name]['value'] * 1e12:.1f} ps, "
                                 f"{summary[name]['label']}, at {summary[name]['at'] * 1e9:.3f} ns")
    summary = worst(results)
    figures.update({"edges_lost": summary["edges_lost"], "edges_added": summary["edges_added"],
                    "edge_errors": summary["edges_lost"] + summary["edges_added"],
                    "shortest_high_pct": summary["shortest_high_pct"]["value"],
                    "shortest_low_pct": summary["shortest_low_pct"]["value"]})
    for name in ("shortest_high_pct", "shortest_low_pct"):
        notes.append(f"{name.replace('_', ' ')}: {summary[name]['value']:.1f} %, {summary[name]['label']}")
    return figures, notes
