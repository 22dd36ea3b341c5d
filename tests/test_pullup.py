import math
import subprocess
import sys
from pathlib import Path

import pytest

from tarnish import aged, characterise, corners, kit, models, pullup, shift, spice

CASES = Path(__file__).parent / "cases"
HAND = CASES / "pullup_age_table.toml"
COMMITTED = CASES / "age_table.toml"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"

GPIOV2_PORTS = ("AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM[2] DM[1] DM[0] ENABLE_H ENABLE_INP_H "
                "ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N OUT "
                "PAD PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB VDDA VDDIO "
                "VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL")


@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    return tmp_path


def shift_at(kind, age, path=HAND):
    return pullup.device_shift(pullup.read_table(path), "Xdevice", kind, age)


# age table, by hand

@pytest.mark.parametrize("age, delvto, mulu0", [
    (4.0, 0.02, 0.98),                       # between sets 1 and 100: exponent 0.5
    (1000.0, 0.1 * math.sqrt(2), 1 - 0.1 * math.sqrt(2)),   # between 100 and 10000: exponent log 2 / log 100
    (0.01, 0.001, 0.999),                    # below the table, on the first pair
    (1e6, 0.4, 0.6),                         # above the table, on the last pair
    (100.0, 0.1, 0.9),                       # on a set
    (0.0, 0.0, 1.0),
])
def test_nmos_shift_by_hand(age, delvto, mulu0):
    found = shift_at(NMOS, age)
    assert found[0] == pytest.approx(delvto, rel=1e-9, abs=1e-15)
    assert found[1] == pytest.approx(mulu0, rel=1e-9)


@pytest.mark.parametrize("age, delvto, mulu0", [
    (4.0, 0.004 * math.sqrt(2), 1 + 0.02 * math.sqrt(2)),   # exponent log 2 / log 16 = 0.25
    (1 / 16, 0.002, 1.01),                   # below the table
    (81.0, 0.012, 1.06),                     # above the table: (81 / 16) ** 0.25 = 1.5
    (0.0, 0.0, 1.0),
])
def test_pmos_shift_by_hand(age, delvto, mulu0):
    found = shift_at(PMOS, age)
    assert found[0] == pytest.approx(delvto, rel=1e-9, abs=1e-15)
    assert found[1] == pytest.approx(mulu0, rel=1e-9)


def test_pmos_keeps_the_sign_of_its_sets():
    # BSIM4: a positive delvto lowers a PMOS threshold magnitude, and the table gives it so
    delvto, mulu0 = shift_at(PMOS, 2.0)
    assert delvto > 0 and mulu0 > 1
    delvto, mulu0 = shift_at(NMOS, 2.0)
    assert delvto > 0 and mulu0 < 1


def test_kind_not_in_the_table_fails():
    with pytest.raises(pullup.PullupError, match="does not list nokit"):
        shift_at("nokit", 1.0)


@pytest.mark.parametrize("kind, age", [(PMOS, 256.0), (NMOS, 1e8)])
def test_shift_out_of_range_fails(kind, age):
    with pytest.raises(pullup.PullupError, match="Xdevice .*leaves"):
        shift_at(kind, age)


def test_pmos_just_inside_its_range_passes():
    # delvto 0.008 * (Age / 16) ** 0.25 reaches the 0.013 limit at Age 111.5
    assert shift_at(PMOS, 111.0)[0] < 0.013
    with pytest.raises(pullup.PullupError, match="delvto"):
        shift_at(PMOS, 112.0)


@pytest.mark.parametrize("age", [-1.0, math.nan, math.inf])
def test_unusable_age_fails(age):
    with pytest.raises(pullup.PullupError):
        shift_at(NMOS, age)


def test_garbled_table_fails(tmp_path):
    with pytest.raises(pullup.PullupError, match="set 2 age"):
        pullup.read_table(CASES / "pullup_garbled_table.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[kind.\"x\"\npolarity = ")
    with pytest.raises(pullup.PullupError, match="TOML"):
        pullup.read_table(broken)
    with pytest.raises(pullup.PullupError, match="no age table"):
        pullup.read_table(tmp_path / "absent.toml")


