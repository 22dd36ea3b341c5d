import re
import shutil
from types import SimpleNamespace

import pytest

from tarnish import extract, netlist, spice

CASES = __import__("pathlib").Path(__file__).parent / "cases"
KIT = (CASES / "extract_kit.spice").read_text()
LAYOUT = (CASES / "extract_layout.spice").read_text()

# the correspondence of the case, labelled by reading both netlists
MATCHES = {"OUT": "OUT", "a_1_1#": "mid", "VSS": "VSS", "VDD": "VDD", "IN": "IN", "a_3_3#": "rmid"}


def raw():
    return netlist.flatten("tcell", KIT, repair=False)


def schematic_text(flat=None):
    flat = flat or raw()
    return netlist.netlist_text("tcell", flat, flat.top.ports, [netlist.device_line(d) for d in flat.devices])


def annotated(matches=MATCHES, devices=None):
    layout = extract.read_layout(LAYOUT, "tcell")
    return layout, extract.annotate(layout, matches, devices or raw().devices, driven=["VDD", "VSS", "IN", "OUT"])


# layout netlist

def test_layout_shorts_the_jumper_and_keeps_the_port_name():
    layout = extract.read_layout(LAYOUT, "tcell")
    assert layout.ports == ["IN", "OUT", "VDD", "VSS"]
    assert layout.shorted == 1
    assert extract.device_nets(layout) == ["IN", "OUT", "VDD", "VSS", "a_1_1#", "a_3_3#"]
    assert layout.zero == 1
    assert len(layout.capacitors) == 7


def test_layout_values_with_suffixes():
    assert extract.number("1.5f") == pytest.approx(1.5e-15, rel=1e-9, abs=0)
    assert extract.number("10m") == pytest.approx(0.01)
    assert extract.number("2") == 2.0
    with pytest.raises(extract.ExtractError):
        extract.number("1.5x")


@pytest.mark.parametrize("change, message", [
    (("C6 IN VSS 0.3f", "C6 IN VSS"), "fields"),
    (("C6 IN VSS 0.3f", "C6 IN VSS -0.3f"), "negative"),
    (("ad=0.6 pd=4.6 as=0.6", "pd=4.6 as=0.6"), "gives no ad"),
    (("ad=0.6 pd=4.6", "ad=-0.6 pd=4.6"), "negative ad"),
    ((".subckt tcell", ".subckt other"), "not tcell"),
    (("X5 a_3_3# a_1_1# sky130_fd_pr__res_generic_po", "X5 a_3_3# a_1_1# res_po"), "names no kit device"),
])
def test_garbled_layout_stops(change, message):
    old, new = change
    text = LAYOUT.replace(old, new)
    assert text != LAYOUT
    with pytest.raises(extract.ExtractError, match=message):
        extract.read_layout(text, "tcell")


def test_comment_after_a_dollar_is_dropped():
    text = LAYOUT.replace("C6 IN VSS 0.3f", "C6 IN VSS 0.3f $ **FLOATING\n$ a line of comment alone")
    assert len(extract.read_layout(text, "tcell").capacitors) == 7


def test_layout_without_its_subckt_stops():
    with pytest.raises(extract.ExtractError, match="no .subckt"):
        extract.read_layout("X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=1\n", "tcell")


def test_metal_resistor_between_two_ports_is_kept_apart():
    # gpiov2's layout joins PAD and PAD_A_NOESD_H with three milliohm metal resistors
    text = LAYOUT.replace(".subckt tcell IN", ".subckt tcell NC IN").replace("C6 IN VSS 0.3f", "C6 NC VSS 0.3f")
    text = text.replace("C7 OUT VSS 0.2f", "C7 OUT VSS 0.2f\nR1 NC IN sky130_fd_pr__res_generic_m3 w=1 l=0.035")
    layout = extract.read_layout(text, "tcell")
    assert layout.bridges == [("R1", "NC", "IN")] and layout.shorted == 1
    assert "NC" not in extract.device_nets(layout)

    # NC, on no device and open, passes its capacitor to IN, which is on a device
    assert extract.carriers(layout, []) == {"NC": "IN"}
    found = extract.annotate(layout, MATCHES, raw().devices, driven=["VDD", "VSS", "OUT"])
    assert found.capacitors[("IN", "VSS")] == pytest.approx(0.3e-15, rel=1e-9, abs=0)
    assert not any("NC" in pair for pair in found.capacitors)
    extract.check_sums(layout, MATCHES, raw().devices, found, ["VDD", "VSS", "OUT"])


