"""Half-step comparison of bench figures"""

import re

import pytest

from hibskew import converge

NOMINAL = """line tt: line_probe: ngspice started
code C= 1 m=  0: line   400.0 ps, duty  50.1 %
range_ns = 2.1
fine_step_max_ps = 10.4
duty_pct = 50.1
duty_pct = 52.3
lock_multiple = 1
"""


def half(**changes):
    values = {"range_ns": 2.1, "fine_step_max_ps": 10.4, "duty_pct": [50.1, 52.3], "lock_multiple": 1}
    values.update(changes)
    lines = []
    for name, value in values.items():
        for item in value if isinstance(value, list) else [value]:
            lines.append(f"{name} = {item}")
    return "\n".join(lines)


def failures(text):
    return converge.compare("line", converge.parse(NOMINAL), converge.parse(text))[1]


def test_parse_known_answer():
    print("converge: figures parsed in order, progress lines left out")
    figures = converge.parse(NOMINAL)
    assert figures == {"range_ns": [2.1], "fine_step_max_ps": [10.4], "duty_pct": [50.1, 52.3],
                       "lock_multiple": [1.0]}


def test_equal_runs_pass():
    print("converge: identical runs pass")
    rows, found = converge.compare("line", converge.parse(NOMINAL), converge.parse(half()))
    assert found == [] and len(rows) == 5 and all(row[-1] for row in rows)


@pytest.mark.parametrize("changes,fails", [
    ({"fine_step_max_ps": 11.3}, False), ({"fine_step_max_ps": 11.5}, True), ({"fine_step_max_ps": 9.3}, True),
    ({"duty_pct": [50.25, 52.3]}, False), ({"duty_pct": [50.1, 52.55]}, True), ({"duty_pct": [49.8, 52.3]}, True),
    ({"range_ns": 2.12}, False), ({"range_ns": 2.13}, True), ({"range_ns": 2.07}, True),
    ({"lock_multiple": 2}, True),
])
def test_tolerance_classes_both_ways(changes, fails):
    print(f"converge: half-step run with {changes}, {'fails' if fails else 'passes'}")
    assert bool(failures(half(**changes))) == fails


def test_factor_of_two_fails():
    print("converge: a figure doubled at half the step fails")
    assert failures(half(fine_step_max_ps=20.8))
    assert failures(half(range_ns=4.2))


def test_missing_figure_fails():
    print("converge: a figure missing from either run fails")
    text = "\n".join(line for line in half().splitlines() if not line.startswith("range_ns"))
    assert any("missing from the half-step run" in failure for failure in failures(text))
    assert converge.compare("line", converge.parse(text), converge.parse(NOMINAL))[1]


def test_repeated_figure_count_must_match():
    print("converge: a duty printed once less fails")
    assert failures(half(duty_pct=[50.1]))


def test_figure_without_class_fails():
    print("converge: a figure with no tolerance class fails")
    assert failures(half() + "\nsurprise_ps = 3")
    with pytest.raises(converge.ConvergeError):
        converge.tolerance_class("line", "surprise_ps")


def test_garbled_or_empty_output_fails():
    print("converge: a figure line without a number, or no figure at all, fails")
    with pytest.raises(converge.ConvergeError):
        converge.parse("range_ns = 2.1\nfine_step_max_ps = nan-ish\n")
    with pytest.raises(converge.ConvergeError):
        converge.parse("line tt: ngspice started\n")


def test_bench_qualified_class_wins(monkeypatch):
    print("converge: a class given for BENCH.NAME wins over the class of NAME")
    monkeypatch.setitem(converge.FIGURES, "fine.range_ps", "step")
    assert converge.tolerance_class("fine", "range_ps") == "step"
    assert converge.tolerance_class("coarse", "range_ps") == "absolute"


