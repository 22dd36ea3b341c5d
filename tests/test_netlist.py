import csv

from tarnish import corners, netlist

KIT = """
.SUBCKT top A B VSS
XI1<0> A net<1> VSS sub m=2
XI1<1> A net<2> VSS sub m=1
Xjump net<1> B jumper
Xesd B VSS VSS VSS sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
.ENDS
.SUBCKT sub IN OUT VSS
XN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=3 w=1.0 l=0.5 mult=1
XN.b out IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1.0 l=0.5 mult=1
.ENDS
.SUBCKT jumper A B
RI1 A B sky130_fd_pr__res_generic_m1 W=0.66 L=0.01
RI2 A stub sky130_fd_pr__res_generic_m1 W=0.66 L=0.01
.ENDS
"""


def test_flat_names_are_clean_and_unique():
    flat = netlist.flatten("top", KIT)
    names = [d.flat for d in flat.devices]
    assert all(name.replace("_", "").isalnum() for name in names)
    assert len({n.lower() for n in names}) == len(names)
    assert "XI1_0__XN" in names


def test_multipliers_fold_down_the_tree():
    flat = netlist.flatten("top", KIT)
    by_path = {d.path: d for d in flat.devices}
    assert by_path["XI1<0>.XN"].m == 6
    assert by_path["XI1<1>.XN"].m == 3


def test_no_bin_device_is_repointed_and_listed():
    flat = netlist.flatten("top", KIT)
    esd = [d for d in flat.devices if d.path == "Xesd"][0]
    assert esd.kind == "sky130_fd_pr__nfet_g5v0d10v5"
    assert any("no bin" in change for change in flat.changes)


def test_compare_side_keeps_the_kit_kind_and_no_tie():
    flat = netlist.flatten("top", KIT, repair=False)
    esd = [d for d in flat.devices if d.path == "Xesd"][0]
    assert esd.kind == "sky130_fd_pr__esd_nfet_g5v0d10v5"
    assert not any("no bin" in change for change in flat.changes)
    assert [d.flat for d in flat.devices] == [d.flat for d in netlist.flatten("top", KIT).devices]


def test_layout_parameters_stay_off_the_plain_line():
    flat = netlist.flatten("top", KIT)
    device = flat.devices[0]
    device.params.update(ad="0.5", pd="3")
    assert "ad=0.5" in netlist.device_line(device)
    assert "ad=" not in netlist.device_line(device, extra_params=False)
    assert "pd=" not in netlist.device_line(device, extra_params=False)


def test_jumpers_are_shorted_and_listed():
    flat = netlist.flatten("top", KIT)
    assert not any(line.startswith("R") for line in flat.others)
    drains = {d.path: d.nodes[0] for d in flat.devices}
    assert drains["XI1<0>.XN"] == "B"
    assert any("jumpers" in change for change in flat.changes)


def test_devices_csv_round_trip(tmp_path):
    flat = netlist.flatten("top", KIT)
    path = tmp_path / "top.devices.csv"
    netlist.write_devices(path, flat.devices)
    rows = netlist.read_devices(path)
    assert len(rows) == len(flat.devices)
    assert {r["kit_path"] for r in rows} >= {"XI1<0>.XN", "Xesd"}


def test_unknown_cell_fails():
    import pytest
    with pytest.raises(KeyError):
        netlist.flatten("nokit_pad", KIT)


def test_xres4v2_prepare(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    flat = netlist.prepare("sky130_fd_io__top_xres4v2", ["tt"])
    assert len(flat.devices) == 152
    text = corners.netlist("tt", "sky130_fd_io__top_xres4v2").read_text()
    assert "<" not in text and ">" not in text
    assert sum("no bin" in c for c in flat.changes) == 4
    assert sum("tied to" in c for c in flat.changes) == 2
    with corners.devices("sky130_fd_io__top_xres4v2").open() as handle:
        assert len(list(csv.DictReader(handle))) == 152

    # both views, the same devices; the extracted one carries the layout's areas and capacitors
    plain = corners.netlist("tt", "sky130_fd_io__top_xres4v2", "plain").read_text()
    extracted = corners.netlist("tt", "sky130_fd_io__top_xres4v2", "extracted").read_text()
    assert " ad=" not in plain and "\nCl" not in plain
    fets = [line for line in extracted.splitlines() if "fet_" in line and not line.startswith("*")]
    assert len(fets) == 152 and all(" ad=" in line and " ps=" in line for line in fets)
    assert sum(line.startswith("Cl") for line in extracted.splitlines()) > 1000
    # the open AMUXBUS pins reach no device, so their capacitance would float in every deck
    capacitors = [line.split() for line in extracted.splitlines() if line.startswith("Cl")]
    assert not any({"AMUXBUS_A", "AMUXBUS_B"} & set(words[1:3]) for words in capacitors)
    assert any("VSWITCH" in words[1:3] for words in capacitors)
    report = corners.prepare_report("sky130_fd_io__top_xres4v2").read_text()
    assert "matched the layout with the schematic before its repairs uniquely" in report
    assert "netgen named 80 of the 108 layout nets; the 28 inner nets" in report
    assert "With the 72 sky130_fd_pr__res_generic_nd devices taken out of both sides" in report


def test_subckt_ports(tmp_path):
    import pytest
    path = tmp_path / "cells.sp"
    path.write_text("* cells\n.SUBCKT other X Y\n.ends\n.subckt pad A B\n+ VDD w=1\n.ends\n")
    assert netlist.subckt_ports(path, "PAD") == ["A", "B", "VDD"]
    with pytest.raises(netlist.NetlistError):
        netlist.subckt_ports(path, "nokit_pad")