def test_table_with_mixed_signs_or_falling_ages_fails(tmp_path):
    text = HAND.read_text()
    mixed = tmp_path / "mixed.toml"
    mixed.write_text(text.replace("{ age = 16.0, delvto = 0.008", "{ age = 16.0, delvto = -0.008"))
    with pytest.raises(pullup.PullupError, match="sign"):
        pullup.read_table(mixed)
    falling = tmp_path / "falling.toml"
    falling.write_text(text.replace("{ age = 16.0,", "{ age = 0.5,"))
    with pytest.raises(pullup.PullupError, match="rise"):
        pullup.read_table(falling)


def test_reading_agrees_with_the_shift_stage_on_the_committed_table():
    ours, product = pullup.read_table(COMMITTED), shift.load_table(COMMITTED)
    assert set(ours) == set(product)
    for name, kind in ours.items():
        for age in (1e-8, 4e-5, 1e-3, 0.02, 0.7, 1.0, 3.0, 10.0, 15.0):
            delvto, mulu0 = pullup.kind_shift(kind, age)
            want = shift.interpolate(product[name], age)
            assert delvto == pytest.approx(want[0], rel=1e-12)
            assert mulu0 == pytest.approx(want[1], rel=1e-12)


def test_check_stays_apart_from_the_shift_stage():
    code = "import sys, tarnish.pullup; print('tarnish.shift' in sys.modules, 'tarnish.aged' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert result.stdout.split() == ["False", "False"]
    assert pullup.WRAPPER_PREFIX == aged.PREFIX


def test_ages_file_errors(tmp_path):
    path = tmp_path / "ages.csv"
    path.write_text("name,kind\nXa,nfet\n")
    with pytest.raises(pullup.PullupError, match="columns age"):
        pullup.read_ages(path)
    path.write_text("name,kind,age\nXa,nfet,old\n")
    with pytest.raises(pullup.PullupError, match="does not read"):
        pullup.read_ages(path)
    path.write_text("name,kind,age\nXa,nfet,1\nxa,nfet,2\n")
    with pytest.raises(pullup.PullupError, match="twice"):
        pullup.read_ages(path)
    with pytest.raises(pullup.PullupError, match="no Age file"):
        pullup.read_ages(tmp_path / "absent.csv")


def test_devices_at_age_zero_are_not_altered():
    rows = [{"name": "Xa", "kind": NMOS, "age": 0.0}, {"name": "Xb", "kind": PMOS, "age": 4.0}]
    found = pullup.shifted_devices(rows, pullup.read_table(HAND))
    assert [d["name"] for d in found] == ["Xb"]


# verdict

@pytest.mark.parametrize("aged, reference, passed", [
    # 0.1% of the 20 ns reference is 20 ps; 20.02001 and 19.98001 also tell it from 0.1% of the aged delay
    (20.0199e-9, 20e-9, True), (20.02001e-9, 20e-9, False),
    (19.98001e-9, 20e-9, True), (19.97999e-9, 20e-9, False),
    (51.9e-12, 50e-12, True), (52.1e-12, 50e-12, False),   # 2 ps on 50 ps, past 0.1% either way
    (48.1e-12, 50e-12, True), (47.9e-12, 50e-12, False),
])
def test_verdict_edges(aged, reference, passed):
    assert pullup.verdict(aged, reference)[0] is passed


def test_verdict_reports_signed_difference():
    ok, difference, share = pullup.verdict(21e-9, 20e-9)
    assert difference == pytest.approx(1e-9) and share == pytest.approx(0.05) and not ok
    ok, difference, share = pullup.verdict(19e-9, 20e-9)
    assert difference == pytest.approx(-1e-9) and share == pytest.approx(-0.05) and not ok


@pytest.mark.parametrize("aged, reference", [(math.nan, 1e-9), (1e-9, math.inf), (1e-9, 0.0), (None, 1e-9)])
def test_verdict_refuses_unusable_delays(aged, reference):
    with pytest.raises(pullup.PullupError):
        pullup.verdict(aged, reference)


# deck and log

