import pytest
import test_steperror

from tarnish import characterise as ch
from tarnish import cost, spice


def log_of(points, iterations):
    return "\n".join(f"Transient timepoints = {p}\n\nTransient iterations = {i}" for p, i in zip(points, iterations))


# counts

def test_counts_take_the_last_running_total():
    assert cost.counts(log_of([430, 861], [1523, 3021])) == {"timepoints": 861, "iterations": 3021}


@pytest.mark.parametrize("log", ["", "Transient timepoints = 430\n", log_of([861, 430], [1523, 3021]),
                                 log_of([430, 861], [3021, 1523]), "Transient timepoints = many\n"])
def test_missing_unpaired_or_falling_counts_fail(log):
    with pytest.raises(cost.CostError):
        cost.counts(log)


# arithmetic

def test_point_and_load_from_one_and_two_copies():
    found = cost.split(10.0, 13.0)
    assert found == {"point": 3.0, "load": 7.0}


def test_ratio_is_the_median_of_each_round():
    row = {"slew": 0.76, "load": 15.58,
           "base": [{"point": 8.0}, {"point": 10.0}, {"point": 6.0}],
           "policy": [{"point": 2.0}, {"point": 5.0}, {"point": 5.4}]}
    # rounds give 0.25, 0.5 and 0.9, so the median is the second round's in either order of rounds
    assert cost.ratio(row, "point") == pytest.approx(0.5)
    reverse = {key: list(reversed(value)) if isinstance(value, list) else value for key, value in row.items()}
    assert cost.ratio(reverse, "point") == pytest.approx(0.5)


def test_ratio_refuses_a_run_without_cost():
    row = {"slew": 0.76, "load": 15.58, "base": [{"load": 1.0}], "policy": [{"load": -0.1}]}
    with pytest.raises(cost.CostError):
        cost.ratio(row, "load")
    with pytest.raises(cost.CostError):
        cost.ratio(dict(row, base=[], policy=[]), "load")


# parallel efficiency

def test_parts_are_even_and_in_order():
    points = list(range(16))
    assert cost.parts(points, 1) == [points]
    assert [len(part) for part in cost.parts(points, 3)] == [6, 5, 5]
    assert sum(cost.parts(points, 8), []) == points
    assert cost.parts(points, 16) == [[p] for p in points]


@pytest.mark.parametrize("workers", [0, 17])
def test_parts_past_either_limit_fail(workers):
    with pytest.raises(cost.CostError):
        cost.parts(list(range(16)), workers)


# decks of the two policies

def fake_setting():
    return {"arc_id": "A_to_Y_0", "cell": "pad", "corner": "tt", "netlist": "x.sp", "process": "tt",
            "temp": 25.0, "ports": ["A", "Y", "VDD", "VSS"], "holds": {"VDD": 3.3, "VSS": 0.0}, "sides": [],
            "side_volts": {}, "related": "A", "output": "Y", "input_rails": (0.0, 3.3),
            "output_rails": (0.0, 3.3), "thresholds": ch.thresholds(test_steperror.fake_plan()),
            "time_scale": 1e-9, "cap_scale": 1e-12, "policy": dict(test_steperror.LOOSE)}


def test_base_deck_loads_the_whole_kit_and_runs_the_old_window(monkeypatch):
    monkeypatch.setattr(spice, "cut_models", lambda cell, corner: f".include {cell}_{corner}.spice\n")
    setting = fake_setting()
    arc = test_steperror.fake_arc()
    base = cost.deck(arc, setting, cost.BASE, 0.5, 1.0, 1).splitlines()
    policy = cost.deck(arc, setting, cost.POLICY, 0.5, 1.0, 2).splitlines()
    assert base[1] == spice.models_header("tt").strip() and policy[1] == ".include pad_tt.spice"
    assert sum(line.startswith("rusage tranpoints traniter") for line in policy) == 4

    # the rise at 0.5 ns and 1 pF expects a delay of 1.2 ns and a transition of 0.2 ns, and the
    # 0.5 ns slew between 20% and 80% is a 0.8333 ns ramp
    def first_run(lines):
        words = next(line for line in lines if line.startswith("tran ")).split()
        return float(words[2]), float(words[4])

    edge = 0.2 + 0.8333333 / 2 + 1.5 * 1.2
    assert first_run(base) == pytest.approx(((edge + 20 * 0.2) * 1e-9, (edge + 20 * 0.2) * 1e-11), rel=1e-5, abs=0)
    assert first_run(policy) == pytest.approx(((edge + 5 * 0.2) * 1e-9, 4 * (edge + 20 * 0.2) * 1e-11), rel=1e-5, abs=0)


def test_view_pair_swaps_only_the_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    monkeypatch.setattr(spice, "cut_models", lambda cell, corner: f".include {cell}_{corner}.spice\n")
    setting = fake_setting()
    arc = test_steperror.fake_arc()
    body = lambda variant: cost.deck(arc, setting, variant, 0.5, 1.0, 1).split("\n", 1)[1]
    plain, extracted, policy = body(cost.PLAIN), body(cost.EXTRACTED), body(cost.POLICY)
    netlist = str((tmp_path / "build/netlists/plain/tt/pad.sp").resolve())
    assert netlist in plain and netlist.replace("/plain/", "/extracted/") in extracted
    assert plain.replace("/plain/", "/extracted/") == extracted
    assert plain.replace(netlist, "x.sp") == policy
    assert cost.PAIRS["views"] == (cost.PLAIN, cost.EXTRACTED)


def test_load_inside_the_noise_is_stated_not_resolved():
    row = {"slew": 4.17, "load": 0.165, "base": [{"load": 0.2}, {"load": -0.1}], "policy": [{"load": 0.3}, {"load": 0.1}]}
    assert cost.load_ratio_text(row) == "not resolved (1 of 4 runs split a load of zero or less)"
    row["base"][1]["load"] = 0.1
    assert cost.load_ratio_text(row) == "1.25"
