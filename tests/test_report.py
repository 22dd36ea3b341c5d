import json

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


def test_pad_tables_are_matched_at_equal_board_load():
    # each corner's index is the board load plus its own PAD capacitance, which differ slightly
    fresh = {"pins": {"PAD": {"capacitance": 2.0229}},
             "arcs": [dict(arc([[1.0, 2.0], [3.0, 4.0]], index_2=(2.0329, 12.0229)), pin="PAD")]}
    aged = {"pins": {"PAD": {"capacitance": 2.02292}},
            "arcs": [dict(arc([[1.1, 2.0], [3.0, 3.6]], index_2=(2.03292, 12.02292)), pin="PAD")]}
    rows = report.delay_shift(fresh, aged, {"PAD"})
    assert rows[0]["points"] == 4 and rows[0]["largest_pct"] == pytest.approx(10.0)
    # read at equal index, no load is common to both
    with pytest.raises(ValueError, match="no point in common"):
        report.delay_shift(fresh, aged)
    del aged["pins"]["PAD"]
    with pytest.raises(ValueError, match="state no capacitance of PAD"):
        report.delay_shift(fresh, aged, {"PAD"})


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


def fresh_corner(cell, view_, median, verdict, refined=True):
    """Tables, kit comparison and plan of CELL at tt in one view."""
    from tarnish import corners, kitcompare

    pad = 2.0 if view_ == "extracted" else 0.6
    tables = {"view": view_, "refined": refined, "arcs": [arc([[1.0, 2.0], [3.0, 4.0]])],
              "pins": {"PAD": {"rise_capacitance": pad, "fall_capacitance": pad + 0.01}}}
    corners.tables(cell, "tt", view_).parent.mkdir(parents=True, exist_ok=True)
    corners.tables(cell, "tt", view_).write_text(json.dumps(tables))
    compared = {"cell": cell, "corner": "tt", "view": view_, "refined": refined,
                "limit_pct": kitcompare.LIMITS_PCT[view_], "kit_file": "kit.lib", "pooled_median_pct": median,
                "compared": 4, "outside": 0, "verdict": verdict,
                "tables": [{"arc": "A_to_Y_0", "table": "cell_rise", "median_pct": median, "max_pct": 33.0,
                            "mean_signed_pct": -median, "compared": 4, "outside": 0}]}
    kitcompare.output(cell, "tt", view_).parent.mkdir(parents=True, exist_ok=True)
    kitcompare.output(cell, "tt", view_).write_text(json.dumps(compared))
    corners.plan(cell, "tt").parent.mkdir(parents=True, exist_ok=True)
    corners.plan(cell, "tt").write_text(json.dumps({"arcs": [{"state": "built"}], "constraints": [],
                                                    "not_built": [],
                                                    "pins": [{"name": "PAD", "kit_capacitance": {"capacitance": 1.117}}]}))


@pytest.mark.parametrize("verdict, left_out", [("pass", False), ("fail: pooled median 31.00% exceeds 25%", True)])
def test_fresh_report_says_when_the_corner_is_left_out(tmp_path, monkeypatch, verdict, left_out):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    fresh_corner("pad", "plain", 31.0, verdict)
    text = report.write("pad", "tt", "tarnish run").read_text()
    assert f"Verdict: {verdict}." in text
    assert ("This corner is left out of the written library." in text) is left_out
    assert "Fresh corner, plain netlist view" in text
    assert "| View |" not in text


def test_report_puts_the_plain_comparison_beside_the_extracted_one(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    fresh_corner("pad", "extracted", 6.5, "pass")
    fresh_corner("pad", "plain", 14.25, "pass", refined=False)
    text = report.write("pad", "tt", "tarnish run --sample ci", view_="extracted").read_text()
    assert "Fresh corner, extracted netlist view" in text
    assert "| extracted | refined | 6.50 | 10 | pass |" in text
    assert "| plain | the kit's own, not refined | 14.25 | 25 | pass |" in text
    assert "Kit comparison of pad at tt, extracted view" in text
    assert "| PAD | 2.00000 | 2.01000 | 0.60000 | 0.61000 | 1.11700 |" in text


def test_plain_report_has_one_view_of_the_capacitances(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    fresh_corner("pad", "plain", 14.25, "pass", refined=False)
    text = report.write("pad", "tt", "tarnish run").read_text()
    assert "| Pin | Rise, plain (pF) | Fall, plain (pF) | Kit (pF) |" in text
    assert "| PAD | 0.60000 | 0.61000 | 1.11700 |" in text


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


def test_grid_section_lists_the_intervals_left_past_the_bound():
    entry = {"axis": "index_2", "low": 91.2100569, "high": 552.0226569, "point": [1.5, 224.38],
             "table": "cell_fall", "measured": 16.0, "interpolated": 15.6, "excess": 1.25}
    tables = {"arcs": [{"id": "OUT_to_PAD_8", "missed": [entry]}, {"id": "OUT_to_PAD_9", "missed": []}]}
    lines = report.missed_intervals(tables)
    assert "| OUT_to_PAD_8 | index_2 | 91.2101 to 552.023 | cell_fall | 1.5 | 224.38 | -2.50% |" in lines
    assert len([line for line in lines if line.startswith("| OUT")]) == 1
    assert report.missed_intervals({"arcs": [{"id": "OUT_to_PAD_9", "missed": []}]}) == [
        "Every interval passed its probe."]
