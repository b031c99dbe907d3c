"""Line sweep measurement on synthetic edges"""

import numpy as np
import pytest

from hibskew import linesweep, spicegen, walk
from hibskew.spicegen import COARSE_PINS, FINE_PINS, PERIOD

START = PERIOD / 4 + 3 * PERIOD
VDDL = 1.8


def expected_delays(forward=60e-12, base=200e-12, step=125e-12, offset=80e-12):
    return {"forward": [i * forward for i in range(16)], "coarse": [base + step * c for c in range(16)],
            "mesh_offset": offset}


def line_delay(code):
    coarse, fine = code
    return 250e-12 + 125e-12 * coarse + 6e-12 * fine


def edges(codes, delay=line_delay, tree=505e-12, duty=0.48, fall_shift=None, expected=None, late_first=True):
    """Mesh, output and leaf edges of a line that sees each code on the edges that the plan gives it.

    The lead edges of a code that steps the coarse code down come out half a period late, as an edge that met
    the old code's last edges would, and so does the first edge of a coarse code held three periods unless
    late_first is False."""
    blocks, end = linesweep.plan(codes, expected)
    mesh = START + PERIOD * np.arange(-3, end + 6)
    out_rise, out_fall = [], []
    for launch in mesh:
        index = int(round((launch - START) / PERIOD))
        block = max([b for b in blocks if b["first"] <= index] or [blocks[0]], key=lambda b: b["first"])
        late = index < block["edge"] if late_first else index < block["first"] + block["lead"]
        value = delay(block["code"]) + (PERIOD / 2 if late else 0)
        out_rise.append(launch + value)
        out_fall.append(launch + value + duty * PERIOD + (fall_shift or 0))
    out_rise, out_fall = np.array(out_rise), np.array(out_fall)
    return mesh, out_rise, out_fall, out_rise + tree


def test_delays_recovered_past_one_period():
    print("line sweep: synthetic delays up to 2.2 ns, every code")
    codes = linesweep.schedule()
    rows = linesweep.measure(codes, *edges(codes), START)
    assert len(rows) == 52
    for row, (code, _) in zip(rows, codes):
        assert row["line_ps"] == pytest.approx(line_delay(code) * 1e12, abs=0.1)
        assert row["tree_ps"] == pytest.approx(505, abs=0.1)
        assert row["duty_pct"] == pytest.approx(48, abs=0.1)


def test_duty_known_answer_catches_a_swapped_edge():
    print("line sweep: a 40 % pulse reads 40 %, not 60 %")
    codes = linesweep.schedule()
    rows = linesweep.measure(codes, *edges(codes, duty=0.40), START)
    assert all(row["duty_pct"] == pytest.approx(40, abs=0.1) for row in rows)
    mesh, out_rise, out_fall, leaf = edges(codes, duty=0.40)
    try:
        swapped = linesweep.measure(codes, mesh, out_fall, out_rise, leaf, START)
    except ValueError:
        return
    assert all(abs(row["duty_pct"] - 40) > 5 for row in swapped)


def test_tables_and_figures():
    print("line sweep: tables and figures, fine table at C = 15")
    codes = linesweep.schedule()
    rows = linesweep.measure(codes, *edges(codes), START)
    table = linesweep.tables(rows, "tt")
    assert table["coarse_ps"][3] == pytest.approx(625, abs=0.1)
    assert table["fine_ps"][0] == pytest.approx(-6, abs=0.1)
    assert table["fine_ps"][1] == 0
    assert table["fine_ps"][35] == pytest.approx(204, abs=0.1)
    figures = linesweep.figures(rows, table)
    assert figures["fine_over_coarse"] == pytest.approx(204 / 125, abs=1e-3)
    assert figures["range_ns"] == pytest.approx((15 * 125 + 34 * 6) / 1000, abs=1e-3)
    assert figures["shortest_ps"] == pytest.approx(250, abs=0.1)
    assert figures["tree_ps"] == pytest.approx(505, abs=0.1)
    assert figures["lock_multiple"] == 1
    assert figures["fine_step_min_ps"] == pytest.approx(6, abs=0.01)
    assert figures["fine_step_max_ps"] == pytest.approx(6, abs=0.01)


def uneven(coarse_steps=None, fine_steps=None):
    """A line with the given coarse steps (15) and fine steps (m = -1 to 34, 35 steps)."""
    coarse_steps = coarse_steps if coarse_steps is not None else [125.0] * 15
    fine_steps = fine_steps if fine_steps is not None else [6.0] * 35
    coarse = np.concatenate([[250.0], 250 + np.cumsum(coarse_steps)])
    fine = np.concatenate([[0.0], np.cumsum(fine_steps)])

    def delay(code):
        return (coarse[code[0]] + fine[code[1] + 1] - fine[1]) * 1e-12
    return delay


