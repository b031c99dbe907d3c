"""Netlist pieces of the command benches"""

import re

from hibskew import spicegen


def test_powerup_levels_are_random_and_repeatable():
    print("spicegen: select latch power-up levels, fixed by the seed")
    text = spicegen.select_powerup(3, 1.71)
    levels = re.findall(r"^\.ic v\(xcoarse\.xcell(\d+)\.xflop\.(master|slave)\)=(\S+)$", text, re.M)
    assert len(levels) == 32
    assert {(int(cell), latch) for cell, latch, _ in levels} == {(c, l) for c in range(16) for l in ("master", "slave")}
    values = [float(value) for _, _, value in levels]
    assert set(values) == {0.0, 1.71}
    assert spicegen.select_powerup(3, 1.71) == text
    assert spicegen.select_powerup(4, 1.71) != text


def test_clear_released_before_the_first_mesh_edge():
    print("spicegen: the select clear is high at the operating point and low before the first mesh edge")
    text = spicegen.line_clear()
    points = re.search(r"^Vclearsource clear_source 0 pwl\((.*)\)$", text, re.M).group(1).split()
    times, values = [float(x) for x in points[0::2]], points[1::2]
    assert times[0] == 0 and values[0] == "{vdd}" and values[-1] == "0"
    assert times[-1] < spicegen.PERIOD / 4
    assert "line_clear" in spicegen.chain() and "coarse_line" in spicegen.chain()
    assert re.search(r"^Xcoarse mesh coarse_out( sel\d+){16} line_clear vddl 0 coarse_line$", spicegen.chain(), re.M)
