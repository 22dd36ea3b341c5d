from pathlib import Path
import math
import re

import pytest
from liberty.parser import parse_liberty

from tarnish import corners, envelope, kit, liberty, netlist, paths

CASES = paths.REPO / "tests" / "cases"
CELL = paths.CELL


def kit_library(folder, fix_fanout=True, fix_sdf_cond=True):
    """A copy of the kit's tt library, optionally with the two things OpenSTA warns about set as we write them."""
    text = kit.kit_lib(CELL, "tt").read_text()
    if fix_fanout:
        text, count = re.subn(r"default_fanout_load : 0\.0+;", "default_fanout_load : 1.0;", text)
        assert count == 1
    if fix_sdf_cond:
        text, count = re.subn(r'sdf_cond : " *([^"]*?) *";', r'sdf_cond : "\1";', text)
        assert count == 5
    path = folder / "kit_tt.lib"
    path.write_text(text)
    return path


def no_tool(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))


# read_all

def test_read_all_clean(tmp_path):
    read = paths.read_all([CASES / "other_cell.lib", kit_library(tmp_path)], tmp_path / "run")
    assert len(read) == 2


def test_read_all_garbled_fails(tmp_path):
    with pytest.raises(paths.PathError, match="syntax error"):
        paths.read_all([CASES / "other_cell.lib", CASES / "garbled.lib"], tmp_path)


def test_read_all_warning_fails(tmp_path):
    with pytest.raises(paths.PathError, match="Warning 1171"):
        paths.read_all([CASES / "fanout_zero.lib"], tmp_path)


def test_read_all_shipped_kit_library_fails(tmp_path):
    with pytest.raises(paths.PathError, match="default_fanout_load"):
        paths.read_all([kit.kit_lib(CELL, "tt")], tmp_path)


def test_read_all_empty_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no Liberty"):
        paths.read_all([], tmp_path)


def test_read_all_missing_file_fails(tmp_path):
    with pytest.raises(paths.PathError, match="missing"):
        paths.read_all([CASES / "other_cell.lib", tmp_path / "absent.lib"], tmp_path)


def test_read_all_without_sta_fails(tmp_path, monkeypatch):
    no_tool(monkeypatch, tmp_path)
    with pytest.raises(paths.PathError, match="sta is not on PATH"):
        paths.read_all([CASES / "other_cell.lib"], tmp_path)