@pytest.mark.parametrize("where", [2, 12])
def test_largest_and_smallest_coarse_step_both_orders(where):
    print(f"line sweep: one long (160 ps) and one short (100 ps) coarse step, long one at C = {where}")
    steps = [125.0] * 15
    steps[where] = 160.0
    steps[14 - where] = 100.0
    codes = linesweep.schedule()
    rows = linesweep.measure(codes, *edges(codes, delay=uneven(coarse_steps=steps)), START)
    figures = linesweep.figures(rows, linesweep.tables(rows, "tt"))
    assert figures["coarse_step_max_ps"] == pytest.approx(160, abs=0.1)
    assert figures["coarse_step_min_ps"] == pytest.approx(100, abs=0.1)
    assert figures["fine_over_coarse"] == pytest.approx(204 / 160, abs=1e-3)


@pytest.mark.parametrize("where", [3, 30])
def test_largest_and_smallest_fine_step_both_orders(where):
    print(f"line sweep: one 11 ps and one -2 ps fine step, the large one from m = {where}")
    steps = [6.0] * 35
    steps[where + 1] = 11.0
    steps[34 - where] = -2.0
    codes = linesweep.schedule()
    rows = linesweep.measure(codes, *edges(codes, delay=uneven(fine_steps=steps)), START)
    figures = linesweep.figures(rows, linesweep.tables(rows, "tt"))
    assert figures["fine_step_max_ps"] == pytest.approx(11, abs=0.01)
    assert figures["fine_step_min_ps"] == pytest.approx(-2, abs=0.01)


def test_fine_step_below_zero_code_is_not_counted():
    print("line sweep: the step from m = -1 to 0 lies outside the loop's codes")
    steps = [6.0] * 35
    steps[0] = 20.0
    codes = linesweep.schedule()
    rows = linesweep.measure(codes, *edges(codes, delay=uneven(fine_steps=steps)), START)
    figures = linesweep.figures(rows, linesweep.tables(rows, "tt"))
    assert figures["fine_step_max_ps"] == pytest.approx(6, abs=0.01)


def test_lean_rows_have_no_tree():
    print("line sweep: a lean deck's rows carry no tree delay and print no lock multiple")
    codes = linesweep.schedule()
    mesh, out_rise, out_fall, _ = edges(codes)
    rows = linesweep.measure(codes, mesh, out_rise, out_fall, None, START)
    table = linesweep.tables(rows, "tt")
    assert table["tree_ps"] is None
    figures = linesweep.figures(rows, table)
    assert "lock_multiple" not in figures and "tree_ps" not in figures
    assert figures["fine_over_coarse"] == pytest.approx(204 / 125, abs=1e-3)


def test_strided_fine_sweep_is_interpolated():
    print("line sweep: every third fine code")
    codes = linesweep.schedule(fine_stride=3)
    rows = linesweep.measure(codes, *edges(codes), START)
    table = linesweep.tables(rows, "tt")
    assert table["fine_ps"][11] == pytest.approx(60, abs=0.1)


def block_of(codes, code):
    blocks, _ = linesweep.plan(codes)
    return next(block for block in blocks if block["code"] == code)


def output_edge(out_rise, codes, code, offset=0):
    """Index of the output edge launched offset periods after the code's measured edge."""
    target = START + (block_of(codes, code)["edge"] + offset) * PERIOD + line_delay(code)
    return int(np.argmin(np.abs(out_rise - target)))


def test_lost_edge_fails():
    print("line sweep: a lost output edge must fail")
    codes = linesweep.schedule()
    mesh, out_rise, out_fall, leaf = edges(codes)
    lost = output_edge(out_rise, codes, (5, 0))
    with pytest.raises(ValueError):
        linesweep.measure(codes, mesh, np.delete(out_rise, lost), out_fall, leaf, START)


def test_cut_off_pulse_fails():
    print("line sweep: a record that ends before the last pulse must fail")
    codes = linesweep.schedule()
    mesh, out_rise, out_fall, leaf = edges(codes)
    end = linesweep.window_starts(codes, START)[-1]
    with pytest.raises(ValueError):
        linesweep.measure(codes, mesh, out_rise[out_rise < end], out_fall, leaf, START)


def test_preset_sweep():
    print("line sweep: preset sweep, two periods a fine code and three a coarse code, fine at C = 0 then low coarse codes")
    codes = linesweep.preset_schedule()
    assert all(periods == (3 if code[0] else 2) for code, periods in codes)
    rows = linesweep.measure(codes, *edges(codes), START)
    table = linesweep.preset_tables(rows, "tt")
    assert len(table["coarse_ps"]) == 11
    assert table["coarse_ps"][4] == pytest.approx(750, abs=0.1)
    assert table["fine_ps"][1] == 0
    assert table["fine_ps"][21] == pytest.approx(120, abs=0.1)


