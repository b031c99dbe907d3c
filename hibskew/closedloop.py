"""Closed-loop decks with the logic co-simulated"""

import re
import subprocess
from pathlib import Path

import numpy as np

from hibskew import ngspice, skew, spicegen
from hibskew.spicegen import PERIOD

ROOT = Path(__file__).resolve().parents[1]
UPDATE = 10e-9
OUTPUTS = [f"sel{i}" for i in reversed(range(16))] + [f"en{i}" for i in reversed(range(35))] + \
          ["locked", "lock_lost", "search_failed", "step_request"]
PADDING = [f"spare{i}" for i in reversed(range(9))]
# the two output words of loop_top, as d_cosim hands them over
WORDS = OUTPUTS + PADDING
SETTLING_WORD = ["tree_request", "hold_request", "locked"] + [f"spare{i}" for i in reversed(range(29))]
TRACE_FIELDS = 13
START = 3 * PERIOD
CODE_WIRE = "3f"
# coarse line and divider inputs on the mesh node: 18 fF gave the mesh edge that the two blocks give, at tt
MESH_LOAD = "18f"
HOLD_WIRE = "3f"


SHIM_REVERSAL = re.compile(r"^Error: time reversal \([^)]*\) in Icarus Shim VPI!$", re.M)
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|failed!", re.M)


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
        if FAILURE.search(rest) or "No. of Data Rows" not in rest:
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


def compile_logic(folder, coarse, fine, top="loop_top", **parameters):
    """Build the co-simulated logic with its preset codes and any other loop_logic parameters."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    benches = [str(ROOT / "benches/loop_top.sv")]
    if top == "settling_top":
        benches.append(str(ROOT / "benches/line_model.sv"))
    settings = {"PRESET_COARSE": coarse, "PRESET_FINE": fine, **parameters}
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


def step_pin(source):
    """The tree's step pin through a kit buffer."""
    return "\n".join([
        "* tree step input",
        f"Xstepdriver {source} 0 0 vdd vdd step {spicegen.KIT_BUFFER}",
        f"Cstepwire step 0 {CODE_WIRE}",
    ])


def transient(stop, probes, measures=(), waves="waves.txt"):
    """Trap with KLU at the step limit; XSPICE would cut trtol to 1, so xtrtol keeps the analog value."""
    return "\n".join([
        ".option klu xtrtol=7",
        f".tran 10p {stop:.6g} 0 {ngspice.max_step():.3g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {waves} {' '.join(probes)}",
        *measures,
        ".endc",
        ".end",
    ])