def test_written_libraries_globs_build_and_committed(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    written = [corners.library(CELL, "tt", "extracted"), corners.library(CELL, "tt", "plain")]
    for path in written + [corners.committed_library(CELL, "tt_eol10y")]:
        path.parent.mkdir(parents=True)
        path.write_text("")
    found = paths.written_libraries()
    assert found == written + [corners.committed_library(CELL, "tt_eol10y")]


# the comparison

@pytest.mark.parametrize("sta, spice, passed", [
    (110.01, 100.0, False),
    (109.99, 100.0, True),
    (89.99, 100.0, False),
    (90.01, 100.0, True),
])
def test_bound(sta, spice, passed):
    assert paths.within(paths.relative_error(sta, spice)) is passed


def test_relative_error_sign():
    assert paths.relative_error(120.0, 100.0) == pytest.approx(0.2)
    assert paths.relative_error(80.0, 100.0) == pytest.approx(-0.2)


@pytest.mark.parametrize("sta, spice", [(100.0, 0.0), (math.nan, 100.0), (100.0, math.inf)])
def test_relative_error_refuses(sta, spice):
    with pytest.raises(paths.PathError):
        paths.relative_error(sta, spice)


def test_within_refuses_nan():
    with pytest.raises(paths.PathError):
        paths.within(math.nan)


def test_worst_both_orders():
    assert paths.worst({"rise": 0.05, "fall": -0.08}) == ("fall", -0.08)
    assert paths.worst({"rise": -0.08, "fall": 0.05}) == ("rise", -0.08)
    assert paths.worst({"rise": 0.02, "fall": 0.03}) == ("fall", 0.03)
    assert paths.worst({"rise": 0.03, "fall": 0.02}) == ("rise", 0.03)
    with pytest.raises(paths.PathError):
        paths.worst({})


@pytest.mark.parametrize("sta, spice", [
    ({"rise": 162.98, "fall": 157.27}, {"rise": 163.15, "fall": 156.67}),
    ({"rise": 157.27, "fall": 162.98}, {"rise": 156.67, "fall": 163.15}),
])
def test_pairing_of_the_sample_path(sta, spice):
    # tt's path: 0.17 + 0.60 ns paired, 6.31 + 5.88 ns crossed
    paired, crossed = paths.pairing(sta, spice)
    assert paired == pytest.approx(0.77)
    assert crossed == pytest.approx(12.19)


@pytest.mark.parametrize("sta, spice", [
    ({"rise": 157.27, "fall": 162.98}, {"rise": 163.15, "fall": 156.67}),
    ({"rise": 162.98, "fall": 157.27}, {"rise": 156.67, "fall": 163.15}),
    ({"rise": 160.0, "fall": 160.0}, {"rise": 160.5, "fall": 159.5}),
    ({"rise": 160.0, "fall": 159.0}, {"rise": 160.0, "fall": 160.0}),
])
def test_pairing_fails_on_swapped_or_indistinct_edges(sta, spice):
    # both swaps are inside the 10% bound (4.0% and 3.6%), so only the pairing sees them
    with pytest.raises(paths.PathError, match="no better than swapped"):
        paths.pairing(sta, spice)


def test_pairing_refuses_nan():
    with pytest.raises(paths.PathError, match="cannot pair"):
        paths.pairing({"rise": math.nan, "fall": 1.0}, {"rise": 1.0, "fall": 2.0})


@pytest.mark.parametrize("rise, fall, passed", [
    (1.0199, 1.0, True), (1.0201, 1.0, False), (1.0, 0.9801, True), (1.0, 0.9799, False), (1.0, -1.0, False),
])
def test_pad_slew_within_two_percent(rise, fall, passed):
    sim = {"pad_slew_rise": rise, "pad_slew_fall": fall}
    if passed:
        paths.check_pad_slews(sim)
    else:
        with pytest.raises(paths.PathError, match="slew in ngspice"):
            paths.check_pad_slews(sim)


@pytest.mark.parametrize("before_rise, before_fall, message", [
    (0.3299, 2.9701, None),
    (0.3301, 2.9701, "before the rising"),
    (0.3299, 2.9699, "before the falling"),
    (3.3, 0.0, "before the rising"),
])
def test_output_level_before_each_edge(before_rise, before_fall, message):
    found = {"out_before_rise": before_rise, "out_before_fall": before_fall}
    if message is None:
        paths.check_levels(found, 3.3)
    else:
        with pytest.raises(paths.PathError, match=message):
            paths.check_levels(found, 3.3)


@pytest.mark.parametrize("load, passed", [(0.1000009, True), (0.0999991, True), (0.1000011, False),
                                          (0.0999989, False), (math.nan, False)])
def test_sta_load_must_equal_the_spice_load(load, passed):
    if passed:
        paths.check_load(load)
    else:
        with pytest.raises(paths.PathError, match="load on XRES_H_N"):
            paths.check_load(load)


# the library's view

def test_when_state():
    state = paths.when_state("( !INP_SEL_H & ENABLE_H & ENABLE_VDDIO & !EN_VDDIO_SIG_H )")
    assert state == {"INP_SEL_H": 0, "ENABLE_H": 1, "ENABLE_VDDIO": 1, "EN_VDDIO_SIG_H": 0}
    assert paths.when_state("( DM[2] & !DM[1] & SLOW )") == {"DM[2]": 1, "DM[1]": 0, "SLOW": 1}


@pytest.mark.parametrize("when", ["( A | B )", "A & !A", "", "A & (B)"])
def test_when_state_refuses(when):
    with pytest.raises(paths.PathError):
        paths.when_state(when)


def test_library_facts_garbled_fails():
    with pytest.raises(paths.PathError, match="unreadable"):
        paths.library_facts(CASES / "garbled.lib")


def test_library_facts_without_the_pad_fails():
    with pytest.raises(paths.PathError, match="0 cells"):
        paths.library_facts(CASES / "other_cell.lib")


def bilinear(table, index_1, index_2, x, y):
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def test_sta_reads_the_first_pad_arc(tmp_path):
    library = kit_library(tmp_path)
    facts = paths.library_facts(library)
    found = paths.sta_path(library, facts["case"], tmp_path / "sta")
    assert found["sta_load"] == pytest.approx(paths.LOAD_PF, rel=1e-6)

    expected = library_delays(library)
    for edge in ("rise", "fall"):
        assert found[f"sta_{edge}"] == pytest.approx(expected[edge], rel=1e-5)


def test_sta_path_unknown_mode_pin_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no port"):
        paths.sta_path(kit_library(tmp_path), {"NO_SUCH_PIN": 1}, tmp_path / "sta")


# SDF round trip

def test_sdf_round_trip_passes(tmp_path):
    trip = paths.sdf_round_trip(kit_library(tmp_path), tmp_path / "sdf")
    assert trip["annotated"] > 0
    assert trip["sdf_rise"] == pytest.approx(trip["sta_rise"], abs=1e-4)
    assert trip["sdf_fall"] == pytest.approx(trip["sta_fall"], abs=1e-4)


def test_sdf_round_trip_padded_sdf_cond_fails(tmp_path):
    # the kit pads each sdf_cond with spaces, which OpenSTA writes into COND and then fails to match
    with pytest.raises(paths.PathError, match="Warning 191"):
        paths.sdf_round_trip(kit_library(tmp_path, fix_sdf_cond=False), tmp_path / "sdf")


def test_sdf_round_trip_shipped_kit_library_fails(tmp_path):
    with pytest.raises(paths.PathError, match="Warning"):
        paths.sdf_round_trip(kit.kit_lib(CELL, "tt"), tmp_path / "sdf")


def test_sdf_round_trip_without_sta_fails(tmp_path, monkeypatch):
    library = kit_library(tmp_path)
    no_tool(monkeypatch, tmp_path)
    with pytest.raises(paths.PathError, match="sta is not on PATH"):
        paths.sdf_round_trip(library, tmp_path / "sdf")


def test_annotation_count():
    assert paths.annotated_cell_arcs("cell arcs   9   9   0\n") == 9
    for output in ("cell arcs   9   8   1\n", "cell arcs   0   0   0\n", "nothing\n"):
        with pytest.raises(paths.PathError):
            paths.annotated_cell_arcs(output)


# Yosys

def test_map_design(tmp_path):
    mapped = paths.map_design([kit_library(tmp_path)], tmp_path / "synth")
    cells = mapped[0]["cells"]
    assert cells[CELL] == 1
    assert sum(count for name, count in cells.items() if name.startswith("sky130_fd_sc_hd__df")) == 2


def test_map_design_takes_each_pad_its_own_design(tmp_path):
    library = Path(__file__).parent.parent / "liberty" / "tt" / "sky130_fd_io__top_gpiov2__tt.lib"
    mapped = paths.map_design([kit_library(tmp_path), library], tmp_path / "synth")
    assert [entry["cell"] for entry in mapped] == [CELL, paths.GPIO_CELL]
    gpio = mapped[1]["cells"]
    assert gpio[paths.GPIO_CELL] == 1 and CELL not in gpio
    assert gpio["sky130_fd_sc_hd__dfxtp_1"] == 1


def test_pad_cell_wants_exactly_one_cell(tmp_path):
    two = tmp_path / "two.lib"
    two.write_text("library (x) {\n  cell (a) {\n  }\n  cell (b) {\n  }\n}\n")
    with pytest.raises(paths.PathError, match="2 cells"):
        paths.pad_cell(two)
    none = tmp_path / "none.lib"
    none.write_text("library (x) {\n}\n")
    with pytest.raises(paths.PathError, match="0 cells"):
        paths.pad_cell(none)


def test_map_design_empty_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no pad libraries"):
        paths.map_design([], tmp_path)


@pytest.mark.parametrize("case, said", [("other_cell.lib", "no design in designs/ instantiates other_pad"),
                                        ("garbled.lib", "ERROR")])
def test_map_design_bad_library_fails(tmp_path, case, said):
    with pytest.raises(paths.PathError, match=said):
        paths.map_design([CASES / case], tmp_path)


def test_map_design_missing_port_fails(tmp_path):
    library = kit_library(tmp_path)
    library.write_text(library.read_text().replace('pin ("XRES_H_N")', 'pin ("XRES_N")'))
    with pytest.raises(paths.PathError, match="does not have a port named"):
        paths.map_design([library], tmp_path / "synth")


def test_map_design_without_yosys_fails(tmp_path, monkeypatch):
    library = kit_library(tmp_path)
    no_tool(monkeypatch, tmp_path)
    with pytest.raises(paths.PathError, match="yosys is not on PATH"):
        paths.map_design([library], tmp_path)


# the ngspice deck

def fake_netlist(folder, extra=""):
    path = folder / "pad.sp"
    ports = ("AMUXBUS_A AMUXBUS_B DISABLE_PULLUP_H EN_VDDIO_SIG_H ENABLE_H ENABLE_VDDIO FILT_IN_H INP_SEL_H "
             "PAD PAD_A_ESD_H PULLUP_H TIE_HI_ESD TIE_LO_ESD TIE_WEAK_HI_H VCCD VCCHIB VDDA VDDIO VDDIO_Q "
             "VSSA VSSD VSSIO VSSIO_Q VSWITCH XRES_H_N" + extra)
    path.write_text(f".subckt {CELL} {ports}\n.ends\n")
    return path


THRESHOLDS = {"input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5,
              "output_threshold_pct_rise": 0.5, "output_threshold_pct_fall": 0.5,
              "slew_lower_threshold_pct_rise": 0.2, "slew_upper_threshold_pct_rise": 0.8,
              "slew_lower_threshold_pct_fall": 0.2, "slew_upper_threshold_pct_fall": 0.8}
CASE = {"INP_SEL_H": 0, "ENABLE_H": 1, "ENABLE_VDDIO": 1, "EN_VDDIO_SIG_H": 0}


def test_deck(tmp_path):
    deck = paths.path_deck(corners.corner("tt"), fake_netlist(tmp_path), CASE, THRESHOLDS, ".include m.spice")
    assert "Cload XRES_H_N 0 0.1p" in deck
    assert "VENABLE_H ENABLE_H 0 3.3" in deck
    assert "VENABLE_VDDIO ENABLE_VDDIO 0 1.8" in deck
    assert "VINP_SEL_H INP_SEL_H 0 0.0" in deck
    assert "VDISABLE_PULLUP_H DISABLE_PULLUP_H 0 3.3" in deck
    assert "VFILT_IN_H FILT_IN_H 0 0" in deck
    # a 1 ns 20-80 slew is a 1.667 ns ramp
    assert re.search(r"PWL\(0 0 10\.0n 0 11\.66+\d*n 3\.3\)", deck)
    # the fall starts from its own operating point at the high level
    assert re.search(r"alter @Vpad_source\[pwl\] = \[ 0 3\.3 1e-08 3\.3 1\.166+\d*e-08 0 \]", deck)
    assert len(re.findall(r"^tran ", deck, re.MULTILINE)) == 2
    instance = next(line for line in deck.splitlines() if line.startswith("Xpad "))
    assert len(instance.split()) == 2 + 25
    assert "open_AMUXBUS_A" in instance


def test_deck_port_without_role_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no role"):
        paths.path_deck(corners.corner("tt"), fake_netlist(tmp_path, " MYSTERY"), CASE, THRESHOLDS,
                        ".include m.spice")


def test_deck_when_on_a_strap_fails(tmp_path):
    with pytest.raises(paths.PathError, match="not mode pins"):
        paths.path_deck(corners.corner("tt"), fake_netlist(tmp_path), {"DISABLE_PULLUP_H": 0}, THRESHOLDS,
                        ".include m.spice")


def test_timed_path_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    with pytest.raises(paths.PathError, match="missing"):
        paths.timed_path("tt")


def library_delays(library):
    """The first PAD arc's cell_rise and cell_fall at the path's slew and load, read apart from OpenSTA."""
    cell = parse_liberty(library.read_text()).get_group("cell", CELL)
    pin = next(p for p in cell.get_groups("pin") if paths.text(p.args[0]) == "XRES_H_N")
    arc = next(t for t in pin.get_groups("timing") if paths.text(t["related_pin"]) == "PAD")
    found = {}
    for edge in ("rise", "fall"):
        group = arc.get_group(f"cell_{edge}")
        found[edge] = bilinear(group.get_array("values").tolist(), group.get_array("index_1")[0].tolist(),
                               group.get_array("index_2")[0].tolist(), paths.SLEW_NS, paths.LOAD_PF)
    return found


@pytest.mark.spice
def test_spice_path_matches_the_characterised_tables(tmp_path, monkeypatch):
    # The committed tt library holds the characteriser's own runs of this arc.
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    library = paths.REPO / "liberty" / "tt" / f"{CELL}__tt.lib"
    facts = paths.library_facts(library)
    expected = library_delays(library)

    # libraries written before the header named the view were made from the plain netlist
    view_ = liberty.header_view(library) or "plain"
    netlist.prepare(CELL, ["tt"])
    found = paths.spice_path(corners.corner("tt"), corners.netlist("tt", CELL, view_), facts["case"],
                             facts["thresholds"], tmp_path / "spice")
    paths.check_pad_slews(found)
    for edge in ("rise", "fall"):
        assert found[f"delay_{edge}"] == pytest.approx(expected[edge], rel=0.01)

    # the extracted view's rise and fall lie within 0.6% of each other here, so the test must show
    # that an edge swapped in the path deck would still miss the 1% allowed
    swapped = [abs(found[f"delay_{ours}"] / expected[theirs] - 1) for ours, theirs in (("rise", "fall"), ("fall", "rise"))]
    assert max(swapped) > 0.01


def test_copies_of_one_library_read_in_separate_sessions(tmp_path):
    source = paths.REPO / "tests" / "cases" / "other_cell.lib"
    first, second = tmp_path / "a.lib", tmp_path / "b.lib"
    first.write_text(source.read_text())
    second.write_text(source.read_text())
    groups = paths.sessions([first, second])
    assert [len(group) for group in groups] == [1, 1]
    assert paths.read_all([first, second], folder=tmp_path / "runs") == [first, second]


# the GPIO output path

GPIO = paths.GPIO_CELL
GPIO_LIBRARY = CASES / "gpio_path_pad.lib"
GPIO_PAD = CASES / "gpio_path_pad.spice"
GPIO_STA_LOG = CASES / "gpio_path_sta.txt"
STRONG = "( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )"
DECOY = "( !OE_N & DM[2] & DM[1] & !DM[0] & SLOW )"


def gpio_envelope(corner="tt"):
    return envelope.load(GPIO, corners.corner(corner))


def gpio_case():
    return paths.mode_case(gpio_envelope(), STRONG)


def gpio_facts():
    return paths.gpio_facts(GPIO_LIBRARY, STRONG)


def edited_library(folder, old, new, count=1):
    text = GPIO_LIBRARY.read_text()
    assert text.count(old) == count
    path = folder / "gpio_pad.lib"
    path.write_text(text.replace(old, new))
    return path


def test_built_when_and_mode_case():
    pad = gpio_envelope()
    assert paths.when_state(paths.built_when(pad)) == paths.when_state(STRONG)
    assert gpio_case() == {"DM[2]": 1, "DM[1]": 1, "DM[0]": 0, "SLOW": 0, "OE_N": 0,
                           "IB_MODE_SEL": 0, "VTRIP_SEL": 0, "INP_DIS": 0}
    with pytest.raises(paths.PathError, match="not mode pins"):
        paths.mode_case(pad, "( HLD_H_N & !SLOW )")


def test_built_when_needs_one_entry():
    pad = gpio_envelope()
    pad.data = {**pad.data, "build": pad.data["build"] * 2}
    with pytest.raises(paths.PathError, match="builds 2 OUT to PAD"):
        paths.built_when(pad)
    pad.data = {**pad.data, "build": []}
    with pytest.raises(paths.PathError, match="builds 0 OUT to PAD"):
        paths.built_when(pad)


@pytest.mark.parametrize("when, rise", [(STRONG, "2.0, 4.0"), (DECOY, "20.0, 40.0")])
def test_gpio_facts_pick_the_arc_of_the_when(when, rise):
    facts = paths.gpio_facts(GPIO_LIBRARY, when)
    assert paths.when_state(facts["when"]) == paths.when_state(when)
    assert facts["arcs"] == 2
    assert facts["pad_capacitance"] == {"rise": 1.0, "fall": 1.0}
    assert facts["thresholds"]["slew_upper_threshold_pct_fall"] == 0.8


def test_gpio_facts_either_order_of_arcs(tmp_path):
    text = GPIO_LIBRARY.read_text()
    first = text.index("      timing () {")
    second = text.index("      timing () {", first + 1)
    end = text.index("    }\n  }\n}")
    swapped = text[:first] + text[second:end] + text[first:second] + text[end:]
    path = tmp_path / "swapped.lib"
    path.write_text(swapped)
    assert paths.gpio_facts(path, STRONG)["when"] == STRONG
    found = paths.gpio_sta(path, paths.gpio_facts(path, STRONG), gpio_case(), tmp_path / "sta")
    assert found["rise"] - found["out_rise"] == pytest.approx(strong_delays()["rise"], abs=1e-5)


def test_gpio_facts_without_the_arc_fails(tmp_path):
    library = edited_library(tmp_path, "DM[1] & !DM[0] & !SLOW", "DM[1] & DM[0] & !SLOW")
    with pytest.raises(paths.PathError, match="0 OUT to PAD arcs"):
        paths.gpio_facts(library, STRONG)


def test_gpio_facts_two_arcs_of_the_when_fail(tmp_path):
    library = edited_library(tmp_path, "DM[1] & !DM[0] & SLOW", "DM[1] & !DM[0] & !SLOW")
    with pytest.raises(paths.PathError, match="2 OUT to PAD arcs"):
        paths.gpio_facts(library, STRONG)


def test_gpio_facts_without_pad_capacitance_fails(tmp_path):
    library = edited_library(tmp_path, "      capacitance : 1.0;\n", "")
    with pytest.raises(paths.PathError, match="no capacitance on PAD"):
        paths.gpio_facts(library, STRONG)


@pytest.mark.parametrize("case, said", [("garbled.lib", "unreadable"), ("other_cell.lib", "0 cells"),
                                        ("absent.lib", "missing")])
def test_gpio_facts_bad_library_fails(case, said):
    with pytest.raises(paths.PathError, match=said):
        paths.gpio_facts(CASES / case, STRONG)


def test_header_thresholds_of_the_standard_cells():
    assert paths.header_thresholds(kit.hd_lib()) == gpio_facts()["thresholds"]


@pytest.mark.parametrize("old, new, said", [
    ("input_threshold_pct_rise : 50;", "", "0 values of input_threshold_pct_rise"),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 50;\n  input_threshold_pct_rise : 40;",
     "2 values"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);", "capacitive_load_unit"),
    ("slew_derate_from_library : 1.0;", "slew_derate_from_library : 0.5;", "slew_derate"),
])
def test_header_thresholds_refuse(tmp_path, old, new, said):
    with pytest.raises(paths.PathError, match=said):
        paths.header_thresholds(edited_library(tmp_path, old, new))


