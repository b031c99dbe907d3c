"""Half-step convergence check of the transient benches"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from hibskew.linesweep import LINE_STEP_LIMIT
from hibskew.ngspice import STEP_LIMIT

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/hibskew.toml"
BENCH_CONFIGS = {"fine": "signoff/fine_line.toml", "handover": "signoff/handover.toml"}
# Step limit of each bench that does not run at max_step itself. A deck scales max_step where it runs tighter
# (the fine bench at a half, buffer, tree and liberty_corner at a fifth), so halving max_step halves its own.
STEP_LIMITS = {"line": LINE_STEP_LIMIT}
# The half-step runs take about twice as long, so they run under a configuration with a longer time-out.
PATIENCE = 3
CORNER = "tt"
CORNERS = ("tt", "ss", "ff")

# Tolerance classes: (kind, limit, what they hold)
CLASSES = {
    "step": ("abs", 1.0, "fine and coarse steps, skews, offsets and peak-to-peak jitter, within 1 ps"),
    "duty": ("abs", 0.2, "duty cycles and shares in per cent, within 0.2 points"),
    "absolute": ("rel", 0.01, "absolute delays, delay ranges, slews, ratios, power and supply figures, within 1 %"),
    "exact": ("abs", 0.0, "counts, flags and code results, equal"),
    "model": ("rel", 0.05, "figures of the loop model or the loop run on swept tables, within 5 %, because a "
                           "table that moves by the allowed 1 ps can move a result by one update"),
    "points": ("abs", 5.0, "the model's error against transistors in per cent of the transistor time, within 5 points"),
    "model_difference": ("of", 0.05, "the model's time less the transistor time, within 5 % of the transistor time"),
    "lock_update": ("abs", 16, "first locked update of a closed loop, within one lock window of 16 updates"),
    "lock_windows": ("abs", 1, "lock windows judged after lock, within one, since the first locked update may move "
                               "by a window"),
    "limit_cycle": ("cell", 0.5, "phase error of a closed loop, the mean of a bang-bang limit cycle, within less than "
                                 "half the smallest fine cell of the nominal loop run"),
    "run": ("none", None, "run statistics, printed and not compared"),
    "edge": ("none", None, "raw edge times of a deck's measurements, printed and not compared, because the delays, "
                           "skews and positions made from them are"),
}

# Tolerance class of every figure, by BENCH.NAME where a bench gives a name its own meaning, else by NAME
FIGURES = {
    # line
    "range_ns": "absolute", "fine_over_coarse": "absolute", "coarse_step_min_ps": "step",
    "coarse_step_max_ps": "step", "fine_range_ps": "absolute", "fine_step_max_ps": "step", "fine_step_min_ps": "step",
    "shortest_ps": "absolute", "tree_ps": "absolute", "lock_multiple": "exact", "duty_pct": "duty",
    # ripple
    "ripple_pp_mv": "absolute", "delay_mean_ps": "absolute", "jitter_pp_ps": "step",
    # model, loop, settling and agreement
    # The agreement's times are model-class figures. Its error and difference are held to 5 % of the transistor
    # time (5 points of error), because a relative tolerance on a figure near zero allows nothing.
    "lock_time_us": "model", "bandwidth_mhz": "model", "first_locked_update": "lock_update", "locked": "exact",
    "windows_after_lock": "lock_windows", "phase_error_ps": "limit_cycle", "power_mw": "absolute",
    "fine_cell_min_ps": "step", "step_time_error_pct": "points", "step_time_difference_ns": "model_difference",
    "wall_minutes": "run", "cpu_minutes": "run", "edges_per_update_min": "exact", "updates": "run", "step_time_model_ns": "model",
    "step_time_transistor_ns": "model", "last_update": "lock_update", "buffer_duty_min_pct": "duty",
    "buffer_duty_max_pct": "duty", "buffer_edges_lost": "exact", "buffer_edges_added": "exact",
    "buffer_edge_errors": "exact", "step_capacitor_side_um": "exact",
    # detector
    "offset_ps": "step", "kickback_ps": "step", "early_when_leaf_early": "exact", "early_when_leaf_late": "exact",
    # block benches
    "measure_failures": "exact", "delay_ps": "absolute", "delay_rise_ps": "absolute", "delay_fall_ps": "absolute",
    "slew_ps": "absolute", "slew_rise_ps": "absolute", "slew_fall_ps": "absolute", "leaf_slew_ps": "absolute",
    "mesh_slew_ps": "absolute", "duty_in_pct": "duty",
    "duty_buffer_pct": "duty", "duty_min_pct": "duty", "duty_max_pct": "duty", "delay0_ps": "absolute",
    "delay1_ps": "absolute", "delay7_ps": "absolute", "delay14_ps": "absolute", "delay15_ps": "absolute",
    "range_ps": "absolute", "step_min_ps": "step", "step_max_ps": "step",
    "override_ps": "step", "vddl_droop_mv": "absolute", "vddl_rise_mv": "absolute", "ratio": "absolute",
    "ratio_1g2": "absolute", "duty_1g2_pct": "duty", "hold_pos_cycles": "absolute",
    "hold_width_cycles": "absolute",
    "early_pos_cycles": "absolute", "delay_step_ps": "step", "step_ps": "step", "input_slew_ps": "absolute",
    "input_cap_ff": "absolute", "gate_share_pct": "duty",
    # detector ramp
    "up_switch_ps": "step", "down_switch_ps": "step", "hysteresis_ps": "step", "band_ps": "step",
    "resolution_ps": "step", "ramp_drift_ps": "step", "leaf_path_ps": "absolute", "hold_check": "exact",
    # fine bench
    "iline": "absolute", "delay_override_ps": "absolute", "delay34_ps": "absolute", "delay0_rise_ps": "absolute",
    "delay34_rise_ps": "absolute", "range_rise_ps": "absolute", "range_buffer_ps": "absolute",
    "step_rise_max_ps": "step", "step_rise_min_ps": "step", "step_buffer_max_ps": "step", "step_buffer_min_ps": "step",
    # liberty corner bench
    "rise_s": "edge", "fall_s": "edge", "chain_delay_ps": "absolute",
}
FIGURES.update({f"fine.{edge}{stage}": "edge" for edge in "rf" for stage in range(7)})
# raw measurements of the block decks: edge times, delays and slews in seconds, currents, charge and levels
FIGURES.update({name: "edge" for name in (
    "tdrop", "tfall", "tin", "tinfall", "tout", "trise", "f10", "f90", "r10", "r90", "tinf", "tnext", "toutf",
    "tclk1", "tclk3", "tclkf", "tearly", "tfast1", "tfast3", "tfastf", "thold", "tholdf", "leaf_edge",
    "leaf_source_edge", "mesh_edge", "mesh_source_edge", "t_fall", "t_next", "t_rise")})
FIGURES.update({name: "absolute" for name in (
    "d_high", "d_low", "in_rise", "gate1", "gate2", "gate3", "gate4", "rise", "current", "idet", "idiv", "charge",
    "vhigh", "vlow", "vmean")})
FIGURES.update({f"distortion_{stage}_{end}_ps": "step" for stage in ("stage0", "stage1", "stage2", "stage3", "buffer1",
                                                                     "buffer2") for end in ("min", "max")})

# pulses across code changes, in the line and handover benches
FIGURES.update({"edge_errors": "exact", "edges_lost": "exact", "edges_added": "exact", "shortest_period_ps": "step",
                "shortest_high_pct": "duty", "shortest_low_pct": "duty", "clk100_delay_ps": "absolute"})
FIGURES.update({f"{kind}_{part}{item}_move_ps": "step" for kind in ("handover", "search_end", "dither")
                for part in ("", "release_", "phases_") for item in ("period", "high", "low")})

# the figure that an "of" class takes its tolerance from, read in the half-step run
REFERENCES = {"step_time_difference_ns": "step_time_transistor_ns"}
CELL_FIGURE = "fine_cell_min_ps"
CELL_BENCH = "loop"

# ngspice pads a measurement's name before its equals sign
FIGURE = re.compile(r"^\s*(?:[\w.\-]+(?: [\w.=\-]+)*: )?([A-Za-z_]\w*)\s+=\s+(\S+)(?:\s+(?:targ|trig|from|to|at)=\s*\S+)*\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class ConvergeError(ValueError):
    pass


def parse(text, label="output"):
    """Every printed figure, in order, as name: [values]; a figure line whose value is not a number fails."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        found = FIGURE.match(line)
        if found is None:
            continue
        name, value = found.groups()
        if not NUMBER.match(value):
            raise ConvergeError(f"{label}:{number}: figure {name} has no number ({line.strip()!r})")
        figures.setdefault(name, []).append(float(value))
    if not figures:
        raise ConvergeError(f"{label}: no figure was printed")
    return figures