def inverter_setting(farads=1e-12):
    thresholds = {"input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5,
                  "output_threshold_pct_rise": 0.5, "output_threshold_pct_fall": 0.5,
                  "slew_lower_threshold_pct_rise": 0.2, "slew_upper_threshold_pct_rise": 0.8,
                  "slew_lower_threshold_pct_fall": 0.2, "slew_upper_threshold_pct_fall": 0.8, "derate": 1.0}
    setting = {"cell": "pullup_inverter", "corner": "ff_eol10y", "process": "ff", "temp": -40.0,
               "ports": ["IN", "OUT", "VDD", "VSS"],
               "holds": {"VDD": 5.0, "VSS": 0.0}, "related": "IN", "output": "OUT", "slew": 0.5,
               "sense": "negative_unate", "input_rails": (0.0, 5.0), "output_rails": (0.0, 5.0),
               "thresholds": thresholds, "time_scale": 1e-9, "farads": farads}
    arc = {"id": "IN_to_OUT", "timing_sense": "negative_unate"}
    setting["run"] = characterise.transient(arc, "rise", 0.5, {"cell_rise": 2.0, "rise_transition": 4.0},
                                            setting, pullup.TAG)
    return setting


DEVICES = [{"name": "Xmn", "kind": NMOS, "delvto": 0.0125, "mulu0": 0.95},
           {"name": "Xmp", "kind": PMOS, "delvto": 0.0061, "mulu0": 1.07}]


@pytest.fixture
def cut(monkeypatch):
    monkeypatch.setattr(spice, "cut_models", lambda cell, corner: f".include {cell}_{corner}.spice\n")


def test_alter_block_reads_the_kit_delvto_and_adds(cut):
    alters = pullup.alter_entries(DEVICES)
    deck = pullup.render(inverter_setting(), CASES / "pullup_inverter.sp", alters, "alter block").splitlines()
    for device, inner in (("xmn", "msky130_fd_pr__nfet_g5v0d10v5"), ("xmp", "msky130_fd_pr__pfet_g5v0d10v5")):
        path = f"@m.xdut.{device}.{inner}"
        shift_ = next(d for d in DEVICES if d["name"].lower() == device)
        read = deck.index(f"let kd = {path}[delvto]")
        added = deck.index(f"alter {path}[delvto] = kd + {shift_['delvto']:g}")
        mobility = deck.index(f"alter {path}[mulu0] = {shift_['mulu0']:g}")
        assert read < added < mobility
        assert deck.index("tran " + inverter_setting()["run"]["tstep"] + " " + inverter_setting()["run"]["tstop"]
                          + " 0 " + inverter_setting()["run"]["tmax"]) > mobility
    assert sum(line.startswith("alter @m.") for line in deck) == 4


def test_deck_without_shifts_has_no_alter(cut):
    deck = pullup.render(inverter_setting(), CASES / "pullup_inverter.sp", [], "plain")
    assert deck.splitlines()[1] == ".include pullup_inverter_ff_eol10y.spice"
    assert "alter" not in deck and "let kd" not in deck


def run_log(setting, delay=2.5e-9, start=0.001, end=4.999, slew=None, alters=(), extra=""):
    run = setting["run"]
    slew = 0.5e-9 if slew is None else slew
    lines = [f"{run['delay']} = {delay!r}", f"{run['transition']} = 3e-09", f"{run['input_slew']} = {slew!r}",
             f"{run['start']} = {start!r}", f"{run['end']} = {end!r}"]
    for index, device in enumerate(alters):
        lines += [f"shift_delvto_{index} = {device['delvto']}", f"shift_mulu0_{index} = {device['mulu0']}"]
    return "\n".join(lines) + "\n" + extra


def test_read_run_gives_the_delay():
    setting = inverter_setting()
    alters = pullup.alter_entries(DEVICES)
    assert pullup.read_run(run_log(setting, alters=alters), setting, alters) == 2.5e-9


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("pullup_cell_rise = 2.5e-09\n", ""), "pullup_cell_rise was not printed"),
    (lambda log: log.replace("pullup_cell_rise = 2.5e-09", "pullup_cell_rise = 2.5e-09e"), "pullup_cell_rise"),
    (lambda log: log.replace("pullup_cell_rise = 2.5e-09", "pullup_cell_rise = nan"), "pullup_cell_rise"),
    (lambda log: log + "pullup_cell_rise = 3e-09\n", "exactly once"),
    (lambda log: "", "was not printed"),
])
def test_missing_or_garbled_log_fails(change, message):
    setting = inverter_setting()
    with pytest.raises(pullup.PullupError, match=message):
        pullup.read_run(change(run_log(setting)), setting, [])