def test_bridge_carriers_in_either_order_and_along_a_chain():
    layout = extract.Layout(ports=["A", "B", "C", "D"], devices=[
        {"name": "X0", "kind": "sky130_fd_pr__nfet_01v8", "nodes": ["A", "A", "A", "A"], "params": {}}])
    layout.bridges = [("R1", "C", "B"), ("R0", "A", "B")]
    assert extract.carriers(layout) == {"B": "A", "C": "A"}
    layout.bridges = [("R0", "B", "A")]
    assert extract.carriers(layout) == {"B": "A"}
    # two ports that are both on a device or driven keep their own capacitors
    assert extract.carriers(layout, ["B"]) == {}
    # and two ports on nothing carry nothing
    layout.bridges = [("R2", "C", "D")]
    assert extract.carriers(layout) == {}
    assert extract.carriers(layout, ["D"]) == {"C": "D"}


def test_port_jumper_of_the_schematic():
    ports = {"pad", "pad_a_noesd_h", "vss"}
    assert extract.port_jumper("RRS0_1_ PAD PAD_A_NOESD_H sky130_fd_pr__res_generic_m3 w=1.07 l=0.035", ports)
    assert not extract.port_jumper("RRS0_1_ PAD n1 sky130_fd_pr__res_generic_m3 w=1.07 l=0.035", ports)
    assert not extract.port_jumper("RX PAD PAD_A_NOESD_H sky130_fd_pr__res_generic_po w=1 l=2", ports)
    assert not extract.port_jumper("RX PAD PAD sky130_fd_pr__res_generic_m3 w=1 l=2", ports)
    assert not extract.port_jumper("RX PAD", ports)


# back-annotation, hand figures

def test_nmos_line_of_m_two_carries_half_the_fingers_areas():
    _, found = annotated()
    # fingers put 0.30 + 0.35 um2 on OUT and 0.25 + 0.25 on VSS; one line of m = 2 carries half of each
    assert found.areas["XMN"] == pytest.approx({"ad": 0.325, "as": 0.25, "pd": 2.65, "ps": 2.5})


def test_pmos_lines_share_the_areas_by_width():
    _, found = annotated()
    # 0.9 um2 and 7.2 um on each side, shared 2:1 between the 2 um and the 1 um line
    assert found.areas["XMP1"] == pytest.approx({"ad": 0.6, "as": 0.6, "pd": 4.8, "ps": 4.8})
    assert found.areas["XMP2"] == pytest.approx({"ad": 0.3, "as": 0.3, "pd": 2.4, "ps": 2.4})


def test_capacitors_between_schematic_nets():
    _, found = annotated()
    assert found.capacitors == pytest.approx({("OUT", "VSS"): 1.7e-15, ("OUT", "mid"): 0.5e-15,
                                              ("VSS", "rmid"): 0.25e-15, ("IN", "VSS"): 0.3e-15}, rel=1e-9, abs=0)
    assert (found.dropped, found.dropped_farads, found.shorted, found.zero) == (1, pytest.approx(2e-15, rel=1e-9, abs=0), 1, 1)


def test_capacitor_to_an_open_port_is_dropped():
    layout = extract.read_layout(LAYOUT, "tcell")
    found = extract.annotate(layout, MATCHES, raw().devices, driven=["VDD", "VSS", "OUT"])
    assert found.capacitors == pytest.approx({("OUT", "VSS"): 1.7e-15, ("OUT", "mid"): 0.5e-15,
                                              ("VSS", "rmid"): 0.25e-15, ("IN", "VSS"): 0.3e-15}, rel=1e-9, abs=0)
    # IN reaches a device, so it stays; a port on no device that the deck leaves open goes
    text = LAYOUT.replace("C6 IN VSS 0.3f", "C6 NC VSS 0.3f").replace(".subckt tcell IN", ".subckt tcell NC IN")
    layout = extract.read_layout(text, "tcell")
    found = extract.annotate(layout, MATCHES, raw().devices, driven=["VDD", "VSS", "OUT", "IN"])
    assert ("NC", "VSS") not in found.capacitors and found.dropped == 2
    found = extract.annotate(layout, MATCHES, raw().devices, driven=["VDD", "VSS", "OUT", "IN", "NC"])
    assert found.capacitors[("NC", "VSS")] == pytest.approx(0.3e-15, rel=1e-9, abs=0)


