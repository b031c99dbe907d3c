"""Start, wall time and CPU of every bench run of the signoff runs of one make check, from their run folders

signoff gives each run a folder under spec/BENCH/POINT with the command line in a *.log.cmd file, written
when the run starts. A command bench's ngspice calls print "NAME: ngspice done in W s wall, C s cpu so
far", C counting every ngspice it has run, and a deck's run.log ends with ngspice's "Total analysis time".
The CPU counted is that of ngspice, which includes the co-simulated logic because Icarus runs inside it. A
command bench's own Python, such as the loop's model, is not counted.
"""

import re
import sys
from pathlib import Path

SO_FAR = re.compile(r"ngspice done in (\S+) s wall, (\S+) s cpu so far")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


class RuntimesError(ValueError):
    pass


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise RuntimesError(f"{where}: {text!r} is not a number") from None


def run_cpu_s(folder):
    """CPU seconds of one run folder, or None where no log of it prints any."""
    command = folder / "command.log"
    if command.is_file():
        found = SO_FAR.findall(command.read_text(errors="replace"))
        return _number(found[-1][1], command) if found else None
    deck = folder / "run.log"
    if deck.is_file():
        found = ANALYSIS.findall(deck.read_text(errors="replace"))
        return sum(_number(value, deck) for value in found) if found else None
    return None


def collect(*specs):
    """One record a run: bench, point, start (s from the first run's start in any of specs), wall (s) and CPU
    (s or None). Configurations run side by side share one time base; each folder must hold a run."""
    if not specs:
        raise RuntimesError("no folder of runs was given")
    runs = []
    for spec in specs:
        runs += _collect_one(Path(spec))
    first = min(run["start"] for run in runs)
    for run in runs:
        run["start"] -= first
    return sorted(runs, key=lambda run: (run["start"], run["bench"], run["point"]))


def _collect_one(spec):
    if not spec.is_dir():
        raise RuntimesError(f"{spec} is not a folder of runs")
    runs = []
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        commands = list(folder.glob("*.log.cmd"))
        if not commands:
            continue
        start = min(path.stat().st_mtime for path in commands)
        end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
        runs.append({"bench": folder.parent.name, "point": folder.name, "start": start, "wall": end - start,
                     "cpu": run_cpu_s(folder)})
    if not runs:
        raise RuntimesError(f"{spec} holds no run folder with a command line")
    return runs


def by_bench(runs):
    """Per bench: runs, CPU of the cheapest and dearest run, CPU in all, the first start and runs without CPU."""
    table = {}
    for run in runs:
        entry = table.setdefault(run["bench"], {"runs": 0, "cpu": [], "unknown": 0, "first_start": run["start"]})
        entry["runs"] += 1
        entry["first_start"] = min(entry["first_start"], run["start"])
        if run["cpu"] is None:
            entry["unknown"] += 1
        else:
            entry["cpu"].append(run["cpu"])
    return table


def report(runs):
    lines = ["start min  wall min  cpu min  run"]
    for run in runs:
        cpu = "-" if run["cpu"] is None else f"{run['cpu'] / 60:7.1f}"
        lines.append(f"{run['start'] / 60:9.1f}  {run['wall'] / 60:8.1f}  {cpu:>7}  {run['bench']}/{run['point']}")
    lines.append("")
    lines.append("bench     runs  first start min  cpu a run min   cpu in all min  runs without cpu")
    for bench, entry in sorted(by_bench(runs).items(), key=lambda item: item[1]["first_start"]):
        cpu = entry["cpu"]
        spread = f"{min(cpu) / 60:.1f} to {max(cpu) / 60:.1f}" if cpu else "-"
        lines.append(f"{bench:8s}  {entry['runs']:4d}  {entry['first_start'] / 60:15.1f}  {spread:>13s}  "
                     f"{sum(cpu) / 60:14.1f}  {entry['unknown']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        sys.exit("usage: python3 -m hibskew.runtimes build/signoff/NAME/spec [build/signoff/OTHER/spec ...]")
    try:
        print(report(collect(*argv)), end="")
    except (RuntimesError, OSError) as error:
        sys.exit(f"runtimes: {error}")


if __name__ == "__main__":
    main()