def test_model_sweep_covers_every_coarse_code():
    print("line sweep: the model's sweep, every third fine code and all sixteen coarse codes")
    codes = linesweep.preset_schedule(coarse_codes=16, fine_stride=3)
    rows = linesweep.measure(codes, *edges(codes), START)
    table = linesweep.preset_tables(rows, "tt")
    assert len(table["coarse_ps"]) == 16 and len(table["fine_ps"]) == 36
    assert table["coarse_ps"][15] == pytest.approx(250 + 15 * 125, abs=0.1)
    assert table["fine_ps"][35] == pytest.approx(204, abs=0.1)
    assert table["fine_ps"][17] == pytest.approx(96, abs=0.1)


def test_coarse_step_down_waits_for_the_old_edges():
    print("line sweep: a step down from C = 15 to C = 1 is applied early and unwrapped by the expected delays")
    codes = [((c, 0), 1) for c in range(16)] + [((1, 0), 2), ((1, 5), 1)]
    expected = expected_delays()
    blocks, _ = linesweep.plan(codes, expected)
    assert blocks[16]["lead"] == int(np.ceil(expected["coarse"][15] / PERIOD)) + 1
    rows = linesweep.measure(codes, *edges(codes, expected=expected), START, expected)
    assert [round(row["line_ps"], 1) for row in rows[-3:]] == [2125.0, 375.0, 405.0]
    with pytest.raises(ValueError):
        linesweep.measure(codes, *edges(codes, expected=expected), START)


def test_edge_delays_track_a_moving_delay():
    print("line sweep: edge delays under a ripple of known size")
    mesh = 1e-9 + PERIOD * np.arange(40)
    ripple = 15e-12 * np.sin(2 * np.pi * np.arange(40) / 16)
    out = mesh + 700e-12 + ripple
    delays = linesweep.edge_delays(mesh, out, 3e-9)
    assert len(delays) == 38
    assert (delays.max() - delays.min()) * 1e12 == pytest.approx(30, abs=0.5)
    assert delays.mean() * 1e12 == pytest.approx(700, abs=2)


def test_edge_delays_stop_at_the_record_end():
    print("line sweep: a mesh edge with no output edge after it ends the list")
    mesh = PERIOD * np.arange(10)
    delays = linesweep.edge_delays(mesh, mesh[:6] + 300e-12, 0)
    assert len(delays) == 6


def registered(codes, expected, forward_error=0.0, coarse_error=0.0):
    """The code that each rising and falling mesh edge sees, with the pin changes that the sweep gives.

    A select is taken at the rising edge of the cell before (odd cells on the rising mesh edge, even cells on
    the falling one) and holds from the next half period, and the fine enables are taken from the strobe
    after the rising edge at the fine line and hold from the falling edge. The registers here sit where the
    expected delays put them, moved by the given errors."""
    changes = linesweep.pin_changes(codes, expected, START)
    blocks, end = linesweep.plan(codes, expected)
    sequence = [code for code, _ in codes]

    def level(pin, time):
        value = spicegen.code_bits(sequence[0])[pin]
        for k in range(1, len(sequence)):
            if changes[k][pin] <= time:
                value = spicegen.code_bits(sequence[k])[pin]
        return value

    def coarse_seen(edge):
        return max([b for b in blocks if b["first"] <= edge] or [blocks[0]], key=lambda b: b["first"])["code"][0]

    seen = {}
    margins = []
    for edge in range(0, end):
        for half in (0, 1):
            bits = {}
            for i, pin in enumerate(COARSE_PINS):
                parity = 1 if i % 2 == 0 else 0
                # capture on the latest register edge of this pin before this half edge
                capture_edge = edge - 1 if parity == 1 or half == 0 else edge
                latency = (expected["forward"][i - 1] if i else 0.0) * (1 + forward_error)
                time = START + expected["mesh_offset"] + capture_edge * PERIOD + parity * PERIOD / 2 + latency
                bits[pin] = level(pin, time)
                margins.append(min(abs(time - changes[k][pin]) for k in range(1, len(sequence))))
            capture_edge = edge - 1 if half == 0 else edge
            strobe = START + expected["mesh_offset"] + capture_edge * PERIOD + \
                expected["coarse"][coarse_seen(capture_edge)] * (1 + coarse_error) + 0.25e-9
            for pin in FINE_PINS:
                bits[pin] = level(pin, strobe)
            seen[(edge, half)] = bits
    return seen, blocks


