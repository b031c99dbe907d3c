"""Closed-loop decks with the logic co-simulated"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from hibskew import linesweep, model, ngspice, skew, spicegen
from hibskew.spicegen import PERIOD

ROOT = Path(__file__).resolve().parents[1]
UPDATE = 10e-9
OUTPUTS = [f"sel{i}" for i in reversed(range(16))] + [f"en{i}" for i in reversed(range(35))] + \
          ["locked", "lock_lost", "search_failed", "step_request", "line_clear", "coarse_odd"]
PADDING = [f"spare{i}" for i in reversed(range(7))]
# the two output words of loop_top, as d_cosim hands them over
WORDS = OUTPUTS + PADDING
SETTLING_WORD = ["tree_request", "hold_request", "locked"] + [f"spare{i}" for i in reversed(range(29))]
TRACE_FIELDS = 13
START = 3 * PERIOD
CODE_WIRE = "3f"
# coarse line and divider inputs on the mesh node: 18 fF gave the mesh edge that the two blocks give, at tt
MESH_LOAD = "18f"
HOLD_WIRE = "3f"
RUN_MINUTES = 25
# The specification's 60 updates run on to 76, so that two lock windows of 16 updates are judged after a lock
# at update 44. The earliest lock follows one acquisition window of 8 updates and one lock window.
LOOP_UPDATES = 76
LOCK_BY = 44
WINDOWS_AFTER_LOCK = 2
LOCK_WINDOW = 16
# A window judged at this update or later is the last one judged by update 76, so the run halts there
LAST_WINDOW_FROM = LOOP_UPDATES - LOCK_WINDOW + 1
# The logic's window passes a run of up to 48 equal decisions so that a tree step does not drop locked, so the
# bench asks more of every window after lock than the logic does
WINDOW_CHANGES = 4
WINDOW_SKEW_PS = 15.0
# near-lock sweep: coarse codes 0 to 8 and every twelfth fine code, then four fine codes either side of lock
STRIDED_COARSE = 9
STRIDED_FINE = 12
NEAR_LOCK_CODES = 4


SHIM_REVERSAL = re.compile(r"^Error: time reversal \([^)]*\) in Icarus Shim VPI!$", re.M)
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|failed!", re.M)
# a run halted by a stop condition prints this in place of its data row count
HALTED = re.compile(r"^\d+ : condition met: stop\s+when ", re.M)


def run_cosim(deck_text, folder, name, minutes):
    """ngspice.run for a co-simulated deck, which lets the Icarus shim's time-reversal notes pass.

    The shim prints one whenever ngspice rejects a step after Icarus has run ahead to a scheduled
    edge. The edges it has handed over stay on time, which the settling run checks edge by edge."""
    log = Path(folder) / f"{name}.log"
    log.unlink(missing_ok=True)
    try:
        return ngspice.run(deck_text, folder, name, minutes=minutes)
    except ngspice.SimulationError as error:
        if not log.is_file():
            raise
        text = log.read_text()
        rest = SHIM_REVERSAL.sub("", text)
        if FAILURE.search(rest) or ("No. of Data Rows" not in rest and not HALTED.search(rest)):
            raise
        count = len(SHIM_REVERSAL.findall(text))
        if count == 0:
            raise error
        print(f"{name}: {count} time-reversal notes from the Icarus shim", flush=True)
        return text


def lock_codes(table, centre=17):
    """The coarse code whose lock point lies nearest the middle of the fine range, and that fine code.

    Starting in the middle keeps the first updates clear of the handover thresholds."""
    tree, period = table["tree_ps"], table["period_ps"]
    target = np.ceil((table["coarse_ps"][0] + tree) / period) * period
    fine = np.array(table["fine_ps"][1:])
    choices = []
    for coarse, delay in enumerate(table["coarse_ps"]):
        needed = target - delay - tree
        if 0 <= needed <= fine[-1]:
            m = int(np.argmin(np.abs(fine - needed)))
            choices.append((abs(m - centre), coarse, m))
    if not choices:
        raise ValueError(f"no swept coarse code reaches the lock point at {target:.0f} ps")
    _, coarse, m = min(choices)
    return coarse, m, target


def cpu_minutes():
    times = os.times()
    return (times.children_user + times.children_system) / 60


def near_lock_codes(coarse, centre, span=NEAR_LOCK_CODES):
    """Codes of the second near-lock sweep: m = 0 at the lock coarse code, then the fine codes round centre.

    The first fine code is swept twice and its second edge is kept. After the jump of many cells from m = 0, its
    first edge read about 6 ps short at tt (m = 21 at C = 2), because the fine enables change while that edge is
    still in the line."""
    low, high = max(-1, centre - span), min(34, centre + span)
    first = low if low != 0 else low + 1
    codes = [((coarse, 0), linesweep.DELAY_PERIODS), ((coarse, first), linesweep.DELAY_PERIODS)]
    codes += [((coarse, m), linesweep.DELAY_PERIODS) for m in range(low, high + 1) if m != 0]
    return codes


def lock_point(rows, coarse, target_ps):
    """The fractional fine code where line and tree at the lock coarse code reach target_ps.

    Each row's own tree delay is added, and the point is interpolated between the two codes that bracket it."""
    totals = sorted({row["fine"]: row["line_ps"] + row["tree_ps"] for row in rows
                     if row["coarse"] == coarse and row["tree_ps"] is not None}.items())
    for (m_low, low), (m_high, high) in zip(totals, totals[1:]):
        if m_high == m_low + 1 and low <= target_ps <= high and high > low:
            return m_low + (target_ps - low) / (high - low)
    codes = f"m = {totals[0][0]} to {totals[-1][0]}" if totals else "no fine code"
    raise ValueError(f"the lock point at {target_ps:.0f} ps lies outside the near-lock sweep at C={coarse} ({codes})")


