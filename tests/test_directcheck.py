import json
import math
import shutil
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tarnish import corners, directcheck, envelope

CELL = "sky130_fd_io__top_xres4v2"


def report(status="pass", notes=()):
    return {"checks": {"arcs": {"status": status, "notes": list(notes)}}}


def test_notes_of_figures_not_simulated():
    notes = ["entry types that are not simulated: non_seq_hold", "compared only roughly: leakage"]
    assert directcheck.not_simulated(report(notes=notes)) == notes[:1]


def test_undecided_or_missing_arcs_check_fails():
    with pytest.raises(directcheck.DirectError):
        directcheck.not_simulated(report(status="error"))
    with pytest.raises(directcheck.DirectError):
        directcheck.not_simulated({"checks": {}})


def test_uncovered_kind_fails_and_covered_passes():
    notes = ["entry types that are not simulated: non_seq_hold"]
    assert directcheck.uncovered(notes, {"capacitance"}, CELL) == notes
    assert directcheck.uncovered(notes, {"non_seq_hold"}, CELL) == []
    note = f"not simulated, since no allowed input sequence shows them: {CELL} leakage"
    assert directcheck.uncovered([note], {"leakage"}, CELL) == []
    assert directcheck.uncovered(["not simulated:"], {"capacitance"}, CELL) == ["not simulated:"]


def test_judge_just_past_the_bound():
    assert directcheck.judge("PAD", 1.0499, 1.0)["passed"]
    assert not directcheck.judge("PAD", 1.0501, 1.0)["passed"]
    assert not directcheck.judge("PAD", 0.9499, 1.0)["passed"]
    with pytest.raises(directcheck.DirectError):
        directcheck.judge("PAD", 1.0, 0.0)


def test_missing_report_fails(tmp_path):
    with pytest.raises(directcheck.DirectError):
        directcheck.check(CELL, tmp_path / "report.json", ["tt"])


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        directcheck.check(CELL, path, ["tt"])


# tables driven at PAD

CASES = Path(__file__).parent / "cases"
SMALL = "direct_cell"


def small_plan():
    return json.loads((CASES / "direct_plan.json").read_text())


def small_envelope(monkeypatch):
    with (CASES / "direct_cell.toml").open("rb") as handle:
        data = tomllib.load(handle)
    real = envelope.load
    monkeypatch.setattr(envelope, "load", lambda cell, corner: envelope.Envelope(data, corner)
                        if cell == SMALL else real(cell, corner))
    return envelope.Envelope(data, corners.corner("tt"))


def library(name="direct_grid.lib", edit=None):
    text = (CASES / name).read_text()
    return parse_liberty(edit(text) if edit else text)


@pytest.fixture
def small_build(tmp_path, monkeypatch):
    """direct_cell at tt as the build stages leave it: plan, tables record, library and netlist."""
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    small_envelope(monkeypatch)
    for source, target in (("direct_plan.json", corners.plan(SMALL, "tt")),
                           ("direct_tables.json", corners.tables(SMALL, "tt")),
                           ("direct_cell.lib", corners.library(SMALL, "tt")),
                           ("direct_cell.spice", corners.netlist("tt", SMALL)),
                           ("directcheck_points.toml", tmp_path / directcheck.CASES)):
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, target)
    return tmp_path


def test_interpolation_off_grid_and_in_the_last_interval():
    tables = directcheck.library_arc(library(), SMALL, small_plan()["arcs"][0])
    index_1, index_2, values = tables["cell_rise"]
    points = directcheck.off_grid(index_1, index_2)
    assert [label for label, _, _ in points] == ["first", "inner", "last"]
    (_, first_slew, first_load), (_, slew, load), (_, last_slew, last_load) = points
    assert (first_slew, first_load) == pytest.approx((0.26, 1.4))
    # 0.6*0.8*1.0 + 0.4*0.8*1.5 + 0.6*0.2*2.0 + 0.4*0.2*2.9
    assert directcheck.bilinear(index_1, index_2, values, first_slew, first_load) == pytest.approx(1.432)
    assert (slew, load) == pytest.approx((0.22, 2.4))
    assert (last_slew, last_load) == pytest.approx((1.1, 5.45))
    # 0.7*0.3*1.0 + 0.3*0.3*1.5 + 0.7*0.7*2.0 + 0.3*0.7*2.9, and the same in the last cell
    assert directcheck.bilinear(index_1, index_2, values, slew, load) == pytest.approx(1.934)
    assert directcheck.bilinear(index_1, index_2, values, last_slew, last_load) == pytest.approx(
        0.4 * 0.65 * 2.9 + 0.6 * 0.65 * 4.0 + 0.4 * 0.35 * 7.1 + 0.6 * 0.35 * 9.5)
    assert directcheck.bilinear(index_1, index_2, values, 1.5, 10.0) == 9.5
    with pytest.raises(directcheck.DirectError):
        directcheck.bilinear(index_1, index_2, values, 1.6, 5.0)


