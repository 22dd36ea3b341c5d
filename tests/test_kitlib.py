import hashlib
import json
import re

import pytest

from tarnish import corners, kit, kitlib

CELL = "sky130_fd_io__top_xres4v2"
PAD_STATES = [
    "( !INP_SEL_H & ENABLE_H & ENABLE_VDDIO & !EN_VDDIO_SIG_H )",
    "( !INP_SEL_H & !ENABLE_H & !ENABLE_VDDIO & !EN_VDDIO_SIG_H )",
    "( !INP_SEL_H & !ENABLE_H & !ENABLE_VDDIO & EN_VDDIO_SIG_H )",
    "( !INP_SEL_H & ENABLE_H & ENABLE_VDDIO & EN_VDDIO_SIG_H )",
]


@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    return tmp_path


@pytest.fixture(scope="module")
def kit_text():
    return kit.kit_lib(CELL, "tt").read_text()


def test_xres4v2_plan(root):
    plan = kitlib.plan(CELL, "tt")
    source = kit.kit_lib(CELL, "tt")

    assert json.loads(corners.plan(CELL, "tt").read_text()) == plan
    assert plan["source"] == {"file": source.name, "sha256": hashlib.sha256(source.read_bytes()).hexdigest()}
    assert plan["header"]["library"] == "sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30"
    assert plan["header"]["default_operating_conditions"] == plan["header"]["operating_conditions"]["name"]
    attributes = plan["header"]["attributes"]
    assert attributes["time_unit"] == "1ns"
    assert attributes["slew_lower_threshold_pct_rise"] == 20.0
    assert attributes["slew_upper_threshold_pct_fall"] == 80.0
    assert attributes["slew_derate_from_library"] == 1.0
    assert plan["header"]["capacitive_load_unit"] == [1.0, "pf"]
    assert ["VDDIO", 3.3] in plan["header"]["voltage_map"]
    assert "GENERAL_IO_VDDIO_VOLTAGE" in plan["header"]["input_voltage"]
    assert "simulator" in plan["header"]["kit_only"]

    arcs = plan["arcs"]
    assert len(arcs) == 5
    assert all(arc["pin"] == "XRES_H_N" and arc["state"] == "built" for arc in arcs)
    pad = [arc for arc in arcs if arc["related_pin"] == "PAD"]
    assert sorted(arc["when"] for arc in pad) == sorted(PAD_STATES)
    assert sorted(arc["id"] for arc in pad) == [f"PAD_to_XRES_H_N_{k}" for k in range(4)]
    (filt,) = [arc for arc in arcs if arc["related_pin"] == "FILT_IN_H"]
    assert filt["id"] == "FILT_IN_H_to_XRES_H_N_0"
    assert filt["when"] == "( INP_SEL_H )"
    assert filt["index_1"][-1] == 3.75 and pad[0]["index_1"][-1] == 25.0
    for arc in arcs:
        assert arc["timing_type"] == "combinational"
        assert arc["tables"] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
        assert len(arc["index_1"]) == 7 and len(arc["index_2"]) == 7
        for name in arc["tables"]:
            assert len(arc["kit"][name]) == 7 and all(len(row) == 7 for row in arc["kit"][name])

    first = next(arc for arc in arcs if arc["id"] == "PAD_to_XRES_H_N_0")
    assert first["when"] == PAD_STATES[0]
    assert first["kit"]["cell_rise"][0][0] == 186.13885
    assert first["kit"]["cell_rise"][0][1] == 186.16733
    assert first["kit"]["cell_rise"][1][0] == 188.31309

    constraints = plan["constraints"]
    assert sorted(c["timing_type"] for c in constraints) == ["non_seq_hold_falling", "non_seq_hold_rising"]
    assert {c["id"] for c in constraints} == {"ENABLE_H_to_ENABLE_VDDIO_non_seq_hold_falling",
                                              "ENABLE_VDDIO_to_ENABLE_H_non_seq_hold_rising"}
    assert all(c["state"] == "not built yet" and c["reason"] for c in constraints)
    assert [entry["group"] for entry in plan["not_built"]] == ["internal_power", "leakage_power"]
    assert all(entry["state"] == "not built yet" and entry["reason"] for entry in plan["not_built"])

    pins = {pin["name"]: pin for pin in plan["pins"]}
    assert len(pins) == 15
    assert pins["PAD"]["is_pad"] is True and pins["PAD"]["direction"] == "inout"
    assert pins["XRES_H_N"]["function"] == "(PAD)" and pins["XRES_H_N"]["has_capacitance"] is False
    assert pins["TIE_LO_ESD"]["function"] == "0"
    assert pins["FILT_IN_H"]["has_capacitance"] is True
    assert {pg["name"] for pg in plan["pg_pins"]} >= {"VDDIO", "VSSIO", "VCCD", "VSSD"}
    assert plan["cell_attributes"]["pad_cell"] is True and plan["cell_attributes"]["area"] == 15000.0


def test_aged_corner_reads_its_timing_corner(root):
    plan = kitlib.plan(CELL, "tt_eol10y")
    assert (plan["corner"], plan["base_corner"]) == ("tt_eol10y", "tt")
    assert plan["source"]["file"] == kit.kit_lib(CELL, "tt").name
    assert corners.plan(CELL, "tt_eol10y").is_file()