def strided_lock(rows, corner):
    """Tables of the strided sweep and its lock codes, taken where a swept coarse code lies above them."""
    table = linesweep.preset_tables(rows, corner)
    coarse, m, target = lock_codes(dict(table, coarse_ps=table["coarse_ps"][:-1]))
    return table, coarse, m, target


def near_lock_table(coarse_rows, fine_rows, corner):
    """Tables of the two near-lock sweeps, with the lock point and the smallest swept fine cell."""
    table, coarse, _, target = strided_lock(coarse_rows, corner)

    # replace the strided fine table near the lock point
    base = [row["line_ps"] for row in fine_rows if (row["coarse"], row["fine"]) == (coarse, 0)]
    if not base:
        raise ValueError(f"the near-lock sweep lacks m = 0 at C={coarse}")
    near = {row["fine"]: row["line_ps"] - base[0] for row in fine_rows if row["coarse"] == coarse}
    low, high = min(near), max(near)
    points = {m: value for m, value in zip(range(-1, 35), table["fine_ps"]) if m >= 0 and not low <= m <= high}
    points.update(near)
    codes = sorted(points)
    table["fine_ps"] = [float(value) for value in np.interp(range(-1, 35), codes, [points[m] for m in codes])]

    # place the lock point and take the smallest cell round it
    exact = lock_point(fine_rows, coarse, target)
    swept = sorted(item for item in near.items() if item[0] >= 0)
    cells = [b - a for (m, a), (n, b) in zip(swept, swept[1:]) if n == m + 1]
    if not cells:
        raise ValueError(f"the near-lock sweep holds no two neighbouring fine codes at C={coarse}")
    table.update(lock_coarse=coarse, lock_fine=int(round(exact)), lock_fine_exact=float(exact),
                 target_ps=float(target), fine_cell_min_ps=float(min(cells)))
    return table


def probed_sweep(folder, header, netlist, corner, vdd, vddl, codes, expected, name):
    """Rows of linesweep.sweep for codes, with the coarse line's delays taken from an earlier probe."""
    folder = Path(folder)
    start = PERIOD / 4 + linesweep.settle_periods(codes[0][0]) * PERIOD
    _, end = linesweep.plan(codes, expected)
    stop = start + (end - 1) * PERIOD + expected["coarse"][codes[-1][0][0]] + linesweep.FINE_AND_BUFFER + \
        linesweep.TREE_ALLOWANCE
    print(f"{name}: {len(codes)} codes at {corner}, {stop * 1e9:.0f} ns", flush=True)
    powerup = spicegen.select_powerup(ngspice.seed(header), vddl)
    ngspice.run(linesweep.deck(header, netlist, codes, start, stop, expected, powerup=powerup), folder, name)

    # measure edges
    t, (mesh, out, leaf) = skew.read_wrdata(folder / "waves.txt", 3)
    return linesweep.measure(codes, skew.crossings(t, mesh, vdd / 2, rising=True),
                             skew.crossings(t, out, vddl / 2, rising=True),
                             skew.crossings(t, out, vddl / 2, rising=False),
                             skew.crossings(t, leaf, vdd / 2, rising=True), start + expected["mesh_offset"], expected)