def test_sums_of_area_and_capacitance_hold():
    layout, found = annotated()
    extract.check_sums(layout, MATCHES, raw().devices, found, ["VDD", "VSS", "IN", "OUT"])
    per_net = {}
    for device in raw().devices:
        for net, key in ((device.nodes[0], "ad"), (device.nodes[2], "as")):
            per_net[(device.kind, net)] = per_net.get((device.kind, net), 0.0) + found.areas[device.flat][key] * device.m
    assert per_net[("sky130_fd_pr__nfet_01v8", "OUT")] == pytest.approx(0.65)
    assert per_net[("sky130_fd_pr__pfet_01v8", "VDD")] == pytest.approx(0.9)


def test_sums_catch_a_lost_area_and_a_lost_capacitor():
    layout, found = annotated()
    found.areas["XMP2"]["ad"] *= 2
    with pytest.raises(extract.ExtractError, match="pfet_01v8 on OUT"):
        extract.check_sums(layout, MATCHES, raw().devices, found)
    layout, found = annotated()
    del found.capacitors[("IN", "VSS")]
    with pytest.raises(extract.ExtractError, match="net (IN|VSS)"):
        extract.check_sums(layout, MATCHES, raw().devices, found, ["VDD", "VSS", "IN", "OUT"])


def test_capacitor_lines():
    assert extract.capacitor_lines({("b", "c"): 2e-15, ("a", "b"): 1e-15}) == ["Cl0 a b 1e-15", "Cl1 b c 2e-15"]


# what stops prepare

def test_device_with_no_layout_match_stops():
    flat = raw()
    flat.devices[1].nodes[1] = "IN"
    with pytest.raises(extract.ExtractError, match="XMP1 .* has no layout match|has no schematic device"):
        annotated(devices=flat.devices)


def test_layout_device_with_no_schematic_match_stops():
    flat = raw()
    flat.devices = [d for d in flat.devices if d.flat != "XMN"]
    with pytest.raises(extract.ExtractError, match="nfet_01v8 on gate mid .* has no schematic device"):
        annotated(devices=flat.devices)


def test_net_with_no_schematic_name_stops():
    matches = dict(MATCHES, **{"a_3_3#": None})
    with pytest.raises(extract.ExtractError, match="a_3_3# has no schematic name"):
        annotated(matches=matches)


def test_net_left_unnamed_after_the_chains_stops():
    extract.require_names(MATCHES)
    with pytest.raises(extract.ExtractError, match=r"a_3_3# has no schematic name \(1 unnamed in all\)"):
        extract.require_names(dict(MATCHES, **{"a_3_3#": None}))


def test_two_layout_nets_on_one_schematic_net_stop():
    matches = dict(MATCHES, **{"a_3_3#": "mid"})
    with pytest.raises(extract.ExtractError, match="a_1_1# and a_3_3# both take the schematic's mid"):
        annotated(matches=matches)


# netgen's verdict and matches

def test_verdict_reads_a_unique_match():
    report = "Netlists match with 7 symmetries with property errors.\nFinal result: Circuits match uniquely.\n" \
             "Property errors were found.\n"
    json_text = '[{"pins": []}, {"name": ["t", "t"], "devices": [[["n", 2], ["p", 3]], [["n", 2], ["p", 3]]], ' \
                '"nets": [5, 5]}]'
    assert extract.read_verdict(report, json_text) == {"unique": True, "property_errors": True,
                                                       "devices": [5, 5], "nets": [5, 5]}


