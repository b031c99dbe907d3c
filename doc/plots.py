#!/usr/bin/env python3
"""Plots for the datasheet, drawn from the last bench runs in build/"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hibskew import closedloop  # noqa: E402

RUNS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff"


def newest(pattern):
    """The newest run folder file that matches, over every configuration's runs."""
    found = sorted(RUNS.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"plots: no {pattern} under {RUNS}; run the bench first")
    return found[-1]


def tuning_curves():
    """Line delay against code at each corner that has a line run."""
    figure, (coarse_axis, fine_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in ("tt", "ss", "ff"):
        found = sorted(RUNS.glob(f"*/spec/line/{corner}/tables.json"), key=lambda path: path.stat().st_mtime)
        if not found:
            continue
        table = json.loads(found[-1].read_text())
        coarse_axis.plot(range(16), table["coarse_ps"], "o-", markersize=3, label=corner)
        fine_axis.plot(range(-1, 35), table["fine_ps"], "o-", markersize=3, label=corner)
    coarse_axis.set(xlabel="coarse code C (m = 0)", ylabel="line and buffer delay (ps)")
    fine_axis.set(xlabel="fine code m", ylabel="added delay (ps)")
    for axis in (coarse_axis, fine_axis):
        axis.grid(alpha=0.3)
        axis.legend()
    figure.suptitle("Line tuning, schematic, bench line", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/tuning.png", dpi=90)
    print("plots: doc/tuning.png")


def lock_transient(corner="tt"):
    """Leaf skew and fine code per update of the closed transistor loop."""
    folder = newest(f"*/spec/loop/{corner}/trace.txt").parent
    trace = closedloop.read_trace(folder / "trace.txt")
    groups = closedloop.skew_by_update(trace, folder / "waves.txt", 0.9)
    updates = [row["update"] for row in trace if groups.get(row["update"])]
    skews = [np.mean(groups[update]) * 1e12 for update in updates]
    figure, (skew_axis, code_axis) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    skew_axis.plot(updates, skews, "o-", markersize=3)
    skew_axis.axhline(0, color="k", linewidth=0.5)
    skew_axis.set(ylabel="leaf rising-edge skew (ps)")
    code_axis.step([row["update"] for row in trace], [row["m"] for row in trace], where="post", label="m")
    code_axis.step([row["update"] for row in trace], [row["fine"] for row in trace], where="post", label="F")
    code_axis.set(xlabel="update (10 ns)", ylabel="fine code")
    code_axis.legend()
    for axis in (skew_axis, code_axis):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Lock transient, schematic, bench loop at {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/lock_transient.png", dpi=90)
    print("plots: doc/lock_transient.png")


if __name__ == "__main__":
    wanted = sys.argv[2:] or ["tuning", "lock"]
    if "tuning" in wanted:
        tuning_curves()
    if "lock" in wanted:
        lock_transient()
