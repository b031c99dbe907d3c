# Leaf-to-mesh skew from waveforms

import argparse
import math
import sys

import numpy as np


class SkewError(Exception):
    pass


def read_wrdata(path, ncols):
    """Read an ngspice wrdata file with ncols signals.

    Each line holds ncols pairs of time and value. Returns (t, values), where
    values has one row per signal. A header line at the top is skipped.
    """
    if ncols < 1:
        raise SkewError(f"{path}: ncols must be at least 1, got {ncols}")
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise SkewError(f"{path}: cannot read waveform file ({error.strerror})") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            # Only the first non-blank line may be a header
            if not rows and number == _first_text_line(lines):
                continue
            raise SkewError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if len(numbers) != 2 * ncols:
            raise SkewError(
                f"{path}:{number}: expected {2 * ncols} columns "
                f"({ncols} time/value pairs), found {len(numbers)}")
        if not all(math.isfinite(value) for value in numbers):
            raise SkewError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(numbers)

    if not rows:
        raise SkewError(f"{path}: no data rows")
    if len(rows) < 2:
        raise SkewError(f"{path}: only one data row")

    data = np.array(rows)
    t = data[:, 0]
    for signal in range(1, ncols):
        if not np.array_equal(data[:, 2 * signal], t):
            raise SkewError(f"{path}: time column of signal {signal} differs from the first")
    steps = np.diff(t)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise SkewError(
            f"{path}: time does not increase at data row {bad + 2} "
            f"({t[bad]:.6g} then {t[bad + 1]:.6g})")
    values = data[:, 1::2].T.copy()
    return t, values


def _first_text_line(lines):
    for number, line in enumerate(lines, start=1):
        if line.split():
            return number
    return 0


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise SkewError(f"time and value must be 1-D of equal length, got {t.shape} and {v.shape}")
    if len(t) < 2:
        raise SkewError("a trace needs at least two points")
    if np.any(np.diff(t) <= 0):
        raise SkewError("time does not increase")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SkewError("trace holds a non-finite value")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _check_trace(t, v)
    below = v < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0 = v[index]
    v1 = v[index + 1]
    t0 = t[index]
    t1 = t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def leaf_skew(t, mesh, leaf, level):
    """Skew of every leaf rising edge against the nearest mesh rising edge.

    Returns a list of (mesh edge time, skew) in seconds, skew in (-T/2, T/2]
    and positive when the leaf is late. A leaf edge whose nearest mesh edge
    lies outside the record is left out.
    """
    mesh_edges = crossings(t, mesh, level, rising=True)
    leaf_edges = crossings(t, leaf, level, rising=True)
    if len(mesh_edges) < 2:
        raise SkewError(f"mesh has {len(mesh_edges)} rising edges at {level:g}, need at least 2")
    if len(leaf_edges) < 1:
        raise SkewError(f"leaf has no rising edge at {level:g}")
    periods = np.diff(mesh_edges)
    typical = float(np.median(periods))

    result = []
    for edge in leaf_edges:
        after = int(np.searchsorted(mesh_edges, edge, side="left"))
        candidates = []
        if after > 0:
            candidates.append(after - 1)
        if after < len(mesh_edges):
            candidates.append(after)

        # Take the earlier mesh edge on a tie, so the skew range is (-T/2, T/2]
        best = min(candidates, key=lambda k: (abs(edge - mesh_edges[k]), -(edge - mesh_edges[k])))
        skew = edge - mesh_edges[best]

        # Drop edges at the ends of the record whose true neighbour is missing
        if 0 < after < len(mesh_edges):
            period = mesh_edges[after] - mesh_edges[after - 1]
        else:
            period = typical
        if skew > period / 2 or skew <= -period / 2:
            continue
        result.append((float(mesh_edges[best]), float(skew)))
    return result


