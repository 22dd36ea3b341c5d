import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest
import test_characterise

from tarnish import characterise as ch
from tarnish import checks, corners, directcheck, envelope, kit, models, netlist, paths, spice

CASES = Path(__file__).parent / "cases"
CELL = "bracket_cell"
KIT_NAMES = ("DM[2]", "SLEW_CTL[1]", "pad<1>", "TIE_LO<0>")
NODES = ("DM_2", "SLEW_CTL_1", "pad_1", "TIE_LO_0")

# gate area of each input (um2) and the oxide capacitance of the 1.8 V devices (F/um2); a measured
# pin capacitance must lie within a factor of two of their product
GATE_AREA = {"DM[2]": 1 * 0.15 + 0.42 * 1 + 1 * 0.15, "SLEW_CTL[1]": 2 * 0.15}
OXIDE = 8.3e-15

ATTRIBUTES = {**test_characterise.ATTRIBUTES, "default_max_transition": 1.0}

# ngspice's own brackets: an instance parameter, a vector literal and a vector index
OWN_BRACKETS = re.compile(r"@\w+\[\w+\]|= \[ [^\]]* \]|\)\[[^\]]*\]")


def stray(deck):
    """Lines that still hold a bracket or an angle bracket once comments and ngspice's own forms are taken out."""
    return [line for line in deck.splitlines()
            if not line.startswith("*") and set(OWN_BRACKETS.sub("", line)) & set("[]<>")]


def pin(name, direction, **extra):
    return {"name": name, "direction": direction, "related_power_pin": "VDDIO", "related_ground_pin": "VSSIO",
            "is_pad": None, "signal_voltage_type": None, "max_transition": 1.0,
            "has_capacitance": direction == "input", **extra}


def bracket_plan():
    arc = {"id": "DM[2]_to_pad<1>_0", "pin": "pad<1>", "related_pin": "DM[2]", "timing_type": "combinational",
           "timing_sense": "negative_unate", "when": None, "sdf_cond": None, "state": "built",
           "tables": list(ch.TABLES), "index_1": [0.01, 0.1], "index_2": [0.001, 0.01],
           "kit": {"cell_rise": [[0.03, 0.08], [0.06, 0.12]], "rise_transition": [[0.02, 0.09], [0.02, 0.09]],
                   "cell_fall": [[0.06, 0.2], [0.09, 0.25]], "fall_transition": [[0.09, 0.3], [0.09, 0.3]]}}
    pins = [pin("DM[2]", "input"), pin("SLEW_CTL[1]", "input"), pin("pad<1>", "output"), pin("TIE_LO<0>", "output")]
    return {"cell": CELL, "header": {"attributes": dict(ATTRIBUTES), "capacitive_load_unit": [1.0, "pf"]},
            "pins": pins, "arcs": [arc]}


def envelope_data():
    with (CASES / "bracket_cell.toml").open("rb") as handle:
        return tomllib.load(handle)


def use_envelope(monkeypatch, data):
    """Envelope of bracket_cell for every module that loads one; other cells load their own."""
    real = envelope.load
    monkeypatch.setattr(envelope, "load", lambda cell, corner: envelope.Envelope(data, corner)
                        if cell == data["cell"] else real(cell, corner))


@pytest.fixture
def flat(tmp_path, monkeypatch):
    """The flat netlist of bracket_cell at tt, written by tarnish.netlist."""
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    use_envelope(monkeypatch, envelope_data())
    cell = netlist.flatten(CELL, (CASES / "bracket_cell.spice").read_text())
    path = corners.netlist("tt", CELL)
    netlist.write_netlist(path, CELL, cell, cell.top.ports, [netlist.device_line(d) for d in cell.devices])
    assert netlist.subckt_ports(path, CELL) == list(KIT_NAMES) + ["VDDIO", "VSSIO"]
    models.write_cell(CELL, "tt")
    return path.resolve()


@pytest.fixture
def no_kit(monkeypatch):
    monkeypatch.setattr(spice, "cut_models", lambda cell, corner: f".include models_{corner}.spice\n")


def arc_job(flat, folder):
    plan = bracket_plan()
    return {"plan": plan, "arc": plan["arcs"][0], "corner": "tt", "cell": CELL, "netlist": str(flat),
            "folder": str(folder), "pad_capacitance": None}


def pincap_job(flat, folder):
    return {"plan": bracket_plan(), "corner": "tt", "cell": CELL, "netlist": str(flat), "folder": str(folder)}


