# Loop model tests on synthetic tables

import math
from pathlib import Path

import numpy as np
import pytest

from hibskew import logic as logic_module
from hibskew import model
from hibskew.logic import HibskewLogic
from hibskew.walk import walk
from hibskew.tables import LineTables

PERIOD = 1250.0
UPDATES_PER_US = 100
CASES = Path(__file__).resolve().parent / "cases" / "tables"
CORNERS = ("tt", "ss", "ff")


def corner_tables(corner):
    return LineTables.load(CASES / f"{corner}.json")


def negative_cell_tables():
    """The tt tables with the cell from m = 16 to 17 stepping back by 3 ps."""
    tables = corner_tables("tt")
    tables.fine_ps[18] = tables.fine_ps[17] - 3.0
    return tables


def place_lock(tables, coarse, fine_f):
    """Move the tree so that the lock point sits at (coarse, F) with d = 0."""
    line = tables.coarse_ps[coarse] + tables.fine_at(fine_f + 1)
    tables.tree_ps = math.ceil((line + tables.tree_ps) / PERIOD) * PERIOD - line
    return tables


def lock_at_preset(tables, coarse, fine_f, updates=400):
    """Lock from a preset at (coarse, F) with the tables' own handover presets."""
    h_up, h_down = (min(h, 31) for h in tables.handover_cells(coarse))
    writes = [(0, 3, h_up | h_down << 5)]
    writes += [(update + 1, address, data)
               for update, address, data in model.preset_writes(coarse, fine_f)]
    trace = model.run(tables, updates, writes=writes)
    assert trace.locked[-1], f"no lock at the preset C {coarse} F {fine_f}"
    return trace.logic


def tt_tables():
    return LineTables.synthetic(corner="tt")


def ss_tables(tree_ps=700.0):
    return LineTables.synthetic(corner="ss", coarse_step_ps=170.0, code0_ps=400.0, tree_ps=tree_ps)


def ff_tables():
    return LineTables.synthetic(corner="ff", coarse_step_ps=90.0, code0_ps=190.0, tree_ps=380.0)


def handovers(trace):
    return np.nonzero(np.diff(trace.C))[0] + 1


class ScriptedLogic:
    """Stand-in logic that walks its pins through a fixed list of codes."""

    def __init__(self, codes):
        self.codes = codes
        self.index = 0
        self.samples = []
        self.locked = self.lock_lost = self.search_failed = False
        self.state = "TRACK"

    @property
    def coarse_code(self):
        return self.codes[self.index][0]

    @property
    def fine_m(self):
        return self.codes[self.index][1]

    def write(self, address, data):
        pass

    def step(self, early):
        self.samples.append(early)
        self.index += 1


def test_detector_samples_codes_on_the_pins():
    # Skew at (3, 28) is just late and at (3, 27) early on the nominal tables
    print("decisions taken from the codes on the pins before each edge")
    tables = tt_tables()
    codes = [(3, 28), (3, 27), (4, 0), (3, 28), (2, 34)]
    logic = ScriptedLogic(codes + [(0, 0)])
    trace = model.run(tables, len(codes), logic=logic)
    expected = [tables.delay_ps(c, m) for c, m in codes]
    skews = [((delay + PERIOD / 2) % PERIOD) - PERIOD / 2 for delay in expected]
    print(f"skews {np.round(trace.skew, 2)}")
    assert list(trace.C) == [c for c, _ in codes]
    assert np.allclose(trace.skew, skews)
    assert logic.samples == [skew < 0 for skew in trace.skew]
    assert logic.samples == [False, True, False, False, True]


def test_decision_reaches_line_two_updates_later():
    # Flip one sampled decision and find the first edge at which the pins differ
    print("latency from a sampled decision to the codes on the pins")
    tables = tt_tables()
    logic = model.lock_from_reset(tables).logic
    delays = []
    for start in range(64):
        flipped = model.copy.deepcopy(logic)
        kept = model.copy.deepcopy(logic)
        flipped.step(True)
        kept.step(False)
        for edge in range(1, 6):
            flipped.step(False)
            kept.step(False)
            if (flipped.coarse_code, flipped.fine_m) != (kept.coarse_code, kept.fine_m):
                delays.append(edge)
                break
        logic.step(start % 2 == 0)
    print(f"pins first differ {sorted(set(delays))} edges after the sampling edge, "
          f"in {len(delays)} of 64 cases")
    assert delays and min(delays) == 2


