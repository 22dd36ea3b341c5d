import csv
import math
from pathlib import Path

import pytest

from tarnish import netlist, shift

CASES = Path(__file__).parent / "cases"
TABLE = CASES / "shift_table.toml"
AGES = CASES / "shift_ages.csv"
COMMITTED = CASES / "age_table.toml"
PADS = ("sky130_fd_io__top_xres4v2", "sky130_fd_io__top_gpiov2")


def loglog(a0, y0, a1, y1, age):
    # straight line in log |y| against log Age, written apart from shift.power_law
    t = (math.log10(age) - math.log10(a0)) / (math.log10(a1) - math.log10(a0))
    return math.copysign(10 ** (math.log10(abs(y0)) + t * (math.log10(abs(y1)) - math.log10(abs(y0)))), y0)


@pytest.fixture(scope="module")
def table():
    return shift.load_table(TABLE)


@pytest.fixture
def nmos(table):
    return table["test_nmos"]


@pytest.fixture
def pmos(table):
    return table["test_pmos"]


def write_table(tmp_path, text):
    path = tmp_path / "table.toml"
    path.write_text(text)
    return path


# design-review finding 2

def test_age_zero_gives_no_shift(nmos, pmos):
    assert shift.interpolate(nmos, 0.0) == (0.0, 1.0)
    assert shift.interpolate(pmos, 0) == (0.0, 1.0)


def test_tiny_age_keeps_the_sign_and_vanishes(nmos):
    delvto, mulu0 = shift.interpolate(nmos, 1e-30)
    assert 0 < delvto < 1e-15
    assert 1 - 1e-12 < mulu0 < 1
    assert delvto == pytest.approx(loglog(0.1, 0.005, 1.0, 0.020, 1e-30), rel=1e-9)


def test_review_example_below_the_lowest_set(nmos):
    # sets (0.1, +5 mV) and (1, +20 mV): linear in log Age gave -40 mV at Age 1e-4
    delvto, _ = shift.interpolate(nmos, 1e-4)
    assert delvto == pytest.approx(0.005 * 1e-3 ** math.log10(4), rel=1e-9)
    assert 0 < delvto < 1e-4


def test_just_below_the_lowest_set(nmos):
    delvto, mulu0 = shift.interpolate(nmos, 0.1 * (1 - 1e-9))
    assert 0 < delvto < 0.005 and delvto == pytest.approx(0.005, rel=1e-8)
    assert 0.98 < mulu0 < 1 and mulu0 == pytest.approx(0.98, rel=1e-8)


def test_just_above_the_highest_set(nmos):
    delvto, mulu0 = shift.interpolate(nmos, 100 * (1 + 1e-9))
    assert delvto > 0.080 and delvto == pytest.approx(0.080, rel=1e-8)
    assert mulu0 < 0.85 and mulu0 == pytest.approx(0.85, rel=1e-8)
    delvto, mulu0 = shift.interpolate(nmos, 250.0)
    assert delvto == pytest.approx(loglog(10, 0.050, 100, 0.080, 250.0), rel=1e-9)
    assert mulu0 - 1 == pytest.approx(loglog(10, -0.10, 100, -0.15, 250.0), rel=1e-9)


def test_at_a_set_gives_the_set(nmos):
    assert shift.interpolate(nmos, 10.0) == (0.050, 0.90)


def test_saturating_pmos(pmos):
    # enhancement: positive delvto and mulu0 above 1 at every Age, growing ever more slowly
    ages = [1e-30, 1e-4, 0.01, 0.05, 0.3, 1.0, 5.0, 10.0, 1e3]
    shifts = [shift.interpolate(pmos, a) for a in ages]
    assert all(d > 0 and m > 1 for d, m in shifts)
    assert [d for d, _ in shifts] == sorted(d for d, _ in shifts)
    high = shift.interpolate(pmos, 1e3)
    assert high[0] == pytest.approx(loglog(1, 0.008, 10, 0.0082, 1e3), rel=1e-9)
    assert high[1] - 1 == pytest.approx(loglog(1, 0.060, 10, 0.062, 1e3), rel=1e-9)
    assert high[0] < 0.0087 and high[1] < 1.067


