import csv
import math
import tomllib
from pathlib import Path

import pytest

from tarnish import corners, envelope, models, netlist, spice, stress

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
PROFILE = CASES / "stress_profile.toml"
TABLE = CASES / "stress_age_table.toml"
YEAR = 365.25 * 86400.0


def envelope_data(cell):
    with (CASES / "stress_envelopes.toml").open("rb") as handle:
        return tomllib.load(handle)[cell]


def prepare_cell(cell):
    flat = netlist.flatten(cell, (CASES / "stress_cells.spice").read_text())
    lines = [netlist.device_line(d) for d in flat.devices]
    netlist.write_netlist(corners.netlist("tt", cell), cell, flat, flat.top.ports, lines)
    netlist.write_devices(corners.devices(cell), flat.devices)
    models.write_cell(cell, "tt")
    return flat


def close(value, expected, bound=0.01):
    return abs(value - expected) <= bound * abs(expected)


# profile

def test_default_profile_states_the_xres4v2_use():
    profile = stress.load_profile(ROOT / "profiles" / "eol10y.toml")
    assert profile.lifetime_s == pytest.approx(10 * YEAR)
    assert profile.corners == ["tt"]
    assert profile.use_class("vddio3v3").corners == ("tt", "ss")
    assert profile.use_class("vddio3v3").vddio == 3.3
    assert profile.use_class("vddio5v0").corners == ("ff",)
    assert profile.use_class("vddio5v0").vddio == 5.0
    pad = profile.pad("sky130_fd_io__top_xres4v2")
    assert pad.levels["INP_SEL_H"] == 0
    assert pad.idle[0].levels == {"PAD": 1}
    assert pad.idle[0].share == pytest.approx(1 - pad.active_fraction)


def write_profile(tmp_path, text):
    path = tmp_path / "profile.toml"
    path.write_text(text)
    return path


BASE_PROFILE = """
name = "p"
lifetime_years = 1
cells = ["c"]
corners = ["tt"]
[use_class.u]
corners = ["tt"]
process = "tt"
temperature_c = 25
supplies = {{ vccd = 1.8, vddio = 3.3 }}
[pad.c]
signal = "IN"
asserted_level = 0
asserted_share = 0.5
toggle_rate_hz = 1e6
active_fraction = {active}
edge_s = {edge}
source_ohm = 10
levels = {{ EN = 0 }}
stress = {{ settle_s = 0, cycles = 1, max_step_s = 1e-9, reltol = 1e-4 }}
{idle}
"""


def profile_text(active=0.25, edge=1e-9, idle='idle = [{ name = "rest", levels = { IN = 1 } }]'):
    return BASE_PROFILE.format(active=active, edge=edge, idle=idle)


def test_idle_state_without_share_takes_the_rest(tmp_path):
    pad = stress.load_profile(write_profile(tmp_path, profile_text())).pad("c")
    assert pad.idle[0].share == pytest.approx(0.75)


def test_shares_past_the_lifetime_fail(tmp_path):
    idle = 'idle = [{ name = "a", share = 0.5, levels = { IN = 1 } }, { name = "b", share = 0.26, levels = { IN = 0 } }]'
    with pytest.raises(stress.StressError, match="add up"):
        stress.load_profile(write_profile(tmp_path, profile_text(idle=idle)))
    idle = 'idle = [{ name = "a", share = 0.5, levels = { IN = 1 } }, { name = "b", share = 0.25, levels = { IN = 0 } }]'
    pad = stress.load_profile(write_profile(tmp_path, profile_text(idle=idle))).pad("c")
    assert [s.share for s in pad.idle] == [0.5, 0.25]


def test_two_idle_states_without_share_fail(tmp_path):
    idle = 'idle = [{ name = "a", levels = { IN = 1 } }, { name = "b", levels = { IN = 0 } }]'
    with pytest.raises(stress.StressError, match="leave out their share"):
        stress.load_profile(write_profile(tmp_path, profile_text(idle=idle)))


