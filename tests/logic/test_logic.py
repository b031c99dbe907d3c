# Closed-loop testbench of hibskew_logic

import copy
import itertools
import math
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hibskew import logic as logic_module  # noqa: E402
from hibskew.logic import HibskewLogic, handover_estimate, limited_correction  # noqa: E402
from hibskew.tables import LineTables, leaf_skew_ps  # noqa: E402
from hibskew.walk import walk  # noqa: E402

CLOCK_NS = 10
PERIOD_PS = 1250.0
LOCK_LIMIT = 1000
RAMP_PS_PER_UPDATE = 0.01
CASES = ROOT / "tests" / "cases" / "tables"
CORNERS = ("tt", "ss", "ff")


def quiet_inputs(dut):
    """Drive the decision and the register port to 0."""
    dut.early.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0


class Mismatch(AssertionError):
    pass


def thermometer_count(value, name):
    count = bin(value).count("1")
    if value != (1 << count) - 1:
        raise AssertionError(f"{name} = {value:#x} is not a thermometer code")
    return count


def tables_with_lock_at(coarse, fine_f, **synthetic):
    """Synthetic tables whose lock point sits at (coarse, F) with d = 0."""
    tables = LineTables.synthetic(**synthetic)
    line_ps = tables.coarse_ps[coarse] + tables.fine_at(fine_f + 1)
    tables.tree_ps = 2 * PERIOD_PS - line_ps
    return tables


def tables_with_start(fraction, **synthetic):
    """Synthetic tables whose shortest delay lies fraction * T past a lock point."""
    tables = LineTables.synthetic(**synthetic)
    tables.tree_ps = (1.0 + fraction) * PERIOD_PS - tables.coarse_ps[0]
    return tables


def corner_tables(corner):
    return LineTables.load(CASES / f"{corner}.json")


def negative_cell_tables():
    """The tt tables with the cell from m = 16 to 17 stepping back by 3 ps."""
    tables = corner_tables("tt")
    tables.fine_ps[18] = tables.fine_ps[17] - 3.0
    tables.corner = "tt, -3 ps cell"
    return tables


def place_lock(tables, coarse, fine_f):
    """Move the tree so that the lock point sits at (coarse, F) with d = 0."""
    line_ps = tables.coarse_ps[coarse] + tables.fine_at(fine_f + 1)
    multiple = math.ceil((line_ps + tables.tree_ps) / PERIOD_PS)
    tables.tree_ps = multiple * PERIOD_PS - line_ps
    return tables


def table_presets(tables, coarse):
    h_up, h_down = tables.handover_cells(coarse)
    return min(h_up, 31), min(h_down, 31)


class Loop:
    """The logic under test, its cycle model and the line plant."""

    def __init__(self, dut, tables, offset_ps=0.0, label="loop"):
        self.dut = dut
        self.tables = tables
        self.tree_ps = tables.tree_ps
        self.offset_ps = offset_ps
        self.label = label
        self.model = HibskewLogic()
        self.edges = 0
        self.history = []
        self.previous_odd = None
        self.odd_checks = 0
        self.odd_leads = 0

    def log(self, text):
        self.dut._log.info(f"{self.label}: {text}")

    async def reset(self):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.rst_n.value = 0
        quiet_inputs(dut)
        await Timer(3 * CLOCK_NS, unit="ns")
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1

        # Let the release pass the two-flop synchroniser
        for _ in range(2):
            await RisingEdge(dut.clk)
        await ReadOnly()
        self.model.reset()
        self.edges = 0
        self.history = []
        self.compare(0)
        self.previous_odd = int(self.dut.coarse_odd.value)
        assert self.previous_odd == 0, f"{self.label}: coarse_odd is 1 after reset"

    def codes(self):
        coarse = thermometer_count(int(self.dut.coarse_sel.value), "coarse_sel")
        cells = thermometer_count(int(self.dut.fine_en.value), "fine_en")
        return coarse, 34 - cells

    def skew_ps(self):
        coarse, fine_m = self.codes()
        delay = self.tables.delay_ps(coarse, fine_m, self.tree_ps)
        return leaf_skew_ps(delay, self.tables.period_ps)

    def compare(self, address):
        dut, model = self.dut, self.model
        checks = (
            ("coarse_sel", dut.coarse_sel, model.coarse_sel),
            ("fine_en", dut.fine_en, model.fine_en),
            ("coarse_odd", dut.coarse_odd, model.coarse_odd),
            ("line_clear", dut.line_clear, 0),
            ("locked", dut.locked, int(model.locked)),
            ("lock_lost", dut.lock_lost, int(model.lock_lost)),
            ("search_failed", dut.search_failed, int(model.search_failed)),
            (f"reg_rdata[{address}]", dut.reg_rdata, model.read(address)),
            ("integral", dut.integral, model.integral),
            ("accumulator", dut.accumulator, model.accumulator),
            ("integral_min", dut.integral_min, model.integral_min),
            ("integral_max", dut.integral_max, model.integral_max),
        )
        for name, handle, expected in checks:
            value = handle.value
            if not value.is_resolvable:
                raise Mismatch(f"{self.label}, edge {self.edges}: {name} = {value} is unknown")
            if int(value) != expected:
                raise Mismatch(f"{self.label}, edge {self.edges}: {name} is {int(value):#x} "
                               f"in RTL and {expected:#x} in the model (state {model.state})")

    async def step(self, write=None, early=None):
        dut = self.dut
        skew = self.skew_ps()
        if early is None:
            early = skew + self.offset_ps < 0

        # Drive the inputs half a cycle ahead of the edge
        await FallingEdge(dut.clk)
        dut.early.value = int(early)
        if write is None:
            address = self.edges % 8
            dut.reg_write.value = 0
        else:
            address, data = write
            dut.reg_write.value = 1
            dut.reg_wdata.value = data
            self.model.write(address, data)
        dut.reg_addr.value = address

        await RisingEdge(dut.clk)
        self.model.step(early)
        await ReadOnly()
        self.edges += 1
        self.compare(address)
        self.check_coarse_odd()
        self.history.append((self.model.state, self.model.coarse_code, self.model.fine_m,
                             self.model.locked, self.model.lock_lost, skew))

    def check_coarse_odd(self):
        """coarse_odd one update earlier must give the parity of the coarse code now on the pins."""
        coarse = self.codes()[0]
        if coarse % 2 != self.previous_odd:
            raise Mismatch(f"{self.label}, edge {self.edges}: C {coarse} on the pins, coarse_odd "
                           f"{self.previous_odd} one update earlier")
        self.previous_odd = int(self.dut.coarse_odd.value)
        self.odd_checks += 1
        self.odd_leads += self.previous_odd != coarse % 2

    async def finish_walk(self, early=None, limit=100):
        """Step until the restart walk has handed over to the state, and give the pin codes."""
        codes = []
        while self.model.walking:
            await self.step(early=early)
            codes.append(self.codes())
            assert len(codes) <= limit, f"{self.label}: walk longer than {limit} updates"
        return codes

    async def run(self, count, until=None, ramp_ps=0.0):
        for index in range(count):
            self.tree_ps += ramp_ps
            await self.step()
            if (index + 1) % 2000 == 0:
                self.log(f"{index + 1} updates, state {self.model.state}, "
                         f"C {self.model.coarse_code}, m {self.model.fine_m}")
            if until is not None and until(self.model):
                return index + 1
        return None

    async def write(self, address, data):
        await self.step((address, data))

    def mean_skew_ps(self, count):
        recent = [entry[5] for entry in self.history[-count:]]
        return sum(recent) / len(recent)


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, CLOCK_NS, unit="ns").start())


