# Delay table tests

import json
from pathlib import Path

import pytest

from hibskew.tables import LineTables, TablesError, leaf_skew_ps

PERIOD = 1250.0


def test_json_round_trip(tmp_path):
    print("save and load synthetic ss tables")
    tables = LineTables.synthetic(corner="ss", coarse_step_ps=170.0, code0_ps=400.0, tree_ps=700.0)
    path = tmp_path / "ss.json"
    tables.save(path)
    loaded = LineTables.load(path)
    assert loaded.to_dict() == tables.to_dict()
    assert sorted(json.loads(path.read_text())) == ["coarse_ps", "corner", "fine_ps", "period_ps",
                                                   "tree_ps"]
    assert loaded.delay_ps(5, 12) == pytest.approx(400.0 + 5 * 170.0 + tables.fine_ps[13] + 700.0)


def test_synthetic_nonuniform_law():
    print("fine cells of a stage driven by 21 base units and n cells")
    tables = LineTables.synthetic()
    cells = [tables.cell_ps(m) for m in range(0, 34)]
    mean = tables.fine_range_ps() / 34
    print(f"mean cell {mean:.3f} ps, smallest {min(cells) / mean:.3f}, largest {max(cells) / mean:.3f}")
    assert tables.fine_ps[1] == 0.0
    assert tables.fine_ps[0] < 0.0
    assert tables.fine_range_ps() == pytest.approx(1.6 * 125.0)
    assert all(later > earlier for earlier, later in zip(cells, cells[1:]))
    assert 0.35 < min(cells) / mean < 0.45
    assert 2.4 < max(cells) / mean < 2.6

    # Check the 1/(b + n) law on three codes
    def inverse(m):
        return 1.0 / (21 + 34 - m)
    for m in (0, 17, 33):
        ratio = tables.cell_ps(m) / tables.cell_ps(10)
        expected = (inverse(m + 1) - inverse(m)) / (inverse(11) - inverse(10))
        assert ratio == pytest.approx(expected, rel=1e-9)


def test_synthetic_uniform():
    print("uniform fine cells at ratio 1.5")
    tables = LineTables.synthetic(nonuniform=False, fine_range_ratio=1.5)
    cells = [tables.cell_ps(m) for m in range(-1, 34)]
    assert max(cells) == pytest.approx(min(cells))
    assert tables.fine_range_ps() == pytest.approx(187.5)


@pytest.mark.parametrize("delay, skew", [
    (PERIOD + 10.0, 10.0),
    (PERIOD - 10.0, -10.0),
    (2 * PERIOD + 3.0, 3.0),
    (3 * PERIOD - 17.0, -17.0),
    (PERIOD / 2, PERIOD / 2),
    (PERIOD / 2 + 1.0, -PERIOD / 2 + 1.0),
    (700.0, -550.0),
])
def test_leaf_skew_known_values(delay, skew):
    print(f"delay {delay} ps gives skew {skew} ps")
    assert leaf_skew_ps(delay, PERIOD) == pytest.approx(skew)


def test_handover_presets_from_tables():
    print("handover presets on nominal and uniform tables")
    nominal = LineTables.synthetic()
    h_up, h_down = nominal.handover_cells(7)
    print(f"nonuniform at ratio 1.6: H_up {h_up} H_down {h_down}")
    assert (h_up, h_down) == (19, 26)
    step = nominal.coarse_step_ps(7)
    assert abs(nominal.fine_at(31) - nominal.fine_at(31 - h_up) - step) <= nominal.cell_ps(31 - h_up)
    assert abs(nominal.fine_at(2 + h_down) - nominal.fine_at(2) - step) <= nominal.cell_ps(2 + h_down)

    # Uniform cells give the same count both ways
    uniform = LineTables.synthetic(nonuniform=False)
    h_up, h_down = uniform.handover_cells(7)
    print(f"uniform at ratio 1.6: H_up {h_up} H_down {h_down}")
    assert h_up == h_down == round(34 / 1.6)


def test_missing_file_fails(tmp_path):
    print("missing tables file")
    with pytest.raises(TablesError, match="cannot read tables"):
        LineTables.load(tmp_path / "absent.json")


@pytest.mark.parametrize("text, message", [
    ("{\"corner\": \"tt\", \"coarse_ps\": [1, 2", "not valid JSON"),
    ("[1, 2, 3]", "expected a JSON object"),
    ("{\"corner\": \"tt\", \"coarse_ps\": [], \"fine_ps\": []}", "missing key tree_ps"),
    ("{\"corner\": \"tt\", \"coarse_ps\": [0, 1], \"fine_ps\": [], \"tree_ps\": 500}",
     "coarse_ps has 2 entries"),
    ("{\"corner\": \"tt\", \"coarse_ps\": [0, 1], \"fine_ps\": [], \"tree_ps\": 500, \"gain\": 1}",
     "unknown key gain"),
])
def test_garbled_file_fails(tmp_path, text, message):
    print(f"garbled tables: {message}")
    path = tmp_path / "bad.json"
    path.write_text(text)
    with pytest.raises(TablesError, match=message):
        LineTables.load(path)


def test_bad_values_fail(tmp_path):
    print("tables with a text entry and a non-zero m = 0 entry")
    data = LineTables.synthetic().to_dict()
    data["fine_ps"][5] = "fast"
    path = tmp_path / "text.json"
    path.write_text(json.dumps(data))
    with pytest.raises(TablesError, match="bad value"):
        LineTables.load(path)

    data = LineTables.synthetic().to_dict()
    data["fine_ps"][1] = 2.0
    path = tmp_path / "offset.json"
    path.write_text(json.dumps(data))
    with pytest.raises(TablesError, match="m = 0"):
        LineTables.load(path)


def test_generated_field_round_trip(tmp_path):
    print("tables that name their generator")
    tables = LineTables.synthetic()
    tables.generated = "synthetic, ratio 1.6"
    path = tmp_path / "named.json"
    tables.save(path)
    assert LineTables.load(path).generated == "synthetic, ratio 1.6"
    assert "generated" not in LineTables.synthetic().to_dict()


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_case_tables_name_their_corner_and_command(corner):
    path = Path(__file__).resolve().parent / "cases" / "tables" / f"{corner}.json"
    tables = LineTables.load(path)
    cells = [tables.cell_ps(m) for m in range(0, 34)]
    print(f"{corner}: fine range {tables.fine_range_ps():.1f} ps over coarse step "
          f"{tables.coarse_step_ps(7):.1f} ps, cells {min(cells):.2f} to {max(cells):.2f} ps")
    assert tables.corner == corner
    assert f"--corner {corner}" in tables.generated and "model" in tables.generated
    assert all(later > earlier for earlier, later in zip(tables.coarse_ps, tables.coarse_ps[1:]))
