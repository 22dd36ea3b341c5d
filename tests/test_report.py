import pytest

from tarnish import report


def arc(values, index_1=(0.1, 1.0), index_2=(0.01, 0.1)):
    return {"id": "A_to_Y_0", "index_1": list(index_1), "index_2": list(index_2),
            "tables": {name: values for name in report.DELAYS + report.SLEWS}}


def test_delay_shift_at_common_points():
    fresh = {"arcs": [arc([[1.0, 2.0], [3.0, 4.0]])]}
    aged = {"arcs": [arc([[1.1, 2.0], [3.0, 3.6]])]}
    rows = report.delay_shift(fresh, aged)
    first = rows[0]
    assert first["largest_pct"] == pytest.approx(10.0)
    assert first["median_pct"] == pytest.approx(0.0)
    assert first["points"] == 4


def test_largest_shift_picks_either_sign():
    fresh = {"arcs": [arc([[1.0, 2.0], [3.0, 4.0]])]}
    assert report.delay_shift(fresh, {"arcs": [arc([[1.05, 2.0], [3.0, 3.6]])]})[0]["largest_pct"] == pytest.approx(-10.0)
    assert report.delay_shift(fresh, {"arcs": [arc([[1.1, 2.0], [3.0, 3.8]])]})[0]["largest_pct"] == pytest.approx(10.0)


def test_aged_arc_missing_from_fresh_fails():
    with pytest.raises(KeyError):
        report.delay_shift({"arcs": []}, {"arcs": [arc([[1.0, 2.0], [3.0, 4.0]])]})


def test_no_common_point_fails():
    fresh = {"arcs": [arc([[1.0, 2.0], [3.0, 4.0]], index_1=(0.2, 2.0))]}
    with pytest.raises(ValueError):
        report.delay_shift(fresh, {"arcs": [arc([[1.0, 2.0], [3.0, 4.0]])]})
