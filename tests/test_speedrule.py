import json
import re
import shutil
from pathlib import Path

import pytest

from tarnish import aged, corners, kit, netlist, speedrule, spice, stress

CASES = Path(__file__).parent / "cases"
PAD_NETLIST = CASES / "speedrule_pad.spice"
PAD_DEVICES = CASES / "speedrule_pad.devices.csv"
FRESH_TABLES = CASES / "speedrule_tables.tt.json"
AGED_TABLES = CASES / "speedrule_tables.tt_eol10y.json"

RAILS = {"VDDIO": 3.3, "VSSIO": 0.0, "VCCD": 1.8, "VSSD": 0.0}
TIES = {"TIE_LO_ESD": 0.0, "TIE_HI_ESD": 3.3}


# equation 13 by hand

def hand_check(rule):
    # NMOS alone: a 10% loss slows by 10%/8
    assert rule(-0.10, 0.0) == pytest.approx(0.0125, abs=1e-15)
    # PMOS alone: a 4% gain speeds up by 4%/4
    assert rule(0.0, 0.04) == pytest.approx(-0.01, abs=1e-15)
    # both: 0.0125 - 0.0100
    assert rule(-0.10, 0.04) == pytest.approx(0.0025, abs=1e-15)


def test_equation_13_by_hand():
    hand_check(speedrule.delay_change)


def swapped_factors(nmos, pmos):
    return -(nmos / speedrule.PMOS_FACTOR + pmos / speedrule.NMOS_FACTOR)


def swapped_sign(nmos, pmos):
    return nmos / speedrule.NMOS_FACTOR + pmos / speedrule.PMOS_FACTOR


def swapped_polarity(nmos, pmos):
    return speedrule.delay_change(pmos, nmos)


@pytest.mark.parametrize("wrong", [swapped_factors, swapped_sign, swapped_polarity])
def test_hand_check_rejects_a_swapped_rule(wrong):
    with pytest.raises(AssertionError):
        hand_check(wrong)


# sum and ratio

def test_current_sum_and_ratio_in_both_orders():
    fresh = {"a": 1.0e-3, "b": 3.0e-3}
    shifted = {"a": 0.9e-3, "b": 3.3e-3}
    # (0.9 + 3.3) / (1 + 3) - 1 = +5%
    before, after, change = speedrule.current_change(fresh, shifted)
    assert before == pytest.approx(4.0e-3, rel=1e-12)
    assert after == pytest.approx(4.2e-3, rel=1e-12)
    assert change == pytest.approx(0.05, abs=1e-12)
    reverse = speedrule.current_change(dict(reversed(fresh.items())), dict(reversed(shifted.items())))
    assert reverse[2] == pytest.approx(0.05, abs=1e-12)
    # the mean of the ratios, 0% here, is not the ratio of the sums
    other = speedrule.current_change({"a": 3.0e-3, "b": 1.0e-3}, {"a": 3.3e-3, "b": 0.9e-3})
    assert other[2] == pytest.approx(0.05, abs=1e-12)


def test_current_sum_fails_on_zero_missing_or_negative():
    with pytest.raises(speedrule.SpeedRuleError, match="not positive"):
        speedrule.current_change({"a": 1e-3, "b": 0.0}, {"a": 1e-3, "b": 1e-3})
    with pytest.raises(speedrule.SpeedRuleError, match="not positive"):
        speedrule.current_change({"a": 1e-3}, {"a": -1e-3})
    with pytest.raises(speedrule.SpeedRuleError, match="differ in devices"):
        speedrule.current_change({"a": 1e-3, "b": 1e-3}, {"a": 1e-3})
    with pytest.raises(speedrule.SpeedRuleError, match="no device"):
        speedrule.current_change({}, {})


# driver search on a small netlist

def classified():
    fets, resistors = speedrule.read_circuit(PAD_NETLIST, PAD_DEVICES)
    group = speedrule.pad_group(resistors, "PAD", RAILS)
    return group, {entry.fet.name: entry for entry in speedrule.classify(fets, group, RAILS, TIES)}


