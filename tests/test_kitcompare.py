import copy
import json
from pathlib import Path

import pytest

from tarnish import corners, kitcompare

CASES = Path(__file__).parent / "cases"

# corners of every cell differ, so a swapped axis or a wrong interval shows
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
VALUES = [[1.0, 2.0, 3.0],
          [4.0, 5.0, 7.0],
          [8.0, 11.0, 13.0]]


def test_bilinear_inside_last_interval_of_both_axes():
    # x = 3: t = (3 - 2) / (4 - 2) = 1/2; y = 30: u = (30 - 20) / (50 - 20) = 1/3
    # (1/2)(2/3) 5 + (1/2)(2/3) 11 + (1/2)(1/3) 7 + (1/2)(1/3) 13 = 16/3 + 10/3 = 26/3
    assert kitcompare.bilinear(INDEX_1, INDEX_2, VALUES, 3.0, 30.0) == pytest.approx(26 / 3, rel=1e-12)


def test_bilinear_first_interval():
    # x = 1.25: t = 1/4; y = 12: u = 1/5
    # (3/4)(4/5) 1 + (1/4)(4/5) 4 + (3/4)(1/5) 2 + (1/4)(1/5) 5 = 0.6 + 0.8 + 0.3 + 0.25
    assert kitcompare.bilinear(INDEX_1, INDEX_2, VALUES, 1.25, 12.0) == pytest.approx(1.95, rel=1e-12)


@pytest.mark.parametrize("x, y, expected", [(1.0, 10.0, 1.0), (2.0, 20.0, 5.0), (4.0, 50.0, 13.0),
                                            (1.0, 50.0, 3.0), (4.0, 10.0, 8.0), (4.0, 20.0, 11.0)])
def test_bilinear_on_grid_points(x, y, expected):
    assert kitcompare.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, y", [(4.0 * (1 + 1e-6), 30.0), (1.0 * (1 - 1e-6), 30.0),
                                  (3.0, 50.0 * (1 + 1e-6)), (3.0, 10.0 * (1 - 1e-6)),
                                  (5.0, 60.0), (float("nan"), 30.0)])
def test_bilinear_outside_the_grid_fails(x, y):
    with pytest.raises(kitcompare.CompareError):
        kitcompare.bilinear(INDEX_1, INDEX_2, VALUES, x, y)


@pytest.mark.parametrize("index_1, index_2, values", [
    (INDEX_1, INDEX_2, [[1.0, 2.0, 3.0], [4.0, float("nan"), 7.0], [8.0, 11.0, 13.0]]),
    (INDEX_1, INDEX_2, [[1.0, 2.0, 3.0], [4.0, 5.0, 7.0]]),
    (INDEX_1, INDEX_2, [[1.0, 2.0, 3.0], [4.0, 5.0], [8.0, 11.0, 13.0]]),
    ([1.0, 4.0, 2.0], INDEX_2, VALUES),
    (INDEX_1, [10.0, 10.0, 50.0], VALUES),
    ([2.0], INDEX_2, [VALUES[1]]),
])
def test_bilinear_garbled_table_fails(index_1, index_2, values):
    with pytest.raises(kitcompare.CompareError):
        kitcompare.bilinear(index_1, index_2, values, 2.0, 20.0)


# synthetic corner: one arc, kit value 100 everywhere, our errors chosen per point

def corner_case(errors_rise, errors_fall):
    grid = [0.1, 1.0, 10.0]
    kit = [[100.0] * 3 for _ in range(3)]

    def ours(errors):
        return [[100.0 * (1 + errors[3 * i + j]) for j in range(3)] for i in range(3)]

    plan = {"cell": "sample_pad", "corner": "tt", "source": {"file": "sample_pad_tt.lib"},
            "arcs": [{"id": "PAD_to_OUT_0", "pin": "OUT", "related_pin": "PAD", "timing_type": "combinational",
                      "when": None, "tables": ["cell_rise", "cell_fall"], "index_1": grid, "index_2": grid,
                      "kit": {"cell_rise": kit, "cell_fall": kit}, "state": "built", "reason": ""}]}
    tables = {"cell": "sample_pad", "corner": "tt", "view": "plain", "refined": False,
              "arcs": [{"id": "PAD_to_OUT_0", "pin": "OUT", "related_pin": "PAD", "timing_type": "combinational",
                        "when": None, "index_1": grid, "index_2": grid,
                        "tables": {"cell_rise": ours(errors_rise), "cell_fall": ours(errors_fall)}}]}
    return plan, tables


