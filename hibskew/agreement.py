"""Loop run judgements and the time to correct a tree step"""

import math

import numpy as np

UPDATE_S = 10e-9
EDGES_PER_UPDATE = 8
HOLD_WINDOWS = 4


class AgreementError(ValueError):
    pass


def _update_means(updates, last, edges):
    """Mean skew of updates 0 to last, each of exactly `edges` finite leaf edges."""
    if last >= len(updates):
        raise AgreementError(f"the trace ends at update {len(updates) - 1}, before update {last}")
    means = []
    for index in range(last + 1):
        values = np.asarray(updates[index], dtype=float)
        if values.ndim != 1 or len(values) != edges:
            raise AgreementError(f"update {index} holds {values.size} leaf edges, not {edges}")
        if not np.all(np.isfinite(values)):
            raise AgreementError(f"update {index} holds a non-finite skew")
        means.append(float(values.mean()))
    return means


def _toward_step(updates, step_index, step_ps, edges):
    """Each update's mean skew less the mean before the step, signed so that the step is positive."""
    means = _update_means(updates, len(updates) - 1, edges)
    before = float(np.mean(means[:step_index]))
    return [(mean - before) * math.copysign(1.0, step_ps) for mean in means]


# Time to correct a tree step. The skew of each update is the mean over its eight leaf edges, taken
# against the mean of the updates before the step. The step must show in the first or second update
# from the step on, and the time runs from the start of the step's update to the end of the first
# later update whose skew has fallen below half the step. Model and transistor runs both use it.
def time_to_correct(updates, step_index, step_ps, update_s=UPDATE_S, edges=EDGES_PER_UPDATE):
    """Seconds from the step to its correction, or None where the trace ends first.

    updates holds the leaf skews (ps) of every update from update 0, one sequence each."""
    if not math.isfinite(step_ps) or step_ps == 0:
        raise AgreementError(f"step of {step_ps} ps cannot be corrected")
    if step_index < 1:
        raise AgreementError("no update before the step gives the starting skew")
    if len(updates) <= step_index + 1:
        raise AgreementError(f"the trace ends at update {len(updates) - 1}, at the step")
    toward = _toward_step(updates, step_index, step_ps, edges)
    half = abs(step_ps) / 2

    # find the step at the leaf
    onset = next((k for k in (step_index, step_index + 1) if toward[k] >= half), None)
    if onset is None:
        raise AgreementError(f"the {step_ps:.1f} ps step never moved the leaf by half its size "
                             f"({toward[step_index]:+.1f} and {toward[step_index + 1]:+.1f} ps)")

    # find the first update back within half the step
    for index in range(onset + 1, len(toward)):
        if toward[index] < half:
            return (index - step_index + 1) * update_s
    return None


def correction_margin(updates, step_index, step_ps, update_s=UPDATE_S, edges=EDGES_PER_UPDATE):
    """How far (ps) the skew stays from half the step at the updates either side of the correction, or None.

    A small margin means that a table error of a ps could move the correction by a whole update or more."""
    seconds = time_to_correct(updates, step_index, step_ps, update_s, edges)
    if seconds is None:
        return None
    toward = _toward_step(updates, step_index, step_ps, edges)
    index = step_index - 1 + round(seconds / update_s)
    half = abs(step_ps) / 2
    return min(toward[index - 1] - half, half - toward[index])


def correction_sign(line_ps, step_index, step_ps, after):
    """Whether the line delay moved against the step by at least half of it within `after` updates."""
    line = np.asarray(line_ps, dtype=float)
    if len(line) <= step_index + after or not np.all(np.isfinite(line)):
        raise AgreementError(f"line delay traced for {len(line)} updates, "
                             f"{step_index + after + 1} needed")
    return line_move_updates(line[:step_index + after + 1], step_index, step_ps) is not None


def settling_verdict(rows, updates, hold_windows=HOLD_WINDOWS):
    """Whether lock asserts and holds to the last update, with every lock window after it passing.

    rows are trace rows with update, locked, lock_lost, search_failed, window_done and window_locked."""
    run = [row for row in rows if 0 <= row["update"] <= updates]
    if [row["update"] for row in run] != list(range(updates + 1)):
        raise AgreementError(f"the settling trace does not hold every update from 0 to {updates}")
    first = next((row["update"] for row in run if row["locked"]), None)
    verdict = {"first_locked_update": first, "windows_after_lock": 0, "failures": []}
    if first is None:
        verdict["failures"].append("locked never asserted")
    else:
        after = [row for row in run if row["update"] > first]
        dropped = [row["update"] for row in after if not row["locked"]]
        if dropped:
            verdict["failures"].append(f"locked dropped at update {dropped[0]}")
        windows = [row for row in after if row["window_done"]]
        verdict["windows_after_lock"] = len(windows)
        failed = [row["update"] for row in windows if not row["window_locked"]]
        if failed:
            verdict["failures"].append(f"lock window failed at update {failed[0]} while locked read "
                                       f"{int(run[failed[0]]['locked'])}")
        if len(windows) < hold_windows:
            verdict["failures"].append(f"only {len(windows)} lock windows judged after lock, "
                                       f"{hold_windows} needed")
    for flag in ("lock_lost", "search_failed"):
        raised = [row["update"] for row in run if row[flag]]
        if raised:
            verdict["failures"].append(f"{flag} asserted at update {raised[0]}")
    verdict["held"] = not verdict["failures"]
    return verdict


