"""Code change timing of the line"""

import argparse
import re
import sys
from pathlib import Path

PERIOD_PS = 1250.0
CELLS = 15
CORNERS = ("ss", "tt", "ff")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^edge ([01]) (forward|return|out) ?(\d*) ({NUMBER})\s*$")
BEGIN = ".. timing table begin"
END = ".. timing table end"


def parse(text):
    """Node times of the code_timing bench's rising (0) and falling (1) edge, and the strobe delay."""
    failures = re.findall(r"^measure_failures = (\S+)\s*$", text, re.M)
    if failures != ["0"]:
        raise ValueError(f"the bench reports measure failures: {failures or 'none printed'}")
    strobe = re.findall(rf"^strobe_ps = ({NUMBER})\s*$", text, re.M)
    if len(strobe) != 1:
        raise ValueError("the log has no single strobe_ps line")
    edges = {0: {"forward": {0: 0.0}, "return": {}}, 1: {"forward": {0: 0.0}, "return": {}}}
    for line in text.splitlines():
        if not line.startswith("edge "):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line: {line!r}")
        edge, kind, node, value = int(match.group(1)), match.group(2), match.group(3), float(match.group(4))
        if kind == "out":
            edges[edge]["out"] = value
        else:
            edges[edge][kind][int(node)] = value
    for edge in edges.values():
        if "out" not in edge or len(edge["forward"]) != CELLS + 1 or len(edge["return"]) != CELLS:
            raise ValueError("the log misses a node time")
    return edges, float(strobe[0])


def coarse_delay(edge, coarse):
    """Line input to coarse output with the turn at cell coarse, from the times of one edge at C = 15.

    The forward path up to the cell and the return path below it are those of the run, and the turn takes
    the time that it takes at cell 15."""
    turn = edge["return"][CELLS] - edge["forward"][CELLS]
    below = edge["out"] - edge["return"][coarse] if coarse else 0.0
    return edge["forward"][coarse] + turn + below


def capture(edges, coarse):
    """Mesh edge polarity (0 rising, 1 falling) that clocks cell coarse's select register, and its delay."""
    if coarse == 0:
        return 1, 0.0
    polarity = 0 if coarse % 2 else 1
    return polarity, edges[polarity]["forward"][coarse - 1]


def first_edges(edges, strobe, coarse, old, arrival, period=PERIOD_PS):
    """First edges to take the new coarse and the new fine code, for codes arriving at arrival ps after a
    rising mesh edge (edge 0), with the fine latches strobed after rising edges only."""
    polarity, delay = capture(edges, coarse)
    half = period / 2
    n = polarity
    while n * half + delay < arrival:
        n += 2
    new_coarse = n + 1
    n = 0
    while n * half + coarse_delay(edges[0], old) + strobe < arrival:
        n += 2
    new_fine = n + 1
    return new_coarse, new_fine


def unsafe_share(edges, strobe, coarse, up, resolution=1.0, period=PERIOD_PS):
    """Share of code arrival phases at which one edge takes one code old and the other new."""
    old = coarse if up else coarse + 1
    steps = int(period / resolution)
    unsafe = 0
    for k in range(steps):
        first_coarse, first_fine = first_edges(edges, strobe, coarse, old, k * resolution, period)
        unsafe += first_coarse != first_fine
    return unsafe / steps


def table(logs):
    """The timing table in reStructuredText, one row per corner and cell."""
    rows = []
    for corner in CORNERS:
        edges, strobe = parse(logs[corner])
        for coarse in range(CELLS):
            polarity, delay = capture(edges, coarse)
            up, down = (unsafe_share(edges, strobe, coarse, direction) for direction in (True, False))
            rows.append((corner, str(coarse), f"{'rising' if polarity == 0 else 'falling'} + {delay:.0f}",
                         f"{coarse_delay(edges[0], coarse):.0f}", f"{coarse_delay(edges[0], coarse) + strobe:.0f}",
                         f"{100 * up:.0f}", f"{100 * down:.0f}"))
    header = ("Corner", "C", "Capture (ps after the mesh edge)", "K at the fine line (ps)", "Strobe (ps)",
              "Unsafe up (%)", "Unsafe down (%)")
    widths = [max(len(header[i]), *(len(row[i]) for row in rows)) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hibskew.codetiming",
                                     description="Write the code change timing table from code_timing bench logs.")
    parser.add_argument("--log", nargs=2, action="append", metavar=("CORNER", "RUN_LOG"), required=True)
    parser.add_argument("--document", default="doc/code_changes.rst")
    args = parser.parse_args(argv)
    logs = {corner: Path(path).read_text() for corner, path in args.log}
    missing = [corner for corner in CORNERS if corner not in logs]
    if missing:
        print(f"error: no log for {', '.join(missing)}", file=sys.stderr)
        return 1
    document = Path(args.document)
    text = document.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        print(f"error: {document} lacks the table markers", file=sys.stderr)
        return 1
    try:
        generated = table(logs)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    document.write_text(f"{head}{BEGIN}\n\n{generated}\n\n{END}{tail}")
    print(f"codetiming: wrote {len(generated.splitlines()) - 4} rows to {document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
