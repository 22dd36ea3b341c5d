import math
import shutil

import numpy as np
import pytest

from tarnish import characterise as ch
from tarnish import corners, envelope, kit, spice

CELL = "sky130_fd_io__top_xres4v2"
PORTS = ("AMUXBUS_A AMUXBUS_B DISABLE_PULLUP_H EN_VDDIO_SIG_H ENABLE_H ENABLE_VDDIO FILT_IN_H INP_SEL_H PAD "
         "PAD_A_ESD_H PULLUP_H TIE_HI_ESD TIE_LO_ESD TIE_WEAK_HI_H VCCD VCCHIB VDDA VDDIO VDDIO_Q VSSA VSSD "
         "VSSIO VSSIO_Q VSWITCH XRES_H_N").split()
WHEN_PAD = "( !INP_SEL_H & ENABLE_H & ENABLE_VDDIO & !EN_VDDIO_SIG_H )"
ATTRIBUTES = {
    "time_unit": "1ns", "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0, "default_max_transition": 1.5,
}


def pin(name, direction, power="VDDIO", ground="VSSIO", **extra):
    return {"name": name, "direction": direction, "related_power_pin": power, "related_ground_pin": ground,
            "is_pad": None, "signal_voltage_type": None, "max_transition": 3.75, "has_capacitance": True, **extra}


def sample_plan():
    pins = [pin("DISABLE_PULLUP_H", "input"), pin("INP_SEL_H", "input"), pin("EN_VDDIO_SIG_H", "input"),
            pin("ENABLE_VDDIO", "input", "VCCHIB", "VSSD"), pin("ENABLE_H", "input"), pin("FILT_IN_H", "input"),
            pin("XRES_H_N", "output", "VDDIO_Q", "VSSD", has_capacitance=False),
            pin("PAD", "inout", is_pad=True, max_transition=25.0),
            pin("PULLUP_H", "inout", signal_voltage_type="analog", max_transition=None)]
    grid = [[1.0, 2.0], [3.0, 4.0]]
    arc = {"id": "PAD_to_XRES_H_N_0", "pin": "XRES_H_N", "related_pin": "PAD", "timing_type": "combinational",
           "timing_sense": "positive_unate", "when": WHEN_PAD, "sdf_cond": None, "state": "built",
           "tables": list(ch.TABLES), "index_1": [0.01, 25.0], "index_2": [0.01, 2.7],
           "kit": {"cell_rise": [[186.0, 188.0], [194.0, 197.0]], "cell_fall": [[177.0, 180.0], [191.0, 194.0]],
                   "rise_transition": [[0.15, 3.5], [0.15, 3.5]], "fall_transition": [[0.13, 3.7], [0.13, 3.7]]}}
    filt = dict(arc, id="FILT_IN_H_to_XRES_H_N_0", related_pin="FILT_IN_H", when="( INP_SEL_H )")
    return {"cell": CELL, "header": {"attributes": dict(ATTRIBUTES), "capacitive_load_unit": [1.0, "pf"]},
            "pins": pins, "arcs": [arc, filt], "grid": grid}


@pytest.fixture
def plan():
    return sample_plan()


@pytest.fixture
def limits():
    return envelope.load(CELL, corners.corner("tt"))


@pytest.fixture
def setting(plan, limits, monkeypatch):
    monkeypatch.setattr(spice, "cut_models", lambda cell, corner: f".include models_{corner}.spice\n")
    holds, sides, _ = ch.roles(PORTS, plan, limits, plan["arcs"][0])
    return {"arc_id": "PAD_to_XRES_H_N_0", "cell": CELL, "corner": "tt", "netlist": "build/netlists/extracted/tt/x.sp",
            "process": "tt", "temp": 25.0, "ports": PORTS, "holds": holds, "sides": sides,
            "side_volts": {p: 0.0 for p in sides},
            "related": "PAD", "output": "XRES_H_N", "input_rails": (0.0, 3.3), "output_rails": (0.0, 3.3),
            "thresholds": ch.thresholds(plan), "time_scale": 1e-9, "cap_scale": 1e-12,
            "limits": limits, "plan": plan}


KIT_POINT = {"cell_rise": 186.0, "rise_transition": 0.15, "cell_fall": 177.0, "fall_transition": 0.13}


# deck template

def test_arc_deck_loads_once_and_runs_one_transient_per_edge_and_point(plan, setting):
    arc = plan["arcs"][0]
    points = [ch.point_entry(arc, f"p{k}", slew, load, KIT_POINT, setting)
              for k, (slew, load) in enumerate([(0.01, 0.01), (4.17, 0.165)])]
    deck = ch.render_arc(setting, points, "xres4v2 PAD_to_XRES_H_N_0 grid")
    lines = deck.splitlines()
    assert lines[0] == "* xres4v2 PAD_to_XRES_H_N_0 grid"
    assert lines[1] == ".include models_tt.spice"
    assert sum(line.startswith(".include") for line in lines) == 2
    assert not any(line.startswith(".lib") for line in lines)
    assert sum(line.startswith("tran ") for line in lines) == 4
    assert "alter Cload = 1.65e-13" in lines
    assert any(line.startswith("Vrelated PAD 0 pwl(") for line in lines)
    assert not any(line.startswith("R") for line in lines)
    assert ".option method=gear trtol=1 reltol=0.0001 abstol=1e-10 gmin=1e-15" in lines
    assert "VINP_SEL_H INP_SEL_H 0 dc 0" in lines
    assert "VENABLE_VDDIO ENABLE_VDDIO 0 dc 1.8" in lines
    assert "VFILT_IN_H FILT_IN_H 0 dc 0" in lines
    assert any(line.startswith("meas tran p1_cell_fall trig v(PAD) val=1.65 fall=1 targ v(XRES_H_N) val=1.65 fall=1")
               for line in lines)
    assert any(line.startswith("meas tran p0_rise_transition trig v(XRES_H_N) val=0.66 rise=1 targ v(XRES_H_N) "
                               "val=2.64 rise=1") for line in lines)
    assert lines.index(".control") < lines.index("echo point p0 slew 0.01 load 0.01") < lines.index(".endc")


def test_ramp_holds_the_table_slew_between_the_slew_thresholds(plan, setting):
    run = ch.transient(plan["arcs"][0], "rise", 6.0, KIT_POINT, setting, "p0")
    ramp = float(run["t1"]) - float(run["t0"])
    assert ramp == pytest.approx(10e-9, rel=1e-5)
    assert ch.ramp_time(0.6, ch.thresholds(plan), "fall") == pytest.approx(1.0)


