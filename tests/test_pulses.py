"""Pulse integrity on synthetic clocks"""

import numpy as np
import pytest

from hibskew import pulses

PERIOD = 1.25e-9
VDD = 1.8
SLEW = 40e-12


def clock(highs, runts=(), stop=None):
    """A trapezoid clock with the given (rise, fall) pulses, which cross VDD / 2 at exactly those times.

    A runt is a triangle at the given time that peaks at 0.6 V, under the level."""
    points = [(0.0, 0.0)]
    for rise, fall in highs:
        points += [(rise - SLEW / 2, 0.0), (rise + SLEW / 2, VDD), (fall - SLEW / 2, VDD), (fall + SLEW / 2, 0.0)]
    for time in runts:
        points += [(time - SLEW, 0.0), (time, 0.6), (time + SLEW, 0.0)]
    points.sort()
    stop = stop or points[-1][0] + PERIOD
    t = np.arange(0, stop, 1e-12)
    return t, np.interp(t, [p[0] for p in points], [p[1] for p in points])


def regular(count=10, high=0.5, start=1e-9):
    return [(start + k * PERIOD, start + (k + high) * PERIOD) for k in range(count)]


def test_clean_clock():
    print("pulses: a clean 50 % clock counts its periods, one period, half high and half low")
    rise, fall = pulses.edges(*clock(regular()), VDD / 2)
    assert len(rise) == 10 and len(fall) == 10
    result = pulses.window(rise, fall, rise[1], rise[9], 8, PERIOD)
    assert result["count"] == 8 and result["lost"] == 0 and result["added"] == 0
    assert result["shortest_period"] == pytest.approx(PERIOD, abs=1e-15)
    assert result["shortest_high_pct"] == pytest.approx(50, abs=1e-3)
    assert result["shortest_low_pct"] == pytest.approx(50, abs=1e-3)


def test_missing_pulse_reads_one_less():
    print("pulses: a clock with its sixth pulse missing reads 7 edges for 8 periods")
    highs = regular()
    del highs[5]
    rise, fall = pulses.edges(*clock(highs), VDD / 2)
    result = pulses.window(rise, fall, rise[1], rise[-1], 8, PERIOD)
    assert result["count"] == 7 and result["lost"] == 1 and result["added"] == 0
    assert result["shortest_period"] == pytest.approx(PERIOD, abs=1e-15)


def test_extra_narrow_pulse_reads_one_more():
    print("pulses: a 15 % pulse added 60 % into a period reads 9 edges, 10 % low, 15 % high, 500 ps period")
    highs = regular()
    rise5 = highs[5][0]
    highs.append((rise5 + 0.6 * PERIOD, rise5 + 0.75 * PERIOD))
    rise, fall = pulses.edges(*clock(sorted(highs)), VDD / 2)
    result = pulses.window(rise, fall, rise[1], rise[-1], 8, PERIOD)
    assert result["count"] == 9 and result["added"] == 1 and result["lost"] == 0
    assert result["shortest_high_pct"] == pytest.approx(15, abs=1e-3)
    assert result["shortest_low_pct"] == pytest.approx(10, abs=1e-3)
    assert result["shortest_period"] == pytest.approx(0.4 * PERIOD, abs=1e-15)


def test_runt_is_no_edge():
    print("pulses: a runt to 0.6 V in place of a pulse reads as a lost edge")
    highs = regular()
    runt = highs.pop(5)[0] + 0.25 * PERIOD
    t, v = clock(highs, runts=[runt])
    assert 0.55 < v.max() and np.max(v[np.abs(t - runt) < PERIOD / 4]) == pytest.approx(0.6, abs=0.01)
    rise, fall = pulses.edges(t, v, VDD / 2)
    result = pulses.window(rise, fall, rise[1], rise[-1], 8, PERIOD)
    assert result["count"] == 7 and result["lost"] == 1


def test_duty_40_60_reads_the_right_way_round():
    print("pulses: a 40 % high clock reads 40 % high and 60 % low, and its inverse 60 % high")
    t, v = clock(regular(high=0.4))
    rise, fall = pulses.edges(t, v, VDD / 2)
    result = pulses.window(rise, fall, rise[1], rise[9], 8, PERIOD)
    assert result["shortest_high_pct"] == pytest.approx(40, abs=1e-3)
    assert result["shortest_low_pct"] == pytest.approx(60, abs=1e-3)
    inverse_rise, inverse_fall = pulses.edges(t, VDD - v, VDD / 2)
    inverse = pulses.window(inverse_rise, inverse_fall, inverse_rise[1], inverse_rise[8], 7, PERIOD)
    assert inverse["shortest_high_pct"] == pytest.approx(60, abs=1e-3)
    assert inverse["shortest_low_pct"] == pytest.approx(40, abs=1e-3)
    with pytest.raises(ValueError):
        pulses.window(fall, rise, rise[1], rise[9], 8, PERIOD)