@pytest.mark.parametrize("name, tables", [("tt", tt_tables()), ("ss", ss_tables()),
                                          ("ff", ff_tables())])
def test_lock_from_reset_within_limit(name, tables):
    print(f"lock from reset on synthetic {name} tables")
    lock = model.lock_time_us(tables)
    print(f"{name}: lock_time_us = {lock:.2f}")
    assert lock < 10.0


@pytest.mark.parametrize("fraction", [0.05, 0.45, 0.55, 0.95])
def test_two_phase_search_from_late_start(fraction):
    # hibskew design review, fault 3: the shortest delay lies past a lock point
    tables = ss_tables()
    tables.tree_ps = (1 + fraction) * PERIOD - tables.coarse_ps[0]
    shortest = tables.delay_ps(0, 0)
    print(f"ss-like tables, shortest delay {shortest:.1f} ps = T + {fraction} T, "
          f"skew {model.leaf_skew_ps(shortest):+.1f} ps")
    trace = model.run(tables, 1000)
    index = model.lock_index(trace)
    print(f"search_failed {trace.search_failed.any()}, locked from update {index}, "
          f"C {trace.C[-1]} m {trace.m[-1]}, delay {trace.line[-1] + tables.tree_ps:.1f} ps")
    assert not trace.search_failed.any()
    assert index is not None and trace.time_us(index) < 10.0
    assert abs(trace.skew[-64:].mean()) < 2 * tables.cell_ps(int(trace.m[-1]))


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_ramp_1ps_per_us_across_two_coarse_boundaries(slope):
    # hibskew design review, fault 1: nonuniform cells at fine over coarse of 1.5
    tables = LineTables.synthetic(fine_range_ratio=1.5)
    locked = model.lock_from_reset(tables)
    print(f"ramp {slope:+} ps/us from C {locked.C[-1]} m {locked.m[-1]}")
    trace = model.run(tables, 28000, logic=locked.logic,
                      tree_ps=lambda k: tables.tree_ps + slope * k / UPDATES_PER_US)
    points = handovers(trace)
    steps = np.diff(trace.C)[points - 1]
    print(f"handovers at updates {list(points)}, C {trace.C[0]} to {trace.C[-1]}")
    assert len(points) >= 2
    assert np.all(steps == -math.copysign(1, slope))
    assert not trace.lock_lost.any()

    # Expect the lock back within 2 us of each handover
    for point in points:
        after = trace.locked[point:point + 200]
        print(f"  handover at {point}: locked low for {np.count_nonzero(~after)} of the next "
              f"200 updates")
        assert len(after) < 200 or after[-1]
    assert trace.locked[-1]


def test_ramp_1ps_per_us_keeps_locked_asserted():
    # Load the tables' handover presets, as for a corner other than the reset presets'
    tables = LineTables.synthetic(fine_range_ratio=1.5)
    h_up, h_down = tables.handover_cells(3)
    locked = model.lock_from_reset(tables)
    trace = model.run(tables, 28000, logic=locked.logic, writes=[(0, 3, h_up | h_down << 5)],
                      tree_ps=lambda k: tables.tree_ps + k / UPDATES_PER_US)
    drops = np.count_nonzero(np.diff(trace.locked.astype(int)) < 0)
    print(f"locked deasserted {drops} times in 280 us, "
          f"{np.count_nonzero(~trace.locked)} of {len(trace)} updates unlocked")
    assert trace.locked.all()


@pytest.mark.parametrize("name, tables", [("tt", tt_tables()), ("ff", ff_tables())])
@pytest.mark.parametrize("step", [40.0, -40.0])
def test_tree_step_after_lock_keeps_lock_lost_low(name, tables, step):
    # hibskew design review, fault 8
    print(f"{step:+} ps tree step on synthetic {name} tables with tracking gains")
    locked = model.lock_from_reset(tables)
    trace = model.step_response(tables, step, locked.logic, updates=800)
    count = model.correction_updates(trace.skew, step, model.AVERAGE_UPDATES)
    print(f"corrected after {count} updates, lock_lost {trace.lock_lost.any()}, "
          f"locked at end {trace.locked[-1]}")
    assert count is not None
    assert not trace.lock_lost.any()
    assert trace.locked[-1]