def deck(header, netlist, vdd, stop, program="loop_top.vvp", waves="waves.txt"):
    """The whole loop: transistor blocks, the logic through d_cosim, kit inverters on the codes."""
    pins = spicegen.COARSE_PINS + spicegen.FINE_PINS
    return "\n".join([
        "closed loop",
        f'.include "{header}"',
        f'.include "{netlist}"',
        spicegen.supplies(),
        spicegen.mesh_driver(),
        spicegen.chain(step="step"),
        step_pin("a_step_request"),
        cosim(vdd, program),
        "* kit inverters drive the line codes from the inverted logic outputs",
        *(f"Xdrive_{pin} a_{pin} 0 0 vdd vdd {pin} {spicegen.KIT_INVERTER}" for pin in pins),
        *(f"Cwire_{pin} {pin} 0 {CODE_WIRE}" for pin in pins),
        transient(stop, ["v(mesh)", "v(leaf)"], waves=waves, measures=[
            f"meas tran vdd_current avg i(Vvdd) from={START:.6g} to={stop:.6g}",
            f"meas tran line_current avg i(Vline) from={START:.6g} to={stop:.6g}",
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


def open_loop_deck(header, netlist, coarse, m, step_at, stop, waves="waves.txt"):
    """The product chain at fixed codes, with the tree stepped once and kit-buffer probes on hold."""
    return "\n".join([
        "open-loop tree step",
        f'.include "{header}"',
        f'.include "{netlist}"',
        spicegen.supplies(),
        spicegen.mesh_driver(),
        spicegen.chain(step="step"),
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


RECORDED = ["locked", "first_locked_update", "phase_error_ps", "power_mw", "wall_minutes"]


def recorded_figures(text):
    """Figures of one whole-loop bench log, or the error that ended it."""
    figures = {}
    for line in text.splitlines():
        fields = line.split(" = ")
        if len(fields) == 2 and fields[0] in RECORDED:
            figures[fields[0]] = fields[1].strip()
        elif line.startswith("loop: error:"):
            figures["error"] = line.removeprefix("loop: error:").strip()
    if "error" not in figures and any(name not in figures for name in RECORDED):
        figures["error"] = "the log ends before the figures"
    return figures


def whole_verdict(rows, updates=60):
    """Lock of a whole-loop run's trace rows: asserted and held to the last update, with no lock_lost or
    search_failed.

    No lock window after lock is asked for, because the first closes about 16 updates after the one
    that asserts lock, which in 60 updates from a preset two cells off comes at update 47."""
    from hibskew import agreement

    return agreement.settling_verdict(rows, updates, hold_windows=0)


def judge_whole(trace_path, updates=60):
    """The whole-loop verdict of a trace file, as text fields for the record."""
    verdict = whole_verdict(read_trace(trace_path), updates)
    return {"locked": str(int(verdict["held"])), "windows_after_lock": str(verdict["windows_after_lock"]),
            "failures": "; ".join(verdict["failures"])}


def record_corners(runs):
    """The document of the whole transistor loop at every corner, from the bench logs and traces.

    runs holds (corner, log, trace) with trace None where the run left none."""
    lines = [
        "..",
        "   Generated by python3 -m hibskew.closedloop (make lock-corners) from the bench logs and traces.",
        "",
        "Closed loop on transistors at every corner",
        "=========================================",
        "",
        "Every block of the loop runs on transistors (schematic) with the logic co-simulated, for 60",
        "updates from preset codes two fine cells below the lock point, with the dither on and the",
        "acquisition gains. The phase error is the mean leaf skew over updates 29 to 60. The run is",
        "the ``loop`` bench with ``HIBSKEW_LOOP=whole``, outside CI. Lock is judged from each run's",
        "trace: ``locked`` asserted and held to update 60, with no ``lock_lost`` or ``search_failed``.",
        "The first lock window after the one that asserts lock closes about 16 updates later, so a run",
        "that locks after update 44 shows none; the windows column counts those judged after lock.",
        "",
        "======  ======  ===================  =======  ==============  ========  ============  ==============",
        "Corner  Locked  First locked update  Windows  Phase error ps  Power mW  Wall minutes  Note",
        "======  ======  ===================  =======  ==============  ========  ============  ==============",
    ]
    for corner, log, trace in runs:
        figures = recorded_figures(Path(log).read_text()) if Path(log).is_file() else {"error": "no log"}
        figures.pop("locked", None)
        notes = [figures.get("error", "")]
        if trace is not None and Path(trace).is_file():
            try:
                judged = judge_whole(trace)
                figures.update(locked=judged["locked"], windows=judged["windows_after_lock"])
                notes.append(judged["failures"])
            except (ValueError, OSError) as error:
                notes.append(f"trace: {error}")
        else:
            notes.append("no trace")
        note = "; ".join(text for text in notes if text)
        row = [corner, figures.get("locked", ""), figures.get("first_locked_update", ""), figures.get("windows", ""),
               figures.get("phase_error_ps", ""), figures.get("power_mw", ""), figures.get("wall_minutes", ""), note]
        widths = [6, 6, 19, 7, 14, 8, 12, 14]
        lines.append("  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip())
    lines.append(lines[-len(runs) - 1])
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import sys

    pairs = [argument.split("=", 1) for argument in sys.argv[1:]]
    if not pairs or any(len(pair) != 2 for pair in pairs):
        sys.exit("usage: python3 -m hibskew.closedloop CORNER=LOG[,TRACE] ...")
    runs = [(corner, *(paths.split(",", 1) if "," in paths else (paths, None))) for corner, paths in pairs]
    print(record_corners(runs), end="")