def is_locked(model):
    return model.locked


@cocotb.test()
async def test_line_clear(dut):
    """line_clear high through reset and low from the second edge after the release."""
    await start(dut)

    async def expect(level, phase):
        await ReadOnly()
        value = dut.line_clear.value
        assert value.is_resolvable and int(value) == level, \
            f"line_clear is {value} {phase}, expected {level}"

    # Assert reset between edges
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    quiet_inputs(dut)
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    await expect(1, "before an edge in reset")
    for edge in range(3):
        await RisingEdge(dut.clk)
        await expect(1, f"at edge {edge + 1} in reset")
    dut._log.info("line_clear: high in reset")

    # Release and follow the synchroniser
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    await expect(1, "at the first edge after the release")
    for edge in range(2, 8):
        await RisingEdge(dut.clk)
        await expect(0, f"at edge {edge} after the release")
    dut._log.info("line_clear: low from the second edge after the release")

    # Assert reset again between edges
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    await expect(1, "1 ns after reset was asserted again")
    dut._log.info("line_clear: high again without a clock edge")


@cocotb.test()
async def test_lock_from_reset(dut):
    """Search, acquisition and tracking to lock from reset."""
    await start(dut)
    cases = []
    for corner, step_ps, code0_ps in (("tt", 125.0, 250.0), ("ss", 160.0, 330.0)):
        for fraction in (0.05, 0.45, 0.55, 0.95):
            tables = tables_with_start(fraction, corner=corner, coarse_step_ps=step_ps,
                                       code0_ps=code0_ps)
            cases.append((f"{corner} start {fraction:.2f} T", tables))

    for label, tables in cases:
        loop = Loop(dut, tables, label=f"lock {label}")
        await loop.reset()
        updates = await loop.run(LOCK_LIMIT, until=is_locked)
        states = []
        for entry in loop.history:
            if not states or states[-1] != entry[0]:
                states.append(entry[0])
        assert updates is not None, f"{label}: no lock within {LOCK_LIMIT} updates ({states})"
        assert states == ["SEARCH", "ACQUIRE", "TRACK"], f"{label}: states {states}"
        await loop.run(64)
        assert loop.model.locked and not loop.model.lock_lost, f"{label}: lock not held"
        mean = loop.mean_skew_ps(32)
        assert abs(mean) < 15.0, f"{label}: mean skew {mean:.1f} ps"
        loop.log(f"locked after {updates} updates at C {loop.model.coarse_code}, "
                 f"mean skew {mean:+.1f} ps")


@cocotb.test()
async def test_pipeline(dut):
    """Search timing, decision latency and sign on scripted decisions."""
    await start(dut)
    loop = Loop(dut, LineTables.synthetic(), label="pipeline")
    await loop.reset()

    # Step the search once every 7 updates while late
    for edge in range(1, 37):
        await loop.step(early=False)
        coarse = loop.codes()[0]
        assert coarse == (edge - 1) // 7, f"edge {edge}: C {coarse} on the pins"
    loop.log("search steps C every 7 updates, 2 edges after the decision")

    # Swing the fine code by Kp alone with the dither off
    await loop.write(1, 63 << 6)
    await loop.write(2, 63 << 6)
    await loop.write(4, 3 | 16 << 4)
    generator = random.Random(7)
    decisions = [True]
    codes = []
    await loop.step(write=(0, 0x6), early=True)
    await loop.finish_walk(early=True)
    for _ in range(48):
        decisions.append(generator.random() < 0.5)
        await loop.step(early=decisions[-1])
        codes.append(loop.codes())
    for index in range(1, len(codes)):
        expected = 17 if decisions[index - 1] else 16
        assert codes[index] == (3, expected), \
            f"{index + 1} edges after the walk: codes {codes[index]}, expected (3, {expected})"
    loop.log("fine code follows early 2 edges later, early gives the longer delay")