def test_every_transient_bench_is_in_the_make_target():
    print("converge: the make target lists every transient bench")
    text = (converge.ROOT / "Makefile").read_text()
    line = next(line for line in text.splitlines() if line.startswith("CONVERGE_BENCHES"))
    import tomllib
    benches = set()
    for config in (converge.ROOT / "signoff").glob("*.toml"):
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            benches.add(bench["name"])
    # the logic bench and the flow run no transient
    assert benches - {"logic", "flow"} == {"line", "handover", "ripple", "model", "loop", "agreement", "settling", "detector",
                                           "fine", "coarse", "buffer", "tree", "divider", "liberty_corner",
                                           "code_timing"}
    assert set(line.split(":=")[1].split()) == benches - {"logic", "flow"}


@pytest.mark.parametrize("values", [[50.4, 52.4], [50.2, 52.7]])
def test_record_keeps_the_worst_difference_both_orders(values):
    print(f"converge: the record keeps the larger of two duty differences, {values}")
    rows, _ = converge.compare("line", converge.parse(NOMINAL), converge.parse(half(duty_pct=values)))
    worst = converge.summary(rows)["duty_pct"]
    expected = max(abs(50.1 - values[0]), abs(52.3 - values[1]))
    assert abs(worst[3]) == pytest.approx(expected)
    assert worst[5] is False and worst[6] == 2


SUMMARY = "line tt: range_ns=2.1, fine_step_max_ps=10.4, duty_pct=50.1..52.3, lock_multiple=1\nNot a sign-off.\n"


def test_bench_output_from_the_run_folder(tmp_path):
    print("converge: the bench log is read from its run folder and matched to signoff's summary")
    (tmp_path / "command.log").write_text(NOMINAL)
    text = converge.bench_output("line", tmp_path, SUMMARY)
    assert converge.parse(text)["duty_pct"] == [50.1, 52.3]


def test_bench_output_missing_log_or_figure_fails(tmp_path):
    print("converge: no log, no summary, or a summarised figure absent from the log fails")
    with pytest.raises(converge.ConvergeError):
        converge.bench_output("line", tmp_path, SUMMARY)
    (tmp_path / "command.log").write_text(NOMINAL)
    with pytest.raises(converge.ConvergeError):
        converge.bench_output("line", tmp_path, "Not a sign-off.\n")
    with pytest.raises(converge.ConvergeError):
        converge.bench_output("line", tmp_path, SUMMARY.replace("lock_multiple=1", "lock_multiple=1, tree_ps=500"))


def test_run_folders_of_a_row_with_at_settings(tmp_path, monkeypatch):
    print("converge: a run split by a row's at settings is read from every variant, in the same order")
    monkeypatch.setattr(converge, "ROOT", tmp_path)
    spec = tmp_path / "build/signoff/hibskew.sim.detector/spec/detector"
    for name in ("tt_leaf_load_20f", "tt_leaf_load_0f", "tt_leaf_load_0f_max_step_7.5p",
                 "tt_leaf_load_20f_max_step_7.5p"):
        (spec / name).mkdir(parents=True)
    assert [path.name for path in converge.run_folders("detector", False)] == ["tt_leaf_load_0f", "tt_leaf_load_20f"]
    assert [path.name for path in converge.run_folders("detector", True)] == [
        "tt_leaf_load_0f_max_step_7.5p", "tt_leaf_load_20f_max_step_7.5p"]
    (spec / "tt_leaf_load_0f" / "post.log").write_text("offset_ps = -1.4\n")
    with pytest.raises(converge.ConvergeError):
        converge.bench_output("detector", converge.run_folders("detector", False), "detector tt: offset_ps=-1.4\n")
    (spec / "tt_leaf_load_20f" / "post.log").write_text("offset_ps = -0.2\n")
    text = converge.bench_output("detector", converge.run_folders("detector", False), "detector tt: offset_ps=-1.4\n")
    assert converge.parse(text)["offset_ps"] == [-1.4, -0.2]