def spread(middle):
    """Nine errors whose median |error| is middle, in ascending order."""
    return [-0.01, 0.05, -0.1, 0.2, middle, -0.3, 0.4, -0.5, 0.6]


@pytest.mark.parametrize("middle, passes", [(0.2501, False), (-0.2501, False), (0.2499, True), (-0.2499, True)])
def test_pooled_median_limit(middle, passes):
    plan, tables = corner_case(spread(middle), list(reversed(spread(middle))))
    report = kitcompare.compare(plan, tables)
    assert report["pooled_median_pct"] == pytest.approx(100 * abs(middle), rel=1e-9)
    assert report["compared"] == 18 and report["outside"] == 0
    if passes:
        assert kitcompare.check(report) == pytest.approx(100 * abs(middle), rel=1e-9)
    else:
        with pytest.raises(kitcompare.CompareFailure):
            kitcompare.check(report)


def test_per_table_medians_differ():
    plan, tables = corner_case([0.1] * 9, [-0.3] * 9)
    report = kitcompare.compare(plan, tables)
    medians = {row["table"]: row["median_pct"] for row in report["tables"]}
    assert medians == {"cell_rise": pytest.approx(10.0), "cell_fall": pytest.approx(30.0)}
    # pooled over 18 points: nine at 10% and nine at 30%
    assert report["pooled_median_pct"] == pytest.approx(20.0)
    plan, tables = corner_case([-0.3] * 9, [0.1] * 9)
    assert kitcompare.compare(plan, tables)["pooled_median_pct"] == pytest.approx(20.0)


def test_points_outside_the_kit_grid_are_counted_not_compared():
    plan, tables = corner_case([0.1] * 9, [0.1] * 9)
    arc = tables["arcs"][0]
    arc["index_1"] = [0.1, 1.0, 10.0, 20.0]
    for name in arc["tables"]:
        arc["tables"][name].append([500.0, 500.0, 500.0])
    report = kitcompare.compare(plan, tables)
    assert report["compared"] == 18 and report["outside"] == 6
    assert report["pooled_median_pct"] == pytest.approx(10.0)


def test_limit_follows_the_view_of_the_tables():
    plan, tables = corner_case([0.12] * 9, [-0.12] * 9)
    report = kitcompare.compare(plan, tables)
    assert (report["view"], report["limit_pct"], report["refined"]) == ("plain", 25.0, False)
    assert kitcompare.check(report) == pytest.approx(12.0)
    tables["view"], tables["refined"] = "extracted", True
    report = kitcompare.compare(plan, tables, "extracted")
    assert (report["view"], report["limit_pct"], report["refined"]) == ("extracted", 10.0, True)
    with pytest.raises(kitcompare.CompareFailure, match="extracted view.*exceeds 10%"):
        kitcompare.check(report)


@pytest.mark.parametrize("view_", [None, "layout"])
def test_tables_without_a_known_view_fail(view_):
    plan, tables = corner_case([0.1] * 9, [0.1] * 9)
    tables["view"] = view_
    with pytest.raises(kitcompare.CompareError, match="no netlist view"):
        kitcompare.compare(plan, tables)


def test_tables_of_another_view_fail():
    plan, tables = corner_case([0.1] * 9, [0.1] * 9)
    with pytest.raises(kitcompare.CompareError, match="plain view, not the extracted view"):
        kitcompare.compare(plan, tables, "extracted")


def test_limits_are_the_specification_s():
    import tomllib

    for path in sorted((Path(__file__).parents[1] / "signoff").glob("*.limits.toml")):
        limits = tomllib.loads(path.read_text())["limits"]
        assert {view_: limits[f"reference_{view_}_pct"] for view_ in corners.VIEWS} == kitcompare.LIMITS_PCT, path


def test_synthetic_case_files_compare():
    plan = json.loads((CASES / "liberty_plan.json").read_text())
    tables = json.loads((CASES / "liberty_tables.json").read_text())
    report = kitcompare.compare(plan, tables)
    assert [row["arc"] for row in report["tables"]] == ["PAD_to_OUT_0"] * 4 + ["FILT_to_OUT_0"] * 4
    assert report["compared"] == 4 * 12 + 4 * 8
    kitcompare.check(report)


