#!/usr/bin/env python3
"""Model against transistors on the tree step"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hibskew import agreement, closedloop, linesweep, ngspice  # noqa: E402
from hibskew.spicegen import PERIOD  # noqa: E402
from hibskew.tables import COARSE_CODES, LineTables  # noqa: E402

UPDATE = closedloop.UPDATE
GAINS = agreement.GAINS
STEP_UPDATE = 1
MIN_UPDATES_AFTER_STEP = 12
MODEL_HORIZON = 80
# The run's length is its count of updates. A wall-clock limit here stopped the half-step loop run at
# update 67 on a loaded machine, so only signoff's time-out of the bench ends a stuck run.
RUN_MINUTES = None
# The model's detector threshold is left at 0 ps. Every decision that sets the time to correct is taken
# while the skew lies at least half the step past the skew before the step, which no threshold within the
# detector's 3 ps can turn, and the skew before the step sits at a preset code, not at the threshold.
MODEL_OFFSET_PS = 0.0
# Update 0 starts at the first clk100 rise after a fall past START, some ten mesh periods after the start-up,
# by when the leaf skew had settled within 0.1 ps in the reference run at tt
REFERENCE_START = closedloop.START
# Side in um of the tree's step capacitor by corner, for a 40 ps step in the whole chain. At 3.8 um the
# open-loop step read 41.6, 39.3 and 34.5 ps at tt, ss and ff, and about 1.5 ps per um2 at ff in the tree bench.
STEP_SIDE_UM = {"tt": 3.7, "ss": 3.85, "ff": 4.2}
# The settled sweep runs from ten fine codes below the lock code to two above it, because the step adds delay
# and the correction walks the fine code down by five to eight cells.
SETTLED_BELOW = 10
SETTLED_ABOVE = 2


def step_side(corner):
    if corner not in STEP_SIDE_UM:
        raise ValueError(f"no tree step capacitor is sized for corner {corner}")
    return STEP_SIDE_UM[corner]


def settled_codes(coarse, lock_m):
    """Fine codes round the lock code at its coarse code, each held three periods and read at its second edge.

    The first edge after a fine code change reads short, because the fine enables change while that edge is
    still in the line, so only the second edge of each code is kept."""
    low, high = max(-1, lock_m - SETTLED_BELOW), min(34, lock_m + SETTLED_ABOVE)
    fine = [0] + [m for m in range(low, high + 1) if m != 0]
    return [((coarse, m), linesweep.COARSE_PERIODS) for m in fine]


def settled_sweep(folder, header, netlist, corner, vdd, vddl, name="agreement_sweep"):
    """The near-lock table of the loop's sweep, with the fine codes round lock read from settled edges."""
    before = closedloop.cpu_minutes()
    expected = linesweep.probe(folder, header, netlist, vdd, vddl, f"{name}_probe")
    coarse_rows = closedloop.probed_sweep(
        folder, header, netlist, corner, vdd, vddl,
        linesweep.preset_schedule(closedloop.STRIDED_COARSE, closedloop.STRIDED_FINE), expected, f"{name}_coarse")
    _, coarse, m, target = closedloop.strided_lock(coarse_rows, corner)
    print(f"{name}: lock near C={coarse} m={m} ({target * 1e-3:.3f} ns) on the strided tables", flush=True)

    # sweep the fine codes round lock on settled edges
    fine_rows = closedloop.probed_sweep(folder, header, netlist, corner, vdd, vddl, settled_codes(coarse, m),
                                        expected, f"{name}_fine")
    table = closedloop.near_lock_table(coarse_rows, fine_rows, corner)
    swept = [row["fine"] for row in fine_rows]
    print(f"{name}: lock point C={table['lock_coarse']} m={table['lock_fine_exact']:.2f}, tree "
          f"{table['tree_ps']:.1f} ps, settled fine codes {min(swept)} to {max(swept)}, smallest fine cell "
          f"{table['fine_cell_min_ps']:.2f} ps, {closedloop.cpu_minutes() - before:.2f} cpu minutes", flush=True)
    for row in fine_rows:
        print(f"{name}: C={row['coarse']} m={row['fine']:3d} line {row['line_ps']:.2f} ps", flush=True)
    return table


def model_tables(table):
    """The model's tables from the near-lock sweep. The strided sweep stops short of C = 15, so the codes
    above it carry its last step; a run that reaches one of them fails."""
    coarse = list(table["coarse_ps"])
    step = coarse[-1] - coarse[-2]
    coarse += [coarse[-1] + step * (index + 1) for index in range(COARSE_CODES - len(coarse))]
    return LineTables(table["corner"], coarse, table["fine_ps"], table["tree_ps"], table["period_ps"])