@pytest.mark.parametrize("fraction", [0.08, -0.48])
def test_line_too_short_sets_search_failed(fraction):
    # Range of 15 steps of 30 ps plus the fine line, 498 ps, holds no lock point
    tables = LineTables.synthetic(coarse_step_ps=30.0, code0_ps=250.0)
    tables.tree_ps = (1 + fraction) * PERIOD - tables.coarse_ps[0]
    print(f"range {tables.range_ps():.0f} ps from skew {model.leaf_skew_ps(tables.delay_ps(0, 0)):+.0f} ps")
    trace = model.run(tables, 1000)
    failed = np.nonzero(trace.search_failed)[0]
    print(f"search_failed from update {failed[0] if len(failed) else None}, state {trace.state[-1]}")
    assert trace.search_failed[-1]
    assert trace.state[-1] == "FAILED"
    assert not trace.locked.any()


def test_drift_past_range_end_sets_lock_lost_faster_ramp_5ps_per_us():
    # The 1 ps/us ramp would need 60000 updates to reach C = 0 here
    tables = tt_tables()
    locked = model.lock_from_reset(tables)
    print(f"tree ramp of +5 ps/us from C {locked.C[-1]} m {locked.m[-1]}")
    trace = model.run(tables, 12000, logic=locked.logic,
                      tree_ps=lambda k: tables.tree_ps + 5.0 * k / UPDATES_PER_US)
    lost = np.nonzero(trace.lock_lost)[0]
    assert len(lost), "lock_lost never asserted"
    first = int(lost[0])
    print(f"lock_lost at update {first} with C {trace.C[first]} m {trace.m[first]}")
    assert trace.C[first] == 0
    assert trace.m[first] <= 2


@pytest.mark.parametrize("gains", [None, (16, 8)], ids=["tracking", "acquisition"])
def test_step_response_spread_from_codes_one_lsb_apart(gains):
    # hibskew design review, fault 4
    tables = tt_tables()
    times = model.step_spread_us(tables, 40.0, gains=gains)
    spread = abs(times[1] - times[0])
    print(f"40 ps step, {'tracking' if gains is None else 'acquisition'} gains: "
          f"{times[0]:.2f} us and {times[1]:.2f} us, spread {spread:.2f} us "
          f"({100 * spread / min(times):.0f}%)")
    assert all(0 < time < 8 for time in times)


def test_sine_gain_known_answer():
    print("gain fit on a 0.5 MHz sine of 7 ps against 20 ps")
    line = [300.0 + 7.0 * math.sin(2 * math.pi * 0.5 * 0.01 * k + 0.3) for k in range(800)]
    gain = model.sine_gain(line, 200, 0.5, 20.0)
    print(f"gain {gain:.4f}")
    assert gain == pytest.approx(0.35, abs=1e-3)
    assert model.sine_gain(line, 200, 1.0, 20.0) < 0.01


@pytest.mark.parametrize("name, tables", [("tt", tt_tables()), ("ss", ss_tables())])
def test_tracking_bandwidth_below_limit(name, tables):
    print(f"bandwidth on synthetic {name} tables")
    bandwidth = model.bandwidth_mhz(tables, progress=print)
    print(f"{name}: bandwidth_mhz = {bandwidth:.3f}")
    assert 0.05 < bandwidth < 1.0


def test_command_line(tmp_path, capsys):
    print("command line on saved synthetic ff tables")
    path = tmp_path / "ff.json"
    ff_tables().save(path)
    assert model.main(["--tables", str(path), "--step-ps", "27", "--step-gains", "acquire"]) == 0
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    print(figures)
    assert 0 < float(figures["lock_time_us"]) < 10
    assert 0 < float(figures["bandwidth_mhz"]) < 1
    assert float(figures["step_time_us"]) > 0


def test_command_line_fails_on_missing_tables(tmp_path, capsys):
    print("command line on a missing tables file")
    assert model.main(["--tables", str(tmp_path / "absent.json")]) == 1
    assert "cannot read tables" in capsys.readouterr().err


