#!/usr/bin/env python3
"""Model bench: the corner's line tables from transistors, then the loop model"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hibskew import linesweep, model, ngspice  # noqa: E402
from hibskew.tables import LineTables, TablesError  # noqa: E402

LOCK_UPDATES = 1300
PHASES = 16


def main():
    header, netlist, folder = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd, vddl = ngspice.corner_value("vdd"), ngspice.corner_value("vddl")

    # measure the delay tables on transistors at this corner
    # Every third fine code is swept and the rest interpolated, which the model's figures do not feel.
    codes = linesweep.preset_schedule(coarse_codes=16, fine_stride=3)
    rows = linesweep.sweep(folder, header, netlist, corner, vdd, vddl, codes, name="model_sweep")
    tables = LineTables.from_dict(linesweep.preset_tables(rows, corner), source=f"{corner} sweep")
    tables.save(folder / "tables.json")
    print(f"model: tables {corner}: C=0 {tables.coarse_ps[0]:.1f} ps, C=15 {tables.coarse_ps[15]:.1f} ps, "
          f"fine range {tables.fine_range_ps():.1f} ps, tree {tables.tree_ps:.1f} ps", flush=True)

    # run the model on them
    def progress(text):
        print(f"model: {text}", flush=True)

    progress(f"lock from reset at {PHASES} tree phases over one period")
    try:
        lock, _ = model.worst_lock_time_us(tables, phases=PHASES, updates=LOCK_UPDATES, progress=progress)
    except model.ModelError as error:
        # a loop that never locks is printed as the whole run, so its row fails as a miss
        progress(f"no lock within the {LOCK_UPDATES / 100:g} us run ({error})")
        print(f"lock_time_us = {LOCK_UPDATES / 100:g}", flush=True)
        return
    print(f"lock_time_us = {lock:.4g}", flush=True)

    progress("tracking bandwidth on the largest usable cell")
    bandwidth = model.bandwidth_mhz(tables, progress=progress)
    print(f"bandwidth_mhz = {bandwidth:.4g}", flush=True)


if __name__ == "__main__":
    ngspice.bench_main("model", main, errors=(TablesError, model.ModelError))