def leave_open(monkeypatch, name):
    """The envelope with one input left open, so that pincap.sp drives it only in its own runs."""
    data = envelope_data()
    del data["levels"][name]
    data["open"] = {"pins": [name]}
    use_envelope(monkeypatch, data)


def path_netlist(folder):
    """An xres4v2-shaped pad: PAD to XRES_H_N through two bracket_cells, a third on DM[2] and pad<1>."""
    ports = ("AMUXBUS_A AMUXBUS_B DISABLE_PULLUP_H EN_VDDIO_SIG_H ENABLE_H ENABLE_VDDIO FILT_IN_H INP_SEL_H "
             "PAD PAD_A_ESD_H PULLUP_H TIE_HI_ESD TIE_LO_ESD TIE_WEAK_HI_H VCCD VCCHIB VDDA VDDIO VDDIO_Q "
             "VSSA VSSD VSSIO VSSIO_Q VSWITCH XRES_H_N DM[2] pad<1>")
    path = folder / "path_pad.sp"
    path.write_text(f".include {CASES / 'bracket_cell.spice'}\n"
                    f".subckt {paths.CELL} {ports}\n"
                    f"X1 PAD VSSIO middle tie1 VDDIO VSSIO {CELL}\n"
                    f"X2 middle VSSIO XRES_H_N tie2 VDDIO VSSIO {CELL}\n"
                    f"X3 DM[2] VSSIO pad<1> tie3 VDDIO VSSIO {CELL}\n"
                    ".ends\n")
    return path


def path_envelope(monkeypatch):
    with (paths.REPO / "tarnish" / "pads" / f"{paths.CELL}.toml").open("rb") as handle:
        data = tomllib.load(handle)
    data["levels"]["DM[2]"] = "vddio"
    data["open"]["pins"].append("pad<1>")
    use_envelope(monkeypatch, data)


PATH_CASE = {"INP_SEL_H": 0, "ENABLE_H": 1, "ENABLE_VDDIO": 1, "EN_VDDIO_SIG_H": 0}
PATH_THRESHOLDS = {name: float(value) / 100 for name, value in ATTRIBUTES.items() if name.endswith(("rise", "fall"))}


# every deck names plain nodes

def test_node_names():
    assert [spice.node(name) for name in KIT_NAMES] == list(NODES)
    assert spice.nodes(["IB_MODE_SEL[1]", "dm0<2>", "PAD"]) == ["IB_MODE_SEL_1", "dm0_2", "PAD"]


def test_arc_deck(flat, no_kit, tmp_path):
    job = arc_job(flat, tmp_path)
    setting = ch.arc_setting(job)
    arc = job["arc"]
    sides = [{"pin": "SLEW_CTL[1]", "volts": "1.8"}]
    points = [ch.point_entry(arc, "s0", 0.01, 0.001, ch.expected_from_kit(arc, (0.01, 0.001)), setting, sides)]
    deck = ch.render_arc(setting, points, "bracket_cell DM[2]_to_pad<1>_0 side-state search")
    lines = deck.splitlines()
    assert stray(deck) == []
    assert "Xdut DM_2 SLEW_CTL_1 pad_1 TIE_LO_0 VDDIO VSSIO bracket_cell" in lines
    assert "VSLEW_CTL_1 SLEW_CTL_1 0 dc 0" in lines
    assert "alter VSLEW_CTL_1 dc = 1.8" in lines
    assert any(line.startswith("Vrelated DM_2 0 pwl(") for line in lines)
    assert "Cload pad_1 0 1e-15" in lines
    assert "let s0_fall_end = v(pad_1)[length(v(pad_1)) - 1]" in lines


def test_pincap_deck(flat, no_kit, tmp_path, monkeypatch):
    leave_open(monkeypatch, "SLEW_CTL[1]")
    levels = {"DM[2]": 0.0}
    run = {"tag": ch.capacitance_tag("SLEW_CTL[1]", "rise"), "v0": "0", "v1": "1.8", "t0": "1e-10", "t1": "2e-9",
           "tstop": "4e-9", "span": "3.9e-9", "tmax": "4e-11", "tstep": "4e-12"}
    measured = [{"pin": "SLEW_CTL[1]", "rest": "0", "open": True, "runs": [run], "swing": 1.8}]
    deck = ch.render_pincap(pincap_job(flat, tmp_path), corners.corner("tt"), list(KIT_NAMES) + ["VDDIO", "VSSIO"],
                            {"VDDIO": 1.8, "VSSIO": 0.0}, levels, measured)
    lines = deck.splitlines()
    assert stray(deck) == []
    assert run["tag"] == "slew_ctl_1_rise"
    assert "RSLEW_CTL_1 SLEW_CTL_1_drive SLEW_CTL_1 1e+12" in lines
    assert "RDM_2 DM_2_drive DM_2 1" in lines
    assert "alter RSLEW_CTL_1 = 1" in lines
    assert "meas tran slew_ctl_1_rise_charge integ i(VSLEW_CTL_1) from=1e-10 to=4e-9" in lines