def test_time_verdict_at_five_percent_and_two_ps():
    nanosecond = 1e-9
    for library_ns, passed in ((104.99, True), (105.01, False), (95.01, True), (94.99, False)):
        assert directcheck.judge_time("d", library_ns, 100.0, nanosecond)["passed"] is passed
    for library_ns, passed in ((0.01199, True), (0.01201, False), (0.00801, True), (0.00799, False)):
        assert directcheck.judge_time("d", library_ns, 0.01, nanosecond)["passed"] is passed
    assert directcheck.judge_time("d", 0.02, 0.0, nanosecond)["passed"] is False


def test_worst_row_in_either_order():
    low = dict(directcheck.judge_time("a", 1.02, 1.0, 1e-9), kind="arc")
    high = dict(directcheck.judge_time("b", 0.9, 1.0, 1e-9), kind="arc")
    assert directcheck.worst([low, high])["figure"] == "b"
    assert directcheck.worst([high, low])["figure"] == "b"


def small_runs(lib=None, step=None):
    parsed = lib or library("direct_cell.lib")
    arc = small_plan()["arcs"][0]
    tables = directcheck.library_arc(parsed, SMALL, arc)
    index_1, index_2, _ = tables["cell_rise"]
    units = directcheck.library_units(parsed)
    return arc, tables, directcheck.arc_runs(arc, tables, directcheck.off_grid(index_1, index_2), units,
                                             (0.0, 1.8), (0.0, 3.3), 0.5e-12, step)


def test_external_capacitor_is_the_index_less_the_stated_pad_capacitance(monkeypatch):
    env = small_envelope(monkeypatch)
    arc, _, runs = small_runs()
    held = directcheck.arc_levels(["OUT", "OE_N", "SLOW", "PAD", "VCCD", "VDDIO", "VSSIO"], small_plan(), env,
                                  arc, {"SLOW": 1})
    deck = directcheck.arc_deck(SMALL, corners.corner("tt"), CASES / "direct_cell.spice",
                                ["OUT", "OE_N", "SLOW", "PAD", "VCCD", "VDDIO", "VSSIO"], held, arc, runs)
    lines = deck.splitlines()
    # first point 0.96 pF, inner 1.36 pF and last 2.44 pF in the table, 0.5 pF stated for PAD
    assert "Cext PAD 0 4.6e-13" in lines
    assert lines.count("alter Cext = 4.6e-13") == 2
    assert lines.count("alter Cext = 8.6e-13") == 2 and lines.count("alter Cext = 1.94e-12") == 2
    assert "VOE_N OE_N 0 0" in lines and "VSLOW SLOW 0 1.8" in lines
    # slew 0.125 ns at 10-90% and derate 0.8 is a full ramp of 0.125 ns
    assert "alter @Vdrive[pwl] = [ 0 0 3.125e-11 0 1.5625e-10 1.8 ]" in lines
    assert "alter @Vdrive[pwl] = [ 0 1.8 3.125e-11 1.8 1.5625e-10 0 ]" in lines
    assert "meas tran m_inner_fall_out_begin when v(PAD)=2.97 fall=last" in lines
    assert {run["step"] for run in small_runs(step=2e-12)[2]} == {"2e-12"}


def log_of(runs, **changes):
    lines = []
    for run in runs:
        figures = {"delay": 1e-9, "transition": 2e-9, "input": float(run["slew"]) * 0.8e-9,
                   "first": run["from"], "last": run["to"]}
        figures.update(changes.get(run["tag"], {}))
        lines += [f"{run['tag']}_{key} = {value!r}" for key, value in figures.items() if value is not None]
    return "\n".join(lines)


