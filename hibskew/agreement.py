"""Loop run judgements and the time to correct a tree step"""

import math

import numpy as np

from hibskew import model

UPDATE_S = 10e-9
EDGES_PER_UPDATE = model.EDGES_PER_UPDATE
HOLD_WINDOWS = 4
FRACTION = 64
# Ki and Kp of the reference run in both gain registers, for every corner: a cell every two updates in a slew,
# the fastest that the 6-bit Ki gives, so that a run of twice the correction fits its CPU budget at ss
GAINS = (63, 32)


class AgreementError(ValueError):
    pass


def edge_codes(codes, edges=EDGES_PER_UPDATE):
    """The code that every leaf edge carried, from the codes on the pins in each update.

    The codes change at the clk100 edge while the update's first leaf edge is already in the line, so that edge
    still carries the code of the update before it."""
    carried = []
    for index, code in enumerate(codes):
        if code is None:
            raise AgreementError(f"update {index} has no code")
        carried.append([codes[index - 1] if index and edge == 0 else code for edge in range(edges)])
    return carried


def _edge_skews(updates, edges):
    """Every leaf skew in order, from updates of exactly `edges` finite edges each."""
    skews = []
    for index, update in enumerate(updates):
        values = np.asarray(update, dtype=float)
        if values.ndim != 1 or len(values) != edges:
            raise AgreementError(f"update {index} holds {values.size} leaf edges, not {edges}")
        if not np.all(np.isfinite(values)):
            raise AgreementError(f"update {index} holds a non-finite skew")
        skews += [float(value) for value in values]
    return skews


def plateaus(updates, codes, step_index, step_ps, update_s=UPDATE_S, edges=EDGES_PER_UPDATE):
    """Code plateaus from the step on, each as (code, seconds after the step, skew toward the step in ps).

    A plateau is a run of leaf edges that carried one code. Its skew is the mean over those edges, less the mean
    of every edge before the step and signed with the step, and its time is the mean of those edges' times. The
    step reaches the tree at the start of update step_index, and edge j of update k lies (j + 1/2) edge periods
    into the update. The last plateau runs to the end of the trace and is left out, because its hold is cut."""
    if not math.isfinite(step_ps) or step_ps == 0:
        raise AgreementError(f"step of {step_ps} ps cannot be corrected")
    if step_index < 1:
        raise AgreementError("no update before the step gives the starting skew")
    if len(codes) != len(updates):
        raise AgreementError(f"{len(codes)} updates of codes for {len(updates)} updates of leaf skews")
    if len(updates) <= step_index + 1:
        raise AgreementError(f"the trace ends at update {len(updates) - 1}, at the step")
    skews = _edge_skews(updates, edges)
    carried = [code for update in edge_codes(codes, edges) for code in update]
    first = step_index * edges
    before = float(np.mean(skews[:first]))
    sign = math.copysign(1.0, step_ps)
    spacing = update_s / edges

    # group the edges after the step by the code they carried
    runs = []
    for index in range(first, len(skews)):
        if not runs or carried[index] != runs[-1][0]:
            runs.append((carried[index], []))
        runs[-1][1].append(index)
    return [(code, (float(np.mean(members)) - first + 0.5) * spacing,
             (float(np.mean([skews[index] for index in members])) - before) * sign)
            for code, members in runs[:-1]]


def time_to_correct(updates, codes, step_index, step_ps, update_s=UPDATE_S, edges=EDGES_PER_UPDATE):
    """Seconds from the step until the leaf skew is back within half of it, or None where the trace ends first.

    updates holds the leaf skews (ps) of every edge of every update from update 0, and codes the code on the
    pins in each update. The time is where the straight line between the centres of the last code plateau at or
    above half the step and the first below it crosses half the step. Model and transistor runs both go through
    this function."""
    held = plateaus(updates, codes, step_index, step_ps, update_s, edges)
    half = abs(step_ps) / 2
    if not held or held[0][2] < half:
        shown = f"{held[0][2]:+.1f} ps" if held else "no whole plateau"
        raise AgreementError(f"the {step_ps:.1f} ps step never moved the leaf by half its size at the code it "
                             f"met ({shown})")

    # interpolate the crossing of half the step
    for (_, early, above), (_, late, below) in zip(held, held[1:]):
        if below < half:
            return early + (above - half) / (above - below) * (late - early)
    return None