def tolerance_class(bench, name):
    found = FIGURES.get(f"{bench}.{name}", FIGURES.get(name))
    if found is None:
        raise ConvergeError(f"{bench}.{name} has no tolerance class")
    return found


def step_limits(bench=None):
    """The bench's own step limit and half of it, as signoff's --at takes them ("12p", "6p")."""
    value = STEP_LIMITS.get(bench, STEP_LIMIT) * 1e12
    return f"{value:.4g}p", f"{value / 2:.4g}p"


def tolerance(kind, limit, name, index, half, cell_ps):
    """The allowed difference of one value, or None where the class has nothing to measure it by."""
    if kind == "abs":
        return limit
    if kind == "cell":
        return None if cell_ps is None else limit * cell_ps
    if kind == "of":
        values = half.get(REFERENCES.get(name, ""), [])
        return limit * abs(values[index]) if index < len(values) else None
    return None


def compare(bench, nominal, half, cell_ps=None):
    """One row per figure value: (name, index, class, value, half-step value, difference, passed).

    A figure missing from either run, printed a different number of times, or without a class fails, and so does
    a limit-cycle figure without the smallest fine cell (cell_ps) or a figure without its reference."""
    rows, failures = [], []
    for name in sorted(set(nominal) | set(half)):
        if name not in nominal or name not in half:
            failures.append(f"{bench}.{name} is missing from the {'half-step' if name in nominal else 'nominal'} run")
            continue
        if len(nominal[name]) != len(half[name]):
            failures.append(f"{bench}.{name} was printed {len(nominal[name])} times at the nominal step and "
                            f"{len(half[name])} at half")
            continue
        try:
            kind, limit, _ = CLASSES[tolerance_class(bench, name)]
        except ConvergeError as error:
            failures.append(str(error))
            continue
        for index, (value, reference) in enumerate(zip(nominal[name], half[name])):
            difference = value - reference
            allowed = tolerance(kind, limit, name, index, half, cell_ps)
            if kind == "rel":
                passed = abs(difference) <= limit * abs(reference) + 1e-12
            elif kind == "cell":
                passed = allowed is not None and abs(difference) < allowed
            elif kind in ("abs", "of"):
                passed = allowed is not None and abs(difference) <= allowed * (1 + 1e-9)
            else:
                passed = True
            if not math.isfinite(value) or not math.isfinite(reference):
                passed = False
            rows.append((name, index, tolerance_class(bench, name), value, reference, difference, passed))
            if allowed is None and kind in ("cell", "of"):
                what = "the smallest fine cell of the nominal loop run" if kind == "cell" else REFERENCES.get(name)
                failures.append(f"{bench}.{name}[{index}] has no {what} to be judged by")
            elif not passed:
                failures.append(f"{bench}.{name}[{index}] = {value:.6g} against {reference:.6g} at half the step")
    return rows, failures