def near_lock_sweep(folder, header, netlist, corner, vdd, vddl, name="near_lock"):
    """Sweep the line near its lock codes and return the rows and the corner's table with its lock point.

    A strided sweep of the fine codes at C = 0 and the low coarse codes at m = 0 picks the lock coarse code,
    and a second sweep of every fine code round the lock code at that coarse code places the lock point
    (lock_fine_exact, the fractional m where the leaf's rising edge meets a mesh edge). The rows are both
    sweeps' in order."""
    before = cpu_minutes()
    expected = linesweep.probe(folder, header, netlist, vdd, vddl, f"{name}_probe")
    coarse_rows = probed_sweep(folder, header, netlist, corner, vdd, vddl,
                               linesweep.preset_schedule(STRIDED_COARSE, STRIDED_FINE), expected, f"{name}_coarse")
    _, coarse, m, target = strided_lock(coarse_rows, corner)
    print(f"{name}: lock near C={coarse} m={m} ({target * 1e-3:.3f} ns) on the strided tables", flush=True)

    # sweep every fine code round the lock code
    fine_rows = probed_sweep(folder, header, netlist, corner, vdd, vddl, near_lock_codes(coarse, m), expected,
                             f"{name}_fine")
    table = near_lock_table(coarse_rows, fine_rows, corner)
    print(f"{name}: lock point C={table['lock_coarse']} m={table['lock_fine_exact']:.2f}, tree "
          f"{table['tree_ps']:.1f} ps, smallest fine cell {table['fine_cell_min_ps']:.2f} ps, "
          f"{cpu_minutes() - before:.2f} cpu minutes", flush=True)
    return coarse_rows + fine_rows, table


def dithered_preset(exact):
    """F and the integral's fraction whose dithered mean code F + 1 + fraction / 128 lies nearest exact."""
    fine, fraction = divmod(round((exact - 1) * 128), 128)
    if not 0 <= fine <= 31:
        raise ValueError(f"the lock point m = {exact:.2f} lies outside the preset's range")
    return int(fine), int(fraction)


def open_loop(folder, header, netlist, vdd, vddl, table, coarse, m, step_side=None):
    """Fit dict of open_loop_fit at C = coarse and fine code m: the tree delay with and without its step,
    the line delay and the divider's timing. step_side sizes the tree's step capacitor."""
    step_at = 4 * PERIOD + 8 * PERIOD
    stop = step_at + 8 * PERIOD + PERIOD / 2
    sized = "" if step_side is None else f", step capacitor {step_side:g} um"
    print(f"open loop: tree step at C={coarse} m={m}{sized}", flush=True)
    ngspice.run(open_loop_deck(header, netlist, coarse, m, step_at, stop, waves="open_loop.txt",
                               step_side=step_side), folder, "open_loop", minutes=RUN_MINUTES)
    line_s = (table["coarse_ps"][coarse] + table["fine_ps"][m + 1]) * 1e-12
    fit = open_loop_fit(Path(folder) / "open_loop.txt", vdd, vddl, step_at, line_s)
    fit["fine_split_ps"] = fit["fine_base_ps"] - table["fine_ps"][m + 1]
    print(f"open loop: tree {fit['tree_ps']:.1f} ps, with its step {fit['tree_step_ps']:.1f} ps, "
          f"line {fit['line_ps']:.1f} ps against {line_s * 1e12:.1f} ps swept, tree input edges "
          f"{fit['tree_rise_ps']:.1f} and {fit['tree_fall_ps']:.1f} ps, {cpu_minutes():.1f} cpu minutes so far",
          flush=True)
    return fit