def test_idle_state_must_give_the_use_signal(tmp_path):
    with pytest.raises(stress.StressError, match="no level for IN"):
        stress.load_profile(write_profile(tmp_path, profile_text(idle='idle = [{ name = "a", levels = { EN = 1 } }]')))


def test_idle_level_of_an_undriven_pin_fails(tmp_path):
    idle = 'idle = [{ name = "a", levels = { IN = 1, OUT = 1 } }]'
    with pytest.raises(stress.StressError, match="OUT is not driven"):
        stress.load_profile(write_profile(tmp_path, profile_text(idle=idle)))


def test_edge_longer_than_a_half_cycle_fails(tmp_path):
    stress.load_profile(write_profile(tmp_path, profile_text(edge=0.49e-6)))
    with pytest.raises(stress.StressError, match="does not fit"):
        stress.load_profile(write_profile(tmp_path, profile_text(edge=0.5e-6)))


def test_active_fraction_above_one_fails(tmp_path):
    with pytest.raises(stress.StressError, match="active_fraction"):
        stress.load_profile(write_profile(tmp_path, profile_text(active=1.01)))


def test_missing_profile_fails(tmp_path):
    with pytest.raises(stress.StressError, match="no mission profile"):
        stress.load_profile(tmp_path / "none.toml")


# age table

def test_age_table_reads_kinds_and_acceleration():
    table = stress.load_age_table(TABLE)
    nfet = table["sky130_fd_pr__nfet_g5v0d10v5"]
    assert nfet.vds == 3.6
    assert table["sky130_fd_pr__pfet_g5v0d10v5"].vds == 3.6
    assert nfet.acceleration(3.6) == 1.0
    assert nfet.acceleration(-3.6) == 1.0
    assert nfet.acceleration(1.8) == pytest.approx(math.exp(-40.0 * (1 / 1.8 - 1 / 3.6)))
    assert nfet.acceleration(5.0) > 1.0
    assert nfet.acceleration(0.0) == 0.0
    assert nfet.lifetime(1.8) == pytest.approx(nfet.lifetime_s / math.exp(-40.0 * (1 / 1.8 - 1 / 3.6)))


def test_age_table_unknown_law_fails(tmp_path):
    text = TABLE.read_text().replace("exponential_inverse_vds", "power_vds", 1)
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(stress.StressError, match="unknown acceleration law"):
        stress.load_age_table(path)


def test_unlisted_kind_fails():
    table = stress.load_age_table(TABLE)
    with pytest.raises(stress.StressError, match="does not list"):
        stress.kind_of(table, "sky130_fd_pr__nfet_01v8_lvt")


# methods

@pytest.mark.parametrize("polarity, isub, ig, method", [
    ("n", True, True, "equation 4"),
    ("n", True, False, "equation 4"),
    ("n", False, True, "equation 16"),
    ("n", False, False, "equation 16"),
    ("p", True, True, "equation 6"),
    ("p", True, False, "equation 6, W_g = 0"),
    ("p", False, True, "equation 5"),
    ("p", False, False, "equation 17"),
])
def test_method_table(polarity, isub, ig, method):
    assert stress.choose_method(polarity, isub, ig) == method


def fake_entry(name, method="equation 4", polarity="n"):
    kind = stress.Kind(name="sky130_fd_pr__nfet_g5v0d10v5", polarity=polarity, exponent=3.0, vgs=1.8, vds=3.6,
                       lifetime_s=1e7, law="exponential_inverse_vds", b_v=40.0)
    fet = stress.Fet(name=name, kind=kind.name, polarity=polarity, nodes=["d", "g", "s", "b"], params={},
                     w=2.0, l=0.5, nf=1, multiplier=2.0)
    return stress.Entry(fet=fet, kind=kind, method=method, h=1e-3, key=name.lower(), path=f"m.{name.lower()}.m")


