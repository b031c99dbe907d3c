"""Loop run judgements and the time to correct a tree step"""

import math
from pathlib import Path

import numpy as np
import pytest

from hibskew import agreement, closedloop, model
from hibskew.tables import LineTables
from hibskew.walk import walk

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


# A staircase of code plateaus after a step at update 2: (updates held, excess over the skew before the step)
STAIRS = [(3, 40.0), (2, 32.0), (3, 24.0), (2, 16.0), (4, 8.0)]


def staircase(before, step, stairs=STAIRS, step_index=2, top=16, edges=8):
    """Leaf skews and codes of a run that holds fine code top - i for stairs[i], signed with the step.

    The codes before the step are the first plateau's, and the first edge of every update carries the code of
    the update before, as the leaf's edges do."""
    codes = [(5, top)] * step_index
    levels = {}
    for index, (held, excess) in enumerate(stairs):
        codes += [(5, top - index)] * held
        levels[(5, top - index)] = excess
    sign = math.copysign(1.0, step)
    updates = []
    for update, code in enumerate(codes):
        carried = [codes[update - 1] if update and edge == 0 else code for edge in range(edges)]
        updates.append([before if update < step_index else before + sign * levels[value] for value in carried])
    return updates, codes


def test_edge_codes_first_edge_keeps_the_old_code():
    print("edge codes: the first edge of every update carries the code of the update before")
    carried = agreement.edge_codes([(5, 16), (5, 16), (5, 15), (5, 14)])
    assert carried[0] == [(5, 16)] * 8 and carried[1] == [(5, 16)] * 8
    assert carried[2] == [(5, 16)] + [(5, 15)] * 7 and carried[3] == [(5, 15)] + [(5, 14)] * 7
    with pytest.raises(agreement.AgreementError):
        agreement.edge_codes([(5, 16), None])


@pytest.mark.parametrize("step", [40.0, -40.0])
def test_plateaus_known_answer(step):
    print(f"plateaus: a {step:+.0f} ps step on a staircase held 3, 2, 3 and 2 updates")
    # plateau of m = 16 holds edges 0 to 24 after the step, m = 15 edges 25 to 40, m = 14 edges 41 to 64 and
    # m = 13 edges 65 to 80, each placed half an edge past its mean edge; the last plateau runs to the end
    held = agreement.plateaus(*staircase(3.0, step), 2, step)
    assert [code for code, _, _ in held] == [(5, 16), (5, 15), (5, 14), (5, 13)]
    assert [seconds for _, seconds, _ in held] == pytest.approx([15.625e-9, 41.25e-9, 66.25e-9, 91.25e-9])
    assert [toward for _, _, toward in held] == pytest.approx([40.0, 32.0, 24.0, 16.0])


@pytest.mark.parametrize("step", [40.0, -40.0])
def test_time_to_correct_between_plateau_centres(step):
    print(f"time to correct: a {step:+.0f} ps step crossing half way from the centre of m = 14 to that of m = 13")
    # 24 ps at 66.25 ns and 16 ps at 91.25 ns cross 20 ps half way between them
    assert agreement.time_to_correct(*staircase(3.0, step), 2, step) == pytest.approx(78.75e-9)


def test_time_to_correct_takes_half_the_step_from_the_mean_before():
    print("time to correct: the threshold is half the step above the skew before it")
    assert agreement.time_to_correct(*staircase(-12.0, 40.0), 2, 40.0) == pytest.approx(78.75e-9)
    # taken as a 34 ps step, the same staircase crosses 17 ps seven eighths of the way from m = 14 to m = 13
    assert agreement.time_to_correct(*staircase(3.0, 34.0), 2, 34.0) == pytest.approx(88.125e-9)
    # taken as a 60 ps step, it crosses 30 ps a quarter of the way from m = 15 to m = 14
    assert agreement.time_to_correct(*staircase(3.0, 60.0, STAIRS[:4]), 2, 60.0) == pytest.approx(47.5e-9)


def test_time_to_correct_averages_each_hold():
    print("time to correct: one edge below half inside a hold does not count, the hold's mean does")
    updates, codes = staircase(0.0, 40.0)
    updates[7][3] = 0.0
    updates[8] = [value + (6.0 if edge % 2 else -6.0) for edge, value in enumerate(updates[8])]
    # m = 14 loses 24 ps on one of its 24 edges and reads 23 ps
    assert agreement.time_to_correct(updates, codes, 2, 40.0) == pytest.approx((66.25 + 25 * 3 / 7) * 1e-9)


def test_time_to_correct_first_edge_belongs_to_the_old_code():
    print("time to correct: the first edge of the update after a change counts with the old code's plateau")
    updates, codes = staircase(0.0, 40.0)
    # update 10 moves to m = 13, and its first edge, still on m = 14, reads 0 ps: m = 14 drops to 23 ps over its
    # 24 edges while m = 13 stays at 16 ps
    updates[10][0] = 0.0
    assert agreement.time_to_correct(updates, codes, 2, 40.0) == pytest.approx((66.25 + 25 * 3 / 7) * 1e-9)


