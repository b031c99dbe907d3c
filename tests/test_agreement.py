"""Loop run judgements and the time to correct a tree step"""

import math
from pathlib import Path

import pytest

from hibskew import agreement, closedloop, model
from hibskew.tables import LineTables

UPDATE = agreement.UPDATE_S
CASES = Path(__file__).resolve().parent / "cases"


def settling_rows(updates=120, lock_at=30, fail_from=None, drop_at=None, lost_at=None):
    """A settling trace that locks at lock_at, with lock windows every 16 updates."""
    rows = []
    for update in range(updates + 1):
        done = update > lock_at and (update - lock_at) % 16 == 0
        window = not (fail_from is not None and update >= fail_from)
        locked = update >= lock_at and not (drop_at is not None and update >= drop_at)
        rows.append({"update": update, "locked": locked, "lock_lost": update == lost_at,
                     "search_failed": False, "window_done": done, "window_locked": window})
    return rows


def test_settling_held():
    print("settling verdict: lock at update 30 held to 120 with every window passing")
    verdict = agreement.settling_verdict(settling_rows(), 120)
    assert verdict["held"] and verdict["first_locked_update"] == 30
    assert verdict["windows_after_lock"] == 5


def test_settling_windows_failing_while_locked_reads_high():
    print("settling verdict: lock windows failing after update 45 with locked still high must fail")
    rows = settling_rows(fail_from=46)
    assert all(row["locked"] for row in rows[30:])
    verdict = agreement.settling_verdict(rows, 120)
    assert not verdict["held"]
    assert any("window failed at update 46" in failure for failure in verdict["failures"])


def test_settling_drop_lost_and_late_lock_fail():
    print("settling verdict: a drop, lock_lost, a lock too late for four windows and no lock all fail")
    assert not agreement.settling_verdict(settling_rows(drop_at=100), 120)["held"]
    assert not agreement.settling_verdict(settling_rows(lost_at=70), 120)["held"]
    late = agreement.settling_verdict(settling_rows(lock_at=60), 120)
    assert not late["held"] and late["windows_after_lock"] == 3
    never = agreement.settling_verdict(settling_rows(lock_at=200), 120)
    assert not never["held"] and never["first_locked_update"] is None


def test_settling_truncated_trace_fails():
    print("settling verdict: a trace that ends before update 120 must fail")
    with pytest.raises(agreement.AgreementError):
        agreement.settling_verdict(settling_rows(updates=100), 120)
    rows = settling_rows()
    del rows[50]
    with pytest.raises(agreement.AgreementError):
        agreement.settling_verdict(rows, 120)


def means_trace(means, edges=8):
    """Updates of `edges` equal leaf skews, one mean each."""
    return [[value] * edges for value in means]


def stepped(before, step, excess):
    """Two updates at `before`, then the step's excess over it, signed with the step."""
    return means_trace([before, before] + [before + value * math.copysign(1, step) for value in excess])


@pytest.mark.parametrize("step", [40.0, -40.0])
def test_time_to_correct_quarter_of_the_way(step):
    print(f"time to correct: a {step:+.0f} ps step crossing half a quarter of the way from update 4 to 5")
    # excess 24 ps at update 4 and 8 ps at update 5, half is 20 ps; the means sit mid-update,
    # so 2.5 updates from the step to the mean of update 4 and a quarter update on
    updates = stepped(3.0, step, (40, 40, 24, 8, 2, 2))
    assert agreement.time_to_correct(updates, 2, step) == pytest.approx(2.75 * UPDATE)


