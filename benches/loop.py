#!/usr/bin/env python3
"""Closed-loop bench"""

import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hibskew import agreement, closedloop, ngspice, pulses, skew, spicegen  # noqa: E402
from hibskew.spicegen import PERIOD  # noqa: E402

UPDATE = closedloop.UPDATE
SETTLED = (29, 60)
# The run starts one fine cell below the predicted lock point, so the leaf starts early and the logic must
# acquire and reach lock on its own
START_OFFSET_CELLS = -1
# The run's length is its count of updates. A wall-clock limit here stopped the half-step loop run at
# update 67 on a loaded machine, so only signoff's time-out of the bench ends a stuck run.
RUN_MINUTES = None
PROBES = ("v(mesh)", "v(leaf)", "v(tree_in)")


def transistor_run(folder, header, netlist, vdd, vddl, table):
    coarse, exact = table["lock_coarse"], table["lock_fine_exact"]
    fine, fraction = closedloop.dithered_preset(exact + START_OFFSET_CELLS)
    mean = fine + 1 + fraction / 128
    print(f"transistor run: every block on transistors, preset C={coarse} F={fine} fraction {fraction} "
          f"(mean m {mean:.3f}, {mean - exact:+.3f} cells from the lock point {exact:.3f}), dither on, "
          f"register gains, to the first window judged from update {closedloop.LAST_WINDOW_FROM} or update "
          f"{closedloop.LOOP_UPDATES}", flush=True)
    program = closedloop.compile_logic(folder, coarse, fine, PRESET_FRACTION=fraction, DITHER=1,
                                       STEP_UPDATE=closedloop.LOOP_UPDATES + 1,
                                       STOP_WINDOW=closedloop.LAST_WINDOW_FROM,
                                       START_PS=round(closedloop.START * 1e12))

    # The run halts where the logic requests its end, at the first lock window judged from update 61 on or
    # at the edge that ends update 76. The divider starts in whatever state its operating point gives, so
    # update 0 can begin up to one and a half updates after the start-up, and the transient's own end allows
    # for that. The coarse select registers start from power-up levels drawn from the run's seed.
    stop = closedloop.START + 1.5 * UPDATE + (closedloop.LOOP_UPDATES + 1) * UPDATE + 2 * PERIOD
    powerup = spicegen.select_powerup(ngspice.seed(header), vddl)
    before = closedloop.cpu_minutes()
    text = closedloop.run_cosim(closedloop.deck(header, netlist, vdd, stop, program, waves="loop.txt",
                                                halt_on_step=True, probes=PROBES, powerup=powerup),
                                folder, "loop", RUN_MINUTES)
    minutes = closedloop.cpu_minutes() - before
    print(f"transistor run: {minutes:.1f} cpu minutes", flush=True)

    # judge the traced rows
    trace = closedloop.read_trace(folder / "trace.txt")
    by_update = closedloop.skew_by_update(trace, folder / "loop.txt", vdd / 2, signals=len(PROBES))
    closedloop.print_updates("transistor run", trace, by_update)
    verdict = closedloop.loop_verdict(trace, by_update)
    for failure in verdict["failures"]:
        print(f"transistor run: {failure}", flush=True)

    # measure the settled skew and the power without the tree
    phase_error = closedloop.settled_skew(by_update, *SETTLED)
    power = -(closedloop.printed_value(text, "vdd_current") * vdd +
              closedloop.printed_value(text, "line_current") * vddl) * 1e3
    if not math.isfinite(power) or power <= 0:
        raise ValueError(f"the transistor run drew {power:.4g} mW")
    return verdict, phase_error, power, buffer_pulses(folder / "loop.txt", trace, vdd, vddl)


def buffer_pulses(waves, trace, vdd, vddl):
    """Every pulse at the clock buffer output from update 0 to the run's last whole period."""
    if not trace:
        raise ValueError("the trace holds no update")
    t, (mesh, _, buffer) = skew.read_wrdata(waves, len(PROBES))
    launch = skew.crossings(t, mesh, vdd / 2, rising=True)
    rise, fall = pulses.edges(t, buffer, vddl / 2)
    record = pulses.record(rise, fall, launch, trace[0]["time"], t[-1] - PERIOD, PERIOD)
    print(f"transistor run: {record['count']} buffer pulses from update 0, duty {record['least_duty_pct']:.2f} "
          f"to {record['most_duty_pct']:.2f} %, shortest high {record['shortest_high_pct']:.2f} % and low "
          f"{record['shortest_low_pct']:.2f} % of the mesh period, {record['lost']} lost, {record['added']} added",
          flush=True)
    return record


def main():
    header, netlist, folder = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd, vddl = ngspice.corner_value("vdd"), ngspice.corner_value("vddl")
    begun = time.time()
    print(f"loop: {corner}, step limit {ngspice.max_step() * 1e12:.3g} ps, whole loop on transistors", flush=True)

    # sweep near the lock codes
    _, table = closedloop.near_lock_sweep(folder, header, netlist, corner, vdd, vddl)

    # run the loop from one cell below the predicted lock point
    verdict, phase_error, power, buffer = transistor_run(folder, header, netlist, vdd, vddl, table)
    first = verdict["first_locked_update"]

    # report the transistor run's figures
    print("transistor run:")
    print(f"locked = {int(verdict['held'])}")
    print(f"first_locked_update = {first if first is not None else -1}")
    print(f"windows_after_lock = {verdict['windows_after_lock']}")
    print(f"last_update = {verdict['last_update']}")
    print(f"phase_error_ps = {phase_error:.4g}")
    print(f"power_mw = {power:.4g}")
    print(f"buffer_duty_min_pct = {buffer['least_duty_pct']:.4g}")
    print(f"buffer_duty_max_pct = {buffer['most_duty_pct']:.4g}")
    print(f"buffer_edges_lost = {buffer['lost']}")
    print(f"buffer_edges_added = {buffer['added']}")
    print(f"buffer_edge_errors = {buffer['lost'] + buffer['added']}")
    print("near-lock sweep:")
    print(f"fine_cell_min_ps = {table['fine_cell_min_ps']:.4g}")
    print(f"cpu_minutes = {closedloop.cpu_minutes():.3g}")
    print(f"wall_minutes = {(time.time() - begun) / 60:.3g}")


if __name__ == "__main__":
    ngspice.bench_main("loop", main, errors=(agreement.AgreementError,))
