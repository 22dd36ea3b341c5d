import math
import re

import pytest
from liberty.parser import parse_liberty

from tarnish import corners, kit, netlist, paths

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
    for path in (corners.library(CELL, "tt"), corners.committed_library(CELL, "tt_eol10y")):
        path.parent.mkdir(parents=True)
        path.write_text("")
    found = paths.written_libraries()
    assert found == [corners.library(CELL, "tt"), corners.committed_library(CELL, "tt_eol10y")]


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


def test_map_design_empty_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no pad libraries"):
        paths.map_design([], tmp_path)


@pytest.mark.parametrize("case, said", [("other_cell.lib", "is not part of the design"),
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
    deck = paths.path_deck(corners.corner("tt"), fake_netlist(tmp_path), CASE, THRESHOLDS)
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
        paths.path_deck(corners.corner("tt"), fake_netlist(tmp_path, " MYSTERY"), CASE, THRESHOLDS)


def test_deck_when_on_a_strap_fails(tmp_path):
    with pytest.raises(paths.PathError, match="not mode pins"):
        paths.path_deck(corners.corner("tt"), fake_netlist(tmp_path), {"DISABLE_PULLUP_H": 0}, THRESHOLDS)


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
    # The committed tt library holds the characteriser's own runs of this arc. Its rise and fall
    # differ by 4% at the path's point, so an edge swapped in the path deck is 3% past the 1% allowed.
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    library = paths.REPO / "liberty" / "tt" / f"{CELL}__tt.lib"
    facts = paths.library_facts(library)
    expected = library_delays(library)
    assert abs(expected["rise"] / expected["fall"] - 1) > 0.03

    netlist.prepare(CELL, ["tt"])
    found = paths.spice_path(corners.corner("tt"), corners.netlist("tt", CELL), facts["case"],
                             facts["thresholds"], tmp_path / "spice")
    paths.check_pad_slews(found)
    for edge in ("rise", "fall"):
        assert found[f"delay_{edge}"] == pytest.approx(expected[edge], rel=0.01)


def test_copies_of_one_library_read_in_separate_sessions(tmp_path):
    source = paths.REPO / "tests" / "cases" / "other_cell.lib"
    first, second = tmp_path / "a.lib", tmp_path / "b.lib"
    first.write_text(source.read_text())
    second.write_text(source.read_text())
    groups = paths.sessions([first, second])
    assert [len(group) for group in groups] == [1, 1]
    assert paths.read_all([first, second], folder=tmp_path / "runs") == [first, second]