def test_pad_group_joins_through_resistors_and_stops_at_rails():
    group, _ = classified()
    assert group == {"PAD", "pad_r", "pad_in"}


def test_driver_search():
    _, found = classified()
    assert set(found) == {"Xdrive_n", "Xdrive_p", "Xweak_n", "Xclamp_n", "Xclamp_p", "Xpass_n", "Xup_n"}
    # on PAD itself, and through a resistor
    assert found["Xdrive_n"].verdict == "candidate"
    assert found["Xweak_n"].verdict == "candidate"
    assert found["Xdrive_p"].verdict == "candidate"
    assert found["Xdrive_p"].pad_side == "pad_r" and found["Xdrive_p"].other == "VDDIO"
    assert found["Xclamp_n"].verdict == "clamp" and "TIE_LO_ESD" in found["Xclamp_n"].reason
    assert found["Xclamp_p"].verdict == "clamp" and "TIE_HI_ESD" in found["Xclamp_p"].reason
    assert found["Xpass_n"].verdict == "not a driver" and "core" in found["Xpass_n"].reason
    assert found["Xup_n"].verdict == "not a driver" and "NMOS to VDDIO" in found["Xup_n"].reason
    # behind a FET, and the predriver, are off PAD
    assert "Xbehind_n" not in found and "Xpredrive_n" not in found and "Xpredrive_p" not in found


def test_gate_on_a_rail_that_holds_it_on_fails(tmp_path):
    text = PAD_NETLIST.read_text().replace("Xclamp_p PAD TIE_HI_ESD", "Xclamp_p PAD VSSD")
    (tmp_path / "pad.spice").write_text(text)
    fets, resistors = speedrule.read_circuit(tmp_path / "pad.spice", PAD_DEVICES)
    group = speedrule.pad_group(resistors, "PAD", RAILS)
    with pytest.raises(speedrule.SpeedRuleError, match="Xclamp_p.*every mode"):
        speedrule.classify(fets, group, RAILS, TIES)


def test_element_of_unknown_kind_fails(tmp_path):
    text = PAD_NETLIST.read_text().replace(".ends", "Xbip PAD OUT VSSIO sky130_fd_pr__npn_05v5_w1p00l1p00\n.ends")
    (tmp_path / "pad.spice").write_text(text)
    with pytest.raises(speedrule.SpeedRuleError, match="unknown kind"):
        speedrule.read_circuit(tmp_path / "pad.spice", PAD_DEVICES)


def test_device_of_unknown_polarity_fails(tmp_path):
    text = PAD_DEVICES.read_text().replace("sky130_fd_pr__pfet_g5v0d10v5,p,5,0.6,1,3", "sky130_fd_pr__pfet_g5v0d10v5,x,5,0.6,1,3")
    (tmp_path / "devices.csv").write_text(text)
    with pytest.raises(speedrule.SpeedRuleError, match="Xdrive_p: polarity"):
        speedrule.read_circuit(PAD_NETLIST, tmp_path / "devices.csv")


def fet(name, polarity, multiplier=1.0):
    kind = "sky130_fd_pr__nfet_g5v0d10v5" if polarity == "n" else "sky130_fd_pr__pfet_g5v0d10v5"
    return stress.Fet(name=name, kind=kind, polarity=polarity, nodes=["d", "g", "s", "b"],
                      params={"w": "5.0", "l": "0.6", "mult": "1"}, w=5.0, l=0.6, nf=1, multiplier=multiplier)


def candidates(*pairs):
    return [speedrule.Candidate(fet=fet(name, polarity), pad_side="PAD", other="rail", verdict="candidate")
            for name, polarity in pairs]


def test_mode_check_takes_drivers_and_leaves_off_devices():
    found = candidates(("n1", "n"), ("p1", "p"), ("n_off", "n"), ("p_off", "p"))
    gates = {"n1": {0: 3.29, 1: 0.01}, "p1": {0: -0.01, 1: -3.29},
             "n_off": {0: 0.02, 1: 0.02}, "p_off": {0: -0.03, 1: -0.02}}
    taken = speedrule.decide(found, gates, {0: 0.001, 1: 3.299}, 0, 3.3)
    assert [e.fet.name for e in taken] == ["n1", "p1"]
    assert [e.verdict for e in found] == ["taken", "taken", "off", "off"]