def test_gate_current_methods_stop_the_stage():
    entry = fake_entry("XA", polarity="p")
    reference = stress.Reference(*entry.fet.geometry, label="g1", method="equation 5")
    with pytest.raises(stress.StressError, match="gate current"):
        stress.entries([entry.fet], {entry.fet.geometry: reference}, {entry.fet.kind: entry.kind})


def test_project_age_table_loads():
    table = stress.load_age_table(ROOT / "tests" / "cases" / "age_table.toml")
    for kind in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_05v0_nvt",
                 "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"):
        assert table[kind].acceleration(table[kind].vds) == 1.0


# H from the geometry deck

def geometry_log(ids, isub, ig=0.0, skip=""):
    lines = [f"{name}_g1 = {value}" for name, value in (("ids", ids), ("isub", isub), ("ig", ig)) if name != skip]
    return "\n".join(lines) + "\n"


def test_h_puts_age_one_at_the_dc_lifetime_for_any_multiplier():
    entry = fake_entry("XA")
    fet, kind = entry.fet, entry.kind
    found = stress.read_geometry(geometry_log(1e-3, 2e-6), [fet], {fet.kind: kind})
    reference = found[fet.geometry]
    assert reference.method == "equation 4"
    assert reference.h == pytest.approx(1e-3 / 2.0 * (2e-3) ** 3 * kind.lifetime_s)
    # the stress deck sees the currents of all m = 2 copies and counts W = w * m
    entry.h = reference.h
    rate = stress.dc_rate(entry, ids=2 * 1e-3, isub=2 * 2e-6)
    assert rate * kind.lifetime_s == pytest.approx(1.0, rel=1e-12)


def test_geometry_without_substrate_current_takes_the_window_method():
    entry = fake_entry("XA")
    found = stress.read_geometry(geometry_log(1e-3, 0.0), [entry.fet], {entry.fet.kind: entry.kind})
    assert found[entry.fet.geometry].method == "equation 16"


def test_geometry_without_current_fails():
    entry = fake_entry("XA")
    with pytest.raises(stress.StressError, match="no current"):
        stress.read_geometry(geometry_log(0.0, 0.0), [entry.fet], {entry.fet.kind: entry.kind})


def test_geometry_log_missing_a_line_fails():
    entry = fake_entry("XA")
    with pytest.raises(stress.StressError, match="no isub_g1"):
        stress.read_geometry(geometry_log(1e-3, 2e-6, skip="isub"), [entry.fet], {entry.fet.kind: entry.kind})


# log reading

def stress_log(names, skip=None):
    lines = ["points = 1000"]
    for name in names:
        if name != skip:
            lines.append(f"age_{name.lower()} = 1.5e-12")
        lines.append(f"vmax_{name.lower()} = 3.3")
    return "\n".join(lines) + "\n"


def test_full_log_reads():
    items = [fake_entry("XA"), fake_entry("XB")]
    results = stress.read_stress(stress_log(["XA", "XB"]), items, [])
    assert [r.per_cycle for r in results] == [1.5e-12, 1.5e-12]


def test_log_missing_one_age_line_fails():
    items = [fake_entry("XA"), fake_entry("XB"), fake_entry("XC")]
    with pytest.raises(stress.StressError, match="2 Age lines .* 3 devices"):
        stress.read_stress(stress_log(["XA", "XB", "XC"], skip="XB"), items, [])


def test_garbled_age_line_fails():
    items = [fake_entry("XA"), fake_entry("XB")]
    log = stress_log(["XA", "XB"]).replace("age_xb = 1.5e-12", "age_xb = nan")
    with pytest.raises(stress.StressError):
        stress.read_stress(log, items, [])


def test_repeated_age_line_fails():
    items = [fake_entry("XA"), fake_entry("XB")]
    log = stress_log(["XA", "XB"]).replace("age_xb = 1.5e-12", "age_xa = 1.5e-12")
    with pytest.raises(stress.StressError):
        stress.read_stress(log, items, [])