@pytest.mark.parametrize("short,shorter", [(2, 7), (7, 2)])
def test_minimum_is_picked_in_both_orders(short, shorter):
    print(f"pulses: 45 % and 42 % highs, 47 % and 44 % lows, the shorter ones near pulse {shorter}")
    highs = regular(count=12)
    for index, high in ((short, 0.45), (shorter, 0.42)):
        highs[index] = (highs[index][0], highs[index][0] + high * PERIOD)

    # move two rising edges early, which shortens the low phase and the period before each
    for index, early in ((short + 2, 0.03), (shorter + 2, 0.06)):
        highs[index] = (highs[index][0] - early * PERIOD, highs[index][1])
    rise, fall = pulses.edges(*clock(highs), VDD / 2)
    result = pulses.window(rise, fall, rise[0], rise[-1], 11, PERIOD)
    assert result["count"] == 11
    assert result["shortest_high_pct"] == pytest.approx(42, abs=1e-3)
    assert result["shortest_low_pct"] == pytest.approx(44, abs=1e-3)
    assert result["shortest_period"] == pytest.approx(0.94 * PERIOD, abs=1e-15)


def test_garbled_input_fails():
    print("pulses: no crossing, NaN, unequal lengths, a wrong window or unpaired edges must fail")
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        pulses.edges(t, np.zeros_like(t), VDD / 2)
    with pytest.raises(ValueError):
        pulses.edges(t, np.where(t > 5e-9, np.nan, 0.0), VDD / 2)
    with pytest.raises(ValueError):
        pulses.edges(t, np.zeros(1000), VDD / 2)
    rise, fall = pulses.edges(*clock(regular()), VDD / 2)
    with pytest.raises(ValueError):
        pulses.window([], [], 0.0, 1e-9, 1, PERIOD)
    with pytest.raises(ValueError):
        pulses.window(np.append(rise[:-1], np.nan), fall, rise[1], rise[8], 7, PERIOD)
    with pytest.raises(ValueError):
        pulses.window(rise, fall, rise[1] + 5e-12, rise[8], 7, PERIOD)
    with pytest.raises(ValueError):
        pulses.window(rise, fall, rise[8], rise[1], 7, PERIOD)
    with pytest.raises(ValueError):
        pulses.window(rise, fall, rise[1], rise[8], 0, PERIOD)
    with pytest.raises(ValueError):
        pulses.window(rise, fall, rise[1], rise[8], 7, float("nan"))
    with pytest.raises(ValueError):
        pulses.window(rise, np.delete(fall, 4), rise[1], rise[8], 7, PERIOD)
    with pytest.raises(ValueError):
        pulses.window(rise, fall[::-1], rise[1], rise[8], 7, PERIOD)


def test_duty_is_over_each_pulse_own_period():
    print("pulses: a pulse of 650 ps in a 1.3 ns period reads 50 % duty, not 52 %, and a 45 % one the least")
    highs = regular(count=12)
    highs[4] = (highs[4][0], highs[4][0] + 0.65e-9)
    highs[7] = (highs[7][0], highs[7][0] + 0.45 * PERIOD)
    for index in range(5, 12):
        highs[index] = (highs[index][0] + 0.05e-9, highs[index][1] + 0.05e-9)
    rise, fall = pulses.edges(*clock(highs), VDD / 2)
    result = pulses.window(rise, fall, rise[0], rise[-1], 11, PERIOD)
    assert result["least_duty_pct"] == pytest.approx(45, abs=1e-3)
    assert result["most_duty_pct"] == pytest.approx(50, abs=1e-3)
    assert result["shortest_high_pct"] == pytest.approx(45, abs=1e-3)


@pytest.mark.parametrize("wide,narrow", [(3, 8), (8, 3)])
def test_record_finds_both_extremes_in_either_order(wide, narrow):
    print(f"pulses: a record with a 57 % pulse at {wide} and a 43 % one at {narrow} reads both, launched 300 ps before")
    highs = regular(count=12, start=1.3e-9)
    for index, high in ((wide, 0.57), (narrow, 0.43)):
        highs[index] = (highs[index][0], highs[index][0] + high * PERIOD)
    rise, fall = pulses.edges(*clock(highs), VDD / 2)
    launch = 1.0e-9 + PERIOD * np.arange(14)
    result = pulses.record(rise, fall, launch, 0.0, 20e-9, PERIOD)
    assert result["count"] == 11 and result["lost"] == 0 and result["added"] == 0
    assert result["least_duty_pct"] == pytest.approx(43, abs=1e-3)
    assert result["most_duty_pct"] == pytest.approx(57, abs=1e-3)