def test_mode_check_fails_when_undecided_or_reversed():
    gates = {"n1": {0: 3.29, 1: 0.01}, "p1": {0: -0.01, 1: -3.29}}
    pad = {0: 0.001, 1: 3.299}
    # a gate halfway
    with pytest.raises(speedrule.SpeedRuleError, match="n1"):
        speedrule.decide(candidates(("n1", "n"), ("p1", "p")), {**gates, "n1": {0: 1.6, 1: 0.0}}, pad, 0, 3.3)
    # on in both states
    with pytest.raises(speedrule.SpeedRuleError, match="p1"):
        speedrule.decide(candidates(("n1", "n"), ("p1", "p")), {**gates, "p1": {0: -3.3, 1: -3.3}}, pad, 0, 3.3)
    # the same gates with PAD pulled low at OUT high
    with pytest.raises(speedrule.SpeedRuleError, match="rail to rail"):
        speedrule.decide(candidates(("n1", "n"), ("p1", "p")), gates, pad, 1, 3.3)
    with pytest.raises(speedrule.SpeedRuleError, match="n1"):
        speedrule.decide(candidates(("n1", "n"), ("p1", "p")), gates, {0: 3.299, 1: 0.001}, 1, 3.3)
    # no gate voltage for one device
    with pytest.raises(speedrule.SpeedRuleError, match="p1: no gate voltage"):
        speedrule.decide(candidates(("n1", "n"), ("p1", "p")), {"n1": gates["n1"]}, pad, 0, 3.3)


def test_mode_check_needs_both_polarities():
    found = candidates(("n1", "n"), ("p_off", "p"))
    gates = {"n1": {0: 3.29, 1: 0.01}, "p_off": {0: -0.01, 1: -0.01}}
    with pytest.raises(speedrule.SpeedRuleError, match="no PMOS"):
        speedrule.decide(found, gates, {0: 0.001, 1: 3.299}, 0, 3.3)


# shifts and currents

def test_missing_shift_row_fails():
    rows = {"n1": dict(name="n1", kind="sky130_fd_pr__nfet_g5v0d10v5", delvto=1e-3, mulu0=0.99)}
    assert speedrule.shift_rows([fet("n1", "n")], rows, "shifts.csv") == {"n1": (1e-3, 0.99)}
    with pytest.raises(speedrule.SpeedRuleError, match="p1 has no row"):
        speedrule.shift_rows([fet("n1", "n"), fet("p1", "p")], rows, "shifts.csv")
    with pytest.raises(speedrule.SpeedRuleError, match="no shift for p1"):
        speedrule.linear_currents([fet("n1", "n"), fet("p1", "p")], {"n1": (0.0, 1.0)}, "tt", 25, 3.3, "unused")


def test_shift_row_of_another_kind_fails():
    rows = {"n1": dict(name="n1", kind="sky130_fd_pr__pfet_g5v0d10v5", delvto=1e-3, mulu0=0.99)}
    with pytest.raises(speedrule.SpeedRuleError, match="n1 is sky130_fd_pr__nfet_g5v0d10v5"):
        speedrule.shift_rows([fet("n1", "n")], rows, "shifts.csv")


def aged_pad(tmp_path, delvto_p=0.012):
    rows = {}
    for row in netlist.read_devices(PAD_DEVICES):
        rows[row["name"].lower()] = dict(name=row["name"], kind=row["kind"], delvto=0.0, mulu0=1.0)
        if row["name"] == "Xdrive_p":
            rows["xdrive_p"].update(delvto=delvto_p, mulu0=1.03)
    body, _ = aged.age_text(PAD_NETLIST.read_text(), rows, "SPEEDPAD")
    path = tmp_path / "aged.spice"
    path.write_text("\n".join(body) + "\n")
    return path


