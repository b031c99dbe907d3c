#!/usr/bin/env python3
"""Closed-loop bench"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hibskew import agreement, closedloop, linesweep, ngspice  # noqa: E402
from hibskew.spicegen import PERIOD  # noqa: E402
from hibskew.tables import LineTables  # noqa: E402

UPDATE = closedloop.UPDATE
SETTLING_UPDATES = 120
WHOLE_UPDATES = 60
SETTLED = (29, 60)
PRESET_OFFSET_CELLS = 2
REFERENCE_UPDATES = 14
STEP_UPDATE = 2
FRACTION = 127
# gain pairs (Ki, Kp) tried in the model, for a step corrected in about 8 updates
GAIN_CHOICES = [(16, 8), (24, 12), (32, 16), (40, 20), (48, 24), (63, 32), (40, 63), (63, 63)]
TARGET_UPDATES = 8
MARGIN_PS = 3.0
RUN_MINUTES = 25
# The decision that the first clk100 edge registers left the race latch about four mesh edges before it. At ff the
# line's first leaf edge after the start-up, 111 ps late, fell there, so the logic took a late decision that the
# model, which sees the preset codes from the start, never took. The reference run lets one whole update of settled
# leaf edges pass before its first clk100 edge.
REFERENCE_START = closedloop.START + UPDATE


def cpu_minutes():
    times = os.times()
    return (times.children_user + times.children_system) / 60


def print_updates(run, trace, by_update):
    for row in trace:
        values = by_update.get(row["update"], [])
        mean = np.mean(values) * 1e12 if values else float("nan")
        print(f"{run}: update {row['update']:3d} C={row['coarse']:2d} m={row['m']:3d} F={row['fine']:2d} "
              f"state={row['state']} early={int(row['early'])} locked={int(row['locked'])} "
              f"window={int(row['window_done'])}{int(row['window_locked'])} edges={len(values)} "
              f"skew={mean:7.1f} ps", flush=True)


def sweep(folder, header, netlist, corner, vdd, vddl):
    print(f"sweep: line at {corner}, every coarse and fine code", flush=True)
    rows = linesweep.sweep(folder, header, netlist, corner, vdd, vddl, linesweep.schedule(), name="loop_sweep")
    table = linesweep.tables(rows, corner)
    print(f"sweep: coarse {table['coarse_ps'][0]:.1f} to {table['coarse_ps'][-1]:.1f} ps, fine range "
          f"{table['fine_ps'][-1] - table['fine_ps'][1]:.1f} ps, tree {table['tree_ps']:.1f} ps, "
          f"{cpu_minutes():.1f} cpu minutes so far", flush=True)
    return rows, table


def open_loop(folder, header, netlist, vdd, vddl, table, coarse, m):
    """Tree delay with and without the step, and the divider's timing, at the lock codes."""
    step_at = 4 * PERIOD + 8 * PERIOD
    stop = step_at + 8 * PERIOD + PERIOD / 2
    print(f"open loop: tree step at C={coarse} m={m}", flush=True)
    ngspice.run(closedloop.open_loop_deck(header, netlist, coarse, m, step_at, stop, waves="open_loop.txt"),
                folder, "open_loop", minutes=RUN_MINUTES)
    line_s = (table["coarse_ps"][coarse] + table["fine_ps"][m + 1]) * 1e-12
    fit = closedloop.open_loop_fit(folder / "open_loop.txt", vdd, vddl, step_at, line_s)
    fit["fine_split_ps"] = fit["fine_base_ps"] - table["fine_ps"][m + 1]
    print(f"open loop: tree {fit['tree_ps']:.1f} ps, with its step {fit['tree_step_ps']:.1f} ps, "
          f"line {fit['line_ps']:.1f} ps against {line_s * 1e12:.1f} ps swept, tree input edges "
          f"{fit['tree_rise_ps']:.1f} and {fit['tree_fall_ps']:.1f} ps, {cpu_minutes():.1f} cpu minutes so far",
          flush=True)
    return fit


