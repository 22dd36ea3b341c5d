import re
import shutil
from pathlib import Path

import pytest
import test_characterise

from tarnish import checks, corners, kitlib, models, netlist, spice

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "models_lib.spice"
PARAMS = CASES / "models_lib_params.spice"
CELL = "sky130_fd_io__top_xres4v2"

HEAD = [".param MC_MM_SWITCH=0", ".param corner_factor=1", ".param", "+ sw_vth0_test_fet = 0.0",
        "+ sw_u0_test_fet = 1.0", ".param sw_activecd = 0.0", ".option scale=1.0u"]


def cut(*lines, process="tt", library=LIBRARY):
    return models.cut(process, ["\n".join(lines) + "\n"], library=library)


def bins(result):
    return [int(number) for number in re.findall(r"^\.model tshort_model\.(\d+)", result.text, re.MULTILINE)]


def garbled(tmp_path, old, new):
    text = LIBRARY.read_text()
    assert old in text
    shutil.copy(PARAMS, tmp_path / PARAMS.name)
    path = tmp_path / LIBRARY.name
    path.write_text(text.replace(old, new))
    return path


# the small library

def test_instance_inside_one_bin_keeps_that_bin_and_every_param():
    result = cut("Xinside d g s b test_fet w=0.6 l=0.3", "R1 a b test_res_used l=10 w=1")
    lines = result.text.splitlines()
    assert lines[0].startswith("* models_lib.spice section tt")
    assert lines[2:2 + len(HEAD)] == HEAD
    assert bins(result) == [1]
    assert (result.bins_kept, result.bins_total, result.subckts) == (1, 3, ["test_fet"])
    assert ".model test_res_used r rsh = 48.2" in lines
    assert "+ wmax = 1E-6 version = 4.5" in lines
    assert "test_res_spare" not in result.text
    assert "test_spare" not in result.text and "test_pair" not in result.text