def window_tail(model, length, handover_at_end):
    """Decisions that end the lock window locked, on a handover when asked."""
    for tail in itertools.product((True, False), repeat=length):
        if handover_at_end and not tail[-1]:
            continue
        trial = copy.deepcopy(model)
        for index, early in enumerate(tail):
            trial.step(early)
            last = index == length - 1
            if (trial.coarse != model.coarse) != (last and handover_at_end):
                break
        else:
            if trial.window_done and trial.window_locked:
                return tail
    return None


@cocotb.test()
async def test_status_pipeline(dut):
    """The H correction one update after the first locked window that follows a handover in lock."""
    await start(dut)
    for handover_at_end, drift in ((False, 24), (True, 0)):
        label = "handover at window end" if handover_at_end else "plain window end"
        loop = Loop(dut, LineTables.synthetic(), label=f"status, {label}")
        await loop.reset()

        # Start at C 5, F 27 with H_up of one cell and fast tracking gains
        await loop.write(3, 1 | 26 << 5)
        await loop.write(2, 40 | 20 << 6)
        await loop.write(4, 5 | 27 << 4)
        await loop.step((0, 0x7), early=True)
        await loop.finish_walk(early=True)

        # Alternate into lock, then hand over upwards
        early = False
        while not loop.model.locked:
            early = not early
            await loop.step(early=early)
            assert len(loop.history) < 400, f"{label}: no lock on alternating decisions"

        # Drift up to F = 29 with a sign change every third update
        for index in itertools.count():
            if loop.model.F >= 29:
                break
            await loop.step(early=index % 3 != 2)

        # Hand over early in a window on a short run of early decisions, so it counts
        while loop.model.lock_count != 1:
            early = not early
            await loop.step(early=early)
        while loop.model.coarse == 5:
            await loop.step(early=True)
        assert loop.model.coarse == 6 and loop.model.pending_up, f"{label}: handover not counted"
        h_up = loop.model.H_up

        # Drift down, then alternate to just before a window end
        for _ in range(drift):
            await loop.step(early=False)
        early = False
        if handover_at_end:
            # Let a locked window take the first correction, so the next handover counts
            while not (loop.model.window_done and loop.model.window_locked):
                early = not early
                await loop.step(early=early)
            early = not early
            await loop.step(early=early)
        while loop.model.lock_count != 11:
            early = not early
            await loop.step(early=early)

        # Plan the end of the window on a copy of the model
        tail = window_tail(loop.model, 5, handover_at_end)
        assert tail is not None, f"{label}: no decisions end the window as planned"
        for early in tail[:-1]:
            await loop.step(early=early)
        await loop.step(early=tail[-1])
        model = loop.model
        counted = model.pending_up
        assert model.window_done and model.window_locked
        assert model.handover_previous == handover_at_end
        reference, integral, h_up = model.reference, model.integral, model.H_up

        # Expect the correction on the next edge, or none after a handover on the last update
        await loop.step(early=not tail[-1])
        if handover_at_end:
            assert counted and loop.model.H_up == h_up and loop.model.pending_up, \
                f"{label}: H_up {loop.model.H_up}, pending {loop.model.pending_up}"
            loop.log(f"H_up stays {h_up} and waits for the next locked window")
        else:
            estimate = handover_estimate(reference - integral)
            expected = limited_correction(h_up, estimate)
            assert loop.model.H_up == expected == h_up + 2 and not loop.model.pending_up, \
                f"{label}: H_up {loop.model.H_up}, expected {expected}"
            loop.log(f"H_up moved from {h_up} to {expected} towards the estimate {estimate}")

    # A handover in ACQUIRE leaves H alone
    loop = Loop(dut, LineTables.synthetic(), label="status, handover in ACQUIRE")
    await loop.reset()
    await loop.write(3, 1 | 26 << 5)
    await loop.write(4, 5 | 29 << 4)
    await loop.step((0, 0x7), early=True)
    await loop.finish_walk(early=True)
    while loop.model.coarse == 5:
        await loop.step(early=True)
    assert loop.model.state == "ACQUIRE" and not loop.model.pending_up
    loop.log("handover in ACQUIRE leaves no H correction pending")


def place_fraction(tables, coarse, exact):
    """Move the tree so that the skew crosses zero at the fractional fine code exact."""
    low = math.floor(exact)
    fine = tables.fine_at(low) + (exact - low) * tables.cell_ps(low)
    line_ps = tables.coarse_ps[coarse] + fine
    tables.tree_ps = math.ceil((line_ps + tables.tree_ps) / PERIOD_PS) * PERIOD_PS - line_ps
    return tables


TRAPPED_PRESET = 5 | 17 << 4 | 88 << 9


def four_change_windows(tables, updates=400):
    """Sign changes of every whole acquisition window of the trapped start, in the model, with the
    bounded cycle rule taken out."""
    saved = logic_module.CYCLE_CHANGES
    logic_module.CYCLE_CHANGES = logic_module.ACQUIRE_WINDOW + 1
    try:
        model = HibskewLogic()
        windows, changes = [], 0
        walk_end = None
        for update in range(updates):
            if update == 0:
                model.write(4, TRAPPED_PRESET)
            elif update == 1:
                model.write(0, 0x7)
            delay = tables.delay_ps(model.coarse_code, model.fine_m)
            planted = walk_end is not None and update >= walk_end + 3
            early = planted and leaf_skew_ps(delay, tables.period_ps) < 0
            old = copy.copy(model)
            model.step(early)
            if update >= 1 and walk_end is None and not model.walking:
                walk_end = update
            if old.state != "ACQUIRE":
                continue
            changes = (0 if old.acquire_count == 0 else changes) + (old.early_q != old.early_previous)
            if old.acquire_count == 7:
                windows.append(changes)
        return model.state, windows
    finally:
        logic_module.CYCLE_CHANGES = saved


