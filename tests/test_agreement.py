"""Loop run judgements and the time to correct a tree step"""

import math

import pytest

from hibskew import agreement

UPDATE = agreement.UPDATE_S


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


def skew_trace(before=3.0, step=40.0, after=(40, 40, 38, 33, 27, 22, 19, 10, 5, 3, 3, 3), edges=8):
    """Per-update leaf skews: two updates at `before`, then the step's excess over `before`."""
    updates = [[before] * edges, [before] * edges]
    updates += [[before + value * math.copysign(1, step)] * edges for value in after]
    return updates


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


@pytest.mark.parametrize("step", [40.0, -40.0])
def test_time_to_correct_known_answer(step):
    print(f"time to correct: a {step:+.0f} ps step back under half at the seventh update from the step")
    # excess 19 ps at update 8 is the first below 20 ps, so 7 updates from the start of update 2
    seconds = agreement.time_to_correct(skew_trace(step=step), 2, step)
    assert seconds == pytest.approx(7 * UPDATE)


def test_time_to_correct_uses_half_the_step_from_the_mean_before():
    print("time to correct: the threshold is half the step, measured from the skew before it")
    # taken as a 20 ps step, the 40 ps trace must fall below 10 ps, at update 10
    assert agreement.time_to_correct(skew_trace(), 2, 20.0) == pytest.approx(9 * UPDATE)
    # the same excess over a different starting skew gives the same time
    assert agreement.time_to_correct(skew_trace(before=-12.0), 2, 40.0) == pytest.approx(7 * UPDATE)
    # a step of 80 ps is back under half (40 ps) after its first update
    assert agreement.time_to_correct(skew_trace(after=(80, 60, 30, 10)), 2, 80.0) == pytest.approx(3 * UPDATE)


def test_time_to_correct_averages_the_eight_edges():
    print("time to correct: one edge under half does not count, the update's mean does")
    updates = skew_trace()
    updates[7] = [0.0] + [30.0] * 7
    assert agreement.time_to_correct(updates, 2, 40.0) == pytest.approx(7 * UPDATE)
    updates[7] = [3.0 + 8.0] * 4 + [3.0 + 30.0] * 4
    assert agreement.time_to_correct(updates, 2, 40.0) == pytest.approx(6 * UPDATE)


def test_time_to_correct_no_correction():
    print("time to correct: a code that never reaches the leaf gives no correction")
    assert agreement.time_to_correct(skew_trace(after=[40] * 12), 2, 40.0) is None


def test_time_to_correct_wrong_sign_or_no_step_fails():
    print("time to correct: a step that never shows at the leaf, or shows with the wrong sign, must fail")
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(skew_trace(after=[0] * 12), 2, 40.0)
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(skew_trace(step=-40.0), 2, 40.0)


def test_time_to_correct_garbled_or_truncated_fails():
    print("time to correct: a garbled or truncated trace must fail")
    garbled = skew_trace()
    garbled[5][3] = float("nan")
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(garbled, 2, 40.0)
    short = skew_trace()
    short[4] = short[4][:7]
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(short, 2, 40.0)
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(skew_trace()[:3], 2, 40.0)
    assert agreement.time_to_correct(skew_trace()[:8], 2, 40.0) is None
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(skew_trace(), 2, 0.0)


@pytest.mark.parametrize("step, moved, right", [(40.0, -25.0, True), (40.0, 25.0, False), (-40.0, 25.0, True),
                                                (-40.0, -25.0, False), (40.0, -15.0, False)])
def test_correction_sign(step, moved, right):
    print(f"correction sign: a {step:+.0f} ps step with the line moved by {moved:+.0f} ps")
    line = [800.0, 800.0, 800.0] + [800.0 + moved * min(1, k / 5) for k in range(1, 12)]
    assert agreement.correction_sign(line, 2, step, 11) is right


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
    print("agreement: preset and gain words as the register block reads them")
    assert agreement.preset_word(5, 20, 127) == (127 << 9) | (20 << 4) | 5
    assert agreement.gain_word(48, 24) == (24 << 6) | 48
    writes = agreement.reference_writes(5, 20, 127, (48, 24))
    assert [(index, address) for index, address, _ in writes] == [(0, 4), (1, 1), (2, 2), (3, 0)]
    assert writes[-1][2] == 6


def test_correction_margin_known_answer():
    # skews 0, 0, then a 40 ps step corrected in two cells of 9 and 12 ps: 40, 31, 19
    updates = [[value] * 8 for value in (0.0, 0.0, 40.0, 31.0, 19.0, 19.0)]
    assert agreement.time_to_correct(updates, 2, 40.0) == pytest.approx(30e-9)
    assert agreement.correction_margin(updates, 2, 40.0) == pytest.approx(1.0)
    # the same with the cells in the other order: 40, 28, 19 gives the same crossing and margin
    updates = [[value] * 8 for value in (0.0, 0.0, 40.0, 28.0, 19.0, 19.0)]
    assert agreement.correction_margin(updates, 2, 40.0) == pytest.approx(1.0)
    # a negative step mirrors it
    updates = [[value] * 8 for value in (0.0, 0.0, -40.0, -31.0, -14.0, -14.0)]
    assert agreement.correction_margin(updates, 2, -40.0) == pytest.approx(6.0)


