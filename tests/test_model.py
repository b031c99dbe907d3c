# Loop model tests on synthetic tables

import math

import numpy as np
import pytest

from hibskew import model
from hibskew.tables import LineTables

PERIOD = 1250.0
UPDATES_PER_US = 100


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


@pytest.mark.xfail(strict=True, reason="the lock detector needs four sign changes in 16 updates, "
                   "and while the lock point sits within a few percent of a cell of one code "
                   "the dither leaves that code rarely, so locked drops for single windows "
                   "during a slow ramp (also after each handover, when F jumps)")
def test_ramp_1ps_per_us_keeps_locked_asserted():
    tables = LineTables.synthetic(fine_range_ratio=1.5)
    locked = model.lock_from_reset(tables)
    trace = model.run(tables, 28000, logic=locked.logic,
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
