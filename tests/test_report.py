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


@pytest.mark.parametrize("verdict, left_out", [("pass", False), ("fail: pooled median 31.00% exceeds 25%", True)])
def test_fresh_report_says_when_the_corner_is_left_out(tmp_path, monkeypatch, verdict, left_out):
    import json

    from tarnish import corners

    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    cell = "pad"
    tables = {"arcs": [arc([[1.0, 2.0], [3.0, 4.0]])], "pins": {}}
    corners.tables(cell, "tt").parent.mkdir(parents=True)
    corners.tables(cell, "tt").write_text(json.dumps(tables))
    compared = {"cell": cell, "corner": "tt", "kit_file": "kit.lib", "pooled_median_pct": 31.0, "compared": 4,
                "outside": 0, "verdict": verdict,
                "tables": [{"arc": "A_to_Y_0", "table": "cell_rise", "median_pct": 31.0, "max_pct": 33.0,
                            "mean_signed_pct": -31.0, "compared": 4, "outside": 0}]}
    (corners.build() / "kitcompare").mkdir(parents=True)
    (corners.build() / "kitcompare" / f"{cell}.tt.json").write_text(json.dumps(compared))
    corners.plan(cell, "tt").parent.mkdir(parents=True)
    corners.plan(cell, "tt").write_text(json.dumps({"arcs": [{"state": "built"}], "constraints": [],
                                                    "not_built": []}))
    text = report.write(cell, "tt", "tarnish run").read_text()
    assert f"Verdict: {verdict}." in text
    assert ("This corner is left out of the written library." in text) is left_out


def test_not_built_counts_what_the_plan_leaves_out():
    plan = {"arcs": [{"state": "built"}, {"state": "not built yet"}, {"state": "not built yet"}],
            "constraints": [{"timing_type": "non_seq_hold_rising"}, {"timing_type": "non_seq_setup_falling"},
                            {"timing_type": "non_seq_hold_rising"}],
            "not_built": [{"group": "internal_power"}, {"group": "leakage_power"}]}
    assert report.not_built(plan) == ("Not built yet: 2 of the kit's 3 timing arcs, 3 constraints "
                                      "(non_seq_hold_rising, non_seq_setup_falling), internal power and "
                                      "leakage power. Each stands in signoff/pending.")
    assert report.not_built({"arcs": [{"state": "built"}], "constraints": [], "not_built": []}).startswith("Every")
    only = {"arcs": [{"state": "built"}], "constraints": [], "not_built": [{"group": "leakage_power"}]}
    assert report.not_built(only) == "Not built yet: leakage power. Each stands in signoff/pending."


def test_commit_ignores_reports_written_earlier_in_the_run(tmp_path, monkeypatch):
    import subprocess

    monkeypatch.chdir(tmp_path)
    git = ["git", "-c", "user.name=t", "-c", "user.email=t@localhost"]
    subprocess.run(["git", "init", "-q"], check=True)
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "a.md").write_text("old\n")
    (tmp_path / "code.py").write_text("x = 1\n")
    subprocess.run(["git", "add", "."], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "start"], check=True)
    (tmp_path / "reports" / "a.md").write_text("new\n")
    assert not report.commit().endswith("with uncommitted changes")
    (tmp_path / "code.py").write_text("x = 2\n")
    assert report.commit().endswith("with uncommitted changes")