def summary(rows):
    """Worst difference of each figure name, whether every value of it passed, and how many were compared."""
    worst = {}
    for name in dict.fromkeys(row[0] for row in rows):
        chosen = [row for row in rows if row[0] == name]

        def size(row):
            kind = CLASSES[row[2]][0]
            return abs(row[5]) / abs(row[4]) * 100 if kind == "rel" and row[4] else abs(row[5])
        top = max(chosen, key=size)
        worst[name] = (top[2], top[3], top[4], top[5], size(top), all(row[6] for row in chosen), len(chosen))
    return worst


def fine_cell(bench, nominal, folder):
    """Smallest fine cell for a closed loop's limit cycle, from the bench's own nominal run where it prints one,
    else from the nominal loop run kept in folder; None where neither holds it."""
    if CELL_FIGURE in nominal:
        return nominal[CELL_FIGURE][0]
    path = Path(folder) / f"{CELL_BENCH}_nominal.txt"
    if bench == CELL_BENCH or not path.is_file():
        return None
    return parse(path.read_text(errors="replace"), str(path)).get(CELL_FIGURE, [None])[0]


def run_folder(bench, half, corner=CORNER):
    """Where signoff sim leaves one bench run's logs."""
    config = Path(BENCH_CONFIGS.get(bench, CONFIG)).stem
    suffix = f"_max_step_{step_limits(bench)[1]}" if half else ""
    return ROOT / "build" / "signoff" / f"{config}.sim.{bench}" / "spec" / bench / f"{corner}{suffix}"