def hd_cell(name):
    """One cell of the kit's hd library, cut out of the file and parsed alone."""
    text = kit.hd_lib().read_text()
    start = text.index(f'cell ("{name}")')
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            break
    return parse_liberty("library (cut) {\n" + text[start:position + 1] + "\n}\n").get_groups("cell")[0]


def lookup(group, x, y):
    """NLDM table value with OpenSTA's straight-line extrapolation past the index."""
    index_1 = group.get_array("index_1")[0].tolist()
    index_2 = group.get_array("index_2")[0].tolist()
    table = group.get_array("values").tolist()
    i = min(max([k for k in range(len(index_1)) if index_1[k] <= x] or [0]), len(index_1) - 2)
    j = min(max([k for k in range(len(index_2)) if index_2[k] <= y] or [0]), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def hd_arc(cell, pin, related):
    group = next(p for p in cell.get_groups("pin") if paths.text(p.args[0]) == pin)
    return next(t for t in group.get_groups("timing") if paths.text(t["related_pin"]) == related)


def strong_delays(own=(1.0, 1.0)):
    """The test library's strong arc by hand, at the board load and the pin's own capacitance."""
    return {"rise": 2.0 + 0.5 * (paths.BOARD_LOAD_PF + own[0] - 1.0),
            "fall": 3.0 + 1.0 * (paths.BOARD_LOAD_PF + own[1] - 1.0)}


def test_gpio_sta_matches_the_tables_by_hand(tmp_path):
    found = paths.gpio_sta(GPIO_LIBRARY, gpio_facts(), gpio_case(), tmp_path / "sta")
    flop, buffer = hd_cell(paths.FLOP), hd_cell(paths.BUFFER)
    buffer_input = next(p for p in buffer.get_groups("pin") if paths.text(p.args[0]) == "A")
    clock, q_to_x = hd_arc(flop, "Q", "CLK"), hd_arc(buffer, "X", "A")
    pad_delay = strong_delays()
    for edge in ("rise", "fall"):
        q_load = float(buffer_input[f"{edge}_capacitance"])
        q_delay = lookup(clock.get_group(f"cell_{edge}"), paths.CLOCK_SLEW_NS, q_load)
        q_slew = lookup(clock.get_group(f"{edge}_transition"), paths.CLOCK_SLEW_NS, q_load)
        x_delay = lookup(q_to_x.get_group(f"cell_{edge}"), q_slew, 0.04)
        assert found[f"out_{edge}"] == pytest.approx(q_delay + x_delay, abs=2e-6)
        assert found[edge] == pytest.approx(q_delay + x_delay + pad_delay[edge], abs=2e-6)
        assert found[f"cap_{edge}"] == pytest.approx(paths.BOARD_LOAD_PF + 1.0)
    assert found["sta_load"] == pytest.approx(paths.BOARD_LOAD_PF + 1.0, abs=3e-6)
    assert paths.cond_state(found["arc"]) == paths.when_state(STRONG)


def test_gpio_sta_takes_each_edge_capacitance(tmp_path):
    library = edited_library(tmp_path, "      capacitance : 1.0;\n",
                             "      capacitance : 1.0;\n      rise_capacitance : 1.0;\n      fall_capacitance : 1.3;\n")
    facts = paths.gpio_facts(library, STRONG)
    assert facts["pad_capacitance"] == {"rise": 1.0, "fall": 1.3}
    found = paths.gpio_sta(library, facts, gpio_case(), tmp_path / "sta")
    assert found["cap_rise"] == pytest.approx(paths.BOARD_LOAD_PF + 1.0)
    assert found["cap_fall"] == pytest.approx(paths.BOARD_LOAD_PF + 1.3)
    assert found["sta_load"] == pytest.approx(paths.BOARD_LOAD_PF + 1.3, abs=3e-6)
    assert found["rise"] - found["out_rise"] == pytest.approx(strong_delays((1.0, 1.3))["rise"], abs=1e-5)
    assert found["fall"] - found["out_fall"] == pytest.approx(strong_delays((1.0, 1.3))["fall"], abs=1e-5)
    # the same library read as if PAD held 1.3 pF on both edges misses the rise
    with pytest.raises(paths.PathError, match="load on PAD"):
        paths.gpio_sta(library, {**facts, "pad_capacitance": {"rise": 1.3, "fall": 1.3}}, gpio_case(),
                       tmp_path / "sta")


def test_gpio_sta_without_slow_held_fails(tmp_path):
    case = {pin: level for pin, level in gpio_case().items() if pin != "SLOW"}
    with pytest.raises(paths.PathError, match="leaves 2 OUT to PAD arcs on"):
        paths.gpio_sta(GPIO_LIBRARY, gpio_facts(), case, tmp_path / "sta")


def test_gpio_sta_other_arc_left_on_fails(tmp_path):
    facts = paths.gpio_facts(GPIO_LIBRARY, DECOY)
    with pytest.raises(paths.PathError, match="left on is"):
        paths.gpio_sta(GPIO_LIBRARY, facts, gpio_case(), tmp_path / "sta")


@pytest.mark.parametrize("shift", [5e-6, -5e-6])
def test_gpio_sta_pin_capacitance_just_past_fails(tmp_path, shift):
    facts = gpio_facts()
    facts["pad_capacitance"] = {edge: value + shift for edge, value in facts["pad_capacitance"].items()}
    with pytest.raises(paths.PathError, match="load on PAD"):
        paths.gpio_sta(GPIO_LIBRARY, facts, gpio_case(), tmp_path / "sta")


def test_gpio_sta_report_without_pad_capacitance_fails(tmp_path, monkeypatch):
    text = sta_log()
    for edge in ("rise", "fall"):
        row = text.index(" gpio/PAD", text.index(f"sta_{edge}"))
        start = text.rindex("\n", 0, row) + 1
        text = text[:start] + " " * 11 + text[start + 11:]
    monkeypatch.setattr(paths, "run_sta", lambda script, env, folder: text)
    with pytest.raises(paths.PathError, match="no capacitance on gpio/PAD"):
        paths.gpio_sta(GPIO_LIBRARY, gpio_facts(), gpio_case(), tmp_path / "sta", load=2.2)


def test_gpio_sta_unknown_port_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no port NO_SUCH_PIN"):
        paths.gpio_sta(GPIO_LIBRARY, gpio_facts(), {**gpio_case(), "NO_SUCH_PIN": 1}, tmp_path / "sta")


def test_gpio_sta_without_sta_fails(tmp_path, monkeypatch):
    no_tool(monkeypatch, tmp_path)
    with pytest.raises(paths.PathError, match="sta is not on PATH"):
        paths.gpio_sta(GPIO_LIBRARY, gpio_facts(), gpio_case(), tmp_path / "sta")


def test_gpio_sta_without_standard_cells_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "hd_lib", lambda corner="tt_025C_1v80": tmp_path / "absent.lib")
    with pytest.raises(paths.PathError, match="missing"):
        paths.gpio_sta(GPIO_LIBRARY, gpio_facts(), gpio_case(), tmp_path / "sta")