def test_log_read_and_garbled_log_fails():
    _, _, runs = small_runs()
    units = directcheck.library_units(library("direct_cell.lib"))
    found = directcheck.read_runs(log_of(runs), runs, units)
    assert found["inner", "cell_fall"] == pytest.approx(1.0)
    assert found["last", "rise_transition"] == pytest.approx(2.5)
    for change in ({"delay": None}, {"transition": -2e-9}, {"last": 0.0}, {"first": 3.3},
                   {"input": 0.3e-9}):
        with pytest.raises(directcheck.DirectError):
            directcheck.read_runs(log_of(runs, inner_rise=change), runs, units)
    with pytest.raises(directcheck.DirectError):
        directcheck.read_runs(log_of(runs) + "\ninner_rise_delay = 1e-9", runs, units)
    with pytest.raises(directcheck.DirectError):
        directcheck.read_runs(log_of(runs).replace("last_fall_delay = ", "last_fall_delay = nan "), runs, units)


def test_missing_arc_or_table_fails():
    arc = small_plan()["arcs"][0]
    with pytest.raises(directcheck.DirectError, match="states no OUT to PAD"):
        directcheck.library_arc(library(edit=lambda text: text.replace("( !OE_N )", "( OE_N )")), SMALL, arc)
    with pytest.raises(directcheck.DirectError, match="0 fall_transition"):
        directcheck.library_arc(library(edit=lambda text: text.replace("fall_transition (", "fall_power (")),
                                SMALL, arc)
    with pytest.raises(directcheck.DirectError, match="axes"):
        directcheck.library_arc(library(edit=lambda text: text.replace(
            "variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance")), SMALL, arc)
    enable = dict(arc, timing_type="three_state_enable")
    with pytest.raises(directcheck.DirectError):
        small_runs(library(edit=lambda text: text.replace('"combinational"', '"three_state_enable"')))
    assert directcheck.find_timing(library(), SMALL, enable) is None


def without_timing(text):
    start = text.index("      timing () {")
    end = text.index("      }\n    }\n  }\n}") + len("      }\n")
    return text[:start] + text[end:]


def test_library_without_any_built_pad_arc_fails(small_build):
    path = corners.library(SMALL, "tt")
    path.write_text(without_timing(path.read_text()))
    with pytest.raises(directcheck.DirectError, match="states none"):
        directcheck.arc_check(SMALL, "tt")
    plan = small_plan()
    plan["arcs"][0]["state"] = "not built yet"
    corners.plan(SMALL, "tt").write_text(json.dumps(plan))
    with pytest.raises(directcheck.DirectError, match="builds no arc"):
        directcheck.arc_check(SMALL, "tt")


def test_missing_side_state_fails(small_build, monkeypatch):
    env = small_envelope(monkeypatch)
    arc, ports = small_plan()["arcs"][0], ["OUT", "OE_N", "SLOW", "PAD", "VCCD", "VDDIO", "VSSIO"]
    assert directcheck.arc_levels(ports, small_plan(), env, arc, {"SLOW": 0})["SLOW"] == 0
    for state in ({}, {"SLOW": 1, "OE_N": 0}, {"SLOW": 2}):
        with pytest.raises(directcheck.DirectError):
            directcheck.arc_levels(ports, small_plan(), env, arc, state)
    assert directcheck.side_state(SMALL, "tt", arc) == {"SLOW": 1}
    path = corners.tables(SMALL, "tt")
    record = json.loads(path.read_text())
    del record["arcs"][0]["side_state"]
    path.write_text(json.dumps(record))
    with pytest.raises(directcheck.DirectError, match="no side state"):
        directcheck.side_state(SMALL, "tt", arc)
    path.unlink()
    with pytest.raises(directcheck.DirectError, match="missing"):
        directcheck.side_state(SMALL, "tt", arc)


def test_three_state_hold_turns_the_driver_off(monkeypatch):
    env = small_envelope(monkeypatch)
    plan = small_plan()
    assert directcheck.held_levels(plan, env) == {"OUT": 0.0, "OE_N": pytest.approx(1.8), "SLOW": 0.0}
    next(pin for pin in plan["pins"] if pin["is_pad"])["three_state"] = "!OE_N"
    assert directcheck.held_levels(plan, env)["OE_N"] == 0.0
    assert directcheck.making_true("OE_N | SLOW") == {"OE_N": 0, "SLOW": 1}