def test_aged_netlist_carries_the_same_shifts(tmp_path):
    fets = {f.name: f for f in speedrule.read_circuit(PAD_NETLIST, PAD_DEVICES)[0]}
    chosen = [fets["Xdrive_n"], fets["Xdrive_p"]]
    shifts = {"xdrive_n": (0.0, 1.0), "xdrive_p": (0.012, 1.03)}
    speedrule.check_aged_netlist(aged_pad(tmp_path), chosen, shifts)
    with pytest.raises(speedrule.SpeedRuleError, match="Xdrive_p: .* carries dvth 0.011"):
        speedrule.check_aged_netlist(aged_pad(tmp_path, 0.011), chosen, shifts)
    # an unshifted device in the aged netlist against a shifted row
    with pytest.raises(speedrule.SpeedRuleError, match="Xdrive_n: .* carries dvth 0 "):
        speedrule.check_aged_netlist(aged_pad(tmp_path), chosen, {**shifts, "xdrive_n": (1e-6, 1.0)})
    with pytest.raises(speedrule.SpeedRuleError, match="Xgone is not in"):
        speedrule.check_aged_netlist(aged_pad(tmp_path), chosen + [fet("Xgone", "n")], {**shifts, "xgone": (0, 1)})
    with pytest.raises(speedrule.SpeedRuleError, match="no aged netlist"):
        speedrule.check_aged_netlist(tmp_path / "none.spice", chosen, shifts)


LOG = """kd0 = 1.000000000000e-02
@m.xs0.msky130_fd_pr__nfet_g5v0d10v5[delvto] = 1.100000000000e-02
@m.xs0.msky130_fd_pr__nfet_g5v0d10v5[mulu0] = 9.900000000000e-01
kd1 = -2.000000000000e-02
@m.xs1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = -1.900000000000e-02
@m.xs1.msky130_fd_pr__pfet_g5v0d10v5[mulu0] = 1.020000000000e+00
i(vf0) = 4.000000000000e-04
i(vs0) = 3.900000000000e-04
i(vf1) = -2.000000000000e-04
i(vs1) = -2.050000000000e-04
"""
SHIFTS = {"n1": (1e-3, 0.99), "p1": (1e-3, 1.02)}


def test_read_linear_signs_by_polarity():
    fresh, shifted = speedrule.read_linear(LOG, [fet("n1", "n"), fet("p1", "p")], SHIFTS)
    assert fresh == {"n1": 4.0e-4, "p1": 2.0e-4}
    assert shifted == {"n1": 3.9e-4, "p1": 2.05e-4}


def test_read_linear_fails_on_zero_wrong_sign_missing_or_unset_shift():
    fets = [fet("n1", "n"), fet("p1", "p")]
    with pytest.raises(speedrule.SpeedRuleError, match="p1: fresh linear current"):
        speedrule.read_linear(LOG.replace("i(vf1) = -2.0", "i(vf1) = 2.0"), fets, SHIFTS)
    with pytest.raises(speedrule.SpeedRuleError, match="n1: shifted linear current 0"):
        speedrule.read_linear(LOG.replace("3.900000000000e-04", "0.0"), fets, SHIFTS)
    with pytest.raises(speedrule.SpeedRuleError, match="p1: the current log lacks"):
        speedrule.read_linear(LOG.replace("i(vs1) = -2.050000000000e-04\n", ""), fets, SHIFTS)
    with pytest.raises(speedrule.SpeedRuleError, match="n1: delvto"):
        speedrule.read_linear(LOG, fets, {**SHIFTS, "n1": (2e-3, 0.99)})


# characterised tables

def arcs():
    return (speedrule.find_arc(speedrule.read_tables(FRESH_TABLES), FRESH_TABLES),
            speedrule.find_arc(speedrule.read_tables(AGED_TABLES), AGED_TABLES))