@pytest.mark.parametrize("forward_error,coarse_error", [(0, 0), (0.25, 0.1), (-0.25, -0.1)])
def test_every_measured_edge_sees_its_own_code(forward_error, coarse_error):
    print(f"line sweep: pin changes against registers off by {forward_error:+.0%} and {coarse_error:+.0%}")
    codes = linesweep.schedule() + [((3, 10), 1), ((4, 20), 1), ((4, 2), 2)]
    expected = expected_delays()
    seen, blocks = registered(codes, expected, forward_error, coarse_error)
    for block in blocks:
        bits = spicegen.code_bits(block["code"])
        halves = [(block["edge"], 0)]
        if block["periods"] == 2:
            halves += [(block["edge"], 1), (block["edge"] + 1, 0)]
        for half in halves:
            assert seen[half] == bits, (block["code"], half)


def test_one_pin_changes_at_each_thermometer_step():
    print("line sweep: a coarse step changes one select, half a period after its register edge")
    codes = [((4, 0), 1), ((5, 0), 1)]
    expected = expected_delays()
    text = spicegen.code_sources([code for code, _ in codes], linesweep.pin_changes(codes, expected, START))
    moving = [line for line in text.splitlines() if line.startswith("V") and line.count(" ") > 6]
    assert len(moving) == 1 and moving[0].startswith("Vcode_sel4 ")
    change = linesweep.pin_changes(codes, expected, START)[1]["sel4"]
    capture = START + expected["mesh_offset"] - PERIOD + PERIOD / 2 + expected["forward"][3]
    assert change == pytest.approx(capture + PERIOD / 2)


def test_nominal_sweeps_every_code_at_two_periods():
    print("line sweep: (0, 0), (0, 34), then every coarse code three periods, measured at its second edge, "
          "then every fine code two")
    codes = linesweep.schedule()
    assert codes[:3] == [((0, 0), 3), ((0, 34), 2), ((1, 0), 3)]
    coarse = [codes[0]] + codes[2:17]
    assert [code for code, _ in coarse] == [(c, 0) for c in range(16)]
    assert [code for code, _ in codes[17:]] == [(15, m) for m in [-1] + list(range(1, 35))]
    assert all(periods == 3 for _, periods in coarse)
    assert all(periods == 2 for _, periods in codes[17:])
    blocks, _ = linesweep.plan(codes)
    assert all(block["edge"] == block["first"] + 1 for block in [blocks[0]] + blocks[2:17])
    assert all(block["edge"] == block["first"] for block in [blocks[1]] + blocks[17:])
    assert all(block["lead"] == 0 for block in blocks)


def test_nominal_extra_pulse_fails():
    print("line sweep: a pulse added inside a two-period code's measured pulse must fail")
    codes = linesweep.schedule()
    mesh, out_rise, out_fall, leaf = edges(codes)
    edge = linesweep.plan(codes)[0][20]["edge"]
    rise = out_rise[int(np.argmin(np.abs(out_rise - (START + edge * PERIOD))))]
    out_rise = np.sort(np.append(out_rise, rise + 0.8 * PERIOD))
    out_fall = np.sort(np.append(out_fall, rise + 0.7 * PERIOD))
    with pytest.raises(ValueError, match="split"):
        linesweep.measure(codes, mesh, out_rise, out_fall, leaf, START)


def test_line_step_limit(monkeypatch):
    print("line sweep: the line bench runs at 12 ps unless signoff sets max_step")
    monkeypatch.delenv("SIGNOFF_MAX_STEP", raising=False)
    assert linesweep.line_step() == pytest.approx(12e-12)
    monkeypatch.setenv("SIGNOFF_MAX_STEP", "6p")
    assert linesweep.line_step() == pytest.approx(6e-12)
    monkeypatch.setenv("SIGNOFF_MAX_STEP", "six")
    with pytest.raises(Exception):
        linesweep.line_step()


def test_decks_take_the_given_step(monkeypatch):
    print("line sweep: the sweep and probe decks run at the given step limit, else at max_step")
    monkeypatch.delenv("SIGNOFF_MAX_STEP", raising=False)
    expected = expected_delays()
    codes = linesweep.schedule()

    def limit(text):
        return float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[4])
    assert limit(linesweep.deck("h", "n", codes, START, 150e-9, expected, lean=True, step=12e-12)) == 12e-12
    assert limit(linesweep.deck("h", "n", codes, START, 150e-9, expected)) == 15e-12
    assert limit(linesweep.probe_deck("h", "n", 16e-9, 6e-12)) == 6e-12


def coarse_dependent_fine(code):
    """A line whose fine cells are 6 ps at C = 15 and 4 ps at every other coarse code."""
    coarse, fine = code
    return 250e-12 + 125e-12 * coarse + (6e-12 if coarse == 15 else 4e-12) * fine