def compile_logic(folder, coarse, fine, top="loop_top", **parameters):
    """Build the co-simulated logic with its preset codes and any other loop_logic parameters.

    The burst gives the restart's walk from the search's codes to the preset as many clocks as the model's
    walk takes."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    benches = [str(ROOT / "benches/loop_top.sv")]
    if top == "settling_top":
        benches.append(str(ROOT / "benches/line_model.sv"))
    settings = {"PRESET_COARSE": coarse, "PRESET_FINE": fine, "WALK_CLOCKS": model.walk_clocks(coarse, fine),
                **parameters}
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", f"{top}.vvp", "-s", top,
               *(f"-P{top}.{name}={int(value)}" for name, value in settings.items()), *sources, *benches]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return f"{top}.vvp"


def cosim(vdd, program="loop_top.vvp"):
    """The logic through d_cosim, between bridges on clk100, early and the code outputs."""
    digital = " ".join(f"d_{name}" for name in OUTPUTS)
    analog = " ".join(f"a_{name}" for name in OUTPUTS)
    return "\n".join([
        "* logic through bridges",
        "abridge_in [clk100 early] [d_clk d_early] bridge_in",
        f".model bridge_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
        f"alogic [d_clk d_early] [{' '.join(f'd_{name}' for name in WORDS)}] null logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{program}"] delay=1e-15',
        f"abridge_out [{digital}] [{analog}] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=60p t_fall=60p)",
    ])


def clear_pin():
    """The coarse select clear from the logic's line_clear through a kit buffer, with the wire of the pin
    sources' clear."""
    return "\n".join([
        "* coarse select clear from the logic's reset",
        spicegen.kit_cell("cleardriver", spicegen.KIT_BUFFER, "a_line_clear", "line_clear", wire="12f"),
    ])


def step_pin(source):
    """The tree's step pin through a kit buffer."""
    return "\n".join([
        "* tree step input",
        f"Xstepdriver {source} 0 0 vdd vdd step {spicegen.KIT_BUFFER}",
        f"Cstepwire step 0 {CODE_WIRE}",
    ])


def transient(stop, probes, measures=(), waves="waves.txt", halt=()):
    """Trap with KLU at the step limit; XSPICE would cut trtol to 1, so xtrtol keeps the analog value."""
    return "\n".join([
        ".option klu xtrtol=7",
        f".tran 10p {stop:.6g} 0 {ngspice.max_step():.3g}",
        ".control",
        "set num_threads=1",
        *halt,
        "run",
        f"wrdata {waves} {' '.join(probes)}",
        *measures,
        ".endc",
        ".end",
    ])


def deck(header, netlist, vdd, stop, program="loop_top.vvp", waves="waves.txt", halt_on_step=False,
         probes=("v(mesh)", "v(leaf)"), powerup="", step_side=None):
    """The whole loop: transistor blocks, the logic through d_cosim, kit inverters on the codes, and the
    logic's line clear through a kit buffer.

    With halt_on_step the run ends where the logic requests the tree step, or at stop if it never does, and
    the currents are averaged to the end. powerup holds initial conditions of the coarse select registers, and
    step_side sizes the tree's step capacitor."""
    pins = spicegen.COARSE_PINS + spicegen.FINE_PINS
    end = "" if halt_on_step else f" to={stop:.6g}"
    halt = [f"stop when v(a_step_request) > {vdd / 2:.4g}"] if halt_on_step else []
    return "\n".join([
        "closed loop",
        f'.include "{header}"',
        f'.include "{netlist}"',
        spicegen.supplies(),
        spicegen.mesh_driver(),
        spicegen.chain(step="step", clear=False, step_side=step_side),
        step_pin("a_step_request"),
        cosim(vdd, program),
        clear_pin(),
        powerup,
        "* kit inverters drive the line codes from the inverted logic outputs",
        *(f"Xdrive_{pin} a_{pin} 0 0 vdd vdd {pin} {spicegen.KIT_INVERTER}" for pin in pins),
        *(f"Cwire_{pin} {pin} 0 {CODE_WIRE}" for pin in pins),
        transient(stop, list(probes), waves=waves, halt=halt, measures=[
            f"meas tran vdd_current avg i(Vvdd) from={START:.6g}{end}",
            f"meas tran line_current avg i(Vline) from={START:.6g}{end}",
            "print vdd_current line_current",
        ]),
    ])