def test_run_folder_names():
    print("converge: run folders of the nominal and half-step runs, and the fine line's own configuration")
    assert converge.run_folder("line", False).parts[-4:] == ("hibskew.sim.line", "spec", "line", "tt")
    assert converge.run_folder("line", True).parts[-4:] == ("hibskew.sim.line", "spec", "line", "tt_max_step_6p")
    assert converge.run_folder("fine", True).parts[-4:] == ("fine_line.sim.fine", "spec", "fine", "tt_max_step_7.5p")
    assert converge.run_folder("loop", True).parts[-1] == "tt_max_step_7.5p"


@pytest.mark.parametrize("bench,steps", [("line", ("12p", "6p")), ("loop", ("15p", "7.5p")),
                                         ("agreement", ("15p", "7.5p")), ("settling", ("15p", "7.5p")),
                                         ("fine", ("15p", "7.5p")), ("buffer", ("15p", "7.5p"))])
def test_each_bench_at_half_its_own_step(bench, steps):
    print(f"converge: {bench} runs at {steps[0]} and again at {steps[1]}")
    assert converge.step_limits(bench) == steps


def stopped_sim(monkeypatch):
    """Every signoff sim command the converge run makes, each answered with a failure."""
    commands = []

    class Done:
        returncode, stdout, stderr = 1, "", "stopped by the test"

    def fake_run(command, **_):
        commands.append(command)
        return Done()
    monkeypatch.setattr(converge.subprocess, "run", fake_run)
    return commands


@pytest.mark.parametrize("bench,half_step", [("line", "6p"), ("loop", "7.5p")])
def test_half_step_command(bench, half_step, tmp_path, monkeypatch):
    print(f"converge: the half-step run of {bench} passes --at max_step={half_step}, the nominal run none")
    commands = stopped_sim(monkeypatch)
    for half in (False, True):
        with pytest.raises(converge.ConvergeError):
            converge.run_bench(bench, tmp_path, half)
    assert "--at" not in commands[0]
    assert commands[1][-2:] == ["--at", f"max_step={half_step}"]


def test_parse_padded_measurement_and_edge_class():
    text = "r0                  =  4.858007e-09\nf0                  =  5.482736e-09\ndelay0_ps = 136.18\n"
    figures = converge.parse(text)
    assert figures == {"r0": [4.858007e-09], "f0": [5.482736e-09], "delay0_ps": [136.18]}
    assert converge.tolerance_class("fine", "r0") == "edge"
    with pytest.raises(converge.ConvergeError):
        converge.tolerance_class("line", "r0")


def test_parse_measurement_with_its_window():
    text = "current             =  -5.296981e-05 from=  6.250000e-09 to=  1.125150e-08\n" \
           "d_high              =  5.442436e-10 targ=  1.709671e-08 trig=  1.655246e-08\n"
    figures = converge.parse(text)
    assert figures == {"current": [-5.296981e-05], "d_high": [5.442436e-10]}


def test_edge_times_are_printed_not_compared():
    nominal, half = {"tout": [1.0e-9, 2.0e-9]}, {"tout": [1.0009e-9, 2.5e-9]}
    rows, failures = converge.compare("coarse", nominal, half)
    assert [row[2] for row in rows] == ["edge", "edge"] and all(row[6] for row in rows) and not failures
    rows, failures = converge.compare("coarse", {"delay0_ps": [100.0]}, {"delay0_ps": [101.5]})
    assert failures and "delay0_ps" in failures[0]


def test_netlists_from_the_summary():
    print("converge: the simulated netlists come from signoff's verdict line, and a summary without one fails")
    assert converge.netlists("row x, met\nNot a sign-off. Extracted netlists; runs in build/x/spec\n") == \
        "Extracted netlists"
    assert converge.netlists("Not a sign-off. Schematic of coarse_line, fine_line and 5 more; runs in b/spec\n") == \
        "Schematic of coarse_line, fine_line and 5 more"
    with pytest.raises(converge.ConvergeError):
        converge.netlists(SUMMARY)
    with pytest.raises(converge.ConvergeError):
        converge.netlists("")


