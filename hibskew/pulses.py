"""Clock pulse integrity"""

import math

import numpy as np

from hibskew import skew


def edges(t, v, level):
    """Rising and falling crossings of level. A waveform that never rises through the level fails."""
    try:
        rise = skew.crossings(t, v, level, rising=True)
        fall = skew.crossings(t, v, level, rising=False)
    except skew.SkewError as error:
        raise ValueError(str(error)) from None
    if len(rise) == 0:
        raise ValueError(f"no rising edge through {level:g}")
    return rise, fall


def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} edges must be a 1-D list of times")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} edges hold a non-finite time")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} edges are not in increasing order")
    return values


def _index(rise, time, period, name):
    if len(rise) == 0:
        raise ValueError("no rising edge")
    index = int(np.argmin(np.abs(rise - time)))
    # match to a millionth of a period, to allow for times that were rounded once
    if abs(rise[index] - time) > 1e-6 * period:
        raise ValueError(f"the window's {name} end at {time:.6g} s is no rising edge")
    return index


def match(centres, inside, unmatched):
    """Lost and added edges of an order-kept matching of output edges to the periods' expected edges.

    Each expected edge (centres) takes at most one output edge (inside), in order, and each output edge at
    most one expected edge. A pair costs the distance between its two times and every edge left alone costs
    unmatched, and the matching of least cost is taken, so a late edge still counts as its own period's
    while a lost pulse and an added one count two and never cancel."""
    count, edges = len(centres), len(inside)
    cost = np.empty((count + 1, edges + 1))
    cost[0, :] = unmatched * np.arange(edges + 1)
    cost[:, 0] = unmatched * np.arange(count + 1)
    for i in range(1, count + 1):
        pair = cost[i - 1, :-1] + np.abs(inside - centres[i - 1])
        for j in range(1, edges + 1):
            cost[i, j] = min(pair[j - 1], cost[i - 1, j] + unmatched, cost[i, j - 1] + unmatched)

    # walk back along the cheapest path, preferring a pair
    lost = added = 0
    i, j = count, edges
    while i > 0 or j > 0:
        if i > 0 and j > 0 and cost[i, j] == cost[i - 1, j - 1] + abs(inside[j - 1] - centres[i - 1]):
            i, j = i - 1, j - 1
        elif i > 0 and cost[i, j] == cost[i - 1, j] + unmatched:
            lost, i = lost + 1, i - 1
        else:
            added, j = added + 1, j - 1
    return {"lost": lost, "added": added}


def window(rise, fall, first, last, periods, period, launch=None):
    """Pulses from the rising edge at first to the one at last, whose launch edges lie periods apart.

    Each of the periods launching edges after the first is matched to at most one rising edge in (first,
    last] near its expected edge, its own launch time plus a delay that moves evenly from the first edge's
    to the last's (launch, the periods + 1 launching edges, or periods evenly spaced by period). A lost edge
    or a runt that stays under the level reads one lost, an added pulse one added, and a lost and an added
    pulse in one window read two. Phases are in percent of period, the launching clock's period, and each pulse's duty is its high
    phase over its own period."""
    rise, fall = _times(rise, "rising"), _times(fall, "falling")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods!r}")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, got {period!r}")
    begin = _index(rise, first, period, "first")
    end = _index(rise, last, period, "last")
    if end <= begin:
        raise ValueError("the window's last edge does not follow its first")
    first, last = rise[begin], rise[end]

    # expected output edge of every launching period
    if launch is None:
        launch = first + period * np.arange(periods + 1)
    launch = _times(launch, "launching")
    if len(launch) != periods + 1:
        raise ValueError(f"{len(launch)} launching edges for {periods} periods")
    delays = np.linspace(first - launch[0], last - launch[-1], periods + 1)
    if abs(delays[-1] - delays[0]) >= period / 2:
        raise ValueError(f"the delay moves by {abs(delays[-1] - delays[0]) / period:.2f} periods in the window")
    inside = rise[(rise > first) & (rise <= last)]
    matched = match(launch[1:] + delays[1:], inside, period / 2)

    # pair each rising edge with the one falling edge before the next
    starts = rise[begin:end + 1]
    falls = fall[(fall > starts[0]) & (fall < starts[-1])]
    if len(falls) != len(starts) - 1 or np.any(falls <= starts[:-1]) or np.any(falls >= starts[1:]):
        raise ValueError("rising and falling edges do not alternate inside the window")

    high = falls - starts[:-1]
    low = starts[1:] - falls
    duty = 100 * high / np.diff(starts)
    count = len(starts) - 1
    return {
        "count": count,
        "periods": int(periods),
        "lost": matched["lost"],
        "added": matched["added"],
        "shortest_period": float(np.diff(starts).min()),
        "shortest_high_pct": float(100 * high.min() / period),
        "shortest_low_pct": float(100 * low.min() / period),
        "least_duty_pct": float(duty.min()),
        "most_duty_pct": float(duty.max()),
    }


def record(rise, fall, launch, begin, end, period):
    """Every pulse of a clock whose launching edges are launch, from its first rising edge after begin to its
    last before end.

    The launching edges in the same span, moved by the clock's delay at the first pulse, give the count of
    periods. A delay that moves by a quarter period or more across the span fails, because the count would
    be in doubt."""
    rise, launch = _times(rise, "rising"), _times(launch, "launching")
    inside = rise[(rise > begin) & (rise < end)]
    if len(inside) < 2:
        raise ValueError(f"fewer than two rising edges between {begin:.6g} and {end:.6g} s")
    first, last = inside[0], inside[-1]
    before = launch[launch <= first]
    if len(before) == 0:
        raise ValueError("no launching edge before the first pulse")
    delay = first - before[-1]
    spanned = (last - first) / period
    periods = int(round(spanned))
    if abs(spanned - periods) >= 0.25:
        raise ValueError(f"the clock's delay moved by {abs(spanned - periods):.2f} periods across the record")
    launched = launch[(launch > first - delay - period / 4) & (launch < last - delay + period / 4)]
    if len(launched) - 1 != periods:
        raise ValueError(f"{len(launched) - 1} launching periods against {periods} spanned")
    return window(rise, fall, first, last, periods, period, launch=launched)
