#!/usr/bin/env python3
"""Ripple bench: line and buffer jitter with 10 MHz ripple on vddl, at the locked codes"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hibskew import closedloop, linesweep, ngspice, skew, spicegen  # noqa: E402

RIPPLE_V = 0.020
RIPPLE_HZ = 10e6
# The thermometer reaches C = 15 within eight periods, so 10 ns settles every code the loop can lock at.
SETTLE = 10e-9
RIPPLE_PERIODS = 1


def deck(header, netlist, code, stop):
    supplies = spicegen.supplies().replace(
        "Vline line_source 0 {vddl}",
        f"Vline line_source 0 sin({{vddl}} {RIPPLE_V} {RIPPLE_HZ:.4g} {SETTLE:.4g})")
    return "\n".join([
        "line and buffer with supply ripple",
        f'.include "{header}"',
        f'.include "{netlist}"',
        supplies,
        spicegen.mesh_driver(),
        spicegen.chain(divider=False),
        spicegen.code_sources([code], [0.0], cell=spicegen.driver_cell(netlist)),
        ".option klu",
        f".tran 10p {stop:.6g} 0 {ngspice.max_step():.3g}",
        ".control",
        "run",
        "wrdata waves.txt v(mesh) v(tree_in) v(vddl)",
        ".endc",
        ".end",
    ])


def main():
    header, netlist, folder = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd, vddl = ngspice.corner_value("vdd"), ngspice.corner_value("vddl")

    # find the locked codes with a short sweep
    rows = linesweep.sweep(folder, header, netlist, corner, vdd, vddl, linesweep.preset_schedule(), name="ripple_sweep")
    table = linesweep.preset_tables(rows, corner)
    coarse, m, target = closedloop.lock_codes(table)
    expected = (table["coarse_ps"][coarse] + table["fine_ps"][m + 1]) * 1e-12
    print(f"ripple: locked codes C={coarse} m={m}, line and buffer {expected * 1e12:.0f} ps", flush=True)

    # run the ripple, on past its last period until that period's last edge has left the buffer
    end = SETTLE + RIPPLE_PERIODS / RIPPLE_HZ
    stop = end + expected + spicegen.PERIOD
    ngspice.run(deck(header, netlist, (coarse, m), stop), folder, "ripple")
    t, (mesh, out, rail) = skew.read_wrdata(folder / "waves.txt", 3)
    window = (t >= SETTLE) & (t <= end)
    mesh_rise = skew.crossings(t, mesh, vdd / 2)
    mesh_rise = mesh_rise[mesh_rise < end]
    out_rise = skew.crossings(t, out, vddl / 2)
    delays = linesweep.edge_delays(mesh_rise, out_rise, SETTLE, expected)
    if len(delays) < int((end - SETTLE) / spicegen.PERIOD):
        raise ValueError(f"only {len(delays)} output edges in the ripple window")
    print(f"ripple_pp_mv = {(rail[window].max() - rail[window].min()) * 1e3:.4g}")
    print(f"delay_mean_ps = {delays.mean() * 1e12:.4g}")
    print(f"jitter_pp_ps = {(delays.max() - delays.min()) * 1e12:.4g}")


if __name__ == "__main__":
    ngspice.bench_main("ripple", main)