def test_tie_deck(flat, no_kit):
    corner = corners.corner("tt")
    deck, targets, states = checks.tie_deck(CELL, corner, envelope.load(CELL, corner), flat)
    lines = deck.splitlines()
    assert stray(deck) == []
    assert list(targets) == ["TIE_LO<0>"] and len(states) == 4
    assert "X1 DM_2 SLEW_CTL_1 pad_1 TIE_LO_0 VDDIO VSSIO bracket_cell" in lines
    assert "alter VSLEW_CTL_1 dc = 1.8" in lines
    assert "let tie_lo_0_0_s3 = v(TIE_LO_0)" in lines


def test_tie_levels_are_read_back_under_the_plain_name():
    targets = {"TIE_LO<0>": ("0", 0.0), "pad<1>": ("1", 1.8)}
    found = {"tie_lo_0_0_s0": [0.01], "pad_1_1_s0": [1.75]}
    assert checks.judge_ties(found, targets, 1.8, [{"index": 0}]) == pytest.approx(0.05)
    with pytest.raises(checks.CheckError):
        checks.judge_ties({"tie_lo<0>_0_s0": [0.0], "pad_1_1_s0": [1.8]}, targets, 1.8, [{"index": 0}])


def test_current_deck(flat, no_kit):
    fixed = {"VDDIO": 1.8, "VSSIO": 0.0, "SLEW_CTL[1]": 0.0}
    deck = directcheck.current_deck(CELL, corners.corner("tt"), flat, list(KIT_NAMES) + ["VDDIO", "VSSIO"],
                                    fixed, "DM[2]", 1.8, 1e-6, "fall")
    lines = deck.splitlines()
    assert stray(deck) == []
    assert "X1 DM_2 SLEW_CTL_1 pad_1 TIE_LO_0 VDDIO VSSIO bracket_cell" in lines
    assert "Shold DM_2 start hold 0 holdswitch" in lines
    assert any(line.startswith("meas tran t_low when v(DM_2)=1.791 fall=1") for line in lines)


def test_direct_check_holds_bus_pins_of_the_when(flat):
    plan = bracket_plan()
    plan["arcs"][0]["when"] = "( !SLEW_CTL[1] & DM[2] )"
    levels = directcheck.held_levels(plan, envelope.load(CELL, corners.corner("tt")))
    assert levels == {"DM[2]": pytest.approx(1.8), "SLEW_CTL[1]": 0.0}


def test_path_deck(tmp_path, monkeypatch):
    path_envelope(monkeypatch)
    deck = paths.path_deck(corners.corner("tt"), path_netlist(tmp_path), PATH_CASE, PATH_THRESHOLDS, ".include m.spice")
    lines = deck.splitlines()
    instance = next(line for line in lines if line.startswith("Xpad "))
    assert stray(deck) == []
    assert instance.split()[-3:] == ["DM_2", "open_pad_1", paths.CELL]
    assert "VDM_2 DM_2 0 0" in lines