@pytest.mark.parametrize("report, json_text, message", [
    ("Final result: Netlists do not match.\n", "[]", "does not match"),
    ("Final result: Circuits match uniquely.\n", "not json", "not JSON"),
    ("Final result: Circuits match uniquely.\n", '[{"pins": []}]', "no compared circuit"),
])
def test_verdict_that_is_no_unique_match_stops(report, json_text, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.read_verdict(report, json_text)


def test_matches_read_and_garbled():
    assert extract.read_matches("a x\nb\n", ["a", "b"]) == {"a": "x", "b": None}
    with pytest.raises(extract.ExtractError, match="leave out"):
        extract.read_matches("a x\n", ["a", "b"])
    with pytest.raises(extract.ExtractError, match="unparsed"):
        extract.read_matches("a x y\n", ["a"])


# series chains

def test_inner_net_of_a_series_chain_takes_the_schematic_name():
    layout = extract.read_layout(LAYOUT, "tcell")
    named = extract.name_series_nets(layout, dict(MATCHES, **{"a_3_3#": None}), schematic_text())
    assert named["a_3_3#"] == "rmid"


def test_series_chain_read_from_the_other_end():
    text = schematic_text().replace("XR1 IN rmid", "XR1 rmid IN").replace("XR2 rmid mid", "XR2 mid rmid")
    layout = extract.read_layout(LAYOUT, "tcell")
    assert extract.name_series_nets(layout, dict(MATCHES, **{"a_3_3#": None}), text)["a_3_3#"] == "rmid"


def test_series_chain_in_another_order_stays_unnamed():
    text = schematic_text().replace("l=2 ", "l=9 ")
    layout = extract.read_layout(LAYOUT, "tcell")
    assert extract.name_series_nets(layout, dict(MATCHES, **{"a_3_3#": None}), text)["a_3_3#"] is None


def test_longer_chain_named_in_order_from_either_end():
    layout_side = [("po", ["A", "x1"], {"w": 1, "l": 2}), ("po", ["x1", "x2"], {"w": 1, "l": 3}),
                   ("po", ["x2", "B"], {"w": 1, "l": 5})]
    schematic_side = [("po", ["B", "s2"], {"w": 1, "l": 5}), ("po", ["s2", "s1"], {"w": 1, "l": 3}),
                      ("po", ["s1", "A"], {"w": 1, "l": 2})]
    found = extract.chains(layout_side, {"A", "B"})
    assert len(found) == 1
    first, last, steps, nets = found[0]
    assert (first, nets, last) in (("A", ["x1", "x2"], "B"), ("B", ["x2", "x1"], "A"))
    layout = extract.Layout(ports=["A", "B"], devices=[{"name": f"X{k}", "kind": kind, "nodes": nodes, "params": params}
                                                     for k, (kind, nodes, params) in enumerate(layout_side)])
    text = "\n".join(f"XR{k} {' '.join(nodes)} sky130_fd_pr__res_generic_po w={p['w']} l={p['l']}"
                     for k, (_, nodes, p) in enumerate(schematic_side))
    for device in layout.devices:
        device["kind"] = "sky130_fd_pr__res_generic_po"
    named = extract.name_series_nets(layout, {"A": "A", "B": "B", "x1": None, "x2": None}, text)
    assert (named["x1"], named["x2"]) == ("s1", "s2")


def test_twins_find_a_resistor_of_another_length():
    layout = extract.read_layout(LAYOUT, "tcell")
    assert extract.twins(layout, MATCHES, schematic_text(), "sky130_fd_pr__res_generic_po") == []
    text = schematic_text().replace("l=3 ", "l=3.5 ")
    missing = extract.twins(layout, MATCHES, text, "sky130_fd_pr__res_generic_po")
    assert missing and "L 3" in missing[0]


@pytest.mark.parametrize("clears", ["sky130_fd_pr__res_generic_po", "sky130_fd_pr__pfet_01v8"])
def test_property_errors_explained_by_the_kind_whose_removal_clears_them(monkeypatch, tmp_path, clears):
    layout = extract.read_layout(LAYOUT, "tcell")
    tried = []

    def compare(cell, layout_, schematic, folder, tag="compare", leave_out=None):
        tried.append(leave_out)
        return {"property_errors": leave_out != clears}, {}

    monkeypatch.setattr(extract, "compare", compare)
    found = extract.explain_properties("tcell", layout, schematic_text(), tmp_path, MATCHES)
    assert found["kind"] == clears and tried[-1] == clears
    # two-terminal kinds are tried before the FETs
    assert tried[0] == "sky130_fd_pr__res_generic_po"


def test_property_errors_that_no_kind_clears_stop(monkeypatch, tmp_path):
    layout = extract.read_layout(LAYOUT, "tcell")
    monkeypatch.setattr(extract, "compare", lambda *args, **kwargs: ({"property_errors": True}, {}))
    with pytest.raises(extract.ExtractError, match="no single device kind explains"):
        extract.explain_properties("tcell", layout, schematic_text(), tmp_path, MATCHES)


def test_property_errors_on_a_kind_without_twins_stop(monkeypatch, tmp_path):
    layout = extract.read_layout(LAYOUT, "tcell")
    monkeypatch.setattr(extract, "compare", lambda *args, leave_out=None, **kwargs:
                        ({"property_errors": leave_out != "sky130_fd_pr__res_generic_po"}, {}))
    text = schematic_text().replace("l=3 ", "l=3.5 ")
    with pytest.raises(extract.ExtractError, match="property errors lie in sky130_fd_pr__res_generic_po"):
        extract.explain_properties("tcell", layout, text, tmp_path, MATCHES)


def test_magic_counts():
    log = "x: 3 errors\nTotal of 97 errors (check feedback entries).\nTotal of 186 warnings.\nexttospice finished.\n"
    assert extract.magic_counts(log) == {"errors": 97, "warnings": 186}
    with pytest.raises(extract.ExtractError, match="ext2spice finished"):
        extract.magic_counts("Total of 1 errors\n")


# netgen on the case

def test_netgen_matches_the_case_and_names_every_net(tmp_path):
    if shutil.which("netgen") is None:
        pytest.fail("netgen is not on PATH")
    layout = extract.read_layout(LAYOUT, "tcell")
    verdict, matches = extract.compare("tcell", layout, schematic_text(), tmp_path)
    assert verdict["unique"]
    named = extract.name_series_nets(layout, matches, schematic_text())
    assert named == MATCHES


def test_netgen_mismatch_stops(tmp_path):
    if shutil.which("netgen") is None:
        pytest.fail("netgen is not on PATH")
    layout = extract.read_layout(LAYOUT, "tcell")
    text = schematic_text().replace("XMP2 OUT mid VDD", "XMP2 OUT IN VDD")
    with pytest.raises(extract.ExtractError, match="does not match the schematic uniquely"):
        extract.compare("tcell", layout, text, tmp_path)


# ngspice: ngspice multiplies ad, as, pd and ps by m

def drain_charge(tmp_path, lines, name):
    deck = "\n".join([
        f"* drain charge of {name}", spice.models_header("tt").strip(),
        "vd d 0 pwl(0 0 1n 1.8)", *lines,
        ".tran 1p 1n", ".control", "run", "meas tran q integ i(vd) from=0 to=1n", "print q", ".endc", ".end", ""])
    log = spice.run(deck, tmp_path / name, name)
    return float(re.search(r"^q\s*=\s*(\S+)", log, re.MULTILINE).group(1))


def test_line_of_m_two_holds_the_charge_of_two_lines(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    layout = extract.read_layout(LAYOUT, "tcell")
    one = extract.annotate(layout, MATCHES, raw().devices).areas["XMN"]
    two = raw()
    first = two.devices[0]
    split = [netlist.Device(flat=f"XMN{k}", path="", kind=first.kind, nodes=list(first.nodes), params=dict(first.params),
                            w=first.w, l=first.l, m=1.0) for k in (1, 2)]
    halves = extract.annotate(layout, MATCHES, split + two.devices[1:]).areas

    def line(name, areas, m):
        text = " ".join(f"{key}={value:.6g}" for key, value in areas.items())
        return f"x{name} d 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {text} m={m}"

    single = drain_charge(tmp_path, [line("mn", one, 2)], "single")
    pair = drain_charge(tmp_path, [line("mn1", halves["XMN1"], 1), line("mn2", halves["XMN2"], 1)], "pair")
    bare = drain_charge(tmp_path, ["xmn d 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2"], "bare")
    assert single == pytest.approx(pair, rel=1e-4)
    # the junction adds charge, so a line given the pair's total area would show twice the extra
    assert abs(single - bare) > 0.05 * abs(bare)
    doubled = drain_charge(tmp_path, [line("mn", {k: 2 * v for k, v in one.items()}, 2)], "doubled")
    assert doubled - bare == pytest.approx(2 * (single - bare), rel=0.02)


def test_merged_capacitors_do_not_depend_on_magic_s_order():
    # with the case's 1.5 and 0.2 fF on OUT to VSS, these summed left to right and right to left
    # differ in the last bit
    layout = extract.read_layout(LAYOUT, "tcell")
    extra = [("OUT", "VSS", value * 1e-15) for value in (0.773, 1.491, 1.354)]
    forward = extract.Layout(ports=layout.ports, devices=layout.devices, capacitors=layout.capacitors + extra)
    backward = extract.Layout(ports=layout.ports, devices=list(reversed(layout.devices)),
                              capacitors=list(reversed(forward.capacitors)))
    first = extract.annotate(forward, MATCHES, raw().devices, driven=["VDD", "VSS", "IN", "OUT"])
    second = extract.annotate(backward, MATCHES, raw().devices, driven=["VDD", "VSS", "IN", "OUT"])
    assert first.capacitors == second.capacitors and first.areas == second.areas
    assert first.capacitors[("OUT", "VSS")] == pytest.approx(5.318e-15, rel=1e-12, abs=0)