def check_swept(codes, table, run):
    beyond = [code for code in codes if code >= len(table["coarse_ps"])]
    if beyond:
        raise ValueError(f"the {run} reached C={beyond[0]}, past the swept coarse codes")


def edge_list(values):
    return " ".join(f"{value:6.1f}" for value in values)


def print_model(trace):
    for update in range(len(trace)):
        print(f"model run: update {update:3d} C={int(trace.C[update]):2d} m={int(trace.m[update]):3d} "
              f"F={int(trace.F[update]):2d} early={int(trace.early[update])} "
              f"edges {edge_list(trace.edge_skew[update])} ps", flush=True)


def print_reference(trace, by_update):
    for row in trace:
        values = [value * 1e12 for value in by_update.get(row["update"], [])]
        print(f"reference run: update {row['update']:3d} C={row['coarse']:2d} m={row['m']:3d} F={row['fine']:2d} "
              f"early={int(row['early'])} step={int(row['step'])} edges {edge_list(values)} ps", flush=True)


def print_plateaus(run, skews, codes, step_ps):
    for code, seconds, toward in agreement.plateaus(skews, codes, STEP_UPDATE, step_ps):
        print(f"{run}: plateau C={code[0]} m={code[1]} at {seconds * 1e9:6.2f} ns, {toward:+6.2f} ps toward the "
              f"step", flush=True)


def model_run(tables, coarse, fine, fit, updates):
    trace = agreement.model_run(tables, coarse, fine, GAINS, fit["step_ps"], STEP_UPDATE, updates, fit["tree_ps"],
                                MODEL_OFFSET_PS)
    seconds = agreement.time_to_correct(*agreement.model_updates(trace), STEP_UPDATE, fit["step_ps"])
    return trace, seconds


def reference_run(folder, header, netlist, vdd, fit, coarse, fine, updates, side):
    """The whole loop on transistors, held at the preset until the step's update ends."""
    print(f"reference run: whole loop on transistors, C={coarse} F={fine} fraction {agreement.FRACTION}, "
          f"dither off, Ki={GAINS[0]} Kp={GAINS[1]}, {fit['step_ps']:.1f} ps tree step at update {STEP_UPDATE}, "
          f"logic held to the end of it, {updates} updates", flush=True)
    word = agreement.gain_word(*GAINS)
    program = closedloop.compile_logic(folder, coarse, fine, PRESET_FRACTION=agreement.FRACTION, DITHER=0,
                                       ACQUIRE_GAINS=word, TRACK_GAINS=word, STEP_UPDATE=STEP_UPDATE,
                                       BURST_EARLY=0, START_PS=round(REFERENCE_START * 1e12),
                                       RESTART_UPDATE=STEP_UPDATE)

    # Run half an update past the last in case update 0 begins after the clk100 edge that the open-loop run
    # predicts. A later start cuts leaf edges off the last update, which the edge count catches.
    first = closedloop.first_update_time(fit["clock_falls_s"], fit["clock_rises_s"], REFERENCE_START)
    stop = first + (updates + 0.5) * UPDATE + 2 * PERIOD
    before = closedloop.cpu_minutes()
    deck = closedloop.deck(header, netlist, vdd, stop, program, waves="reference.txt", step_side=side)
    closedloop.run_cosim(deck, folder, "reference", RUN_MINUTES)
    (folder / "trace.txt").rename(folder / "reference_trace.txt")
    trace = closedloop.read_trace(folder / "reference_trace.txt")
    by_update = closedloop.skew_by_update(trace, folder / "reference.txt", vdd / 2)
    print_reference(trace, by_update)
    print(f"reference run: {closedloop.cpu_minutes() - before:.1f} cpu minutes", flush=True)
    if len(trace) < updates:
        raise ValueError(f"the reference run ended at update {len(trace) - 1}, {updates} updates needed")
    return trace[:updates], by_update