def test_derate_follows_liberty_table_slew_times_derate_is_the_threshold_time(plan):
    header = dict(plan["header"], attributes=dict(plan["header"]["attributes"], slew_derate_from_library=0.5))
    limits = ch.thresholds(dict(plan, header=header))
    # a table slew of 0.6 ns is 0.3 ns between 20% and 80%, so the whole ramp is 0.5 ns
    assert ch.ramp_time(0.6, limits, "rise") == pytest.approx(0.5)
    setting = {"output_rails": (0.0, 3.3), "thresholds": limits, "time_scale": 1e-9}
    log = "\n".join(f"p0_{key} = {value}" for key, value in (
        ("cell_rise", 2e-9), ("rise_transition", 0.4e-9), ("rise_input", 0.3e-9), ("rise_start", 0.0),
        ("rise_end", 3.3), ("cell_fall", 2e-9), ("fall_transition", 0.2e-9), ("fall_input", 0.3e-9),
        ("fall_start", 3.3), ("fall_end", 0.0)))
    values = ch.read_point(log, "p0", setting, slew=0.6)
    assert values["rise_transition"] == pytest.approx(0.8) and values["fall_transition"] == pytest.approx(0.4)
    with pytest.raises(ch.CharacteriseError, match="input slew"):
        ch.read_point(log, "p0", setting, slew=0.3)


def test_negative_unate_arc_drives_the_opposite_edge(plan, setting):
    arc = dict(plan["arcs"][0], timing_sense="negative_unate")
    run = ch.transient(arc, "rise", 1.0, KIT_POINT, setting, "p0")
    assert (run["input_edge"], run["output_edge"], run["v0"], run["v1"]) == ("fall", "rise", "3.3", "0")
    with pytest.raises(ch.CharacteriseError):
        ch.transient(dict(arc, timing_sense="non_unate"), "rise", 1.0, KIT_POINT, setting, "p0")


def test_pad_driven_table_attaches_the_index_less_the_pad_capacitance(plan, setting):
    arc = plan["arcs"][0]
    setting["pad_farads"] = 0.25e-12
    point = ch.point_entry(arc, "p0", 1.0, 1.0, KIT_POINT, setting)
    assert float(point["farads"]) == pytest.approx(0.75e-12, rel=1e-9, abs=0)
    with pytest.raises(ch.CharacteriseError):
        ch.point_entry(arc, "p1", 1.0, 0.2, KIT_POINT, setting)


@pytest.mark.parametrize("kit_pad, own", [(1.117, 2.033), (1.117, 0.609)])
def test_pad_point_carries_kit_index_board_load_and_our_index(plan, setting, kit_pad, own):
    # each order of the two PAD capacitances: the deck attaches the kit's index less the kit's PAD
    # capacitance, whatever ours is, and our index is that board load plus ours
    plan["pins"][7]["kit_capacitance"] = {"capacitance": kit_pad}
    arc = dict(plan["arcs"][0], pin="PAD", index_2=[1.12721, 15.5797, 551.117])
    shifted = ch.pad_arc(arc, plan, own)
    assert shifted["index_2"] == pytest.approx([0.01021 + own, 14.4627 + own, 550.0 + own], abs=1e-9)
    assert arc["index_2"] == [1.12721, 15.5797, 551.117]
    setting["pad_farads"] = own * 1e-12
    farads = [float(ch.point_entry(shifted, f"p{k}", 1.0, load, KIT_POINT, setting)["farads"])
              for k, load in enumerate(shifted["index_2"])]
    assert farads == pytest.approx([0.01021e-12, 14.4627e-12, 550.0e-12], rel=1e-5, abs=0)


def test_pad_point_kit_index_below_the_kits_own_capacitance_fails(plan):
    plan["pins"][7]["kit_capacitance"] = {"capacitance": 1.117}
    arc = dict(plan["arcs"][0], pin="PAD", index_2=[1.116, 15.5797])
    with pytest.raises(ch.CharacteriseError, match="below the kit's own"):
        ch.pad_arc(arc, plan, 2.0)
    # just at the kit's capacitance the board load is zero, which no deck can attach
    assert ch.pad_arc(dict(arc, index_2=[1.117, 15.5797]), plan, 2.0)["index_2"][0] == pytest.approx(2.0)


@pytest.mark.parametrize("kit_value, own, message", [
    (None, 2.0, "states no positive capacitance"), (0.0, 2.0, "states no positive capacitance"),
    ("1.1", 2.0, "states no positive capacitance"), (1.117, None, "not a number"),
    (1.117, 0.0, "not positive"), (1.117, float("nan"), "not a number|not finite|not positive"),
])
def test_pad_point_without_usable_capacitances_fails(plan, kit_value, own, message):
    plan["pins"][7]["kit_capacitance"] = None if kit_value is None else {"capacitance": kit_value}
    arc = dict(plan["arcs"][0], pin="PAD", index_2=[1.12721, 15.5797])
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.pad_arc(arc, plan, own)


def test_arc_not_driven_at_a_pad_keeps_the_kits_index(plan):
    arc = plan["arcs"][0]
    assert ch.pad_arc(arc, plan, None) is arc


# window and step

def test_window_follows_delay_and_transition():
    short = ch.window(1e-9, 0.1e-9, 0.02e-9)
    long = ch.window(180e-9, 0.1e-9, 0.02e-9)
    assert long["tstop"] > 150e-9 * ch.DELAY_MARGIN
    assert short["tstop"] < 5e-9
    assert long["tmax"] > long["tstop"] / ch.STEPS_PER_WINDOW
    heavy = ch.window(180e-9, 3.5e-9, 0.02e-9)
    assert heavy["tstop"] - long["tstop"] == pytest.approx(ch.TAIL_TRANSITIONS * 3.4e-9 + 3.4e-9)
    assert heavy["tstep"] > long["tstep"]


def test_window_covers_the_ramp_when_the_delay_is_negative():
    span = ch.window(-185e-9, 1e-9, 2500e-9)
    assert span["tstop"] > span["t1"]
    assert span["t1"] - span["t0"] == pytest.approx(2500e-9)


def test_window_of_one_point_by_hand():
    # crossing at 1 + 2 / 2 + 1.5 * 10 = 17 ns, after the ramp's end at 3 ns
    span = ch.window(10e-9, 1e-9, 2e-9)
    assert span["t0"] == pytest.approx(1e-9)
    assert span["t1"] == pytest.approx(3e-9)
    assert span["tstop"] == pytest.approx(22e-9)
    assert span["tmax"] == pytest.approx(1.48e-9)
    assert span["tstep"] == pytest.approx(0.1e-9)


def test_window_of_twenty_transitions_at_a_step_scale_of_one_is_a_hundredth(monkeypatch):
    monkeypatch.setattr(ch, "TAIL_TRANSITIONS", 20)
    monkeypatch.setattr(ch, "LARGEST_STEP_SCALE", 1)
    span = ch.window(10e-9, 1e-9, 2e-9)
    assert span["tstop"] == pytest.approx(37e-9)
    assert span["tmax"] == pytest.approx(0.37e-9)


