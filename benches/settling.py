#!/usr/bin/env python3
"""Settling run with a behavioural line"""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hibskew import agreement, closedloop, linesweep, ngspice  # noqa: E402
from hibskew.spicegen import PERIOD  # noqa: E402

UPDATE = closedloop.UPDATE
SETTLING_UPDATES = 120
SETTLED = (29, 60)
PRESET_OFFSET_CELLS = 2
# The run's length is its count of updates. A wall-clock limit here stopped the half-step loop run at
# update 67 on a loaded machine, so only signoff's time-out of the bench ends a stuck run.
RUN_MINUTES = None
RUN = "settling run (behavioural line)"


def sweep(folder, header, netlist, corner, vdd, vddl):
    print(f"sweep: line at {corner}, every coarse and fine code", flush=True)
    rows = linesweep.sweep(folder, header, netlist, corner, vdd, vddl, linesweep.schedule(), name="settling_sweep")
    table = linesweep.tables(rows, corner)
    print(f"sweep: coarse {table['coarse_ps'][0]:.1f} to {table['coarse_ps'][-1]:.1f} ps, fine range "
          f"{table['fine_ps'][-1] - table['fine_ps'][1]:.1f} ps, tree {table['tree_ps']:.1f} ps, "
          f"{closedloop.cpu_minutes():.1f} cpu minutes so far", flush=True)
    return rows, table


def settling_run(folder, header, netlist, vdd, vddl, table, rows, fit, coarse, m):
    preset = max(0, min(31, m - 1 - PRESET_OFFSET_CELLS))
    print(f"{RUN}: behavioural line and divider, transistor detector and tree, preset C={coarse} F={preset}, "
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
    before = closedloop.cpu_minutes()
    closedloop.run_cosim(closedloop.settling_deck(header, netlist, vdd, vddl, stop, fit, program,
                                                  waves="settling.txt"), folder, "settling", RUN_MINUTES)
    (folder / "trace.txt").rename(folder / "settling_trace.txt")

    # check the behavioural line's edges
    error = closedloop.check_tree_edges(folder / "settling.txt", vddl / 2, folder / "line.txt", fit["mesh_first_ps"])
    print(f"{RUN}: tree-input edges within {error:.3f} ps of the fitted line", flush=True)

    # judge the traced rows
    trace = closedloop.read_trace(folder / "settling_trace.txt")
    by_update = closedloop.skew_by_update(trace, folder / "settling.txt", vdd / 2, signals=3)
    closedloop.print_updates(RUN, trace, by_update)
    verdict = agreement.settling_verdict(trace, SETTLING_UPDATES)
    phase_error = closedloop.settled_skew(by_update, *SETTLED)
    for failure in verdict["failures"]:
        print(f"{RUN}: {failure}", flush=True)
    print(f"{RUN}: {closedloop.cpu_minutes() - before:.1f} cpu minutes", flush=True)
    return verdict, phase_error


def main():
    header, netlist, folder = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd, vddl = ngspice.corner_value("vdd"), ngspice.corner_value("vddl")
    begun = time.time()
    print(f"settling: {corner}, step limit {ngspice.max_step() * 1e12:.3g} ps, behavioural line", flush=True)

    # sweep the line and fit the behavioural line and divider
    rows, table = sweep(folder, header, netlist, corner, vdd, vddl)
    coarse, m, target = closedloop.lock_codes(table)
    print(f"settling: lock near C={coarse} m={m} ({target * 1e-3:.3f} ns)", flush=True)
    fit = closedloop.open_loop(folder, header, netlist, vdd, vddl, table, coarse, m)

    verdict, phase_error = settling_run(folder, header, netlist, vdd, vddl, table, rows, fit, coarse, m)
    first = verdict["first_locked_update"]

    # report every figure under the behavioural line
    print(f"{RUN}:")
    print(f"locked = {int(verdict['held'])}")
    print(f"first_locked_update = {first if first is not None else -1}")
    print(f"windows_after_lock = {verdict['windows_after_lock']}")
    print(f"phase_error_ps = {phase_error:.4g}")
    print(f"cpu_minutes = {closedloop.cpu_minutes():.3g}")
    print(f"wall_minutes = {(time.time() - begun) / 60:.3g}")


if __name__ == "__main__":
    ngspice.bench_main("settling", main, errors=(agreement.AgreementError,))