def test_extracted_cells_by_their_netlists_first_line(tmp_path):
    print("converge: the extracted cells are read from the netlists' first lines, and a missing folder fails")
    (tmp_path / "fine_line.spice").write_text("* fine_line, extracted by Magic\n.subckt fine_line in out\n")
    (tmp_path / "coarse_line.schematic.spice").write_text("* Coarse delay line\n.subckt coarse_line in out\n")
    (tmp_path / "detector.schematic.spice").write_text("* detector\n* a comment that says extracted by nobody\n")
    assert converge.extracted_cells(tmp_path) == ["fine_line"]
    (tmp_path / "fine_line.spice").unlink()
    assert converge.extracted_cells(tmp_path) == []
    with pytest.raises(converge.ConvergeError):
        converge.extracted_cells(tmp_path / "missing")


LOOP = """transistor run: update  40 C= 6 m= 17 F=16
locked = 1
first_locked_update = 47
windows_after_lock = 2
phase_error_ps = 1.04
power_mw = 3.10
fine_cell_min_ps = 4.6
cpu_minutes = 20.1
wall_minutes = 21
"""


def loop_half(**changes):
    values = {"locked": 1, "first_locked_update": 47, "windows_after_lock": 2, "phase_error_ps": 1.04,
              "power_mw": 3.10, "fine_cell_min_ps": 4.6, "cpu_minutes": 41.7, "wall_minutes": 43}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def loop_failures(nominal, half, bench="loop", cell_ps="own"):
    nominal, half = converge.parse(nominal), converge.parse(half)
    cell = nominal.get("fine_cell_min_ps", [None])[0] if cell_ps == "own" else cell_ps
    return converge.compare(bench, nominal, half, cell)[1]


def test_loop_equal_runs_pass_and_run_figures_are_not_compared():
    print("converge: identical loop figures pass, the CPU and wall minutes are only printed")
    rows, found = converge.compare("loop", converge.parse(LOOP), converge.parse(loop_half()), 4.6)
    assert found == [] and len(rows) == 8
    assert {row[0]: row[2] for row in rows}["cpu_minutes"] == "run"


@pytest.mark.parametrize("changes,fails", [
    ({"locked": 0}, True),
    ({"first_locked_update": 63}, False), ({"first_locked_update": 31}, False),
    ({"first_locked_update": 64}, True), ({"first_locked_update": 30}, True),
    ({"windows_after_lock": 1}, False), ({"windows_after_lock": 3}, False), ({"windows_after_lock": 4}, True),
    ({"phase_error_ps": 1.04 + 2.29}, False), ({"phase_error_ps": 1.04 - 2.29}, False),
    ({"phase_error_ps": 1.04 + 2.31}, True), ({"phase_error_ps": 1.04 - 2.31}, True),
    ({"power_mw": 3.13}, False), ({"power_mw": 3.07}, False), ({"power_mw": 3.14}, True), ({"power_mw": 3.06}, True),
    ({"fine_cell_min_ps": 5.5}, False), ({"fine_cell_min_ps": 5.7}, True),
])
def test_loop_limit_cycle_tolerances_both_orders(changes, fails):
    print(f"converge: loop at half the step with {changes}, {'fails' if fails else 'passes'} in both orders")
    half = loop_half(**changes)
    assert bool(loop_failures(LOOP, half)) == fails
    # swapped, the half-step run's own cell is the nominal one, so keep the first run's 4.6 ps
    assert bool(loop_failures(half, LOOP, cell_ps=4.6)) == fails


def test_phase_error_against_half_the_cell_known_answer():
    print("converge: a 2.5 ps move passes on a 6 ps cell and fails on a 4.6 ps cell; a doubled cell is caught")
    half = loop_half(phase_error_ps=1.04 + 2.5)
    assert not loop_failures(LOOP, half, cell_ps=6.0)
    assert loop_failures(LOOP, half, cell_ps=4.6)
    assert loop_failures(LOOP, loop_half(phase_error_ps=-1.88), cell_ps=4.6)