def test_window_of_a_negative_delay_by_hand():
    # the ramp's end at 1 + 2500 = 2501 ns comes after the crossing at 1 + 1250 ns
    span = ch.window(-185e-9, 1e-9, 2500e-9)
    assert span["t0"] == pytest.approx(1e-9)
    assert span["t1"] == pytest.approx(2501e-9)
    assert span["tstop"] == pytest.approx(2506e-9)
    assert span["tmax"] == pytest.approx(4 * 2521e-9 / 100)
    assert span["tstep"] == pytest.approx(0.1e-9)


@pytest.mark.parametrize("transition, ramp, good", [
    (1e-15, 2e-9, True), (0.0, 2e-9, False), (-1e-15, 2e-9, False),
    (1e-9, 1e-15, True), (1e-9, 0.0, False), (1e-9, -1e-15, False),
])
def test_window_transition_and_ramp_just_past_zero(transition, ramp, good):
    if good:
        assert ch.window(10e-9, transition, ramp)["tstop"] > 0
    else:
        with pytest.raises(ch.CharacteriseError, match="not positive"):
            ch.window(10e-9, transition, ramp)


@pytest.mark.parametrize("delay, transition", [(math.nan, 1e-10), (1e-9, 0.0), (1e-9, -1e-10), (math.inf, 1e-10)])
def test_window_rejects_bad_expectations(delay, transition):
    with pytest.raises(ch.CharacteriseError):
        ch.window(delay, transition, 1e-9)


# values

def log_of(name, rise=(163e-9, 0.11e-9, 0.0, 3.3), fall=(151e-9, 0.097e-9, 3.3, 0.0), input_slew=4.17e-9):
    lines = []
    for edge, (delay, slew, start, end) in (("rise", rise), ("fall", fall)):
        table, transition = ch.EDGES[edge]
        lines += [f"{name}_{table} = {delay}", f"{name}_{transition} = {slew}", f"{name}_{edge}_input = {input_slew}",
                  f"{name}_{edge}_start = {start}", f"{name}_{edge}_end = {end}"]
    return "\n".join(lines) + "\n"


def test_point_values_in_library_units(setting):
    values = ch.read_point(log_of("p3"), "p3", setting, 4.17)
    assert values["cell_rise"] == pytest.approx(163.0)
    assert values["fall_transition"] == pytest.approx(0.097)


def test_negative_delay_is_kept(setting):
    values = ch.read_point(log_of("p0", rise=(-185.2e-9, 0.2e-9, 0.0, 3.3)), "p0", setting)
    assert values["cell_rise"] == pytest.approx(-185.2)


# the kit's gpiov2 PAD to IN with !IB_MODE_SEL & VTRIP_SEL at 1500 ns input slew, tt
VTRIP_ROW = [-185.21899, -185.20831, -185.18556, -185.14963, -184.99217, -184.80522, -184.23724]


def test_kit_row_of_negative_delays_is_kept(setting):
    for value in VTRIP_ROW:
        log = log_of("p0", rise=(value * 1e-9, 0.2e-9, 0.0, 3.3))
        assert ch.read_point(log, "p0", setting)["cell_rise"] == pytest.approx(value)


@pytest.mark.parametrize("slew", [0.0, -1e-12])
def test_non_positive_transition_stops_the_table(setting, slew):
    with pytest.raises(ch.CharacteriseError):
        ch.read_point(log_of("p0", fall=(151e-9, slew, 3.3, 0.0)), "p0", setting)


def test_failed_measure_stops_the_table(setting):
    log = log_of("p0").replace("p0_cell_fall = 1.51e-07\n", "")
    with pytest.raises(ch.CharacteriseError, match="cell_fall"):
        ch.read_point(log, "p0", setting)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_values_are_refused(value):
    with pytest.raises(ch.CharacteriseError):
        ch.check_table("cell_rise", value)
    with pytest.raises(ch.CharacteriseError):
        ch.check_table("rise_transition", value)


def test_output_that_does_not_switch_stops_the_table(setting):
    with pytest.raises(ch.CharacteriseError, match="rail to rail"):
        ch.read_point(log_of("p0", rise=(163e-9, 0.11e-9, 0.0, 1.2)), "p0", setting)


# 1% of the 3.3 V swing is 33 mV
@pytest.mark.parametrize("edge, end, good", [
    ("rise", 3.3 - 0.0329, True), ("rise", 3.3 - 0.0331, False), ("rise", 3.3 + 0.0331, False),
    ("fall", 0.0329, True), ("fall", 0.0331, False), ("fall", -0.0331, False),
])
def test_output_must_end_within_one_percent_of_its_rail(setting, edge, end, good):
    runs = {"rise": (163e-9, 0.11e-9, 0.0, 3.3), "fall": (151e-9, 0.097e-9, 3.3, 0.0)}
    runs[edge] = runs[edge][:3] + (end,)
    log = log_of("p0", **runs)
    if good:
        assert ch.read_point(log, "p0", setting)[ch.EDGES[edge][0]] > 0
    else:
        with pytest.raises(ch.CharacteriseError, match=f"did not settle at its rail after the {edge} \\({end:.4g} V"):
            ch.read_point(log, "p0", setting)


@pytest.mark.parametrize("at_pin, good", [(4.17 * 1.0099, True), (4.17 * 1.0101, False), (4.17 * 0.9899, False)])
def test_input_slew_at_the_pin_must_match_the_index(setting, at_pin, good):
    log = log_of("p0", input_slew=at_pin * 1e-9)
    if good:
        ch.read_point(log, "p0", setting, 4.17)
    else:
        with pytest.raises(ch.CharacteriseError, match="input slew"):
            ch.read_point(log, "p0", setting, 4.17)


def test_failed_run_names_the_point():
    log = ("point p0 slew 1 load 1\npoint p1 slew 2 load 1\n"
           "Error: measure  p1_cell_rise  (TRIG) : out of interval\n")
    assert ch.failing_point(log) == "point p1 slew 2 load 1"


# grids and refinement

def test_bilinear_off_grid_in_both_axes_and_in_the_last_interval():
    # 3 slews by 4 loads, every corner different, so a transposed or swapped read shows
    xs, ys = [0.0, 1.0, 3.0], [0.0, 2.0, 4.0, 5.0]
    table = [[1.0, 2.0, 4.0, 8.0], [3.0, 7.0, 5.0, 6.0], [11.0, 13.0, 17.0, 19.0]]
    assert ch.bilinear(xs, ys, table, 0.5, 3.0) == pytest.approx(4.5)
    assert ch.bilinear(xs, ys, table, 0.25, 4.5) == pytest.approx(5.875)
    assert ch.bilinear(xs, ys, table, 2.5, 4.75) == pytest.approx(15.3125)
    assert ch.bilinear(xs, ys, table, 3.0, 5.0) == pytest.approx(19.0)
    assert ch.bilinear(xs, ys, table, 0.0, 2.0) == pytest.approx(2.0)