def test_missing_arc_fails():
    plan, tables = corner_case([0.1] * 9, [0.1] * 9)
    tables["arcs"] = []
    with pytest.raises(kitcompare.CompareError):
        kitcompare.compare(plan, tables)


def test_missing_table_fails():
    plan, tables = corner_case([0.1] * 9, [0.1] * 9)
    del tables["arcs"][0]["tables"]["cell_fall"]
    with pytest.raises(kitcompare.CompareError):
        kitcompare.compare(plan, tables)


def test_garbled_table_fails():
    plan, tables = corner_case([0.1] * 9, [0.1] * 9)
    tables["arcs"][0]["tables"]["cell_rise"][1][1] = float("nan")
    with pytest.raises(kitcompare.CompareError):
        kitcompare.compare(plan, tables)


def test_zero_kit_value_fails():
    plan, tables = corner_case([0.1] * 9, [0.1] * 9)
    plan["arcs"][0]["kit"]["cell_rise"] = [[0.0] * 3 for _ in range(3)]
    with pytest.raises(kitcompare.CompareError):
        kitcompare.compare(plan, tables)


def test_other_corner_fails():
    plan, tables = corner_case([0.1] * 9, [0.1] * 9)
    tables["corner"] = "tt_eol10y"
    with pytest.raises(kitcompare.CompareError):
        kitcompare.compare(plan, tables)


def test_no_point_inside_fails():
    plan, tables = corner_case([0.1] * 9, [0.1] * 9)
    tables["arcs"][0]["index_1"] = [20.0, 30.0, 40.0]
    with pytest.raises(kitcompare.CompareError):
        kitcompare.compare(plan, tables)


def test_table_with_no_point_inside_fails():
    plan = json.loads((CASES / "liberty_plan.json").read_text())
    tables = json.loads((CASES / "liberty_tables.json").read_text())
    tables["arcs"][1]["index_1"] = [2.5, 3.0]
    with pytest.raises(kitcompare.CompareError, match="FILT_to_OUT_0 cell_rise: none of our 8 points"):
        kitcompare.compare(plan, tables)


def test_compare_table_with_no_point_inside_fails():
    grid = ([1.0, 2.0], [10.0, 20.0])
    with pytest.raises(kitcompare.CompareError, match="PAD_to_OUT_0 cell_fall"):
        kitcompare.compare_table("PAD_to_OUT_0", "cell_fall", grid, [[100.0, 100.0], [100.0, 100.0]],
                                 ([3.0, 4.0], [10.0, 20.0]), [[100.0, 100.0], [100.0, 100.0]])


# errors 0.1, -0.3, 0.05, 0.2: |error| median (0.1 + 0.2) / 2 = 15%, largest |error| 30% (the
# largest signed error is 20%), mean signed (0.1 - 0.3 + 0.05 + 0.2) / 4 = 1.25%
@pytest.mark.parametrize("errors, mean", [
    ([0.1, -0.3, 0.05, 0.2], 1.25),
    ([0.2, 0.05, -0.3, 0.1], 1.25),
    ([-0.1, 0.3, -0.05, -0.2], -1.25),
    ([-0.2, -0.05, 0.3, -0.1], -1.25),
])
def test_table_statistics(errors, mean):
    grid = ([1.0, 2.0], [10.0, 20.0])
    ours = [[100.0 * (1 + errors[0]), 100.0 * (1 + errors[1])], [100.0 * (1 + errors[2]), 100.0 * (1 + errors[3])]]
    row, absolute = kitcompare.compare_table("PAD_to_OUT_0", "cell_rise", grid, [[100.0, 100.0], [100.0, 100.0]],
                                             grid, ours)
    assert row["median_pct"] == pytest.approx(15.0, rel=1e-12)
    assert row["max_pct"] == pytest.approx(30.0, rel=1e-12)
    assert row["mean_signed_pct"] == pytest.approx(mean, rel=1e-9)
    assert row["compared"] == 4 and row["outside"] == 0
    assert absolute == pytest.approx([abs(e) for e in errors], rel=1e-12)


def checked_report(median):
    return {"cell": "sample_pad", "corner": "tt", "view": "plain", "limit_pct": 25.0,
            "pooled_median_pct": median, "compared": 18,
            "tables": [{"arc": "PAD_to_OUT_0", "table": "cell_rise", "compared": 9},
                       {"arc": "PAD_to_OUT_0", "table": "cell_fall", "compared": 9}]}


