import math
import tomllib
from pathlib import Path

import pytest

from tarnish import kit, peak, spice, stress

CASES = Path(__file__).parent / "cases"
TABLE = CASES / "age_table.toml"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"


def monitor(polarity="n", vds=0.05, vgs=0.02):
    return peak.Monitor(kind=NMOS if polarity == "n" else PMOS, polarity=polarity, exponent=3.0, vgs=vgs,
                        vds=vds, w=0.7, l=0.6, label="k1")


def made_up_rows(item):
    rows = []
    for index in range(item.points):
        vgs = item.sign * index * item.step
        ids = item.sign * 1e-5 * (index + 1)
        isub = item.sign * 1e-6 * (index + 1) * (item.points - index)
        rows.append(f"{index}\t{vgs:.12e}\t{vgs:.12e}\t{item.sign * item.vds:.12e}\t{ids:.12e}\t{isub:.12e}\t")
    return rows


def made_up_log(item, rows):
    label = item.label
    return "\n".join([
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "",
        f"No. of Data Rows : {item.points}",
        "                                  DC transfer characteristic",
        "-" * 100,
        f"Index   v-sweep         vgs_{label}          vds_{label}          ids_{label}          isub_{label}",
        "-" * 100,
        *rows,
        "Note: Simulation executed from .control section", ""])


# peak, value and ratio

def test_peak_in_the_middle():
    assert peak.peak([1.0, 3.0, 7.0, 2.0, 1.0]) == 2


def test_greater_of_two_peaks_in_either_order():
    assert peak.peak([1.0, 5.0, 2.0, 6.0, 1.0]) == 3
    assert peak.peak([1.0, 6.0, 2.0, 5.0, 1.0]) == 1


def test_peak_at_either_end_of_the_sweep():
    assert peak.peak([1.0, 2.0, 3.0, 4.0]) == 3
    assert peak.peak([4.0, 3.0, 2.0, 1.0]) == 0


def test_non_finite_value_has_no_peak():
    with pytest.raises(peak.PeakError, match="not finite"):
        peak.peak([1.0, math.nan, 2.0])


def test_ratio_on_a_made_up_list():
    vgs = [0.0, 0.5, 1.0, 1.5, 2.0]
    values = [1.0, 4.0, 8.0, 2.0, 1.0]
    assert peak.ratio(vgs, values, 1.5) == pytest.approx(4.0, rel=1e-12)
    assert peak.ratio(vgs, values, 0.5) == pytest.approx(2.0, rel=1e-12)
    # between points the integrand is read log-linearly: sqrt(8 x 2) at 1.25 V
    assert peak.ratio(vgs, values, 1.25) == pytest.approx(2.0, rel=1e-12)
    assert peak.ratio(vgs, values, 1.25, at=1.0) == pytest.approx(2.0, rel=1e-12)


def test_reference_outside_the_sweep_fails():
    with pytest.raises(peak.PeakError, match="outside the sweep"):
        peak.value_at([0.0, 0.5, 1.0], [1.0, 2.0, 1.0], 1.01)


def test_integrand_of_made_up_currents():
    values = peak.integrand([1e-4, -2e-4, 0.0], [1e-5, -1e-6, 1e-7], 3.0)
    assert values[0] == pytest.approx(1e-15 / 1e-8, rel=1e-12, abs=0)
    assert values[1] == pytest.approx(1e-18 / 4e-8, rel=1e-12, abs=0)
    assert values[2] == 0.0


def test_sweep_steps_never_exceed_ten_millivolts():
    for vds in (0.0101, 1.98, 5.5):
        item = monitor(vds=vds)
        assert item.step <= 0.01
        assert item.step * (item.points - 1) == pytest.approx(vds, rel=1e-12)
    assert monitor(vds=0.0101).points == 3
    assert monitor(vds=5.5).points == 551


# age table

def test_every_kind_of_the_table_at_its_monitor_geometry():
    items = peak.monitors(TABLE)
    with TABLE.open("rb") as handle:
        kinds = tomllib.load(handle)["kind"]
    assert [item.kind for item in items] == list(kinds)
    nmos = next(item for item in items if item.kind == NMOS)
    assert (nmos.w, nmos.l, nmos.vds, nmos.vgs) == (0.7, 0.6, 5.5, 2.92)


def test_kind_without_a_monitor_fails(tmp_path):
    text = TABLE.read_text().replace("monitor = { vgs = 5.0, vds = 0.1, w_um = 1.0, l_um = 0.6 }\n", "")
    path = tmp_path / "age_table.toml"
    path.write_text(text)
    with pytest.raises(peak.PeakError, match=f"{PMOS}: no monitor"):
        peak.monitors(path)


def test_pmos_deck_drives_gate_and_drain_negative():
    item = monitor("p", vds=5.5, vgs=2.04)
    text = peak.deck([item])
    assert "Vk1_d d_k1 0 -5.5\n" in text
    assert "dc Vk1_g 0 -5.5 -0.01\n" in text
    assert f"@m.xk1.{stress.inner_device(PMOS)}[isub]" in text


# log

def test_made_up_log_reads_back():
    for polarity in ("n", "p"):
        item = monitor(polarity)
        sweep = peak.read_sweeps(made_up_log(item, made_up_rows(item)), [item])["k1"]
        assert sweep.vgs == pytest.approx([0.0, 0.01, 0.02, 0.03, 0.04, 0.05])
        assert sweep.ids[0] == pytest.approx(1e-5)
        assert sweep.isub[-1] == pytest.approx(6e-6)


def test_missing_line_fails():
    item = monitor()
    rows = made_up_rows(item)
    del rows[3]
    with pytest.raises(peak.PeakError, match="row 3 is missing"):
        peak.read_sweeps(made_up_log(item, rows), [item])