def test_missing_vector_warning_fails():
    items = [fake_entry("XA")]
    log = stress_log(["XA"]) + "Warning from checkvalid: vector @m.xa.m[id] is not available or has zero length.\n"
    with pytest.raises(stress.StressError, match="does not have"):
        stress.read_stress(log, items, [])


# rates at a DC point

def test_equation_4_rate_with_zero_current_is_zero():
    entry = fake_entry("XA")
    assert stress.dc_rate(entry, ids=0.0, isub=0.0) == 0.0
    assert stress.dc_rate(entry, ids=1e-3, isub=0.0) == 0.0
    expected = (1e-8) ** 3 * (1e-3) ** -2 / (2.0 * 1 * 2.0 * 1e-3)
    assert stress.dc_rate(entry, ids=1e-3, isub=1e-8) == pytest.approx(expected, rel=1e-12)
    assert stress.dc_rate(entry, ids=-1e-3, isub=-1e-8) == pytest.approx(expected, rel=1e-12)


def test_width_counts_every_finger_once():
    entry = fake_entry("XA")
    entry.fet.nf = 2
    assert entry.fet.width == pytest.approx(2.0 * 2.0)
    assert entry.wh == pytest.approx(2.0 * 2.0 * 1e-3)


def test_equation_16_gate_window_edges():
    # at a DC point the AC factor 8 does not apply
    entry = fake_entry("XA", method="equation 16")
    rate = math.exp(-40.0 * (1 / 3.0 - 1 / 3.6)) / 1e7
    assert stress.dc_rate(entry, vgs=1.301, vds=3.0, vth=1.0) == pytest.approx(rate)
    assert stress.dc_rate(entry, vgs=1.299, vds=3.0, vth=1.0) == 0.0
    assert stress.dc_rate(entry, vgs=1.5, vds=0.0, vth=1.0) == 0.0
    # reverse conduction: the gate counts from the terminal at the lower voltage
    assert stress.dc_rate(entry, vgs=-1.5, vds=-3.0, vth=1.0) == pytest.approx(rate)


def test_equation_17_gate_window_edges():
    entry = fake_entry("XA", method="equation 17", polarity="p")
    rate = 1.0 * math.exp(-40.0 * (1 / 3.0 - 1 / 3.6)) / 1e7
    assert stress.dc_rate(entry, vgs=0.999, vds=3.0, vth=1.0) == 0.0
    assert stress.dc_rate(entry, vgs=1.001, vds=3.0, vth=1.0) == pytest.approx(rate)
    assert stress.dc_rate(entry, vgs=2.499, vds=3.0, vth=1.0) == pytest.approx(rate)
    assert stress.dc_rate(entry, vgs=2.501, vds=3.0, vth=1.0) == 0.0


@pytest.mark.parametrize("method, polarity, vth", [("equation 16", "n", 0.7), ("equation 17", "p", 1.0)])
def test_window_device_idle_at_its_reference_reaches_age_one(method, polarity, vth):
    entry = fake_entry("XA", method=method, polarity=polarity)
    kind = entry.kind
    rate = stress.dc_rate(entry, vgs=kind.vgs, vds=kind.vds, vth=vth)
    profile = stress.Profile(name="p", lifetime_s=kind.lifetime_s, cells=[], corners=[], use_classes={}, pads={})
    pad = stress.PadUse(cell="c", signal="IN", asserted_level=0, asserted_share=0.5, toggle_rate=10.0,
                        active_fraction=0.0, edge=1e-3, source_ohm=1.0, levels={}, loads={},
                        idle=[stress.IdleState("held", 1.0, {})], settle=0.0, cycles=1, max_step=1e-3, reltol=1e-4)
    result = stress.DeviceAge(entry=entry, per_cycle=0.0, max_vds=kind.vds, idle_rates=[rate])
    stress.end_of_life([result], profile, pad)
    assert close(result.age, 1.0)