def line_move_updates(line_ps, step_index, step_ps):
    """Updates from the step until the line delay has moved against the step by half of it, or None."""
    line = np.asarray(line_ps, dtype=float)
    if len(line) <= step_index or not np.all(np.isfinite(line)):
        raise AgreementError(f"line delay traced for {len(line)} updates, past the step at {step_index} needed")
    moved = (line[step_index + 1:] - line[step_index]) * math.copysign(1.0, step_ps)
    reached = np.flatnonzero(moved <= -abs(step_ps) / 2)
    return int(reached[0]) + 1 if len(reached) else None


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


def control_word(dither=False):
    return model.CONTROL_PRESET | model.CONTROL_RESTART | (model.CONTROL_DITHER if dither else 0)


def reference_writes(coarse, fine, fraction, gains, dither=False):
    """Register writes of the co-simulation's burst for a held logic, each at its bench clock: preset, both gain
    sets and a restart, then the clocks of the walk to the preset codes with no write, and a second restart
    on the last of them.

    On that clock the walk has ended and the preset codes reach the pins, and the second restart loads a walk
    that already stands on its target, so the held logic keeps them on the pins and takes no filter step."""
    words = [(model.REGISTER_PRESET, preset_word(coarse, fine, fraction))]
    if gains is not None:
        words += [(model.REGISTER_ACQUIRE_GAINS, gain_word(*gains)), (model.REGISTER_TRACK_GAINS, gain_word(*gains))]
    words.append((model.REGISTER_CONTROL, control_word(dither)))
    writes = [(index, address, data) for index, (address, data) in enumerate(words)]
    writes.append((len(words) - 1 + model.walk_clocks(coarse, fine), model.REGISTER_CONTROL, control_word(dither)))
    return writes


def burst_clocks(writes):
    """Bench clocks of a burst, from its first write to its last."""
    return writes[-1][0] + 1


def model_run(tables, coarse, fine, gains, step_ps, step_update, updates, tree_ps=None, offset_ps=0.0,
              decisions=None, fraction=FRACTION):
    """The reference run in the model, a model.Trace of updates 0 to updates - 1.

    The logic is reset and preset as by the co-simulation's burst, whose decisions are all late, and is then
    not clocked until the edge that ends update step_update. That edge restarts it on the preset codes, which
    it already drives, and its walk makes no move and hands over on the next edge. The first decision that
    the filter takes is therefore that of update step_update + 1, in both runs, and the step's own decision
    only sets the filter's previous decision. The tree steps at the start of update step_update. decisions
    maps updates to decisions taken in place of the detector's."""
    if not 0 < step_update < updates:
        raise AgreementError(f"the step at update {step_update} lies outside updates 1 to {updates - 1}")
    writes = reference_writes(coarse, fine, fraction, gains)
    clocks = burst_clocks(writes)
    late = {index: False for index in range(clocks)}
    logic = model.run(tables, clocks, writes=writes, decisions=late).logic

    base = tables.tree_ps if tree_ps is None else tree_ps
    tree = [base + (step_ps if update >= step_update else 0.0) for update in range(updates)]
    restart = [(step_update, model.REGISTER_CONTROL, control_word())]
    return model.run(tables, updates, tree_ps=tree, offset_ps=offset_ps, logic=logic, writes=restart,
                     decisions=decisions, hold=step_update)


def model_updates(trace):
    """Leaf skews and codes of a model trace in the form time_to_correct reads."""
    skews = [[float(value) for value in update] for update in trace.edge_skew]
    return skews, [(int(coarse), int(fine)) for coarse, fine in zip(trace.C, trace.m)]


def step_request_update(tree):
    """The first update whose tree differs from update 0's, or None."""
    changed = np.flatnonzero(np.asarray(tree, dtype=float) != float(tree[0]))
    return int(changed[0]) if len(changed) else None