def test_made_up_cell_fails(root):
    with pytest.raises(KeyError):
        kitlib.plan("nokit_pad", "tt")
    assert not corners.plan("nokit_pad", "tt").exists()


def test_cell_missing_from_library_fails(root):
    with pytest.raises(kitlib.PlanError):
        kitlib.plan("nokit_pad", "tt", source=kit.kit_lib(CELL, "tt"))


def test_missing_file_fails(root, tmp_path):
    with pytest.raises(FileNotFoundError):
        kitlib.plan(CELL, "tt", source=tmp_path / "absent.lib")


def garble(text, how):
    if how == "truncated":
        return text[: len(text) // 2]
    if how == "short_row":
        return text.replace("186.1388500, ", "", 1)
    if how == "nan":
        return text.replace("186.1388500", "nan", 1)
    if how == "unordered_index":
        return re.sub(r'(cell_rise \("del_1_7_7"\) \{\s*index_1\(")0.01, 4.17, 8.34', r"\g<1>0.01, 8.34, 4.17",
                      text, count=1)
    if how == "swapped_template":
        return re.sub(r'(lu_table_template \("del_1_7_7"\) \{\s*variable_1 : )"input_net_transition"',
                      r'\g<1>"total_output_net_capacitance"', text, count=1)
    if how == "unknown_pin_attribute":
        return text.replace('is_pad : true;', 'is_pad : true;\n\t\t\tpad_strength : 3;', 1)
    if how == "unknown_related_pin":
        return re.sub(r'related_pin : "FILT_IN_H";\s*timing_type', 'related_pin : "NOPIN";\n timing_type', text, count=1)
    raise ValueError(how)


@pytest.mark.parametrize("how", ["truncated", "short_row", "nan", "unordered_index", "swapped_template",
                                 "unknown_pin_attribute", "unknown_related_pin"])
def test_garbled_liberty_fails(root, tmp_path, kit_text, how):
    garbled = garble(kit_text, how)
    assert garbled != kit_text
    path = tmp_path / "garbled.lib"
    path.write_text(garbled)
    with pytest.raises(kitlib.PlanError):
        kitlib.plan(CELL, "tt", source=path)
    assert not corners.plan(CELL, "tt").exists()


def test_failed_plan_leaves_no_stale_plan(root, tmp_path, kit_text):
    kitlib.plan(CELL, "tt")
    path = tmp_path / "garbled.lib"
    path.write_text(garble(kit_text, "short_row"))
    with pytest.raises(kitlib.PlanError):
        kitlib.plan(CELL, "tt", source=path)
    assert not corners.plan(CELL, "tt").exists()


# arcs that a pad's envelope builds

GPIO = "sky130_fd_io__top_gpiov2"
STRONG = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"


def test_gpiov2_plan_lists_every_arc_and_builds_the_chosen_one(root):
    plan = kitlib.plan(GPIO, "tt")
    built = [arc for arc in plan["arcs"] if arc["state"] == "built"]
    assert [(arc["related_pin"], arc["pin"], kitlib.unwrap(arc["when"])) for arc in built] == [("OUT", "PAD", STRONG)]
    assert built[0]["index_2"][-1] == 551.117
    assert len(plan["arcs"]) == 48
    others = [arc for arc in plan["arcs"] if arc["state"] != "built"]
    assert all(arc["state"] == "not built yet" and arc["reason"] for arc in others)
    assert len(plan["constraints"]) == 55


def test_selection_keeps_every_built_arc_without_a_build_list():
    arcs = [{"related_pin": "A", "pin": "Y", "when": "( B )", "state": "built"},
            {"related_pin": "A", "pin": "Y", "when": "( !B )", "state": "built"}]
    assert kitlib.select([dict(arc) for arc in arcs], None) == arcs
    chosen = kitlib.select([dict(arc) for arc in arcs], [("A", "Y", "!B")])
    assert [arc["state"] for arc in chosen] == ["not built yet", "built"]
    chosen = kitlib.select([dict(arc) for arc in arcs], [("A", "Y", "B")])
    assert [arc["state"] for arc in chosen] == ["built", "not built yet"]


@pytest.mark.parametrize("wanted", [("A", "Y", "C"), ("Y", "A", "B"), ("A", "Y", "!B & B")])
def test_build_entry_that_matches_no_arc_fails(wanted):
    arcs = [{"related_pin": "A", "pin": "Y", "when": "( B )", "state": "built"}]
    with pytest.raises(kitlib.PlanError):
        kitlib.select(arcs, [wanted])


def test_build_entry_on_an_arc_of_a_type_not_built_fails():
    arcs = [{"related_pin": "A", "pin": "Y", "when": "B", "state": "not built yet"}]
    with pytest.raises(kitlib.PlanError):
        kitlib.select(arcs, [("A", "Y", "B")])


def test_garbled_build_entry_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit_pad.toml").write_text('cell = "nokit_pad"\n[[build]]\nrelated_pin = "A"\npin = "Y"\n')
    monkeypatch.setattr(kitlib.envelope, "HERE", tmp_path)
    with pytest.raises(kitlib.PlanError):
        kitlib.selection("nokit_pad")