def test_log_that_misses_the_rail_or_the_slew_fails():
    setting = inverter_setting()
    with pytest.raises(pullup.PullupError, match="rail to rail"):
        pullup.read_run(run_log(setting, end=4.0), setting, [])
    with pytest.raises(pullup.PullupError, match="rail to rail"):
        pullup.read_run(run_log(setting, start=0.6), setting, [])
    with pytest.raises(pullup.PullupError, match="input slew"):
        pullup.read_run(run_log(setting, slew=0.51e-9), setting, [])
    # the end level just inside and just past 1% of the 5 V swing
    assert pullup.read_run(run_log(setting, end=4.951), setting, []) == 2.5e-9
    with pytest.raises(pullup.PullupError, match="settle at its rail"):
        pullup.read_run(run_log(setting, end=4.949), setting, [])
    with pytest.raises(pullup.PullupError, match="positive"):
        pullup.read_run(run_log(setting, delay=-1e-10), setting, [])


def test_log_with_a_wrong_or_missing_alter_fails():
    setting = inverter_setting()
    alters = pullup.alter_entries(DEVICES)
    wrong = [dict(DEVICES[0]), dict(DEVICES[1], delvto=0.0061 - 0.003)]
    with pytest.raises(pullup.PullupError, match="Xmp: delvto moved"):
        pullup.read_run(run_log(setting, alters=wrong), setting, alters)
    with pytest.raises(pullup.PullupError, match="Xmp: shift_delvto_1"):
        pullup.read_run(run_log(setting, alters=alters[:1]), setting, alters)


# aged netlist against the alter list

AGED = """* TESTCELL aged
.subckt tarnish_aged__sky130_fd_pr__nfet_g5v0d10v5 d g s b dvth=0 mulu0=1
msky130_fd_pr__nfet_g5v0d10v5 d g s b nmodel l=1 w=1
.ends tarnish_aged__sky130_fd_pr__nfet_g5v0d10v5
.subckt TESTCELL A B VDD VSS
Xmn A B VSS VSS tarnish_aged__sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 dvth=0.0125 mulu0=0.95
Xmp A B VDD VDD
+ tarnish_aged__sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1 dvth=0.0061 mulu0=1.07
Xmq A B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1
.ends TESTCELL
"""


def test_repointed_devices_match_the_alter_list(tmp_path):
    path = tmp_path / "aged.sp"
    path.write_text(AGED)
    found = pullup.repointed_devices(path)
    assert found == {"xmn": NMOS, "xmp": PMOS}
    assert pullup.compare_devices(DEVICES, found) == []


def test_repointed_and_altered_sets_that_differ_fail(tmp_path):
    path = tmp_path / "aged.sp"
    path.write_text(AGED)
    found = pullup.repointed_devices(path)
    assert "re-pointed but not altered: xmp" in pullup.compare_devices(DEVICES[:1], found)[0]
    extra = DEVICES + [{"name": "Xmq", "kind": PMOS, "delvto": 0.001, "mulu0": 1.01}]
    assert "altered but not re-pointed: xmq" in pullup.compare_devices(extra, found)[0]
    swapped = [dict(DEVICES[0], kind=PMOS), DEVICES[1]]
    assert "wraps" in pullup.compare_devices(swapped, found)[0]
    with pytest.raises(pullup.PullupError, match="no aged netlist"):
        pullup.repointed_devices(tmp_path / "absent.sp")


# libraries

def test_kit_arc_without_a_pad_capacitance_fails(tmp_path):
    # the kit's ff library, read here and changed in a temporary copy: PAD's capacitance left out
    text = kit.kit_lib(pullup.CELL, "ff").read_text()
    changed = text.replace("capacitance : 1.047768;", "", 1)
    assert changed != text
    path = tmp_path / "nocap.lib"
    path.write_text(changed)
    with pytest.raises(pullup.PullupError, match="states no positive capacitance"):
        pullup.kit_arc(path)
    # a PAD capacitance above the largest index leaves no board load
    path.write_text(text.replace("capacitance : 1.047768;", "capacitance : 600.0;", 1))
    with pytest.raises(pullup.PullupError, match="below the kit's own pad capacitance"):
        pullup.kit_arc(path)


