# Restart walk tests

import pytest

from hibskew.logic import HibskewLogic
from hibskew.walk import walk, walk_step


def moves_are_legal(start, codes, h_up, h_down, step=8):
    """Every update is a fine move of at most step or one handover with the given H."""
    for (coarse, fine), (next_coarse, next_fine) in zip([start] + codes, codes):
        if next_coarse == coarse:
            assert abs(next_fine - fine) <= step
        elif next_coarse == coarse - 1:
            assert fine <= 1 and next_fine == min(31, fine + h_down)
        else:
            assert next_coarse == coarse + 1 and fine >= 30 and next_fine == max(0, fine - h_up)


def test_walk_down_known_sequence():
    print("(6, 17) to the search start with H 23, 22")
    codes = walk((6, 17), (0, 0), 23, 22)
    assert codes[:6] == [(6, 9), (6, 1), (5, 23), (5, 15), (5, 7), (5, 1)]
    assert codes[-5:] == [(1, 1), (0, 23), (0, 15), (0, 7), (0, 0)]
    assert len(codes) == 26
    moves_are_legal((6, 17), codes, 23, 22)


def test_walk_up_known_sequence():
    print("(0, -1), the pins after reset, to (2, 18) with H 20, 22")
    codes = walk((0, -1), (2, 18), 20, 22)
    assert codes == [(0, 7), (0, 15), (0, 23), (0, 30), (1, 10), (1, 18), (1, 26), (1, 30),
                     (2, 10), (2, 18)]
    moves_are_legal((0, -1), codes, 20, 22)


def test_walk_uses_each_h_in_its_direction():
    print("H_up 5 upwards and H_down 9 downwards, both orders")
    assert walk((3, 30), (4, 25), 5, 9) == [(4, 25)]
    assert walk((4, 1), (3, 10), 5, 9) == [(3, 10)]
    assert walk((3, 30), (4, 21), 9, 5) == [(4, 21)]
    assert walk((4, 1), (3, 6), 9, 5) == [(3, 6)]


def test_walk_from_the_top():
    print("(15, 29) to the search start takes 15 handovers and ends at (0, 0)")
    codes = walk((15, 29), (0, 0), 23, 22)
    assert codes[-1] == (0, 0)
    assert sum(1 for a, b in zip([(15, 29)] + codes, codes) if a[0] != b[0]) == 15
    moves_are_legal((15, 29), codes, 23, 22)


def test_walk_end_codes():
    print("start on the target gives no update, fine ends clamp at 31 and 0")
    assert walk((4, 12), (4, 12), 23, 22) == []
    assert walk((4, 12), (4, 13), 23, 22) == [(4, 13)]
    assert walk((2, 33), (2, 31), 23, 22) == [(2, 31)]
    assert walk((2, 1), (1, 31), 23, 31) == [(1, 31)]
    assert walk((1, 30), (2, 0), 31, 22) == [(2, 0)]
    assert walk_step((3, 5), (3, 5), 23, 22) == (3, 5)


def test_walk_rejects_bad_arguments():
    print("target outside the range or a zero step fails")
    with pytest.raises(ValueError):
        walk((0, 0), (16, 0), 23, 22)
    with pytest.raises(ValueError):
        walk((0, 0), (3, 32), 23, 22)
    with pytest.raises(ValueError):
        walk((0, 0), (3, 5), 23, 22, step=0)


def pins(logic):
    return logic.coarse_code, logic.fine_m - 1


def test_model_restart_walks():
    print("model locked by preset at (6, 17), then restarted")
    logic = HibskewLogic()
    logic.write(0, 0x0)
    logic.step(False)
    logic.write(4, 6 | 17 << 4)
    logic.step(False)
    logic.write(0, 0x6)
    logic.step(False)
    for update in range(60):
        logic.step(update % 2 == 0)
    assert logic.coarse == 6 and not logic.walking

    # Restart and follow the pins from the codes of the restart edge
    logic.write(0, 0x4)
    logic.step(False)
    start = pins(logic)
    seen = []
    while logic.walking:
        logic.step(False)
        seen.append(pins(logic))
        assert len(seen) < 80
    logic.step(False)
    seen.append(pins(logic))
    print(f"start {start}, walk {seen}")
    assert seen == [start] + walk(start, (0, 0), 23, 22)
    assert seen[-1] == (0, 0) and logic.read(6) >> 14 & 1 == 0
    assert logic.state == "SEARCH" and (logic.coarse, logic.coarse_odd) == (0, 0)


def test_model_coarse_odd_leads():
    print("coarse_odd is C as written, the pins follow one update later")
    logic = HibskewLogic()
    odd = [logic.coarse_odd]
    parities = [logic.coarse_code % 2]
    for _ in range(60):
        logic.step(False)
        odd.append(logic.coarse_odd)
        parities.append(logic.coarse_code % 2)
    assert odd[0] == 0 and odd[:-1] == parities[1:] and len(set(odd)) == 2