def test_time_to_correct_continuous_across_a_plateau_at_half():
    print("time to correct: a plateau moving through half the step moves the time by a fraction of a ps")
    times = []
    for level in np.arange(19.0, 21.0 + 1e-9, 0.01):
        stairs = [(3, 40.0), (2, 30.0), (3, float(level)), (2, 12.0), (4, 8.0)]
        times.append(agreement.time_to_correct(*staircase(0.0, 40.0, stairs), 2, 40.0))
    jumps = np.abs(np.diff(times))
    print(f"largest change {jumps.max() * 1e9:.3f} ns between neighbouring levels 0.01 ps apart")
    assert jumps.max() < 0.2e-9
    # the plateau at exactly half is where both sides meet
    exact = agreement.time_to_correct(*staircase(0.0, 40.0, [(3, 40.0), (2, 30.0), (3, 20.0), (2, 12.0), (4, 8.0)]),
                                      2, 40.0)
    assert exact == pytest.approx(66.25e-9)


def test_time_to_correct_never_corrected():
    print("time to correct: a trace that ends before a whole plateau below half gives None")
    assert agreement.time_to_correct(*staircase(0.0, 40.0, [(3, 40.0), (2, 32.0), (3, 24.0)]), 2, 40.0) is None
    # the plateau below half runs to the end of the trace, so its hold is cut and it is not used
    assert agreement.time_to_correct(*staircase(0.0, 40.0, STAIRS[:4]), 2, 40.0) is None


def test_time_to_correct_wrong_sign_or_no_step_fails():
    print("time to correct: a step that never shows at the leaf, or shows with the wrong sign, must fail")
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(*staircase(0.0, 40.0, [(3, 0.0), (2, 0.0), (2, 0.0)]), 2, 40.0)
    updates, codes = staircase(0.0, -40.0)
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(updates, codes, 2, 40.0)


@pytest.mark.parametrize("garble", ["seven edges", "nine edges", "nan", "inf", "before the step", "short codes",
                                    "no code"])
def test_time_to_correct_garbled_fails(garble):
    print(f"time to correct: a trace with {garble} must fail")
    updates, codes = staircase(0.0, 40.0)
    if garble == "seven edges":
        updates[5] = updates[5][:7]
    elif garble == "nine edges":
        updates[3] = updates[3] + [40.0]
    elif garble == "nan":
        updates[5][3] = float("nan")
    elif garble == "inf":
        updates[6][0] = float("inf")
    elif garble == "before the step":
        updates[0] = [0.0] * 6
    elif garble == "short codes":
        codes = codes[:-1]
    else:
        codes[9] = None
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(updates, codes, 2, 40.0)


def test_time_to_correct_bad_arguments_fail():
    print("time to correct: a zero or non-finite step, no update before the step or a trace ending at it must fail")
    updates, codes = staircase(0.0, 40.0)
    for step in (0.0, float("nan")):
        with pytest.raises(agreement.AgreementError):
            agreement.time_to_correct(updates, codes, 2, step)
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(updates, codes, 0, 40.0)
    with pytest.raises(agreement.AgreementError):
        agreement.time_to_correct(updates[:3], codes[:3], 2, 40.0)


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
    # the walk from the search's codes (0, 0) to (5, 20) makes 23 moves, so the second restart comes 24 clocks
    # after the first
    assert len(walk((0, 0), (5, 20), 23, 22)) == 23
    writes = agreement.reference_writes(5, 20, 64, (48, 24))
    assert [(index, address) for index, address, _ in writes] == [(0, 4), (1, 1), (2, 2), (3, 0), (27, 0)]
    assert writes[-1][2] == writes[-2][2] == 6
    assert agreement.burst_clocks(writes) == 28
    assert [index for index, _, _ in agreement.reference_writes(0, 0, 64, None)] == [0, 1, 2]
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
    # and 9 late decisions. The restart at the step's update 2 stands on its target and hands over one update
    # later, so the first decision is update 3's and reaches the pins three updates later, and m moves at updates
    # 6, 9, 12 and 14, each first edge on the old code. The excess is 24 ps on edges 57 to 80 after the step
    # (centre 86.25 ns) and 16 ps on edges 81 to 96 (111.25 ns), which puts the crossing of 20 ps half way
    # between them.
    trace = agreement.model_run(uniform_tables(), 5, 15, (48, 24), step, 2, 24)
    sign = -int(math.copysign(1, step))
    moves = [update for update in range(1, 24) if trace.m[update] != trace.m[update - 1]]
    assert moves[:4] == [6, 9, 12, 14]
    assert all(trace.m[update] - trace.m[update - 1] == sign for update in moves[:4])
    assert list(trace.C) == [5] * 24
    assert agreement.step_request_update(trace.tree) == 2
    seconds = agreement.time_to_correct(*agreement.model_updates(trace), 2, step)
    assert seconds == pytest.approx(98.75e-9)