def run_folders(bench, half, corner=CORNER):
    """The run folder, or where a row's `at` settings split the run (tt_leaf_load_0f, ...), every one of
    them in name order, so that the nominal and half-step runs list their figures in the same order."""
    folder = run_folder(bench, half, corner)
    if folder.is_dir():
        return [folder]
    suffix = f"_max_step_{step_limits(bench)[1]}"
    variants = sorted(path for path in folder.parent.glob(f"{corner}_*")
                      if path.is_dir() and (path.name.endswith(suffix) if half else suffix not in path.name))
    return variants or [folder]


def bench_output(bench, folders, summary):
    """The bench's own printed lines from its run folder or folders, checked against the figures signoff
    summarised.

    A command bench prints into command.log and a deck into run.log and post.log. signoff sim empties its
    folder on the next run, so the caller keeps what this returns."""
    folders = [folders] if isinstance(folders, Path) else list(folders)
    for folder in folders:
        if not any((folder / name).is_file() for name in ("command.log", "run.log", "post.log")):
            raise ConvergeError(f"{bench}: no bench log in {folder}")
    logs = [folder / name for folder in folders for name in ("command.log", "run.log", "post.log")
            if (folder / name).is_file()]
    folder = folders[0]
    text = "\n".join(path.read_text(errors="replace") for path in logs)
    names = summary_names(summary, bench)
    if not names:
        raise ConvergeError(f"{bench}: signoff printed no figure summary")
    printed = parse(text, str(folder))
    missing = sorted(names - set(printed))
    if missing:
        raise ConvergeError(f"{bench}: {', '.join(missing)} summarised by signoff but not read from {folder}")
    return text


def summary_names(summary, bench):
    """Figure names on signoff's summary line of a bench run ('BENCH CORNER: name=value, ...')."""
    for line in summary.splitlines():
        if line.startswith(f"{bench} ") and ": " in line and "=" in line.split(": ", 1)[1]:
            fields = line.split(": ", 1)[1].split(", ")
            return {field.split("=", 1)[0] for field in fields if "=" in field}
    return set()


def patient_config(config, folder):
    """A configuration that includes config under its own name with every time-out multiplied."""
    path = Path(folder) / Path(config).name
    path.write_text(f'include = "{config}"\nname = "{Path(config).stem}"\npatience = {PATIENCE}\n')
    return str(path)


def netlists(summary):
    """signoff's account of the netlists a run simulated, from the verdict line of its summary, such as
    "Extracted netlists" or "Schematic of coarse_line, fine_line and 5 more"."""
    found = re.search(r"^Not a sign-off\. (Extracted netlists|Schematic of [^;]+);", summary, re.M)
    if found is None:
        raise ConvergeError("the signoff summary names no netlists")
    return found.group(1)