# reading OpenSTA's output

def sta_log(old="", new="", count=1):
    text = GPIO_STA_LOG.read_text()
    if not old:
        return text
    assert text.count(old) == count
    return text.replace(old, new)


def test_stored_sta_output_reads():
    text = sta_log()
    assert paths.cond_state(paths.enabled_arc(text, STRONG, 2)) == paths.when_state(STRONG)
    reports = paths.path_reports(text)
    assert reports["rise"]["gpio/PAD"]["delay"] == 3.1 and reports["fall"]["gpio/PAD"]["delay"] == 5.2
    assert reports["rise"]["gpio/OUT"]["time"] == 0.525978 and reports["fall"]["gpio/OUT"]["time"] == 0.486197


@pytest.mark.parametrize("old, new, count, said", [
    ("arc 0 ", "arc 1 ", 1, "leaves 0"),
    ("arc 1 ", "arc 0 ", 1, "leaves 2"),
    ("arc 1 (((!OE_N*DM[2])*DM[1])*!DM[0])*SLOW\n", "", 1, "lists 1 OUT to PAD arcs"),
    ("arc 0 (((!OE_N*DM[2])*DM[1])*!DM[0])*!SLOW", "arc 0 (((!OE_N*DM[2])*DM[1])*DM[0])*!SLOW", 1, "left on is"),
    ("arc 0 (((!OE_N*DM[2])*DM[1])*!DM[0])*!SLOW", "arc 0 (((!OE_N*DM[2])+DM[1])*!DM[0])*!SLOW", 1, "left on is"),
    ("arc 0 ", "arc O ", 1, "unparsed arc line"),
])
def test_enabled_arc_refuses(old, new, count, said):
    with pytest.raises(paths.PathError, match=said):
        paths.enabled_arc(sta_log(old, new, count), STRONG, 2)