def test_ten_years_reach_the_fault_only_in_the_vddio5v0_class():
    # The NMOS-on-PMOS fault needs Ages near 1 to move the pull-up delay past its bound. Ten years
    # of DC stress at the class's VDDIO, from the project's own age table and profile:
    profile = stress.load_profile(ROOT / "profiles" / "eol10y.toml")
    table = stress.load_age_table(ROOT / "tests" / "cases" / "age_table.toml")
    for name in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"):
        kind = table[name]
        low = profile.lifetime_s / kind.lifetime(profile.use_class("vddio3v3").vddio)
        high = profile.lifetime_s / kind.lifetime(profile.use_class("vddio5v0").vddio)
        assert low < 1e-5
        assert high > 1.0
    pfet = table["sky130_fd_pr__pfet_g5v0d10v5"]
    assert profile.lifetime_s / pfet.lifetime(3.3) == pytest.approx(6.7e-8, rel=0.05)
    assert profile.lifetime_s / pfet.lifetime(5.0) == pytest.approx(2.97, rel=0.01)


def test_end_of_life_adds_active_and_idle():
    profile = stress.Profile(name="p", lifetime_s=1000.0, cells=[], corners=[], use_classes={}, pads={})
    pad = stress.PadUse(cell="c", signal="IN", asserted_level=0, asserted_share=0.5, toggle_rate=10.0,
                        active_fraction=0.1, edge=1e-3, source_ohm=1.0, levels={}, loads={},
                        idle=[stress.IdleState("a", 0.6, {}), stress.IdleState("b", 0.3, {})],
                        settle=0.0, cycles=1, max_step=1e-3, reltol=1e-4)
    result = stress.DeviceAge(entry=fake_entry("XA"), per_cycle=2e-6, max_vds=3.3, idle_rates=[1e-5, 4e-5])
    stress.end_of_life([result], profile, pad)
    assert result.active == pytest.approx(1000.0 * 10.0 * 0.1 * 2e-6)
    assert result.idle == pytest.approx(0.6 * 1000.0 * 1e-5 + 0.3 * 1000.0 * 4e-5)


def test_largest_ages_in_either_order():
    results = [stress.DeviceAge(entry=fake_entry(f"X{i}"), per_cycle=0.0, max_vds=1.0, active=float(i))
               for i in range(12)]
    expected = [f"X{i}" for i in range(11, 1, -1)]
    assert [r.entry.fet.name for r in stress.largest(results)] == expected
    assert [r.entry.fet.name for r in stress.largest(results[::-1])] == expected


# deck connections

def test_port_without_a_role_fails():
    env = envelope.Envelope(envelope_data("tarnish_stress_cell"), corners.corner("tt"))
    pad = stress.load_profile(PROFILE).pad("tarnish_stress_cell")
    ports = ["IN", "EN", "OUT", "VG", "VGH", "VD", "VDD", "VSS"]
    stress.connections(ports, env, pad)
    with pytest.raises(stress.StressError, match="no role .* for SPARE"):
        stress.connections(ports + ["SPARE"], env, pad)


def test_pin_in_two_roles_fails():
    data = envelope_data("tarnish_stress_cell")
    data["straps"] = {"VG": 1.8}
    env = envelope.Envelope(data, corners.corner("tt"))
    pad = stress.load_profile(PROFILE).pad("tarnish_stress_cell")
    with pytest.raises(stress.StressError, match="VG is both"):
        stress.connections(["IN", "EN", "OUT", "VG", "VGH", "VD", "VDD", "VSS"], env, pad)


