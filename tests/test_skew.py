# Skew extraction tests

import numpy as np
import pytest

from hibskew import skew
from hibskew.skew import SkewError

PERIOD = 1250e-12
RISE = 60e-12
VDD = 1.8
LEVEL = 0.9


def clock(t, first_edge, high=PERIOD / 2, period=PERIOD):
    """Trapezoid clock whose rising ramp crosses mid-supply at first_edge + k*period."""
    phase = np.mod(t - first_edge + RISE / 2, period)
    rising = np.clip(phase / RISE, 0.0, 1.0)
    falling = np.clip((phase - high) / RISE, 0.0, 1.0)
    return VDD * (rising - falling)


def waves(leaf_shift, cycles=40, step=3.7e-12, leaf_high=PERIOD / 2):
    t = np.arange(0.0, cycles * PERIOD, step)
    mesh = clock(t, 200e-12)
    leaf = clock(t, 200e-12 + leaf_shift, high=leaf_high)
    return t, mesh, leaf


def write_wrdata(path, t, *signals, header=True):
    with open(path, "w") as handle:
        if header:
            handle.write(" ".join(f"time v{k}" for k in range(len(signals))) + "\n")
        for index, time in enumerate(t):
            handle.write(" ".join(f"{time:.9e} {signal[index]:.9e}" for signal in signals) + "\n")


def skews_ps(edges):
    return np.array([edge[1] for edge in edges]) * 1e12


def test_crossings_rising_and_falling():
    print("crossings of a trapezoid clock")
    t, mesh, _ = waves(0.0, cycles=4)
    rising = skew.crossings(t, mesh, LEVEL, rising=True)
    falling = skew.crossings(t, mesh, LEVEL, rising=False)
    print(f"rising {rising * 1e12} ps, falling {falling * 1e12} ps")
    assert np.allclose(rising, 200e-12 + PERIOD * np.arange(4), atol=0.05e-12)
    assert np.allclose(falling, 200e-12 + PERIOD / 2 + PERIOD * np.arange(4), atol=0.05e-12)


@pytest.mark.parametrize("shift_ps", [23.0, -7.0])
def test_leaf_skew_known_value(shift_ps):
    print(f"leaf shifted by {shift_ps:+} ps")
    t, mesh, leaf = waves(shift_ps * 1e-12)
    edges = skew.leaf_skew(t, mesh, leaf, LEVEL)
    values = skews_ps(edges)
    print(f"{len(edges)} edges, skew {values.min():.3f} to {values.max():.3f} ps")
    assert len(edges) >= 38
    assert np.all(np.abs(values - shift_ps) < 0.5)


@pytest.mark.parametrize("first, second", [(23.0, -7.0), (-7.0, 23.0)])
def test_per_update_mean_both_orders(first, second):
    # Switch where both leaf waves are low, so no edge is made or lost
    print(f"leaf {first:+} ps for 5 updates, then {second:+} ps")
    t = np.arange(0.0, 80 * PERIOD, 3.7e-12)
    mesh = clock(t, 200e-12)
    switch = 200e-12 + 40 * PERIOD - PERIOD / 4
    leaf = np.where(t < switch, clock(t, 200e-12 + first * 1e-12), clock(t, 200e-12 + second * 1e-12))
    edges = skew.leaf_skew(t, mesh, leaf, LEVEL)
    updates = skew.mean_skew_per_update(edges, update_s=8 * PERIOD, t0=200e-12 - PERIOD / 2)
    means = [update[1] * 1e12 for update in updates]
    counts = [update[2] for update in updates]
    print(f"means {np.round(means, 3)} counts {counts}")
    assert len(updates) == 10
    assert all(count == 8 for count in counts)
    assert np.all(np.abs(np.array(means[:5]) - first) < 0.5)
    assert np.all(np.abs(np.array(means[5:]) - second) < 0.5)


def test_wrapped_skew_picks_nearest_edge():
    print("leaf late by 0.9 T reads as early by 0.1 T")
    t, mesh, leaf = waves(0.9 * PERIOD)
    values = skews_ps(skew.leaf_skew(t, mesh, leaf, LEVEL))
    print(f"skew {values.mean():.3f} ps")
    assert np.all(np.abs(values + 0.1 * PERIOD * 1e12) < 0.5)