def test_signoff_names_of_the_arcs_checked_are_covered():
    arc = small_plan()["arcs"][0]
    names = directcheck.signoff_names(arc, directcheck.library_arc(library(), SMALL, arc))
    note = (f"not simulated, since no allowed input sequence shows them: {SMALL} OUT-PAD@(!OE_N)/rise, "
            f"{SMALL} OUT-PAD@(!OE_N)/fall, {SMALL} capacitance/PAD")
    assert directcheck.uncovered([note], names | {"capacitance/PAD"}, SMALL) == []
    assert directcheck.uncovered([note], names, SMALL) == [note]
    assert directcheck.uncovered([note], {"capacitance/PAD", "capacitance"}, SMALL) == [note]
    cut = note + " and 3 more"
    assert directcheck.uncovered([cut], names | {"capacitance/PAD"}, SMALL) == [cut]
    wide = dict(arc, when="(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )")
    assert "OUT-PAD@(!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW)/fall" in directcheck.signoff_names(wide, ["cell_fall"])


def test_command_line(monkeypatch):
    asked = []
    monkeypatch.setattr(directcheck, "check", lambda cell, report, names, workers, pins:
                        asked.append((names, pins)) or ([], [], [], []))
    assert directcheck.main([CELL, "report.json"]) == 0
    assert directcheck.main(["sky130_fd_io__top_gpiov2", "r.json", "--corner", "tt", "--pin", "PAD"]) == 0
    assert asked == [(["tt", "tt_eol10y"], None), (["tt"], ["PAD"])]
    with pytest.raises(SystemExit):
        directcheck.main([CELL])


# closed form of the small cell: an RC driven by a straight ramp of full time RAMP, at 10% and 90%
# slew thresholds and a slew derate of 0.8, as direct_cell.lib states
def response(tau, ramp, t):
    if t <= ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    return 1 - tau / ramp * math.expm1(ramp / tau) * math.exp(-t / tau)


def crossing(tau, ramp, share):
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if response(tau, ramp, middle) < share else (low, middle)
    return low


def closed_form(table, slew_ns, load_pf):
    ohms = 2000.0 if "rise" in table else 1200.0
    tau, ramp = ohms * load_pf * 1e-12, slew_ns * 1e-9
    if table.startswith("cell"):
        return (crossing(tau, ramp, 0.5) - ramp / 2) / 1e-9
    return (crossing(tau, ramp, 0.9) - crossing(tau, ramp, 0.1)) / 0.8 / 1e-9


def test_arc_check_in_ngspice_against_the_closed_form(small_build):
    rows, names, left_out = directcheck.arc_check(SMALL, "tt")
    assert len(rows) == 12 and left_out == [] and "OUT-PAD@(!OE_N)/rise" in names
    for row in rows:
        assert row["passed"], row
        assert row["second"] == pytest.approx(closed_form(row["table"], row["slew"], row["load"]), rel=0.002), row


CASE_POINT = """[[point]]
name = "steep"
cell = "direct_cell"
arc = "OUT_to_PAD_0"
corners = ["tt"]
slew = 0.9
board = 2.5
"""


