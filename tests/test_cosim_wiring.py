"""Code pins of the co-simulated logic against the logic's own trace"""

import shutil

import numpy as np
import pytest

from hibskew import closedloop, ngspice, skew, spicegen

VDD = 1.8
UPDATES = 24


def decisions():
    """early toggles every 30 ns, so the fine code walks both ways."""
    points = [(0, 0)]
    for k in range(1, 12):
        level = VDD if k % 2 else 0
        points += [(k * 30e-9, VDD - level), (k * 30e-9 + 100e-12, level)]
    return spicegen.pwl(points, "early", "early")


def deck(stop):
    pins = [f"a_{name}" for name in closedloop.OUTPUTS]
    return "\n".join([
        "co-simulation wiring",
        "Vclk clk100 0 pulse(0 1.8 5n 100p 100p 4.9n 10n)",
        decisions(),
        closedloop.cosim(VDD),
        *(f"R{pin} {pin} 0 100k" for pin in pins),
        f".tran 100p {stop:.6g}",
        ".control",
        "run",
        f"wrdata pins.txt v(clk100) {' '.join(f'v({pin})' for pin in pins)}",
        ".endc",
        ".end",
    ])


@pytest.mark.parametrize("coarse, fine", [(5, 20), (11, 3), (6, 12)])
def test_code_pins_follow_the_trace(tmp_path, coarse, fine):
    print(f"co-simulation: code pins against the trace, preset C={coarse} F={fine}")
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    closedloop.compile_logic(tmp_path, coarse, fine)
    ngspice.run(deck((UPDATES + 3) * closedloop.UPDATE), tmp_path, "wiring", minutes=2)
    trace = closedloop.read_trace(tmp_path / "trace.txt")
    t, values = skew.read_wrdata(tmp_path / "pins.txt", len(closedloop.OUTPUTS) + 1)
    pins = dict(zip(closedloop.OUTPUTS, values[1:]))

    # the logic drives inverted codes, so a low pin is a set bit
    checked = 0
    assert len(trace) > UPDATES
    for row, following in zip(trace[:UPDATES], trace[1:UPDATES + 1]):
        # the row's codes were set at its clk100 edge and reach the pins within the bridge ramp
        index = np.searchsorted(t, row["time"] + 1e-9)
        sel = [int(pins[f"sel{i}"][index] < VDD / 2) for i in range(16)]
        en = [int(pins[f"en{i}"][index] < VDD / 2) for i in range(35)]
        assert sum(sel) == row["coarse"], f"update {row['update']}: sel pins {sel}"
        assert 34 - sum(en) == row["m"], f"update {row['update']}: en pins {en}"
        assert sel == spicegen.coarse_bits(row["coarse"])
        assert en == spicegen.fine_bits(row["m"])
        assert int(pins["locked"][index] > VDD / 2) == row["locked"]
        assert pins["step_request"][index] < VDD / 2
        # coarse_odd leaves true, one update ahead of the coarse code
        assert int(pins["coarse_odd"][index] > VDD / 2) == following["coarse"] % 2
        checked += 1
    # the clear is high through the 2.5 ns reset and released before the first clk100 edge
    clear = pins["line_clear"]
    assert np.all(clear[(t > 0.2e-9) & (t < 2.4e-9)] > VDD * 0.9), "line_clear falls inside the reset"
    assert np.all(clear[t > 3e-9] < VDD * 0.1), "line_clear is still high 3 ns after the start"
    moved = {row["m"] for row in trace[:UPDATES]}
    assert checked == UPDATES and len(moved) > 2, f"the fine code did not move: {sorted(moved)}"


@pytest.mark.parametrize("settings", [{"WALK_CLOCKS": 5}, {"START_PS": 2800}])
def test_short_or_late_burst_fails(tmp_path, settings):
    print(f"co-simulation: a burst with {settings} must stop the run")
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    closedloop.compile_logic(tmp_path, 5, 20, **settings)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck(4 * closedloop.UPDATE), tmp_path, "wiring", minutes=2)
