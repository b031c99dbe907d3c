import numpy as np
import pytest

from hibskew.drift import drift_run, handover_updates
from hibskew.model import ModelError
from hibskew.tables import LineTables


def test_handover_updates_finds_each_change():
    assert handover_updates([3, 3, 4, 4, 4, 3, 3]) == [2, 5]
    assert handover_updates([3, 3, 4, 4, 4, 3, 3], start=3) == [5]
    assert handover_updates([5, 5, 5]) == []


def test_handover_updates_refuses_an_empty_trace():
    with pytest.raises(ModelError):
        handover_updates([])


def test_no_drift_is_refused():
    tables = LineTables.load("tests/cases/tables/tt.json")
    with pytest.raises(ModelError):
        drift_run(tables, 0.0, 100.0)


def test_interval_is_a_coarse_step_over_the_drift():
    tables = LineTables.load("tests/cases/tables/tt.json")
    step = float(np.mean(np.diff(tables.coarse_ps)))
    times, unlocked, at_end = drift_run(tables, -1.0, 300.0)
    assert not at_end and unlocked == 0.0
    interval = float(np.mean(np.diff(times)))
    assert abs(interval - step) < 0.15 * step

    # twice the drift halves the interval
    times, _, _ = drift_run(tables, -2.0, 150.0)
    assert abs(float(np.mean(np.diff(times))) - step / 2) < 0.15 * step / 2
