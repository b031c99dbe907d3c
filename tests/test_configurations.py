# The sign-off configurations that the project writes beside the locked limits

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def test_the_handover_configuration_has_the_locked_corners():
    print("configurations: the handover bench runs at the corners of the locked limits, field for field")
    locked, handover = load("hibskew.limits.toml"), load("handover.toml")
    assert handover["corner"] == locked["corner"]
    assert [corner["name"] for corner in handover["corner"]] == ["tt", "ss", "ff"]
    assert (handover["kind"], handover["kit"]) == (locked["kind"], locked["kit"])


def test_every_bench_and_row_lives_in_one_configuration():
    print("configurations: the handover bench and its rows are in its own configuration and nowhere else")
    hibskew, handover = load("hibskew.toml"), load("handover.toml")
    locked = load("hibskew.limits.toml")
    assert "handover" not in {bench["name"] for bench in hibskew["bench"]}
    assert [bench["name"] for bench in handover["bench"]] == ["handover"]
    rows = [row["name"] for row in handover["spec"]]
    assert len(rows) == 12 and all(row["figure"].startswith("handover.") for row in handover["spec"])
    others = {row["name"] for row in hibskew["spec"] + locked["spec"]}
    assert not others & set(rows)
    assert not any(row["figure"].startswith("handover.") for row in hibskew["spec"] + locked["spec"])


@pytest.mark.parametrize("name", ["hibskew.toml", "handover.toml", "fine_line.toml"])
def test_each_configuration_reads(name):
    assert load(name)
