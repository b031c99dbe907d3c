"""Delay tables from one swept line transient"""

import numpy as np

from hibskew import ngspice, skew, spicegen
from hibskew.spicegen import PERIOD

SETTLE_CYCLES = 4
COARSE_CYCLES = 4
FAR_CYCLES = 5
ANCHOR_CYCLES = 6
PRESET_COARSE_CYCLES = 3
FINE_CYCLES = 3


def schedule(fine_coarse=1, fine_stride=1):
    """Codes and their window lengths: coarse at m = 0, the far corner, then fine.

    The third edge of a window is measured, and its duty cycle needs the fourth edge on the same code. In the
    coarse line the fourth edge takes the selects that the third edge's falling edge registered on its way
    out, so a coarse window lasts four periods. At C = 15 the third edge reaches the fine line's register more
    than four periods after its window starts at ss, and the next window changes the fine code, so the last
    coarse window and the far corner last five."""
    codes = [((c, 0), COARSE_CYCLES) for c in range(15)]
    codes += [((15, 0), FAR_CYCLES), ((15, 34), FAR_CYCLES)]
    fine = [m for m in range(-1, 35) if m <= 0 or m % fine_stride == 0 or m == 34]
    codes += [((fine_coarse, m), ANCHOR_CYCLES if m == fine[0] else FINE_CYCLES) for m in fine]
    return codes


def preset_schedule(coarse_codes=11, fine_stride=6):
    """A short sweep for the loop's preset codes: fine codes at C = 0, then the low coarse codes at m = 0."""
    fine = [m for m in range(0, 35) if m % fine_stride == 0 or m == 34]
    codes = [((0, m), ANCHOR_CYCLES if m == fine[0] else FINE_CYCLES) for m in fine]
    codes += [((c, 0), PRESET_COARSE_CYCLES) for c in range(1, coarse_codes)]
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


def window_starts(codes, start):
    """Start of each window, then the end of the last."""
    starts = [start]
    for _, cycles in codes:
        starts.append(starts[-1] + cycles * PERIOD)
    return starts


def nearest(edges, target):
    """The edge closest to target, or None where none lies within half a period."""
    if len(edges) == 0:
        return None
    index = int(np.argmin(np.abs(edges - target)))
    return edges[index] if abs(edges[index] - target) < PERIOD / 2 else None


def measure(codes, mesh_rise, out_rise, out_fall, leaf_rise, start):
    """Line delay, tree delay and duty for each window.

    The code changes a quarter period after a window's first mesh edge. The lines register a code with the
    edge that passes and apply it to the edges after it, so the third edge is the first that sees the new
    code in every cell, and its output edge is taken. Where the coarse code goes down the window's last
    edge is taken instead, after every edge of the longer code, rising and falling, has left the line.
    The line delay is unwrapped from window to window. Where the coarse code goes down it starts afresh, and
    there the delay must lie within one period."""
    rows, line_delay, tree_delay = [], None, None
    starts = window_starts(codes, start)
    for k, (code, _) in enumerate(codes):
        # the first window's code holds from the start, so its third edge serves
        down = k > 0 and code[0] < codes[k - 1][0][0]
        anchor = k == 0 or down
        launch = nearest(mesh_rise, starts[k] + ((ANCHOR_CYCLES - 1) if down else 2) * PERIOD)
        if launch is None:
            raise ValueError(f"no mesh edge in window {k} ({code})")

        # take the output edge, unwrapping from the last delay unless the coarse code went down
        if anchor:
            later = out_rise[out_rise > launch]
            if len(later) == 0 or later[0] - launch >= PERIOD:
                raise ValueError(f"no output edge within a period of the first launch ({code})")
            out = later[0]
        else:
            out = nearest(out_rise, launch + line_delay)
            if out is None:
                raise ValueError(f"output edge lost in window {k} ({code})")
        line_delay = out - launch

        # take the leaf edge after the buffer output
        if tree_delay is None:
            later = leaf_rise[leaf_rise > out]
            if len(later) == 0 or later[0] - out >= PERIOD:
                raise ValueError("no leaf edge within a period of the buffer output")
            leaf = later[0]
        else:
            leaf = nearest(leaf_rise, out + tree_delay)
            if leaf is None:
                raise ValueError(f"leaf edge lost in window {k} ({code})")
        tree_delay = leaf - out

        # duty of the output pulse that starts here
        falls = out_fall[out_fall > out]
        rises = out_rise[out_rise > out]
        if len(falls) == 0 or len(rises) == 0:
            raise ValueError(f"output pulse cut off in window {k} ({code})")
        duty = 100 * (falls[0] - out) / (rises[0] - out)
        rows.append({"coarse": code[0], "fine": code[1], "line_ps": line_delay * 1e12,
                     "tree_ps": tree_delay * 1e12, "duty_pct": duty})
    return rows


