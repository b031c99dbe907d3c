# Logic flow figures

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowReportError(Exception):
    pass


def route_violations(report):
    return len(re.findall(r"^\s*violation type:", report, re.MULTILINE))


def route_log_violations(log):
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowReportError("route log has no violation count")
    return int(counts[-1])


def antenna_violations(log):
    # Count pins of the last check, which follows the final detailed route
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", log)
    if not nets or not pins:
        raise FlowReportError("route log has no antenna check")
    return int(pins[-1])


def worst_slack_ns(report):
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", report, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise FlowReportError(f"no single readable {kind} slack")
        slacks[kind] = float(found[0])
    return min(slacks.values())


def output_window_ns(report):
    """Earliest and latest change of the code outputs after clk100, from the timing script's
    sections of the path of least hold slack and the path of least setup slack."""
    window = {}
    for kind in ("min", "max"):
        sections = re.findall(rf"^output_window {kind}\s*\n(.*?)(?=^output_window |\Z)", report,
                              re.MULTILINE | re.DOTALL)
        if len(sections) != 1:
            raise FlowReportError(f"no single {kind} output window section")
        section = sections[0]
        if not re.search(rf"^Path Type: {kind}\s*$", section, re.MULTILINE):
            raise FlowReportError(f"the {kind} output window section holds no {kind} path")
        arrivals = re.findall(rf"^\s+{NUMBER}\s+data arrival time\s*$", section, re.MULTILINE)
        if len(arrivals) != 2 or float(arrivals[0]) != -float(arrivals[1]):
            raise FlowReportError(f"the {kind} output window section has no readable arrival")
        window[kind] = float(arrivals[0])
    if not window["min"] <= window["max"]:
        raise FlowReportError(f"output window from {window['min']} to {window['max']} ns is reversed")
    return window["min"], window["max"]


def total_power_mw(report):
    rows = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s", report,
                      re.MULTILINE)
    if len(rows) != 1:
        raise FlowReportError("no single readable Total power row")
    watts = float(rows[0][3])
    if not watts > 0:
        raise FlowReportError(f"total power {watts} W is not positive")
    return watts * 1e3


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(drc, route_log, slow, fast, power):
    log = read(route_log)
    drc_count = route_violations(read(drc))
    if drc_count != route_log_violations(log):
        raise FlowReportError(f"{drc} lists {drc_count} violations, the route log "
                              f"{route_log_violations(log)}")
    values = {"violations": drc_count + antenna_violations(log)}
    windows = {}
    for corner, path in (("slow", slow), ("fast", fast)):
        report = read(path)
        values[f"slack_{corner}_ns"] = worst_slack_ns(report)
        windows[corner] = output_window_ns(report)
    for corner, (earliest, latest) in windows.items():
        values[f"output_window_{corner}_min_ns"] = earliest
        values[f"output_window_{corner}_max_ns"] = latest
    values["output_window_min_ns"] = min(earliest for earliest, _ in windows.values())
    values["output_window_max_ns"] = max(latest for _, latest in windows.values())
    values["power_mw"] = total_power_mw(read(power))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the logic flow's figures")
    for name in ("drc", "route-log", "slow", "fast", "power"):
        parser.add_argument(f"--{name}", required=True)
    args = parser.parse_args(argv)
    try:
        values = figures(args.drc, args.route_log, args.slow, args.fast, args.power)
    except FlowReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    for name, value in values.items():
        if name != "violations":
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