@pytest.mark.parametrize("edits, said", [
    # a row lost, a pin renamed, an edge mark swapped, a number garbled
    ([("               0.199689    0.000000    0.525978 ^ gpio/OUT (sky130_fd_io__top_gpiov2)\n", "", 1)],
     "not through"),
    ([("^ drive/X (sky130_fd_sc_hd__buf_2)", "^ drive/Y (sky130_fd_sc_hd__buf_2)", 1)], "not through"),
    ([("v gpio/OUT", "^ gpio/OUT", 1)], "not through"),
    ([("3.200000    7.750000    5.200000", "3.200000    7.75O000    5.200000", 1)], "unparsed line"),
    ([("5.686197   data arrival time", "5.686198   data arrival time", 1)], "data arrival time"),
    ([("5.686197   data arrival time", "5.68619?   data arrival time", 1)], "unparsed line"),
    # a whole path missing, and one edge reported twice
    ([("Startpoint:", "Startpoint was:", 2)], "rise and fall"),
    ([("5.200000    5.686197 v gpio/PAD", "5.200000    5.686197 ^ gpio/PAD", 1),
      ("v PAD (inout)", "^ PAD (inout)", 1)], "two rise paths"),
])
def test_path_reports_refuse(edits, said):
    text = sta_log()
    for old, new, count in edits:
        assert text.count(old) == count
        text = text.replace(old, new)
    with pytest.raises(paths.PathError, match=said):
        paths.path_reports(text)