def settling_run(folder, header, netlist, vdd, vddl, table, rows, fit, coarse, m):
    preset = max(0, min(31, m - 1 - PRESET_OFFSET_CELLS))
    print(f"settling run: behavioural line and divider, preset C={coarse} F={preset}, "
          f"{SETTLING_UPDATES} updates", flush=True)
    start = closedloop.START
    edges = int((start + (SETTLING_UPDATES + 3) * UPDATE) / PERIOD) + 8
    fitted = closedloop.line_fit(table, closedloop.duty_table(rows), fit, edges)
    (folder / "line_fit.svh").write_text(fitted)
    program = closedloop.compile_logic(folder, coarse, preset, top="settling_top", START_PS=round(start * 1e12))

    # update 0 starts at the behavioural clk100 edge after the start-up
    launch = [fit["mesh_first_ps"] * 1e-12 + 8 * PERIOD * j for j in range(4)]
    first_rise = closedloop.first_update_time([t + fit["clock_fall_ps"] * 1e-12 for t in launch],
                                   [t + fit["clock_rise_ps"] * 1e-12 for t in launch], start)
    stop = first_rise + (SETTLING_UPDATES + 1) * UPDATE + PERIOD
    before = cpu_minutes()
    closedloop.run_cosim(closedloop.settling_deck(header, netlist, vdd, vddl, stop, fit, program,
                                                  waves="settling.txt"), folder, "settling", RUN_MINUTES)
    (folder / "trace.txt").rename(folder / "settling_trace.txt")
    error = closedloop.check_tree_edges(folder / "settling.txt", vddl / 2, folder / "line.txt", fit["mesh_first_ps"])
    print(f"settling run: tree-input edges within {error:.3f} ps of the fitted line", flush=True)
    trace = closedloop.read_trace(folder / "settling_trace.txt")
    by_update = closedloop.skew_by_update(trace, folder / "settling.txt", vdd / 2, signals=3)
    print_updates("settling run", trace, by_update)
    verdict = agreement.settling_verdict(trace, SETTLING_UPDATES)
    phase_error = closedloop.settled_skew(by_update, *SETTLED)
    for failure in verdict["failures"]:
        print(f"settling run: {failure}", flush=True)
    print(f"settling run: {cpu_minutes() - before:.1f} cpu minutes", flush=True)
    return verdict, phase_error


def choose_gains(tables, coarse, m, fit, detector_ps, horizon=40):
    """Start code, gain pair and model updates for the reference run.

    The cells quantise the leaf skew, so where the model's correcting update lies within a ps or two of half
    the step, a table error of a ps moves the transistor correction by a whole integral period. Codes within a
    cell of the lock point and every gain pair are tried, each through the slowest of the decisions that the
    detector can take before the step (agreement.slowest_correction); those that clear half the step by
    MARGIN_PS are preferred, and among them the correction nearest TARGET_UPDATES updates is taken."""
    choices = []
    step_ps = fit["step_ps"]
    for start in (m, m - 1, m + 1):
        if not 1 <= start <= 32:
            continue
        for gains in GAIN_CHOICES:
            writes = agreement.reference_writes(coarse, start - 1, FRACTION, gains)
            slowest = agreement.slowest_correction(tables, writes, step_ps, STEP_UPDATE, horizon, fit["tree_ps"],
                                                   detector_ps)
            if slowest is None:
                print(f"model: F={start - 1} Ki={gains[0]} Kp={gains[1]} does not correct the step "
                      f"with every decision before it", flush=True)
                continue
            count, margin = slowest
            print(f"model: F={start - 1} Ki={gains[0]} Kp={gains[1]} corrects the step in {count} updates "
                  f"at the slowest, {margin:.2f} ps clear of half the step", flush=True)
            choices.append((margin < MARGIN_PS, abs(count - TARGET_UPDATES), -margin, start, gains, count))
    if not choices:
        raise ValueError(f"no gain pair corrects the {step_ps:.1f} ps step within {horizon} updates in the model")
    *_, start, gains, count = min(choices)
    return start, gains, count


def start_code(table, fit, coarse, m):
    """The fine code nearest the lock point on the transistor line, whose delay at the open-loop
    run's code differs from the swept tables by a few ps."""
    offset = fit["line_ps"] - (table["coarse_ps"][coarse] + table["fine_ps"][m + 1])
    needed = table["period_ps"] * round((fit["line_ps"] + fit["tree_ps"]) / table["period_ps"]) - fit["tree_ps"]
    delays = [table["coarse_ps"][coarse] + table["fine_ps"][code + 1] + offset for code in range(1, 33)]
    return 1 + int(np.argmin(np.abs(np.array(delays) - needed)))