def test_gpiov2_setting_by_hand(tmp_path):
    netlist = tmp_path / "gpiov2.sp"
    netlist.write_text(f".subckt sky130_fd_io__top_gpiov2 {GPIOV2_PORTS}\n.ends\n")
    setting = pullup.gpiov2_setting(kit.kit_lib(pullup.CELL, "ff"), netlist)

    # the kit's ff table at 0.76 ns and its largest load: cell_rise 25.740484 ns, rise_transition 27.346983 ns
    run = setting["run"]
    ramp = 0.76 / 0.6
    assert float(run["t0"]) == pytest.approx(27.346983e-9, rel=1e-5)
    assert float(run["t1"]) - float(run["t0"]) == pytest.approx(ramp * 1e-9, rel=1e-4)
    stop = 27.346983 + ramp / 2 + 1.5 * 25.740484 + 5 * 27.346983
    assert float(run["tstop"]) == pytest.approx(stop * 1e-9, rel=1e-5)
    assert (run["input_edge"], run["output_edge"]) == ("rise", "rise")
    assert float(run["input_mid"]) == pytest.approx(0.975) and float(run["output_mid"]) == pytest.approx(2.75)
    # the kit's largest board load: its last index 551.048 pF less the 1.047768 pF it states on PAD
    assert setting["farads"] == pytest.approx(550.000232e-12, rel=1e-9, abs=0)
    holds = setting["holds"]
    assert (holds["OE_N"], holds["DM[2]"], holds["DM[1]"], holds["DM[0]"], holds["SLOW"]) == (0, 1.95, 1.95, 0, 0)
    assert holds["VDDIO"] == 5.5 and holds["VCCD"] == 1.95
    assert "OUT" not in holds and "PAD" not in holds and "IN" not in holds
    assert setting["temp"] == -40.0 and setting["process"] == "ff"


def test_missing_inputs_fail_the_check(root, capsys):
    assert pullup.main([]) == 1
    out = capsys.readouterr().out
    assert "pull-up check FAIL" in out and "is missing" in out


def test_age_file_without_a_device_fails(root, capsys):
    for name in ("ff_eol10y", "ff"):
        path = corners.netlist(name, "sky130_fd_io__top_gpiov2")
        path.parent.mkdir(parents=True)
        path.write_text("*\n")
    for path in (root / "build/age", root / "tests/cases"):
        path.mkdir(parents=True)
    (root / "build/age/sky130_fd_io__top_gpiov2.vddio5v0.csv").write_text("name,kind,age\n")
    (root / "tests/cases/age_table.toml").write_text(COMMITTED.read_text())
    assert pullup.main([]) == 1
    out = capsys.readouterr().out
    assert "pull-up check FAIL" in out and "vddio5v0.csv lists no device" in out


# ngspice

def inverter_delay(netlist, alters, folder):
    return pullup.simulate(inverter_setting(), netlist, alters, folder, "pull-up check test")


@pytest.mark.spice
def test_wrapper_and_alter_give_the_same_rise(root):
    fresh = corners.netlist("ff", "pullup_inverter")
    fresh.parent.mkdir(parents=True)
    fresh.write_text((CASES / "pullup_inverter.sp").read_text())
    models.write_cell("pullup_inverter", "ff")
    ages = CASES / "pullup_inverter_ages.csv"
    shifts = root / "shifts.csv"
    shift.write_shifts(ages, shifts, COMMITTED)
    wrapped = aged.write_aged("pullup_inverter", "ff", "ff_eol10y", shifts)

    devices = pullup.shifted_devices(pullup.read_ages(ages), pullup.read_table(COMMITTED))
    assert pullup.compare_devices(devices, pullup.repointed_devices(wrapped)) == []
    alters = pullup.alter_entries(devices)

    reference = inverter_delay(fresh, alters, root / "runs/altered")
    aged_delay = inverter_delay(wrapped, [], root / "runs/aged")
    assert aged_delay == pytest.approx(reference, rel=1e-4)

    # the PMOS given the NMOS shift of its Age, as the planted fault does
    nmos = pullup.read_table(COMMITTED)[NMOS.lower()]
    wrong = [dict(d) for d in devices]
    pmos = next(d for d in wrong if d["kind"] == PMOS)
    pmos["delvto"], pmos["mulu0"] = pullup.kind_shift(nmos, 3.0)
    other = inverter_delay(fresh, pullup.alter_entries(wrong), root / "runs/wrong")
    assert abs(other / reference - 1) > 0.05