def test_model_run_registers_no_decision_before_the_step():
    print("model run: decisions of the held updates and of the restart's walk never reach the codes")
    tables = uniform_tables()
    own = agreement.model_run(tables, 5, 15, (48, 24), 40.0, 3, 20)
    for early in (True, False):
        forced = agreement.model_run(tables, 5, 15, (48, 24), 40.0, 3, 20,
                                     decisions={0: early, 1: early, 2: early, 3: early})
        assert list(forced.m) == list(own.m) and list(forced.F) == list(own.F)
    # the decision of the update after the step's, where the restart's walk hands over, does reach them
    turned = agreement.model_run(tables, 5, 15, (48, 24), 40.0, 3, 20, decisions={4: True})
    assert list(turned.m[:7]) == list(own.m[:7]) and turned.m[7] != own.m[7]


def test_model_run_offset_moves_only_decisions_near_the_threshold():
    print("model run: a detector threshold of 3 ps either way leaves the time to correct as it was")
    tables = uniform_tables()
    times = []
    for offset in (-3.0, 0.0, 3.0):
        trace = agreement.model_run(tables, 5, 15, (48, 24), 40.0, 2, 24, offset_ps=offset)
        times.append(agreement.time_to_correct(*agreement.model_updates(trace), 2, 40.0))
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
        seconds = agreement.time_to_correct(*agreement.model_updates(trace), 2, step)
        moves = [update for update in range(3, 60) if trace.m[update] != trace.m[update - 1]]
        gaps = sorted({later - earlier for earlier, later in zip(moves, moves[1:6])})
        print(f"{corner}: C={coarse} m={m}, {step:.0f} ps step corrected in {seconds * 1e9:.1f} ns "
              f"({seconds / UPDATE:.2f} updates), first cell at update {moves[0]}, then every {gaps} updates")
        assert seconds is not None and seconds < 20 * UPDATE
        assert moves[0] == 6 and set(gaps) <= {2, 3}


def test_model_hold_keeps_codes_and_refuses_early_writes():
    print("model: a held logic keeps its codes and filter, and a register write while held must fail")
    tables = uniform_tables()
    writes = agreement.reference_writes(5, 15, 64, (48, 24))
    logic = model.run(tables, agreement.burst_clocks(writes), writes=writes).logic
    assert logic.walking
    held = model.run(tables, 6, logic=logic, decisions={k: True for k in range(6)}, hold=6)
    assert list(held.m) == [16] * 6 and list(held.F) == [15] * 6 and logic.integral == 15 * 128 + 64
    with pytest.raises(model.ModelError):
        model.run(tables, 6, writes=[(2, 0, 6)], hold=3)


def test_model_first_edge_keeps_the_old_code():
    print("model: the first leaf edge of an update carries the codes of the update before, the rest the new")
    tables = uniform_tables()
    trace = agreement.model_run(tables, 5, 15, (48, 24), 40.0, 2, 16)
    for update in range(len(trace)):
        edges = list(trace.edge_skew[update])
        assert len(edges) == agreement.EDGES_PER_UPDATE
        assert edges[1:] == [trace.skew[update]] * 7
        old = trace.line[max(update - 1, 0)] + trace.tree[update]
        assert edges[0] == pytest.approx(old - 1250.0)
    # the code moves at update 6 by one 8 ps cell, and the step of 40 ps reaches edge 0 of update 2
    assert trace.edge_skew[6][0] - trace.edge_skew[6][1] == pytest.approx(8.0)
    assert trace.edge_skew[2][0] - trace.edge_skew[1][7] == pytest.approx(40.0)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_model_time_to_correct_continuous_in_the_step(corner):
    print(f"model at {corner}: the step swept from 38 to 42 ps in 0.05 ps, no jump over 2 ns in the time")
    tables = LineTables.load(CASES / "tables" / f"{corner}.json")
    coarse, m, _ = closedloop.lock_codes(tables.to_dict())
    steps = np.round(np.arange(38.0, 42.0 + 1e-9, 0.05), 2)
    times, single = [], []
    for step in steps:
        trace = agreement.model_run(tables, coarse, m - 1, agreement.GAINS, float(step), 2, 40)
        skews, codes = agreement.model_updates(trace)
        times.append(agreement.time_to_correct(skews, codes, 2, float(step)))
        edges = [value - trace.skew[0] for update in skews[2:] for value in update]
        single.append(next(index for index, value in enumerate(edges) if index > 8 and value < step / 2))
    assert all(time is not None for time in times)
    jumps = np.abs(np.diff(times))
    worst = int(np.argmax(jumps))
    print(f"{corner}: C={coarse} m={m}, {min(times) * 1e9:.2f} to {max(times) * 1e9:.2f} ns, largest jump "
          f"{jumps[worst] * 1e9:.3f} ns between {steps[worst]:.2f} and {steps[worst + 1]:.2f} ps; the first single "
          f"edge below half moves by up to {max(np.abs(np.diff(single)))} edges")
    assert jumps.max() < 2e-9