@cocotb.test()
async def test_trapped_start(dut):
    """A dithered start that cycles with 2 or 3 sign changes a window reaches tracking."""
    await start(dut)
    tables = place_fraction(corner_tables("tt"), 5, 20.07)

    # Check the start really is trapped under the four-change rule alone
    state, windows = four_change_windows(copy.deepcopy(tables))
    dut._log.info(f"trapped start: four-change rule alone gives {state} after 400 updates, "
                  f"changes a window {windows[:8]} ...")
    assert state == "ACQUIRE" and windows[0] < 4 and set(windows[1:]) == {2, 3}, \
        f"four-change rule: {state}, changes {windows}"

    # Preset F 17, fraction 88 with late decisions up to the first update on the preset codes
    loop = Loop(dut, tables, label="trapped start")
    await loop.reset()
    await loop.step((4, TRAPPED_PRESET), early=False)
    await loop.step((0, 0x7), early=False)
    walked = len(await loop.finish_walk(early=False))
    for _ in range(2):
        await loop.step(early=False)
    tracking = await loop.run(60, until=lambda model: model.state == "TRACK")
    assert tracking is not None, "no tracking within 60 updates of the trapped start"
    assert int(dut.state.value) == 2, f"RTL state {int(dut.state.value)}"
    locked = await loop.run(100, until=is_locked)
    assert locked is not None, "no lock within 100 updates of tracking"
    await loop.run(200)
    held = all(entry[3] for entry in loop.history[-200:])
    mean = loop.mean_skew_ps(64)
    loop.log(f"TRACK after {tracking + 4} updates and a walk of {walked}, locked {locked} updates later, held {held}, "
             f"mean skew {mean:+.1f} ps")
    assert held and not loop.model.lock_lost, "lock not held for 200 updates"
    assert abs(mean) < tables.cell_ps(20), f"mean skew {mean:.1f} ps"


@cocotb.test()
async def test_acquisition_window(dut):
    """Two sign changes pass an acquisition window only with the integral within one cell."""
    await start(dut)
    early, late = True, False
    cases = (
        (32, (early, early, early, early, late, late, late, early), "TRACK"),
        (32, (late, late, late, late, early, early, early, late), "TRACK"),
        (33, (early, early, early, early, late, late, late, early), "ACQUIRE"),
        (33, (late, late, late, late, early, early, early, late), "ACQUIRE"),
        (16, (early, early, early, early, late, late, late, late), "ACQUIRE"),
        (40, (early, early, early, early, late, early, late, early), "TRACK"),
    )
    for ki, pattern, expected in cases:
        changes = sum(a != b for a, b in zip(pattern, pattern[1:]))
        label = f"Ki {ki}, {changes} changes, span {4 * ki}, {'rising' if pattern[0] else 'falling'}"
        loop = Loop(dut, LineTables.synthetic(), label=f"window {label}")
        await loop.reset()

        # Preset with the dither off, then one window of scripted decisions
        await loop.step((1, ki | 8 << 6), early=pattern[0])
        await loop.step((4, 5 | 16 << 4), early=pattern[0])
        await loop.step((0, 0x6), early=pattern[0])
        await loop.finish_walk(early=pattern[0])
        for decision in pattern[1:] + pattern[-1:]:
            await loop.step(early=decision)
        state = int(dut.state.value)
        loop.log(f"state {loop.model.state} in the model, {state} in RTL")
        assert loop.model.state == expected and state == ("ACQUIRE", "TRACK").index(expected) + 1, \
            f"{label}: state {loop.model.state}, RTL {state}, expected {expected}"


@cocotb.test()
async def test_short_range(dut):
    """A line shorter than one period sets search_failed and holds its codes."""
    await start(dut)
    cases = (
        ("range 0.66 T, fails while early", tables_with_start(0.1, coarse_step_ps=50.0)),
        ("range 0.40 T, fails while late", tables_with_start(0.05, coarse_step_ps=30.0)),
    )
    for label, tables in cases:
        assert tables.range_ps() < PERIOD_PS
        loop = Loop(dut, tables, label=f"short {label}")
        await loop.reset()
        updates = await loop.run(400, until=lambda model: model.search_failed)
        assert updates is not None, f"{label}: search_failed never asserted"
        assert loop.model.state == "FAILED"
        loop.log(f"search_failed after {updates} updates at C {loop.model.coarse_code}")

        # Hold the codes while failed
        held = (int(dut.coarse_sel.value), int(dut.fine_en.value))
        await loop.run(100)
        assert (int(dut.coarse_sel.value), int(dut.fine_en.value)) == held, "codes moved"
        assert loop.model.search_failed and not loop.model.locked

        # Clear the status, then restart into a second failed search
        await loop.write(0, 0x9)
        assert not loop.model.search_failed and loop.model.state == "FAILED"
        await loop.write(0, 0x5)
        assert loop.model.state == "SEARCH"
        updates = await loop.run(400, until=lambda model: model.search_failed)
        assert updates is not None, f"{label}: no failure after restart"
        loop.log("failed again after restart")


