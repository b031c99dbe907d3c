# Logic RTL against its gate netlist

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "hibskew_logic.sv"
BENCH = ROOT / "tests" / "logic" / "netlist_test.sv"
TOP = "hibskew_logic"
NETLIST_TOP = "hibskew_logic_netlist"

RUNS = re.compile(r"^netlist_test: (\d+) runs, (\d+) locked in RTL and (\d+) in the netlist$", re.MULTILINE)
COUNT = re.compile(r"^netlist_test: (\d+) mismatching updates in (\d+) compared$", re.MULTILINE)


class NetlistMatchError(Exception):
    pass


def progress(text):
    print(f"netlist: {text}", flush=True)


def cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistMatchError("PDK_ROOT is unset")
    library = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    files = {
        "liberty": library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib",
        "primitives": library / "verilog" / "primitives.v",
        "cells": library / "verilog" / "sky130_fd_sc_hd.v",
    }
    for path in files.values():
        if not path.is_file():
            raise NetlistMatchError(f"missing kit file {path}")
    return files


def tool(name):
    if shutil.which(name) is None:
        raise NetlistMatchError(f"{name} is not on PATH")
    return name


def call(command, log):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text().splitlines()[-10:]
        raise NetlistMatchError(f"{command[0]} exited {status}, see {log}:\n" + "\n".join(tail))


def synthesize(rtl, liberty, netlist, log):
    """Map the RTL on kit cells with the flow's slang front end and rename the top."""
    script = (f"read_slang {rtl}; synth -top {TOP}; dfflibmap -liberty {liberty}; "
              f"abc -liberty {liberty}; opt_clean; rename {TOP} {NETLIST_TOP}; "
              f"stat; write_verilog -noattr {netlist}")
    call([tool("yosys"), "-q", "-l", str(log), "-p", script], Path(log).with_suffix(".out"))
    text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    if f"module {NETLIST_TOP}(" not in text:
        raise NetlistMatchError(f"synthesis left no {NETLIST_TOP} in {netlist}")
    unmapped = sorted(set(re.findall(r"^\s+(\\?\$\S+)\s", text, re.MULTILINE)))
    if unmapped:
        raise NetlistMatchError(f"netlist holds unmapped cells: {', '.join(unmapped[:5])}")


def renamed_copy(rtl, copy):
    """The RTL under the netlist's module name, to compare two RTL versions."""
    text = Path(rtl).read_text()
    renamed, count = re.subn(rf"^module {TOP}\b", f"module {NETLIST_TOP}", text, flags=re.MULTILINE)
    if count != 1:
        raise NetlistMatchError(f"{rtl} holds {count} {TOP} modules")
    Path(copy).write_text(renamed)


def simulate(rtl, netlist, build, models=()):
    """Run the lockstep bench and return its log."""
    for path in (rtl, netlist, BENCH, *models):
        if not Path(path).is_file():
            raise NetlistMatchError(f"missing file {path}")
    image = build / "netlist_test.vvp"
    call([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(image), "-s", "netlist_test",
          str(BENCH), str(rtl), str(netlist), *map(str, models)], build / "netlist_compile.log")
    log = build / "netlist_test.log"
    call([tool("vvp"), "-n", str(image)], log)
    return log.read_text()


def mismatches(text):
    """Mismatching updates of a finished lockstep run, with the runs locked in the netlist."""
    runs, counts = RUNS.findall(text), COUNT.findall(text)
    if len(runs) != 1 or len(counts) != 1:
        raise NetlistMatchError("the lockstep run did not finish (no single summary)")
    total, _, gate_locked = map(int, runs[0])
    found, compared = map(int, counts[0])
    if compared == 0 or total == 0:
        raise NetlistMatchError("the lockstep run compared nothing")
    if found > compared:
        raise NetlistMatchError(f"{found} mismatches in {compared} updates")
    if gate_locked == 0:
        raise NetlistMatchError(f"no run of {total} locked in the netlist, so the comparison proves nothing")
    return found, gate_locked, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the logic RTL with its kit-cell netlist in lockstep.")
    parser.add_argument("--build", default=str(ROOT / "build" / "logic" / "netlist"))
    parser.add_argument("--rtl", default=str(RTL))
    args = parser.parse_args(argv)

    build = Path(args.build)
    build.mkdir(parents=True, exist_ok=True)
    try:
        library = cell_library()
        netlist = build / "hibskew_logic_netlist.v"
        progress(f"synthesising {args.rtl} on sky130_fd_sc_hd (tt Liberty)")
        synthesize(args.rtl, library["liberty"], netlist, build / "synth.log")
        progress("running RTL and netlist in lockstep")
        text = simulate(args.rtl, netlist, build, (library["primitives"], library["cells"]))
        for line in text.splitlines():
            if line.startswith("netlist_test:"):
                print(line, flush=True)
        found, locked, total = mismatches(text)
    except NetlistMatchError as error:
        print(f"netlist: FAIL: {error}", file=sys.stderr)
        return 2
    print(f"netlist: {found} mismatching updates, {locked} of {total} runs locked in the netlist", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