def settling_deck(header, netlist, vdd, vddl, stop, fit, program="settling_top.vvp", waves="waves.txt"):
    """Transistor detector and tree around the behavioural line and divider in d_cosim."""
    word = " ".join(f"d_{name}" for name in SETTLING_WORD)
    return "\n".join([
        "settling run",
        f'.include "{header}"',
        f'.include "{netlist}"',
        spicegen.supplies(),
        spicegen.mesh_driver(),
        f"Cmeshload mesh 0 {MESH_LOAD}",
        "* transistor tree and detector",
        "Xtree tree_in leaf step vtree 0 tree_load",
        "Xdetector mesh leaf hold early vdd 0 detector",
        f"Xearlyload early 0 0 vdd vdd early_load {spicegen.KIT_BUFFER}",
        "Cearlyload early_load 0 2f",
        "Vstepsource step_source 0 0",
        step_pin("step_source"),
        "* hold reaches the detector through a kit buffer",
        f"Xholddriver a_hold_request 0 0 vdd vdd hold {spicegen.KIT_BUFFER}",
        f"Chold hold 0 {HOLD_WIRE}",
        "* logic and behavioural line and divider",
        "abridge_in [early] [d_early] bridge_in",
        f".model bridge_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
        f"alogic [d_early] [{word}] null logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{program}"] delay=1e-15',
        "abridge_tree [d_tree_request] [tree_in] bridge_tree",
        f".model bridge_tree dac_bridge(out_low=0 out_high={vddl:.4g} t_rise={fit['tree_rise_ps']:.4g}p "
        f"t_fall={fit['tree_fall_ps']:.4g}p)",
        "abridge_out [d_hold_request d_locked] [a_hold_request a_locked] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=60p t_fall=60p)",
        transient(stop, ["v(mesh)", "v(leaf)", "v(tree_in)"], waves=waves),
    ])


def open_loop_deck(header, netlist, coarse, m, step_at, stop, waves="waves.txt", step_side=None):
    """The product chain at fixed codes, with the tree stepped once and kit-buffer probes on hold."""
    return "\n".join([
        "open-loop tree step",
        f'.include "{header}"',
        f'.include "{netlist}"',
        spicegen.supplies(),
        spicegen.mesh_driver(),
        spicegen.chain(step="step", step_side=step_side),
        spicegen.code_sources([(coarse, m)], [0.0]),
        f"Vstepsource step_source 0 pwl(0 0 {step_at:.6g} 0 {step_at + 100e-12:.6g} {{vdd}})",
        step_pin("step_source"),
        "* probe of the kit buffer that drives hold in the settling run",
        f"Xholdprobe hold 0 0 vdd vdd hold_probe {spicegen.KIT_BUFFER}",
        f"Choldprobe hold_probe 0 {HOLD_WIRE}",
        ".option klu",
        f".tran 10p {stop:.6g} 0 {ngspice.max_step():.3g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {waves} v(mesh) v(coarse_out) v(tree_in) v(leaf) v(clk100) v(hold) v(hold_probe)",
        ".endc",
        ".end",
    ])


def _after(edges, start, limit):
    later = edges[(edges > start) & (edges < start + limit)]
    if len(later) == 0:
        raise ValueError(f"no edge within {limit * 1e12:.0f} ps after {start * 1e9:.3f} ns")
    return float(later[0])


def slew(t, v, low, high, rising=True):
    """Mean 20 to 80 % transition time of the edges in one direction."""
    first = skew.crossings(t, v, low if rising else high, rising)
    second = skew.crossings(t, v, high if rising else low, rising)
    times = [_after(second, edge, 500e-12) - edge for edge in first if len(second[second > edge])]
    if not times:
        raise ValueError("no complete edge for the slew")
    return float(np.mean(times))


