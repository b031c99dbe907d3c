# Loop model at the update rate

import argparse
import copy
import math
import sys

import numpy as np

from hibskew.logic import HibskewLogic
from hibskew.skew import correction_updates
from hibskew.tables import HANDOVER_DOWN_F, HANDOVER_UP_F, LineTables, TablesError, leaf_skew_ps
from hibskew.walk import walk

UPDATE_S = 10e-9
UPDATE_US = UPDATE_S * 1e6
AVERAGE_UPDATES = 8
EDGES_PER_UPDATE = 8

CONTROL_DITHER = 1
CONTROL_PRESET = 2
CONTROL_RESTART = 4
REGISTER_CONTROL = 0
REGISTER_ACQUIRE_GAINS = 1
REGISTER_TRACK_GAINS = 2
REGISTER_PRESET = 4


class ModelError(RuntimeError):
    pass


class Trace:
    """Per-update record of a run.

    Entry k holds the codes on the pins, the filter's F and the skew during
    update k, and the decision sampled and the status seen after the clk
    edge that ends it. edge_skew holds the skew of each of the update's
    leaf edges, the first of which still carries the codes of update k - 1.
    """

    FIELDS = ("C", "m", "F", "tree", "line", "skew", "edge_skew", "early", "locked", "lock_lost",
              "search_failed", "state")

    def __init__(self):
        for name in self.FIELDS:
            setattr(self, name, [])
        self.logic = None

    def finish(self, logic):
        for name in self.FIELDS:
            if name != "state":
                setattr(self, name, np.array(getattr(self, name)))
        self.logic = logic
        return self

    def __len__(self):
        return len(self.C)

    def time_us(self, index):
        """Time of the clk edge that ends update index, from the start of the run."""
        return (index + 1) * UPDATE_US


def _tree_source(tables, tree_ps, updates):
    if tree_ps is None:
        return lambda k: tables.tree_ps
    if callable(tree_ps):
        return tree_ps
    values = np.asarray(tree_ps, dtype=float)
    if values.ndim == 0:
        return lambda k: float(values)
    if len(values) < updates:
        raise ModelError(f"tree_ps has {len(values)} entries for {updates} updates")
    return lambda k: float(values[k])


def run(tables, updates, tree_ps=None, offset_ps=0.0, logic=None, writes=(), progress=None, decisions=None,
        hold=0):
    """Run the closed loop for a number of updates.

    tree_ps is the tree delay, a constant, an array or a function of the
    update index (the tables' own value if None). offset_ps is the
    detector offset. A logic passed in goes on from its state, otherwise a
    fresh one starts from reset. writes is a list of (update, address,
    data), each given to the logic before that update's clk edge.
    decisions maps update indices to the early decision taken there in
    place of the detector's, as another run of the logic registered it.
    The logic is not clocked at the end of the first hold updates, so their
    codes sit still and their decisions are traced but never registered.
    """
    decisions = dict(decisions or {})
    outside = [index for index in decisions if not 0 <= index < updates]
    if outside:
        raise ModelError(f"a decision is given for update {outside[0]}, outside 0 to {updates - 1}")
    early_writes = [update for update, _, _ in writes if int(update) < hold]
    if early_writes:
        raise ModelError(f"a register write at update {early_writes[0]}, while the logic is held to update {hold}")
    if logic is None:
        logic = HibskewLogic()
        logic.reset()
    tree_at = _tree_source(tables, tree_ps, updates)

    # Take one write per clk edge, as the register port does
    pending = {}
    for update, address, data in writes:
        if int(update) in pending:
            raise ModelError(f"two register writes at update {update}")
        pending[int(update)] = (address, data)
    trace = Trace()
    previous_line = None

    for k in range(updates):
        coarse = logic.coarse_code
        fine_m = logic.fine_m
        tree = tree_at(k)
        line = tables.coarse_ps[coarse] + tables.fine_ps[fine_m + 1]

        # Sample the detector on the codes now on the pins
        skew = leaf_skew_ps(line + tree, tables.period_ps)

        # The codes change while the update's first leaf edge is in the line, so it keeps the old ones
        first_line = line if previous_line is None else previous_line
        edge_skew = [leaf_skew_ps(first_line + tree, tables.period_ps)] + [skew] * (EDGES_PER_UPDATE - 1)
        previous_line = line
        early = bool(decisions[k]) if k in decisions else (skew + offset_ps) < 0.0

        # A stand-in logic without a fine filter traces F as -1
        fine_f = getattr(logic, "F", -1)
        if k >= hold:
            if k in pending:
                logic.write(*pending[k])
            logic.step(early)

        trace.C.append(coarse)
        trace.m.append(fine_m)
        trace.F.append(fine_f)
        trace.tree.append(tree)
        trace.line.append(line)
        trace.skew.append(skew)
        trace.edge_skew.append(edge_skew)
        trace.early.append(early)
        trace.locked.append(logic.locked)
        trace.lock_lost.append(logic.lock_lost)
        trace.search_failed.append(logic.search_failed)
        trace.state.append(logic.state)

        if progress and (k + 1) % 1000 == 0:
            progress(f"  update {k + 1}: C {coarse} m {fine_m} skew {skew:+.1f} ps {logic.state}")
    return trace.finish(logic)