def test_time_to_correct_takes_half_the_step_from_the_mean_before():
    print("time to correct: the threshold is half the step above the skew before it")
    assert agreement.time_to_correct(stepped(-12.0, 40.0, (40, 40, 24, 8, 2)), 2, 40.0) == \
        pytest.approx(2.75 * UPDATE)
    # taken as a 20 ps step, the same trace crosses 10 ps between 24 and 8, seven eighths on
    assert agreement.time_to_correct(stepped(3.0, 20.0, (40, 40, 24, 8, 2)), 2, 20.0) == \
        pytest.approx((2.5 + 14 / 16) * UPDATE)
    # the mean before the step is taken over every update before it
    updates = means_trace([0.0, 6.0, 43.0, 43.0, 27.0, 11.0, 5.0])
    assert agreement.time_to_correct(updates, 2, 40.0) == pytest.approx(2.75 * UPDATE)


def test_time_to_correct_averages_the_eight_edges():
    print("time to correct: one edge below half does not count, the update's mean does")
    updates = stepped(0.0, 40.0, (40, 40, 40, 24, 8))
    updates[4] = [0.0] + [40.0] * 7
    assert agreement.time_to_correct(updates, 2, 40.0) == pytest.approx(3.75 * UPDATE)
    updates[4] = [2.0] * 4 + [30.0] * 4
    assert agreement.time_to_correct(updates, 2, 40.0) == pytest.approx((1.5 + 20 / 24) * UPDATE)


def test_time_to_correct_step_one_update_late_at_the_leaf():
    print("time to correct: a step that shows in the update after its own still counts from the step")
    updates = stepped(0.0, 40.0, (4, 40, 40, 24, 8))
    assert agreement.time_to_correct(updates, 2, 40.0) == pytest.approx(3.75 * UPDATE)


def test_time_to_correct_never_corrected():
    print("time to correct: a trace that ends before the correction gives None")
    assert agreement.time_to_correct(stepped(0.0, 40.0, [40] * 12), 2, 40.0) is None
    assert agreement.time_to_correct(stepped(0.0, 40.0, (40, 40, 24)), 2, 40.0) is None


def test_time_to_correct_wrong_sign_or_no_step_fails():
    print("time to correct: a step that never shows at the leaf, or shows with the wrong sign, must fail")
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(stepped(0.0, 40.0, [0] * 8), 2, 40.0)
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(stepped(0.0, -40.0, (40, 40, 24, 8)), 2, 40.0)


@pytest.mark.parametrize("garble", ["seven edges", "nine edges", "nan", "inf", "before the step"])
def test_time_to_correct_garbled_fails(garble):
    print(f"time to correct: a trace with {garble} must fail")
    updates = stepped(0.0, 40.0, (40, 40, 24, 8, 2))
    if garble == "seven edges":
        updates[5] = updates[5][:7]
    elif garble == "nine edges":
        updates[3] = updates[3] + [40.0]
    elif garble == "nan":
        updates[5][3] = float("nan")
    elif garble == "inf":
        updates[6][0] = float("inf")
    else:
        updates[0] = [0.0] * 6
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(updates, 2, 40.0)


def test_time_to_correct_bad_arguments_fail():
    print("time to correct: a zero or non-finite step, no update before the step or a trace ending at it must fail")
    updates = stepped(0.0, 40.0, (40, 40, 24, 8, 2))
    for step in (0.0, float("nan")):
        with pytest.raises(agreement.AgreementError):
            agreement.time_to_correct(updates, 2, step)
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(updates, 0, 40.0)
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(updates[:3], 2, 40.0)


@pytest.mark.parametrize("step, moved, right", [(40.0, -25.0, True), (40.0, 25.0, False), (-40.0, 25.0, True),
                                                (-40.0, -25.0, False), (40.0, -15.0, False)])
def test_correction_sign(step, moved, right):
    print(f"correction sign: a {step:+.0f} ps step with the line moved by {moved:+.0f} ps")
    line = [800.0, 800.0, 800.0] + [800.0 + moved * min(1, k / 5) for k in range(1, 12)]
    assert agreement.correction_sign(line, 2, step, 11) is right


