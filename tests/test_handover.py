"""Handover measurement on synthetic edges"""

import numpy as np
import pytest

from hibskew import handover
from hibskew.spicegen import PERIOD

COARSE = [100e-12 + 117e-12 * c for c in range(16)]


def line_delay(code):
    coarse, fine = code
    return 400e-12 + 117e-12 * coarse + 5e-12 * fine


def pulses_of(delays, fall_extra=3e-12, count=20):
    """Output edges of a line whose rising edge k has delay delays(k); each fall follows its rise's delay."""
    launch = PERIOD * np.arange(count)
    rise = np.array([launch[k] + delays(k) for k in range(count)])
    fall = np.array([launch[k] + PERIOD / 2 + delays(k) + fall_extra for k in range(count)])
    return launch, rise, fall


def settled_of(delay, fall_extra=3e-12):
    return {"rise": delay, "fall": delay + fall_extra, "high": PERIOD / 2 + fall_extra,
            "low": PERIOD / 2 - fall_extra}


def test_a_100_ps_cut_reads_100_ps_at_its_edge():
    print("handover: one rising edge 100 ps late reads 100 ps on period, high and low phase")
    old, new = 1.0e-9, 1.0005e-9

    _, rise, fall = pulses_of(lambda k: old if k < 8 else new)
    rise[8] += 100e-12
    result = handover.judge(rise, fall, rise[2], rise[15], 13, settled_of(old), settled_of(new))
    # the period and low phase move by 100.5 ps and the high phase by 100 ps, against 0.5 ps of their own
    assert result["period_move"] == pytest.approx(100e-12, abs=0.2e-12)
    assert result["high_move"] == pytest.approx(99.5e-12, abs=0.2e-12)
    assert result["low_move"] == pytest.approx(100e-12, abs=0.2e-12)
    assert result["period_at"] == pytest.approx(rise[8])
    assert result["high_at"] == pytest.approx(fall[8])
    assert result["lost"] == result["added"] == 0
    assert result["shortest_high_pct"] == pytest.approx(100 * (PERIOD / 2 + 3e-12 - 100e-12) / PERIOD, abs=0.01)


def test_a_cut_of_the_fall_moves_the_high_phase_only():
    print("handover: a falling edge 100 ps early shortens one high phase, not a period")
    old = 1.0e-9
    launch, rise, fall = pulses_of(lambda k: old)
    fall[9] -= 100e-12
    result = handover.judge(rise, fall, rise[2], rise[15], 13, settled_of(old), settled_of(old))
    assert result["period_move"] < 1e-15
    assert result["high_move"] == pytest.approx(100e-12, abs=0.2e-12)
    assert result["low_move"] == pytest.approx(100e-12, abs=0.2e-12)
    assert result["shortest_high_pct"] == pytest.approx(100 * (PERIOD / 2 + 3e-12 - 100e-12) / PERIOD, abs=0.01)
    assert result["shortest_low_pct"] == pytest.approx(100 * (PERIOD / 2 - 3e-12) / PERIOD, abs=0.01)


def test_a_clean_handover_reads_under_a_picosecond():
    print("handover: every edge old, then every edge new, reads no move beyond its own")
    old, new = 1.0e-9, 1.004e-9
    _, rise, fall = pulses_of(lambda k: old if k < 8 else new, fall_extra=3e-12)
    result = handover.judge(rise, fall, rise[2], rise[15], 13, settled_of(old), settled_of(new))
    for name in ("period_move", "high_move", "low_move"):
        assert result[name] < 1e-12
    assert result["own"]["period"] == pytest.approx(4e-12)


def test_a_dither_step_beyond_its_own_step_is_seen():
    print("handover: a 20 ps code step whose edge jumps 30 ps reads 10 ps beyond")
    old, new = 1.0e-9, 1.02e-9
    _, rise, fall = pulses_of(lambda k: old if k < 8 else new + (10e-12 if k == 8 else 0))
    result = handover.judge(rise, fall, rise[2], rise[15], 13, settled_of(old), settled_of(new))
    assert result["own"]["period"] == pytest.approx(20e-12)
    assert result["period_move"] == pytest.approx(10e-12, abs=0.2e-12)


def test_own_moves_from_settled_delays():
    print("handover: own moves of a change from both codes' settled delays")
    old = {"rise": 1.0e-9, "fall": 1.01e-9}
    new = {"rise": 1.02e-9, "fall": 1.0e-9}
    own = handover.own_moves(old, new)
    assert own["period"] == pytest.approx(20e-12)
    assert own["high"] == pytest.approx(30e-12)
    assert own["low"] == pytest.approx(30e-12)


def test_a_lost_pulse_counts_one():
    print("handover: a pulse missing from the window reads one lost")
    old = 1.0e-9
    _, rise, fall = pulses_of(lambda k: old)
    rise, fall = np.delete(rise, 9), np.delete(fall, 8)
    result = handover.judge(rise, fall, rise[2], rise[14], 13, settled_of(old), settled_of(old))
    assert result["lost"] == 1 and result["added"] == 0


@pytest.mark.parametrize("rise,fall", [([], []), ([1e-9, 0.5e-9, 2e-9], [1.5e-9, 2.5e-9, 3e-9]),
                                       ([1e-9, np.nan, 3.5e-9], [1.5e-9, 2.5e-9, 3e-9])])
def test_garbled_or_empty_edges_fail(rise, fall):
    print(f"handover: garbled edges {rise} fail")
    with pytest.raises(ValueError):
        handover.judge(np.array(rise), np.array(fall), 1e-9, 2e-9, 1, settled_of(1e-9), settled_of(1e-9))


