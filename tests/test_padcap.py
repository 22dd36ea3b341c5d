import re
import shutil
from pathlib import Path

import pytest

from tarnish import padcap

CASES = Path(__file__).parent / "cases"


def approx(expected, rel=1e-6):
    # pytest.approx also passes anything within 1e-12 absolute, which is a whole picofarad here
    return pytest.approx(expected, rel=rel, abs=0)


# tests/cases/padcap_cell.sp: 1 pF beside a junction of cjo 0.5 pF, vj 0.8 V, m 0.5, reverse-biased by
# PAD. The bench runs at the model's own 27 C, so the junction keeps these values.
LINEAR_F = 1e-12
CJO_F, VJ, GRADING = 0.5e-12, 0.8, 0.5
SWING = 3.3


def junction_charge(volts):
    return CJO_F * VJ / (1 - GRADING) * (1 + volts / VJ) ** (1 - GRADING)


def by_hand_small_signal(volts):
    return LINEAR_F + CJO_F / (1 + volts / VJ) ** GRADING


def by_hand_swing(start, end):
    return LINEAR_F + (junction_charge(end) - junction_charge(start)) / (end - start)


def cell_bench(cell="padcap_cell"):
    return padcap.Bench(cell=cell, netlist=str((CASES / f"{cell}.sp").resolve()),
                        models="* models are in the cell", temp=27.0, ports=["PAD", "EN", "VDD", "VSS"],
                        supplies={"VDD": SWING, "VSS": 0.0}, held={"EN": 0.0}, pad="PAD", low=0.0, high=SWING,
                        ramp=10e-9, title=f"{cell} PAD capacitance")


@pytest.fixture(scope="module")
def cell_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("padcap")
    bench = cell_bench()
    result = padcap.measure(bench, folder)
    return bench, result, (folder / "padcap.log").read_text()


# hand check on a small deck

def test_small_signal_equals_the_hand_value_at_every_bias(cell_run):
    _, result, _ = cell_run
    rows = result["small_signal"]
    assert [row["volts"] for row in rows] == approx([0.0, 0.825, 1.65, 2.475, 3.3])
    for row in rows:
        assert row["farads"] == approx(by_hand_small_signal(row["volts"]), rel=1e-4)
        assert row["check"] == approx(row["farads"], rel=1e-4)
    # 1 pF plus 0.5 pF / sqrt(1 + 1.65 / 0.8) = 1.285714 pF
    assert rows[2]["farads"] == approx(1.285714e-12, rel=1e-3)


def test_band_and_full_swing_equal_the_hand_value_on_both_edges(cell_run):
    _, result, _ = cell_run
    band = by_hand_swing(0.2 * SWING, 0.8 * SWING)
    full = by_hand_swing(0.0, SWING)
    assert band == approx(1.292007e-12, rel=1e-5)
    for edge in ("rise", "fall", "mean"):
        assert result["band"][edge] == approx(band, rel=0.002)
        assert result["full"][edge] == approx(full, rel=0.002)


