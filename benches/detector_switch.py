"""Switching points of the detector skew ramp"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector_ramp  # noqa: E402
from hibskew import skew  # noqa: E402


STRAY = 5e-12
BAND = 2e-12


class RampError(Exception):
    pass


def crossings(t, v, level):
    """Rising crossings of level, each from the cubic through the two points either side.

    A straight line between time points 15 ps apart misplaces a curved edge by up to
    0.3 ps, which is more than the ramp's step."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    below = v < level
    result = []
    for index in np.nonzero(below[:-1] & ~below[1:])[0]:
        if index < 1 or index + 3 > len(t):
            result.append(float(t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])))
            continue
        times, values = t[index - 1:index + 3], v[index - 1:index + 3]
        scale = times[-1] - times[0]
        cubic = np.polyfit((times - times[0]) / scale, values - level, 3)
        low, high = (times[1] - times[0]) / scale - 1e-6, (times[2] - times[0]) / scale + 1e-6
        inside = [root.real for root in np.roots(cubic) if abs(root.imag) < 1e-9 and low <= root.real <= high]
        if len(inside) != 1:
            raise RampError(f"no single crossing of {level:g} V near {t[index] * 1e9:.4f} ns")
        result.append(float(times[0] + inside[0] * scale))
    return np.array(result)


def rise_times(t, v, vdd, low=0.2, high=0.8):
    """Time from low to high share of vdd of every rising edge.

    Each crossing of the low level is paired with the next crossing of the high level, and a record whose
    crossings do not alternate fails."""
    starts = crossings(t, v, low * vdd)
    ends = crossings(t, v, high * vdd)
    if len(starts) == 0:
        raise RampError("no rising edge to time")
    if len(starts) != len(ends):
        raise RampError(f"{len(starts)} crossings of {low:.0%} against {len(ends)} of {high:.0%}")
    if np.any(ends <= starts) or np.any(starts[1:] <= ends[:-1]):
        raise RampError(f"the crossings of {low:.0%} and {high:.0%} do not alternate")
    return ends - starts


def slew(t, v, vdd):
    """Mean 20 to 80 % rise time, which must hold within STRAY over the record."""
    times = rise_times(t, v, vdd)
    if np.ptp(times) > STRAY:
        raise RampError(f"the rise time varies by {np.ptp(times) * 1e12:.2f} ps over the record")
    return float(np.mean(times))


def pair(mesh_edges, leaf_edges, period):
    """Each leaf edge with the nearest mesh edge, as (mesh edge index, skew)."""
    result = []
    for edge in leaf_edges:
        index = int(np.argmin(np.abs(mesh_edges - edge)))
        value = edge - mesh_edges[index]
        if abs(value) < period / 2:
            result.append((index, float(value)))
    return result


def races(t, mesh, leaf, early, level, period=detector_ramp.PERIOD, latency=2):
    """Port skew and decision of every race, in order.

    A race's decision is read from early half a period after the mesh edge that comes
    latency edges after the race, which is when the holding flip-flop has passed it on.
    The decision is 1 when early is high, that is when the leaf won."""
    mesh_edges = crossings(t, mesh, level)
    result = []
    for index, value in pair(mesh_edges, crossings(t, leaf, level), period):
        when = mesh_edges[index]
        if index + latency >= len(mesh_edges):
            raise RampError(f"the race at {when * 1e9:.3f} ns has no mesh edge {latency} edges later")
        read = mesh_edges[index + latency] + period / 2
        if read > t[-1]:
            raise RampError(f"the race at {when * 1e9:.3f} ns is read at {read * 1e9:.3f} ns, after the record ends")
        result.append((index, float(value), int(np.interp(read, t, early) > level)))
    return result


def early_at(t, early, level, mesh_edges, index, period=detector_ramp.PERIOD):
    if index >= len(mesh_edges) or mesh_edges[index] + period / 2 > t[-1]:
        raise RampError(f"early cannot be read after mesh edge {index}")
    return int(np.interp(mesh_edges[index] + period / 2, t, early) > level)