def lock_index(trace):
    """First update from which locked stays asserted to the end, or None."""
    locked = np.asarray(trace.locked, dtype=bool)
    if len(locked) == 0 or not locked[-1]:
        return None
    unlocked = np.nonzero(~locked)[0]
    return 0 if len(unlocked) == 0 else int(unlocked[-1]) + 1


def lock_time_us(tables, updates=2000, offset_ps=0.0, tree_ps=None, hold=200, progress=None):
    """Time from reset to the lock that holds to the end of the run."""
    trace = run(tables, updates, tree_ps=tree_ps, offset_ps=offset_ps, progress=progress)
    index = lock_index(trace)
    if trace.search_failed.any():
        raise ModelError(f"{tables.corner}: search failed at C {trace.C[-1]}")
    if index is None:
        raise ModelError(f"{tables.corner}: not locked after {updates} updates "
                         f"(state {trace.state[-1]}, C {trace.C[-1]} m {trace.m[-1]})")
    if updates - index < hold:
        raise ModelError(f"{tables.corner}: lock at update {index} held for only "
                         f"{updates - index} of the {hold} updates asked")
    return trace.time_us(index)


def tree_phases(tables, phases=16):
    """Tree delays that put the tables' own tree at phases evenly spaced over one period."""
    if phases < 1:
        raise ModelError(f"{tables.corner}: {phases} tree phases asked")
    return [tables.tree_ps + index * tables.period_ps / phases for index in range(phases)]


def worst_lock_time_us(tables, phases=16, updates=1300, offset_ps=0.0, hold=200, progress=None):
    """Longest lock time from reset over tree delays spread across one period.

    Returns the worst time and the list of (tree_ps, time) pairs. A phase
    that fails to lock raises ModelError.
    """
    results = []
    for tree in tree_phases(tables, phases):
        time = lock_time_us(tables, updates=updates, offset_ps=offset_ps, tree_ps=tree, hold=hold)
        results.append((tree, time))
        if progress:
            progress(f"  tree {tree:.1f} ps: locked after {time:.2f} us")
    worst = max(time for _, time in results)
    return worst, results


def largest_cell_point(tables, amplitude_ps=20.0):
    """Coarse code, fine code and tree delay that put the lock point on the largest cell.

    The cell is the largest one whose centre stays, with the amplitude on
    either side, between m = 3 and m = 29, so neither handover threshold
    is reached and the dither has room. The tree delay is the one nearest
    to the tables' own for a lock point at that cell.
    """
    low = tables.fine_at(HANDOVER_DOWN_F + 2)
    high = tables.fine_at(HANDOVER_UP_F - 1)
    candidates = []
    for fine_m in range(HANDOVER_DOWN_F + 2, HANDOVER_UP_F - 1):
        centre = (tables.fine_at(fine_m) + tables.fine_at(fine_m + 1)) / 2
        if centre - amplitude_ps >= low and centre + amplitude_ps <= high:
            candidates.append((tables.cell_ps(fine_m), fine_m, centre))
    if not candidates:
        raise ModelError(f"{tables.corner}: fine range too short for a {amplitude_ps} ps sine "
                         "clear of both handover thresholds")
    _, fine_m, centre = max(candidates)

    best = None
    for coarse in range(len(tables.coarse_ps)):
        line = tables.coarse_ps[coarse] + centre
        multiple = max(1, round((line + tables.tree_ps) / tables.period_ps))
        tree = multiple * tables.period_ps - line
        if tree > 0 and (best is None or abs(tree - tables.tree_ps) < abs(best[2] - tables.tree_ps)):
            best = (coarse, fine_m, tree)
    if best is None:
        raise ModelError(f"{tables.corner}: no coarse code gives a positive tree delay")
    return best


