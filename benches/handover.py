#!/usr/bin/env python3
"""Handover bench"""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hibskew import handover, linesweep, ngspice, pulses, skew, spicegen  # noqa: E402
from hibskew.spicegen import PERIOD  # noqa: E402

FINE_AND_BUFFER = 1.2e-9


def main():
    header, netlist, folder = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd, vddl = ngspice.corner_value("vdd"), ngspice.corner_value("vddl")
    step = ngspice.max_step()
    print(f"handover: {corner}, step limit {step * 1e12:.3g} ps", flush=True)

    # probe the coarse line and the divider
    expected = linesweep.probe(folder, header, netlist, vdd, vddl, "handover_probe", step)
    timing = handover.divider_probe(folder, header, netlist, vdd, step)

    # run every change in one transient
    events, end = handover.schedule(timing["lag"], expected["coarse"])
    offset = PERIOD / 4 + expected["mesh_offset"]
    stop = offset + end + expected["coarse"][15] + FINE_AND_BUFFER
    judged = sum(event["kind"] is not None for event in events)
    print(f"handover: {len(events)} code changes, {judged} judged, release window "
          f"{handover.RELEASE_WINDOW[0] * 1e9:g} to {handover.RELEASE_WINDOW[1] * 1e9:g} ns after clk100, "
          f"{stop * 1e9:.0f} ns", flush=True)
    powerup = spicegen.select_powerup(ngspice.seed(header), vddl)
    ngspice.run(handover.deck(header, netlist, events, stop, step, powerup, offset), folder, "handover")

    # take the edges
    t, values = skew.read_wrdata(folder / "waves.txt", 2)
    mesh_rise = skew.crossings(t, values[0], vdd / 2, rising=True)
    mesh_fall = skew.crossings(t, values[0], vdd / 2, rising=False)
    out_rise, out_fall = pulses.edges(t, values[1], vddl / 2)
    results, codes = handover.measure(events, end, mesh_rise, mesh_fall, out_rise, out_fall, expected["coarse"],
                                      offset)

    # print every code and change
    for code, figures in sorted(codes.items()):
        print(f"code C={code[0]:2d} m={code[1]:2d}: settled rise {figures['rise'] * 1e12:7.1f} ps, fall "
              f"{figures['fall'] * 1e12:7.1f} ps, high {figures['high'] / PERIOD * 100:5.1f} %")
    for result in results:
        print(f"{result['kind']:10s} {result['label']}: {result['count']} edges in {result['periods']} periods, "
              f"{result['lost']} lost, {result['added']} added, moves beyond own {result['period_move'] * 1e12:.1f} / "
              f"{result['high_move'] * 1e12:.1f} / {result['low_move'] * 1e12:.1f} ps (own "
              f"{result['own']['period'] * 1e12:.1f} / {result['own']['high'] * 1e12:.1f} / "
              f"{result['own']['low'] * 1e12:.1f} ps), high {result['shortest_high_pct']:.1f} %, low "
              f"{result['shortest_low_pct']:.1f} %")
    (folder / "handover.json").write_text(json.dumps(results, indent=1, default=str))

    # print figures
    figures, notes = handover.report(results)
    for note in notes:
        print(note)
    print(f"clk100_delay_ps = {timing['clk_to_q'] * 1e12:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    ngspice.bench_main("handover", main)