def open_loop_fit(waves, vdd, vddl, step_at, line_s, settle=4):
    """Tree delay with and without its step, and the timing the behavioural line and divider copy.

    line_s is the swept line delay at the run's codes, which picks each mesh edge's own output edge."""
    t, (mesh, coarse_out, tree_in, leaf, clk100, hold, probe) = skew.read_wrdata(waves, 7)
    mesh_rise = skew.crossings(t, mesh, vdd / 2, True)
    if len(mesh_rise) < 2 * settle + 4:
        raise ValueError(f"only {len(mesh_rise)} mesh edges in the open-loop run")
    tree_rise = skew.crossings(t, tree_in, vddl / 2, True)
    coarse_rise = skew.crossings(t, coarse_out, vddl / 2, True)
    leaf_rise = skew.crossings(t, leaf, vdd / 2, True)

    # tree delay of every settled edge, before and after the step
    before, after, line, fine_base = [], [], [], []
    for edge in mesh_rise[settle:]:
        near = tree_rise[np.abs(tree_rise - edge - line_s) < PERIOD / 2]
        entries = coarse_rise[coarse_rise < near[0]] if len(near) else []
        if len(near) == 0 or len(entries) == 0:
            continue
        start, entry = float(near[0]), float(entries[-1])
        try:
            end = _after(leaf_rise, start, PERIOD)
        except ValueError:
            continue
        line.append(start - edge)
        fine_base.append(start - entry)
        if end < step_at - 100e-12:
            before.append(end - start)
        elif start > step_at + PERIOD:
            after.append(end - start)
    if len(before) < 3 or len(after) < 3:
        raise ValueError(f"{len(before)} tree edges before the step and {len(after)} after it, 3 each needed")

    # divider timing against the mesh edge that starts its state 0
    clock_rise = skew.crossings(t, clk100, vdd / 2, True)
    clock_fall = skew.crossings(t, clk100, vdd / 2, False)
    hold_rise = skew.crossings(t, hold, vdd / 2, True)
    hold_fall = skew.crossings(t, hold, vdd / 2, False)
    probe_rise = skew.crossings(t, probe, vdd / 2, True)
    probe_fall = skew.crossings(t, probe, vdd / 2, False)
    rises = [edge for edge in clock_rise if edge > mesh_rise[settle]]
    timing = {"clock_rise": [], "clock_fall": [], "hold_rise": [], "hold_fall": [], "probe": []}
    for rise in rises:
        launch = float(mesh_rise[mesh_rise < rise][-1])
        try:
            fall = _after(clock_fall, rise, 8 * PERIOD)
            up = _after(hold_rise, rise, 8 * PERIOD)
            down = _after(hold_fall, up, 2 * PERIOD)
            probes = [_after(probe_rise, up, PERIOD) - up, _after(probe_fall, down, PERIOD) - down]
        except ValueError:
            continue
        timing["clock_rise"].append(rise - launch)
        timing["clock_fall"].append(fall - launch)
        timing["hold_rise"].append(up - launch)
        timing["hold_fall"].append(down - launch)
        timing["probe"] += probes
    if not timing["clock_rise"]:
        raise ValueError("no whole divider cycle in the open-loop run")
    mean = {name: float(np.mean(values)) for name, values in timing.items()}
    return {
        "tree_ps": float(np.mean(before)) * 1e12,
        "tree_step_ps": float(np.mean(after)) * 1e12,
        "step_ps": (float(np.mean(after)) - float(np.mean(before))) * 1e12,
        "line_ps": float(np.mean(line)) * 1e12,
        "fine_base_ps": float(np.mean(fine_base)) * 1e12,
        "mesh_first_ps": float(mesh_rise[0]) * 1e12,
        "tree_rise_ps": slew(t, tree_in, 0.2 * vddl, 0.8 * vddl, True) / 0.6 * 1e12,
        "tree_fall_ps": slew(t, tree_in, 0.2 * vddl, 0.8 * vddl, False) / 0.6 * 1e12,
        "clock_rise_ps": mean["clock_rise"] * 1e12,
        "clock_fall_ps": mean["clock_fall"] * 1e12,
        "hold_rise_ps": mean["hold_rise"] * 1e12,
        "hold_fall_ps": mean["hold_fall"] * 1e12,
        "buffer_ps": mean["probe"] * 1e12,
        "clock_rises_s": [float(edge) for edge in clock_rise],
        "clock_falls_s": [float(edge) for edge in clock_fall],
    }


def duty_table(rows, fine_coarse=None):
    """Duty of the buffer output by coarse code at m = 0, and its change with m at one coarse code.

    The fine codes are taken at the coarse code of the first row past the coarse sweep, as the sweep ran them."""
    if fine_coarse is None:
        if len(rows) <= 16:
            raise ValueError("the sweep rows end before the fine codes")
        fine_coarse = rows[16]["coarse"]
    coarse = {}
    for row in rows:
        if row["fine"] == 0:
            coarse.setdefault(row["coarse"], row["duty_pct"])
    fine = {row["fine"]: row["duty_pct"] for row in rows if row["coarse"] == fine_coarse}
    if sorted(coarse) != list(range(16)) or 0 not in fine:
        raise ValueError("the sweep rows lack a coarse code at m = 0 or the fine codes")
    measured = sorted(fine)
    offsets = np.interp(range(-1, 35), measured, [fine[m] - fine[0] for m in measured])
    return [coarse[c] for c in range(16)], [float(value) for value in offsets]