def preset_writes(coarse, fine_f, dither=True, fraction=0):
    """Register writes of a preset load: the logic walks its codes to (coarse, F) and then starts
    ACQUIRE at I = A = F*128 + fraction."""
    if not 0 <= fraction <= 127:
        raise ModelError(f"preset fraction {fraction} outside 0 to 127")
    control = CONTROL_PRESET | CONTROL_RESTART | (CONTROL_DITHER if dither else 0)
    return [(0, REGISTER_PRESET, coarse | fine_f << 4 | fraction << 9), (1, REGISTER_CONTROL, control)]


def walk_clocks(coarse, fine_f):
    """Clocks after a preset load's restart edge until the preset codes are on the pins, from reset.

    The restart edge in SEARCH puts the search's codes on the pins, the walk starts there with the
    reset H registers, and a walk of L moves takes L + 1 clocks."""
    logic = HibskewLogic()
    logic.step(False)
    start = (logic.coarse_code, logic.fine_m - 1)
    return len(walk(start, (coarse, fine_f), logic.H_up, logic.H_down)) + 1


def sine_gain(line_ps, start, frequency_mhz, amplitude_ps):
    """Gain of the line delay from update start on against the tree sine."""
    line = np.asarray(line_ps[start:], dtype=float)
    phase = 2 * math.pi * frequency_mhz * UPDATE_US * (np.arange(len(line)) + start)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, line, rcond=None)
    return math.hypot(coefficients[0], coefficients[1]) / amplitude_ps


def sine_response(tables, frequency_mhz, amplitude_ps=20.0, offset_ps=0.0, settle=400,
                  periods=4, progress=None):
    """Gain of the locked loop to a tree-delay sine on the largest cell."""
    coarse, fine_m, tree0 = largest_cell_point(tables, amplitude_ps)
    period_updates = 1.0 / (frequency_mhz * UPDATE_US)
    length = int(round(periods * period_updates))

    # Lock from the preset with the sine off
    trace = run(tables, settle, tree_ps=tree0, offset_ps=offset_ps,
                writes=preset_writes(coarse, fine_m - 1))
    if not trace.locked[-1]:
        raise ModelError(f"{tables.corner}: no lock on the largest cell (C {coarse} m {fine_m}) "
                         f"after {settle} updates")

    # Apply the sine and leave its first period out of the fit
    def tree(k):
        return tree0 + amplitude_ps * math.sin(2 * math.pi * frequency_mhz * UPDATE_US * k)

    trace = run(tables, length, tree_ps=tree, offset_ps=offset_ps, logic=trace.logic)
    gain = sine_gain(trace.line, int(round(period_updates)), frequency_mhz, amplitude_ps)
    handovers = int(np.count_nonzero(np.diff(trace.C)))
    if progress:
        progress(f"  sine {frequency_mhz:g} MHz on C {coarse} m {fine_m}: gain {gain:.3f} "
                 f"({20 * math.log10(max(gain, 1e-9)):+.2f} dB), {handovers} handovers")
    return gain


def bandwidth_mhz(tables, frequencies=(0.25, 0.5, 1.0, 1.5, 2.0), amplitude_ps=20.0,
                  offset_ps=0.0, progress=None):
    """Frequency at which the tree-delay sine is followed at -3 dB."""
    target = 1 / math.sqrt(2)
    points = sorted((f, sine_response(tables, f, amplitude_ps, offset_ps, progress=progress))
                    for f in frequencies)

    # Widen the sweep until it brackets the -3 dB point
    for _ in range(4):
        if points[0][1] >= target:
            break
        low = points[0][0] / 2
        points.insert(0, (low, sine_response(tables, low, amplitude_ps, offset_ps, progress=progress)))
    for _ in range(4):
        if points[-1][1] < target:
            break
        high = points[-1][0] * 2
        points.append((high, sine_response(tables, high, amplitude_ps, offset_ps, progress=progress)))

    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if g0 >= target > g1:
            fraction = (20 * math.log10(g0 / target)) / (20 * math.log10(g0 / g1))
            return math.exp(math.log(f0) + fraction * (math.log(f1) - math.log(f0)))
    raise ModelError(f"{tables.corner}: gain does not cross -3 dB between "
                     f"{points[0][0]:g} and {points[-1][0]:g} MHz: "
                     + ", ".join(f"{f:g} MHz {g:.3f}" for f, g in points))


def lock_from_reset(tables, updates=1500, offset_ps=0.0, extra=64, progress=None):
    """Run from reset to lock plus extra updates, and return the trace."""
    trace = run(tables, updates, offset_ps=offset_ps, progress=progress)
    index = lock_index(trace)
    if index is None:
        raise ModelError(f"{tables.corner}: not locked after {updates} updates")
    if updates - index < extra:
        trace = run(tables, extra, offset_ps=offset_ps, logic=trace.logic)
    return trace