@pytest.mark.parametrize("step", [40.0, -40.0])
def test_line_move_updates_known_answer(step):
    print(f"line move: a {step:+.0f} ps step, the line moved against it by half at the third update")
    sign = math.copysign(1.0, step)
    line = [500.0, 500.0, 500.0] + [500.0 - sign * value for value in (10.0, 19.9, 20.0, 30.0)]
    assert agreement.line_move_updates(line, 2, step) == 3
    assert agreement.line_move_updates([500.0 + sign * 40.0 * k for k in range(7)], 2, step) is None
    assert agreement.line_move_updates(line[:5], 2, step) is None


def test_line_move_updates_garbled_fails():
    print("line move: a non-finite or short line trace must fail")
    with pytest.raises(agreement.AgreementError):
        agreement.line_move_updates([500.0, float("nan"), 480.0, 470.0], 1, 40.0)
    with pytest.raises(agreement.AgreementError):
        agreement.line_move_updates([500.0, 500.0], 2, 40.0)


def test_reference_verdict():
    print("reference verdict: eight edges an update and a correction of the right sign")
    assert agreement.reference_verdict([8] * 14, True, True)["passed"]
    seven = agreement.reference_verdict([8] * 5 + [7] + [8] * 8, True, True)
    assert not seven["passed"] and seven["edges_per_update_min"] == 7
    nine = agreement.reference_verdict([8] * 5 + [9] + [8] * 8, True, True)
    assert not nine["passed"] and nine["edges_per_update_max"] == 9
    assert not agreement.reference_verdict([8] * 14, False, True)["passed"]
    assert not agreement.reference_verdict([8] * 14, True, False)["passed"]
    with pytest.raises(agreement.AgreementError):
        agreement.reference_verdict([], True, True)


def test_error_pct_both_orders():
    print("agreement: the error is taken against the transistor time in both orders")
    assert agreement.error_pct(80e-9, 100e-9) == pytest.approx(20.0)
    assert agreement.error_pct(100e-9, 80e-9) == pytest.approx(25.0)
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct(80e-9, None)


def test_register_words():
    print("agreement: preset and gain words as the register block reads them, and the held burst")
    assert agreement.preset_word(5, 20, 127) == (127 << 9) | (20 << 4) | 5
    assert agreement.gain_word(48, 24) == (24 << 6) | 48
    writes = agreement.reference_writes(5, 20, 64, (48, 24))
    assert [(index, address) for index, address, _ in writes] == [(0, 4), (1, 1), (2, 2), (3, 0), (4, 0)]
    assert writes[-1][2] == writes[-2][2] == 6
    assert agreement.control_word(dither=True) == 7


def uniform_tables(skew_before=-2.0, cell=8.0):
    """Tables with fine cells of `cell` ps, C = 5 and m = 16 at skew_before."""
    tables = LineTables.synthetic(coarse_step_ps=125.0, code0_ps=250.0, fine_range_ratio=cell * 34 / 125.0,
                                  nonuniform=False)
    tables.tree_ps = 1250.0 + skew_before - tables.delay_ps(5, 16, tree_ps=0.0)
    return tables


@pytest.mark.parametrize("step", [40.0, -40.0])
def test_model_run_known_answer(step):
    print(f"model run: a {step:+.0f} ps step on 8 ps cells with Ki = 48 and Kp = 24 from the fraction at 64")
    # The integral leaves 64 by 48 an update and the accumulator reads 24 below it, so F moves after 1, 4, 7
    # and 9 late decisions. The first decision is the step's own update, 2, and reaches the pins three updates
    # later, so m moves at updates 5, 8, 11 and 13. The excess is 24 ps over updates 8 to 10 and 16 ps at 11,
    # which puts the crossing of 20 ps half way from the middle of update 10 to that of 11.
    trace = agreement.model_run(uniform_tables(), 5, 15, (48, 24), step, 2, 24)
    sign = -int(math.copysign(1, step))
    moves = [update for update in range(1, 24) if trace.m[update] != trace.m[update - 1]]
    assert moves[:4] == [5, 8, 11, 13]
    assert all(trace.m[update] - trace.m[update - 1] == sign for update in moves[:4])
    assert list(trace.C) == [5] * 24
    assert agreement.step_request_update(trace.tree) == 2
    seconds = agreement.time_to_correct(agreement.model_updates(trace), 2, step)
    assert seconds == pytest.approx(9.0 * UPDATE)


