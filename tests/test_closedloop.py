"""Lock codes and trace reading of the closed-loop bench"""

import numpy as np
import pytest

from hibskew import closedloop

PERIOD = 1250e-12


def table(code0=250.0, step=125.0, cell=6.0, tree=500.0, codes=11):
    return {"coarse_ps": [code0 + step * c for c in range(codes)], "fine_ps": [cell * m for m in range(-1, 35)],
            "tree_ps": tree, "period_ps": 1250.0}


def test_lock_codes_one_period():
    print("closed loop: lock codes at one period")
    coarse, m, target = closedloop.lock_codes(table())
    assert (coarse, target) == (3, 1250.0)
    assert m == 21  # 250 + 375 + 6 * 21 + 500 = 1251, C = 2 would need m 42


def test_lock_codes_two_periods():
    print("closed loop: lock codes when the shortest delay is past one period")
    coarse, m, target = closedloop.lock_codes(table(code0=801.0))
    assert target == 2500.0
    assert coarse == 9 and m == 12  # 801 + 1125 + 72 + 500 = 2498, m 13 gives 2504


def test_lock_codes_prefer_the_middle_of_the_fine_range():
    print("closed loop: a lock point at the bottom of one coarse code is taken from the code below")
    coarse, m, _ = closedloop.lock_codes(table(code0=590.0, step=160.0, cell=7.0, codes=11))
    assert (coarse, m) == (0, 23)  # C = 1 would need m 0 (590 + 160 + 500 = 1250), C = 0 m 23 gives 1251


def test_lock_codes_past_the_sweep_fails():
    print("closed loop: a lock point past the swept codes must fail")
    with pytest.raises(ValueError):
        closedloop.lock_codes(table(step=20.0))


def trace_line(update, ps, coarse=3, m=10, state=1, flags="0 0 0 0 0 0", fine=9, step=0):
    return f"{update} {ps} {coarse} {m} {state} {flags} {fine} {step}\n"


def test_trace_garbled_fails(tmp_path):
    print("closed loop: garbled, unknown, out-of-order and empty traces must fail")
    path = tmp_path / "trace.txt"
    cases = [trace_line(0, 1000) + "1 2000 3 11 1\n",
             trace_line(0, 1000, flags="0 x 0 0 0 0"),
             trace_line(0, 1000) + trace_line(2, 21000),
             trace_line(0, "1e3ps"),
             ""]
    for text in cases:
        path.write_text(text)
        with pytest.raises(ValueError):
            closedloop.read_trace(path)


def test_trace_read(tmp_path):
    print("closed loop: trace fields")
    path = tmp_path / "trace.txt"
    path.write_text(trace_line(0, 1000.5) + trace_line(1, 11000.5, 3, 11, 2, "1 1 0 0 1 0", 10, 1))
    rows = closedloop.read_trace(path)
    assert rows[1]["time"] == pytest.approx(11.0005e-9)
    assert rows[1]["locked"] and rows[1]["early"] and not rows[0]["locked"]
    assert rows[1]["window_done"] and not rows[1]["window_locked"] and rows[1]["step"]
    assert (rows[1]["coarse"], rows[1]["m"], rows[1]["fine"], rows[1]["state"]) == (3, 11, 10, 2)


def square(t, rises, high, edge):
    """A 0 to 1.8 V clock with linear edges whose midpoints lie at rises and rises + high."""
    points, levels = [t[0]], [0.0]
    for rise in rises:
        for middle, low, top in ((rise, 0.0, 1.8), (rise + high, 1.8, 0.0)):
            points += [middle - edge / 2, middle + edge / 2]
            levels += [low, top]
    points.append(t[-1])
    levels.append(levels[-1])
    return np.interp(t, points, levels)