def test_limit_cycle_without_a_cell_fails():
    print("converge: a phase error with no smallest fine cell to judge it by fails")
    found = loop_failures(LOOP, loop_half(), cell_ps=None)
    assert found and "smallest fine cell" in found[0]


SETTLING = "settling run:\nlocked = 1\nfirst_locked_update = 47\nwindows_after_lock = 4\nphase_error_ps = 1.04\n" \
    "cpu_minutes = 12\nwall_minutes = 13\n"


def test_settling_takes_the_loop_cell_from_its_nominal_run(tmp_path):
    print("converge: settling is judged by the smallest fine cell of the kept nominal loop run, and fails without it")
    assert converge.fine_cell("settling", converge.parse(SETTLING), tmp_path) is None
    assert converge.fine_cell("loop", converge.parse(SETTLING), tmp_path) is None
    (tmp_path / "loop_nominal.txt").write_text(LOOP)
    cell = converge.fine_cell("settling", converge.parse(SETTLING), tmp_path)
    assert cell == pytest.approx(4.6)
    half = SETTLING.replace("phase_error_ps = 1.04", "phase_error_ps = -1.2")
    assert converge.compare("settling", converge.parse(SETTLING), converge.parse(half), cell)[1] == []
    half = SETTLING.replace("phase_error_ps = 1.04", "phase_error_ps = -1.3")
    assert converge.compare("settling", converge.parse(SETTLING), converge.parse(half), cell)[1]
    half = SETTLING.replace("first_locked_update = 47", "first_locked_update = 39")
    assert converge.compare("settling", converge.parse(SETTLING), converge.parse(half), cell)[1] == []


AGREEMENT = """agreement: reference run
step_ps = 41.7
step_time_transistor_ns = 60
step_time_model_ns = 60
step_time_difference_ns = 0
step_time_error_pct = 0
edges_per_update_min = 8
cpu_minutes = 14
wall_minutes = 15
"""


def agreement_half(**changes):
    values = {"step_ps": 41.7, "step_time_transistor_ns": 60, "step_time_model_ns": 60,
              "step_time_difference_ns": 0, "step_time_error_pct": 0, "edges_per_update_min": 8,
              "cpu_minutes": 28, "wall_minutes": 30}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items())


@pytest.mark.parametrize("changes,fails", [
    ({"step_ps": 42.6}, False), ({"step_ps": 42.8}, True),
    ({"step_time_transistor_ns": 62.9}, False), ({"step_time_transistor_ns": 57.2}, False),
    ({"step_time_transistor_ns": 63.3}, True), ({"step_time_transistor_ns": 56.8}, True),
    ({"step_time_model_ns": 62.9}, False), ({"step_time_model_ns": 63.3}, True),
    ({"step_time_difference_ns": 2.9}, False), ({"step_time_difference_ns": -2.9}, False),
    ({"step_time_difference_ns": 3.1}, True), ({"step_time_difference_ns": -3.1}, True),
    ({"step_time_error_pct": 4.9}, False), ({"step_time_error_pct": -4.9}, False),
    ({"step_time_error_pct": 5.1}, True), ({"step_time_error_pct": -5.1}, True),
    ({"edges_per_update_min": 7}, True),
])
def test_agreement_tolerances_both_orders(changes, fails):
    print(f"converge: agreement at half the step with {changes}, {'fails' if fails else 'passes'} in both orders")
    half = agreement_half(**changes)
    forward = converge.compare("agreement", converge.parse(AGREEMENT), converge.parse(half))[1]
    backward = converge.compare("agreement", converge.parse(half), converge.parse(AGREEMENT))[1]
    assert bool(forward) == fails and bool(backward) == fails