@pytest.mark.parametrize("x, y", [(3.1, 1.0), (-0.1, 1.0), (1.0, 5.1), (1.0, -0.1)])
def test_bilinear_refuses_a_point_outside_the_grid(x, y):
    xs, ys = [0.0, 1.0, 3.0], [0.0, 2.0, 4.0, 5.0]
    table = [[1.0, 2.0, 4.0, 8.0], [3.0, 7.0, 5.0, 6.0], [11.0, 13.0, 17.0, 19.0]]
    with pytest.raises(ch.CharacteriseError, match="outside"):
        ch.bilinear(xs, ys, table, x, y)


@pytest.mark.parametrize("predicted, missed", [(98.1, False), (97.9, True), (101.9, False), (102.1, True)])
def test_refinement_bound_is_two_percent(predicted, missed):
    assert (ch.misses(100.0, predicted, 0.0016) > 1) is missed


@pytest.mark.parametrize("predicted, missed", [(0.0115, False), (0.0117, True), (0.0085, False), (0.0083, True)])
def test_refinement_bound_has_a_floor_of_one_point_six_picoseconds(predicted, missed):
    assert (ch.misses(0.01, predicted, 0.0016) > 1) is missed


@pytest.mark.parametrize("low, high, at", [
    (1.0, 2.0, 1.5),            # ends a factor of 2 apart: the middle
    (1.0, 2.001, 2.001 ** 0.5),  # just past it: the geometric midpoint
    (16.4853569, 35.1665319, (16.4853569 * 35.1665319) ** 0.5),
    (0.0, 4.0, 2.0),            # a zero end has no geometric midpoint
    (0.25, 0.26, 0.255),
])
def test_probe_is_the_geometric_midpoint_of_a_wide_interval(low, high, at):
    assert ch.probe(low, high) == pytest.approx(at, rel=1e-12)


@pytest.mark.parametrize("origin", [2.0, 0.6])
def test_probe_of_a_pad_index_is_taken_on_the_board_loads(origin):
    # board loads 14.46 and 89.19 pF under either PAD capacitance: the same board load, 35.91 pF
    assert ch.probe(14.46 + origin, 89.19 + origin, origin) - origin == pytest.approx((14.46 * 89.19) ** 0.5)
    # board loads 1 and 2 pF are a factor of 2 apart, so the middle
    assert ch.probe(1.0 + origin, 2.0 + origin, origin) == pytest.approx(1.5 + origin)
    # 2.2 and 4.2 pF of index hold board loads 0.2 and 2.2, which are further apart than the indexes
    assert ch.probe(2.2, 4.2, 2.0) == pytest.approx(2.0 + 0.44 ** 0.5)


def simulator(function):
    calls = []

    def simulate(batch):
        calls.append([point for point, _ in batch])
        return {point: {name: function(*point) for name in ("cell_rise", "rise_transition")} for point, _ in batch}
    return simulate, calls


KIT_X = [0.0, 1.0, 2.0, 3.0, 4.0]
KIT_Y = [0.0, 1.0, 2.0]


def test_bilinear_function_gains_no_point():
    simulate, calls = simulator(lambda x, y: 10 + 2 * x + 3 * y + 0.5 * x * y)
    xs, ys, results, added, count, missed = ch.refine(KIT_X, KIT_Y, simulate, 0.0016)
    assert (xs, ys, added, count, missed) == (KIT_X, KIT_Y, [[], []], 1, [])
    tests = [p for p in calls[0] if p[0] not in KIT_X or p[1] not in KIT_Y]
    assert len(tests) == 2 * (len(KIT_X) - 1) + 2 * (len(KIT_Y) - 1)


def test_straight_line_on_a_geometric_grid_gains_no_point():
    # probes at the geometric midpoints of 1 to 10 and 10 to 100, read along the straight line
    # between the ends, not at the mean of the ends
    simulate, calls = simulator(lambda x, y: 2.0 + 0.5 * x + 0.03 * y)
    xs, ys, results, added, count, missed = ch.refine([0.01, 1.5], [1.0, 10.0, 100.0], simulate, 0.0016)
    assert (added, count, missed) == ([[], []], 1, [])
    assert (0.01, pytest.approx(10.0 ** 0.5)) in calls[0] and (1.5, pytest.approx(1000.0 ** 0.5)) in calls[0]


def test_two_pad_capacitances_add_the_same_board_loads():
    # two corners whose indexes hold the same board loads plus their own PAD capacitance
    board = [0.01, 0.38, 14.46, 89.19, 550.0]
    found = []
    for own in (2.0228719, 2.0228802):
        simulate, calls = simulator(lambda x, y: 1.0 + x + 3.0 * math.sqrt(y - own))
        xs, ys, results, added, count, missed = ch.refine([0.01, 1.5], [load + own for load in board], simulate,
                                                          0.0016, origins=(0.0, own))
        assert added[1]
        found.append([load - own for load in added[1]])
    assert found[0] == pytest.approx(found[1], rel=1e-9)


def test_kink_in_one_interval_adds_its_midpoint_and_tests_its_halves():
    # a tent between x = 1 and 2: its peak is missed, its straight halves are not
    simulate, calls = simulator(lambda x, y: 10 + y + max(0.0, 5 * (1 - 2 * abs(x - 1.5))))
    xs, ys, results, added, count, missed = ch.refine(KIT_X, KIT_Y, simulate, 0.0016)
    assert added == [[1.5], []]
    assert count == 2 and missed == []
    assert (1.25, 0.0) in calls[1] and (1.75, 2.0) in calls[1]
    assert all((1.5, y) in results for y in KIT_Y)


def test_every_half_is_tested_until_it_passes():
    # a steep start on [0, 1] is missed at every scale until the axis is full; each split's halves
    # are tested in the next session, and the last session tests the last halves with no room left
    kit_x = [float(x) for x in range(8)]
    simulate, calls = simulator(lambda x, y: 1 + y + 10 * math.exp(-8 * x))
    xs, ys, results, added, count, missed = ch.refine(kit_x, KIT_Y, simulate, 0.0016)
    assert added == [[0.0625, 0.125, 0.1875, 0.25, 0.375, 0.5, 0.625, 0.75], []]
    assert len(xs) == 16 and ys == KIT_Y and count == 5
    assert sorted({x for x, _ in calls[1]}) == [0.25, 0.5, 0.75]
    assert sorted({x for x, _ in calls[-1]}) == [0.03125, 0.0625, 0.09375, 0.15625, 0.1875, 0.21875]
    assert [(entry["low"], entry["high"]) for entry in missed] == [
        (0.25, 0.375), (0.375, 0.5), (0.0, 0.0625), (0.0625, 0.125), (0.125, 0.1875)]
    assert all(xs.index(entry["high"]) == xs.index(entry["low"]) + 1 for entry in missed)
    assert all((x, y) in results for x in xs for y in ys)