def tables(rows, corner):
    """The model's tables (hibskew.tables.LineTables fields) from the measured rows."""
    coarse = [next(r["line_ps"] for r in rows if r["coarse"] == c and r["fine"] == 0) for c in range(16)]
    swept = rows[17:]
    base = next(r["line_ps"] for r in swept if r["fine"] == 0)
    # codes left out of a strided sweep are interpolated
    fine = [float(value) for value in np.interp(range(-1, 35), [r["fine"] for r in swept],
                                                 [r["line_ps"] - base for r in swept])]
    tree = float(np.mean([r["tree_ps"] for r in rows]))
    return {"corner": corner, "coarse_ps": coarse, "fine_ps": fine, "tree_ps": tree, "period_ps": PERIOD * 1e12}


def figures(rows, table):
    coarse, fine = table["coarse_ps"], table["fine_ps"]
    steps = np.diff(coarse)
    far = next(r["line_ps"] for r in rows if (r["coarse"], r["fine"]) == (15, 34))
    fine_range = fine[35] - fine[1]
    shortest = coarse[0] + table["tree_ps"]
    return {
        "range_ns": (far - coarse[0]) / 1000,
        "fine_over_coarse": fine_range / steps.max(),
        "coarse_step_min_ps": steps.min(),
        "coarse_step_max_ps": steps.max(),
        "fine_range_ps": fine_range,
        "fine_step_max_ps": float(np.diff(fine[1:]).max()),
        "fine_step_min_ps": float(np.diff(fine[1:]).min()),
        "shortest_ps": coarse[0],
        "tree_ps": table["tree_ps"],
        "lock_multiple": int(np.ceil(shortest / table["period_ps"])),
    }


def deck(header, netlist, codes, start, stop):
    return "\n".join([
        "line sweep",
        f'.include "{header}"',
        f'.include "{netlist}"',
        spicegen.supplies(),
        spicegen.mesh_driver(),
        spicegen.chain(divider=False),
        spicegen.code_sources([code for code, _ in codes], [t + PERIOD / 4 for t in window_starts(codes, start)]),
        ".option klu",
        f".tran 10p {stop:.6g} 0 {ngspice.max_step():.3g}",
        ".control",
        "run",
        "wrdata waves.txt v(mesh) v(tree_in) v(leaf)",
        ".endc",
        ".end",
    ])


def sweep(folder, header, netlist, corner, vdd, vddl, codes=None, name="line"):
    """Run the swept transient and return its rows."""
    codes = codes or schedule()
    start = PERIOD / 4 + SETTLE_CYCLES * PERIOD
    # run on until the last window's measured edge has passed a 3 ns line and the tree
    stop = window_starts(codes, start)[-1] + 5 * PERIOD
    print(f"{name}: {len(codes)} codes at {corner}, {stop * 1e9:.0f} ns", flush=True)
    ngspice.run(deck(header, netlist, codes, start, stop), folder, name)

    # measure edges
    t, (mesh, out, leaf) = skew.read_wrdata(folder / "waves.txt", 3)
    mesh_rise = skew.crossings(t, mesh, vdd / 2, rising=True)
    out_rise = skew.crossings(t, out, vddl / 2, rising=True)
    out_fall = skew.crossings(t, out, vddl / 2, rising=False)
    leaf_rise = skew.crossings(t, leaf, vdd / 2, rising=True)
    return measure(codes, mesh_rise, out_rise, out_fall, leaf_rise, start)


def edge_delays(mesh_rise, out_rise, start):
    """Delay from each mesh edge after start to the first output edge after it."""
    delays = []
    for edge in mesh_rise[mesh_rise >= start]:
        later = out_rise[out_rise > edge]
        if len(later) == 0:
            break
        delays.append(later[0] - edge)
    return np.array(delays)