def line_fit(table, duty, fit, edges):
    """Verilog constants and tables of the behavioural line and divider."""
    coarse_duty, fine_duty = duty
    # the hold and code edges leave d_cosim through a 60 ps bridge ramp and a kit cell
    bridge = 30.0
    lines = [
        "// Generated by hibskew.closedloop.line_fit from this corner's sweep and open-loop run",
        f"localparam real PERIOD_PS = {table['period_ps']:.3f};",
        f"localparam real MESH_FIRST_PS = {fit['mesh_first_ps']:.3f};",
        f"localparam int MESH_EDGES = {edges};",
        "// d_cosim hands every output edge over one picosecond late",
        "localparam real OUTPUT_LAG_PS = 1.0;",
        f"localparam real CODE_DELAY_PS = {bridge + fit['buffer_ps']:.3f};",
        f"localparam real FINE_BASE_PS = {fit['fine_split_ps']:.3f};",
        f"localparam real TREE_RISE_PS = {fit['tree_rise_ps']:.3f};",
        f"localparam real TREE_FALL_PS = {fit['tree_fall_ps']:.3f};",
        f"localparam real CLOCK_RISE_PS = {fit['clock_rise_ps']:.3f};",
        f"localparam real CLOCK_FALL_PS = {fit['clock_fall_ps']:.3f};",
        f"localparam real HOLD_RISE_PS = {fit['hold_rise_ps'] - fit['buffer_ps'] - bridge:.3f};",
        f"localparam real HOLD_FALL_PS = {fit['hold_fall_ps'] - fit['buffer_ps'] - bridge:.3f};",
        "function automatic real coarse_ps(input int code);",
        "    case (code)",
        *(f"        {c}: coarse_ps = {value:.3f};" for c, value in enumerate(table["coarse_ps"])),
        "        default: coarse_ps = 0.0;",
        "    endcase",
        "endfunction",
        "function automatic real fine_ps(input int code);",
        "    case (code)",
        *(f"        {m}: fine_ps = {value:.3f};" for m, value in zip(range(-1, 35), table["fine_ps"])),
        "        default: fine_ps = 0.0;",
        "    endcase",
        "endfunction",
        "function automatic real duty_pct(input int coarse, input int fine);",
        "    real base;",
        "    case (coarse)",
        *(f"        {c}: base = {value:.3f};" for c, value in enumerate(coarse_duty)),
        "        default: base = 50.0;",
        "    endcase",
        "    case (fine)",
        *(f"        {m}: duty_pct = base + {value:.3f};" for m, value in zip(range(-1, 35), fine_duty)),
        "        default: duty_pct = base;",
        "    endcase",
        "endfunction",
    ]
    return "\n".join(lines) + "\n"


def read_trace(path):
    """One row per update, as the co-simulated top wrote it."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != TRACE_FIELDS:
            raise ValueError(f"{path}:{number}: garbled trace line {line!r}")
        try:
            update, ps, coarse, m, state, fine = (int(fields[0]), float(fields[1]), int(fields[2]),
                                                  int(fields[3]), int(fields[4]), int(fields[11]))
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled trace line {line!r}") from None
        flags = fields[5:11] + fields[12:]
        if any(flag not in ("0", "1") for flag in flags):
            raise ValueError(f"{path}:{number}: unknown flag in {line!r}")
        early, locked, lost, failed, done, window, step = (flag == "1" for flag in flags)
        rows.append({"update": update, "time": ps * 1e-12, "coarse": coarse, "m": m, "state": state,
                     "early": early, "locked": locked, "lock_lost": lost, "search_failed": failed,
                     "window_done": done, "window_locked": window, "fine": fine, "step": step})
    if not rows:
        raise ValueError(f"{path}: no updates traced")
    if [row["update"] for row in rows] != list(range(len(rows))):
        raise ValueError(f"{path}: updates not traced in order from 0")
    return rows


def check_tree_edges(waves, level, record, mesh_first_ps, signals=3, tolerance_ps=0.5):
    """Largest distance in ps between each tree-input edge and the time the behavioural line meant."""
    t, values = skew.read_wrdata(waves, signals)
    rises = skew.crossings(t, values[2], level, True)
    planned = []
    for number, line in enumerate(Path(record).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{record}:{number}: garbled line {line!r}")
        planned.append((mesh_first_ps + int(fields[0]) * PERIOD * 1e12 + float(fields[3])) * 1e-12)
    planned = [edge for edge in planned if edge < t[-1] - PERIOD]
    if len(planned) < 2 or len(rises) < len(planned):
        raise ValueError(f"{len(rises)} tree-input edges for {len(planned)} planned")
    error = max(abs(rises[k] - edge) for k, edge in enumerate(planned)) * 1e12
    if error > tolerance_ps:
        raise ValueError(f"a tree-input edge lies {error:.2f} ps from its planned time")
    return error


def skew_by_update(trace, waves, level, signals=2):
    """Leaf skew of every mesh cycle, grouped by the update it falls in."""
    t, values = skew.read_wrdata(waves, signals)
    edges = skew.leaf_skew(t, values[0], values[1], level)
    groups = {}
    for row in trace:
        begin = row["time"]
        groups[row["update"]] = [value for when, value in edges if begin <= when < begin + UPDATE]
    return groups


def first_update_time(falls, rises, start):
    """The clk100 edge that starts update 0: the first rise after a fall past start."""
    fall = next((edge for edge in falls if edge >= start), None)
    rise = next((edge for edge in rises if fall is not None and edge > fall), None)
    if rise is None:
        raise ValueError(f"no clk100 rise after a fall past {start * 1e9:.2f} ns")
    return rise


def print_updates(run, trace, by_update):
    """One line per traced update under the run's label: codes, state, flags and the mean leaf skew."""
    for row in trace:
        values = by_update.get(row["update"], [])
        mean = np.mean(values) * 1e12 if values else float("nan")
        print(f"{run}: update {row['update']:3d} C={row['coarse']:2d} m={row['m']:3d} F={row['fine']:2d} "
              f"state={row['state']} early={int(row['early'])} locked={int(row['locked'])} "
              f"window={int(row['window_done'])}{int(row['window_locked'])} edges={len(values)} "
              f"skew={mean:7.1f} ps", flush=True)