def test_split_is_tested_again_until_the_table_holds_everywhere():
    # a kink at x = 0.1 takes five splits in six sessions, each missed half split in its turn
    knots, values = [0.0, 0.1, 4.0], [0.0, 4.0, 5.0]
    simulate, calls = simulator(lambda x, y: 10.0 + y + float(np.interp(x, knots, values)))
    xs, ys, results, added, count, missed = ch.refine(KIT_X, KIT_Y, simulate, 0.0016)
    assert added == [[0.0625, 0.09375, 0.125, 0.25, 0.5], []]
    assert (count, missed) == (6, [])
    table = ch.table_from(results, xs, ys, "cell_rise")
    for x in np.linspace(0.0, 4.0, 4001):
        truth = 11.0 + float(np.interp(x, knots, values))
        assert ch.misses(truth, ch.bilinear(xs, ys, table, x, 1.0), 0.0016) <= 1.0, x


def test_steep_start_of_a_wide_interval_is_probed_at_its_geometric_midpoint():
    # a transition that rises steeply above the first column and flattens towards the second
    low, high = 16.4853569, 35.1665319

    def value(x, y):
        return 2.62 + 1.37 * math.sqrt((x - low) / (high - low))

    simulate, calls = simulator(value)
    xs, ys, results, added, count, missed = ch.refine([low, high], [0.01, 1.5], simulate, 0.0016)
    middle = (low * high) ** 0.5
    assert sorted({x for x, _ in calls[0]} - {low, high}) == [pytest.approx(middle)]
    assert middle in added[0]


def test_refinement_holds_an_axis_to_twice_its_kit_count():
    simulate, calls = simulator(lambda x, y: 1 + math.exp(3 * x) + y)
    xs, ys, results, added, count, missed = ch.refine(KIT_X, KIT_Y, simulate, 0.0016)
    assert len(xs) == 2 * len(KIT_X)
    assert len(added[0]) == len(KIT_X)
    assert ys == KIT_Y
    # the intervals left past the bound are listed, worst first, with where and how far
    assert missed
    assert [entry["excess"] for entry in missed] == sorted((entry["excess"] for entry in missed), reverse=True)
    assert all(entry["excess"] > 1 and entry["axis"] == "index_1" for entry in missed)
    first = missed[0]
    assert first["point"][0] == pytest.approx(ch.probe(first["low"], first["high"]))
    assert ch.misses(first["measured"], first["interpolated"], 0.0016) == pytest.approx(first["excess"])


@pytest.mark.parametrize("bumps, gains", [((2.0, 0.0, 0.0, 4.0), 1.75), ((4.0, 0.0, 0.0, 2.0), 0.25)])
def test_refinement_with_room_for_one_point_splits_the_worst_interval(bumps, gains):
    # the first session splits both kit intervals and leaves room for one more slew; of the
    # halves missed in the second, the one with the larger miss gains it and the other is listed
    assert ch.REFINE_GROWTH == 2
    knots = [0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]
    values = [10.0, 15.0 + bumps[0], 20.0, 15.0 + bumps[1], 10.0, 15.0 + bumps[2], 20.0, 15.0 + bumps[3], 10.0]
    simulate, calls = simulator(lambda x, y: float(np.interp(x, knots, values)))
    xs, ys, results, added, count, missed = ch.refine([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], simulate, 0.0016)
    assert added == [sorted([0.5, 1.5, gains]), []]
    assert xs == sorted([0.0, 0.5, 1.0, 1.5, 2.0, gains])
    assert [(entry["low"], entry["high"]) for entry in missed] == [(1.5, 2.0) if gains == 0.25 else (0.0, 0.5)]
    assert count == 3


def test_arc_refines_its_pad_index_on_the_board_loads(monkeypatch, tmp_path):
    # every stage of one arc replaced by a stand-in but the refinement and the naming of its sessions
    setting = {"cell": CELL, "time_scale": 1e-9, "pad_farads": 2e-12, "parts": 1}
    arc = {"id": "OUT_to_PAD_0", "index_1": [0.01, 1.5], "index_2": [2.01, 16.46, 91.19], "tables": ["cell_rise"]}
    monkeypatch.setattr(ch, "arc_setting", lambda job: dict(setting))
    monkeypatch.setattr(ch, "pad_arc", lambda arc_, plan, own: arc_)
    monkeypatch.setattr(ch, "side_search", lambda arc_, setting_, folder: ({}, None))
    monkeypatch.setattr(ch, "expected_for", lambda arc_, point, xs, ys, found: None)
    monkeypatch.setattr(ch, "point_entry", lambda arc_, name, slew, load, expected, setting_:
                        {"name": name, "slew": slew, "load": load})
    sessions = []

    def decks(setting_, points, folder, name, title, parts=1):
        sessions.append((name, sorted({point["load"] for point in points})))
        return {point["name"]: {"cell_rise": 1.0 + 3.0 * math.sqrt(point["load"] - 2.0)} for point in points}

    monkeypatch.setattr(ch, "run_decks", decks)
    entry, _ = ch.characterise_arc({"folder": str(tmp_path), "arc": arc, "plan": {}, "pad_capacitance": 2.0})
    assert [name for name, _ in sessions[:2]] == ["grid", "refine1"]
    # board loads 0.01, 14.46 and 89.19 pF: the probes are 0.38 and 35.91 pF on the board
    assert pytest.approx(2.0 + (0.01 * 14.46) ** 0.5) in sessions[0][1]
    assert pytest.approx(2.0 + (14.46 * 89.19) ** 0.5) in sessions[0][1]
    assert pytest.approx(2.0 + (0.01 * 14.46) ** 0.5) in entry["added"]["index_2"]


def test_session_that_drops_a_point_fails():
    def simulate(batch):
        return {point: {"cell_rise": 1.0 + point[0]} for point, _ in batch[1:]}

    with pytest.raises(ch.CharacteriseError, match="no result"):
        ch.refine(KIT_X, KIT_Y, simulate, 0.0016)