# the GPIO path's checks

# 1e-6 pF for the report's digits and 2**-23 of the sum for OpenSTA's floats: 1.38e-6 and 2.81e-6 pF
@pytest.mark.parametrize("sta_load, passed", [(3.2000013, True), (3.1999987, True), (3.2000014, False),
                                              (3.1999986, False), (math.nan, False),
                                              (15.2000028, True), (15.1999972, True), (15.2000029, False),
                                              (15.1999971, False)])
def test_pad_load_must_equal_board_and_pin(sta_load, passed):
    board = 2.2 if sta_load < 10 else 14.2
    if passed:
        paths.check_load(sta_load, board, 1.0, "PAD")
    else:
        with pytest.raises(paths.PathError, match="load on PAD .* and the 1.0 pF the library states"):
            paths.check_load(sta_load, board, 1.0, "PAD")


@pytest.mark.parametrize("rise, fall, passed", [
    (0.10199, 0.1, True), (0.10201, 0.1, False), (0.1, 0.09801, True), (0.1, 0.09799, False), (0.1, math.nan, False),
])
def test_clock_slew_within_two_percent(rise, fall, passed):
    sim = {"clock_slew_rise": rise, "clock_slew_fall": fall}
    if passed:
        paths.check_slews(sim, "clock", 0.1)
    else:
        with pytest.raises(paths.PathError, match="CLOCK .* slew in ngspice"):
            paths.check_slews(sim, "clock", 0.1)


