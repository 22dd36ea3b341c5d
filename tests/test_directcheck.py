import json

import pytest

from tarnish import directcheck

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
