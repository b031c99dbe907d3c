"""Reference run's logic in Icarus against the model, update by update"""

import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hibskew import agreement, closedloop, model
from hibskew.tables import LineTables

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests" / "cases" / "alignment"
BENCH = CASES_DIR / "alignment_bench.sv"
UPDATES = 40
MISMATCH = "alignment mismatch"


def script(seed, head):
    """Decisions: `head` as given, then runs of random length and sign."""
    generator = random.Random(seed)
    decisions = list(head)
    while len(decisions) < UPDATES:
        decisions += [generator.random() < 0.5] * generator.randint(1, 4)
    return decisions[:UPDATES]


# Each case starts with decisions against the step's up to the step's own update, which the logic must never
# register in its filter, because it is held before the step and its restart's walk hands over at the step
CASES = {
    "slew_both_ways": dict(coarse=5, fine=16, gains=(48, 24), step_update=2,
                           decisions=script(7, [True] * 3 + [False] * 12 + [True] * 10)),
    "handover_up": dict(coarse=6, fine=27, gains=(40, 20), step_update=3,
                        decisions=script(11, [False] * 4 + [True] * 16)),
    "slow_gains": dict(coarse=9, fine=10, gains=(16, 8), step_update=4,
                       decisions=script(3, [True] * 5 + [False] * 20)),
}


def run_icarus(folder, case):
    """The loop's Verilog top under the case's decisions; returns its trace rows."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is missing")
    (folder / "decisions.txt").write_text("".join(f"{int(early)}\n" for early in case["decisions"]))
    settings = {"PRESET_COARSE": case["coarse"], "PRESET_FINE": case["fine"], "PRESET_FRACTION": agreement.FRACTION,
                "GAINS": agreement.gain_word(*case["gains"]), "STEP_UPDATE": case["step_update"], "UPDATES": UPDATES,
                "WALK_CLOCKS": model.walk_clocks(case["coarse"], case["fine"])}
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-o", "bench.vvp", "-s", "alignment_bench",
               *(f"-Palignment_bench.{name}={value}" for name, value in settings.items()),
               *sources, str(ROOT / "benches" / "loop_top.sv"), str(BENCH)]
    for step in (command, ["vvp", "-n", "bench.vvp"]):
        done = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=120)
        if done.returncode != 0:
            raise RuntimeError(f"{step[0]} failed: {(done.stdout + done.stderr).strip()[:400]}")
    rows = closedloop.read_trace(folder / "trace.txt")
    if len(rows) < UPDATES:
        raise RuntimeError(f"Icarus traced {len(rows)} updates, {UPDATES} needed")
    return rows[:UPDATES]


def model_trace(case):
    tables = LineTables.load(ROOT / "tests" / "cases" / "tables" / "tt.json")
    decisions = dict(enumerate(case["decisions"]))
    return agreement.model_run(tables, case["coarse"], case["fine"], case["gains"], 40.0, case["step_update"],
                               UPDATES, decisions=decisions)


def mismatches(rows, trace):
    """Updates where the co-simulated logic and the model disagree on codes, F or the step request."""
    found = []
    for row in rows:
        update = row["update"]
        pair = [(name, row[key], int(getattr(trace, name)[update]))
                for name, key in (("C", "coarse"), ("m", "m"), ("F", "fine"))]
        different = [f"{name} {cosim} against {modelled}" for name, cosim, modelled in pair if cosim != modelled]
        if different:
            found.append(f"update {update}: " + ", ".join(different))
    requested = next((row["update"] for row in rows if row["step"]), None)
    stepped = agreement.step_request_update(trace.tree)
    if requested != stepped:
        found.append(f"step requested at update {requested}, the model's tree steps at {stepped}")
    return found


def compare(folder):
    """Every case through Icarus and the model; returns the mismatches of all cases."""
    found = []
    for name, case in CASES.items():
        print(f"alignment: {name}, preset C={case['coarse']} F={case['fine']}, Ki={case['gains'][0]} "
              f"Kp={case['gains'][1]}, step at update {case['step_update']}", flush=True)
        rows = run_icarus(Path(folder) / name, case)
        trace = model_trace(case)
        found += [f"{name}: {text}" for text in mismatches(rows, trace)]
    return found


def test_alignment_on_the_product(tmp_path):
    found = compare(tmp_path)
    assert not found, "\n".join(found[:10])


def test_cases_move_the_codes(tmp_path):
    print("alignment: every case moves the fine code both ways, and one hands over")
    moved = {}
    for name, case in CASES.items():
        trace = model_trace(case)
        # the first decision that the filter takes is that of the update after the step's, and it reaches the
        # pins three updates later
        held = case["step_update"] + 4
        assert set(trace.m[:held]) == {case["fine"] + 1}, f"{name}: codes moved before the step reached them"
        moved[name] = trace
    assert all(len(set(trace.m)) > 3 for trace in moved.values())
    assert len(set(moved["handover_up"].C)) == 2
    slew = moved["slew_both_ways"].m
    assert min(slew) < slew[0] < max(slew)


def copy_package(tmp_path, patch=None):
    package = tmp_path / "package"
    shutil.copytree(ROOT / "hibskew", package / "hibskew", ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "-d", str(package), "-i", str(CASES_DIR / patch)],
                              capture_output=True, text=True)
        assert done.returncode == 0, f"{patch} does not apply: {done.stdout}{done.stderr}"
    return package


def compare_with(package, folder):
    environment = dict(os.environ, PYTHONPATH=str(package), PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, str(Path(__file__).resolve()), str(folder)], cwd=package,
                          env=environment, capture_output=True, text=True, timeout=300)


def test_copied_package_aligns(tmp_path):
    print("alignment: the comparison on an unpatched copy of the package passes")
    done = compare_with(copy_package(tmp_path), tmp_path / "runs")
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("patch", ["first_update_early.patch", "tree_step_late.patch"])
def test_misalignment_fails(tmp_path, patch):
    print(f"alignment: the deliberate test bug {patch} must fail the comparison")
    done = compare_with(copy_package(tmp_path, patch), tmp_path / "runs")
    print(done.stdout)
    assert done.returncode == 1 and MISMATCH in done.stdout, done.stdout + done.stderr


if __name__ == "__main__":
    import hibskew

    print(f"alignment: package {Path(hibskew.__file__).parent}", flush=True)
    errors = compare(Path(sys.argv[1]))
    for line in errors:
        print(f"{MISMATCH}: {line}", flush=True)
    sys.exit(1 if errors else 0)