def test_falling_edge_not_taken_for_rising():
    # The leaf falls 2 ps after a mesh edge and rises 300 ps after one
    print("leaf falling edge next to the mesh edge")
    t, mesh, leaf = waves(300e-12, leaf_high=PERIOD - 300e-12 + 2e-12)
    values = skews_ps(skew.leaf_skew(t, mesh, leaf, LEVEL))
    print(f"skew {values.min():.3f} to {values.max():.3f} ps")
    assert np.all(np.abs(values - 300.0) < 0.5)


def test_read_wrdata_round_trip(tmp_path):
    print("wrdata file with a header and two signals")
    t, mesh, leaf = waves(23e-12, cycles=10)
    path = tmp_path / "loop.txt"
    write_wrdata(path, t, mesh, leaf)
    time, values = skew.read_wrdata(path, 2)
    assert values.shape == (2, len(t))
    values_ps = skews_ps(skew.leaf_skew(time, values[0], values[1], LEVEL))
    print(f"skew {values_ps.mean():.3f} ps")
    assert np.all(np.abs(values_ps - 23.0) < 0.5)


def test_command_line(tmp_path, capsys):
    print("command line on a file with the leaf early by 7 ps")
    t, mesh, leaf = waves(-7e-12, cycles=24)
    path = tmp_path / "loop.txt"
    write_wrdata(path, t, mesh, leaf, header=False)
    assert skew.main([str(path), "--last", "2"]) == 0
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    print(figures)
    assert abs(float(figures["skew_mean_last_ps"]) + 7.0) < 0.5
    assert int(figures["updates_in_last"]) == 2


@pytest.mark.parametrize("name, text, message", [
    ("empty.txt", "", "no data rows"),
    ("header_only.txt", "time v(mesh) time v(leaf)\n", "no data rows"),
    ("garbled.txt", "0 0 0 0\n1e-12 0.1 1e-12 0.x\n2e-12 0.2 2e-12 0.2\n", "non-numeric"),
    ("short.txt", "0 0 0 0\n1e-12 0.1 1e-12\n", "expected 4 columns"),
    ("backwards.txt", "0 0 0 0\n2e-12 0.1 2e-12 0.1\n1e-12 0.2 1e-12 0.2\n", "does not increase"),
    ("mismatch.txt", "0 0 0 0\n1e-12 0.1 2e-12 0.1\n", "differs"),
])
def test_read_wrdata_rejects_bad_file(tmp_path, name, text, message):
    print(f"bad input {name}")
    path = tmp_path / name
    path.write_text(text)
    with pytest.raises(SkewError, match=message):
        skew.read_wrdata(path, 2)


def test_read_wrdata_missing_file(tmp_path):
    print("missing input")
    with pytest.raises(SkewError, match="cannot read"):
        skew.read_wrdata(tmp_path / "absent.txt", 2)


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    print("command line on a missing file")
    assert skew.main([str(tmp_path / "absent.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_leaf_without_edges_fails():
    print("flat leaf")
    t, mesh, _ = waves(0.0, cycles=4)
    with pytest.raises(SkewError, match="no rising edge"):
        skew.leaf_skew(t, mesh, np.zeros_like(t), LEVEL)


@pytest.mark.parametrize("step", [40e-12, -40e-12])
def test_correction_updates_known_answer(step):
    # Skew holds the step for 10 updates, then falls linearly to zero over 20
    print(f"step of {step * 1e12:+.0f} ps")
    profile = np.concatenate([np.ones(10), np.linspace(1, 0, 21)[1:], np.zeros(20)])
    count = skew.correction_updates(profile * step, step, window=8)
    means = [profile[k:k + 8].mean() for k in range(len(profile) - 7)]
    expected = next(k for k, value in enumerate(means) if value < 0.5) + 8
    print(f"corrected after {count} updates, expected {expected}")
    assert count == expected == 24


def test_correction_updates_never_corrected():
    print("skew that never falls")
    assert skew.correction_updates(np.full(50, 40e-12), 40e-12) is None
    with pytest.raises(SkewError, match="non-zero"):
        skew.correction_updates(np.zeros(10), 0.0)