def test_worst_is_picked_in_both_orders():
    print("handover: the worst of two changes, given in either order")
    first = {"lost": 0, "added": 1, "period_move": 5e-12, "period_at": 1e-9, "high_move": 80e-12,
             "high_at": 2e-9, "low_move": 3e-12, "low_at": 3e-9, "shortest_high_pct": 38.0,
             "shortest_low_pct": 47.0, "label": "a"}
    second = {"lost": 2, "added": 0, "period_move": 60e-12, "period_at": 4e-9, "high_move": 7e-12,
              "high_at": 5e-9, "low_move": 9e-12, "low_at": 6e-9, "shortest_high_pct": 44.0,
              "shortest_low_pct": 41.0, "label": "b"}
    for order in ([first, second], [second, first]):
        summary = handover.worst(order)
        assert summary["period_move"]["label"] == "b" and summary["period_move"]["value"] == 60e-12
        assert summary["high_move"]["label"] == "a" and summary["high_move"]["at"] == 2e-9
        assert summary["low_move"]["label"] == "b"
        assert summary["shortest_high_pct"]["label"] == "a"
        assert summary["shortest_low_pct"]["label"] == "b"
        assert summary["edges_lost"] == 2 and summary["edges_added"] == 1
    with pytest.raises(ValueError):
        handover.worst([])


def synthetic_run(events, end, hazard=0.0):
    """Edges of a line that gives each edge the code in force at its launch, and hazard more on the first
    rising edge launched after each handover's pins."""
    count = int(end / PERIOD) + 6
    mesh_rise = PERIOD * np.arange(count)
    mesh_fall = mesh_rise + PERIOD / 2
    times = np.array([event["time"] for event in events])

    def code_at(launch):
        return events[int(np.searchsorted(times, launch, side="right")) - 1]["code"]

    out_rise = np.array([launch + line_delay(code_at(launch)) for launch in mesh_rise])
    out_fall = np.array([launch + line_delay(code_at(launch)) + 3e-12 for launch in mesh_fall])
    for event in events[1:]:
        if event["kind"] == "handover":
            index = int(np.searchsorted(mesh_rise, event["time"]))
            out_rise[index] += hazard
    return mesh_rise, mesh_fall, out_rise, out_fall


def test_the_schedule_reads_clean_on_a_clean_line():
    print("handover: the whole schedule on a line that changes cleanly reads no move, edge or short phase")
    events, end = handover.schedule(0.4e-9, COARSE)
    results, codes = handover.measure(events, end, *synthetic_run(events, end), COARSE)
    assert len(results) == sum(event["kind"] is not None for event in events)
    assert set(codes) >= {(5, 29), (6, 6), (14, 29), (15, 6), (7, 1), (6, 17), (6, 16), (6, 19)}
    assert codes[(6, 19)]["rise"] == pytest.approx(line_delay((6, 19)), abs=1e-15)
    figures, _ = handover.report(results)
    assert figures["edge_errors"] == 0
    for kind in ("handover", "search_end", "dither"):
        for name in ("period", "high", "low"):
            assert figures[f"{kind}_{name}_move_ps"] < 1
    # the search's end shortens the delay by 37 ps, which one high phase takes
    step = line_delay((7, 1)) - line_delay((6, 17))
    assert figures["shortest_high_pct"] == pytest.approx(100 * (PERIOD / 2 + 3e-12 - step) / PERIOD, abs=0.01)


def test_the_schedule_finds_a_100_ps_hazard():
    print("handover: a 100 ps late edge at every handover reads about 100 ps and spares the dither")
    events, end = handover.schedule(0.4e-9, COARSE)
    results, _ = handover.measure(events, end, *synthetic_run(events, end, hazard=100e-12), COARSE)
    figures, notes = handover.report(results)
    assert figures["handover_period_move_ps"] == pytest.approx(100, abs=1)
    assert figures["handover_phases_high_move_ps"] > 90
    assert figures["dither_period_move_ps"] < 1
    assert any("handover period move" in note for note in notes)


def test_the_schedule_arrives_at_16_phases_both_ways():
    print("handover: each group's phase sweep arrives at 16 phases each way, two periods apart at least")
    events, _ = handover.schedule(0.4e-9, COARSE)
    for kind in ("handover", "search_end"):
        phases = [event["phase"] for event in events if event["kind"] == kind and event["phase"] is not None]
        assert len(phases) == 16 * (3 if kind == "handover" else 1) * (2 if kind == "handover" else 1)
    times = [event["time"] for event in events]
    assert min(np.diff(times)) >= 2 * PERIOD

    # changes follow each other by four periods at C = 14 and three at C = 5 where the line takes 2.3 ns at C = 15
    slow = [2.3e-9 * c / 15 for c in range(16)]
    events, _ = handover.schedule(0.4e-9, slow)
    far = [e["time"] for e in events if e["phase"] is not None and e["label"].startswith("(14, 29)")]
    assert min(np.diff(far)) == pytest.approx((8 + 2 / 32) * PERIOD)
    near = [e["time"] for e in events if e["phase"] is not None and e["label"].startswith("(5, 29)")]
    assert min(np.diff(near)) == pytest.approx((6 + 2 / 32) * PERIOD)
    there = sorted(e["phase"] for e in events if e["label"].startswith("(5, 29) -> (6, 6) at"))
    assert there == pytest.approx([k / 16 for k in range(16)])


def test_release_lands_inside_the_window():
    print("handover: every change at the release timing lands at an end of the window after clk100")
    lag = 0.4e-9
    events, _ = handover.schedule(lag, COARSE)
    released = [event for event in events[1:] if event["phase"] is None]
    assert len(released) == 4 * 5 + 4
    for event in released:
        after = (event["time"] - lag) % PERIOD
        assert min(abs(after - edge) for edge in handover.RELEASE_WINDOW) < 1e-15