def test_no_tests_simulates_only_the_grid():
    # the tent of the test above would gain a point in the first session
    simulate, calls = simulator(lambda x, y: 10 + y + max(0.0, 5 * (1 - 2 * abs(x - 1.5))))
    xs, ys, results, added, count, missed = ch.refine(KIT_X, KIT_Y, simulate, 0.0016, tests=False)
    assert (xs, ys, added, count, missed) == (KIT_X, KIT_Y, [[], []], 1, [])
    assert sorted(calls[0]) == [(x, y) for x in KIT_X for y in KIT_Y]
    assert sorted(results) == sorted(calls[0])


def test_refinement_passes_expectations_from_the_measured_grid():
    seen = []

    def simulate(batch):
        seen.extend(batch)
        return {p: {"cell_rise": 1 + p[0] ** 3} for p, _ in batch}

    ch.refine(KIT_X, KIT_Y, simulate, 0.0016, expect=lambda point, xs, ys, found: (len(xs), len(ys)))
    first = [e for p, e in seen if p == (0.0, 0.0)]
    later = [e for p, e in seen if p[0] == 0.5 and p[1] == 1.0]
    assert first == [(0, 0)]
    assert later and later[0] == (len(KIT_X), len(KIT_Y))


def test_expected_values_fall_back_to_the_kit(plan):
    arc = plan["arcs"][0]
    kit_value = ch.expected_for(arc, (0.01, 0.01), [], [], {})
    assert kit_value["cell_rise"] == pytest.approx(186.0)
    found = {(x, y): {name: 2.0 for name in ch.TABLES} for x in (0.01, 25.0) for y in (0.01, 2.7)}
    measured = ch.expected_for(arc, (12.0, 1.0), [0.01, 25.0], [0.01, 2.7], found)
    assert measured["cell_fall"] == pytest.approx(2.0)


# pins, when and side states

def test_when_levels():
    assert ch.when_levels(WHEN_PAD) == {"INP_SEL_H": 0, "ENABLE_H": 1, "ENABLE_VDDIO": 1, "EN_VDDIO_SIG_H": 0}
    assert ch.when_levels(None) == {}


@pytest.mark.parametrize("when", ["( A | B )", "( A & !A )", "( A & (B) )", "A &"])
def test_garbled_when_is_refused(when):
    with pytest.raises(ch.CharacteriseError):
        ch.when_levels(when)


def test_pad_arc_leaves_filt_in_h_free(plan, limits):
    holds, sides, left = ch.roles(PORTS, plan, limits, plan["arcs"][0])
    assert sides == ["FILT_IN_H"]
    assert holds["ENABLE_VDDIO"] == pytest.approx(1.8) and holds["INP_SEL_H"] == 0.0
    assert holds["DISABLE_PULLUP_H"] == pytest.approx(3.3)
    assert "PAD" not in holds and "XRES_H_N" not in holds and "AMUXBUS_A" in left


def test_filt_in_h_arc_leaves_pad_and_enables_free(plan, limits):
    _, sides, _ = ch.roles(PORTS, plan, limits, plan["arcs"][1])
    assert sorted(sides) == ["ENABLE_H", "ENABLE_VDDIO", "EN_VDDIO_SIG_H", "PAD"]
    assert len(ch.side_states(sides)) == 16


def test_port_without_a_role_is_refused(plan, limits):
    with pytest.raises(ch.CharacteriseError, match="MYSTERY"):
        ch.roles(PORTS + ["MYSTERY"], plan, limits, plan["arcs"][0])


def test_when_against_a_strap_is_refused(plan, limits):
    arc = dict(plan["arcs"][0], when="( !DISABLE_PULLUP_H )")
    with pytest.raises(ch.CharacteriseError, match="strap"):
        ch.roles(PORTS, plan, limits, arc)


def test_slowest_side_state_in_both_orders():
    states = [{"FILT_IN_H": 0}, {"FILT_IN_H": 1}]
    assert ch.slowest(states, [160.0, 161.0]) == {"FILT_IN_H": 1}
    assert ch.slowest(states, [161.0, 160.0]) == {"FILT_IN_H": 0}
    assert ch.slowest(states, [-3.0, -2.0]) == {"FILT_IN_H": 1}
    assert ch.slowest(states, [160.0, 160.0]) == {"FILT_IN_H": 0}


def test_side_state_search_refuses_bad_input():
    with pytest.raises(ch.CharacteriseError):
        ch.slowest([{"A": 0}, {"A": 1}], [1.0])
    with pytest.raises(ch.CharacteriseError):
        ch.slowest([{"A": 0}, {"A": 1}], [1.0, math.nan])
    with pytest.raises(ch.CharacteriseError):
        ch.side_states([f"P{k}" for k in range(7)])


# units

def test_units_from_the_plan(plan):
    assert ch.time_scale(plan) == 1e-9
    assert ch.cap_scale(plan) == 1e-12
    plan["header"]["attributes"]["time_unit"] = "1fortnight"
    with pytest.raises(ch.CharacteriseError):
        ch.time_scale(plan)
    del plan["header"]["attributes"]["slew_upper_threshold_pct_fall"]
    with pytest.raises(ch.CharacteriseError):
        ch.thresholds(plan)


# pin capacitance

def capacitance_log(name, charge_rise, charge_fall, static=(0.0, 0.0), span=8e-9, static_fall=None):
    lines = []
    for edge, total in (("rise", charge_rise), ("fall", charge_fall)):
        if edge == "fall" and static_fall is not None:
            static = static_fall
        tag = f"{name}_{edge}".lower()
        lines += [f"{tag}_charge = {total}", f"{tag}_static_start = {static[0]}",
                  f"{tag}_static_end = {static[1]}", f"{tag}_span = {span}"]
    return "\n".join(lines) + "\n"


def test_capacitance_is_the_mean_of_rise_and_fall(plan):
    log = capacitance_log("FILT_IN_H", -3.3e-15, 3.5e-15)
    pins, left = ch.read_capacitances(log, [{"pin": "FILT_IN_H", "swing": 3.3}], plan, 1e-12)
    assert pins["FILT_IN_H"]["rise_capacitance"] == pytest.approx(1.0e-3)
    assert pins["FILT_IN_H"]["capacitance"] == pytest.approx((1.0e-3 + 3.5e-15 / 3.3 / 1e-12) / 2)
    assert left == {}


def test_static_current_stops_an_input_and_leaves_out_an_analog_pin(plan):
    measured = [{"pin": "PULLUP_H", "swing": 3.3}]
    log = capacitance_log("PULLUP_H", -3.3e-14, 3.3e-14, static=(0.0, -1e-6))
    pins, left = ch.read_capacitances(log, measured, plan, 1e-12)
    assert pins == {} and "static current" in left["PULLUP_H"]
    log = capacitance_log("FILT_IN_H", -3.3e-14, 3.3e-14, static=(0.0, -1e-6))
    with pytest.raises(ch.CharacteriseError, match="static"):
        ch.read_capacitances(log, [{"pin": "FILT_IN_H", "swing": 3.3}], plan, 1e-12)