@pytest.mark.parametrize("age", [1.7, 3.7, 9.99])
def test_off_grid_in_the_last_interval(nmos, pmos, age):
    # the last interval of test_pmos is [1, 10]; of test_nmos it is [10, 100], so use age * 10 there
    delvto, mulu0 = shift.interpolate(pmos, age)
    assert delvto == pytest.approx(loglog(1, 0.008, 10, 0.0082, age), rel=1e-9)
    assert mulu0 - 1 == pytest.approx(loglog(1, 0.060, 10, 0.062, age), rel=1e-9)
    delvto, mulu0 = shift.interpolate(nmos, 10 * age)
    assert delvto == pytest.approx(loglog(10, 0.050, 100, 0.080, 10 * age), rel=1e-9)
    assert mulu0 - 1 == pytest.approx(loglog(10, -0.10, 100, -0.15, 10 * age), rel=1e-9)
    # the neighbouring interval's law gives another value here
    assert delvto != pytest.approx(loglog(1, 0.020, 10, 0.050, 10 * age), rel=1e-3)


@pytest.mark.parametrize("age", [-1.0, math.nan, math.inf, "3"])
def test_bad_age(table, age):
    with pytest.raises(shift.ShiftError, match="Xbad"):
        shift.device_shift(table, "Xbad", "test_nmos", age)


# valid ranges

def limit_age(a0, y0, a1, y1, bound):
    slope = math.log(y1 / y0) / math.log(a1 / a0)
    return a1 * (bound / y1) ** (1 / slope)


def test_delvto_just_past_its_range(table):
    age = limit_age(10, 0.050, 100, 0.080, 0.1)
    assert shift.device_shift(table, "Xok", "test_nmos", age * (1 - 1e-6))[0] < 0.1
    with pytest.raises(shift.ShiftError, match=r"Xworn .*delvto"):
        shift.device_shift(table, "Xworn", "test_nmos", age * (1 + 1e-6))


def test_mulu0_just_past_its_range(tmp_path):
    text = TABLE.read_text().replace("delvto_range = [0.0, 0.1]", "delvto_range = [0.0, 1.0]")
    table = shift.load_table(write_table(tmp_path, text))
    age = limit_age(10, 0.10, 100, 0.15, 0.2)
    assert shift.device_shift(table, "Xok", "test_nmos", age * (1 - 1e-6))[1] > 0.8
    with pytest.raises(shift.ShiftError, match=r"Xworn .*mulu0"):
        shift.device_shift(table, "Xworn", "test_nmos", age * (1 + 1e-6))


def test_pmos_mulu0_just_past_its_range(tmp_path):
    text = TABLE.read_text().replace("delvto_range = [0.0, 0.009]", "delvto_range = [0.0, 1.0]")
    table = shift.load_table(write_table(tmp_path, text))
    age = limit_age(1, 0.060, 10, 0.062, 0.07)
    assert shift.device_shift(table, "Xok", "test_pmos", age * (1 - 1e-6))[1] < 1.07
    with pytest.raises(shift.ShiftError, match=r"Xpull .*mulu0"):
        shift.device_shift(table, "Xpull", "test_pmos", age * (1 + 1e-6))


def test_huge_age_stops_rather_than_overflowing(table):
    with pytest.raises(shift.ShiftError, match="Xhot"):
        shift.device_shift(table, "Xhot", "test_nmos", 1e300)


def test_unlisted_kind(table):
    with pytest.raises(shift.ShiftError, match=r"Xodd: .*sky130_fd_pr__nfet_03v3_nvt"):
        shift.device_shift(table, "Xodd", "sky130_fd_pr__nfet_03v3_nvt", 0.5)


# the table itself

