"""Lock codes and trace reading of the closed-loop bench"""

import pytest

from hibskew import closedloop


def table(code0=250.0, step=125.0, cell=6.0, tree=500.0, codes=11):
    return {"coarse_ps": [code0 + step * c for c in range(codes)], "fine_ps": [cell * m for m in range(-1, 35)],
            "tree_ps": tree, "period_ps": 1250.0}


def test_lock_codes_one_period():
    print("closed loop: lock codes at one period")
    coarse, m, target = closedloop.lock_codes(table())
    assert (coarse, target) == (3, 1250.0)
    assert m == 21  # 250 + 375 + 6 * 21 + 500 = 1251, C = 2 would need m 42


def test_lock_codes_two_periods():
    print("closed loop: lock codes when the shortest delay is past one period")
    coarse, m, target = closedloop.lock_codes(table(code0=801.0))
    assert target == 2500.0
    assert coarse == 9 and m == 12  # 801 + 1125 + 72 + 500 = 2498, m 13 gives 2504


def test_lock_codes_prefer_the_middle_of_the_fine_range():
    print("closed loop: a lock point at the bottom of one coarse code is taken from the code below")
    coarse, m, _ = closedloop.lock_codes(table(code0=590.0, step=160.0, cell=7.0, codes=11))
    assert (coarse, m) == (0, 23)  # C = 1 would need m 0 (590 + 160 + 500 = 1250), C = 0 m 23 gives 1251


def test_lock_codes_past_the_sweep_fails():
    print("closed loop: a lock point past the swept codes must fail")
    with pytest.raises(ValueError):
        closedloop.lock_codes(table(step=20.0))


def test_trace_garbled_fails(tmp_path):
    print("closed loop: garbled and empty traces must fail")
    path = tmp_path / "trace.txt"
    path.write_text("0 1000 3 10 1 0 0 0 0 3 9\n1 2000 3 11 1\n")
    with pytest.raises(ValueError):
        closedloop.read_trace(path)
    path.write_text("")
    with pytest.raises(ValueError):
        closedloop.read_trace(path)


def test_trace_read(tmp_path):
    print("closed loop: trace fields")
    path = tmp_path / "trace.txt"
    path.write_text("0 1000 3 10 1 0 0 0 0 3 9\n1 11000 3 11 2 1 1 0 0 3 10\n")
    rows = closedloop.read_trace(path)
    assert rows[1]["time"] == pytest.approx(11e-9)
    assert rows[1]["locked"] and rows[1]["early"] and not rows[0]["locked"]
    assert (rows[1]["coarse"], rows[1]["m"], rows[1]["fine"], rows[1]["state"]) == (3, 11, 10, 2)