def mean_skew_per_update(edges, update_s=10e-9, t0=None):
    """Mean skew in each update window [t0 + k*update_s, t0 + (k+1)*update_s).

    edges is the list from leaf_skew. Returns a list of (window start, mean
    skew, edge count) for every window from the first to the last that holds
    an edge. t0 defaults to the first mesh edge.
    """
    if update_s <= 0:
        raise SkewError(f"update_s must be positive, got {update_s}")
    if not edges:
        raise SkewError("no skew edges to average")
    times = np.array([edge[0] for edge in edges])
    skews = np.array([edge[1] for edge in edges])
    if t0 is None:
        t0 = float(times[0])
    keep = times >= t0
    if not np.any(keep):
        raise SkewError(f"no skew edges after t0 = {t0:g} s")
    times = times[keep]
    skews = skews[keep]

    # Round before the floor so an edge on a window boundary lands in the later window
    windows = np.floor(np.round((times - t0) / update_s, 9)).astype(int)
    result = []
    for window in range(windows.min(), windows.max() + 1):
        chosen = skews[windows == window]
        if len(chosen):
            result.append((t0 + window * update_s, float(chosen.mean()), int(len(chosen))))
    return result


def correction_updates(update_skews, step, window=8):
    """Updates from a step until the leaf skew is corrected to half the step.

    update_skews holds one mean skew per update, the first being the update
    right after the step. The result counts updates to the end of the first
    window of that many updates whose mean skew, taken in the direction of
    the step, is below half the step, or is None if no window gets there.
    """
    skews = np.asarray(update_skews, dtype=float)
    if step == 0:
        raise SkewError("step must be non-zero")
    if window < 1:
        raise SkewError(f"window must be at least 1, got {window}")
    toward = skews * math.copysign(1.0, step)
    for start in range(0, len(toward) - window + 1):
        if toward[start:start + window].mean() < abs(step) / 2:
            return start + window
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hibskew.skew",
        description="Leaf-to-mesh skew of an ngspice wrdata file.")
    parser.add_argument("file", help="wrdata file")
    parser.add_argument("--signals", type=int, default=2, help="signals in the file (default 2)")
    parser.add_argument("--mesh", type=int, default=0, help="mesh signal index (default 0)")
    parser.add_argument("--leaf", type=int, default=1, help="leaf signal index (default 1)")
    parser.add_argument("--level", type=float, default=0.9, help="threshold in V (default 0.9)")
    parser.add_argument("--update", type=float, default=10e-9, help="update period in s (default 10e-9)")
    parser.add_argument("--t0", type=float, default=None, help="start of the first update in s")
    parser.add_argument("--last", type=int, default=32,
                        help="updates averaged for the final figure (default 32)")
    args = parser.parse_args(argv)

    try:
        for index, name in ((args.mesh, "--mesh"), (args.leaf, "--leaf")):
            if not 0 <= index < args.signals:
                raise SkewError(f"{name} {index} is outside 0..{args.signals - 1}")
        print(f"reading {args.file}", flush=True)
        t, values = read_wrdata(args.file, args.signals)
        edges = leaf_skew(t, values[args.mesh], values[args.leaf], args.level)
        if not edges:
            raise SkewError("no leaf edge lies within half a period of a mesh edge")
        updates = mean_skew_per_update(edges, args.update, args.t0)
    except SkewError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    skews = np.array([edge[1] for edge in edges]) * 1e12
    for start, mean, count in updates:
        print(f"update {start * 1e9:9.3f} ns  edges {count}  mean skew {mean * 1e12:8.3f} ps")
    last = updates[-args.last:] if args.last > 0 else updates
    print(f"edges = {len(edges)}")
    print(f"updates = {len(updates)}")
    print(f"skew_min_ps = {skews.min():.3f}")
    print(f"skew_max_ps = {skews.max():.3f}")
    print(f"skew_mean_ps = {skews.mean():.3f}")
    print(f"skew_mean_last_ps = {np.mean([update[1] for update in last]) * 1e12:.3f}")
    print(f"updates_in_last = {len(last)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