def test_cut_of_a_pad_covers_every_view(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    monkeypatch.setattr(models.kit, "models_lib", lambda: LIBRARY)
    with pytest.raises(models.ModelsError, match="run prepare first"):
        models.write_cell("pad", "tt")
    for view_, line in (("plain", "Xinside d g s b test_fet w=0.6 l=0.3"),
                        ("extracted", "Xwide d g s b test_fet w=2 l=0.3\nC1 d s 1e-15")):
        path = corners.netlist("tt", "pad", view_)
        path.parent.mkdir(parents=True)
        path.write_text(f".subckt pad d g s b\n{line}\n.ends pad\n")
    result = models.write_cell("pad", "tt")
    assert bins(result) == [1, 2]
    assert corners.models("pad", "tt").read_text() == result.text


def test_card_over_continuation_and_comment_lines_is_kept_whole():
    result = cut("Xwide d g s b test_fet w=2 l=0.3")
    assert bins(result) == [2]
    assert "+ wmin = 1E-6 wmax = 5E-6 version = 4.5\n+ vth0 = 0.51\n.ends test_fet" in result.text
    assert "* wmin and wmax on the next line" not in result.text


# 0.999 and 0.501 um scale to exactly an edge minus or plus the 1 nm slack in floating point, so a strict
# compare would drop them
@pytest.mark.parametrize("l, w, nf, kept", [
    (0.3, 0.6, 1, [1]), (1.0, 2.0, 1, [3]),
    (0.3, 1.0, 1, [1, 2]), (0.3, 0.998, 1, [1]), (0.3, 1.002, 1, [2]),
    (0.5, 0.6, 1, [1, 3]), (0.498, 0.6, 1, [1]), (0.502, 0.6, 1, [3]),
    (0.3, 0.999, 1, [1, 2]), (0.501, 0.6, 1, [1, 3]),
    (0.3, 1.6, 1, [2]), (0.3, 1.6, 2, [1, 2]),
])
def test_bins_kept_at_edges_and_per_finger(l, w, nf, kept):
    assert bins(cut(f"Xn d g s b test_fet w={w} l={l} nf={nf}")) == kept


def test_lengths_follow_the_section_scale(tmp_path):
    path = garbled(tmp_path, "scale=1.0u", "scale=1.0")
    assert bins(cut("Xn d g s b test_fet w=0.6u l=0.3u", library=path)) == [1]
    with pytest.raises(models.ModelsError, match="falls in no bin"):
        cut("Xn d g s b test_fet w=0.6 l=0.3", library=path)


def test_instances_of_one_subckt_keep_the_union_of_their_bins():
    assert bins(cut("Xa d g s b test_fet w=0.6 l=0.3", "Xb d g s b test_fet w=2 l=1")) == [1, 3]


def test_instance_in_no_bin_names_itself():
    with pytest.raises(models.ModelsError, match="Xfar: test_fet .* falls in no bin"):
        cut("Xnear d g s b test_fet w=0.6 l=0.3", "Xfar d g s b test_fet w=0.6 l=3")


def test_fet_reached_through_a_kit_subckt_keeps_every_bin():
    result = cut("Xpair d g s b test_pair", "Xinside d g s b test_fet w=0.6 l=0.3")
    assert bins(result) == [1, 2, 3]
    assert result.subckts == ["test_fet", "test_pair"]
    assert bins(cut("Xpair d g s b test_pair")) == [1, 2, 3]


# garbled input

def test_spaces_around_the_equals_sign_still_name_the_subckt():
    assert bins(cut("Xspaced d g s b test_fet w = 2 l = 0.3")) == [2]
    assert bins(cut("Xspaced d g s b test_fet w= 0.6 l =0.3", "Xwide d g s b test_fet w=2 l=0.3")) == [1, 2]


def test_section_that_loads_itself_is_refused(tmp_path):
    path = tmp_path / "loop.spice"
    path.write_text(f".lib tt\n.lib {path.name} tt\n.endl tt\n")
    with pytest.raises(models.ModelsError, match="includes itself"):
        models.cut("tt", ["Xa d g s b test_fet w=1 l=1\n"], library=path)


def test_missing_section_is_refused():
    with pytest.raises(models.ModelsError, match="no .lib section ss"):
        cut("Xn d g s b test_fet w=0.6 l=0.3", process="ss")


@pytest.mark.parametrize("old, new, process, message", [
    (".endl ff", "", "ff", "section ff has no .endl"),
    (".ends test_spare", "", "tt", "test_spare has no .ends"),
    (".lib tt\n", ".lib tt\n+ orphan = 1\n", "tt", "continuation line before any statement"),
    (".lib tt\n", ".lib tt\nR1 a b 1k\n", "tt", "unexpected statement outside a subckt"),
    ("models_lib_params.spice", "models_lib_gone.spice", "tt", "missing model file .*models_lib_gone.spice"),
    ("scale=1.0u", "scale=wide", "tt", "unreadable scale"),
])
def test_garbled_library_is_refused(tmp_path, old, new, process, message):
    path = garbled(tmp_path, old, new)
    with pytest.raises(models.ModelsError, match=message):
        cut("Xn d g s b test_fet w=0.6 l=0.3", process=process, library=path)


def test_width_in_braces_is_refused():
    with pytest.raises(models.ModelsError, match="Xodd: cannot read w"):
        cut("Xodd d g s b test_fet w={2*0.3} l=0.3")


@pytest.mark.parametrize("text, value", [
    ("420000u", 0.42), ("1e+06u", 1.0), ("5meg", 5e6), ("2k", 2e3), ("0.5", 0.5),
    ("wide", None), ("", None), ("u", None), ("1.2.3", None),
])
def test_spice_numbers(text, value):
    assert models.number(text) == (None if value is None else pytest.approx(value))


def test_netlist_includes_are_expanded(tmp_path):
    text = models.read_netlist(LIBRARY)
    assert "+ sw_u0_test_fet = 1.0" in text.splitlines()
    assert ".include" not in text
    (tmp_path / "top.sp").write_text("* top\n.include gone.sp\n")
    with pytest.raises(models.ModelsError, match="missing netlist .*gone.sp"):
        models.read_netlist(tmp_path / "top.sp")


# figures compared

FIGURES = "p0_cell_rise = 1.628531e-07\np0_cell_fall = 1.567338e-07\n"


def test_same_figures_to_the_last_digit():
    assert checks.same_figures(FIGURES, FIGURES, "sample") == 2
    with pytest.raises(checks.CheckError, match="p0_cell_fall"):
        checks.same_figures(FIGURES, FIGURES.replace("1.567338e-07", "1.567339e-07"), "sample")
    with pytest.raises(checks.CheckError, match="p0_fall_transition"):
        checks.same_figures(FIGURES, FIGURES + "p0_fall_transition = 9.651741e-11\n", "sample")
    with pytest.raises(checks.CheckError, match="printed no figure"):
        checks.same_figures("", "", "sample")


# the real kit in ngspice

@pytest.mark.spice
def test_instance_outside_the_cut_bins_stops_ngspice(tmp_path):
    if not test_characterise.kit_ready():
        pytest.fail("ngspice or the kit is missing")
    result = models.cut("tt", ["Xa d g 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=0.15\n"])
    assert result.bins_kept < result.bins_total
    path = tmp_path / "cut.spice"
    path.write_text(result.text)
    deck = ("* nfet_01v8 against its cut model file\n"
            f".include {path}\n"
            "Vd d 0 1.8\nVg g 0 1.8\n"
            "Xa d g 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=0.15\n"
            "{other}"
            ".control\nop\nlet drain = -i(Vd)\nprint drain\n.endc\n.end\n")
    log = spice.run(deck.format(other=""), tmp_path / "inside", "inside")
    assert spice.values(log)["drain"][0] > 0

    other = "Xb d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4\n"
    with pytest.raises(spice.SpiceError, match="could not find a valid modelname"):
        spice.run(deck.format(other=other), tmp_path / "outside", "outside")


@pytest.mark.spice
def test_xres_point_prints_the_same_figures_with_the_cut_and_the_kit(tmp_path, monkeypatch):
    if not test_characterise.kit_ready():
        pytest.fail("ngspice or the kit is missing")
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    netlist.prepare(CELL, ["tt"])
    kitlib.plan(CELL, "tt")
    corner = corners.corner("tt")
    deck = checks.xres_point_deck(corner)
    whole = spice.whole_kit(deck, CELL, corner)
    assert spice.models_header("tt").strip() in whole.splitlines()

    cut_log = spice.run(deck, tmp_path / "cut", "cut")
    kit_log = spice.run(whole, tmp_path / "kit", "kit")
    assert checks.same_figures(cut_log, kit_log, CELL) >= 4
    assert {"p0_cell_rise", "p0_cell_fall"} <= set(spice.values(cut_log))