def test_agreement_difference_needs_the_transistor_time():
    print("converge: the time difference without the transistor time to scale it fails")
    text = "\n".join(line for line in AGREEMENT.splitlines() if not line.startswith("step_time_transistor_ns"))
    found = converge.compare("agreement", converge.parse(text), converge.parse(text))[1]
    assert any("step_time_transistor_ns" in failure for failure in found)


def test_record_names_each_bench_step(tmp_path):
    print("converge: the record heads the line's columns 12 and 6 ps, the loop's 15 and 7.5 ps, with its cell")
    line_rows, _ = converge.compare("line", converge.parse(NOMINAL), converge.parse(half()))
    loop_rows, loop_found = converge.compare("loop", converge.parse(LOOP), converge.parse(loop_half()), 4.6)
    path = tmp_path / "convergence.rst"
    converge.record({"line": (line_rows, [], "Extracted netlists", None),
                     "loop": (loop_rows, loop_found, "Extracted netlists", 4.6)}, path)
    text = path.read_text()
    line_part, loop_part = text.split("Bench ``line``")[1].split("Bench ``loop``")
    assert "     - 12 ps\n     - 6 ps" in line_part and "15 ps" not in line_part
    assert "     - 15 ps\n     - 7.5 ps" in loop_part
    assert "Smallest fine cell of the nominal loop run: 4.6 ps." in loop_part
    assert "limit_cycle" in text and "lock_update" in text


def test_every_deck_takes_its_step_from_max_step():
    print("converge: every bench deck sets max_step to 15 ps and runs its transients from it, so halving it halves them")
    import tomllib
    decks = []
    for config in (converge.ROOT / "signoff").glob("*.toml"):
        decks += [bench["deck"] for bench in tomllib.loads(config.read_text()).get("bench", []) if "deck" in bench]
    assert len(decks) >= 7
    for deck in sorted(set(decks)):
        text = (converge.ROOT / deck).read_text()
        assert re.search(r"^\.param max_step=15p$", text, re.M), deck
        transients = re.findall(r"^\.?tran .*$", text, re.M)
        assert transients, deck
        for line in transients:
            assert "max_step" in line, (deck, line)
    assert converge.step_limits() == ("15p", "7.5p")


def test_kept_output_of_a_run_that_left_none(tmp_path):
    print("converge: a kept run without output fails with its summary's error, or without one")
    (tmp_path / "loop_nominal.txt").write_text("locked = 1\n")
    assert converge.kept_output("loop", tmp_path, False) == "locked = 1\n"
    with pytest.raises(converge.ConvergeError, match="half run left no output$"):
        converge.kept_output("loop", tmp_path, True)
    (tmp_path / "loop_half_summary.txt").write_text(
        "row power_loop, not measured: the command of bench loop exited with 1: loop: error: loop: ngspice ran "
        "past 55 minutes; see build/command.log\n")
    with pytest.raises(converge.ConvergeError, match="no output: loop: ngspice ran past 55 minutes$"):
        converge.kept_output("loop", tmp_path, True)


def test_run_at_a_named_corner(tmp_path, monkeypatch):
    print("converge: detector@ss runs signoff sim at ss and keeps its files as detector_ss; a bad corner fails")
    assert converge.split_run("detector") == ("detector", "tt", "detector")
    assert converge.split_run("detector@ss") == ("detector", "ss", "detector_ss")
    assert converge.split_run("detector@") == ("detector", "tt", "detector")
    for name in ("detector@nokit", "@ss"):
        with pytest.raises(converge.ConvergeError):
            converge.split_run(name)
    commands = stopped_sim(monkeypatch)
    with pytest.raises(converge.ConvergeError, match="detector_ss"):
        converge.run_bench("detector", tmp_path, True, "ss", "detector_ss")
    assert commands[0][commands[0].index("--corner") + 1] == "ss"
    assert (tmp_path / "detector_ss_half_summary.txt").is_file()