def test_delay_points_by_hand():
    fresh, aged_arc = arcs()
    assert fresh["id"] == "OUT_to_PAD_8" and aged_arc["id"] == "OUT_to_PAD_8"
    light, heavy = speedrule.delay_points(fresh, aged_arc)
    # the kit grid's middle slew, not the middle of the refined grid
    assert light["slew"] == heavy["slew"] == 0.5
    assert (light["load"], heavy["load"]) == (1.12721, 551.117)
    assert light["fresh"] == {"cell_rise": 2.0, "cell_fall": 1.6, "tp": 1.8}
    assert light["change"]["cell_rise"] == pytest.approx(0.001, abs=1e-12)
    assert light["change"]["cell_fall"] == pytest.approx(-0.0005, abs=1e-12)
    assert light["change"]["tp"] == pytest.approx(0.0006 / 1.8, abs=1e-12)
    assert heavy["change"]["cell_rise"] == pytest.approx(0.0005, abs=1e-12)
    assert heavy["change"]["cell_fall"] == pytest.approx(-0.001, abs=1e-12)
    # (40.02 + 29.97) / (40 + 30) - 1
    assert heavy["change"]["tp"] == pytest.approx(-0.005 / 35, abs=1e-12)


def test_garbled_tables_fail(tmp_path):
    with pytest.raises(speedrule.SpeedRuleError, match="not readable JSON"):
        speedrule.read_tables(CASES / "speedrule_garbled.json")
    with pytest.raises(speedrule.SpeedRuleError, match="no tables file"):
        speedrule.read_tables(tmp_path / "none.json")

    data = json.loads(FRESH_TABLES.read_text())
    data["arcs"][1]["tables"]["cell_fall"][2].pop()
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(speedrule.SpeedRuleError, match="cell_fall is not 5 x 3"):
        speedrule.find_arc(speedrule.read_tables(tmp_path / "short.json"), "short.json")

    data = json.loads(FRESH_TABLES.read_text())
    data["arcs"][1]["tables"]["cell_rise"][1][0] = float("nan")
    (tmp_path / "nan.json").write_text(json.dumps(data))
    with pytest.raises(speedrule.SpeedRuleError, match="cell_rise holds"):
        speedrule.find_arc(speedrule.read_tables(tmp_path / "nan.json"), "nan.json")

    data = json.loads(FRESH_TABLES.read_text())
    data["arcs"] = [data["arcs"][0]]
    (tmp_path / "no_arc.json").write_text(json.dumps(data))
    with pytest.raises(speedrule.SpeedRuleError, match="0 arcs OUT to PAD"):
        speedrule.find_arc(speedrule.read_tables(tmp_path / "no_arc.json"), "no_arc.json")


def test_aged_grid_without_the_point_fails():
    fresh, aged_arc = arcs()
    aged_arc = dict(aged_arc, index_2=[1.12721, 15.5797, 90.3044, 551.0])
    with pytest.raises(speedrule.SpeedRuleError, match="aged board load 551.117"):
        speedrule.delay_points(fresh, aged_arc)


def test_aged_grid_on_its_own_pad_capacitance_is_matched_at_board_load():
    fresh, aged_arc = arcs()
    # each corner's index is the same board load plus its own PAD capacitance, unequal in either order
    for fresh_pad, aged_pad in ((2.0229, 2.02292), (2.02292, 2.0229)):
        shifted = [dict(arc, index_2=[load - 1.117 + pad for load in arc["index_2"]])
                   for arc, pad in ((fresh, fresh_pad), (aged_arc, aged_pad))]
        light, heavy = speedrule.delay_points(*shifted, fresh_pad, aged_pad)
        assert light["load"] == pytest.approx(1.12721 - 1.117 + fresh_pad, rel=1e-12)
        assert light["change"]["cell_rise"] == pytest.approx(0.001, abs=1e-12)
        assert heavy["change"]["cell_fall"] == pytest.approx(-0.001, abs=1e-12)
        with pytest.raises(speedrule.SpeedRuleError, match="aged board load"):
            speedrule.delay_points(*shifted)


# command line

