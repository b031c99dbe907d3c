# Run times read from signoff run folders

import os

import pytest

from hibskew import runtimes


def make_run(spec, bench, point, start, end, log=None, deck=None):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    command = folder / ("command.log.cmd" if log is not None or deck is None else "run.log.cmd")
    command.write_text("cd . && bench\n")
    os.utime(command, (start, start))
    if log is not None:
        (folder / "command.log").write_text(log)
        os.utime(folder / "command.log", (end, end))
    if deck is not None:
        (folder / "run.log").write_text(deck)
        os.utime(folder / "run.log", (end, end))
    return folder


def test_known_runs_in_start_order(tmp_path):
    print("runtimes: start, wall and CPU of each run, in the order the runs started")
    spec = tmp_path / "spec"
    make_run(spec, "loop", "ff", 1000 + 3600, 1000 + 3600 + 2700,
             log="sweep: ngspice done in 700 s wall, 690 s cpu so far\n"
                 "reference: ngspice done in 1200 s wall, 2640 s cpu so far\ncpu_minutes = 44.4\n")
    make_run(spec, "line", "tt", 1000, 1000 + 900, log="line: ngspice done in 880 s wall, 745 s cpu so far\n")
    make_run(spec, "detector", "tt", 1000 + 60, 1000 + 120,
             deck="Total analysis time (seconds) = 30.5\nTotal analysis time (seconds) = 7.5\n")
    runs = runtimes.collect(spec)
    assert [(run["bench"], run["point"]) for run in runs] == [("line", "tt"), ("detector", "tt"), ("loop", "ff")]
    assert [run["start"] for run in runs] == [0, 60, 3600]
    assert [run["wall"] for run in runs] == [900, 60, 2700]
    # the last cumulative figure of a command bench, the sum of a deck's analyses
    assert [run["cpu"] for run in runs] == [745, 38, 2640]
    table = runtimes.by_bench(runs)
    assert table["loop"]["first_start"] == 3600 and table["line"]["first_start"] == 0
    text = runtimes.report(runs)
    assert text.index("line/tt") < text.index("loop/ff")
    assert "   44.0  loop/ff" in text


def test_cheapest_and_dearest_in_both_orders(tmp_path):
    for order in ((600, 1200), (1200, 600)):
        spec = tmp_path / f"spec{order[0]}"
        for index, cpu in enumerate(order):
            make_run(spec, "line", f"tt_sample_{index}", 1000 + index, 2000,
                     log=f"line: ngspice done in 9 s wall, {cpu} s cpu so far\n")
        entry = runtimes.by_bench(runtimes.collect(spec))["line"]
        assert (min(entry["cpu"]), max(entry["cpu"]), sum(entry["cpu"])) == (600, 1200, 1800)
        assert "10.0 to 20.0" in runtimes.report(runtimes.collect(spec))


def test_missing_garbled_or_silent_runs(tmp_path):
    with pytest.raises(runtimes.RuntimesError):
        runtimes.collect(tmp_path / "none")
    empty = tmp_path / "empty"
    (empty / "line" / "tt").mkdir(parents=True)
    with pytest.raises(runtimes.RuntimesError):
        runtimes.collect(empty)
    garbled = tmp_path / "garbled"
    make_run(garbled, "line", "tt", 1000, 1100, log="line: ngspice done in 9 s wall, 7,5 s cpu so far\n")
    with pytest.raises(runtimes.RuntimesError):
        runtimes.collect(garbled)
    # a run that printed no CPU is counted as unknown, never as zero
    silent = tmp_path / "silent"
    make_run(silent, "model", "tt", 1000, 1100, log="model: error: output edge lost\n")
    runs = runtimes.collect(silent)
    assert runs[0]["cpu"] is None
    assert runtimes.by_bench(runs)["model"]["unknown"] == 1


def test_configurations_side_by_side_share_one_time_base(tmp_path):
    print("runtimes: runs of two configurations started side by side count from the first start of either")
    hibskew, handover = tmp_path / "hibskew", tmp_path / "handover"
    make_run(hibskew, "loop", "tt", 1000 + 30, 1000 + 2000, log="loop: ngspice done in 9 s wall, 1800 s cpu so far\n")
    make_run(handover, "handover", "tt", 1000, 1000 + 1500,
             log="handover: ngspice done in 9 s wall, 1200 s cpu so far\n")
    for order in ((hibskew, handover), (handover, hibskew)):
        runs = runtimes.collect(*order)
        assert [(run["bench"], run["start"], run["cpu"]) for run in runs] == [("handover", 0, 1200),
                                                                              ("loop", 30, 1800)]
    # a folder of either that holds no run fails the whole report
    with pytest.raises(runtimes.RuntimesError):
        runtimes.collect(hibskew, tmp_path / "missing")
    with pytest.raises(runtimes.RuntimesError):
        runtimes.collect()