def open_loop_waves(path, tree_after=540e-12, leaf_missing=False):
    t = np.arange(0, 30e-9, 1e-12)
    mesh = 0.4e-9 + PERIOD * np.arange(24)
    launch = mesh[::8]
    state6 = mesh[6::8]
    leaf_rise = list(mesh + 750e-12 + np.where(mesh + 750e-12 < 15e-9, 500e-12, tree_after))
    if leaf_missing:
        leaf_rise = [edge for edge in leaf_rise if edge < 15e-9]
    signals = [
        square(t, mesh, PERIOD / 2, 20e-12),
        square(t, mesh + 500e-12, PERIOD / 2, 30e-12),
        square(t, mesh + 750e-12, PERIOD / 2, 50e-12),
        square(t, leaf_rise, PERIOD / 2, 40e-12),
        square(t, launch + 200e-12, 4 * PERIOD, 30e-12),
        square(t, state6 + 150e-12, PERIOD, 30e-12),
        square(t, state6 + 230e-12, PERIOD, 30e-12),
    ]
    rows = np.column_stack([column for signal in signals for column in (t, signal)])
    np.savetxt(path, rows, fmt="%.6e")


def test_open_loop_fit_known_answer(tmp_path):
    print("closed loop: open-loop fit of synthetic edges with a 40 ps tree step")
    path = tmp_path / "open_loop.txt"
    open_loop_waves(path)
    fit = closedloop.open_loop_fit(path, 1.8, 1.8, 15e-9, 750e-12)
    assert fit["tree_ps"] == pytest.approx(500, abs=0.1)
    assert fit["step_ps"] == pytest.approx(40, abs=0.1)
    assert fit["line_ps"] == pytest.approx(750, abs=0.1)
    assert fit["fine_base_ps"] == pytest.approx(250, abs=0.1)
    assert fit["mesh_first_ps"] == pytest.approx(400, abs=0.1)
    assert fit["tree_rise_ps"] == pytest.approx(50, abs=0.5)
    assert fit["tree_fall_ps"] == pytest.approx(50, abs=0.5)
    assert fit["clock_rise_ps"] == pytest.approx(200, abs=0.1)
    assert fit["clock_fall_ps"] == pytest.approx(200 + 4 * 1250, abs=0.1)
    assert fit["hold_rise_ps"] == pytest.approx(150 + 6 * 1250, abs=0.1)
    assert fit["hold_fall_ps"] == pytest.approx(150 + 7 * 1250, abs=0.1)
    assert fit["buffer_ps"] == pytest.approx(80, abs=0.1)


def test_open_loop_fit_negative_step(tmp_path):
    print("closed loop: a step that shortens the tree reads negative")
    path = tmp_path / "open_loop.txt"
    open_loop_waves(path, tree_after=470e-12)
    assert closedloop.open_loop_fit(path, 1.8, 1.8, 15e-9, 750e-12)["step_ps"] == pytest.approx(-30, abs=0.1)


def test_open_loop_fit_missing_edges_fails(tmp_path):
    print("closed loop: an open-loop run whose leaf stops after the step must fail")
    path = tmp_path / "open_loop.txt"
    open_loop_waves(path, leaf_missing=True)
    with pytest.raises(ValueError):
        closedloop.open_loop_fit(path, 1.8, 1.8, 15e-9, 750e-12)
    with pytest.raises(Exception):
        closedloop.open_loop_fit(tmp_path / "none.txt", 1.8, 1.8, 15e-9, 750e-12)


def sweep_rows(fine_coarse=1):
    """Rows in the line sweep's order: every coarse code at m = 0, then fine codes at one coarse code."""
    rows = [{"coarse": c, "fine": 0, "duty_pct": 50.0 + 0.1 * c} for c in range(15)]
    rows.append({"coarse": 15, "fine": 0, "duty_pct": 52.0})
    base = rows[fine_coarse]["duty_pct"]
    rows += [{"coarse": fine_coarse, "fine": m, "duty_pct": base + 0.1 * m} for m in [-1, 5, 10, 15, 20, 25, 30, 34]]
    return rows