def test_cli_fails_in_one_line_on_missing_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    assert speedrule.main(["nokit", "tt", "tt_eol10y", "--use-class", "vddio3v3"]) == 1
    message = capsys.readouterr().err.strip()
    assert message.startswith("speedrule: missing input") and "\n" not in message


def test_cli_fails_on_garbled_tables(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    cell = "nokit"
    for path in (corners.netlist("tt", cell), corners.netlist("tt_eol10y", cell), corners.devices(cell),
                 corners.shifts(cell, "vddio3v3"), corners.plan(cell, "tt")):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    corners.tables(cell, "tt").parent.mkdir(parents=True)
    shutil.copy(FRESH_TABLES, corners.tables(cell, "tt"))
    shutil.copy(CASES / "speedrule_garbled.json", corners.tables(cell, "tt_eol10y"))
    assert speedrule.main([cell, "tt", "tt_eol10y", "--use-class", "vddio3v3"]) == 1
    message = capsys.readouterr().err.strip()
    assert "not readable JSON" in message and "\n" not in message


def test_cli_refuses_corners_that_do_not_pair(capsys):
    assert speedrule.main(["nokit", "tt", "ss_eol10y", "--use-class", "vddio3v3"]) == 1
    assert "not the aged corner of tt" in capsys.readouterr().err


# report

def test_report_names_the_command_first():
    fresh, aged_arc = arcs()
    taken = candidates(("n1", "n"), ("p1", "p"))
    for entry in taken:
        entry.verdict, entry.reason = "taken", "on"
    result = dict(cell="SPEEDPAD", fresh=speedrule.corners.corner("tt"),
                  aged=speedrule.corners.corner("tt_eol10y", "vddio3v3"), use_class="vddio3v3", devices=taken,
                  taken=taken, pad_volts={0: 0.0, 1: 3.3}, currents=({}, {}), vdd=3.3, folder="build/runs/x",
                  sums={"n": (1e-3, 0.9e-3, -0.1), "p": (2e-3, 2.08e-3, 0.04)}, predicted=0.0025,
                  points=speedrule.delay_points(fresh, aged_arc), shifted_devices=3,
                  largest={"driver": ("p1", (1e-6, 1.0001)), "pad": ("q9", (4e-3, 1.069))})
    text = speedrule.markdown(result, "python3 -m tarnish.speedrule SPEEDPAD tt tt_eol10y --use-class vddio3v3")
    first = text.splitlines()[0]
    assert first.startswith("Generated by `python3 -m tarnish.speedrule SPEEDPAD tt tt_eol10y") and "commit" in first
    assert "dtp/tp = +2.5000e-03, the sum of an NMOS term of +1.2500e-02 and a PMOS term of -1.0000e-02" in text
    assert "| NMOS | 1 | 1.000000000 | 0.900000000 | -1.0000e-01 |" in text
    assert "| 551.117 | tp | 35 | 34.995 | -1.4286e-04 |" in text
    assert "| whole pad | q9 | 4.0000e-03 | +6.9000e-02 |" in text


def test_largest_shift_in_both_orders():
    shifts = {"a": (1e-3, 1.02), "b": (2e-3, 0.97), "c": (5e-3, 1.01)}
    # mobility decides, so b, and a loss counts as much as a gain
    assert speedrule.largest_shift(shifts) == ("b", (2e-3, 0.97))
    assert speedrule.largest_shift(dict(reversed(shifts.items()))) == ("b", (2e-3, 0.97))
    assert speedrule.largest_shift({"a": (0.0, 1.03), "b": (0.0, 0.97)})[0] == "a"


# ngspice

def second_deck(fets, shifts, process):
    """The same devices at m = 1, fresh as the kit device and shifted through the aged wrapper."""
    models = kit.models_fet().read_text()
    lines = ["* linear current by a second deck: kit device and aged wrapper", spice.models_header(process).strip(),
             aged.wrappers({f.kind for f in fets}, models).rstrip(), ".temp 25"]
    for index, fet_ in enumerate(fets):
        sign = 1 if fet_.polarity == "n" else -1
        size = f"w={fet_.w:g} l={fet_.l:g}"
        delvto, mulu0 = shifts[fet_.name.lower()]
        lines += [f"vg{index} g{index} 0 {sign * 3.3}",
                  f"vkit{index} k{index} 0 {sign * 0.1}", f"xkit{index} k{index} g{index} 0 0 {fet_.kind} {size}",
                  f"vwrap{index} a{index} 0 {sign * 0.1}",
                  f"xwrap{index} a{index} g{index} 0 0 {aged.wrapper_name(fet_.kind)} {size} "
                  f"dvth={delvto} mulu0={mulu0}"]
    lines += [".control", "set numdgt=12", "op"]
    lines += [f"print i(vkit{i}) i(vwrap{i})" for i in range(len(fets))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.spice
def test_mode_check_on_the_small_pad(tmp_path):
    # OUT drives an inverter whose output pd is the gate of both drivers, so OUT low turns the
    # NMOS on and OUT high the PMOS; EN holds the weak NMOS off
    _, found = classified()
    entries = list(found.values())
    setting = dict(path=PAD_NETLIST, ports=["PAD", "OUT", "EN", "VDDIO", "VSSIO", "VCCD", "VSSD", "TIE_LO_ESD",
                                            "TIE_HI_ESD"],
                   holds={"EN": 0.0, "VDDIO": 3.3, "VSSIO": 0.0, "VCCD": 1.8, "VSSD": 0.0, "TIE_LO_ESD": 0.0,
                          "TIE_HI_ESD": 3.3},
                   levels=(0.0, 3.3))
    chosen = [e for e in entries if e.verdict == "candidate"]
    deck = speedrule.mode_deck("SPEEDPAD", speedrule.corners.corner("tt"), setting, chosen)
    pad_volts, gates = speedrule.read_mode(spice.run(deck, tmp_path, "mode"), chosen)
    assert pad_volts[0] < 0.01 and pad_volts[1] > 3.29
    assert gates["Xdrive_n"][0] > 3.29 and gates["Xdrive_p"][1] < -3.29
    taken = speedrule.decide(entries, gates, pad_volts, 0, 3.3)
    assert sorted(e.fet.name for e in taken) == ["Xdrive_n", "Xdrive_p"]
    assert found["Xweak_n"].verdict == "off"


@pytest.mark.spice
def test_linear_current_against_the_aged_wrapper(tmp_path):
    # shifts far above the 3.3 V Ages, so that a lost shift or a swapped sign shows, and ss, where
    # the kit's own PMOS delvto is not zero, so that a shift replacing it shows too
    fets = [fet("Xn", "n", multiplier=2), fet("Xp", "p", multiplier=3)]
    shifts = {"xn": (0.05, 0.93), "xp": (0.03, 1.06)}
    fresh, shifted = speedrule.linear_currents(fets, shifts, "ss", 25, 3.3, tmp_path / "module")
    assert "kd1 = -" in (tmp_path / "module" / "linear.log").read_text()

    log = spice.run(second_deck(fets, shifts, "ss"), tmp_path / "second", "second")
    found = {m.group(1).lower(): abs(float(m.group(2)))
             for m in re.finditer(r"^\s*i\((\w+)\)\s*=\s*(\S+)", log, re.MULTILINE)}
    for index, (fet_, label) in enumerate(zip(fets, ("Xn", "Xp"))):
        kit_current, wrapper_current = found[f"vkit{index}"], found[f"vwrap{index}"]
        assert fresh[label] == pytest.approx(fet_.multiplier * kit_current, rel=1e-6)
        assert shifted[label] == pytest.approx(fet_.multiplier * wrapper_current, rel=1e-6)
        assert shifted[label] / fresh[label] - 1 == pytest.approx(wrapper_current / kit_current - 1, abs=1e-6)
    # a higher NMOS threshold and lower mobility lose current; the PMOS set gains
    assert shifted["Xn"] < 0.97 * fresh["Xn"]
    assert shifted["Xp"] > 1.03 * fresh["Xp"]
