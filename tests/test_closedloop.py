"""Lock codes and trace reading of the closed-loop bench"""

import numpy as np
import pytest

from hibskew import closedloop, linesweep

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


def loop_trace(path, lock_at=32, updates=77, failing=(), windows=None, flags=None, early=None):
    """A transistor-run trace in loop_top's format: update, time, C, m, state, early, locked, lost, failed,
    done, window, F, step. Lock windows close every 16 updates from the one that asserts lock, and locked
    drops after two failing windows in a row as the logic does. early maps an update to its decision, which
    otherwise alternates."""
    windows = windows if windows is not None else [lock_at - 1 + 16 * k for k in range(6)]
    rows, locked, missed = [], 0, False
    for update in range(updates):
        done = int(update in windows)
        passed = int(done and update not in failing)
        if update == lock_at:
            locked = 1
        elif done and locked and not passed:
            locked = 0 if missed else 1
            missed = not missed and bool(locked)
        elif done and passed:
            missed = False
        lost, failed = (flags or {}).get(update, (0, 0))
        decision = int(early(update)) if early else update % 2
        rows.append(f"{update} {update * 10000.0 + 887} 3 19 2 {decision} {locked} {lost} {failed} {done} "
                    f"{passed} 18 0")
    path.write_text("\n".join(rows) + "\n")
    return closedloop.read_trace(path)


def skews(updates=77, skew_ps=(lambda update: 0.0)):
    """Leaf skews by update, eight edges each, in seconds."""
    return {update: [skew_ps(update) * 1e-12] * 8 for update in range(updates)}


def verdict_of(rows, skew_ps=(lambda update: 0.0)):
    return closedloop.loop_verdict(rows, skews(len(rows), skew_ps))


def test_loop_verdict_lock_at_32_passes(tmp_path):
    print("closed loop: a run that locks at update 32 and passes two windows after it holds, ending at the "
          "window of update 63")
    verdict = verdict_of(loop_trace(tmp_path / "trace.txt"))
    assert verdict["held"] and not verdict["failures"]
    assert verdict["first_locked_update"] == 32 and verdict["windows_after_lock"] == 2
    assert verdict["last_update"] == 63
    # a trace cut at the window of update 63, as the halted run leaves it, holds as well
    verdict = verdict_of(loop_trace(tmp_path / "trace.txt", updates=64))
    assert verdict["held"] and verdict["last_update"] == 63


@pytest.mark.parametrize("stuck_from", [8, 30])
def test_loop_verdict_stuck_decisions_fail(tmp_path, stuck_from):
    print(f"closed loop: decisions that stop changing after update {stuck_from} fail every window after lock, "
          "while the logic's own windows pass")
    rows = loop_trace(tmp_path / "trace.txt", early=lambda update: update % 2 if update < stuck_from else 1)
    verdict = verdict_of(rows)
    assert not verdict["held"]
    assert "the window traced at update 47 shows 0 sign changes, 4 needed" in verdict["failures"]
    assert "the window traced at update 63 shows 0 sign changes, 4 needed" in verdict["failures"]