def test_tables_take_the_fine_sweep_by_code():
    print("line sweep: the fine table comes from its own coarse code, not from a row number or from (0, 34)")
    codes = linesweep.schedule()
    rows = linesweep.measure(codes, *edges(codes, delay=coarse_dependent_fine), START)
    assert (rows[1]["coarse"], rows[1]["fine"]) == (0, 34)
    assert rows[1]["line_ps"] == pytest.approx(250 + 136, abs=0.1)
    table = linesweep.tables(rows, "tt")
    assert table["fine_ps"][35] == pytest.approx(204, abs=0.1)
    assert table["coarse_ps"][1] == pytest.approx(375, abs=0.1)

    codes = linesweep.schedule(fine_coarse=12)
    expected = expected_delays()
    rows = linesweep.measure(codes, *edges(codes, expected=expected), START, expected)
    assert linesweep.tables(rows, "tt", fine_coarse=12)["fine_ps"][35] == pytest.approx(204, abs=0.1)
    with pytest.raises(ValueError, match="C=15"):
        linesweep.tables(rows, "tt")


def without_edge(out_rise, out_fall, index):
    """The output with rising edge index and the falling edge before it removed, as a lost pulse."""
    return np.delete(out_rise, index), np.delete(out_fall, index - 1)


def with_pulse(out_rise, out_fall, rise):
    """The output with a pulse from 0.6 to 0.7 of a period after rise added."""
    return np.sort(np.append(out_rise, rise + 0.6 * PERIOD)), np.sort(np.append(out_fall, rise + 0.7 * PERIOD))


def count(codes, mesh, out_rise, out_fall, expected=None):
    windows = linesweep.changes(codes, mesh, out_rise, out_fall, START, expected)
    return windows, linesweep.integrity(windows)


def test_changes_of_a_clean_line():
    print("line sweep: a clean line keeps every edge, 48 % high, and 45.7 % low where (0, 34) steps to (1, 0)")
    codes = linesweep.schedule()
    mesh, out_rise, out_fall, _ = edges(codes, late_first=False)
    windows, figures = count(codes, mesh, out_rise, out_fall)
    assert len(windows) == len(codes) - 1
    assert [window["codes"] for window in windows[:2]] == [[(0, 0), (0, 34)], [(0, 34), (1, 0)]]
    assert [window["periods"] for window in windows[:3]] == [2, 3, 3]
    assert all(window["count"] == window["periods"] for window in windows)
    assert figures["edge_errors"] == 0 and figures["edges_lost"] == 0 and figures["edges_added"] == 0
    # the step from (0, 34) to (1, 0) shortens the delay by 204 - 125 = 79 ps
    assert figures["shortest_period_ps"] == pytest.approx(1250 - 79, abs=0.01)
    assert figures["shortest_high_pct"] == pytest.approx(48, abs=0.01)
    assert figures["shortest_low_pct"] == pytest.approx(100 * (650 - 79) / 1250, abs=0.01)


def test_late_first_edges_read_as_short_low_phases():
    print("line sweep: the first edge of each coarse code half a period late leaves a 2 % low phase and a "
          "625 ps period at each of the 15 coarse steps")
    codes = linesweep.schedule()
    windows, figures = count(codes, *edges(codes)[:3])
    short = [window["codes"] for window in windows if window["shortest_low_pct"] < 35]
    assert short == [[(0, 34), (1, 0)]] + [[(c, 0), (c + 1, 0)] for c in range(1, 15)]
    assert figures["shortest_low_pct"] == pytest.approx(2, abs=0.01)
    assert figures["shortest_high_pct"] == pytest.approx(48, abs=0.01)
    assert figures["shortest_period_ps"] == pytest.approx(625, abs=0.01)
    assert figures["edge_errors"] == 0


def miscounted(codes, mesh, out_rise, out_fall):
    """The change windows whose edge count differs from their periods, and the integrity figures."""
    windows, figures = count(codes, mesh, out_rise, out_fall)
    return [window for window in windows if window["count"] != window["periods"]], figures


def test_lost_first_edge_after_a_coarse_step_is_counted():
    print("line sweep: the first edge of (7, 0) lost reads one edge lost at (6, 0) -> (7, 0), which the delays miss")
    codes = linesweep.schedule()
    mesh, out_rise, out_fall, leaf = edges(codes, late_first=False)
    lost = output_edge(out_rise, codes, (7, 0), -1)
    out_rise, out_fall = without_edge(out_rise, out_fall, lost)
    assert len(linesweep.measure(codes, mesh, out_rise, out_fall, leaf, START)) == 52
    wrong, figures = miscounted(codes, mesh, out_rise, out_fall)
    assert [window["codes"] for window in wrong] == [[(6, 0), (7, 0)]]
    assert (wrong[0]["count"], wrong[0]["periods"]) == (2, 3)
    assert figures["edge_errors"] == 1 and figures["edges_lost"] == 1 and figures["edges_added"] == 0