def test_correction_margin_none_when_never_corrected():
    updates = [[value] * 8 for value in (0.0, 0.0, 40.0, 31.0, 31.0)]
    assert agreement.correction_margin(updates, 2, 40.0) is None


def reference_rows(earlies):
    return [{"update": update, "early": early} for update, early in enumerate(earlies)]


def test_pre_step_decisions_shift_by_one_update():
    # row k holds the decision of update k - 1's leaf edges; rows after the step are left out
    rows = reference_rows([False, True, True, False, False])
    assert agreement.pre_step_decisions(rows, 2) == {-1: False, 0: True, 1: True}
    rows = reference_rows([True, False, False, True])
    assert agreement.pre_step_decisions(rows, 2) == {-1: True, 0: False, 1: False}


def test_pre_step_decisions_truncated_or_out_of_order_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.pre_step_decisions(reference_rows([True, True]), 2)
    rows = reference_rows([True, True, False])
    rows[1]["update"] = 5
    with pytest.raises(agreement.AgreementError):
        agreement.pre_step_decisions(rows, 2)


def test_model_step_takes_the_given_decisions_at_their_updates():
    from hibskew.tables import LineTables

    tables = LineTables.synthetic()
    writes = agreement.reference_writes(5, 16, 127, (48, 24))
    own, offset, _ = agreement.model_step(tables, writes, 40.0, 2, 12)
    # the model's own decisions given back leave the trace as it was
    same = {update: bool(own.early[offset + update]) for update in (-1, 0, 1)}
    again, _, _ = agreement.model_step(tables, writes, 40.0, 2, 12, decisions=same)
    assert list(again.m) == list(own.m)
    # each decision turned over lands at its own update, before the step, and moves the fine code later
    for update in (-1, 0, 1):
        flipped = dict(same)
        flipped[update] = not same[update]
        other, _, _ = agreement.model_step(tables, writes, 40.0, 2, 12, decisions=flipped)
        assert bool(other.early[offset + update]) != bool(own.early[offset + update])
        assert list(other.m[:offset + update + 1]) == list(own.m[:offset + update + 1])
        assert list(other.m) != list(own.m)


@pytest.mark.parametrize("step", [40.0, -40.0])
def test_line_move_updates_known_answer(step):
    sign = math.copysign(1.0, step)
    # the line moves against the step by 10, 19.9, 20 and 30 ps after the step at index 2
    line = [500.0, 500.0, 500.0] + [500.0 - sign * value for value in (10.0, 19.9, 20.0, 30.0)]
    assert agreement.line_move_updates(line, 2, step) == 3
    # moved the way of the step, or not far enough, it never corrects
    assert agreement.line_move_updates([500.0 + sign * 40.0 * k for k in range(7)], 2, step) is None
    assert agreement.line_move_updates(line[:5], 2, step) is None


def test_line_move_updates_garbled_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.line_move_updates([500.0, float("nan"), 480.0, 470.0], 1, 40.0)
    with pytest.raises(agreement.AgreementError):
        agreement.line_move_updates([500.0, 500.0], 2, 40.0)


def test_slowest_correction_takes_the_latest_and_the_smallest_margin():
    from hibskew.tables import LineTables

    tables = LineTables.synthetic()
    writes = agreement.reference_writes(5, 16, 127, (48, 24))
    each = []
    for decisions in (None, {-1: True, 0: True, 1: True}, {-1: False, 0: False, 1: False}):
        trace, offset, _ = agreement.model_step(tables, writes, 40.0, 2, 40, decisions=decisions)
        seconds = agreement.model_time(trace, offset, 2, 40.0)
        moved = agreement.line_move_updates(trace.line[offset:], 2, 40.0)
        each.append((max(round(seconds / agreement.UPDATE_S), moved), agreement.model_margin(trace, offset, 2, 40.0)))
    # the patterns differ, so the pick of the latest and of the smallest is exercised
    assert len({count for count, _ in each}) > 1
    assert agreement.slowest_correction(tables, writes, 40.0, 2, 40) == (max(c for c, _ in each),
                                                                         min(m for _, m in each))


def test_slowest_correction_none_when_the_run_is_too_short():
    from hibskew.tables import LineTables

    tables = LineTables.synthetic()
    writes = agreement.reference_writes(5, 16, 127, (16, 8))
    assert agreement.slowest_correction(tables, writes, 40.0, 2, 4) is None