def reference_run(folder, header, netlist, vdd, vddl, table, tables, fit, coarse, m, phase_error):
    step_ps = fit["step_ps"]
    m = start_code(table, fit, coarse, m)

    # give the model the open-loop tree and the detector threshold that held the settling run
    detector_ps = -phase_error
    print(f"model: tree {fit['tree_ps']:.1f} ps, detector offset {detector_ps:+.2f} ps from the settling run",
          flush=True)
    m, gains, model_updates = choose_gains(tables, coarse, m, fit, detector_ps)

    # run long enough for a transistor correction 30 % slower than the model's
    updates = max(REFERENCE_UPDATES, STEP_UPDATE + math.ceil(1.3 * model_updates) + 1)
    writes = agreement.reference_writes(coarse, m - 1, FRACTION, gains)
    _, _, burst = agreement.model_step(tables, writes, step_ps, STEP_UPDATE, updates, fit["tree_ps"], detector_ps)
    print(f"reference run: whole loop on transistors, C={coarse} F={m - 1} fraction {FRACTION}, dither off, "
          f"Ki={gains[0]} Kp={gains[1]}, {step_ps:.1f} ps tree step at update {STEP_UPDATE}, {updates} updates",
          flush=True)

    word = agreement.gain_word(*gains)
    program = closedloop.compile_logic(folder, coarse, m - 1, PRESET_FRACTION=FRACTION, DITHER=0,
                                       ACQUIRE_GAINS=word, TRACK_GAINS=word, STEP_UPDATE=STEP_UPDATE,
                                       BURST_EARLY=burst, START_PS=round(REFERENCE_START * 1e12))
    # the open-loop run's clk100 edges end before the update after REFERENCE_START, so count one update on
    first = closedloop.first_update_time(fit["clock_falls_s"], fit["clock_rises_s"], closedloop.START) + UPDATE
    # Run one update past the last, because update 0 began half an update after the predicted clk100 edge at
    # tt, and the last update then lost two of its eight leaf edges.
    stop = first + (updates + 1) * UPDATE + 2 * PERIOD
    before = cpu_minutes()
    text = closedloop.run_cosim(closedloop.deck(header, netlist, vdd, stop, program, waves="reference.txt"),
                                folder, "reference", RUN_MINUTES)
    (folder / "trace.txt").rename(folder / "reference_trace.txt")
    trace = closedloop.read_trace(folder / "reference_trace.txt")
    power = -(closedloop.printed_value(text, "vdd_current") * vdd +
              closedloop.printed_value(text, "line_current") * vddl) * 1e3
    by_update = closedloop.skew_by_update(trace, folder / "reference.txt", vdd / 2)
    print_updates("reference run", trace, by_update)
    if len(trace) < updates:
        raise ValueError(f"the reference run ended at update {len(trace) - 1}")
    trace = trace[:updates]

    # the model through the same step, from the codes and filter state that the transistor logic reached
    decisions = agreement.pre_step_decisions(trace, STEP_UPDATE)
    model_trace, offset, _ = agreement.model_step(tables, writes, step_ps, STEP_UPDATE, updates, fit["tree_ps"],
                                                  detector_ps, decisions)
    model_s = agreement.model_time(model_trace, offset, STEP_UPDATE, step_ps)
    print("model run: decisions before the step from the reference run (update: early) " +
          " ".join(f"{update}:{int(early)}" for update, early in sorted(decisions.items())), flush=True)
    print("model run: fine code by update " + " ".join(str(value) for value in model_trace.m[offset:]), flush=True)

    # edges, sign and time to correct
    counts = [len(by_update[row["update"]]) for row in trace]
    line = [table["coarse_ps"][row["coarse"]] + table["fine_ps"][row["m"] + 1] for row in trace]
    sign = agreement.correction_sign(line, STEP_UPDATE, step_ps, updates - STEP_UPDATE - 1)
    try:
        transistor_s = agreement.time_to_correct([[value * 1e12 for value in by_update[row["update"]]]
                                                  for row in trace], STEP_UPDATE, step_ps)
    except agreement.AgreementError as error:
        print(f"reference run: {error}", flush=True)
        transistor_s = None
    verdict = agreement.reference_verdict(counts, transistor_s is not None, sign)
    for failure in verdict["failures"]:
        print(f"reference run: {failure}", flush=True)
    print(f"reference run: {cpu_minutes() - before:.1f} cpu minutes", flush=True)
    return verdict, power, transistor_s, model_s