def test_duty_table():
    print("closed loop: duty by coarse code and its change with the fine code")
    coarse, fine = closedloop.duty_table(sweep_rows())
    assert coarse[3] == pytest.approx(50.3) and coarse[15] == pytest.approx(52.0)
    assert fine[1] == pytest.approx(0.0)
    assert fine[0] == pytest.approx(-0.1) and fine[35] == pytest.approx(3.4)
    assert fine[13] == pytest.approx(1.2)  # m = 12 interpolated from m = 10 and 15
    with pytest.raises(ValueError):
        closedloop.duty_table(sweep_rows()[:10])

    # fine codes swept at the longest coarse code, as the line sweep runs them
    coarse, fine = closedloop.duty_table(sweep_rows(fine_coarse=15))
    assert coarse[15] == pytest.approx(52.0) and fine[35] == pytest.approx(3.4)


def test_line_fit_tables():
    print("closed loop: the behavioural line's Verilog tables hold every code")
    table = {"coarse_ps": [280 + 125 * c for c in range(16)], "fine_ps": [5.5 * m for m in range(-1, 35)],
             "tree_ps": 500.0, "period_ps": 1250.0}
    fit = {"mesh_first_ps": 400.0, "buffer_ps": 80.0, "fine_split_ps": 190.0, "tree_rise_ps": 50.0,
           "tree_fall_ps": 45.0, "clock_rise_ps": 200.0, "clock_fall_ps": 5200.0, "hold_rise_ps": 7650.0,
           "hold_fall_ps": 8900.0}
    text = closedloop.line_fit(table, closedloop.duty_table(sweep_rows()), fit, 500)
    assert "15: coarse_ps = 2155.000;" in text and "34: fine_ps = 187.000;" in text
    assert "-1: fine_ps = -5.500;" in text
    assert "HOLD_RISE_PS = 7540.000;" in text  # less the kit buffer and half the bridge ramp


def test_first_update_time():
    print("closed loop: update 0 starts at the first clk100 rise after a fall past the start-up")
    rises = [1e-9, 11e-9, 21e-9]
    falls = [6e-9, 16e-9, 26e-9]
    assert closedloop.first_update_time(falls, rises, 3.75e-9) == 11e-9
    assert closedloop.first_update_time(falls, rises, 7e-9) == 21e-9
    with pytest.raises(ValueError):
        closedloop.first_update_time(falls, rises, 30e-9)


def test_settled_skew():
    print("closed loop: settled skew over eight edges an update, and a missing edge fails")
    by_update = {update: [1e-12 * update] * 8 for update in range(70)}
    assert closedloop.settled_skew(by_update, 29, 60) == pytest.approx(44.5)
    by_update[40] = by_update[40][:7]
    with pytest.raises(ValueError):
        closedloop.settled_skew(by_update, 29, 60)


def whole_trace(path, lock_at=47, drop_at=None, updates=61):
    """A whole-loop trace in loop_top's format: update, time, C, m, state, early, locked, lost, failed, done,
    window, F, step."""
    rows = []
    for update in range(updates):
        locked = int(update >= lock_at and not (drop_at is not None and update >= drop_at))
        done = int(update == lock_at - 1)
        rows.append(f"{update} {update * 10000.0 + 887} 3 19 2 {update % 2} {locked} 0 0 {done} {done} 18 0")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_record_corners(tmp_path):
    print("closed loop: the corner record takes each log's figures, judges lock from the trace, and marks a "
          "log that ended early")
    log = ("whole loop: update 1\nwhole loop:\nlocked = 0\nfirst_locked_update = 47\n"
           "phase_error_ps = -2.8\npower_mw = 1.95\nwall_minutes = 61.2\n")
    done = tmp_path / "tt.log"
    done.write_text(log)
    held = whole_trace(tmp_path / "tt.trace")
    dropped_log = tmp_path / "ff.log"
    dropped_log.write_text(log)
    dropped = whole_trace(tmp_path / "ff.trace", drop_at=55)
    cut = tmp_path / "ss.log"
    cut.write_text("whole loop:\nlocked = 0\n")
    failed = tmp_path / "sf.log"
    failed.write_text("loop: error: whole: ngspice ran past 110 minutes\n")
    garbled = tmp_path / "fs.trace"
    garbled.write_text("0 887 3 19 2 x\n")
    text = closedloop.record_corners([("tt", done, held), ("ff", dropped_log, dropped), ("ss", cut, None),
                                      ("sf", failed, None), ("fs", done, garbled), ("xx", tmp_path / "none.log", None)])
    rows = {line.split()[0]: line for line in text.splitlines() if line[:2] in ("tt", "ss", "ff", "sf", "fs", "xx")}
    # the log's own locked = 0 gives way to the trace's judgement
    assert rows["tt"].split()[:7] == ["tt", "1", "47", "0", "-2.8", "1.95", "61.2"]
    assert rows["ff"].split()[:2] == ["ff", "0"] and "locked dropped at update 55" in rows["ff"]
    assert "the log ends before the figures" in rows["ss"] and "no trace" in rows["ss"]
    assert "ran past 110 minutes" in rows["sf"]
    assert rows["fs"].split()[1] != "1" and "trace:" in rows["fs"]
    assert "no log" in rows["xx"]


