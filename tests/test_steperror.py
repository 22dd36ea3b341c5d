import math

import pytest

from tarnish import characterise as ch
from tarnish import kitlib, steperror


def test_step_error_sign():
    assert steperror.step_error(0.5712, 0.5685) == pytest.approx(0.0027 / 0.5685)
    assert steperror.step_error(161.74, 161.78) == pytest.approx(-0.04 / 161.78)


@pytest.mark.parametrize("value, fine", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_step_error_refuses(value, fine):
    with pytest.raises(steperror.StepError):
        steperror.step_error(value, fine)


def entry():
    # 2 slews by 3 loads, every value different
    tables = {name: [[10 * k + 1, 10 * k + 2, 10 * k + 3], [10 * k + 4, 10 * k + 5, 10 * k + 6]]
              for k, name in enumerate(ch.TABLES)}
    return {"id": "A_to_Y_0", "index_1": [1.0, 12.5], "index_2": [0.1, 0.42, 1.07], "tables": tables}


def test_written_reads_slew_by_load():
    found = steperror.written(entry(), 12.5, 0.42)
    assert found == {name: 10 * k + 5 for k, name in enumerate(ch.TABLES)}
    assert steperror.written(entry(), 1.0, 1.07)["cell_rise"] == 3


@pytest.mark.parametrize("slew, load", [(12.5, 0.5), (2.0, 0.42), (0.42, 12.5)])
def test_written_refuses_a_point_off_the_grid(slew, load):
    with pytest.raises(steperror.StepError, match="not a point"):
        steperror.written(entry(), slew, load)


def test_unknown_arc_fails(monkeypatch):
    monkeypatch.setattr(kitlib, "load", lambda cell, corner: {"arcs": [{"id": "A_to_Y_0", "state": "built"}]})
    with pytest.raises(steperror.StepError, match="no built arc"):
        steperror.arc_setting("pad", "tt", "B_to_Y_0")


def test_missing_tables_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    monkeypatch.setattr(kitlib, "load", lambda cell, corner: {"arcs": [{"id": "A_to_Y_0", "state": "built"}]})
    with pytest.raises(steperror.StepError, match="no tables"):
        steperror.arc_setting("pad", "tt", "A_to_Y_0")