GARBLED = [
    ("sets = [\n  { age = 0.1, delvto = 0.005", "sets = [\n  { age = 0.1, delvto = -0.005", "mixes signs"),
    ("{ age = 10.0, delvto = 0.0082, mulu0 = 1.062 }", "{ age = 10.0, delvto = 0.0082, mulu0 = 0.99 }", "mixes signs|outside"),
    ("{ age = 1.0, delvto = 0.020, mulu0 = 0.95 }", "{ age = 1.0, delvto = 0.0, mulu0 = 0.95 }", "mixes signs"),
    ("{ age = 10.0, delvto = 0.050", "{ age = 0.5, delvto = 0.050", "rise strictly"),
    ("{ age = 1.0, delvto = 0.020, mulu0 = 0.95 }", "{ age = 1.0, delvto = 0.020 }", "exactly age"),
    ("{ age = 100.0, delvto = 0.080", "{ age = 100.0, delvto = 0.12", "outside"),
    ("dc_lifetime_s = 1.0e6\nacceleration = { law = \"exponential_inverse_vds\", b_v = 100.0 }",
     "acceleration = { law = \"exponential_inverse_vds\", b_v = 100.0 }", "lacks dc_lifetime_s"),
    ("b_v = 100.0", "b_v = -1.0", "b_v"),
    ("law = \"exponential_inverse_vds\", b_v = 150.0", "law = \"arrhenius\", b_v = 150.0", "acceleration law"),
    ("polarity = \"n\"", "polarity = \"nmos\"", "polarity"),
    ("vgs = 2.5, vds = 5.5", "vgs = 2.5", "reference.vds"),
    ("mulu0_range = [0.8, 1.0]", "mulu0_range = [0.8, 0.9]", "fresh device"),
    ("mulu0_range = [0.8, 1.0]", "mulu0_range = [1.0, 0.8]", "lo above hi"),
    ("m = 3.0\nreference = { vgs = 2.5", "m = 0\nreference = { vgs = 2.5", "m must be"),
    ("dc_lifetime_s = 1.0e6\nacceleration = { law = \"exponential_inverse_vds\", b_v = 100.0 }",
     "dc_lifetime = 1.0e6\nacceleration = { law = \"exponential_inverse_vds\", b_v = 100.0 }", "lacks dc_lifetime_s"),
    ("m = 3.0\nreference = { vgs = 2.5", "m = 3.0\nmonitor = { vgs = 5.0 }\nreference = { vgs = 2.5", "monitor.vds"),
    ("sets = [\n  { age = 0.1", "colour = 1\nsets = [\n  { age = 0.1", "unknown keys colour"),
    ("[kind.\"test_pmos\"]", "[kind.\"test_pmos\"", "table.toml"),
    ("delvto = 0.008, mulu0 = 1.060", "delvto = \"8m\", mulu0 = 1.060", "not a number"),
]


@pytest.mark.parametrize("old,new,message", GARBLED)
def test_garbled_table(tmp_path, old, new, message):
    text = TABLE.read_text()
    assert old in text
    with pytest.raises(shift.TableError, match=message):
        shift.load_table(write_table(tmp_path, text.replace(old, new, 1)))


def test_single_set_is_refused(tmp_path):
    text = TABLE.read_text()
    start = text.index("  { age = 0.01")
    end = text.index("]\n", start)
    short = text[:start] + "  { age = 0.01, delvto = 0.004, mulu0 = 1.030 },\n" + text[end:]
    with pytest.raises(shift.TableError, match="two sets"):
        shift.load_table(write_table(tmp_path, short))


def test_missing_and_empty_table(tmp_path):
    with pytest.raises(shift.TableError, match="no age table"):
        shift.load_table(tmp_path / "none.toml")
    with pytest.raises(shift.TableError, match="no \\[kind"):
        shift.load_table(write_table(tmp_path, "title = 'nothing'\n"))


def test_kind_listed_twice_ignoring_case(tmp_path):
    text = TABLE.read_text() + TABLE.read_text().split("# drain current")[0].replace('"test_nmos"', '"TEST_NMOS"')
    with pytest.raises(shift.TableError, match="twice"):
        shift.load_table(write_table(tmp_path, text))


def test_lifetime_at_two_voltages(nmos):
    assert nmos.lifetime(5.5) == pytest.approx(1.0e6)
    assert nmos.lifetime(3.3) == pytest.approx(1.0e6 * math.exp(100 * (1 / 3.3 - 1 / 5.5)))
    assert nmos.lifetime(6.0) < 1.0e6 < nmos.lifetime(5.0)
    assert nmos.lifetime(1e-4) == math.inf
    with pytest.raises(shift.ShiftError):
        nmos.lifetime(0.0)


