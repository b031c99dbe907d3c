"""Handovers under a slow tree drift"""

import argparse
import sys

import numpy as np

from hibskew.model import UPDATE_US, ModelError, run
from hibskew.tables import LineTables, TablesError


def handover_updates(coarse, start=0):
    """Indices of the updates from start on whose coarse code differs from the update before."""
    coarse = np.asarray(coarse)
    if coarse.ndim != 1 or len(coarse) < 2:
        raise ModelError(f"a coarse trace of shape {coarse.shape} has no updates to compare")
    return [int(index) for index in np.nonzero(np.diff(coarse[start:]) != 0)[0] + start + 1]


def drift_run(tables, drift_ps_per_us, duration_us, settle=2000, offset_ps=0.0):
    """A loop locked from reset on the tables' own tree, then a tree that drifts steadily.

    Returns the handover times from the start of the drift (us), the time with locked low during
    the drift (us) and whether the codes reached an end of the line.
    """
    if drift_ps_per_us == 0 or duration_us <= 0:
        raise ModelError(f"a drift of {drift_ps_per_us} ps/us over {duration_us} us was asked")
    updates = settle + int(round(duration_us / UPDATE_US))
    per_update = drift_ps_per_us * UPDATE_US

    def tree(k):
        return tables.tree_ps + max(0, k - settle) * per_update

    trace = run(tables, updates, tree_ps=tree, offset_ps=offset_ps)
    if not trace.locked[settle]:
        raise ModelError(f"{tables.corner}: not locked when the drift starts at update {settle}")
    times = [(index - settle) * UPDATE_US for index in handover_updates(trace.C, settle)]
    unlocked = int(np.count_nonzero(~np.asarray(trace.locked[settle:], dtype=bool))) * UPDATE_US
    last = len(tables.coarse_ps) - 1
    at_end = bool(np.any((trace.C[settle:] == 0) & (trace.F[settle:] == 0))
                  or np.any((trace.C[settle:] == last) & (trace.F[settle:] == 31)))
    return times, unlocked, at_end


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hibskew.drift",
                                     description="How often tracking hands over under a steady tree drift.")
    parser.add_argument("--tables", required=True, help="tables JSON file")
    parser.add_argument("--drift", type=float, default=1.0, help="tree drift in ps/us, run both ways (default 1)")
    parser.add_argument("--duration", type=float, default=250.0, help="drift time each way in us (default 250)")
    args = parser.parse_args(argv)
    try:
        tables = LineTables.load(args.tables)
        print(f"corner = {tables.corner}")
        intervals = []
        for sign, name in ((-1, "falling"), (1, "rising")):
            times, unlocked, at_end = drift_run(tables, sign * abs(args.drift), args.duration)
            print(f"tree {name}: {len(times)} handovers at " + " ".join(f"{time:.1f}" for time in times)
                  + f" us, locked low for {unlocked:.2f} us" + (", reached the end of the line" if at_end else ""))
            if not at_end:
                intervals.extend(np.diff(times))
    except (TablesError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not intervals:
        print("error: no two handovers inside the line's range in either direction", file=sys.stderr)
        return 1
    print(f"handover_interval_us = {float(np.mean(intervals)):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