@cocotb.test()
async def test_preset_and_track(dut):
    """Preset codes through the register port, then acquisition and tracking."""
    await start(dut)
    tables = tables_with_lock_at(6, 18)
    loop = Loop(dut, tables, label="preset")
    await loop.reset()

    # Start with the fraction at 127 and the dither off, then one early decision raises m
    await loop.write(4, 6 | 21 << 4 | 127 << 9)
    await loop.write(0, 0x6)
    assert loop.model.accumulator == 21 * 128 + 127 and loop.model.read(4) == 6 | 21 << 4 | 127 << 9
    await loop.finish_walk(early=False)
    codes = []
    for early in (True, False, False):
        await loop.step(early=early)
        codes.append(loop.codes())
    assert codes == [(6, 22), (6, 22), (6, 23)], f"codes {codes} after the fraction preset"
    loop.log("fraction 127 gives m = F + 1, and one early decision gives m = F + 2")

    await loop.write(4, 6 | 21 << 4)
    await loop.write(0, 0x7)
    assert loop.model.state == "ACQUIRE" and loop.model.accumulator == 21 * 128
    assert loop.model.read(0) == 0x3 and loop.model.read(4) == 6 | 21 << 4

    updates = await loop.run(400, until=is_locked)
    states = {entry[0] for entry in loop.history[-(updates or 1):]}
    assert updates is not None, "no lock after preset"
    assert "SEARCH" not in states, "preset start ran the search"
    assert loop.model.coarse_code == 6
    loop.log(f"locked {updates} updates after restart, F {loop.model.F}")


@cocotb.test()
async def test_dither(dut):
    """Dither on, off and on again while tracking."""
    await start(dut)
    tables = tables_with_lock_at(5, 14)
    tables.tree_ps += 3.0
    loop = Loop(dut, tables, label="dither")
    await loop.reset()
    assert await loop.run(LOCK_LIMIT, until=is_locked) is not None, "no lock"

    async def offsets(count):
        seen = []
        for _ in range(count):
            fine_f = loop.model.F
            await loop.step()
            seen.append(loop.model.fine_m - fine_f - 1)
        return seen

    seen = await offsets(256)
    assert set(seen) <= {-1, 0, 1, 2} and set(seen) != {0}, f"dither on: d in {set(seen)}"
    loop.log(f"dither on: d takes {sorted(set(seen))}, mean skew {loop.mean_skew_ps(32):+.1f} ps")

    await loop.write(0, 0x0)
    await loop.step()
    seen = await offsets(256)
    assert set(seen) == {0}, f"dither off: d in {set(seen)}"
    assert loop.model.s1 == loop.model.s2 == 0
    assert loop.model.locked, "lock lost with dither off"
    loop.log(f"dither off: d = 0, mean skew {loop.mean_skew_ps(32):+.1f} ps")

    await loop.write(0, 0x1)
    seen = await offsets(256)
    assert set(seen) != {0}, "dither did not resume"
    assert loop.model.locked and not loop.model.lock_lost
    loop.log("dither on again")


def ramp_cases():
    """Label, tables, start C and F, ramp, H presets and whether locked must hold."""
    cases = [("up, ratio 1.6, H_up 5 cells short",
              place_lock(LineTables.synthetic(), 6, 28), 6, 28, -RAMP_PS_PER_UPDATE, (14, 26), False)]
    for ratio in (1.33, 1.2):
        for coarse, fine_f, ramp, direction in ((6, 29, -RAMP_PS_PER_UPDATE, "up"),
                                                (8, 3, RAMP_PS_PER_UPDATE, "down")):
            tables = place_lock(LineTables.synthetic(fine_range_ratio=ratio), coarse, fine_f)
            cases.append((f"{direction}, ratio {ratio}", tables, coarse, fine_f, ramp,
                          table_presets(tables, coarse), True))
    for corner, coarse, fine_f, ramp, direction in (("tt", 6, 29, -RAMP_PS_PER_UPDATE, "up"),
                                                    ("ss", 4, 3, RAMP_PS_PER_UPDATE, "down"),
                                                    ("ff", 8, 29, -RAMP_PS_PER_UPDATE, "up")):
        tables = place_lock(corner_tables(corner), coarse, fine_f)
        cases.append((f"{direction}, {corner} tables", tables, coarse, fine_f, ramp,
                      table_presets(tables, coarse), True))
    return cases


@cocotb.test()
async def test_tree_ramp(dut):
    """A 1 ps/us tree-delay ramp across a coarse boundary hands over once."""
    await start(dut)
    for label, tables, coarse, fine_f, ramp, presets, hold in ramp_cases():
        h_up, h_down = presets
        loop = Loop(dut, tables, label=f"ramp {label}")
        await loop.reset()
        await loop.write(3, h_up | h_down << 5)
        await loop.write(4, coarse | fine_f << 4)
        await loop.write(0, 0x7)
        assert await loop.run(LOCK_LIMIT, until=is_locked) is not None, f"{label}: no lock at preset"
        loop.log(f"locked at C {coarse}, F {loop.model.F}, H presets {h_up}, {h_down}")

        # Ramp to the handover, then on for 6 us
        start_index = len(loop.history)
        target = coarse + (1 if ramp < 0 else -1)
        updates = await loop.run(6000, until=lambda model: model.coarse_code == target, ramp_ps=ramp)
        assert updates is not None, f"{label}: no handover within 6000 updates"
        await loop.run(600, ramp_ps=ramp)
        after = loop.history[start_index:]
        coarse_trace = [entry[1] for entry in after]
        moves = sum(1 for a, b in zip(coarse_trace, coarse_trace[1:]) if a != b)
        unlocked = sum(1 for entry in after if not entry[3])
        loop.log(f"handover after {updates} updates, {moves} coarse moves, unlocked for "
                 f"{unlocked} updates, H {loop.model.H_up}, {loop.model.H_down}")
        assert moves == 1, f"{label}: {moves} coarse moves"
        assert loop.model.locked and not loop.model.lock_lost, f"{label}: lock not held"
        if hold:
            assert unlocked == 0, f"{label}: locked low for {unlocked} updates"

        # Expect H moved by at most 2 cells towards the table's value
        expected_up, expected_down = tables.handover_cells(coarse)
        if ramp < 0:
            measured, expected, preset = loop.model.H_up, min(expected_up, 31), h_up
        else:
            measured, expected, preset = loop.model.H_down, min(expected_down, 31), h_down
        assert abs(measured - preset) <= 2, f"{label}: H {preset} -> {measured}"
        assert abs(measured - expected) <= max(abs(preset - expected) - 2, 2), \
            f"{label}: H {measured}, table {expected}"
        if preset != expected:
            assert abs(measured - expected) < abs(preset - expected), f"{label}: H not corrected"