class LockAt:
    """Stand-in logic whose locked output rises at one update and stays."""

    def __init__(self, update):
        self.update = update
        self.reset()

    def reset(self):
        self.edges = 0
        self.coarse_code, self.fine_m = 3, 17
        self.locked = self.lock_lost = self.search_failed = False
        self.state = "TRACK"

    def write(self, address, data):
        pass

    def step(self, early):
        self.edges += 1
        self.locked = self.edges > self.update


@pytest.mark.parametrize("update", [37, 450])
def test_lock_time_known_answer(update, monkeypatch):
    # Locked first seen after the edge that ends update k is (k + 1) * 10 ns from reset
    print(f"stand-in logic locked from update {update}")
    monkeypatch.setattr(model, "HibskewLogic", lambda: LockAt(update))
    time = model.lock_time_us(tt_tables(), updates=1000)
    print(f"lock_time_us = {time}")
    assert time == pytest.approx((update + 1) / UPDATES_PER_US)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_lock_time_takes_the_longest_phase(order, monkeypatch):
    print(f"stand-in lock times {order} over the tree phases")
    tables = tt_tables()
    phases = model.tree_phases(tables, 4)
    times = [1.5, 2.5, 7.25, 4.0] if order == "rising" else [7.25, 4.0, 2.5, 1.5]
    lookup = dict(zip(phases, times))
    monkeypatch.setattr(model, "lock_time_us", lambda tables, **options: lookup[options["tree_ps"]])
    worst, results = model.worst_lock_time_us(tables, phases=4)
    print(f"worst {worst} of {results}")
    assert worst == 7.25
    assert [tree for tree, _ in results] == phases
    assert phases[1] - phases[0] == pytest.approx(PERIOD / 4)


def test_worst_lock_time_fails_on_a_phase_without_lock():
    # Range of 15 steps of 30 ps holds no lock point at any phase
    tables = LineTables.synthetic(coarse_step_ps=30.0)
    with pytest.raises(model.ModelError):
        model.worst_lock_time_us(tables, phases=2)


@pytest.mark.parametrize("corner", CORNERS + ("-3 ps cell",))
def test_lock_from_reset_at_every_tree_phase(corner):
    # hibskew design review of the first closed loop, fault L6
    tables = negative_cell_tables() if corner == "-3 ps cell" else corner_tables(corner)
    if corner == "-3 ps cell":
        assert tables.cell_ps(16) == pytest.approx(-3.0)
    print(f"lock from reset over 16 tree phases on the {corner} tables")
    worst, results = model.worst_lock_time_us(tables, phases=16, updates=1300, hold=200,
                                              progress=print)
    print(f"{corner}: worst lock time {worst:.2f} us")
    assert worst < 10.0


def ramp_case(tables, coarse, fine_f, slope, updates):
    logic = lock_at_preset(place_lock(tables, coarse, fine_f), coarse, fine_f)
    trace = model.run(tables, updates, logic=logic,
                      tree_ps=lambda k: tables.tree_ps + slope * k / UPDATES_PER_US)
    points = handovers(trace)
    print(f"C {trace.C[0]} to {trace.C[-1]}, handovers at {list(points)}, "
          f"unlocked for {np.count_nonzero(~trace.locked)} updates, H {logic.H_up} {logic.H_down}")
    return trace, points


@pytest.mark.parametrize("ratio", [1.33, 1.2])
@pytest.mark.parametrize("slope, coarse, fine_f", [(-1.0, 6, 28), (1.0, 8, 3)],
                         ids=["upwards", "downwards"])
def test_ramp_at_low_fine_over_coarse(ratio, slope, coarse, fine_f):
    # hibskew design review of the first closed loop, fault L4
    print(f"1 ps/us ramp at fine over coarse {ratio}, slope {slope:+}")
    tables = LineTables.synthetic(fine_range_ratio=ratio)
    trace, points = ramp_case(tables, coarse, fine_f, slope, 5000)
    assert len(points) == 1
    assert trace.locked.all() and not trace.lock_lost.any()


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("slope", [-1.0, 1.0])
def test_ramp_with_corner_tables(corner, slope):
    # Start three cells short of the threshold the ramp drives towards
    tables = corner_tables(corner)
    coarse, fine_f = (5, 27) if slope < 0 else (8, 4)
    print(f"1 ps/us ramp on the {corner} tables, slope {slope:+}")
    trace, points = ramp_case(tables, coarse, fine_f, slope, 6000)
    assert len(points) == 1
    assert trace.locked.all() and not trace.lock_lost.any()


