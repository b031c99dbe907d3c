#!/usr/bin/env python3
"""Closed-loop transistor bench"""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hibskew import closedloop, linesweep, ngspice  # noqa: E402

UPDATES = 60
SETTLED = (29, 60)
PRESET_OFFSET_CELLS = 2
RUN_MINUTES = 105


def main():
    header, netlist, folder = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd, vddl = ngspice.corner_value("vdd"), ngspice.corner_value("vddl")
    begun = time.time()

    # find the lock codes with a line sweep
    rows = linesweep.sweep(folder, header, netlist, corner, vdd, vddl, linesweep.preset_schedule(), name="loop_sweep")
    table = linesweep.preset_tables(rows, corner)
    coarse, m, target = closedloop.lock_codes(table)
    preset_fine = max(0, min(31, m - 1 - PRESET_OFFSET_CELLS))
    print(f"loop: lock near C={coarse} m={m} ({target * 1e-3:.3f} ns), preset C={coarse} F={preset_fine}", flush=True)

    # close the loop
    closedloop.compile_logic(folder, coarse, preset_fine)
    stop = (UPDATES + 8.5) * closedloop.UPDATE
    text = ngspice.run(closedloop.deck(header, netlist, vdd, stop), folder, "loop", minutes=RUN_MINUTES)
    trace = closedloop.read_trace(folder / "trace.txt")
    power = -(closedloop.printed_value(text, "vdd_current") * vdd +
              closedloop.printed_value(text, "line_current") * vddl) * 1e3

    # mean skew over the settled updates
    by_update = closedloop.skew_by_update(trace, folder / "waves.txt", vdd / 2)
    if UPDATES not in by_update:
        raise ValueError(f"the run ended at update {max(by_update)}, before update {UPDATES}")
    skews = [value for update in range(SETTLED[0], SETTLED[1] + 1) for value in by_update[update]]
    if len(skews) < 8 * (SETTLED[1] - SETTLED[0]):
        raise ValueError(f"only {len(skews)} leaf edges in updates {SETTLED[0]} to {SETTLED[1]}")
    phase_error = float(np.mean(skews)) * 1e12

    # locked: asserted within the run and held to its end, with no loss of lock
    run = [row for row in trace if row["update"] <= UPDATES]
    first = next((row["update"] for row in run if row["locked"]), None)
    held = first is not None and all(row["locked"] for row in run if row["update"] >= first)
    lost = any(row["lock_lost"] or row["search_failed"] for row in run)
    locked = int(held and not lost)

    # report
    for row in run:
        mean = np.mean(by_update[row["update"]]) * 1e12 if by_update[row["update"]] else float("nan")
        print(f"update {row['update']:2d}: C={row['coarse']:2d} m={row['m']:3d} F={row['fine']:2d} "
              f"state={row['state']} early={int(row['early'])} locked={int(row['locked'])} skew={mean:7.1f} ps")
    print(f"first_locked_update = {first if first is not None else -1}")
    print(f"locked = {locked}")
    print(f"phase_error_ps = {phase_error:.4g}")
    print(f"power_mw = {power:.4g}")
    print(f"wall_minutes = {(time.time() - begun) / 60:.3g}")


if __name__ == "__main__":
    ngspice.bench_main("loop", main)