def switch_point(skews, decisions, before, after, name):
    """Midpoint between the highest port skew decided early and the lowest decided late.

    The ports carry a little of the latch's kickback, so the port skew of the races
    next to a tie can step back or forward by a fraction of a picosecond. Where the
    two sides overlap, the overlap is reported as the band. A ramp that does not
    start and end on its expected sides, or whose band is wider than BAND, fails."""
    if not decisions or decisions[0] != before or decisions[-1] != after:
        raise RampError(f"the {name} ramp does not go from decision {before} to {after}")
    early = max(value for value, decision in zip(skews, decisions) if decision == 1)
    late = min(value for value, decision in zip(skews, decisions) if decision == 0)
    band = max(early - late, 0.0)
    if band > BAND:
        raise RampError(f"the {name} ramp toggles over {band * 1e12:.2f} ps")
    return (early + late) / 2, band, max(late - early, 0.0)


def analyse(t, mesh, leaf, early, level):
    """Switching points, hysteresis, offset and the hold check of one ramp run, in seconds."""
    rows = detector_ramp.schedule()
    found = races(t, mesh, leaf, early, level)
    if len(found) != len(rows):
        raise RampError(f"{len(found)} leaf edges paired with mesh edges, the ramp has {len(rows)}")
    first = found[0][0]
    if first != detector_ramp.MESH_LAG:
        raise RampError(f"the first race is at mesh edge {first}, the hold edge expects {detector_ramp.MESH_LAG}")
    if [index - first for index, _, _ in found] != list(range(len(rows))):
        raise RampError("the leaf edges do not fall on consecutive mesh edges")

    # Check that the port skew follows the ramp, so no edge was paired with the wrong one
    ramp = [k for k, (label, _) in enumerate(rows) if label in ("up", "down")]
    planned = np.array([rows[k][1] for k in ramp])
    measured = np.array([found[k][1] for k in ramp])
    drift = measured - planned
    if np.ptp(drift) > STRAY:
        raise RampError(f"the port skew strays from the ramp by {np.ptp(drift) * 1e12:.2f} ps")

    # The down ramp starts from the top of the up ramp, so both see the whole span
    def phase(name):
        chosen = [k for k, (label, _) in enumerate(rows) if label == name]
        if name == "down":
            chosen.insert(0, chosen[0] - 1)
        return [found[k][1] for k in chosen], [found[k][2] for k in chosen]

    up, up_band, up_gap = switch_point(*phase("up"), before=1, after=0, name="up")
    down, down_band, down_gap = switch_point(*phase("down"), before=0, after=1, name="down")

    # Check that early keeps its decision while hold is low and loads when it is high
    mesh_edges = crossings(t, mesh, level)
    edge = detector_ramp.hold_edge()
    last_down, second_hold = len(rows) - 3, len(rows) - 1
    kept = early_at(t, early, level, mesh_edges, first + edge) == found[last_down][2]
    loaded = early_at(t, early, level, mesh_edges, first + edge + 1) == found[second_hold][2]
    differ = found[last_down][2] != found[second_hold][2]
    return {"up": up, "down": down, "hysteresis": up - down, "offset": (up + down) / 2,
            "drift": float(np.mean(drift)), "band": max(up_band, down_band),
            "resolution": max(up_gap, down_gap), "hold": int(kept and loaded and differ)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "ramp.txt"
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    print(f"reading {path}", flush=True)
    try:
        t, (mesh, leaf, early) = skew.read_wrdata(path, 3)
        result = analyse(t, mesh, leaf, early, vdd / 2)
        leaf_slew, mesh_slew = slew(t, leaf, vdd), slew(t, mesh, vdd)
    except (skew.SkewError, RampError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Hysteresis is the up switch less the down switch, positive when the detector keeps its last decision
    print(f"up_switch_ps = {result['up'] * 1e12:.3f}")
    print(f"down_switch_ps = {result['down'] * 1e12:.3f}")
    print(f"hysteresis_ps = {result['hysteresis'] * 1e12:.3f}")
    print(f"offset_ps = {result['offset'] * 1e12:.3f}")
    print(f"ramp_drift_ps = {result['drift'] * 1e12:.3f}")
    print(f"band_ps = {result['band'] * 1e12:.3f}")
    print(f"resolution_ps = {result['resolution'] * 1e12:.3f}")
    print(f"hold_check = {result['hold']}")
    print(f"leaf_slew_ps = {leaf_slew * 1e12:.2f}")
    print(f"mesh_slew_ps = {mesh_slew * 1e12:.2f}")
    if not result["hold"]:
        print("error: early did not keep its decision with hold low, or did not load with hold high", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