def test_band_takes_off_the_static_current_of_a_leak(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not on PATH")
    result = padcap.measure(cell_bench("padcap_leaky"), tmp_path)
    # the 200 kohm leak carries 49.5 fC over the band, 1.9% of its charge, and its current is linear
    # in the voltage, so the operating points at the band's ends take it off exactly
    band = by_hand_swing(0.2 * SWING, 0.8 * SWING)
    for edge in ("rise", "fall"):
        assert result["band"][edge] == approx(band, rel=0.002)
    assert result["small_signal"][2]["farads"] == approx(by_hand_small_signal(1.65), rel=1e-4)


def test_run_counts_time_points_and_cpu(cell_run):
    _, result, _ = cell_run
    assert result["timepoints"] > 0 and result["iterations"] >= result["timepoints"]
    assert result["cpu_s"] >= 0


# log values that are missing, garbled or wrong

def altered(log, key, replace):
    pattern = re.compile(rf"^\s*{key}\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
    assert len(pattern.findall(log)) == 1, key
    return pattern.sub(replace, log)


@pytest.mark.parametrize("key, replace, message", [
    ("bias2_high", "", "bias2_high was printed 0 times"),
    ("bias2_high", "bias2_high = 1.2.3e-12", "bias2_high was printed 0 times"),
    ("bias2_high", "bias2_high = 1.2e-12\nbias2_high = 1.2e-12", "bias2_high was printed 2 times"),
    ("bias2_low", "bias2_low = 2.57e-12", "differ by more than"),
    ("bias2_high", "bias2_high = -1.285e-12", "not positive"),
    ("bias2_high_hz", "bias2_high_hz = 1.000000e+07", "not 1e+06 Hz"),
    ("bias1_volts", "bias1_volts = 0.9", "not 0.825 V"),
    ("pad_rise_band_charge", "", "pad_rise_band_charge was printed 0 times"),
    ("pad_rise_band_charge", "pad_rise_band_charge = 2.0e-12", "gives"),
    ("pad_fall_band_end", "pad_fall_band_end = 1e-9", "before it starts"),
    ("pad_fall_charge", "pad_fall_charge = nan", "not measured exactly once"),
    ("band_low_current", "band_low_current = 1e-3", "static current"),
])
def test_bad_log_value_raises(cell_run, key, replace, message):
    bench, _, log = cell_run
    padcap.read(log, bench)
    with pytest.raises((padcap.PadcapError, padcap.characterise.CharacteriseError), match=re.escape(message)):
        padcap.read(altered(log, key, replace), bench)


def test_failed_run_raises(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not on PATH")
    bench = cell_bench()
    bench.netlist = str(tmp_path / "missing.sp")
    with pytest.raises(padcap.PadcapError):
        padcap.measure(bench, tmp_path)


def test_deck_holds_the_pins_and_sweeps_the_biases():
    deck = padcap.render(cell_bench())
    assert "VEN EN_drive 0 dc 0" in deck and "REN EN_drive EN 1" in deck
    assert "VVDD VDD 0 dc 3.3" in deck
    assert [float(v) for v in re.findall(r"alter @Vpad\[dc\] = (\S+)\nop", deck)] == [0, 0.825, 1.65, 2.475, 3.3,
                                                                                     0.66, 2.64]
    assert "when v(PAD)=0.66 rise=1" in deck and "when v(PAD)=2.64 rise=1" in deck
    assert "when v(PAD)=2.64 fall=1" in deck and "when v(PAD)=0.66 fall=1" in deck
    assert "set num_threads=1" in deck


def test_deck_refuses_a_pin_without_swing():
    bench = cell_bench()
    bench.high = bench.low
    with pytest.raises(padcap.PadcapError, match="swings"):
        padcap.render(bench)


# layout wiring

SUPPLIES = {"VDD": 3.3, "VSS": 0.0}


def test_wiring_split_by_hand():
    split = padcap.wiring((CASES / "padcap_layout.sp").read_text(), "padcap_layout", "PAD", SUPPLIES)
    femto = 1e-15
    assert list(split["nets"]) == ["PAD", "PAD_A_NOESD_H"]
    assert split["nets"]["PAD"] == approx({"supply": 3 * femto, "ground": 4 * femto, "signal": 264 * femto})
    assert split["nets"]["PAD_A_NOESD_H"] == approx({"supply": 0.0, "ground": 16 * femto,
                                                            "signal": 32 * femto})
    assert split["counts"] == {"PAD": 5, "PAD_A_NOESD_H": 2}
    assert split["inside"] == approx(64 * femto)
    assert split["behind"] == ["far", "inner"]
    assert split["beyond"] == approx(1152 * femto)
    assert split["total"] == approx(319 * femto)
    assert split["capacitors"] == 11


def test_wiring_from_the_jumper_side_is_the_same_sum():
    text = (CASES / "padcap_layout.sp").read_text()
    split = padcap.wiring(text, "padcap_layout", "PAD_A_NOESD_H", SUPPLIES)
    assert list(split["nets"]) == ["PAD_A_NOESD_H", "PAD"]
    assert split["total"] == approx(319e-15)


@pytest.mark.parametrize("line, message", [
    ("Cl2 VSS PAD four", "has no value"),
    ("Cl2 VSS PAD", "is not name, two nets and a value"),
])
def test_garbled_layout_capacitor_raises(line, message):
    text = (CASES / "padcap_layout.sp").read_text().replace("Cl2 VSS PAD 4e-15", line)
    with pytest.raises(padcap.PadcapError, match=message):
        padcap.wiring(text, "padcap_layout", "PAD", SUPPLIES)


def test_netlist_without_the_cell_or_its_capacitors_raises():
    text = (CASES / "padcap_layout.sp").read_text()
    with pytest.raises(padcap.PadcapError, match="no subcircuit nokit"):
        padcap.wiring(text, "nokit", "PAD", SUPPLIES)
    bare = "\n".join(line for line in text.splitlines() if not line.startswith("Cl"))
    with pytest.raises(padcap.PadcapError, match="no layout capacitor"):
        padcap.wiring(bare, "padcap_layout", "PAD", SUPPLIES)


# netlists between the views

def test_geometry_comes_off_device_lines_only():
    text = ("Xm1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=5.0 ad=0.98 as = 1.47 pd=7.28 ps=9.17 m=4\n"
            "Cl0 ad as 1e-15\n"
            "Xr1 a b sky130_fd_pr__res_generic_po w=2 l=3.15 m=1\n")
    stripped, removed = padcap.without_geometry(text)
    assert removed == 4
    assert stripped.splitlines() == ["Xm1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=5.0 m=4", "Cl0 ad as 1e-15",
                                     "Xr1 a b sky130_fd_pr__res_generic_po w=2 l=3.15 m=1"]


def schematic_text():
    layout = (CASES / "padcap_layout.sp").read_text()
    return "\n".join(line for line in layout.splitlines() if not line.startswith("Cl")) + "\n"


def test_pad_wiring_adds_the_capacitors_on_the_pad_net():
    layout = (CASES / "padcap_layout.sp").read_text()
    text, added = padcap.with_pad_wiring(schematic_text(), layout, "padcap_layout", "PAD")
    assert added == 8
    lines = text.splitlines()
    names = [line.split()[0] for line in lines if line.startswith("Cl")]
    assert names == ["Cl0", "Cl1", "Cl2", "Cl3", "Cl4", "Cl5", "Cl6", "Cl8"]
    assert lines.index("Cl8 inner PAD 2.56e-13") + 1 == lines.index(".ends padcap_layout")


def test_pad_wiring_refuses_a_net_the_schematic_lacks_or_a_cell_it_lacks_or_leaves_open():
    layout = (CASES / "padcap_layout.sp").read_text()
    lacking = schematic_text().replace("Xesd PAD inner sky130_fd_pr__res_generic_po w=2 l=3.15 m=1\n", "")
    with pytest.raises(padcap.PadcapError, match="Cl8 ends on inner"):
        padcap.with_pad_wiring(lacking, layout, "padcap_layout", "PAD")
    with pytest.raises(padcap.PadcapError, match="both netlists must define nokit"):
        padcap.with_pad_wiring(schematic_text(), layout, "nokit", "PAD")
    with pytest.raises(padcap.PadcapError, match="does not close padcap_layout"):
        padcap.with_pad_wiring(schematic_text().replace(".ends padcap_layout", ""), layout, "padcap_layout", "PAD")


# choices

@pytest.mark.parametrize("figures", [[("low", 1.0e-12), ("high", 2.0e-12)], [("high", 2.0e-12), ("low", 1.0e-12)]])
def test_nearest_in_both_orders(figures):
    assert padcap.nearest(figures, 1.2e-12) == ("low", 1.0e-12)
    assert padcap.nearest(figures, 1.8e-12) == ("high", 2.0e-12)
    assert padcap.nearest(figures, 5e-12) == ("high", 2.0e-12)
    assert padcap.nearest(figures, 0.1e-12) == ("low", 1.0e-12)


def test_nearest_takes_the_first_on_a_tie_and_refuses_nothing():
    assert padcap.nearest([("a", 1.0), ("b", 3.0)], 2.0) == ("a", 1.0)
    assert padcap.nearest([("b", 3.0), ("a", 1.0)], 2.0) == ("b", 3.0)
    with pytest.raises(padcap.PadcapError):
        padcap.nearest([], 1.0)


# kit and inputs

LIBERTY = """library (padcap_kit) {
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  cell (padcap_cell) {
    pin (EN) { direction : input; capacitance : 0.02; }
    pin (PAD) { direction : inout; is_pad : true; capacitance : %s; }
  }
}
"""


def test_stated_capacitance_reads_the_pin(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(LIBERTY % "1.117215")
    assert padcap.stated_capacitance(path, "padcap_cell", "PAD") == approx(1.117215e-12)
    assert padcap.stated_capacitance(path, "padcap_cell", "EN") == approx(0.02e-12)


@pytest.mark.parametrize("value, cell, pin, message", [
    ("0", "padcap_cell", "PAD", "no positive capacitance"),
    ("1.1", "nokit", "PAD", "0 cells nokit"),
    ("1.1", "padcap_cell", "OUT", "0 pins OUT"),
])
def test_stated_capacitance_refuses(tmp_path, value, cell, pin, message):
    path = tmp_path / "kit.lib"
    path.write_text(LIBERTY % value)
    with pytest.raises(padcap.PadcapError, match=message):
        padcap.stated_capacitance(path, cell, pin)


def test_input_copy_of_a_missing_file_fails(tmp_path):
    source = tmp_path / "netlist.sp"
    with pytest.raises(padcap.PadcapError, match="is missing"):
        padcap.input_copy(source, tmp_path / "copy")
    source.write_text("* netlist\n")
    copy = padcap.input_copy(source, tmp_path / "copy")
    assert copy.read_text() == "* netlist\n" and copy.parent == tmp_path / "copy"


# report

def fake_result(base, cpu):
    rows = [{"share": share, "volts": share * SWING, "farads": (base + 0.01 * index) * 1e-12,
             "check": (base + 0.01 * index) * 1e-12, "current": 0.0}
            for index, share in enumerate(padcap.BIAS_SHARES)]
    return {"small_signal": rows,
            "full": {"rise": (base + 0.10) * 1e-12, "fall": (base + 0.08) * 1e-12, "mean": (base + 0.09) * 1e-12},
            "band": {"rise": (base + 0.12) * 1e-12, "fall": (base + 0.10) * 1e-12, "mean": (base + 0.11) * 1e-12},
            "timepoints": 900, "iterations": 2900, "cpu_s": cpu, "load": 1.0, "ramp": 41.67e-9, "swing": SWING,
            "held_text": "The pins held high are OE_N, and every other held pin is low.", "made_from": "a file"}


def test_report_names_the_command_and_the_nearest_figure():
    results = {"extracted": fake_result(1.9, 60.0), "wiring": fake_result(1.5, 55.0),
               "pad_wiring": fake_result(1.12, 22.0), "plain": fake_result(0.5, 20.0)}
    split = padcap.wiring((CASES / "padcap_layout.sp").read_text(), "padcap_layout", "PAD", SUPPLIES)
    text = padcap.report_text("sky130_fd_io__top_gpiov2", "tt", "python3 -m tarnish.padcap x tt", results, split,
                              {"tt": 1.117215e-12, "ff": 1.047768e-12}, "abc1234")
    assert text.startswith("# PAD capacitance of sky130_fd_io__top_gpiov2\n\n"
                           "Made by `python3 -m tarnish.padcap x tt` at commit abc1234.")
    assert "states 1.117215 pF on PAD" in text and "its ff library 1.047768 pF" in text
    assert "the nearest to the kit's 1.117215 pF is plain plus PAD's wiring, small signal at 0 V, 1.1200 pF" in text
    assert "| extracted | 900 | 2900 | 60.0 | 3.0 | 1.0 |" in text