def test_ports_meeting_ignoring_case_fail(tmp_path, no_kit, monkeypatch):
    with pytest.raises(spice.SpiceError, match=r"DM\[2\] and dm<2>"):
        spice.nodes(["DM[2]", "dm<2>"])
    ports = ["DM[2]", "dm<2>", "VDDIO", "VSSIO"]
    corner = corners.corner("tt")
    with pytest.raises(spice.SpiceError):
        directcheck.current_deck(CELL, corner, tmp_path / "x.sp", ports, {}, "DM[2]", 1.8, 1e-6, "rise")
    with pytest.raises(spice.SpiceError):
        ch.render_pincap({"cell": CELL, "netlist": "x.sp"}, corner, ports, {}, {}, [])
    plan = bracket_plan()
    setting = {"process": "tt", "corner": "tt", "netlist": "x.sp", "temp": 25.0, "cell": CELL, "ports": ports,
               "holds": {},
               "side_volts": {}, "related": "DM[2]", "output": "VDDIO", "input_rails": (0.0, 1.8)}
    with pytest.raises(spice.SpiceError):
        ch.render_arc(setting, [], "clash")
    cell = tmp_path / "clash.sp"
    cell.write_text(f".subckt {CELL} DM[2] dm<2> TIE_LO<0> VDDIO VSSIO\n.ends\n")
    data = envelope_data()
    data["levels"]["dm<2>"] = "vccd"
    use_envelope(monkeypatch, data)
    with pytest.raises(spice.SpiceError):
        checks.tie_deck(CELL, corner, envelope.load(CELL, corner), cell)
    path_envelope(monkeypatch)
    clash = path_netlist(tmp_path)
    clash.write_text(clash.read_text().replace(" pad<1>\n", " pad<1> dm_2\n", 1))
    with pytest.raises(spice.SpiceError):
        paths.path_deck(corner, clash, PATH_CASE, PATH_THRESHOLDS, ".include m.spice")


# every deck runs in ngspice and prints its values

def kit_ready():
    try:
        return shutil.which("ngspice") and kit.models_lib().is_file()
    except RuntimeError:
        return False


@pytest.fixture
def ngspice():
    if not kit_ready():
        pytest.fail("ngspice or the kit's models are missing")


@pytest.mark.spice
def test_arc_deck_runs(flat, ngspice, tmp_path):
    entry, _ = ch.characterise_arc(arc_job(flat, tmp_path / "arc"))
    assert (entry["pin"], entry["related_pin"]) == ("pad<1>", "DM[2]")
    # the weak pull-down alone is the slower state
    assert entry["side_state"] == {"SLEW_CTL[1]": 0}
    slow, fast = entry["side_search"]["delays"]
    assert slow > fast > 0
    for name in ch.TABLES:
        for row in entry["tables"][name]:
            assert all(0 < value < 1 for value in row), (name, row)


@pytest.mark.spice
def test_pincap_deck_runs(flat, ngspice, tmp_path, monkeypatch):
    leave_open(monkeypatch, "SLEW_CTL[1]")
    pins, left_out, _ = ch.pin_capacitance(pincap_job(flat, tmp_path / "pincap"))
    assert left_out == {} and set(pins) == {"DM[2]", "SLEW_CTL[1]"}
    for name, figures in pins.items():
        gate = GATE_AREA[name] * OXIDE / 1e-12
        for key in ("rise_capacitance", "fall_capacitance"):
            assert gate / 2 < figures[key] < 2 * gate, (name, key, figures[key])


@pytest.mark.spice
def test_tie_deck_runs(flat, ngspice, tmp_path):
    corner = corners.corner("tt")
    env = envelope.load(CELL, corner)
    deck, targets, states = checks.tie_deck(CELL, corner, env, flat)
    found = spice.values(spice.run(deck, tmp_path / "ties", "ties"))
    assert sorted(key for key in found if key.startswith("tie_lo_0_")) == [f"tie_lo_0_0_s{k}" for k in range(4)]
    assert checks.judge_ties(found, targets, 1.8, states) < 0.01


@pytest.mark.spice
def test_current_deck_runs(flat, ngspice, tmp_path):
    corner = corners.corner("tt")
    ports = netlist.subckt_ports(flat, CELL)
    fixed = {"VDDIO": 1.8, "VSSIO": 0.0, "SLEW_CTL[1]": 0.0}
    gate = GATE_AREA["DM[2]"] * OXIDE
    push = gate * 1.8 / directcheck.RAMP_S
    for edge in ("rise", "fall"):
        deck = directcheck.current_deck(CELL, corner, flat, ports, fixed, "DM[2]", 1.8, push, edge)
        log = spice.run(deck, tmp_path / edge, "pincap")
        farads = directcheck.swing_capacitance(log, "DM[2]", edge, push, 1.8)
        assert gate / 2 < farads < 2 * gate, (edge, farads)


@pytest.mark.spice
def test_path_deck_runs(ngspice, tmp_path, monkeypatch):
    path_envelope(monkeypatch)
    found = paths.spice_path(corners.corner("tt"), path_netlist(tmp_path), PATH_CASE, PATH_THRESHOLDS,
                             tmp_path / "spice")
    for edge in ("rise", "fall"):
        assert found[f"pad_slew_{edge}"] == pytest.approx(paths.SLEW_NS, rel=0.02)
        assert math.isfinite(found[f"delay_{edge}"])