def test_record_counts_a_lost_pulse():
    print("pulses: a record missing its sixth pulse reads one edge lost against its launching clock")
    highs = regular(count=12, start=1.3e-9)
    del highs[5]
    rise, fall = pulses.edges(*clock(highs), VDD / 2)
    launch = 1.0e-9 + PERIOD * np.arange(14)
    result = pulses.record(rise, fall, launch, 0.0, 20e-9, PERIOD)
    assert result["lost"] == 1 and result["count"] == 10


def test_record_fails_on_a_moving_delay_or_a_short_record():
    print("pulses: a delay that drifts by half a period, one pulse only or a launch after the pulses must fail")
    highs = [(1.3e-9 + k * 1.31e-9, 1.3e-9 + k * 1.31e-9 + 0.6e-9) for k in range(12)]
    rise, fall = pulses.edges(*clock(highs), VDD / 2)
    launch = 1.0e-9 + PERIOD * np.arange(14)
    with pytest.raises(ValueError):
        pulses.record(rise, fall, launch, 0.0, 20e-9, PERIOD)
    rise, fall = pulses.edges(*clock(regular(count=12, start=1.3e-9)), VDD / 2)
    with pytest.raises(ValueError):
        pulses.record(rise, fall, launch, 0.0, 2.0e-9, PERIOD)
    with pytest.raises(ValueError):
        pulses.record(rise, fall, launch + 1e-9, 0.0, 20e-9, PERIOD)


@pytest.mark.parametrize("removed,glitch", [(10, 30), (30, 10), (12, 13), (14, 12)])
def test_lost_and_added_pulses_never_cancel(removed, glitch):
    print(f"pulses: 40 periods with pulse {removed} removed and a 60 ps glitch in period {glitch} read 1 lost "
          "and 1 added")
    highs = regular(count=42, start=1.3e-9)
    rise_at = highs[glitch][0]
    del highs[removed]
    highs.append((rise_at + 0.7 * PERIOD, rise_at + 0.7 * PERIOD + 60e-12))
    rise, fall = pulses.edges(*clock(sorted(highs)), VDD / 2)
    launch = 1.0e-9 + PERIOD * np.arange(44)
    result = pulses.record(rise, fall, launch, 0.0, 60e-9, PERIOD)
    assert result["lost"] == 1 and result["added"] == 1
    assert result["count"] == result["periods"]


def test_two_lost_pulses_and_one_added_read_three():
    print("pulses: two pulses removed and one glitch added read 2 lost and 1 added, not one lost")
    highs = regular(count=30, start=1.3e-9)
    rise_at = highs[20][0]
    for index in (15, 5):
        del highs[index]
    highs.append((rise_at + 0.6 * PERIOD, rise_at + 0.7 * PERIOD))
    rise, fall = pulses.edges(*clock(sorted(highs)), VDD / 2)
    result = pulses.window(rise, fall, rise[0], rise[-1], 29, PERIOD)
    assert (result["lost"], result["added"]) == (2, 1)


def test_pulse_of_30_percent_duty_reads_30():
    print("pulses: one pulse of 30 % duty in a record of 50 % pulses reads a least duty of 30 % and no edge error")
    highs = regular(count=20, start=1.3e-9)
    highs[9] = (highs[9][0], highs[9][0] + 0.3 * PERIOD)
    rise, fall = pulses.edges(*clock(highs), VDD / 2)
    launch = 1.0e-9 + PERIOD * np.arange(22)
    result = pulses.record(rise, fall, launch, 0.0, 30e-9, PERIOD)
    assert result["least_duty_pct"] == pytest.approx(30, abs=1e-3)
    assert result["most_duty_pct"] == pytest.approx(50, abs=1e-3)
    assert result["lost"] == 0 and result["added"] == 0


def test_late_edge_stays_its_own_period():
    print("pulses: an edge 400 ps late is its own period's, with no edge lost or added")
    highs = regular(count=12)
    highs[6] = (highs[6][0] + 400e-12, highs[6][1])
    rise, fall = pulses.edges(*clock(highs), VDD / 2)
    result = pulses.window(rise, fall, rise[0], rise[-1], 11, PERIOD)
    assert result["lost"] == 0 and result["added"] == 0
    assert result["shortest_period"] == pytest.approx(PERIOD - 400e-12, abs=1e-15)
