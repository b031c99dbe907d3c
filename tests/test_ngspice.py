"""Run environment of the command benches"""

import pytest

from hibskew import ngspice


def header(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


def test_mismatch_switch_both_ways(tmp_path):
    print("ngspice: the header's mismatch switch read both ways")
    assert ngspice.mismatch(header(tmp_path, "* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n"))
    assert not ngspice.mismatch(header(tmp_path, "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n"))


def test_mismatch_switch_missing_or_garbled_fails(tmp_path):
    print("ngspice: a header without a readable mismatch switch must fail")
    for text in ("* tt\n.param MC_PR_SWITCH=1\n", "* tt\n.param MC_MM_SWITCH=yes\n", ""):
        with pytest.raises(ngspice.SimulationError):
            ngspice.mismatch(header(tmp_path, text))
    with pytest.raises(OSError):
        ngspice.mismatch(tmp_path / "absent.spice")
