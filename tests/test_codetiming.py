import pytest

from hibskew.codetiming import capture, coarse_delay, parse, unsafe_share


def synthetic_log(strobe=300.0, drop=None):
    lines = []
    for edge in (0, 1):
        for j in range(1, 16):
            if (edge, j) != drop:
                lines.append(f"edge {edge} forward {j} {60.0 * j}")
        for j in range(15, 0, -1):
            lines.append(f"edge {edge} return {j} {1000.0 + 55.0 * (15 - j)}")
        lines.append(f"edge {edge} out 1825")
    lines += [f"strobe_ps = {strobe}", "measure_failures = 0"]
    return "\n".join(lines)


def test_coarse_delay_adds_forward_turn_and_return():
    edges, strobe = parse(synthetic_log())
    assert strobe == 300.0
    assert coarse_delay(edges[0], 3) == pytest.approx(445.0)
    assert coarse_delay(edges[0], 15) == pytest.approx(1825.0)


def test_capture_alternates_polarity():
    edges, _ = parse(synthetic_log())
    assert capture(edges, 3) == (0, 120.0)
    assert capture(edges, 4) == (1, 180.0)
    assert capture(edges, 1) == (0, 0.0)


def test_unsafe_share_of_a_known_window():
    # cell 1 captures at the rising edge itself, the strobe follows 515 ps after it
    edges, strobe = parse(synthetic_log())
    assert unsafe_share(edges, strobe, 1, True) == pytest.approx(515 / 1250, abs=0.002)


def test_missing_node_or_failure_is_refused():
    with pytest.raises(ValueError):
        parse(synthetic_log(drop=(1, 7)))
    with pytest.raises(ValueError):
        parse(synthetic_log().replace("measure_failures = 0", "measure_failures = 2"))
    with pytest.raises(ValueError):
        parse(synthetic_log() + "\nedge 0 forward x 12")