def test_case_point_is_read_at_its_board_load_and_checked_beside_the_grid_points(small_build):
    path = small_build / "cases.toml"
    path.write_text(CASE_POINT + CASE_POINT.replace("steep", "other").replace('"tt"', '"ss"'))
    assert directcheck.case_points(SMALL, "tt", path) == {"OUT_to_PAD_0": [("steep", 0.9, 2.5)]}
    assert directcheck.case_points(SMALL, "ss", path) == {"OUT_to_PAD_0": [("other", 0.9, 2.5)]}
    assert directcheck.case_points("sky130_fd_io__top_gpiov2", "tt", path) == {}
    rows, _, _ = directcheck.arc_check(SMALL, "tt", cases=path)
    steep = [row for row in rows if row["point"] == "steep"]
    assert sorted(row["table"] for row in steep) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    # 2.5 pF on the board and 0.5 pF stated for PAD is 3.0 pF in the table, in its last interval
    assert [(row["slew"], row["load"]) for row in steep] == [(0.9, pytest.approx(3.0))] * 4
    for row in steep:
        assert row["second"] == pytest.approx(closed_form(row["table"], 0.9, 3.0), rel=0.002), row


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("board = 2.5", "board = 0.0"),
    lambda text: text.replace("slew = 0.9", "slew = -0.9"),
    lambda text: text.replace("slew = 0.9", 'slew = "0.9"'),
    lambda text: text.replace('name = "steep"\n', ""),
    lambda text: text + "extra = 1\n",
    lambda text: text.replace('corners = ["tt"]', "corners = []"),
    lambda text: text + text,
    lambda text: text.replace('name = "steep"', 'name = "two words"'),
    lambda text: text.replace("[[point]]", "[point]"),
    lambda text: text.replace("board = 2.5", "board = "),
])
def test_garbled_case_point_fails(tmp_path, edit):
    path = tmp_path / "cases.toml"
    path.write_text(edit(CASE_POINT))
    with pytest.raises(directcheck.DirectError):
        directcheck.case_points(SMALL, "tt", path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(directcheck.DirectError, match="missing"):
        directcheck.case_points(SMALL, "tt", tmp_path / "none.toml")


def test_case_point_off_the_library_fails(small_build):
    path = small_build / "cases.toml"
    path.write_text(CASE_POINT.replace("OUT_to_PAD_0", "OUT_to_PAD_7"))
    with pytest.raises(directcheck.DirectError, match="OUT_to_PAD_7"):
        directcheck.arc_check(SMALL, "tt", cases=path)
    # the last table index is 4.0 pF, and 3.6 pF on the board lands past it
    path.write_text(CASE_POINT.replace("board = 2.5", "board = 3.6"))
    with pytest.raises(directcheck.DirectError, match="outside"):
        directcheck.arc_check(SMALL, "tt", cases=path)


def test_project_case_points_name_gpiov2_out_to_pad_at_both_corners():
    path = Path(__file__).parents[1] / directcheck.CASES
    for corner_name in ("tt", "tt_eol10y"):
        found = directcheck.case_points("sky130_fd_io__top_gpiov2", corner_name, path)
        assert found == {"OUT_to_PAD_8": [("steep_fall", 0.76, 21.0)]}


def test_table_at_pad_that_the_plan_does_not_build_fails(small_build):
    path = corners.library(SMALL, "tt")
    text = path.read_text()
    start = text.index("      timing () {")
    end = text.index("      }\n    }\n  }\n}") + len("      }\n")
    path.write_text(text[:end] + text[start:end].replace("( !OE_N )", "( !OE_N & SLOW )") + text[end:])
    with pytest.raises(directcheck.DirectError, match="does not build"):
        directcheck.arc_check(SMALL, "tt")


def test_without_report_is_never_a_pass(monkeypatch, capsys):
    row = dict(directcheck.judge_time("OUT_to_PAD_0 cell_rise", 1.0, 1.0, 1e-9), kind="arc", arc="OUT_to_PAD_0",
               table="cell_rise", point="inner", slew=0.2, load=2.4, difference_ps=0.0, corner="tt")
    monkeypatch.setattr(directcheck, "measure", lambda cell, names, workers, pins: ([row], set(), []))
    assert directcheck.main([SMALL, "--without-report"]) == 2
    assert "INCOMPLETE" in capsys.readouterr().out
    late = dict(row, **directcheck.judge_time("OUT_to_PAD_0 cell_rise", 1.06, 1.0, 1e-9), difference_ps=60.0)
    monkeypatch.setattr(directcheck, "measure", lambda cell, names, workers, pins: ([row, late], set(), []))
    assert directcheck.main([SMALL, "--without-report"]) == 1
    assert "6.00%" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        directcheck.main([SMALL, "report.json", "--without-report"])


def test_negative_unate_arc_ramps_the_related_pin_the_other_way():
    arc, tables, _ = small_runs()
    units = directcheck.library_units(library("direct_cell.lib"))
    points = directcheck.off_grid(*tables["cell_rise"][:2])
    runs = directcheck.arc_runs(dict(arc, timing_sense="negative_unate"), tables, points, units,
                                (0.0, 1.8), (0.0, 3.3), 0.5e-12)
    rise = next(run for run in runs if run["tag"] == "inner_rise")
    assert (rise["v0"], rise["v1"], rise["in_edge"], rise["out_edge"]) == ("1.8", "0", "fall", "rise")
    assert (rise["in_begin"], rise["in_end"], rise["out_begin"], rise["out_end"]) == ("1.62", "0.18", "0.33", "2.97")
