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


def test_seed_read_from_the_option_line(tmp_path):
    print("ngspice: the sample seed is read from the header's option line")
    assert ngspice.seed(header(tmp_path, "* ss sample 3\n.option seed=3 method=trap\n")) == 3
    assert ngspice.seed(header(tmp_path, "* tt\n.option method=trap seed=12\n")) == 12


def test_seed_missing_or_garbled_fails(tmp_path):
    print("ngspice: a header without a readable seed must fail")
    for text in ("* tt\n.option method=trap\n", "* tt\n.option seed=x\n", "* seed=4\n", ""):
        with pytest.raises(ngspice.SimulationError):
            ngspice.seed(header(tmp_path, text))


def test_step_limit_default_and_half(monkeypatch):
    print("ngspice: the step limit is 15 ps unless signoff sets max_step")
    monkeypatch.delenv("SIGNOFF_MAX_STEP", raising=False)
    assert ngspice.max_step() == pytest.approx(15e-12)
    for text, value in (("7.5p", 7.5e-12), ("7.5e-12", 7.5e-12), ("30ps", 30e-12), ("0.0075n", 7.5e-12)):
        monkeypatch.setenv("SIGNOFF_MAX_STEP", text)
        assert ngspice.max_step() == pytest.approx(value)


def test_step_limit_garbled_fails(monkeypatch):
    print("ngspice: a garbled or absurd step limit must fail")
    for text in ("", "fast", "7.5x", "1", "1f"):
        monkeypatch.setenv("SIGNOFF_MAX_STEP", text)
        with pytest.raises(ngspice.SimulationError):
            ngspice.max_step()


def test_run_without_a_wall_clock_limit(tmp_path):
    print("ngspice: a run with no limit of its own completes and returns its log")
    deck = "divider\nV1 in 0 1\nR1 in out 1k\nR2 out 0 1k\n.op\n.control\nrun\nprint v(out)\n.endc\n.end\n"
    text = ngspice.run(deck, tmp_path, "divider", minutes=None)
    assert "v(out) = 5.000000e-01" in text
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck.replace("R2 out 0 1k", "X2 out 0 absent_cell"), tmp_path, "broken", minutes=None)