@cocotb.test()
async def test_step_then_ramp(dut):
    """Tree steps at F = 29, then a ramp, leave H near the table and the skew small."""
    await start(dut)
    for step_ps in (-40.0, -150.0):
        tables = place_lock(corner_tables("tt"), 6, 29)
        h_up, h_down = table_presets(tables, 6)
        loop = Loop(dut, tables, label=f"step {step_ps:+.0f} ps then ramp")
        await loop.reset()
        await loop.write(3, h_up | h_down << 5)
        await loop.write(4, 6 | 29 << 4)
        await loop.write(0, 0x7)
        assert await loop.run(LOCK_LIMIT, until=is_locked) is not None, "no lock at preset"

        # Step, settle, then ramp 4 ps/us until the next upward handover
        loop.tree_ps += step_ps
        await loop.run(1500)
        coarse = loop.model.coarse_code
        start_index = len(loop.history)
        updates = await loop.run(8000, until=lambda model: model.coarse_code == coarse + 1,
                                 ramp_ps=-4 * RAMP_PS_PER_UPDATE)
        assert updates is not None, "no handover during the ramp"
        handover = len(loop.history)
        await loop.run(500, ramp_ps=-4 * RAMP_PS_PER_UPDATE)
        skews = [entry[5] for entry in loop.history[handover:]]
        worst = max(abs(sum(skews[i:i + 8]) / 8) for i in range(len(skews) - 7))
        table_up = min(tables.handover_cells(coarse)[0], 31)
        loop.log(f"ramp handover at C {coarse} after {updates} updates, H_up {loop.model.H_up} "
                 f"(table {table_up}), worst 8-update mean skew after it {worst:.1f} ps")
        assert abs(loop.model.H_up - table_up) <= 2, f"H_up {loop.model.H_up}, table {table_up}"
        assert worst < 20.0, f"mean skew reached {worst:.1f} ps after the handover"
        assert start_index < handover


@cocotb.test()
async def test_handover_in_step_slew(dut):
    """A handover in the slew after a -40 ps tree step leaves H alone."""
    await start(dut)
    for corner in CORNERS:
        tables = place_lock(corner_tables(corner), 6, 29)
        tables.tree_ps -= tables.cell_ps(30) / 2
        presets = table_presets(tables, 6)
        loop = Loop(dut, tables, label=f"slew handover, {corner} tables")
        await loop.reset()
        await loop.write(3, presets[0] | presets[1] << 5)
        await loop.write(4, 6 | 29 << 4)
        await loop.write(0, 0x7)
        assert await loop.run(LOCK_LIMIT, until=is_locked) is not None, f"{corner}: no lock at preset"
        await loop.run(64)
        await loop.run(16, until=lambda model: model.integral >= 3770)
        model = loop.model
        assert (model.coarse, model.F) == (6, 29) and model.integral >= 3770, \
            f"{corner}: locked at C {model.coarse}, F {model.F}, I {model.integral}"
        loop.log(f"locked at C 6, F 29 with I {model.integral}, H presets {presets}")

        # Step the tree by -40 ps and run past the handover
        loop.tree_ps -= 40.0
        start_index = len(loop.history)
        updates = await loop.run(200, until=lambda model: model.coarse == 7)
        assert updates is not None, f"{corner}: no handover within 200 updates"
        slew = loop.history[start_index:]
        assert all(entry[3] for entry in slew), f"{corner}: locked fell before the handover"
        await loop.run(600)

        # Expect lock again with both H registers as preset
        h_rtl = (int(dut.h_up.value), int(dut.h_down.value))
        loop.log(f"handover {updates} updates after the step, locked {loop.model.locked}, "
                 f"H {h_rtl} in RTL")
        assert loop.model.locked and not loop.model.lock_lost, f"{corner}: no lock after the step"
        assert h_rtl == (loop.model.H_up, loop.model.H_down) == presets, \
            f"{corner}: H {h_rtl}, presets {presets}"