def test_judge_whole_needs_every_update(tmp_path):
    print("closed loop: a whole-loop trace that stops before update 60 is not judged locked")
    with pytest.raises(ValueError):
        closedloop.judge_whole(whole_trace(tmp_path / "short.trace", updates=50))
    assert closedloop.judge_whole(whole_trace(tmp_path / "late.trace", lock_at=61))["locked"] == "0"


def test_run_cosim_passes_only_shim_reversals(tmp_path, monkeypatch):
    print("closed loop: the Icarus shim's time-reversal notes pass, any other error fails")
    from hibskew import ngspice

    logs = []

    def failing(deck_text, folder, name, minutes=30):
        if logs[-1] is not None:
            (folder / f"{name}.log").write_text(logs[-1])
        raise ngspice.SimulationError(f"{name}: ngspice failed (Error)")

    monkeypatch.setattr(ngspice, "run", failing)
    note = "Error: time reversal (2.242754e-08->2.242094905e-08) in Icarus Shim VPI!\n"
    done = "No. of Data Rows : 4522\n"
    cases = [(note + done, True), (note + "Error: unknown subckt: detector\n" + done, False),
             (note, False), (done, False), (note + done + "vdd_current failed!\n", False)]
    for text, passes in cases:
        logs.append(text)
        if passes:
            assert closedloop.run_cosim("deck", tmp_path, "run", 1) == text
        else:
            with pytest.raises(ngspice.SimulationError):
                closedloop.run_cosim("deck", tmp_path, "run", 1)

    # a log left by an earlier run must not pass a run that wrote none
    (tmp_path / "run.log").write_text(note + done)
    logs.append(None)
    with pytest.raises(ngspice.SimulationError):
        closedloop.run_cosim("deck", tmp_path, "run", 1)


def tree_edges(tmp_path, shift_ps=0.0, record=None):
    t = np.arange(0, 8e-9, 0.5e-12)
    mesh = 0.4e-9 + PERIOD * np.arange(6)
    delays = [750.0, 755.5, 761.0, 755.5, 750.0, 744.5]
    rises = mesh + np.array(delays) * 1e-12
    rises[3] += shift_ps * 1e-12
    signals = [square(t, mesh, PERIOD / 2, 20e-12), square(t, mesh + 1.25e-9, PERIOD / 2, 40e-12),
               square(t, rises, PERIOD / 2, 40e-12)]
    rows = np.column_stack([column for signal in signals for column in (t, signal)])
    np.savetxt(tmp_path / "settling.txt", rows, fmt="%.6e")
    lines = record or [f"{k} 3 {16 + k % 2} {delay:.3f}" for k, delay in enumerate(delays)]
    (tmp_path / "line.txt").write_text("\n".join(lines) + "\n")
    return closedloop.check_tree_edges(tmp_path / "settling.txt", 0.9, tmp_path / "line.txt", 400.0)


def test_check_tree_edges(tmp_path):
    print("closed loop: tree-input edges against the behavioural line's record")
    assert tree_edges(tmp_path) < 0.05
    with pytest.raises(ValueError):
        tree_edges(tmp_path, shift_ps=2.0)
    with pytest.raises(ValueError):
        tree_edges(tmp_path, record=["0 3 16", "1 3 17 755.5"])