@pytest.mark.parametrize("step", [-40.0, -150.0])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_step_at_top_then_ramp(corner, step):
    # hibskew design review of the first closed loop, fault L5
    tables = place_lock(corner_tables(corner), 6, 29)
    table_h = {coarse: tables.handover_cells(coarse) for coarse in range(16)}
    logic = lock_at_preset(tables, 6, 29)
    settle = 1500

    def tree(k):
        return tables.tree_ps + step - max(k - settle, 0) / UPDATES_PER_US

    print(f"{step:+} ps tree step at C 6 F 29 on the {corner} tables, then -1 ps/us")
    trace = model.run(tables, 16000, logic=logic, tree_ps=tree)
    points = handovers(trace)
    late = points[points > settle]
    print(f"handovers at {list(points)}, H {logic.H_up} {logic.H_down}")
    assert len(late), "no handover during the ramp"
    for name, value, index in (("H_up", logic.H_up, 0), ("H_down", logic.H_down, 1)):
        table = min(table_h[int(trace.C[late[0] - 1])][index], 31)
        print(f"{name} {value}, table {table}")
        assert abs(value - table) <= 2
    mean = np.convolve(trace.skew[late[0]:], np.ones(8) / 8, "valid")
    print(f"worst 8-update mean skew after the ramp's handover {np.abs(mean).max():.1f} ps")
    assert np.abs(mean).max() < 20.0


@pytest.mark.parametrize("corner", CORNERS)
def test_handover_in_step_slew_leaves_h(corner):
    # hibskew design review of the corners and the drawn line, fault G7
    tables = place_lock(corner_tables(corner), 6, 29)
    tables.tree_ps -= tables.cell_ps(30) / 2
    logic = lock_at_preset(tables, 6, 29)
    presets = (logic.H_up, logic.H_down)
    print(f"{corner}: locked at C {logic.coarse} F {logic.F} with I {logic.integral}, H {presets}")
    assert (logic.coarse, logic.F) == (6, 29) and logic.integral >= 3770

    # Step the tree by -40 ps, past the handover and on to the next dithered windows
    trace = model.run(tables, 600, logic=logic, tree_ps=tables.tree_ps - 40.0)
    points = handovers(trace)
    print(f"-40 ps step: handovers at {list(points)}, locked up to them "
          f"{bool(trace.locked[:points[0]].all()) if len(points) else None}, "
          f"locked at the end {trace.locked[-1]}, H {logic.H_up} {logic.H_down}")
    assert len(points) == 1 and trace.C[points[0]] == 7
    assert trace.locked[:points[0]].all() and trace.locked[-1]
    assert (logic.H_up, logic.H_down) == presets


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("error", [3, -3], ids=["short", "long"])
def test_ramp_handover_in_lock_corrects_h(corner, error):
    # A handover in steady dithered tracking still moves H_up by 2 cells towards the table
    tables = place_lock(corner_tables(corner), 6, 28)
    table_up, table_down = (min(h, 31) for h in tables.handover_cells(6))
    preset = table_up - error
    writes = [(0, 3, preset | table_down << 5)]
    writes += [(update + 1, address, data)
               for update, address, data in model.preset_writes(6, 28)]
    logic = model.run(tables, 400, writes=writes).logic
    assert logic.locked and logic.H_up == preset

    trace = model.run(tables, 3000, logic=logic,
                      tree_ps=lambda k: tables.tree_ps - k / UPDATES_PER_US)
    points = handovers(trace)
    print(f"{corner}: -1 ps/us ramp, handovers at {list(points)}, "
          f"H_up {preset} -> {logic.H_up}, table {table_up}")
    assert len(points) == 1 and trace.locked[-1]
    assert logic.H_up == preset + (2 if error > 0 else -2)


def test_range_of_1_35_ns_locks_at_the_last_coarse_code():
    # hibskew design review of the first closed loop, fault L12
    tables = LineTables.synthetic(coarse_step_ps=1350.0 / 16.5, fine_range_ratio=1.5)
    tables.tree_ps = 1.01 * PERIOD - tables.coarse_ps[0]
    print(f"range {tables.range_ps():.1f} ps, shortest delay 0.01 T past a lock point")
    trace = model.run(tables, 1300)
    index = model.lock_index(trace)
    print(f"search_failed {trace.search_failed.any()}, locked from update {index} at "
          f"C {trace.C[-1]} m {trace.m[-1]}")
    assert tables.range_ps() == pytest.approx(1350.0)
    assert not trace.search_failed.any()
    assert index is not None and trace.time_us(index) < 10.0
    assert trace.C[-1] == 15