@cocotb.test()
async def test_lock_corner_tables(dut):
    """Lock from reset at several tree phases with the corners' tables and a -3 ps cell."""
    await start(dut)
    cases = []
    for corner in CORNERS:
        for phase in (0, 5, 11):
            cases.append((f"{corner} phase {phase}/16", corner_tables(corner), phase))
    for phase in (3, 9):
        cases.append((f"-3 ps cell phase {phase}/16", negative_cell_tables(), phase))
    for label, tables, phase in cases:
        tables.tree_ps += phase * PERIOD_PS / 16
        loop = Loop(dut, tables, label=f"lock {label}")
        await loop.reset()
        updates = await loop.run(LOCK_LIMIT, until=is_locked)
        assert updates is not None, f"{label}: no lock within {LOCK_LIMIT} updates"
        await loop.run(200)
        held = all(entry[3] for entry in loop.history[-200:])
        loop.log(f"locked after {updates} updates at C {loop.model.coarse_code}, held {held}")
        assert held and not loop.model.lock_lost, f"{label}: lock not held for 200 updates"


@cocotb.test()
async def test_range_limit(dut):
    """A 1.35 ns line started 0.01 T past a lock point locks at C = 15."""
    await start(dut)
    tables = LineTables.synthetic(coarse_step_ps=1350.0 / 16.5, fine_range_ratio=1.5)
    assert abs(tables.range_ps() - 1350.0) < 1e-6
    tables.tree_ps = 1.01 * PERIOD_PS - tables.coarse_ps[0]
    loop = Loop(dut, tables, label="range 1.35 ns")
    await loop.reset()
    updates = await loop.run(LOCK_LIMIT, until=is_locked)
    assert not loop.model.search_failed, "search_failed set"
    assert updates is not None, "no lock within 10 us"
    loop.log(f"locked after {updates} updates at C {loop.model.coarse_code}, F {loop.model.F}")


@cocotb.test()
async def test_tree_step(dut):
    """A 40 ps tree step is tracked without lock_lost."""
    await start(dut)
    for step_ps in (40.0, -40.0):
        tables = tables_with_lock_at(7, 16)
        loop = Loop(dut, tables, label=f"step {step_ps:+.0f} ps")
        await loop.reset()
        await loop.write(4, 7 | 16 << 4)
        await loop.write(0, 0x7)
        assert await loop.run(LOCK_LIMIT, until=is_locked) is not None, "no lock"
        await loop.run(64)

        loop.tree_ps += step_ps
        start_index = len(loop.history)
        await loop.run(600)
        skews = [entry[5] for entry in loop.history[start_index:]]
        settle = next((i for i, skew in enumerate(skews) if abs(skew) < 5.0), None)
        assert not any(entry[4] for entry in loop.history[start_index:]), "lock_lost asserted"
        assert settle is not None, "step not corrected"
        assert loop.model.locked, "no lock after the step"
        loop.log(f"corrected within 5 ps after {settle} updates, locked again")


@cocotb.test()
async def test_random_writes(dut):
    """Random register writes, tree jumps and decisions against the model."""
    await start(dut)
    generator = random.Random(20261220)
    tables = tables_with_lock_at(4, 12)
    loop = Loop(dut, tables, label="random")
    await loop.reset()
    seen = {"writes": 0, "handovers": 0, "lock rises": 0, "lock_lost rises": 0,
            "H corrections": 0, "restarts": 0, "overrides": 0, "held windows": 0,
            "dwell waits": 0}
    states = set()
    bias = None
    for index in range(6000):
        # Switch between the plant and random decisions
        if index % 250 == 0:
            bias = generator.choice((None, None, 0.5, 0.2, 0.8))
            loop.tree_ps = tables.tree_ps + generator.uniform(-PERIOD_PS / 2, PERIOD_PS / 2)
        early = None if bias is None else generator.random() < bias
        before = copy.copy(loop.model)

        # Restart into a search that sees only late decisions, so it fails
        failing = 1500 <= index < 1700
        if failing:
            early = False
        if index in (1500, 1700):
            await loop.step((0, 0x5 if failing else 0x7), early)
            written = 0
        elif not failing and generator.random() < 0.03:
            address = generator.randrange(8)
            data = generator.randrange(1 << 16)
            if address == 0 and generator.random() < 0.7:
                data &= ~0x4
            await loop.step((address, data), early)
            seen["writes"] += 1
            written = address
        else:
            await loop.step(early=early)
            written = None

        # Count the paths taken
        model = loop.model
        states.add(model.state)
        if before.state in ("ACQUIRE", "TRACK") and model.coarse != before.coarse:
            seen["handovers"] += 1
        seen["lock rises"] += model.locked and not before.locked
        seen["lock_lost rises"] += model.lock_lost and not before.lock_lost
        if written != 3 and (model.H_up, model.H_down) != (before.H_up, before.H_down):
            seen["H corrections"] += 1
        seen["restarts"] += written == 0 and model.state != before.state
        seen["overrides"] += model.override_enable
        seen["held windows"] += model.window_missed and not before.window_missed
        seen["dwell waits"] += (before.state in ("ACQUIRE", "TRACK") and before.dwell < 64
                                and (before.F >= 30 and before.early_q and not before.last_up
                                     or before.F <= 1 and not before.early_q and before.last_up))
        if (index + 1) % 1000 == 0:
            loop.log(f"{index + 1} updates, state {model.state}")

    loop.log(", ".join(f"{count} {name}" for name, count in seen.items())
             + f", states {sorted(states)}")
    missing = [name for name, count in seen.items() if count == 0]
    assert not missing, f"random run never reached: {missing}"
    assert len(states) == 4, f"states visited: {sorted(states)}"


def walk_moves(codes, h_up, h_down, label):
    """Check that every move of the pin codes (C, m) is a fine move of at most 8 cells or one
    handover with the present H, and count the handovers."""
    handovers = 0
    for before, after in zip(codes, codes[1:]):
        (coarse, fine_m), (next_coarse, next_m) = before, after
        if next_coarse == coarse:
            assert abs(next_m - fine_m) <= 8, f"{label}: fine move of more than 8 from {before} to {after}"
            continue
        if next_coarse == coarse - 1:
            landing = fine_m <= 2 and next_m == min(32, fine_m + h_down)
        elif next_coarse == coarse + 1:
            landing = fine_m >= 31 and next_m == max(1, fine_m - h_up)
        else:
            landing = False
        assert landing, f"{label}: bare coarse step from {before} to {after}"
        handovers += 1
    return handovers