def extracted_cells(netlists_folder):
    """The cells that a signoff run simulated from an extraction, by the first line of each netlist it wrote
    ("* fine_line, extracted by Magic"); signoff's verdict line names only the schematics."""
    folder = Path(netlists_folder)
    if not folder.is_dir():
        raise ConvergeError(f"{folder} holds no netlists of the run")
    cells = []
    for path in sorted(folder.glob("*.spice")):
        first = path.read_text(errors="replace").split("\n", 1)[0]
        found = re.match(r"^\*\s*(\S+), extracted by ", first)
        if found:
            cells.append(found.group(1))
    return cells


def split_run(name):
    """Bench and corner of a run name, BENCH at the typical corner or BENCH@CORNER, and the label that its kept
    files carry."""
    bench, _, corner = name.partition("@")
    corner = corner or CORNER
    if not bench or corner not in CORNERS:
        raise ConvergeError(f"{name!r} is no BENCH or BENCH@CORNER with a corner of {', '.join(CORNERS)}")
    return bench, corner, bench if corner == CORNER else f"{bench}_{corner}"


def run_bench(bench, folder, half, corner=CORNER, label=None):
    """Run one bench through signoff sim at the nominal or half step, and keep its output under label."""
    label = label or bench
    config = patient_config(BENCH_CONFIGS.get(bench, CONFIG), folder)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
    if half:
        command += ["--at", f"max_step={step_limits(bench)[1]}"]
    print(f"converge: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    summary = done.stdout + done.stderr
    (folder / f"{label}_{'half' if half else 'nominal'}_summary.txt").write_text(summary)
    if done.returncode != 0:
        raise ConvergeError(f"{label}: signoff sim exited {done.returncode}")
    text = bench_output(bench, run_folders(bench, half, corner), summary)
    (folder / f"{label}_{'half' if half else 'nominal'}.txt").write_text(text)
    if not half:
        cells = extracted_cells(run_folder(bench, half, corner).parents[2] / "netlists")
        (folder / f"{label}_extracted.txt").write_text("".join(f"{cell}\n" for cell in cells) or "none\n")
    return text


def kept_output(bench, folder, half):
    """A bench's kept output, or the error that its kept signoff summary gives for a run that left none."""
    kind = "half" if half else "nominal"
    path = Path(folder) / f"{bench}_{kind}.txt"
    if path.is_file():
        return path.read_text()
    summary = Path(folder) / f"{bench}_{kind}_summary.txt"
    errors = re.findall(r"error: (.+?)(?:; see |$)", summary.read_text(), re.M) if summary.is_file() else []
    reason = f": {errors[0]}" if errors else ""
    raise ConvergeError(f"{bench}: the {kind} run left no output{reason}")


def record(results, path):
    """The convergence record, one table per bench."""
    lines = [".. Generated by hibskew/converge.py (make converge); do not edit.", "",
             "Convergence at half the step limit", "==================================", "",
             f"Every transient bench runs trap with KLU at a step limit of {step_limits()[0][:-1]} ps (the "
             "``max_step`` parameter), except the ``line`` bench, which runs at "
             f"{step_limits('line')[0][:-1]} ps, the ``fine`` block bench, which runs at half of ``max_step``, "
             "and the ``buffer``, ``tree`` and ``liberty_corner`` benches, which run at a fifth. "
             f"``make converge`` runs each bench at the {CORNER} corner, and at the corner named after it where a "
             "row's figure lies within its tolerance of the limit there, through ``signoff sim``, then again at "
             f"half its own step limit (``--at max_step={step_limits()[1]}``, and "
             f"``--at max_step={step_limits('line')[1]}`` for the line), and compares every printed figure with "
             "its tolerance class. It "
             "exits non-zero when a figure misses its tolerance, has no class, or is missing from either run. "
             "You can compare outputs kept from earlier runs with ``python3 -m hibskew.converge --reuse BENCH``.", "",
             f"This record holds the runs {', '.join(f'``{name}``' for name in results)}. Each bench "
             "names the netlists that signoff simulated for it, and each table gives the worst difference over "
             "every time a figure was printed (the absolute class in per cent of the half-step value). A closed "
             "loop's phase error is judged against the smallest fine cell of the nominal ``loop`` run, which is "
             "given under its bench.", "",
             "Tolerance classes", "-----------------", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Class", "     - Holds"]
    for name, (_, _, what) in CLASSES.items():
        lines += [f"   * - {name}", f"     - {what}"]
    lines.append("")
    for name, (rows, failures, simulated, cell_ps) in results.items():
        bench, _, corner = name.partition("@")
        title = f"Bench ``{bench}``" + (f" at {corner}" if corner else "")
        nominal_step, half_step = step_limits(bench)
        lines += [title, "-" * len(title), "", f"Netlists: {simulated}.", ""]
        if any(CLASSES[row[2]][0] == "cell" for row in rows):
            lines += ["Smallest fine cell of the nominal loop run: "
                      f"{'not known' if cell_ps is None else f'{cell_ps:.3g} ps'}.", ""]
        if not rows:
            lines += ["No figure was compared.", ""]
        else:
            lines += [".. list-table::", "   :header-rows: 1", "",
                      "   * - Figure", "     - Class", "     - Values", f"     - {nominal_step[:-1]} ps",
                      f"     - {half_step[:-1]} ps", "     - Worst difference", "     - Within"]
            for name, (figure_class, value, reference, difference, measure, passed, count) in sorted(summary(rows).items()):
                kind = CLASSES[figure_class][0]
                shown = f"{measure:.2f} %" if kind == "rel" else f"{difference:+.3g}"
                lines += [f"   * - ``{name}``", f"     - {figure_class}", f"     - {count}", f"     - {value:.6g}",
                          f"     - {reference:.6g}", f"     - {shown}", f"     - {'yes' if passed else 'no'}"]
            lines.append("")
        for failure in failures:
            lines.append(f"- Failed: {failure}")
        if failures:
            lines.append("")
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hibskew.converge",
                                     description="Rerun benches at half the step limit and compare their figures.")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--folder", default=str(ROOT / "build" / "converge"), help="where the outputs are kept")
    parser.add_argument("--record", default=str(ROOT / "doc" / "convergence.rst"))
    parser.add_argument("--reuse", action="store_true", help="compare outputs already in the folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    results, failed = {}, False
    for name in args.benches:
        cell_ps = None
        try:
            bench, corner, label = split_run(name)
            nominal_step, half_step = step_limits(bench)
            texts = []
            for half in (False, True):
                path = folder / f"{label}_{'half' if half else 'nominal'}.txt"
                if args.reuse:
                    print(f"converge: reading {path}", flush=True)
                    texts.append(kept_output(label, folder, half))
                else:
                    texts.append(run_bench(bench, folder, half, corner, label))
            nominal = parse(texts[0], f"{label} at {nominal_step}s")
            half = parse(texts[1], f"{label} at {half_step}s")
            cell_ps = fine_cell(bench, nominal, folder)
            rows, failures = compare(bench, nominal, half, cell_ps)
            simulated = netlists((folder / f"{label}_nominal_summary.txt").read_text())
            extracted = (folder / f"{label}_extracted.txt").read_text().split()
            if not extracted:
                raise ConvergeError(f"{label}_extracted.txt is empty")
            if extracted != ["none"]:
                simulated += f"; extracted: {', '.join(extracted)}"
        except (ConvergeError, OSError) as error:
            rows, failures, simulated = [], [str(error)], "not known"
        results[name] = (rows, failures, simulated, cell_ps)
        for failure in failures:
            print(f"converge: FAIL {failure}", flush=True)
        print(f"converge: {name}: {len(rows)} values compared, {len(failures)} failures", flush=True)
        failed = failed or bool(failures)

    record(results, Path(args.record))
    print(f"converge: record written to {args.record}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