def test_netlist_and_device_list_must_agree(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    cell = "tarnish_stress_cell"
    prepare_cell(cell)
    path = corners.devices(cell)
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(stress.StressError, match="FETs"):
        stress.read_fets(corners.netlist("tt", cell), path)


def test_pad_waveform_asserts_in_the_middle_of_each_cycle():
    pad = stress.load_profile(PROFILE).pad("tarnish_stress_cell")
    points = stress.pad_waveform(pad, 3.3)
    window = stress.timing(pad)
    assert window.start == pytest.approx(0.2e-6 + 1e-6)
    assert window.stop == pytest.approx(0.2e-6 + 2e-6)
    falls = [t for (t, v), (_, before) in zip(points[1:], points) if v == 0 and before == 3.3]
    assert falls == pytest.approx([0.2e-6 + 0.25e-6 + 1e-9, 0.2e-6 + 1.25e-6 + 1e-9])


# ngspice runs

@pytest.fixture(scope="module")
def stressed(tmp_path_factory):
    root = tmp_path_factory.mktemp("stress")
    cell = "tarnish_stress_cell"
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("TARNISH_ROOT", str(root))
        prepare_cell(cell)
        outcome = stress.run(cell, "test", PROFILE, TABLE, envelope_data=envelope_data(cell))
        log = (outcome.folder / "stress" / "stress.log").read_text()
        rows = list(csv.DictReader(outcome.csv_path.open()))
        summary = outcome.summary_path.read_text()
    return outcome, {r.entry.fet.name: r for r in outcome.results}, spice.values(log), rows, summary


@pytest.mark.spice
def test_bracket_names_keep_their_age(stressed):
    outcome, ages, _, rows, _ = stressed
    assert len(outcome.results) == 15
    assert {"XN_1_", "XP_1_"} <= set(ages)
    assert ages["XN_1_"].per_cycle > 0 and ages["XP_1_"].per_cycle > 0
    assert ages["XP_1_"].entry.method == "equation 6, W_g = 0"
    assert [row["name"] for row in rows] == [r.entry.fet.name for r in outcome.results]


@pytest.mark.spice
def test_drain_tied_to_source_ages_nothing(stressed):
    _, ages, _, rows, _ = stressed
    device = ages["XDS"]
    assert device.max_vds == 0.0
    assert device.age == 0.0
    assert next(row for row in rows if row["name"] == "XDS")["age"] == "0.000000e+00"


@pytest.mark.spice
def test_one_line_with_m4_equals_four_lines_with_m1(stressed):
    _, ages, _, _, _ = stressed
    one = ages["XM4"]
    for name in ("XA", "XB", "XC", "XD"):
        assert ages[name].per_cycle == pytest.approx(one.per_cycle, rel=1e-5)
        assert ages[name].age == pytest.approx(one.age, rel=1e-5)


@pytest.mark.spice
def test_both_lengths_reach_age_one_at_the_dc_lifetime(stressed):
    outcome, ages, _, _, _ = stressed
    short, long = (r for r in outcome.references.values() if r.w == 5 and r.l in (0.8, 1.0))
    # the case is only a test when the two bins give clearly different substrate current
    ratio = (long.isub / long.ids) / (short.isub / short.ids)
    assert ratio > 2 or ratio < 0.5
    assert close(ages["XL08"].age, 1.0)
    assert close(ages["XL10"].age, 1.0)


@pytest.mark.spice
def test_equation_4_under_dc_bias_matches_the_hand_formula(stressed):
    outcome, ages, values, _, _ = stressed
    table = stress.load_age_table(TABLE)
    kind = table["sky130_fd_pr__nfet_g5v0d10v5"]
    period = 1e-6

    # at the reference bias one cycle is one cycle's share of the DC lifetime
    assert close(ages["XL08"].per_cycle, period / kind.lifetime_s)
    assert close(ages["XL10"].per_cycle, period / kind.lifetime_s)

    # elsewhere: T Isub^m Ids^(1-m) / (W H), currents from the operating point at the same bias
    ids, isub = values["i1_ids_xm4"][0], values["i1_isub_xm4"][0]
    reference = next(r for r in outcome.references.values() if r.w == 3 and r.l == 0.5)
    h = reference.ids / 3.0 * (reference.isub / reference.ids) ** 3 * kind.lifetime_s
    hand = period * isub ** 3 * ids ** -2 / (3.0 * 4 * h)
    assert close(ages["XM4"].per_cycle, hand)


@pytest.mark.spice
def test_equal_width_with_two_fingers_gets_the_same_h(stressed):
    outcome, ages, _, _, _ = stressed
    one, two = (next(r for r in outcome.references.values() if r.w == 10 and r.nf == nf) for nf in (1, 2))
    assert one.h == pytest.approx(two.h, rel=0.05)
    assert close(ages["XNF1"].age, 1.0)
    assert close(ages["XNF2"].age, 1.0)


@pytest.mark.spice
def test_pmos_under_dc_bias_matches_the_hand_formula(stressed):
    outcome, ages, values, _, _ = stressed
    kind = stress.load_age_table(TABLE)["sky130_fd_pr__pfet_g5v0d10v5"]
    period = 1e-6

    # ngspice reports a PMOS's Vds in the NMOS sense, source less drain, so it is positive here; the
    # drain and source resistances of the model take about 0.5% of the 3.6 V
    assert values["i1_vds_xpref"][0] == pytest.approx(kind.vds, rel=0.01)
    assert values["i1_vds_xplow"][0] == pytest.approx(kind.vds, rel=0.01)

    # at the reference bias one cycle is one cycle's share of the DC lifetime
    assert ages["XPREF"].entry.method == "equation 6, W_g = 0"
    assert close(ages["XPREF"].per_cycle, period / kind.lifetime_s)

    # equation 6 with W_g = 0 at a second bias, against the reference device's own operating point:
    # Age per cycle = T (Isub / Isub_ref)^m (Ids / Ids_ref)^(1-m) / tau, same geometry
    ids, isub = values["i1_ids_xplow"][0], values["i1_isub_xplow"][0]
    ids_ref, isub_ref = values["i1_ids_xpref"][0], values["i1_isub_xpref"][0]
    hand = period * (isub / isub_ref) ** 3 * (ids / ids_ref) ** -2 / kind.lifetime_s
    assert ids < 0.9 * ids_ref
    assert close(ages["XPLOW"].per_cycle, hand)


@pytest.mark.spice
def test_device_that_conducts_only_when_idle_still_ages(stressed):
    _, ages, _, _, _ = stressed
    device = ages["XIDLE"]
    assert device.active < 1e-6 * device.idle
    # EN high puts it at the reference stress for the idle share of a lifetime equal to the DC lifetime
    assert close(device.idle, 0.75)


@pytest.mark.spice
def test_summary_names_methods_and_memory(stressed):
    _, _, _, _, summary = stressed
    assert "| equation 4 | 12 |" in summary
    assert "| equation 6, W_g = 0 | 3 |" in summary
    assert "Peak resident memory, measured" in summary


def forced_window_run(cell, forced):
    """Stress deck of a small cell whose devices take the window method named in forced."""
    table = stress.load_age_table(TABLE)
    prepare_cell(cell)
    profile = stress.load_profile(PROFILE)
    use, pad = profile.use_class("test"), profile.pad(cell)
    fets = stress.read_fets(corners.netlist("tt", cell), corners.devices(cell))
    found = {f.geometry: stress.Reference(*f.geometry, label=f.name, method=forced[f.name]) for f in fets}
    items = stress.entries(fets, found, table, instance="xpad")
    env = envelope.Envelope(envelope_data(cell), use)
    path = corners.netlist("tt", cell)
    deck = stress.stress_deck(cell, path.resolve(), netlist.subckt_ports(path, cell), env, use, pad, items)
    log = spice.run(deck, corners.runs("stress") / cell, "stress")
    return table, pad, {r.entry.fet.name: r for r in stress.read_stress(log, items, pad.idle)}


@pytest.fixture(scope="module")
def windows(tmp_path_factory):
    # the models give Isub, so the window methods are set by name
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("TARNISH_ROOT", str(tmp_path_factory.mktemp("windows")))
        return forced_window_run("tarnish_window_cell",
                                 {"XFULL": "equation 16", "XHALF": "equation 16", "XP17": "equation 17"})


@pytest.mark.spice
def test_equation_16_window_and_age_on_a_known_waveform(windows):
    table, pad, ages = windows
    kind = table["sky130_fd_pr__nfet_g5v0d10v5"]
    # IN sits above 90% of its swing for the released part of the cycle less 0.8 of one edge
    known = (1 - pad.asserted_share) * pad.period - 0.8 * pad.edge
    device = ages["XFULL"]
    assert close(device.window, known)
    # 8 x the window is past the cycle here, so the device ages as if held in its window all cycle
    assert 8 * known > pad.period
    hand = pad.period * math.exp(-kind.b_v * (1 / device.max_vds - 1 / kind.vds)) / kind.lifetime_s
    assert close(device.per_cycle, hand)


@pytest.mark.spice
def test_equation_17_window_and_age_on_a_known_waveform(windows):
    table, pad, ages = windows
    kind = table["sky130_fd_pr__pfet_g5v0d10v5"]
    known = pad.asserted_share * pad.period - 0.8 * pad.edge
    device = ages["XP17"]
    assert close(device.window, known)
    hand = known * math.exp(-kind.b_v * (1 / device.max_vds - 1 / kind.vds)) / kind.lifetime_s
    assert close(device.per_cycle, hand)


@pytest.mark.spice
def test_window_age_follows_the_stress_voltage(windows):
    table, pad, ages = windows
    kind = table["sky130_fd_pr__nfet_g5v0d10v5"]
    full, half = ages["XFULL"], ages["XHALF"]
    assert close(half.max_vds, full.max_vds / 2, 0.02)
    assert close(half.window, full.window)
    law = math.exp(-kind.b_v * (1 / half.max_vds - 1 / full.max_vds))
    assert close(half.per_cycle / full.per_cycle, law)
    assert half.per_cycle < 1e-3 * full.per_cycle



@pytest.mark.spice
@pytest.mark.parametrize("cell, device, kind_name, expected", [
    ("tarnish_duty_n_cell", "XN16", "sky130_fd_pr__nfet_g5v0d10v5", 28.0),
    ("tarnish_duty_p_cell", "XP17", "sky130_fd_pr__pfet_g5v0d10v5", 350.0),
])
def test_duty_factor_rule_gives_the_papers_lifetime_ratios(tmp_path, monkeypatch, cell, device, kind_name, expected):
    # windows of 1/(8 x 28) and 1/350 of the cycle give NDF = 28 and PDF = 350, the AC over DC
    # lifetime ratios of the ring oscillator in the paper's duty factor rule
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    method = "equation 16" if device == "XN16" else "equation 17"
    table, pad, ages = forced_window_run(cell, {device: method})
    result = ages[device]
    weight = 8 if method == "equation 16" else 1
    assert close(result.window * weight * expected, pad.period)
    kind = table[kind_name]
    ratio = (pad.period / result.per_cycle) / kind.lifetime(result.max_vds)
    assert close(ratio, expected)


@pytest.mark.spice
def test_stress_deck_runs_with_bus_ports(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    cell = "tarnish_bracket_cell"
    prepare_cell(cell)
    outcome = stress.run(cell, "test", PROFILE, TABLE, envelope_data=envelope_data(cell))
    deck = (outcome.folder / "stress" / "stress.sp").read_text()
    control = deck[deck.index(".control"):]
    assert "[2]" not in control and "<1>" not in control
    assert "alter @v_dm_2[dc] = 0" in control
    ages = {r.entry.fet.name: r for r in outcome.results}
    assert set(ages) == {"XN", "XP"}
    # the pull-down sees the loaded output swing while DM[2] toggles, and the idle state was set
    assert ages["XN"].max_vds > 3.0 and ages["XN"].active > 0
    assert len(ages["XN"].idle_rates) == 1
