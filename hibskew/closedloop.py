"""Closed-loop transistor decks with the logic co-simulated"""

import subprocess
from pathlib import Path

import numpy as np

from hibskew import linesweep, ngspice, skew, spicegen

ROOT = Path(__file__).resolve().parents[1]
UPDATE = 10e-9
OUTPUTS = [f"sel{i}" for i in reversed(range(16))] + [f"en{i}" for i in reversed(range(35))] + \
          ["locked", "lock_lost", "search_failed"]
PADDING = [f"spare{i}" for i in reversed(range(10))]
# the two output words of loop_top, as d_cosim hands them over
WORDS = OUTPUTS + PADDING
TRACE_FIELDS = 11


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


def compile_logic(folder, coarse, fine, tracking_gains=0):
    """Build the co-simulated logic with its preset codes; tracking_gains 0 keeps the reset gains."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-o", "loop.vvp", "-s", "loop_top",
               f"-Ploop_top.PRESET_COARSE={coarse}", f"-Ploop_top.PRESET_FINE={fine}",
               f"-Ploop_top.TRACKING_GAINS={tracking_gains}", *sources, str(ROOT / "benches/loop_top.sv")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"iverilog failed: {done.stderr.strip()[:400]}")


def cosim(vdd, program="loop.vvp"):
    """The logic through d_cosim, between bridges on clk100, early and the code outputs."""
    digital = " ".join(f"d_{name}" for name in OUTPUTS)
    analog = " ".join(f"a_{name}" for name in OUTPUTS)
    return "\n".join([
        "* logic through bridges",
        "abridge_in [clk100 early] [d_clk d_early] bridge_in",
        f".model bridge_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
        f"alogic [d_clk d_early] [{' '.join(f'd_{name}' for name in WORDS)}] null logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{program}"]',
        f"abridge_out [{digital}] [{analog}] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=60p t_fall=60p)",
    ])


def deck(header, netlist, vdd, stop, step_at=None):
    """The whole loop: transistor blocks, the logic through d_cosim, kit buffers on the codes."""
    pins = spicegen.COARSE_PINS + spicegen.FINE_PINS
    if step_at is None:
        step = ["Vstep step_source 0 0"]
    else:
        step = [f"Vstep step_source 0 pwl(0 0 {step_at:.6g} 0 {step_at + 100e-12:.6g} {{vdd}})"]
    step.append(f"Xstepdriver step_source 0 0 vdd vdd step {spicegen.KIT_BUFFER}")
    return "\n".join([
        "closed loop",
        f'.include "{header}"',
        f'.include "{netlist}"',
        spicegen.supplies(),
        spicegen.mesh_driver(),
        spicegen.chain(step="step"),
        "* tree step input",
        *step,
        cosim(vdd),
        "* kit inverters drive the line codes from the inverted logic outputs",
        *(f"Xdrive_{pin} a_{pin} 0 0 vdd vdd {pin} {spicegen.KIT_INVERTER}" for pin in pins),
        *(f"Cwire_{pin} {pin} 0 3f" for pin in pins),
        "* XSPICE would cut trtol to 1, which doubles the time points, so keep the analog value",
        ".option klu xtrtol=7",
        f".tran 10p {stop:.6g} 0 {ngspice.max_step():.3g}",
        ".control",
        "run",
        "wrdata waves.txt v(mesh) v(leaf)",
        f"meas tran vdd_current avg i(Vvdd) from=20n to={stop:.6g}",
        f"meas tran line_current avg i(Vline) from=20n to={stop:.6g}",
        "print vdd_current line_current",
        ".endc",
        ".end",
    ])


def read_trace(path):
    """One row per update, as the co-simulated top wrote it."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != TRACE_FIELDS:
            raise ValueError(f"{path}:{number}: garbled trace line {line!r}")
        update, ps, coarse, m, state, early, locked, lost, failed, _, fine = fields
        rows.append({"update": int(update), "time": float(ps) * 1e-12, "coarse": int(coarse), "m": int(m),
                     "state": int(state), "early": early == "1", "locked": locked == "1", "lock_lost": lost == "1",
                     "search_failed": failed == "1", "fine": int(fine)})
    if not rows:
        raise ValueError(f"{path}: no updates traced")
    return rows


def skew_by_update(trace, waves, level):
    """Leaf skew of every mesh cycle, grouped by the update it falls in."""
    t, (mesh, leaf) = skew.read_wrdata(waves, 2)
    edges = skew.leaf_skew(t, mesh, leaf, level)
    groups = {}
    for row in trace:
        begin = row["time"]
        groups[row["update"]] = [value for when, value in edges if begin <= when < begin + UPDATE]
    return groups


def printed_value(text, name):
    """A value that the deck printed as 'name = number'."""
    for line in text.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) >= 2 and fields[0] == name:
            return float(fields[1])
    raise ValueError(f"ngspice printed no {name}")
