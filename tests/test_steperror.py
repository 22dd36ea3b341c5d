import math
import re

import pytest

from tarnish import characterise as ch
from tarnish import kitlib, spice, steperror, stress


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


# fine run

LOOSE = {"reltol": 1e-3, "bypass": True}


def fake_arc():
    kit = {"cell_rise": [[1.2, 3.0], [1.4, 3.2]], "cell_fall": [[1.1, 2.9], [1.3, 3.1]],
           "rise_transition": [[0.2, 9.0], [0.2, 9.0]], "fall_transition": [[0.2, 8.5], [0.2, 8.5]]}
    return {"id": "A_to_Y_0", "pin": "Y", "related_pin": "A", "timing_sense": "positive_unate", "state": "built",
            "index_1": [0.5, 1.5], "index_2": [1.0, 551.0], "kit": kit}


def fake_plan():
    attributes = {"time_unit": "1ns", "slew_derate_from_library": 1.0}
    for edge in ("rise", "fall"):
        attributes.update({f"input_threshold_pct_{edge}": 50.0, f"output_threshold_pct_{edge}": 50.0,
                           f"slew_lower_threshold_pct_{edge}": 20.0, f"slew_upper_threshold_pct_{edge}": 80.0})
    return {"cell": "pad", "header": {"attributes": attributes, "capacitive_load_unit": [1.0, "pf"]},
            "pins": [{"name": "A", "is_pad": None}, {"name": "Y", "is_pad": None}], "arcs": [fake_arc()]}


@pytest.fixture
def loose(monkeypatch):
    monkeypatch.setattr(spice, "cut_models", lambda cell, corner: f".include {cell}_{corner}.spice\n")
    monkeypatch.setattr(steperror, "commit", lambda: "0000000")
    return {"arc_id": "A_to_Y_0", "cell": "pad", "corner": "tt", "netlist": "x.sp", "process": "tt", "temp": 25.0,
            "ports": ["A", "Y", "VDD", "VSS"], "holds": {"VDD": 3.3, "VSS": 0.0}, "sides": [], "side_volts": {},
            "related": "A", "output": "Y", "input_rails": (0.0, 3.3), "output_rails": (0.0, 3.3),
            "thresholds": ch.thresholds(fake_plan()), "time_scale": 1e-9, "cap_scale": 1e-12,
            "policy": dict(LOOSE)}


def option(deck):
    return next(line for line in deck.splitlines() if line.startswith(".option"))


def fake_log(deck):
    """Every point of the deck measured, cell_rise 1% longer under a loose reltol."""
    rise = 1.01e-9 if "reltol=0.001" in option(deck) else 1e-9
    lines = []
    for match in re.finditer(r"^echo point (\S+) slew (\S+) load", deck, re.MULTILINE):
        name, slew = match.group(1), float(match.group(2)) * 1e-9
        for edge, delay, start, end in (("rise", rise, 0.0, 3.3), ("fall", 1e-9, 3.3, 0.0)):
            table, transition = ch.EDGES[edge]
            lines += [f"{name}_{table} = {delay}", f"{name}_{transition} = 0.2e-9", f"{name}_{edge}_input = {slew}",
                      f"{name}_{edge}_start = {start}", f"{name}_{edge}_end = {end}"]
    return "\n".join(lines) + "\n"


def test_fine_deck_holds_the_reference_tolerances(loose):
    entries = steperror.points(fake_arc(), loose, 1.5, [551.0], steperror.FINE_STEP_S)
    fine = option(ch.render_arc(steperror.reference(loose), entries, "t"))
    assert "reltol=0.0001" in fine.split() and "bypass" not in fine
    policy = option(ch.render_arc(loose, entries, "t"))
    assert "reltol=0.001" in policy.split() and policy.endswith("bypass=1")
    assert loose["policy"] == LOOSE


def test_measure_runs_the_fine_deck_at_the_reference_tolerances(loose, monkeypatch, tmp_path):
    decks = {}

    def run(deck, folder, name):
        decks[name] = deck
        return fake_log(deck)

    entry = {"id": "A_to_Y_0", "index_1": [1.5], "index_2": [551.0],
             "tables": {name: [[1.0]] for name in ch.TABLES}}
    monkeypatch.setattr(steperror, "arc_setting", lambda cell, corner, arc: (fake_arc(), entry, loose))
    monkeypatch.setattr(spice, "run", run)
    rows = steperror.measure("pad", "tt", "A_to_Y_0", 1.5, [551.0], tmp_path)
    assert "bypass" not in option(decks["fine"]) and "reltol=0.0001" in option(decks["fine"]).split()
    assert option(decks["policy"]).endswith("reltol=0.001 abstol=1e-10 gmin=1e-15 bypass=1")
    rise = next(row for row in rows if row["table"] == "cell_rise")
    assert rise["rerun"] == pytest.approx(1.01) and rise["fine"] == pytest.approx(1.0)
    text = steperror.markdown(rows, "pad", "tt", "A_to_Y_0", 1.5, steperror.FINE_STEP_S, "steperror")
    assert "2.4 ps, at reltol 0.0001 with bypass off" in text


def test_cost_splits_cpu_and_runs_the_fine_deck_at_the_reference_tolerances(loose, monkeypatch, tmp_path):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    cpu = {"policy": 10.0, "twice": 13.0, "fine": 20.0}
    decks = {}

    def run_measured(deck, folder, name):
        decks[name] = deck
        return fake_log(deck), cpu[name], 0

    monkeypatch.setattr(kitlib, "load", lambda cell, corner: fake_plan())
    monkeypatch.setattr(ch, "arc_setting", lambda job: loose)
    monkeypatch.setattr(stress, "run_measured", run_measured)
    result = steperror.cost("pad", "tt", "A_to_Y_0", 1.5, 551.0, tmp_path)
    assert (result["cpu_point"], result["cpu_load"], result["cpu_fine_point"]) == pytest.approx((3.0, 7.0, 13.0))
    assert "bypass" not in option(decks["fine"]) and "reltol=0.0001" in option(decks["fine"]).split()
    for name in ("policy", "twice"):
        assert option(decks[name]).endswith("reltol=0.001 abstol=1e-10 gmin=1e-15 bypass=1")
    rise = next(row for row in result["rows"] if row["table"] == "cell_rise")
    assert rise["error"] == pytest.approx(0.01)
    result["pad_capacitance"] = 0.0
    text = steperror.cost_markdown(result, "pad", "tt", "A_to_Y_0", 1.5, 551.0, steperror.FINE_STEP_S, "steperror")
    assert "reltol 0.001, bypass on." in text
    assert "largest step to 2.4 ps at reltol 0.0001 with bypass off." in text