def test_lost_measured_edge_is_counted_over_a_longer_window():
    print("line sweep: the measured edge of (5, 0) lost fails the delays and reads one edge lost from (4, 0)")
    codes = linesweep.schedule()
    mesh, out_rise, out_fall, leaf = edges(codes, late_first=False)
    lost = output_edge(out_rise, codes, (5, 0))
    out_rise, out_fall = without_edge(out_rise, out_fall, lost)
    with pytest.raises(ValueError, match="lost at code"):
        linesweep.measure(codes, mesh, out_rise, out_fall, leaf, START)
    wrong, figures = miscounted(codes, mesh, out_rise, out_fall)
    assert [window["codes"] for window in wrong] == [[(4, 0), (5, 0)]]
    assert (wrong[0]["count"], wrong[0]["periods"]) == (3, 4)
    assert figures["edge_errors"] == 1 and figures["edges_lost"] == 1


def test_split_pulse_is_counted_as_an_added_edge():
    print("line sweep: a 10 % pulse added inside (15, 20) fails the duty and reads one edge added, 10 % high")
    codes = linesweep.schedule()
    mesh, out_rise, out_fall, leaf = edges(codes, late_first=False)
    rise = out_rise[output_edge(out_rise, codes, (15, 20))]
    out_rise, out_fall = with_pulse(out_rise, out_fall, rise)
    with pytest.raises(ValueError, match="split"):
        linesweep.measure(codes, mesh, out_rise, out_fall, leaf, START)
    wrong, figures = miscounted(codes, mesh, out_rise, out_fall)
    assert [window["codes"] for window in wrong] == [[(15, 20), (15, 21)]]
    assert figures["edge_errors"] == 1 and figures["edges_added"] == 1 and figures["edges_lost"] == 0
    assert figures["shortest_high_pct"] == pytest.approx(10, abs=0.01)
    assert figures["shortest_low_pct"] == pytest.approx(12, abs=0.01)


def test_lost_and_added_edges_add_up():
    print("line sweep: one edge lost at (3, 0) and one added at (15, 5) make two edge errors, not none")
    codes = linesweep.schedule()
    mesh, out_rise, out_fall, _ = edges(codes, late_first=False)
    lost = output_edge(out_rise, codes, (3, 0), -1)
    out_rise, out_fall = without_edge(out_rise, out_fall, lost)
    rise = out_rise[output_edge(out_rise, codes, (15, 5))]
    out_rise, out_fall = with_pulse(out_rise, out_fall, rise)
    _, figures = count(codes, mesh, out_rise, out_fall)
    assert (figures["edge_errors"], figures["edges_lost"], figures["edges_added"]) == (2, 1, 1)


def test_changes_on_a_short_record_fail():
    print("line sweep: a record that ends before the last code's edges leaves its change uncounted, which fails")
    codes = linesweep.schedule()
    mesh, out_rise, out_fall, _ = edges(codes, late_first=False)
    end = START + block_of(codes, (15, 34))["first"] * PERIOD
    out_rise, out_fall = out_rise[out_rise < end], out_fall[out_fall < end]
    windows = linesweep.changes(codes, mesh, out_rise, out_fall, START)
    assert windows[-1]["count"] is None and windows[-1]["codes"] == [(15, 33), (15, 34)]
    with pytest.raises(ValueError, match="not counted"):
        linesweep.integrity(windows)
    with pytest.raises(ValueError):
        linesweep.integrity([])


def test_downward_pass_steps_every_coarse_code_down():
    print("line sweep: the nominal schedule fills the line to (15, 34) and steps the coarse code down to 0 first")
    plain, down = linesweep.schedule(), linesweep.schedule(downward=True)
    assert down[20:] == plain and plain[-1][0] == (15, 34)
    assert [code for code, _ in down[:20]] == [(c, 34) for c in range(15, -1, -1)] + [(0, m) for m in (26, 18, 10, 2)]
    assert all(periods == linesweep.DELAY_PERIODS for _, periods in down[:20])
    assert linesweep.fill_periods((15, 34)) >= 18 and linesweep.fill_periods((0, 0)) == 3