def test_garbled_value_fails():
    item = monitor()
    rows = made_up_rows(item)
    rows[2] = rows[2].replace("e-05", "e-0x5", 1)
    with pytest.raises(peak.PeakError, match="not a number"):
        peak.read_sweeps(made_up_log(item, rows), [item])


def test_non_finite_value_fails():
    item = monitor()
    rows = made_up_rows(item)
    words = rows[4].split("\t")
    words[5] = "nan"
    rows[4] = "\t".join(words)
    with pytest.raises(peak.PeakError, match="not finite"):
        peak.read_sweeps(made_up_log(item, rows), [item])


def test_repeated_line_fails():
    item = monitor()
    rows = made_up_rows(item)
    rows.insert(3, rows[2])
    with pytest.raises(peak.PeakError, match="repeated"):
        peak.read_sweeps(made_up_log(item, rows), [item])


def test_sweep_printed_twice_fails():
    item = monitor()
    log = made_up_log(item, made_up_rows(item))
    with pytest.raises(peak.PeakError, match="printed twice"):
        peak.read_sweeps(log + log, [item])


def test_short_sweep_fails():
    item = monitor()
    with pytest.raises(peak.PeakError, match="5 points, expected 6"):
        peak.read_sweeps(made_up_log(item, made_up_rows(item)[:-1]), [item])


def test_missing_sweep_fails():
    item = monitor()
    with pytest.raises(peak.PeakError, match="no printed sweep"):
        peak.read_sweeps("Note: Simulation executed from .control section\n", [item])


def test_zero_drain_current_across_the_sweep_fails():
    item = monitor()
    rows = []
    for row in made_up_rows(item):
        words = row.split("\t")
        words[4] = "0.000000000000e+00"
        rows.append("\t".join(words))
    with pytest.raises(peak.PeakError, match="Ids is zero"):
        peak.read_sweeps(made_up_log(item, rows), [item])


def test_pmos_sweep_with_a_positive_drain_fails():
    item = monitor("p")
    rows = [row.replace("\t-5.000000000000e-02\t", "\t5.000000000000e-02\t") for row in made_up_rows(item)]
    with pytest.raises(peak.PeakError, match="Vds"):
        peak.read_sweeps(made_up_log(item, rows), [item])


def test_log_naming_a_missing_device_fails():
    item = monitor()
    log = "Error: no such device m.xk1.nothing\n" + made_up_log(item, made_up_rows(item))
    with pytest.raises(peak.PeakError, match="does not have"):
        peak.read_sweeps(log, [item])


# ngspice runs

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    root = tmp_path_factory.mktemp("peak")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("TARNISH_ROOT", str(root))
        results, _ = peak.measure(TABLE, kinds=[NMOS, PMOS])
    return {result.monitor.kind: result for result in results}, root


def op_deck(kind, polarity, w, l, vgs, vds):
    sign = 1.0 if polarity == "n" else -1.0
    inner = f"m.x1.{stress.inner_device(kind)}"
    return "\n".join([
        f"* {kind} at one operating point",
        f".lib {kit.models_lib()} tt",
        ".temp 25",
        f"X1 d g 0 0 {kind} w={w} l={l} nf=1 mult=1 m=1",
        f"Vd d 0 {sign * vds}",
        f"Vg g 0 {sign * vgs}",
        ".control",
        "op",
        f"let op_ids = abs(@{inner}[id])",
        f"let op_isub = abs(@{inner}[isub])",
        "print op_ids",
        "print op_isub",
        ".endc",
        ".end", ""])


@pytest.mark.spice
@pytest.mark.parametrize("kind", [NMOS, PMOS])
def test_peak_lies_below_the_reference_gate_voltage(measured, kind):
    result = measured[0][kind]
    assert result.peak_vgs < result.monitor.vgs
    assert result.ratio > 1.0


@pytest.mark.spice
@pytest.mark.parametrize("kind", [NMOS, PMOS])
def test_ratio_is_one_at_the_reference_point_itself(measured, kind):
    result = measured[0][kind]
    sweep, reference = result.sweep, result.monitor.vgs
    index = min(range(len(sweep.vgs)), key=lambda k: abs(sweep.vgs[k] - reference))
    assert abs(sweep.vgs[index] - reference) < 1e-6
    read = peak.value_at(sweep.vgs, result.integrand, reference)
    assert read / result.integrand[index] == pytest.approx(1.0, abs=1e-9)
    assert peak.ratio(sweep.vgs, result.integrand, reference, at=reference) == pytest.approx(1.0, abs=1e-9)
    assert result.ratio == pytest.approx(max(result.integrand) / result.integrand[index], rel=1e-9)


@pytest.mark.spice
@pytest.mark.parametrize("kind", [NMOS, PMOS])
def test_integrand_at_the_reference_matches_an_operating_point(measured, kind):
    results, root = measured
    result = results[kind]
    with TABLE.open("rb") as handle:
        entry = tomllib.load(handle)["kind"][kind]
    vgs, vds = entry["reference"]["vgs"], entry["reference"]["vds"]
    deck = op_deck(kind, entry["polarity"], entry["monitor"]["w_um"], entry["monitor"]["l_um"], vgs, vds)
    values = spice.values(spice.run(deck, root / "op" / kind, "op"))
    assert len(values["op_ids"]) == 1 and len(values["op_isub"]) == 1
    ids, isub = values["op_ids"][0], values["op_isub"][0]
    expected = isub ** 3 / ids ** 2
    module = peak.value_at(result.sweep.vgs, result.integrand, vgs)
    assert abs(module - expected) <= 0.01 * expected

