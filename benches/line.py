#!/usr/bin/env python3
"""Line bench"""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hibskew import linesweep, ngspice  # noqa: E402

# a phase under this share of the mesh period is listed with its code change
SHORT_PHASE_PCT = 35


def main():
    header, netlist, folder = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd, vddl = ngspice.corner_value("vdd"), ngspice.corner_value("vddl")

    # sweep every code in one transient
    # A mismatch sample reads only the fine range and the duty, so its deck ends at the buffer.
    sample = ngspice.mismatch(header)
    step = linesweep.line_step()
    print(f"line: {corner}, {'mismatch sample' if sample else 'nominal'}, step limit {step * 1e12:.3g} ps", flush=True)
    # A nominal run also steps the coarse code down bare and makes every change of the logic. A sample at ss
    # first makes the restart walk from the lock code at ff.
    restart = linesweep.FF_LOCK_RESTART if sample and corner == "ss" else None
    codes = linesweep.schedule(downward=not sample, logic=not sample, restart=restart)
    record = linesweep.simulate(folder, header, netlist, corner, vdd, vddl, codes, lean=sample, step=step)

    # count the pulses across every code change
    # A lost or split pulse is counted here, before the delays and duty, which fail on it.
    windows = linesweep.changes(record["codes"], record["mesh_rise"], record["out_rise"], record["out_fall"],
                                record["start"], record["expected"])
    for window in windows:
        if window["count"] is None:
            continue
        short = min(window["shortest_high_pct"], window["shortest_low_pct"]) < SHORT_PHASE_PCT
        if window["count"] != window["periods"] or short:
            print(f"change {' -> '.join(f'({c}, {m})' for c, m in window['codes'])}: {window['count']} rising "
                  f"edges in {window['periods']} periods, shortest period "
                  f"{window['shortest_period'] * 1e12:.0f} ps, high {window['shortest_high_pct']:.1f} %, "
                  f"low {window['shortest_low_pct']:.1f} %")
    print(f"line: {sum(window['count'] is not None for window in windows)} code change windows counted", flush=True)
    for name, value in linesweep.integrity(windows).items():
        print(f"{name} = {value:.6g}", flush=True)

    # measure delays and duty
    rows = linesweep.measure(**record)
    table = linesweep.tables(rows, corner)
    (folder / "tables.json").write_text(json.dumps(table, indent=1))

    # print figures
    # A downward code holds one period, which gives its delay but no duty.
    for row in rows:
        tree = "" if row["tree_ps"] is None else f", tree {row['tree_ps']:6.1f} ps"
        duty = "" if row["duty_pct"] is None else f", duty {row['duty_pct']:5.1f} %"
        print(f"code C={row['coarse']:2d} m={row['fine']:3d}: line {row['line_ps']:7.1f} ps{tree}{duty}")
    for name, value in linesweep.figures(rows, table).items():
        print(f"{name} = {value:.6g}")
    for row in rows:
        if row["duty_pct"] is not None:
            print(f"duty_pct = {row['duty_pct']:.4g}")


if __name__ == "__main__":
    ngspice.bench_main("line", main)