# files

def test_write_shifts(tmp_path):
    out = tmp_path / "age" / "cell.class.shifts.csv"
    rows = shift.write_shifts(AGES, out, TABLE)
    with out.open() as handle:
        written = list(csv.DictReader(handle))
    assert list(written[0]) == ["name", "kind", "age", "delvto", "mulu0"]
    assert [r["name"] for r in written] == ["Xfresh", "Xtiny", "Xmid", "Xlast", "Xpull", "Xsat"]
    assert float(written[0]["delvto"]) == 0.0 and float(written[0]["mulu0"]) == 1.0
    mid = written[2]
    assert float(mid["delvto"]) == pytest.approx(loglog(1, 0.020, 10, 0.050, 3.7), rel=1e-12)
    assert float(mid["mulu0"]) - 1 == pytest.approx(loglog(1, -0.05, 10, -0.10, 3.7), rel=1e-9)
    assert all(float(r["delvto"]) == row["delvto"] for r, row in zip(written, rows))


def test_run_uses_the_build_paths(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    (tmp_path / "build" / "age").mkdir(parents=True)
    (tmp_path / "build" / "age" / "cell.use.csv").write_text(AGES.read_text())
    shift.run("cell", "use", TABLE)
    assert (tmp_path / "build" / "age" / "cell.use.shifts.csv").is_file()


def test_missing_age_file(tmp_path):
    with pytest.raises(shift.ShiftError, match="no Age file"):
        shift.write_shifts(tmp_path / "nothing.csv", tmp_path / "out.csv", TABLE)
    assert not (tmp_path / "out.csv").exists()


@pytest.mark.parametrize("text,message", [
    ("name,kind\nXa,test_nmos\n", "missing columns age"),
    ("name,kind,age\nXa,test_nmos,young\n", "Xa has an unreadable Age"),
    ("name,kind,age\nXa,test_nmos,0.5\nxa,test_nmos,0.6\n", "listed twice"),
    ("name,kind,age\nXa,test_nmos,-0.5\n", "Xa"),
    ("name,kind,age\nXa,,0.5\n", "no name or kind"),
    ("name,kind,age\n", "lists no devices"),
    ("name,kind,age\nXa,test_nfet,0.5\n", "Xa: the age table does not list test_nfet"),
])
def test_garbled_age_file(tmp_path, text, message):
    path = tmp_path / "ages.csv"
    path.write_text(text)
    with pytest.raises(shift.ShiftError, match=message):
        shift.write_shifts(path, tmp_path / "out.csv", TABLE)
    assert not (tmp_path / "out.csv").exists()


# the committed age table

def test_committed_table_is_labelled_an_assumption():
    head = COMMITTED.read_text().splitlines()[0]
    assert "ASSUMPTION, NOT MEASURED DATA" in head


def test_committed_table_lists_every_kind_of_both_pads(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    table = shift.load_table(COMMITTED)
    kinds = set()
    for cell in PADS:
        kinds |= {d.kind.lower() for d in netlist.flatten(cell).devices}
    assert kinds <= set(table)
    for kind in kinds:
        assert table[kind].polarity == netlist.FET_KINDS[kind]
        assert table[kind].monitor is not None


def test_committed_table_signs():
    for kind in shift.load_table(COMMITTED).values():
        assert all(d > 0 for d in kind.delvto), kind.name
        if kind.polarity == "n":
            assert all(m < 1 for m in kind.mulu0), kind.name
        else:
            assert all(m > 1 for m in kind.mulu0), kind.name
            # saturation: the power law through each pair flattens with Age
            for values in (kind.delvto, [m - 1 for m in kind.mulu0]):
                slopes = [math.log(b / a) / math.log(y / x)
                          for a, b, x, y in zip(values, values[1:], kind.ages, kind.ages[1:])]
                assert slopes == sorted(slopes, reverse=True) and slopes[-1] < 0.1, kind.name