def step_response(tables, step_ps, logic, updates=800, offset_ps=0.0, gains=None):
    """Apply a tree step to a locked logic and return the trace from the step on."""
    writes = []
    if gains is not None:
        writes.append((0, REGISTER_TRACK_GAINS, gains[0] | gains[1] << 6))
    return run(tables, updates, tree_ps=tables.tree_ps + step_ps, offset_ps=offset_ps,
               logic=logic, writes=writes)


def step_time_us(tables, step_ps, gains=None, updates=800, offset_ps=0.0, logic=None,
                 progress=None):
    """Time to correct a tree-delay step applied after lock.

    It is the end of the first window of eight updates after the step
    whose mean leaf skew has fallen below half the step. gains is
    (Ki, Kp) for the tracking filter during the step, or None for the
    register defaults.
    """
    if logic is None:
        logic = lock_from_reset(tables, offset_ps=offset_ps).logic
    trace = step_response(tables, step_ps, logic, updates, offset_ps, gains)
    count = correction_updates(trace.skew, step_ps, AVERAGE_UPDATES)
    if count is None:
        raise ModelError(f"{tables.corner}: {step_ps} ps step not corrected in {updates} updates")
    if progress:
        progress(f"  {step_ps:g} ps step corrected after {count} updates, "
                 f"lock_lost {bool(trace.lock_lost.any())}")
    return count * UPDATE_US


def step_spread_us(tables, step_ps, gains=None, updates=800, offset_ps=0.0, progress=None):
    """Step times from two locked states whose integrals differ by 1/128 cell.

    The second logic is a copy of the first with its integral and
    accumulator one fraction LSB higher, so only the modulator's path
    differs. This is the spread to expect between model and transistors.
    """
    first = lock_from_reset(tables, offset_ps=offset_ps).logic
    second = copy.deepcopy(first)
    if second.integral >= 4095:
        raise ModelError(f"{tables.corner}: integral at its top, cannot offset by one LSB")
    second.integral += 1
    second.accumulator = min(second.accumulator + 1, 4095)
    times = []
    for logic in (first, second):
        times.append(step_time_us(tables, step_ps, gains, updates, offset_ps, logic=logic,
                                  progress=progress))
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hibskew.model",
                                     description="Loop model figures from line delay tables.")
    parser.add_argument("--tables", required=True, help="tables JSON file")
    parser.add_argument("--offset-ps", type=float, default=0.0, help="detector offset")
    parser.add_argument("--step-ps", type=float, default=None,
                        help="also give the time to correct this tree step")
    parser.add_argument("--step-gains", choices=("track", "acquire"), default="track",
                        help="filter gains during the step (default track)")
    parser.add_argument("--no-bandwidth", action="store_true", help="skip the sine sweep")
    args = parser.parse_args(argv)

    def progress(text):
        print(text, flush=True)

    try:
        tables = LineTables.load(args.tables)
        progress(f"tables {tables.corner}: coarse {tables.coarse_ps[0]:.1f} to "
                 f"{tables.coarse_ps[-1]:.1f} ps, fine range {tables.fine_range_ps():.1f} ps, "
                 f"tree {tables.tree_ps:.1f} ps")
        presets = [tables.handover_cells(coarse) for coarse in range(len(tables.coarse_ps))]
        progress("handover presets over C: H_up {} to {}, H_down {} to {}".format(
            min(p[0] for p in presets), max(p[0] for p in presets),
            min(p[1] for p in presets), max(p[1] for p in presets)))

        progress("lock from reset over one period of tree phases")
        lock, _ = worst_lock_time_us(tables, offset_ps=args.offset_ps, progress=progress)
        print(f"lock_time_us = {lock:.3f}", flush=True)

        if not args.no_bandwidth:
            progress("tracking bandwidth on the largest cell")
            bandwidth = bandwidth_mhz(tables, offset_ps=args.offset_ps, progress=progress)
            print(f"bandwidth_mhz = {bandwidth:.3f}", flush=True)

        if args.step_ps is not None:
            progress(f"tree step of {args.step_ps:g} ps with {args.step_gains} gains")
            gains = None
            if args.step_gains == "acquire":
                acquire = HibskewLogic().read(REGISTER_ACQUIRE_GAINS)
                gains = (acquire & 0x3F, acquire >> 6 & 0x3F)
            step = step_time_us(tables, args.step_ps, gains, offset_ps=args.offset_ps,
                                progress=progress)
            print(f"step_time_us = {step:.3f}", flush=True)
    except (TablesError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