def test_model_run_registers_no_decision_before_the_step():
    print("model run: decisions of the held updates before the step never reach the codes")
    tables = uniform_tables()
    own = agreement.model_run(tables, 5, 15, (48, 24), 40.0, 3, 20)
    for early in (True, False):
        forced = agreement.model_run(tables, 5, 15, (48, 24), 40.0, 3, 20, decisions={0: early, 1: early, 2: early})
        assert list(forced.m) == list(own.m) and list(forced.F) == list(own.F)
    # the step's own decision does reach them
    turned = agreement.model_run(tables, 5, 15, (48, 24), 40.0, 3, 20, decisions={3: True})
    assert list(turned.m[:6]) == list(own.m[:6]) and turned.m[6] != own.m[6]


def test_model_run_offset_moves_only_decisions_near_the_threshold():
    print("model run: a detector threshold of 3 ps either way leaves the time to correct as it was")
    tables = uniform_tables()
    times = []
    for offset in (-3.0, 0.0, 3.0):
        trace = agreement.model_run(tables, 5, 15, (48, 24), 40.0, 2, 24, offset_ps=offset)
        times.append(agreement.time_to_correct(agreement.model_updates(trace), 2, 40.0))
    assert times[0] == times[1] == times[2]


def test_model_run_bad_step_update_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.model_run(uniform_tables(), 5, 15, (48, 24), 40.0, 0, 20)
    with pytest.raises(agreement.AgreementError):
        agreement.model_run(uniform_tables(), 5, 15, (48, 24), 40.0, 20, 20)


def test_step_request_update():
    assert agreement.step_request_update([500.0, 500.0, 540.0, 540.0]) == 2
    assert agreement.step_request_update([500.0, 460.0]) == 1
    assert agreement.step_request_update([500.0] * 4) is None


# Steps measured open-loop at each corner on the schematic, as the design review gives them
CORNER_STEPS = {"tt": 40.0, "ss": 58.0, "ff": 27.0}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_reference_gains_correct_each_corner(corner):
    tables = LineTables.load(CASES / "tables" / f"{corner}.json")
    coarse, m, _ = closedloop.lock_codes(tables.to_dict())
    for step in sorted({40.0, CORNER_STEPS[corner]}):
        trace = agreement.model_run(tables, coarse, m - 1, agreement.GAINS, step, 2, 60)
        seconds = agreement.time_to_correct(agreement.model_updates(trace), 2, step)
        moves = [update for update in range(3, 60) if trace.m[update] != trace.m[update - 1]]
        gaps = sorted({later - earlier for earlier, later in zip(moves, moves[1:6])})
        print(f"{corner}: C={coarse} m={m}, {step:.0f} ps step corrected in {seconds * 1e9:.1f} ns "
              f"({seconds / UPDATE:.2f} updates), first cell at update {moves[0]}, then every {gaps} updates")
        assert seconds is not None and seconds < 20 * UPDATE
        assert moves[0] == 5 and set(gaps) <= {2, 3}


def test_model_hold_keeps_codes_and_refuses_early_writes():
    print("model: a held logic keeps its codes and filter, and a register write while held must fail")
    tables = uniform_tables()
    logic = model.run(tables, 5, writes=agreement.reference_writes(5, 15, 64, (48, 24))).logic
    held = model.run(tables, 6, logic=logic, decisions={k: True for k in range(6)}, hold=6)
    assert list(held.m) == [16] * 6 and list(held.F) == [15] * 6 and logic.integral == 15 * 128 + 64
    with pytest.raises(model.ModelError):
        model.run(tables, 6, writes=[(2, 0, 6)], hold=3)