def test_logic_changes_follow_the_walk_and_the_search():
    print("line sweep: the logic's changes, two restart walks, the search's climb and end, dither and handovers")
    codes = linesweep.schedule(downward=True, logic=True)
    added = codes[len(linesweep.schedule(downward=True)):]
    assert all(linesweep.released(entry) for entry in added)
    assert not any(linesweep.released(entry) for entry in codes[:len(codes) - len(added)])
    found = [entry[0] for entry in added]
    first = [(15, 30)] + [(c, f + 1) for c, f in walk.walk((15, 29), (0, 0), 23, 22)]
    # the walk from (6, 18) ends at (6, 2), where it meets the first walk's codes
    whole = [(6, 18)] + [(c, f + 1) for c, f in walk.walk((6, 17), (0, 0), 23, 22)]
    second = whole[:whole.index((6, 2)) + 1]
    assert second == [(6, 18), (6, 10), (6, 2)] and (6, 2) in first
    assert all(code not in first for code in second[:-1])
    assert whole[whole.index((6, 2)):] == first[first.index((6, 2)):]
    assert found[:len(first)] == first and found[-len(second):] == second
    middle = found[len(first):-len(second)]
    assert middle[:8] == [(c, 1) for c in range(1, 8)] + [(6, 17)]
    steps = [b[1] - a[1] for a, b in zip(middle[7:14], middle[8:14])]
    assert sorted(steps) == [-3, -2, -1, 1, 2, 3]
    assert middle[14:] == [(6, 29), (7, 6), (6, 28)]
    assert all(entry[1] == linesweep.DUTY_PERIODS for entry in added if entry[0][1] != 1)


def test_a_restart_sample_walks_down_before_its_sweep():
    print("line sweep: an ss sample starts at (6, 18) and walks down to (0, 1), released, before the plain sweep")
    plain = linesweep.schedule()
    codes = linesweep.schedule(restart=linesweep.FF_LOCK_RESTART)
    walked = [(6, 18)] + [(c, f + 1) for c, f in walk.walk((6, 17), (0, 0), 23, 22)]
    assert codes[len(walked):] == plain
    assert [entry[0] for entry in codes[:len(walked)]] == walked and walked[-1] == (0, 1)
    assert all(linesweep.released(entry) and entry[1] == linesweep.DUTY_PERIODS for entry in codes[:len(walked)])
    # every change of the walk is a fine move of at most eight cells or a handover down
    for (c0, m0), (c1, m1) in zip(walked, walked[1:]):
        assert (c1 == c0 and 0 < m0 - m1 <= 8) or (c1 == c0 - 1 and m1 - m0 == 22)
    # the cleared line fills to the walk's first coarse code before the first measured edge
    assert linesweep.fill_periods(codes[0][0]) == 9
    # the walk's codes are judged by their pulses alone and leave the tables to the sweep
    expected = expected_delays()
    _, mesh, out_rise = clean_line(codes, expected)
    windows, figures = count(codes, mesh, out_rise, out_rise + 0.5 * PERIOD, expected)
    assert len(windows) == len(codes) - 1 and figures["edge_errors"] == 0
    rows = linesweep.measure(codes, mesh, out_rise, out_rise + 0.5 * PERIOD, None, START, expected)
    assert [(r["coarse"], r["fine"]) for r in rows] == [entry[0] for entry in plain]


def test_released_codes_land_together_after_clk100():
    print("line sweep: a released code's pins change at once, 0.1 ns after clk100, with no lead going down")
    codes = [((3, 0), 3), ((3, 10), 2, linesweep.RELEASE), ((2, 32), 2, linesweep.RELEASE)]
    expected = dict(expected_delays(), clk100_lag=0.4e-9)
    blocks, end = linesweep.plan(codes, expected)
    assert [b["lead"] for b in blocks] == [0, 0, 0] and [b["edge"] for b in blocks] == [1, 4, 6] and end == 7
    changes = linesweep.pin_changes(codes, expected, START)
    assert changes[1] == pytest.approx(START + 80e-12 + 2 * PERIOD + 0.4e-9 + 0.1e-9)
    assert changes[2] == pytest.approx(changes[1] + 2 * PERIOD)
    with pytest.raises(ValueError, match="divider"):
        linesweep.pin_changes(codes, expected_delays(), START)


def clean_line(codes, expected):
    """Mesh edges and the rising output edges of a clean line through the planned codes."""
    blocks, end = linesweep.plan(codes, expected)
    mesh = START + PERIOD * np.arange(-3, end + 6)

    def code_at(index):
        return max([b for b in blocks if b["first"] <= index] or [blocks[0]], key=lambda b: b["first"])["code"]

    out_rise = np.array([launch + line_delay(code_at(int(round((launch - START) / PERIOD)))) for launch in mesh])
    return blocks, mesh, out_rise