@pytest.mark.parametrize("run, held", [(4, True), (5, False)])
def test_loop_verdict_counts_the_window_sign_changes(tmp_path, run, held):
    print(f"closed loop: decisions that change every {run} updates give {16 // run} sign changes a window")
    rows = loop_trace(tmp_path / "trace.txt", early=lambda update: (update // run) % 2)
    verdict = verdict_of(rows)
    assert verdict["held"] == held
    if not held:
        assert any("shows 3 sign changes" in text for text in verdict["failures"])


@pytest.mark.parametrize("skew_ps", [16.0, -16.0])
def test_loop_verdict_window_skew_beyond_15_ps_fails(tmp_path, skew_ps):
    print(f"closed loop: a mean leaf skew of {skew_ps:+g} ps over the second window after lock fails, "
          "14 ps passes")
    rows = loop_trace(tmp_path / "trace.txt")
    verdict = verdict_of(rows, lambda update: skew_ps if 47 <= update <= 62 else 0.0)
    assert not verdict["held"]
    assert any(text.startswith("the window traced at update 63 has a mean leaf skew of "
                               f"{skew_ps:+.1f} ps") for text in verdict["failures"])
    verdict = verdict_of(rows, lambda update: 14.0 * (1 if skew_ps > 0 else -1) if update >= 32 else 0.0)
    assert verdict["held"]


def test_loop_verdict_failing_window_fails(tmp_path):
    print("closed loop: a failing window after lock fails the run while locked still reads high")
    rows = loop_trace(tmp_path / "trace.txt", failing=(47,))
    assert all(row["locked"] for row in rows[32:])
    verdict = verdict_of(rows)
    assert not verdict["held"]
    assert any("lock window failed at update 47 while locked read 1" in text for text in verdict["failures"])

    # the second window failing alone fails as well
    verdict = verdict_of(loop_trace(tmp_path / "trace.txt", failing=(63,)))
    assert not verdict["held"] and verdict["windows_after_lock"] == 2


def test_loop_verdict_late_lock_fails(tmp_path):
    print("closed loop: lock at update 46 fails, lock at update 44 with two windows after it holds")
    verdict = verdict_of(loop_trace(tmp_path / "trace.txt", lock_at=46, windows=[45, 61]))
    assert not verdict["held"] and verdict["first_locked_update"] == 46
    assert "locked asserted at update 46, after update 44" in verdict["failures"]
    verdict = verdict_of(loop_trace(tmp_path / "trace.txt", lock_at=44))
    assert verdict["held"] and verdict["windows_after_lock"] == 2 and verdict["last_update"] == 75


def test_loop_verdict_one_window_after_lock_fails(tmp_path):
    print("closed loop: a run that judges fewer than two windows after lock fails")
    verdict = verdict_of(loop_trace(tmp_path / "trace.txt", lock_at=40, windows=[39, 55]))
    assert not verdict["held"] and verdict["windows_after_lock"] == 1 and verdict["last_update"] == 76
    verdict = verdict_of(loop_trace(tmp_path / "trace.txt", lock_at=77))
    assert not verdict["held"] and verdict["first_locked_update"] is None


def test_loop_verdict_flags_fail(tmp_path):
    print("closed loop: lock_lost or search_failed anywhere in the run fails it")
    for flags in ({60: (1, 0)}, {3: (0, 1)}):
        verdict = verdict_of(loop_trace(tmp_path / "trace.txt", flags=flags))
        assert not verdict["held"]


def test_loop_verdict_short_or_garbled_trace_fails(tmp_path):
    print("closed loop: a trace that ends before its last window or update 76, or a garbled one, fails")
    with pytest.raises(ValueError):
        verdict_of(loop_trace(tmp_path / "trace.txt", updates=60))
    with pytest.raises(ValueError):
        verdict_of(loop_trace(tmp_path / "trace.txt", lock_at=40, windows=[39, 55], updates=70))
    path = tmp_path / "garbled.txt"
    loop_trace(path)
    lines = path.read_text().splitlines()
    fields = lines[50].split()
    fields[7] = "z"
    lines[50] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        verdict_of(closedloop.read_trace(path))
    path.write_text("\n".join(lines[:40] + lines[41:]) + "\n")
    with pytest.raises(ValueError):
        verdict_of(closedloop.read_trace(path))


def line_row(coarse, m, line_ps, tree_ps=500.0):
    return {"coarse": coarse, "fine": m, "line_ps": line_ps, "tree_ps": tree_ps, "duty_pct": None}


def near_lock_rows(cell=6.0, tree_slope=0.0, fine_offset=0.5):
    """Rows of both near-lock sweeps of a line with 125 ps coarse steps, its tree growing by tree_slope a code."""
    def line(coarse, m):
        return 250.0 + 125.0 * coarse + cell * m

    codes = linesweep.preset_schedule(closedloop.STRIDED_COARSE, closedloop.STRIDED_FINE)
    strided = [line_row(c, m, line(c, m)) for (c, m), _ in codes]
    _, coarse, m, _ = closedloop.strided_lock(strided, "tt")
    near = [line_row(c, code, line(c, code) + fine_offset, 500.0 + tree_slope * code)
            for (c, code), _ in closedloop.near_lock_codes(coarse, m)]
    return strided, near


def test_near_lock_codes():
    print("closed loop: the second near-lock sweep holds m = 0 and the fine codes round the lock code")
    codes = closedloop.near_lock_codes(3, 21)
    assert codes[0] == ((3, 0), linesweep.DELAY_PERIODS)
    assert [code for (_, code), _ in codes[1:]] == [17] + list(range(17, 26))
    assert [code for (_, code), _ in closedloop.near_lock_codes(0, 2)[1:]] == [-1, -1, 1, 2, 3, 4, 5, 6]
    assert [code for (_, code), _ in closedloop.near_lock_codes(0, 4)[1:]] == [1] + list(range(1, 9))


def test_near_lock_table_keeps_the_repeated_first_code():
    print("closed loop: the first fine code's short first edge is replaced by its repeat")
    strided, near = near_lock_rows()
    first = near[1]["fine"]
    assert near[2]["fine"] == first
    near[1] = dict(near[1], line_ps=near[1]["line_ps"] - 6.0)
    table = closedloop.near_lock_table(strided, near, "tt")
    assert table["fine_cell_min_ps"] == pytest.approx(6.0)
    assert table["lock_fine_exact"] == pytest.approx(20.75)

    # without the repeat, the short edge shows as a 12 ps cell
    shortened = near[:2] + near[3:]
    table = closedloop.near_lock_table(strided, shortened, "tt")
    cells = [b - a for a, b in zip(table["fine_ps"][first + 1:first + 3], table["fine_ps"][first + 2:first + 4])]
    assert cells[0] == pytest.approx(12.0)


def test_near_lock_table_known_answer():
    print("closed loop: lock point of a 6 ps line, and with a tree that grows 0.5 ps a code")
    strided, near = near_lock_rows()
    table = closedloop.near_lock_table(strided, near, "tt")
    # 250 + 375 + 6 m + 0.5 + 500 = 1250 at m = 20.75
    assert table["lock_coarse"] == 3 and table["lock_fine"] == 21
    assert table["lock_fine_exact"] == pytest.approx(20.75)
    assert table["fine_cell_min_ps"] == pytest.approx(6.0)
    assert len(table["fine_ps"]) == 36 and table["fine_ps"][22] == pytest.approx(126.0)
    assert len(table["coarse_ps"]) >= 5 and table["period_ps"] == 1250.0

    # each row's own tree counts: 250 + 375 + 6.5 m + 0.5 + 500 = 1250 at m = 19.15
    strided, near = near_lock_rows(tree_slope=0.5)
    table = closedloop.near_lock_table(strided, near, "tt")
    assert table["lock_fine_exact"] == pytest.approx(124.5 / 6.5)


def test_near_lock_table_smallest_cell():
    print("closed loop: the smallest fine cell is taken from the near-lock sweep, in either order")
    strided, near = near_lock_rows()
    for index, value in ((4, 2.5), (8, 3.5)):
        rows = [dict(row) for row in near]
        rows[index]["line_ps"] -= value
        # rows 1 and 2 hold the repeated first fine code
        cells = sorted(b["line_ps"] - a["line_ps"] for a, b in zip(rows[2:], rows[3:]))
        assert closedloop.near_lock_table(strided, rows, "tt")["fine_cell_min_ps"] == pytest.approx(cells[0])


def test_lock_point_outside_the_sweep_fails():
    print("closed loop: a lock point outside the near-lock sweep, or a sweep without m = 0, fails")
    strided, near = near_lock_rows()
    with pytest.raises(ValueError):
        closedloop.lock_point(near, 3, 1400.0)
    with pytest.raises(ValueError):
        closedloop.near_lock_table(strided, near[1:], "tt")
    with pytest.raises(ValueError):
        closedloop.lock_point([], 3, 1250.0)


def test_dithered_preset():
    print("closed loop: the preset's dithered mean code lands on the lock point")
    assert closedloop.dithered_preset(20.75) == (19, 96)  # 19 + 1 + 96 / 128
    assert closedloop.dithered_preset(17.0) == (16, 0)
    assert closedloop.dithered_preset(1.999) == (1, 0)
    for exact in (3.3, 16.51, 30.02):
        fine, fraction = closedloop.dithered_preset(exact)
        assert abs(fine + 1 + fraction / 128 - exact) <= 1 / 256
    with pytest.raises(ValueError):
        closedloop.dithered_preset(0.2)
    with pytest.raises(ValueError):
        closedloop.dithered_preset(33.5)


def test_run_cosim_passes_only_shim_reversals(tmp_path, monkeypatch):
    print("closed loop: the Icarus shim's time-reversal notes pass in a whole or halted run, any other error fails")
    from hibskew import ngspice

    logs = []

    def failing(deck_text, folder, name, minutes=30):
        if logs[-1] is not None:
            (folder / f"{name}.log").write_text(logs[-1])
        raise ngspice.SimulationError(f"{name}: ngspice failed (Error)")

    monkeypatch.setattr(ngspice, "run", failing)
    note = "Error: time reversal (2.242754e-08->2.242094905e-08) in Icarus Shim VPI!\n"
    done = "No. of Data Rows : 4522\n"
    halted = "1 : condition met: stop  when v(a_step_request) > 0.945\nrun simulation interrupted\n"
    cases = [(note + done, True), (note + "Error: unknown subckt: detector\n" + done, False),
             (note, False), (done, False), (note + done + "vdd_current failed!\n", False),
             (note + halted, True), (note + "Error: unknown subckt: detector\n" + halted, False),
             (note + "run simulation interrupted\n", False)]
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


def test_deck_halts_on_the_step_request():
    print("closed loop: the transistor run halts on the step request and averages the currents to its end")
    text = closedloop.deck("h.spice", "n.spice", 1.8, 800e-9, halt_on_step=True)
    lines = text.splitlines()
    assert lines.index("stop when v(a_step_request) > 0.9") == lines.index("run") - 1
    assert "meas tran vdd_current avg i(Vvdd) from=3.75e-09" in lines
    assert ".tran 10p 8e-07 0 1.5e-11" in lines
    plain = closedloop.deck("h.spice", "n.spice", 1.8, 800e-9).splitlines()
    assert not any(line.startswith("stop") for line in plain)
    assert "meas tran vdd_current avg i(Vvdd) from=3.75e-09 to=8e-07" in plain


def test_print_updates_line(capsys):
    print("closed loop: each traced update prints its codes, flags and mean skew under the run's label")
    row = {"update": 3, "coarse": 2, "m": 24, "fine": 22, "state": 2, "early": True, "locked": False,
           "window_done": True, "window_locked": False}
    closedloop.print_updates("transistor run", [row, dict(row, update=4)], {3: [1e-12, 3e-12]})
    lines = capsys.readouterr().out.splitlines()[-2:]
    assert lines[0] == ("transistor run: update   3 C= 2 m= 24 F=22 state=2 early=1 locked=0 window=10 "
                        "edges=2 skew=    2.0 ps")
    assert lines[1].endswith("edges=0 skew=    nan ps")