def reference_verdict(edge_counts, corrected, sign_right):
    """Whether every update shows eight leaf edges and the step is corrected with the right sign."""
    if len(edge_counts) == 0:
        raise AgreementError("the reference trace holds no update")
    failures = []
    wrong = [(index, count) for index, count in enumerate(edge_counts) if count != EDGES_PER_UPDATE]
    if wrong:
        failures.append(f"update {wrong[0][0]} shows {wrong[0][1]} leaf edges, not {EDGES_PER_UPDATE}")
    if not corrected:
        failures.append("the leaf skew never fell back below half the step")
    if not sign_right:
        failures.append("the line delay did not move against the step")
    return {"edges_per_update_min": int(min(edge_counts)), "edges_per_update_max": int(max(edge_counts)),
            "failures": failures, "passed": not failures}


def error_pct(model_s, transistor_s):
    if transistor_s is None or model_s is None or transistor_s <= 0:
        raise AgreementError("both runs must correct the step")
    return 100 * abs(model_s - transistor_s) / transistor_s


def gain_word(ki, kp):
    return (kp & 0x3F) << 6 | (ki & 0x3F)


def preset_word(coarse, fine, fraction=0):
    return (fraction & 0x7F) << 9 | (fine & 0x1F) << 4 | (coarse & 0xF)


def reference_writes(coarse, fine, fraction, gains, dither=False):
    """Register writes of the reference run, one an update: preset, both gain sets, restart."""
    control = 2 | 4 | (1 if dither else 0)
    words = [(4, preset_word(coarse, fine, fraction))]
    if gains is not None:
        words += [(1, gain_word(*gains)), (2, gain_word(*gains))]
    words.append((0, control))
    return [(index, address, data) for index, (address, data) in enumerate(words)]


def model_step(tables, writes, step_ps, step_update, updates, tree_ps=None, offset_ps=0.0, decisions=None):
    """The model through the reference run's tree step, from tree_ps (the tables' own if None).

    The burst of bench clocks in the co-simulation gives the logic one update for each write and
    one more that loads the preset codes, so transistor update 0 is model update len(writes) + 2.
    decisions maps transistor updates (from -1) to decisions the model takes in place of its own.
    Returns the model trace, that offset and the burst's decisions as bits for the co-simulation."""
    from hibskew import model

    offset = len(writes) + 2
    base = tables.tree_ps if tree_ps is None else tree_ps
    tree = [base + (step_ps if index >= offset + step_update else 0.0) for index in range(offset + updates)]
    forced = {offset + update: early for update, early in (decisions or {}).items()}
    trace = model.run(tables, offset + updates, tree_ps=tree, writes=writes, offset_ps=offset_ps, decisions=forced)
    burst = sum(int(bool(trace.early[index])) << index for index in range(offset - 1))
    return trace, offset, burst


# Before the step the reference run sits in lock, within a cell of the detector's threshold, where the
# model's offset (the settling run's mean skew) cannot say which way the detector goes: at ss the first
# decision went the other way and the transistor correction started a cell later. The model therefore
# takes the decisions that the transistor logic registered before the step, so both meet the step from
# the same codes and filter state, and takes its own decisions from the step on.
def pre_step_decisions(rows, step_update):
    """The transistor logic's decisions from the leaf edges before the step, by the update that gave them.

    rows are the reference trace rows from update 0; row k holds the decision registered at the clk100
    edge that starts update k, which the leaf edges of update k - 1 gave (update -1 for row 0)."""
    if len(rows) <= step_update or [row["update"] for row in rows[:step_update + 1]] != list(range(step_update + 1)):
        raise AgreementError(f"the reference trace does not hold updates 0 to {step_update}")
    return {row["update"] - 1: bool(row["early"]) for row in rows[:step_update + 1]}


def line_move_updates(line_ps, step_index, step_ps):
    """Updates from the step until the line delay has moved against the step by half of it, or None."""
    line = np.asarray(line_ps, dtype=float)
    if len(line) <= step_index or not np.all(np.isfinite(line)):
        raise AgreementError(f"line delay traced for {len(line)} updates, past the step at {step_index} needed")
    moved = (line[step_index + 1:] - line[step_index]) * math.copysign(1.0, step_ps)
    reached = np.flatnonzero(moved <= -abs(step_ps) / 2)
    return int(reached[0]) + 1 if len(reached) else None


# Within a cell of lock the tables cannot say which way the detector goes before the step: at tt on the
# extracted line the transistor logic took three late decisions where the model took its own, and its
# correction came four updates after the model's. The reference run is therefore chosen and sized for the
# slowest of the model's own decisions, all early and all late before the step.
def slowest_correction(tables, writes, step_ps, step_update, horizon, tree_ps=None, offset_ps=0.0):
    """The model's latest correction and smallest margin over the decisions before the step, or None.

    The correction of each is the later of the skew back within half the step and the line delay moved
    against it by half the step, in updates from the step; None where one of them does not correct."""
    patterns = [None] + [{update: early for update in range(-1, step_update)} for early in (True, False)]
    latest, smallest = 0, math.inf
    for decisions in patterns:
        trace, offset, _ = model_step(tables, writes, step_ps, step_update, horizon, tree_ps, offset_ps, decisions)
        seconds = model_time(trace, offset, step_update, step_ps)
        moved = line_move_updates(trace.line[offset:], step_update, step_ps)
        if seconds is None or moved is None:
            return None
        latest = max(latest, round(seconds / UPDATE_S), moved)
        smallest = min(smallest, model_margin(trace, offset, step_update, step_ps))
    return latest, smallest


def _model_updates(trace, offset):
    return [[float(value)] * EDGES_PER_UPDATE for value in trace.skew[offset:]]


def model_time(trace, offset, step_update, step_ps):
    """Time to correct in the model, every update taken as eight equal leaf edges."""
    return time_to_correct(_model_updates(trace, offset), step_update, step_ps)


def model_margin(trace, offset, step_update, step_ps):
    """The model's correction margin (correction_margin), every update taken as eight equal leaf edges."""
    return correction_margin(_model_updates(trace, offset), step_update, step_ps)