def whole_loop(folder, header, netlist, vdd, table):
    """The 60-update transistor loop from preset codes two cells below lock, dither on."""
    coarse, m, _ = closedloop.lock_codes(table)
    preset = max(0, min(31, m - 1 - PRESET_OFFSET_CELLS))
    print(f"whole loop: every block on transistors, preset C={coarse} F={preset}, {WHOLE_UPDATES} updates",
          flush=True)
    program = closedloop.compile_logic(folder, coarse, preset, START_PS=round(closedloop.START * 1e12))
    stop = closedloop.START + (WHOLE_UPDATES + 2) * UPDATE + 2 * PERIOD
    text = closedloop.run_cosim(closedloop.deck(header, netlist, vdd, stop, program, waves="whole.txt"), folder,
                                "whole", 110)
    trace = closedloop.read_trace(folder / "trace.txt")
    by_update = closedloop.skew_by_update(trace, folder / "whole.txt", vdd / 2)
    print_updates("whole loop", trace, by_update)
    verdict = closedloop.whole_verdict(trace, WHOLE_UPDATES)
    for failure in verdict["failures"]:
        print(f"whole loop: {failure}", flush=True)
    print(f"whole loop: {verdict['windows_after_lock']} lock windows judged after lock", flush=True)
    power = -(closedloop.printed_value(text, "vdd_current") * vdd +
              closedloop.printed_value(text, "line_current") * ngspice.corner_value("vddl")) * 1e3
    print("whole loop:")
    print(f"locked = {int(verdict['held'])}")
    print(f"first_locked_update = {verdict['first_locked_update'] if verdict['first_locked_update'] is not None else -1}")
    print(f"phase_error_ps = {closedloop.settled_skew(by_update, *SETTLED):.4g}")
    print(f"power_mw = {power:.4g}")


def main():
    header, netlist, folder = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd, vddl = ngspice.corner_value("vdd"), ngspice.corner_value("vddl")
    begun = time.time()
    whole = os.environ.get("HIBSKEW_LOOP") == "whole"
    form = "whole transistor loop" if whole else "settling and reference runs"
    print(f"loop: {corner}, step limit {ngspice.max_step() * 1e12:.3g} ps, {form}", flush=True)

    # sweep the line and find the lock codes
    rows, table = sweep(folder, header, netlist, corner, vdd, vddl)
    if whole:
        whole_loop(folder, header, netlist, vdd, table)
        print(f"wall_minutes = {(time.time() - begun) / 60:.3g}")
        return
    coarse, m, target = closedloop.lock_codes(table)
    print(f"loop: lock near C={coarse} m={m} ({target * 1e-3:.3f} ns)", flush=True)

    # measure the step, then run both loops and the model
    fit = open_loop(folder, header, netlist, vdd, vddl, table, coarse, m)
    tables = LineTables(corner, table["coarse_ps"], table["fine_ps"], table["tree_ps"], table["period_ps"])

    settling, phase_error = settling_run(folder, header, netlist, vdd, vddl, table, rows, fit, coarse, m)
    reference, power, transistor_s, model_s = reference_run(folder, header, netlist, vdd, vddl, table, tables,
                                                            fit, coarse, m, phase_error)
    locked = int(settling["held"] and reference["passed"])

    # report each figure under its run
    print("settling run:")
    print(f"first_locked_update = {settling['first_locked_update'] if settling['first_locked_update'] is not None else -1}")
    print(f"phase_error_ps = {phase_error:.4g}")
    print("reference run:")
    print(f"edges_per_update_min = {reference['edges_per_update_min']}")
    print(f"power_mw = {power:.4g}")
    print(f"step_ps = {fit['step_ps']:.4g}")
    if transistor_s is not None:
        print(f"step_time_transistor_ns = {transistor_s * 1e9:.4g}")
    print("model run:")
    if model_s is not None:
        print(f"step_time_model_ns = {model_s * 1e9:.4g}")
    print("settling and reference runs:")
    print(f"locked = {locked}")
    if transistor_s is not None and model_s is not None:
        print(f"step_time_error_pct = {agreement.error_pct(model_s, transistor_s):.4g}")
    else:
        print("loop: error: step_time_error_pct not measured, a run did not correct the step", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - begun) / 60:.3g}")
    print(f"cpu_minutes = {cpu_minutes():.3g}")


if __name__ == "__main__":
    ngspice.bench_main("loop", main, errors=(agreement.AgreementError,))
