#!/usr/bin/env python3
"""Line bench"""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hibskew import linesweep, ngspice  # noqa: E402


def main():
    header, netlist, folder = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd, vddl = ngspice.corner_value("vdd"), ngspice.corner_value("vddl")

    # sweep every code in one transient
    # A mismatch sample reads only the fine range and the duty, so its deck ends at the buffer.
    sample = ngspice.mismatch(header)
    step = linesweep.line_step()
    print(f"line: {corner}, {'mismatch sample' if sample else 'nominal'}, step limit {step * 1e12:.3g} ps", flush=True)
    rows = linesweep.sweep(folder, header, netlist, corner, vdd, vddl, linesweep.schedule(), lean=sample, step=step)
    table = linesweep.tables(rows, corner)
    (folder / "tables.json").write_text(json.dumps(table, indent=1))

    # print figures
    for row in rows:
        tree = "" if row["tree_ps"] is None else f"tree {row['tree_ps']:6.1f} ps, "
        print(f"code C={row['coarse']:2d} m={row['fine']:3d}: line {row['line_ps']:7.1f} ps, {tree}"
              f"duty {row['duty_pct']:5.1f} %")
    for name, value in linesweep.figures(rows, table).items():
        print(f"{name} = {value:.6g}")
    for row in rows:
        print(f"duty_pct = {row['duty_pct']:.4g}")


if __name__ == "__main__":
    ngspice.bench_main("line", main)