def test_check_at_the_limit():
    assert kitcompare.check(checked_report(25.0)) == 25.0
    with pytest.raises(kitcompare.CompareFailure):
        kitcompare.check(checked_report(25.01))


def test_check_takes_a_given_limit_over_the_report_s():
    assert kitcompare.check(checked_report(9.0), 10.0) == 9.0
    with pytest.raises(kitcompare.CompareFailure, match="exceeds 10%"):
        kitcompare.check(checked_report(10.5), 10.0)
    report = checked_report(9.0)
    del report["limit_pct"]
    with pytest.raises(kitcompare.CompareFailure, match="no limit"):
        kitcompare.check(report)


def test_check_fails_a_table_with_no_compared_point():
    report = checked_report(10.0)
    report["tables"][1]["compared"] = 0
    with pytest.raises(kitcompare.CompareFailure, match="PAD_to_OUT_0 cell_fall"):
        kitcompare.check(report)
    del report["tables"]
    with pytest.raises(kitcompare.CompareFailure):
        kitcompare.check(report)


def test_empty_report_fails_the_check():
    with pytest.raises(kitcompare.CompareFailure):
        kitcompare.check({"cell": "sample_pad", "corner": "tt", "pooled_median_pct": None, "compared": 0})


# command line

def place(root, plan, tables, view_=None):
    for path, data in ((corners.plan("sample_pad", "tt"), plan), (corners.tables("sample_pad", "tt", view_), tables)):
        if data is not None:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data))


@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("middle, status", [(0.2499, 0), (0.2501, 1)])
def test_main_exit_status(root, capsys, middle, status):
    place(root, *corner_case(spread(middle), spread(middle)))
    assert kitcompare.main(["sample_pad", "tt"]) == status
    shown = capsys.readouterr().out
    assert "| PAD_to_OUT_0 | cell_rise |" in shown and "| pooled |" in shown
    report = json.loads((root / "build" / "kitcompare" / "plain" / "sample_pad.tt.json").read_text())
    assert report["pooled_median_pct"] == pytest.approx(100 * middle)
    assert report["verdict"].startswith("pass" if status == 0 else "fail")


def test_main_in_the_extracted_view(root, capsys):
    plan, tables = corner_case([0.0999] * 9, [-0.0999] * 9)
    tables["view"] = "extracted"
    place(root, plan, tables, "extracted")
    assert kitcompare.main(["sample_pad", "tt", "--view", "extracted"]) == 0
    assert "extracted view" in capsys.readouterr().out
    report = json.loads((root / "build" / "kitcompare" / "extracted" / "sample_pad.tt.json").read_text())
    assert (report["view"], report["limit_pct"], report["verdict"]) == ("extracted", 10.0, "pass")
    assert not (root / "build" / "kitcompare" / "plain").exists()

    # the plain view's tables are elsewhere, so the plain comparison finds none
    assert kitcompare.main(["sample_pad", "tt", "--view", "plain"]) == 2
    assert "no tables" in capsys.readouterr().err


def test_main_missing_tables_file_fails(root, capsys):
    plan, _ = corner_case([0.1] * 9, [0.1] * 9)
    place(root, plan, None)
    assert kitcompare.main(["sample_pad", "tt"]) != 0
    assert "no tables" in capsys.readouterr().err
    assert not (root / "build" / "kitcompare" / "plain" / "sample_pad.tt.json").exists()


def test_main_failure_removes_an_earlier_verdict(root):
    place(root, *corner_case(spread(0.1), spread(0.1)))
    assert kitcompare.main(["sample_pad", "tt"]) == 0
    path = root / "build" / "kitcompare" / "plain" / "sample_pad.tt.json"
    assert json.loads(path.read_text())["verdict"] == "pass"
    corners.tables("sample_pad", "tt").write_text("{ not json")
    assert kitcompare.main(["sample_pad", "tt"]) == 2
    assert not path.exists()


def test_main_arc_missing_from_tables_fails(root):
    plan, tables = corner_case([0.1] * 9, [0.1] * 9)
    broken = copy.deepcopy(tables)
    broken["arcs"][0]["id"] = "PAD_to_OUT_1"
    place(root, plan, broken)
    assert kitcompare.main(["sample_pad", "tt"]) != 0