def test_pad_level_before_each_edge():
    paths.check_levels({"out_before_rise": 0.3299, "out_before_fall": 2.9701}, 3.3, "PAD")
    with pytest.raises(paths.PathError, match="PAD is 3.3 V before the rising"):
        paths.check_levels({"out_before_rise": 3.3, "out_before_fall": 0.0}, 3.3, "PAD")
    with pytest.raises(paths.PathError, match="PAD is 2.9699 V before the falling"):
        paths.check_levels({"out_before_rise": 0.0, "out_before_fall": 2.9699}, 3.3, "PAD")


@pytest.mark.parametrize("sta, spice", [
    ({"rise": 3.05, "fall": 2.60}, {"rise": 3.00, "fall": 2.70}),
    ({"rise": 2.60, "fall": 3.05}, {"rise": 2.70, "fall": 3.00}),
])
def test_compare_both_orders(sta, spice):
    result = paths.compare(sta, spice)
    worst = "fall" if sta["fall"] < sta["rise"] else "rise"
    assert result["worst_edge"] == worst
    assert result["worst_error"] == pytest.approx(-0.1 / 2.7)
    assert result["paired_ns"] == pytest.approx(0.15) and result["crossed_ns"] == pytest.approx(0.75)
    assert result["passed"]


# the GPIO path's ngspice deck

def gpio_netlist(folder, old="", new=""):
    path = folder / "gpio_pad.sp"
    path.write_text(GPIO_PAD.read_text().replace(old, new))
    return path


