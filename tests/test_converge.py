"""Half-step comparison of bench figures"""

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
    assert benches - {"logic", "flow"} == {"line", "ripple", "model", "loop", "detector", "fine", "coarse", "buffer",
                                           "tree", "divider", "liberty_corner"}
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


def test_run_folder_names():
    print("converge: run folders of the nominal and half-step runs, and the fine line's own configuration")
    assert converge.run_folder("line", False).parts[-4:] == ("hibskew.sim.line", "spec", "line", "tt")
    assert converge.run_folder("fine", True).parts[-4:] == ("fine_line.sim.fine", "spec", "fine", "tt_max_step_7.5p")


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