def settled_skew(by_update, first, last, edges=8):
    """Mean leaf skew in ps over every edge of updates first to last, eight edges each."""
    skews = []
    for update in range(first, last + 1):
        values = by_update.get(update, [])
        if len(values) != edges:
            raise ValueError(f"update {update} holds {len(values)} leaf edges, not {edges}")
        skews += values
    return float(np.mean(skews)) * 1e12


def printed_value(text, name):
    """A value that the deck printed as 'name = number'."""
    for line in text.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) >= 2 and fields[0] == name:
            return float(fields[1])
    raise ValueError(f"ngspice printed no {name}")


def run_end(rows, updates=LOOP_UPDATES, last_from=LAST_WINDOW_FROM):
    """The last update of a loop run: the first window judged at or after last_from, else updates."""
    return next((row["update"] for row in rows if row["window_done"] and last_from <= row["update"] <= updates),
                updates)


def window_checks(rows, by_update, first, end, changes=WINDOW_CHANGES, skew_ps=WINDOW_SKEW_PS):
    """Failures of the lock windows traced after update first up to end.

    A window traced at update u judged the decisions of updates u - 16 to u - 1, whose sign changes are counted
    from the decision before them, and the mean leaf skew is taken over every edge of those updates."""
    failures = []
    early = {row["update"]: row["early"] for row in rows}
    for row in rows:
        update = row["update"]
        if not row["window_done"] or update <= first or update > end:
            continue
        judged = range(update - LOCK_WINDOW, update)
        if judged[0] < 1:
            raise ValueError(f"the window traced at update {update} starts before the trace")
        count = sum(early[k] != early[k - 1] for k in judged)
        if count < changes:
            failures.append(f"the window traced at update {update} shows {count} sign changes, {changes} needed")
        edges = [value for k in judged for value in by_update.get(k, [])]
        if len(edges) < LOCK_WINDOW:
            raise ValueError(f"the window traced at update {update} holds {len(edges)} leaf edges")
        mean = float(np.mean(edges)) * 1e12
        if abs(mean) > skew_ps:
            failures.append(f"the window traced at update {update} has a mean leaf skew of {mean:+.1f} ps, "
                            f"beyond {skew_ps:g} ps")
    return failures


def loop_verdict(rows, by_update, updates=LOOP_UPDATES, lock_by=LOCK_BY, windows=WINDOWS_AFTER_LOCK):
    """Verdict of the transistor run's trace rows (agreement.settling_verdict fields) and its leaf skews.

    The run ends at the first lock window judged from update 61 on, or at update 76. locked must assert by
    update lock_by and hold to the run's end, with at least `windows` traced lock windows judged after it,
    every one passing, and no lock_lost or search_failed. Every window after lock must also show at least
    four sign changes and a mean leaf skew within 15 ps, which a stuck detector cannot give."""
    from hibskew import agreement

    end = run_end(rows, updates)
    verdict = agreement.settling_verdict(rows, end, hold_windows=windows)
    verdict["last_update"] = end
    first = verdict["first_locked_update"]
    if first is not None and first > lock_by:
        verdict["failures"].append(f"locked asserted at update {first}, after update {lock_by}")
    if first is not None:
        verdict["failures"] += window_checks(rows, by_update, first, end)
    verdict["held"] = not verdict["failures"]
    return verdict
