"""ngspice runs for the project's command benches"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from hibskew import skew

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Too (few|many) parameters|could not find a valid modelname", re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """The signoff header and netlist of this run, which every deck must load."""
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"{path} does not exist")
    return Path(header), Path(netlist), Path(folder)


def mismatch(header):
    """Whether the signoff header switches device mismatch on, as it does for a sample run."""
    switch = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", Path(header).read_text(), re.M | re.I)
    if switch is None or switch.group(1) not in ("0", "1"):
        raise SimulationError(f"{header} sets no MC_MM_SWITCH of 0 or 1")
    return switch.group(1) == "1"


def seed(header):
    """The random seed that the signoff header gives ngspice, which differs between mismatch samples."""
    found = re.search(r"^\.option\b.*\bseed\s*=\s*(\d+)", Path(header).read_text(), re.M | re.I)
    if found is None:
        raise SimulationError(f"{header} sets no seed")
    return int(found.group(1))


def corner_value(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


STEP_LIMIT = 15e-12
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def max_step():
    """Transient step limit in seconds, SIGNOFF_MAX_STEP where signoff sets it (--at max_step=7.5p)."""
    text = os.environ.get("SIGNOFF_MAX_STEP")
    if text is None:
        return STEP_LIMIT
    found = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)\s*([fpnum]?)s?\s*", text, re.I)
    if found is None:
        raise SimulationError(f"SIGNOFF_MAX_STEP={text!r} is not a time")
    value = float(found.group(1)) * SCALES.get(found.group(2).lower(), 1.0)
    if not 1e-13 <= value <= 1e-10:
        raise SimulationError(f"SIGNOFF_MAX_STEP={text!r} lies outside 0.1 to 100 ps")
    return value


def run(deck_text, folder, name, minutes=None):
    """Run one deck in batch mode and return its log; any ngspice error raises.

    A run's length is set by its deck's simulated time, and signoff times out the bench as a whole, so
    by default a run sets no wall-clock limit of its own; minutes sets one."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"{name}: ngspice started", flush=True)
    start = time.process_time()
    begun = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=None if minutes is None else minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    children = os.times()
    print(f"{name}: ngspice done in {time.time() - begun:.0f} s wall, {children.children_user:.0f} s cpu so far", flush=True)
    if done.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise SimulationError(f"{name}: ngspice failed ({found.group(0).strip() if found else f'exit {done.returncode}'}); see {log}")
    if "failed!" in text:
        raise SimulationError(f"{name}: a measure failed; see {log}")
    return text


def bench_main(name, main, errors=()):
    """Run a command bench, and end a run that measured nothing with one error line and exit 1."""
    try:
        main()
    except (SimulationError, skew.SkewError, ValueError, OSError, *errors) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