async def restart_walk(loop, control, target, label):
    """Restart with control on register 0 and check the walk from the pin codes to target."""
    h_up, h_down = loop.model.H_up, loop.model.H_down
    await loop.write(0, control)
    start = loop.codes()
    walked = await loop.finish_walk()
    await loop.step()
    walked.append(loop.codes())

    # Expect the start held for one update, then walk() with m = F + 1
    expected = [start] + ([(coarse, fine + 1) for coarse, fine in
                           walk((start[0], start[1] - 1), target, h_up, h_down)] or [start])
    assert walked == expected, f"{label}: pins {walked}, walk {expected}"
    handovers = walk_moves([start] + walked, h_up, h_down, label)
    assert handovers == abs(start[0] - target[0]), f"{label}: {handovers} handovers"
    assert walked[-1] == (target[0], target[1] + 1), f"{label}: walk ends at {walked[-1]}"
    loop.log(f"walk from {start} to {walked[-1]} in {len(walked) - 1} moves, "
             f"{handovers} handovers with H {h_up}, {h_down}")
    return walked


async def lock_at_preset(loop, coarse, fine_f):
    presets = table_presets(loop.tables, coarse)
    await loop.write(3, presets[0] | presets[1] << 5)
    await loop.write(4, coarse | fine_f << 4)
    await loop.write(0, 0x7)
    assert await loop.run(LOCK_LIMIT, until=is_locked) is not None, \
        f"{loop.label}: no lock at C {coarse}, F {fine_f}"
    await loop.run(64)
    loop.log(f"locked at C {loop.model.coarse}, F {loop.model.F}, pins {loop.codes()}")


@cocotb.test()
async def test_restart_walk(dut):
    """A restart walks from a lock to the search start, then searches and locks again."""
    await start(dut)
    for coarse, fine_f in ((6, 17), (15, 29)):
        tables = place_lock(corner_tables("tt"), coarse, fine_f)
        loop = Loop(dut, tables, label=f"restart walk from C {coarse}, F {fine_f}")
        await loop.reset()
        await lock_at_preset(loop, coarse, fine_f)
        assert abs(loop.model.coarse - coarse) <= 1, f"{loop.label}: lock at C {loop.model.coarse}"

        # Restart with the dither on and walk to C = 0, m = 1
        await restart_walk(loop, 0x5, (0, 0), loop.label)
        assert loop.model.state == "SEARCH" and not loop.model.walking

        # Search and lock again
        first = len(loop.history)
        updates = await loop.run(LOCK_LIMIT, until=is_locked)
        states = []
        for entry in loop.history[first:]:
            if not states or states[-1] != entry[0]:
                states.append(entry[0])
        assert updates is not None, f"{loop.label}: no lock after the restart ({states})"
        assert states == ["SEARCH", "ACQUIRE", "TRACK"], f"{loop.label}: states {states}"
        loop.log(f"search locked {updates} updates after the walk at C {loop.model.coarse}")


@cocotb.test()
async def test_preset_walk(dut):
    """A preset load walks down and up to the preset codes, then acquires from there."""
    await start(dut)
    tables = place_lock(corner_tables("tt"), 6, 17)
    loop = Loop(dut, tables, label="preset walk")
    await loop.reset()
    await lock_at_preset(loop, 6, 17)

    for preset in ((3, 25, 64), (9, 5, 100), (9, 0, 0)):
        coarse, fine_f, fraction = preset
        label = f"preset walk to C {coarse}, F {fine_f}"
        await loop.write(4, coarse | fine_f << 4 | fraction << 9)
        await restart_walk(loop, 0x7, (coarse, fine_f), label)
        assert loop.model.state == "ACQUIRE" and not loop.model.walking
        assert loop.model.read(6) >> 14 & 1 == 0

        # Expect the filter to run on the next update
        before = loop.model.accumulator
        await loop.step()
        assert loop.model.accumulator != before and loop.model.state == "ACQUIRE", \
            f"{label}: no acquisition update after the walk"
        await loop.run(16)


@cocotb.test()
async def test_coarse_odd(dut):
    """coarse_odd leads the coarse parity on the pins by one update through search, lock and walks."""
    await start(dut)
    tables = place_lock(corner_tables("ss"), 9, 20)
    loop = Loop(dut, tables, label="coarse_odd")
    await loop.reset()
    assert await loop.run(LOCK_LIMIT, until=is_locked) is not None, "no lock from reset"
    await loop.write(4, 12 | 20 << 4)
    await loop.write(0, 0x7)
    await loop.run(200)
    await loop.write(0, 0x5)
    await loop.run(300)

    # Count the coarse changes on the pins, each of one code
    coarse_trace = [entry[1] for entry in loop.history]
    changes = sum(1 for a, b in zip(coarse_trace, coarse_trace[1:]) if a != b)
    assert all(abs(a - b) <= 1 for a, b in zip(coarse_trace, coarse_trace[1:]))
    loop.log(f"{loop.odd_checks} updates checked, coarse_odd led the pins at {loop.odd_leads} "
             f"of them, {changes} coarse changes")
    assert changes >= 20 and loop.odd_leads == changes, \
        f"{loop.odd_leads} leads for {changes} coarse changes"