def test_released_codes_are_judged_by_their_pulses_alone():
    print("line sweep: the logic's changes on a clean line lose no edge and add no row to the tables")
    codes = linesweep.schedule(downward=True, logic=True)
    expected = expected_delays()
    blocks, mesh, out_rise = clean_line(codes, expected)
    out_fall = out_rise + 0.5 * PERIOD
    windows, figures = count(codes, mesh, out_rise, out_fall, expected)
    assert len(windows) == len(codes) - 1 and figures["edge_errors"] == 0
    rows = linesweep.measure(codes, mesh, out_rise, out_fall, None, START, expected)
    assert len(rows) == len(codes) - sum(linesweep.released(entry) for entry in codes)
    table = linesweep.tables(rows, "tt")
    assert table["fine_ps"][31] == pytest.approx(6 * 30, abs=1e-6)
    assert linesweep.figures(rows, table)["range_ns"] == pytest.approx((line_delay((15, 34)) - 250e-12) * 1e9)

    # the steps down shorten a period by a coarse step at the most
    assert figures["shortest_period_ps"] == pytest.approx(PERIOD * 1e12 - 125, abs=1e-6)

    # a handover edge 200 ps late shows in the shortest period
    late = [b for b in blocks if b["code"] == (7, 6)][0]["first"]
    out_rise[int(round((START + late * PERIOD - mesh[0]) / PERIOD))] += 200e-12
    _, figures = count(codes, mesh, out_rise, out_fall, expected)
    assert figures["shortest_period_ps"] == pytest.approx(PERIOD * 1e12 - 200, abs=1e-6)


def test_downward_steps_shorten_one_period_by_the_step():
    print("line sweep: a clean line stepped down keeps every edge, one period shorter by a coarse step")
    codes = linesweep.schedule(downward=True)
    expected = expected_delays()
    blocks, mesh, out_rise = clean_line(codes, expected)
    out_fall = out_rise + 0.55 * PERIOD
    windows, figures = count(codes, mesh, out_rise, out_fall, expected)
    down = [w for w in windows if w["codes"][-1][0] < w["codes"][0][0]]
    assert len(down) == 15 and all(w["periods"] > 1 for w in down)
    assert figures["edge_errors"] == 0
    # each step down by one coarse cell shortens one period, and the low phase before it, by 125 ps
    assert all(w["shortest_period"] == pytest.approx(PERIOD - 125e-12, abs=1e-15) for w in down)
    assert all(w["shortest_low_pct"] == pytest.approx(100 * (0.45 * PERIOD - 125e-12) / PERIOD, abs=1e-6)
               for w in down)
    assert figures["shortest_high_pct"] == pytest.approx(55, abs=1e-6)


def probe_waves(path, broken_at=None):
    """Probe waves of a coarse line whose nodes each switch 60 ps after the one before, as wrdata writes them,
    with the nodes from broken_at on held low."""
    edge = linesweep.PERIOD / 4 + linesweep.PROBE_EDGE * linesweep.PERIOD
    t = np.arange(0, edge + linesweep.PROBE_TAIL, 5e-12)
    columns = [np.clip((t - edge) / 20e-12, 0, 1) * VDDL]
    for index in range(31):
        at = edge + 60e-12 * (index + 1)
        held = broken_at is not None and index >= broken_at
        # forward nodes rise, return nodes and the output fall and rise again
        columns.append(np.zeros_like(t) if held else np.clip((t - at) / 20e-12, 0, 1) * VDDL)
    path.write_text("\n".join(" ".join(f"{t[k]:.6e} {value[k]:.6e}" for value in columns)
                              for k in range(0, len(t))) + "\n")


def test_probe_without_a_forward_edge_fails(tmp_path, monkeypatch):
    print("line sweep: a probe with an edge 60 ps a node reads 900 ps to cell 15; one whose coarse line passes "
          "no edge past cell 3 fails with a clear message")
    monkeypatch.setattr(linesweep.ngspice, "run", lambda deck, folder, name, **options: "")
    probe_waves(tmp_path / "probe.txt")
    expected = linesweep.probe(tmp_path, "header", "netlist", VDDL, VDDL, "line_probe")
    assert expected["forward"][15] == pytest.approx(900e-12, abs=1e-12)
    probe_waves(tmp_path / "probe.txt", broken_at=3)
    with pytest.raises(ValueError, match="did not pass the probe's edge"):
        linesweep.probe(tmp_path, "header", "netlist", VDDL, VDDL, "line_probe")


def test_a_walk_ends_where_it_meets_the_codes_already_walked():
    print("line sweep: a walk is cut at the first code already walked, and kept whole where it meets none")
    assert linesweep.until_met([(3, 9), (3, 1), (2, 23), (2, 15)], {(2, 23), (2, 15)}) == [(3, 9), (3, 1), (2, 23)]
    assert linesweep.until_met([(3, 9), (3, 1)], {(5, 5)}) == [(3, 9), (3, 1)]
    assert linesweep.until_met([(3, 9), (3, 1)], {(3, 9)}) == [(3, 9)]