def test_gpio_deck():
    thresholds = gpio_facts()["thresholds"]
    deck = paths.gpio_deck(corners.corner("tt"), GPIO_PAD, gpio_case(), thresholds, ".include models.spice")
    lines = deck.splitlines()
    assert lines[1] == ".include models.spice"
    for line in ("Cload PAD 0 14.2p", "VDM_2 DM_2 0 1.8", "VDM_1 DM_1 0 1.8", "VDM_0 DM_0 0 0.0", "VOE_N OE_N 0 0.0",
                 "VSLOW SLOW 0 0.0", "VINP_DIS INP_DIS 0 0.0", "VHLD_H_N HLD_H_N 0 3.3", "VVDDIO VDDIO 0 3.3",
                 "Xlaunch clk data 0 0 VCCD VCCD q sky130_fd_sc_hd__dfxtp_1",
                 "Xdrive q 0 0 VCCD VCCD OUT sky130_fd_sc_hd__buf_2"):
        assert line in lines, line
    instance = next(line for line in lines if line.startswith("Xpad ")).split()
    assert len(instance) == 2 + 39
    assert {"open_IN", "open_IN_H", "open_TIE_LO_ESD", "OUT", "PAD"} <= set(instance)
    # a 0.1 ns 20-80 clock slew is a 0.1667 ns ramp, and D changes between the clock edges
    assert re.search(r"Vclk clk 0 PWL\(0 0 1\.0n 0 1\.166+\d*n 1\.8 6\.0n 1\.8 ", deck)
    assert "Vdata data 0 PWL(0 0 9.0n 0 9.16666" in deck
    assert re.search(r"^meas tran m_delay_rise trig v\(clk\) val=0\.9 td=20\.0n rise=1 targ v\(PAD\) val=1\.65 "
                     r"td=20\.0n rise=1$", deck, re.MULTILINE)
    assert re.search(r"^meas tran m_delay_fall trig v\(clk\) val=0\.9 td=60\.0n rise=1 targ v\(PAD\) val=1\.65 "
                     r"td=60\.0n fall=1$", deck, re.MULTILINE)
    assert "meas tran m_out_before_fall find v(PAD) at=60.0n" in lines


def test_gpio_deck_port_without_role_fails(tmp_path):
    netlist = gpio_netlist(tmp_path, "VTRIP_SEL\n", "VTRIP_SEL MYSTERY\n")
    with pytest.raises(paths.PathError, match="MYSTERY has no role"):
        paths.gpio_deck(corners.corner("tt"), netlist, gpio_case(), gpio_facts()["thresholds"], ".include m.spice")


def test_gpio_deck_without_out_fails(tmp_path):
    netlist = gpio_netlist(tmp_path, " OE_N OUT PAD ", " OE_N PAD ")
    with pytest.raises(paths.PathError, match="no port OUT"):
        paths.gpio_deck(corners.corner("tt"), netlist, gpio_case(), gpio_facts()["thresholds"], ".include m.spice")


def test_gpio_deck_when_on_a_strap_fails():
    with pytest.raises(paths.PathError, match="not mode pins"):
        paths.gpio_deck(corners.corner("tt"), GPIO_PAD, {**gpio_case(), "HLD_H_N": 1}, gpio_facts()["thresholds"],
                        ".include m.spice")


def test_gpio_path_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    netlist = corners.netlist("tt", GPIO)
    netlist.parent.mkdir(parents=True)
    netlist.write_text(GPIO_PAD.read_text())
    with pytest.raises(paths.PathError, match="missing .*sky130_fd_io__top_gpiov2__tt.lib"):
        paths.timed_path("tt", cell=GPIO)


def test_gpio_path_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    with pytest.raises(paths.PathError, match="missing netlist"):
        paths.timed_path("tt", library=GPIO_LIBRARY, cell=GPIO)


def test_gpio_path_thresholds_unlike_the_standard_cells_fail(tmp_path, monkeypatch):
    other = edited_library(tmp_path, "input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 40;")
    monkeypatch.setattr(kit, "hd_lib", lambda corner="tt_025C_1v80": other)
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    with pytest.raises(paths.PathError, match="thresholds .* differ"):
        paths.timed_path("tt", library=GPIO_LIBRARY, netlist=GPIO_PAD, cell=GPIO)


@pytest.mark.parametrize("trace", [-1.0, math.nan])
def test_gpio_path_trace_must_be_a_length(tmp_path, trace):
    with pytest.raises(paths.PathError, match="trace length"):
        paths.gpio_timed_path("tt", library=GPIO_LIBRARY, netlist=GPIO_PAD, folder=tmp_path, trace_mm=trace)


def test_timed_path_of_an_unknown_pad_fails():
    with pytest.raises(paths.PathError, match="no timed path for nokit"):
        paths.timed_path("tt", cell="nokit")


@pytest.mark.spice
def test_gpio_deck_runs_on_the_stand_in_pad(tmp_path):
    # The stand-in switches PAD at OUT's 0.9 V through 201 ohm up and 101 ohm down (switch included)
    # into the board load, so from OUT to PAD each edge takes R C ln 2.
    found = paths.gpio_spice(corners.corner("tt"), GPIO_PAD, gpio_case(), gpio_facts()["thresholds"], tmp_path)
    paths.check_slews(found, "clock", paths.CLOCK_SLEW_NS)
    for edge, ohms in (("rise", 201.0), ("fall", 101.0)):
        expected = ohms * paths.BOARD_LOAD_PF * 1e-12 * math.log(2) * 1e9
        assert found[f"delay_{edge}"] - found[f"out_{edge}"] == pytest.approx(expected, rel=0.01)
        assert 0.1 < found[f"out_{edge}"] < 0.5
