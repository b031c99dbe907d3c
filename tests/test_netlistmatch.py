# Lockstep comparison tests

import shutil
import subprocess
from pathlib import Path

import pytest

from hibskew import netlistmatch
from hibskew.netlistmatch import NetlistMatchError

CASES = Path(__file__).parent / "cases" / "netlist"

SUMMARY = ("netlist_test: 38 runs, 35 locked in RTL and 36 in the netlist\n"
           "netlist_test: 2457 mismatching updates in 48800 compared\n")


def test_summary_read():
    print("2457 mismatches in 48800 updates, 36 of 38 runs locked in the netlist")
    assert netlistmatch.mismatches(SUMMARY) == (2457, 36, 38)
    clean = SUMMARY.replace("2457 mismatching", "0 mismatching")
    assert netlistmatch.mismatches(clean) == (0, 36, 38)


def test_summary_missing_or_garbled():
    print("an unfinished, doubled, empty or garbled summary fails")
    bad = (
        "",
        SUMMARY.splitlines()[0],
        SUMMARY.splitlines()[1],
        SUMMARY + SUMMARY,
        SUMMARY.replace("2457", "many"),
        SUMMARY.replace("in 48800 compared", "in 0 compared"),
        SUMMARY.replace("in 48800 compared", "in 100 compared"),
    )
    for text in bad:
        with pytest.raises(NetlistMatchError):
            netlistmatch.mismatches(text)


def test_no_lock_proves_nothing():
    print("a run where the netlist never locks fails")
    with pytest.raises(NetlistMatchError):
        netlistmatch.mismatches(SUMMARY.replace("and 36 in the netlist", "and 0 in the netlist"))


def test_renamed_copy_needs_one_module(tmp_path):
    print("the renamed copy takes exactly one top module")
    source = tmp_path / "two.sv"
    source.write_text("module hibskew_logic (); endmodule\nmodule hibskew_logic (); endmodule\n")
    with pytest.raises(NetlistMatchError):
        netlistmatch.renamed_copy(source, tmp_path / "copy.sv")


def test_missing_netlist_fails(tmp_path):
    print("a missing netlist fails before any run")
    with pytest.raises(NetlistMatchError):
        netlistmatch.simulate(netlistmatch.RTL, tmp_path / "absent.v", tmp_path)


def test_rtl_against_itself(tmp_path):
    print("the RTL against a renamed copy of itself differs on no update")
    copy = tmp_path / "copy.sv"
    netlistmatch.renamed_copy(netlistmatch.RTL, copy)
    text = netlistmatch.simulate(netlistmatch.RTL, copy, tmp_path)
    assert netlistmatch.mismatches(text)[0] == 0


def test_planted_stale_bounds(tmp_path):
    print("the deliberate test bug stale_integral_bounds.patch must differ from the RTL")
    package = tmp_path / "package"
    (package / "rtl").mkdir(parents=True)
    shutil.copy(netlistmatch.RTL, package / "rtl")
    done = subprocess.run(["patch", "-p1", "-d", str(package), "-i", str(CASES / "stale_integral_bounds.patch")],
                          capture_output=True, text=True)
    assert done.returncode == 0, f"the patch does not apply: {done.stdout}{done.stderr}"
    copy = tmp_path / "copy.sv"
    netlistmatch.renamed_copy(package / "rtl" / "hibskew_logic.sv", copy)
    text = netlistmatch.simulate(netlistmatch.RTL, copy, tmp_path)
    assert netlistmatch.mismatches(text)[0] > 0
