#!/usr/bin/env python3
"""Plots for the datasheet, drawn from the last bench runs in build/"""

import json
import re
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
    figure.suptitle("Line tuning, extracted fine line with the rest schematic, bench line", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/tuning.png", dpi=90)
    print("plots: doc/tuning.png")


UPDATE_LINE = re.compile(r"^transistor run: update +(\d+) C= *(\d+) m= *(-?\d+) F= *(\d+) .*locked=(\d) .*"
                         r"skew= *(\S+) ps$")


def lock_transient(corner="tt"):
    """Leaf skew and fine code per update of the loop bench's transistor run at one corner."""
    log = newest(f"*/spec/loop/{corner}/command.log")
    rows = [match.groups() for match in map(UPDATE_LINE.match, log.read_text().splitlines()) if match]
    if not rows:
        raise SystemExit(f"plots: {log} holds no transistor-run update line")
    updates = [int(row[0]) for row in rows]
    skews = [float(row[5]) for row in rows]
    locked = next((update for update, row in zip(updates, rows) if row[4] == "1"), None)
    figure, (skew_axis, code_axis) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    skew_axis.plot(updates, skews, "o-", markersize=3)
    skew_axis.axhline(0, color="k", linewidth=0.5)
    skew_axis.set(ylabel="mean leaf skew (ps)")
    code_axis.step(updates, [int(row[2]) for row in rows], where="post", label="m")
    code_axis.step(updates, [int(row[3]) for row in rows], where="post", label="F")
    code_axis.set(xlabel="update (10 ns)", ylabel="fine code")
    code_axis.legend()
    for axis in (skew_axis, code_axis):
        axis.grid(alpha=0.3)
        if locked is not None:
            axis.axvline(locked, color="g", linewidth=0.8)
    figure.suptitle(f"Lock transient, every block on transistors (extracted fine line, the rest schematic), "
                    f"bench loop at {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/lock_transient.png", dpi=90)
    print("plots: doc/lock_transient.png")


if __name__ == "__main__":
    wanted = sys.argv[2:] or ["tuning", "lock"]
    if "tuning" in wanted:
        tuning_curves()
    if "lock" in wanted:
        lock_transient()