def test_locked_drops_only_after_two_failing_windows():
    print("cycle model locked on alternating decisions, then one and two windows of early")
    logic = HibskewLogic()
    for address, data in ((2, 40 | 20 << 6), (4, 5 | 16 << 4), (0, 0x7)):
        logic.write(address, data)
        logic.step(False)
    for index in range(200):
        logic.step(index % 2 == 0)
    assert logic.locked

    # Push F up by more than 3 codes within one window, then alternate again
    while logic.lock_count != 0:
        logic.step(logic.lock_count % 2 == 0)
    for _ in range(16):
        logic.step(True)
    verdicts = [logic.window_locked]
    for index in range(17):
        logic.step(index % 2 == 0)
    print(f"after one failing window: verdict {verdicts[0]}, locked {logic.locked}")
    assert verdicts == [False] and logic.locked

    # Two failing windows in a row drop it
    while logic.lock_count != 0:
        logic.step(logic.lock_count % 2 == 0)
    for _ in range(33):
        logic.step(False)
    print(f"after two failing windows: locked {logic.locked}")
    assert not logic.locked


def test_bandwidth_at_the_slewing_limit():
    # A slewing bang-bang loop falls to -3 dB at 0.287 S/A, with S the integral's slew
    tables = LineTables.synthetic(nonuniform=False)
    cell = tables.cell_ps(10)
    slew = 3 / 128 * cell * UPDATES_PER_US
    expected = 0.287 * slew / 20.0
    bandwidth = model.bandwidth_mhz(tables, frequencies=(0.1, 0.2, 0.4), progress=print)
    print(f"uniform {cell:.2f} ps cells, slew {slew:.2f} ps/us: bandwidth {bandwidth:.3f} MHz, "
          f"slewing limit {expected:.3f} MHz")
    assert bandwidth == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("corner_mhz", [0.3, 1.2])
def test_bandwidth_finds_the_3_db_point(corner_mhz, monkeypatch):
    print(f"first-order stand-in response with its corner at {corner_mhz} MHz")

    def response(tables, frequency, *args, **options):
        return 1 / math.sqrt(1 + (frequency / corner_mhz) ** 2)

    monkeypatch.setattr(model, "sine_response", response)
    bandwidth = model.bandwidth_mhz(tt_tables())
    print(f"bandwidth {bandwidth:.4f} MHz")
    assert bandwidth == pytest.approx(corner_mhz, rel=0.05)


@pytest.mark.parametrize("order", ["growing", "shrinking"])
def test_largest_cell_point_takes_the_largest_cell(order):
    tables = LineTables.synthetic()
    if order == "shrinking":
        steps = [tables.fine_ps[m + 1] - tables.fine_ps[m] for m in range(1, 35)]
        fine = [tables.fine_ps[0], 0.0]
        for step in reversed(steps):
            fine.append(fine[-1] + step)
        tables = LineTables("tt", tables.coarse_ps, fine, tables.tree_ps)
    coarse, fine_m, tree = model.largest_cell_point(tables)
    usable = [m for m in range(3, 29)
              if tables.fine_at(3) + 20 <= (tables.fine_at(m) + tables.fine_at(m + 1)) / 2
              <= tables.fine_at(29) - 20]
    largest = max(usable, key=tables.cell_ps)
    print(f"{order} cells: picked m {fine_m} ({tables.cell_ps(fine_m):.2f} ps), "
          f"usable m {usable[0]} to {usable[-1]}")
    assert fine_m == largest
    assert tables.cell_ps(fine_m) > tables.cell_ps(usable[0] if order == "growing" else usable[-1])
    skew = model.leaf_skew_ps(tables.delay_ps(coarse, fine_m, tree)
                              + tables.cell_ps(fine_m) / 2)
    assert skew == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("offset", [10.0, -10.0])