def test_main_garbled_tables_file_fails(root):
    plan, _ = corner_case([0.1] * 9, [0.1] * 9)
    place(root, plan, None)
    path = corners.tables("sample_pad", "tt")
    path.parent.mkdir(parents=True)
    path.write_text("{ not json")
    assert kitcompare.main(["sample_pad", "tt"]) != 0


# tables driven at a pad: compared at equal board load

KIT_INDEX = [1.12721, 3.46242, 15.5797]
# kit values that rise with load, corners all different
KIT_RISE = [[1.0, 2.0, 7.0], [1.5, 2.8, 8.1], [2.2, 3.9, 9.6]]


def pad_case(kit_pad, own, ours_at):
    """A plan with one arc driven at PAD and our tables on our index; OURS_AT(i, board load) gives our value."""
    slews = [0.01, 0.76, 1.5]
    boards = [index - kit_pad for index in KIT_INDEX]
    ours_index = [board + own for board in boards]
    plan = {"cell": "sample_pad", "corner": "tt", "source": {"file": "sample_pad_tt.lib"},
            "pins": [{"name": "PAD", "is_pad": True, "kit_capacitance": {"capacitance": kit_pad}},
                     {"name": "OUT", "is_pad": None}],
            "arcs": [{"id": "OUT_to_PAD_0", "pin": "PAD", "related_pin": "OUT", "timing_type": "combinational",
                      "when": None, "tables": ["cell_rise"], "index_1": slews, "index_2": KIT_INDEX,
                      "kit": {"cell_rise": KIT_RISE}, "state": "built", "reason": ""}]}
    tables = {"cell": "sample_pad", "corner": "tt", "view": "extracted", "refined": True,
              "pins": {"PAD": {"capacitance": own}},
              "arcs": [{"id": "OUT_to_PAD_0", "pin": "PAD", "related_pin": "OUT", "timing_type": "combinational",
                        "when": None, "index_1": slews, "index_2": ours_index,
                        "tables": {"cell_rise": [[ours_at(i, board) for board in boards] for i in range(3)]}}]}
    return plan, tables


@pytest.mark.parametrize("kit_pad, own", [(1.117, 2.033), (1.117, 0.609)])
def test_pad_table_is_compared_at_equal_board_load(kit_pad, own):
    # our value at each board load is the kit's at the same board load plus 10%: 10% at every point,
    # whichever PAD capacitance is the larger
    plan, tables = pad_case(kit_pad, own, lambda i, board: 1.1 * kitcompare.bilinear(
        [0.01, 0.76, 1.5], KIT_INDEX, KIT_RISE, [0.01, 0.76, 1.5][i], board + kit_pad))
    report = kitcompare.compare(plan, tables)
    row = report["tables"][0]
    assert (row["median_pct"], row["max_pct"]) == (pytest.approx(10.0), pytest.approx(10.0))
    assert row["compared"] == 9 and row["outside"] == 0 and row["equal_board_load"]


def test_pad_table_equal_to_the_kit_at_board_load_is_not_read_at_equal_index():
    # our values are the kit's own at each board load; read at equal index instead (our stated
    # capacitance set to the kit's), they would differ and the last column would fall outside
    plan, tables = pad_case(1.117, 2.033, lambda i, board: KIT_RISE[i][
        min(range(3), key=lambda j: abs(KIT_INDEX[j] - 1.117 - board))])
    assert kitcompare.compare(plan, tables)["pooled_median_pct"] == pytest.approx(0.0, abs=1e-9)
    tables["pins"]["PAD"]["capacitance"] = 1.117
    report = kitcompare.compare(plan, tables)
    assert report["outside"] == 3 and report["pooled_median_pct"] > 5


@pytest.mark.parametrize("change, message", [
    (lambda plan, tables: tables["pins"].pop("PAD"), "state no positive capacitance"),
    (lambda plan, tables: tables["pins"]["PAD"].update(capacitance=0.0), "state no positive capacitance"),
    (lambda plan, tables: tables["pins"]["PAD"].update(capacitance="2.0"), "state no positive capacitance"),
    (lambda plan, tables: plan["pins"][0].update(kit_capacitance=None), "kit states no positive"),
    (lambda plan, tables: tables["pins"]["PAD"].update(capacitance=2.1), "lies below our own"),
])
def test_pad_table_without_usable_capacitances_fails(change, message):
    plan, tables = pad_case(1.117, 2.033, lambda i, board: 1.0)
    change(plan, tables)
    with pytest.raises(kitcompare.CompareError, match=message):
        kitcompare.compare(plan, tables)