def test_static_share_just_past_its_limit(plan):
    measured = [{"pin": "FILT_IN_H", "swing": 1.0}]
    # static charge of 4.9% and 5.1% of the edge's own charge
    inside = capacitance_log("FILT_IN_H", -1.049e-13, 1.049e-13, static=(-0.049e-13 / 8e-9,) * 2,
                             static_fall=(0.049e-13 / 8e-9,) * 2)
    assert ch.read_capacitances(inside, measured, plan, 1e-12)[0]["FILT_IN_H"]["capacitance"] == pytest.approx(0.1)
    past = capacitance_log("FILT_IN_H", -1.051e-13, 1.051e-13, static=(-0.051e-13 / 8e-9,) * 2,
                           static_fall=(0.051e-13 / 8e-9,) * 2)
    with pytest.raises(ch.CharacteriseError):
        ch.read_capacitances(past, measured, plan, 1e-12)


def test_no_charge_and_missing_lines_are_refused(plan):
    measured = [{"pin": "FILT_IN_H", "swing": 3.3}]
    with pytest.raises(ch.CharacteriseError, match="no charge"):
        ch.read_capacitances(capacitance_log("FILT_IN_H", 0.0, 0.0), measured, plan, 1e-12)
    with pytest.raises(ch.CharacteriseError, match="measured"):
        ch.read_capacitances("filt_in_h_rise_charge = 1e-15\n", measured, plan, 1e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.read_capacitances(capacitance_log("FILT_IN_H", 3.3e-15, -3.3e-15), measured, plan, 1e-12)


def test_capacitance_pins(plan):
    assert ch.capacitance_pins(plan) == ["DISABLE_PULLUP_H", "INP_SEL_H", "EN_VDDIO_SIG_H", "ENABLE_VDDIO",
                                         "ENABLE_H", "FILT_IN_H", "PAD", "PULLUP_H"]


def test_chosen_pins_keep_plan_order_and_refuse_strangers(plan):
    assert ch.chosen_pins(plan) == ch.capacitance_pins(plan)
    assert ch.chosen_pins(plan, ["PAD"]) == ["PAD"]
    assert ch.chosen_pins(plan, ["PAD", "INP_SEL_H"]) == ["INP_SEL_H", "PAD"]
    for bad in ([], ["XRES_H_N"], ["PAD", "NOPIN"]):
        with pytest.raises(ch.CharacteriseError):
            ch.chosen_pins(plan, bad)


def test_three_state_pad_is_held_with_its_driver_off(plan, limits):
    pad = next(pin for pin in plan["pins"] if pin["name"] == "PAD")
    off = dict(plan, pins=[dict(pin, three_state="ENABLE_H") if pin is pad else pin for pin in plan["pins"]])
    assert ch.capacitance_state(plan, limits, PORTS)["ENABLE_H"] == pytest.approx(3.3)
    first = dict(plan["arcs"][0], when="( !ENABLE_H )")
    low = dict(plan, arcs=[first] + plan["arcs"][1:])
    assert ch.capacitance_state(low, limits, PORTS)["ENABLE_H"] == 0.0
    assert ch.capacitance_state(dict(off, arcs=low["arcs"]), limits, PORTS)["ENABLE_H"] == pytest.approx(3.3)
    negated = dict(off, pins=[dict(pin, three_state="!ENABLE_H") if pin["name"] == "PAD" else pin
                              for pin in off["pins"]])
    assert ch.capacitance_state(negated, limits, PORTS)["ENABLE_H"] == 0.0


def test_pincap_deck_drives_open_pins_only_in_their_own_run(plan, limits, monkeypatch):
    monkeypatch.setattr(spice, "cut_models", lambda cell, corner: ".include models_tt.spice\n")
    levels = ch.capacitance_state(plan, limits, PORTS)
    assert levels["INP_SEL_H"] == 0.0 and levels["ENABLE_H"] == pytest.approx(3.3) and levels["PAD"] == 0.0
    run = {"tag": "pullup_h_rise", "v0": "0", "v1": "3.3", "t0": "1e-10", "t1": "2e-9", "tstop": "4e-9",
           "span": "3.9e-9", "tmax": "4e-11", "tstep": "4e-12"}
    measured = [{"pin": "PULLUP_H", "rest": "0", "open": True, "runs": [run], "swing": 3.3}]
    deck = ch.render_pincap({"cell": CELL, "netlist": "x.sp"}, corners.corner("tt"), PORTS,
                            limits.supplies(), levels, measured).splitlines()
    assert deck[0] == f"* {CELL} tt pin capacitance"
    assert "RPULLUP_H PULLUP_H_drive PULLUP_H 1e+12" in deck
    assert "RPAD PAD_drive PAD 1" in deck
    assert deck.index("alter RPULLUP_H = 1") < deck.index("tran 4e-12 4e-9 0 4e-11") < \
        deck.index("alter RPULLUP_H = 1e+12")


# one point in ngspice

def kit_ready():
    try:
        return shutil.which("ngspice") and kit.models_lib().is_file() and kit.io_spice().is_file()
    except RuntimeError:
        return False


@pytest.mark.spice
def test_one_point_of_pad_to_xres_h_n(tmp_path, monkeypatch):
    if not kit_ready():
        pytest.fail("ngspice or the kit is missing")
    from tarnish import netlist
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    netlist.prepare(CELL, ["tt"])
    limits = envelope.load(CELL, corners.corner("tt"))
    plan = sample_plan()
    ports = ch.subckt_ports(corners.netlist("tt", CELL, "plain"), CELL)
    holds, sides, _ = ch.roles(ports, plan, limits, plan["arcs"][0])
    setting = {"arc_id": "PAD_to_XRES_H_N_0", "cell": CELL, "corner": "tt",
               "netlist": str(corners.netlist("tt", CELL, "plain")),
               "process": "tt", "temp": 25.0, "ports": ports, "holds": holds, "sides": sides,
               "side_volts": {p: 0.0 for p in sides}, "related": "PAD", "output": "XRES_H_N",
               "input_rails": (0.0, 3.3), "output_rails": (0.0, 3.3), "thresholds": ch.thresholds(plan),
               "time_scale": 1e-9, "cap_scale": 1e-12, "limits": limits, "plan": plan}
    points = [ch.point_entry(plan["arcs"][0], "p0", 0.01, 0.01, KIT_POINT, setting)]
    values = ch.run_deck(setting, points, tmp_path / "run", "grid", "one point")["p0"]
    # the plain netlist is 12 to 15% fast against the kit at this point
    assert 140 < values["cell_rise"] < 186 and 130 < values["cell_fall"] < 177
    assert 0.09 < values["rise_transition"] < 0.16 and 0.08 < values["fall_transition"] < 0.14


def test_side_states_keep_out_the_hold_state():
    limits = envelope.load("sky130_fd_io__top_xres4v2", corners.corner("tt"))
    states = ch.side_states(["ENABLE_H", "ENABLE_VDDIO", "PAD"])
    kept = ch.legal_states(states, "( INP_SEL_H )", limits)
    assert len(kept) == 6
    assert not any(s["ENABLE_H"] == 1 and s["ENABLE_VDDIO"] == 0 for s in kept)
    with pytest.raises(ch.CharacteriseError):
        ch.legal_states([{"ENABLE_H": 1, "ENABLE_VDDIO": 0}], "", limits)


def test_side_state_sets_each_pin_to_its_own_rail(setting):
    # ENABLE_VDDIO sits on VCCHIB (1.8 V) and FILT_IN_H on VDDIO (3.3 V), so a swapped level or rail shows
    ch.apply_side_state(setting, {"FILT_IN_H": 1, "ENABLE_VDDIO": 0})
    assert setting["side_volts"]["FILT_IN_H"] == pytest.approx(3.3)
    assert setting["side_volts"]["ENABLE_VDDIO"] == 0.0
    ch.apply_side_state(setting, {"FILT_IN_H": 0, "ENABLE_VDDIO": 1})
    assert setting["side_volts"]["FILT_IN_H"] == 0.0
    assert setting["side_volts"]["ENABLE_VDDIO"] == pytest.approx(1.8)


def test_one_legal_side_state_is_applied_as_it_is(tmp_path):
    # with ENABLE_H high in the when, ENABLE_VDDIO can only be high; nothing is simulated
    limits = envelope.load("sky130_fd_io__top_xres4v2", corners.corner("tt"))
    setting = {"sides": ["ENABLE_VDDIO"], "limits": limits}
    state, search = ch.side_search({"when": "ENABLE_H"}, setting, tmp_path)
    assert state == {"ENABLE_VDDIO": 1}
    assert search is None
    state, _ = ch.side_search({"when": "ENABLE_H & ENABLE_VDDIO"}, {"sides": [], "limits": limits}, tmp_path)
    assert state == {}


# decks split over sessions

def test_chunks_keep_every_point_once_and_in_order():
    points = list(range(20))
    parts = ch.chunks(points, 3)
    assert [len(part) for part in parts] == [7, 7, 6]
    assert sum(parts, []) == points
    assert ch.chunks(points, 1) == [points]
    assert ch.chunks(points[:ch.MIN_CHUNK * 2 - 1], 4) == [points[:ch.MIN_CHUNK * 2 - 1]]
    assert [len(part) for part in ch.chunks(points[:ch.MIN_CHUNK * 2], 4)] == [ch.MIN_CHUNK, ch.MIN_CHUNK]
    assert ch.chunks(points[:3], 0) == [points[:3]]


def test_split_decks_merge_every_part(monkeypatch, tmp_path):
    seen = []

    def fake(setting, points, folder, name, title):
        seen.append((str(folder), [p["name"] for p in points]))
        return {p["name"]: {"cell_rise": float(p["name"][1:])} for p in points}

    monkeypatch.setattr(ch, "run_deck", fake)
    points = [{"name": f"p{k}"} for k in range(13)]
    found = ch.run_decks({}, points, tmp_path, "grid", "t", parts=2)
    assert sorted(found) == sorted(p["name"] for p in points)
    assert len(seen) == 2 and seen[0][0] != seen[1][0]
    assert found["p12"] == {"cell_rise": 12.0}


def test_policy_reads_the_envelope_over_the_defaults():
    class Limits:
        cell = "nokit_pad"

        def __init__(self, data):
            self.data = data

    assert ch.policy(Limits({})) == {"reltol": ch.RELTOL, "bypass": False}
    assert ch.policy(Limits({"characterise": {"reltol": 1e-3, "bypass": True}})) == {"reltol": 1e-3, "bypass": True}
    assert ch.policy(Limits({"characterise": {"reltol": 0.01}}))["reltol"] == 0.01
    for bad in ({"reltol": 0.0101}, {"reltol": 0}, {"reltol": True}, {"bypass": 1}, {"trtol": 7}):
        with pytest.raises(ch.CharacteriseError):
            ch.policy(Limits({"characterise": bad}))


def test_bypass_reaches_the_deck_only_where_the_policy_sets_it(plan, setting):
    points = [ch.point_entry(plan["arcs"][0], "p0", 1.0, 1.0, KIT_POINT, setting)]
    plain = ch.render_arc(setting, points, "t")
    assert "bypass=1" not in plain.split(".option")[1].splitlines()[0]
    assert f"reltol={ch.number(ch.RELTOL)}" in plain
    fast = ch.render_arc(dict(setting, policy={"reltol": 1e-3, "bypass": True}), points, "t")
    option = [line for line in fast.splitlines() if line.startswith(".option")][0]
    assert option.endswith("bypass=1") and "reltol=0.001" in option


# corner

@pytest.mark.parametrize("view_, refine", [(None, True), ("plain", False)])
def test_corner_records_its_view_and_grid(tmp_path, monkeypatch, view_, refine):
    from concurrent.futures import ThreadPoolExecutor

    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    plan = {"cell": CELL, "corner": "tt", "pins": [pin("INP_SEL_H", "input"), pin("XRES_H_N", "output")],
            "arcs": [{"id": "INP_SEL_H_to_XRES_H_N_0", "pin": "XRES_H_N", "state": "built"}]}
    monkeypatch.setattr(ch.kitlib, "load", lambda cell, name: plan)
    monkeypatch.setattr(ch, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(ch, "pin_capacitance", lambda job: ({}, {}, 0.0))
    jobs = []

    def arc_stand_in(job):
        jobs.append(job)
        return {"id": job["arc"]["id"], "cpu_s": 1.0, "added": {"index_1": [], "index_2": []}, "missed": []}, 1.0

    monkeypatch.setattr(ch, "characterise_arc", arc_stand_in)
    chosen = corners.view(CELL, view_)
    netlist = corners.netlist("tt", CELL, chosen)
    netlist.parent.mkdir(parents=True)
    netlist.write_text(f".subckt {CELL} A\n.ends\n")

    result = ch.characterise(CELL, "tt", 1, view_, refine=refine)
    assert (result["view"], result["refined"]) == (chosen, refine)
    assert [job["refine"] for job in jobs] == [refine]
    assert jobs[0]["netlist"] == str(netlist.resolve())
    assert corners.tables(CELL, "tt", chosen).is_file()
    assert not corners.tables(CELL, "tt", "plain" if chosen == "extracted" else "extracted").exists()
    assert all(f"/{chosen}/tt/" in job["folder"] for job in jobs)