def test_detector_offset_moves_the_mean_skew(offset):
    # A detector that reads early below -offset moves the leaf by -offset, within one 2.8 ps cell
    tables = LineTables.synthetic(nonuniform=False, coarse_step_ps=60.0)
    means = []
    for applied in (0.0, offset):
        logic = model.lock_from_reset(tables, offset_ps=applied).logic
        means.append(model.run(tables, 512, offset_ps=applied, logic=logic).skew.mean())
    print(f"mean skew {means[0]:+.2f} ps without offset, {means[1]:+.2f} ps with {offset:+} ps")
    assert math.copysign(1, means[1]) == -math.copysign(1, offset)
    assert means[1] - means[0] == pytest.approx(-offset, abs=3.0)


def test_preset_fraction():
    print("preset restart at C 4, F 20 and fraction 127 with the dither off")
    tables = tt_tables()
    writes = model.preset_writes(4, 20, dither=False, fraction=127)
    trace = model.run(tables, 2, writes=writes)
    logic = trace.logic
    while logic.walking:
        logic.step(False)
    assert logic.read(4) == 4 | 20 << 4 | 127 << 9
    assert logic.state == "ACQUIRE" and logic.coarse == 4
    assert logic.integral == logic.accumulator == 20 * 128 + 127
    with pytest.raises(model.ModelError):
        model.preset_writes(4, 20, fraction=128)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("fraction", [0.2, 0.5, 0.8])
def test_lock_point_inside_the_lowest_cell(corner, fraction):
    # The accumulator reaches m = 1 at its lowest, so a lock point between m = 0 and 1 at C = 0 can only be
    # held one period further out, where the search must find it.
    tables = corner_tables(corner)
    cell = tables.fine_at(1) - tables.fine_at(0)
    tree = tables.period_ps - tables.coarse_ps[0] - fraction * cell
    print(f"{corner}: lock point {fraction:.1f} of the lowest cell above C = 0, m = 0 (tree {tree:.1f} ps)")
    lock = model.lock_time_us(tables, updates=1300, tree_ps=tree, hold=200)
    trace = model.run(tables, 1300, tree_ps=tree)
    print(f"{corner}: locked after {lock:.2f} us at C {trace.C[-1]} m {trace.m[-1]}")
    assert lock < 10.0
    assert trace.C[-1] > 0


def test_given_decisions_replace_the_detector_only_where_given():
    tables = place_lock(corner_tables("tt"), 5, 16)
    own = model.run(tables, 60)
    early = {k: bool(own.early[k]) for k in range(60)}
    assert list(model.run(tables, 60, decisions=early).m) == list(own.m)
    # every decision late: the loop walks the line down, unlike its own run
    late = model.run(tables, 60, decisions={k: False for k in range(60)})
    assert not any(late.early)
    assert list(late.m) != list(own.m)
    with pytest.raises(model.ModelError):
        model.run(tables, 60, decisions={60: True})
    with pytest.raises(model.ModelError):
        model.run(tables, 60, decisions={-1: True})


def place_fraction(tables, coarse, exact):
    """Move the tree so that the skew crosses zero at the fractional fine code exact."""
    low = int(math.floor(exact))
    fine = tables.fine_at(low) + (exact - low) * tables.cell_ps(low)
    line = tables.coarse_ps[coarse] + fine
    tables.tree_ps = math.ceil((line + tables.tree_ps) / PERIOD) * PERIOD - line
    return tables


# The restart walks from the search's codes to the preset in one update after the restart's own
# for every move
WALK_UPDATES = len(walk((0, 0), (5, 17), 23, 22))
LATE_START = {update: False for update in range(4 + WALK_UPDATES)}


def trapped_start(updates):
    """The dithered start at F 17, fraction 88, with a late first decision and the lock point at m 20.07.

    The decisions of the two register writes, the walk, the first update and the first update on the
    preset codes read late, as the loop bench's burst and a slow first leaf edge give them."""
    tables = place_fraction(corner_tables("tt"), 5, 20.07)
    late = {update: early for update, early in LATE_START.items() if update < updates}
    trace = model.run(tables, updates, writes=model.preset_writes(5, 17, fraction=88), decisions=late)
    return tables, trace


