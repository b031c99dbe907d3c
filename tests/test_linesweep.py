"""Line sweep measurement on synthetic edges"""

import numpy as np
import pytest

from hibskew import linesweep
from hibskew.spicegen import PERIOD

START = PERIOD / 4 + linesweep.SETTLE_CYCLES * PERIOD


def line_delay(code):
    coarse, fine = code
    return 250e-12 + 125e-12 * coarse + 6e-12 * fine


def mesh_edges(starts):
    """Mesh rising edges from before the sweep to past its last window."""
    return START - 3 * PERIOD + PERIOD * np.arange(int((starts[-1] - START) / PERIOD) + 8)


def edges(codes, tree=505e-12, duty=0.48, drop=None):
    """Mesh edges, and output and leaf edges as a line with these codes would give them."""
    starts = linesweep.window_starts(codes, START)
    mesh = mesh_edges(starts)
    out_rise, out_fall = [], []
    for launch in mesh:
        # the code in force is the one registered by the edge before this one
        k = max([index for index, begin in enumerate(starts[:-1]) if begin + PERIOD / 4 <= launch - PERIOD] or [0])
        delay = line_delay(codes[k][0])
        out_rise.append(launch + delay)
        out_fall.append(launch + delay + duty * PERIOD)
    out_rise, out_fall = np.array(out_rise), np.array(out_fall)
    if drop is not None:
        out_rise = np.delete(out_rise, drop)
    return mesh, out_rise, out_fall, out_rise + tree


def test_delays_recovered_past_one_period():
    print("line sweep: synthetic delays up to 2.2 ns")
    codes = linesweep.schedule()
    rows = linesweep.measure(codes, *edges(codes), START)
    for row, (code, _) in zip(rows, codes):
        assert row["line_ps"] == pytest.approx(line_delay(code) * 1e12, abs=0.1)
        assert row["tree_ps"] == pytest.approx(505, abs=0.1)
        assert row["duty_pct"] == pytest.approx(48, abs=0.1)


def test_tables_and_figures():
    print("line sweep: tables and figures")
    codes = linesweep.schedule()
    rows = linesweep.measure(codes, *edges(codes), START)
    table = linesweep.tables(rows, "tt")
    assert table["coarse_ps"][3] == pytest.approx(625, abs=0.1)
    assert table["fine_ps"][0] == pytest.approx(-6, abs=0.1)
    assert table["fine_ps"][35] == pytest.approx(204, abs=0.1)
    figures = linesweep.figures(rows, table)
    assert figures["fine_over_coarse"] == pytest.approx(204 / 125, abs=1e-3)
    assert figures["range_ns"] == pytest.approx((15 * 125 + 34 * 6) / 1000, abs=1e-3)
    assert figures["lock_multiple"] == 1


def test_strided_fine_sweep_is_interpolated():
    print("line sweep: every third fine code")
    codes = linesweep.schedule(fine_stride=3)
    rows = linesweep.measure(codes, *edges(codes), START)
    table = linesweep.tables(rows, "tt")
    assert table["fine_ps"][11] == pytest.approx(60, abs=0.1)


def test_lost_edge_fails():
    print("line sweep: a lost output edge must fail")
    codes = linesweep.schedule()
    mesh, out_rise, out_fall, leaf = edges(codes)
    lost = int(np.argmin(np.abs(out_rise - (linesweep.window_starts(codes, START)[5] + 2 * PERIOD + line_delay((5, 0))))))
    mesh, out_rise, out_fall, leaf = edges(codes, drop=lost)
    with pytest.raises(ValueError):
        linesweep.measure(codes, mesh, out_rise, out_fall, leaf, START)


def test_preset_sweep():
    print("line sweep: preset sweep, fine at C = 0 then low coarse codes")
    codes = linesweep.preset_schedule()
    rows = linesweep.measure(codes, *edges(codes), START)
    table = linesweep.preset_tables(rows, "tt")
    assert len(table["coarse_ps"]) == 11
    assert table["coarse_ps"][4] == pytest.approx(750, abs=0.1)
    assert table["fine_ps"][1] == 0
    assert table["fine_ps"][21] == pytest.approx(120, abs=0.1)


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


def test_model_sweep_covers_every_coarse_code():
    print("line sweep: the model's sweep, every third fine code and all sixteen coarse codes")
    codes = linesweep.preset_schedule(coarse_codes=16, fine_stride=3)
    rows = linesweep.measure(codes, *edges(codes), START)
    table = linesweep.preset_tables(rows, "tt")
    assert len(table["coarse_ps"]) == 16 and len(table["fine_ps"]) == 36
    assert table["coarse_ps"][15] == pytest.approx(250 + 15 * 125, abs=0.1)
    assert table["fine_ps"][35] == pytest.approx(204, abs=0.1)
    assert table["fine_ps"][17] == pytest.approx(96, abs=0.1)


def slow_edges(codes, duty=0.48):
    """Edges of an ss-like line whose fine code is registered where each edge reaches the fine line.

    The coarse code in force is the one present at the falling edge before the launch, and the fine code the
    one present when the edge before reached the fine line, after its own coarse delay."""
    starts = linesweep.window_starts(codes, START)
    changes = [begin + PERIOD / 4 for begin in starts[:-1]]

    def code_at(time):
        return codes[max([k for k, change in enumerate(changes) if change <= time] or [0])][0]

    def coarse_part(coarse):
        return 355e-12 + 169e-12 * coarse

    mesh = mesh_edges(starts)
    out_rise, out_fall = [], []
    for launch in mesh:
        coarse = code_at(launch - PERIOD / 2)[0]
        previous = launch - PERIOD
        fine = code_at(previous + coarse_part(code_at(previous - PERIOD / 2)[0]))[1]
        delay = coarse_part(coarse) + 7e-12 * fine
        out_rise.append(launch + delay)
        out_fall.append(launch + delay + duty * PERIOD)
    out_rise = np.array(out_rise)
    return mesh, out_rise, np.array(out_fall), out_rise + 725e-12


def test_duty_at_long_coarse_delays():
    print("line sweep: every window's measured pulse sees one code with ss-like delays up to 3.1 ns")
    codes = linesweep.schedule()
    rows = linesweep.measure(codes, *slow_edges(codes), START)
    for row in rows:
        expected = 355 + 169 * row["coarse"] + 7 * row["fine"]
        assert row["line_ps"] == pytest.approx(expected, abs=0.1), (row["coarse"], row["fine"])
        assert row["duty_pct"] == pytest.approx(48, abs=0.1), (row["coarse"], row["fine"])


def test_sample_sweep_takes_every_other_fine_code():
    print("line sweep: a mismatch sample's sweep, every other fine code, with ss-like delays")
    codes = linesweep.schedule(fine_stride=2)
    fine = [code[1] for code, _ in codes[17:]]
    assert fine == [-1, 0] + list(range(2, 35, 2))
    rows = linesweep.measure(codes, *slow_edges(codes), START)
    assert all(row["duty_pct"] == pytest.approx(48, abs=0.1) for row in rows)
    figures = linesweep.figures(rows, linesweep.tables(rows, "ss"))
    assert figures["fine_over_coarse"] == pytest.approx(7 * 34 / 169, abs=1e-3)