def main():
    header, netlist, folder = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd, vddl = ngspice.corner_value("vdd"), ngspice.corner_value("vddl")
    begun = time.time()
    side = step_side(corner)
    print(f"agreement: {corner}, step limit {ngspice.max_step() * 1e12:.3g} ps", flush=True)

    # sweep near the lock codes and measure the step open-loop there
    table = settled_sweep(folder, header, netlist, corner, vdd, vddl)
    coarse, m = table["lock_coarse"], table["lock_fine"]
    fine = m - 1
    fit = closedloop.open_loop(folder, header, netlist, vdd, vddl, table, coarse, m, step_side=side)
    step_ps = fit["step_ps"]
    tables = model_tables(table)

    # size the reference run from the model
    print(f"model run: preset C={coarse} F={fine} (lock point m={table['lock_fine_exact']:.2f}), tree "
          f"{fit['tree_ps']:.1f} ps, {step_ps:.1f} ps step, detector threshold {MODEL_OFFSET_PS:+.1f} ps",
          flush=True)
    _, model_s = model_run(tables, coarse, fine, fit, MODEL_HORIZON)
    if model_s is None:
        raise ValueError(f"the model does not correct the {step_ps:.1f} ps step within {MODEL_HORIZON} updates")
    updates = STEP_UPDATE + max(MIN_UPDATES_AFTER_STEP, math.ceil(2 * model_s / UPDATE))
    print(f"model run: corrects the step in {model_s * 1e9:.1f} ns, so the reference run takes {updates} updates",
          flush=True)

    # run the transistors, then the model through the same updates
    trace, by_update = reference_run(folder, header, netlist, vdd, fit, coarse, fine, updates, side)
    model_trace, model_s = model_run(tables, coarse, fine, fit, updates)
    print_model(model_trace)
    check_swept([row["coarse"] for row in trace], table, "reference run")
    check_swept(model_trace.C, table, "model run")

    # check the held codes
    held = [row["update"] for row in trace[:STEP_UPDATE + 1] if (row["coarse"], row["m"]) != (coarse, m)]
    if held:
        raise ValueError(f"the reference run left the preset codes at update {held[0]}, before the step")
    requested = next((row["update"] for row in trace if row["step"]), None)
    if requested != STEP_UPDATE:
        raise ValueError(f"the reference run requested the step at update {requested}, not {STEP_UPDATE}")

    # judge the edges, the sign and both times to correct
    counts = [len(by_update[row["update"]]) for row in trace]
    line = [tables.coarse_ps[row["coarse"]] + tables.fine_ps[row["m"] + 1] for row in trace]
    sign = agreement.correction_sign(line, STEP_UPDATE, step_ps, updates - STEP_UPDATE - 1)
    transistor_s = None
    if min(counts) == agreement.EDGES_PER_UPDATE:
        skews = [[value * 1e12 for value in by_update[row["update"]]] for row in trace]
        before = np.mean([np.mean(update) for update in skews[:STEP_UPDATE]])
        print(f"reference run: leaf skew {before:+.2f} ps at the preset before the step, model "
              f"{np.mean(model_trace.skew[:STEP_UPDATE]):+.2f} ps", flush=True)
        codes = [(row["coarse"], row["m"]) for row in trace]
        print_plateaus("reference run", skews, codes, step_ps)
        transistor_s = agreement.time_to_correct(skews, codes, STEP_UPDATE, step_ps)
    print_plateaus("model run", *agreement.model_updates(model_trace), step_ps)
    verdict = agreement.reference_verdict(counts, transistor_s is not None, sign)
    for failure in verdict["failures"]:
        print(f"reference run: {failure}", flush=True)

    # report
    print("open-loop run:")
    print(f"step_capacitor_side_um = {side:g}")
    print(f"tree_ps = {fit['tree_ps']:.4g}")
    print(f"step_ps = {step_ps:.4g}")
    print("reference run:")
    print(f"edges_per_update_min = {verdict['edges_per_update_min']}")
    print(f"updates = {updates}")
    if transistor_s is not None:
        print(f"step_time_transistor_ns = {transistor_s * 1e9:.4g}")
    print("model run:")
    if model_s is not None:
        print(f"step_time_model_ns = {model_s * 1e9:.4g}")
    print("model run against reference run:")
    if verdict["passed"] and model_s is not None:
        print(f"step_time_difference_ns = {(model_s - transistor_s) * 1e9:.4g}")
        print(f"step_time_error_pct = {agreement.error_pct(model_s, transistor_s):.4g}")
    else:
        print("agreement: error: step_time_error_pct not measured, the reference run failed", file=sys.stderr)
    print(f"cpu_minutes = {closedloop.cpu_minutes():.3g}")
    print(f"wall_minutes = {(time.time() - begun) / 60:.3g}")
    if not verdict["passed"] or model_s is None:
        sys.exit(1)


if __name__ == "__main__":
    ngspice.bench_main("agreement", main, errors=(agreement.AgreementError,))