def acquisition_windows(updates):
    """Sign changes and integral span of every whole acquisition window of the trapped start.

    Also returns the codes, integral, modulator state and decisions after every update."""
    tables, trace = trapped_start(2)
    logic, windows, states = trace.logic, [], []
    changes, low, high = 0, 4095, 0
    for update in range(2, updates):
        old = model.copy.copy(logic)
        model.run(tables, 1, logic=logic, decisions={0: False} if update in LATE_START else None)
        states.append((logic.fine_m, logic.integral, logic.s1, logic.s2, logic.c2_previous,
                       logic.early_q, logic.early_previous))
        if old.state != "ACQUIRE":
            continue
        if old.acquire_count == 0:
            changes, low, high = 0, 4095, 0
        changes += old.early_q != old.early_previous
        low, high = min(low, old.integral), max(high, old.integral)
        if old.acquire_count == 7:
            windows.append((changes, high - low))
    return logic, windows, states


def test_trapped_start_cycles_under_the_four_change_rule(monkeypatch):
    # hibskew design review of the first closed loop, fault M1
    tables = place_fraction(corner_tables("tt"), 5, 20.07)
    assert model.leaf_skew_ps(tables.delay_ps(5, 20)) < 0 < model.leaf_skew_ps(tables.delay_ps(5, 21))
    print("four-change rule alone on the trapped start")
    monkeypatch.setattr(logic_module, "CYCLE_CHANGES", logic_module.ACQUIRE_WINDOW + 1)
    logic, windows, states = acquisition_windows(400 + WALK_UPDATES)
    print(f"state {logic.state} after 400 updates, {len(windows)} windows, "
          f"changes and spans {windows[:6]} ...")
    assert logic.state == "ACQUIRE" and len(windows) >= 45
    assert windows[0][0] < 4 and {changes for changes, _ in windows[1:]} == {2, 3}
    assert all(span <= 128 for _, span in windows)

    # Expect the codes and the modulator state to repeat every 6 updates
    cycle = states[-6:]
    print(f"last codes {[state[0] for state in cycle]}")
    assert sorted(state[0] for state in cycle) == [20, 20, 20, 21, 21, 21]
    assert all(states[-1 - index] == states[-7 - index] == states[-13 - index] for index in range(6))
    assert states[-1] != states[-2]


def test_trapped_start_reaches_tracking():
    print("bounded limit cycle rule on the trapped start")
    tables, trace = trapped_start(300)
    track = trace.state.index("TRACK") if "TRACK" in trace.state else None
    index = model.lock_index(trace)
    print(f"TRACK from update {track}, locked from update {index}, "
          f"mean skew over the last 64 {trace.skew[-64:].mean():+.2f} ps")
    assert track is not None and track - WALK_UPDATES < 44
    assert index is not None and index - WALK_UPDATES <= 60
    assert abs(trace.skew[-64:].mean()) < tables.cell_ps(20)


def scripted_window(ki, decisions):
    """State after one acquisition window on scripted decisions from a preset with the dither off."""
    logic = HibskewLogic()
    for address, data in ((1, ki | 8 << 6), (4, 5 | 16 << 4)):
        logic.write(address, data)
        logic.step(decisions[0])
    logic.write(0, 0x6)
    logic.step(decisions[0])
    while logic.walking:
        logic.step(decisions[0])
    for early in decisions[1:]:
        logic.step(early)
    logic.step(decisions[-1])
    return logic


E, L = True, False


@pytest.mark.parametrize("ki, pattern, passes", [
    (32, (E, E, E, E, L, L, L, E), True),
    (32, (L, L, L, L, E, E, E, L), True),
    (33, (E, E, E, E, L, L, L, E), False),
    (33, (L, L, L, L, E, E, E, L), False),
    (16, (E, E, E, E, L, L, L, L), False),
    (40, (E, E, E, E, L, E, L, E), True),
], ids=["span 128 rising", "span 128 falling", "span 132 rising", "span 132 falling",
        "one change", "four changes wide"])
def test_acquisition_window_verdict(ki, pattern, passes):
    # Two changes pass only with the integral within 128, four pass at any span
    logic = scripted_window(ki, pattern)
    changes = sum(a != b for a, b in zip(pattern, pattern[1:]))
    print(f"Ki {ki}, {changes} changes, span {4 * ki}: state {logic.state}")
    assert logic.state == ("TRACK" if passes else "ACQUIRE")
