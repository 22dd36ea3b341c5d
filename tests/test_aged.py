import csv
import re
from pathlib import Path

import pytest

from tarnish import aged, corners, kit, netlist, shift, spice

CASES = Path(__file__).parent / "cases"
COMMITTED = CASES / "age_table.toml"
CELL = "sky130_fd_io__top_xres4v2"

MODELS = """* made-up model file
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
+
.param  l = 1 w = 1
Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {l} w = {w}
* + mulu0  = sw_u0_sky130_fd_pr__nfet_g5v0d10v5
+ delvto = {swx_vth*(0.10*8/l+0.90)}
.model nhv_model.1 nmos
+ level = 54 vth0 = 0.7
.ends sky130_fd_pr__nfet_g5v0d10v5
.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__pfet_g5v0d10v5  d g s b phv_model l = {l} w = {w}
+ delvto = -0.01
.model phv_model.1 pmos
+ level = 54
.ends sky130_fd_pr__pfet_g5v0d10v5
"""

FRESH = """* TESTCELL, flattened from the kit's SPICE by tarnish.netlist

.subckt TESTCELL A B VDD VSS
Xn1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 mult=1 m=2
Xp1 A B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 mult=1 m=1
Xn2 A VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 mult=1 m=1
Xres A B sky130_fd_pr__res_generic_po w=0.33 l=1 m=1
R1 A B 1000
.ends TESTCELL
"""

SHIFTS = [
    ("Xn1", "sky130_fd_pr__nfet_g5v0d10v5", 0.5, 0.031, 0.89),
    ("Xp1", "sky130_fd_pr__pfet_g5v0d10v5", 0.2, 0.012, 1.1),
    ("Xn2", "sky130_fd_pr__nfet_g5v0d10v5", 0.0, 0.0, 1.0),
]


@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    return tmp_path


def write_shifts(path, rows):
    with Path(path).open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["name", "kind", "age", "delvto", "mulu0"])
        out.writerows(rows)
    return path


@pytest.fixture
def fresh(root):
    path = corners.netlist("tt", "TESTCELL")
    path.parent.mkdir(parents=True)
    path.write_text(FRESH)
    return write_shifts(root / "shifts.csv", SHIFTS)


# wrappers

def test_wrapper_of_made_up_kind():
    text = aged.wrapper("sky130_fd_pr__nfet_g5v0d10v5", MODELS)
    lines = text.splitlines()
    assert lines[0] == ".subckt tarnish_aged__sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1 dvth=0 mulu0=1"
    assert "+ delvto = {(swx_vth*(0.10*8/l+0.90))+dvth}" in lines
    assert lines[lines.index("+ delvto = {(swx_vth*(0.10*8/l+0.90))+dvth}") + 1] == "+ mulu0 = {mulu0}"
    assert lines[-1] == ".ends tarnish_aged__sky130_fd_pr__nfet_g5v0d10v5"
    assert ".model nhv_model.1 nmos" in lines


def test_wrapper_of_a_bare_delvto():
    assert "+ delvto = {(-0.01)+dvth}" in aged.wrapper("sky130_fd_pr__pfet_g5v0d10v5", MODELS)


@pytest.mark.parametrize("change,message", [
    (lambda t: t.replace("sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__pfet_other"), "not a subckt"),
    (lambda t: t.replace("+ delvto = -0.01\n", ""), "found 0"),
    (lambda t: t.replace("+ delvto = -0.01", "+ delvto = -0.01 mulu0 = 1.1"), "already sets mulu0"),
    (lambda t: t.replace("+ delvto = -0.01", "+ delvto = -0.01 nf = 2"), "cannot read"),
    (lambda t: t.replace(".model phv_model.1", "Mextra d g s b phv_model\n.model phv_model.1"), "one M line"),
    (lambda t: t.replace(".ends sky130_fd_pr__pfet_g5v0d10v5\n", ""), "no .ends"),
    (lambda t: t + t[t.index(".subckt  sky130_fd_pr__pfet"):], "twice"),
])
def test_wrapper_refuses_an_unexpected_kit(change, message):
    with pytest.raises(aged.AgedError, match=message):
        aged.wrapper("sky130_fd_pr__pfet_g5v0d10v5", change(MODELS))


def test_wrappers_of_every_kind_in_the_kit():
    text = kit.models_fet().read_text()
    for kind in shift.load_table(COMMITTED).values():
        original = aged.kit_subckt(kind.name, text)
        lines = aged.wrapper(kind.name, text).splitlines()
        assert len(lines) == len(original) + 1
        delvto = [line for line in lines if line.startswith("+ delvto")]
        assert len(delvto) == 1 and delvto[0].endswith(")+dvth}")
        kit_line = next(line for line in original if re.match(r"\+\s*delvto", line))
        assert kit_line.split("=", 1)[1].strip()[1:-1] in delvto[0]
        assert sum(1 for line in lines if line.lower().startswith(".model")) == \
            sum(1 for line in original if line.lower().startswith(".model"))


# aged netlist

def test_write_aged(fresh, root):
    path = aged.write_aged("TESTCELL", "tt", "tt_eol10y", fresh, MODELS)
    assert path == corners.netlist("tt_eol10y", "TESTCELL")
    text = path.read_text()
    assert text.index(".subckt tarnish_aged__sky130_fd_pr__nfet_g5v0d10v5") < text.index(".subckt TESTCELL")
    assert text.index(".subckt tarnish_aged__sky130_fd_pr__pfet_g5v0d10v5") < text.index(".subckt TESTCELL")
    lines = text.splitlines()
    assert ("Xn1 A B VSS VSS tarnish_aged__sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 mult=1 m=2 dvth=0.031 mulu0=0.89"
            in lines)
    assert "Xp1 A B VDD VDD tarnish_aged__sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 mult=1 m=1 dvth=0.012 mulu0=1.1" in lines
    assert "Xn2 A VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 mult=1 m=1" in lines
    assert "Xres A B sky130_fd_pr__res_generic_po w=0.33 l=1 m=1" in lines
    assert "R1 A B 1000" in lines and lines[-1] == ".ends TESTCELL"


def test_aged_netlist_keeps_the_view_of_its_fresh_one(root):
    shifts = write_shifts(root / "shifts.csv", SHIFTS)
    fresh = corners.netlist("tt", "TESTCELL", "extracted")
    fresh.parent.mkdir(parents=True)
    fresh.write_text(FRESH.replace(".ends TESTCELL", "C1 A B 1.5e-15\n.ends TESTCELL"))
    path = aged.write_aged("TESTCELL", "tt", "tt_eol10y", shifts, MODELS, view_="extracted")
    assert path == corners.netlist("tt_eol10y", "TESTCELL", "extracted")
    lines = path.read_text().splitlines()
    assert "* view extracted" in lines and "C1 A B 1.5e-15" in lines
    assert not corners.netlist("tt_eol10y", "TESTCELL", "plain").exists()
    with pytest.raises(aged.AgedError, match="no fresh netlist"):
        aged.write_aged("TESTCELL", "tt", "tt_eol10y", shifts, MODELS, view_="plain")


def test_unshifted_kind_gets_no_wrapper(fresh, root):
    rows = [SHIFTS[0], (*SHIFTS[1][:3], 0.0, 1.0), SHIFTS[2]]
    text = aged.write_aged("TESTCELL", "tt", "tt_eol10y", write_shifts(root / "s.csv", rows), MODELS).read_text()
    assert "tarnish_aged__sky130_fd_pr__pfet" not in text


@pytest.mark.parametrize("rows,message", [
    (SHIFTS[:2], "Xn2 has no shift"),
    (SHIFTS + [("Xgone", "sky130_fd_pr__nfet_g5v0d10v5", 0.1, 0.01, 0.95)], "not in the netlist: Xgone"),
    ([SHIFTS[0], (SHIFTS[1][0], "sky130_fd_pr__nfet_g5v0d10v5", *SHIFTS[1][2:]), SHIFTS[2]], "Xp1 is"),
    (SHIFTS + [("xn1", *SHIFTS[0][1:])], "listed twice"),
    ([SHIFTS[0], SHIFTS[1], ("Xn2", SHIFTS[2][1], 0.0, "nan", 1.0)], "out of reach"),
    ([SHIFTS[0], SHIFTS[1], ("Xn2", SHIFTS[2][1], 0.0, "0.0", "-1")], "out of reach"),
    ([SHIFTS[0], SHIFTS[1], ("Xn2", SHIFTS[2][1], 0.0, "low", 1.0)], "unreadable"),
    ([], "lists no devices"),
])
def test_write_aged_refuses_shifts_that_do_not_fit(fresh, root, rows, message):
    with pytest.raises(aged.AgedError, match=message):
        aged.write_aged("TESTCELL", "tt", "tt_eol10y", write_shifts(root / "s.csv", rows), MODELS)
    assert not corners.netlist("tt_eol10y", "TESTCELL").exists()


def test_write_aged_missing_inputs(fresh, root):
    with pytest.raises(aged.AgedError, match="no shifts file"):
        aged.write_aged("TESTCELL", "tt", "tt_eol10y", root / "none.csv", MODELS)
    with pytest.raises(aged.AgedError, match="no fresh netlist"):
        aged.write_aged("OTHERCELL", "tt", "tt_eol10y", fresh, MODELS)
    (root / "bad.csv").write_text("name,kind,age\nXn1,sky130_fd_pr__nfet_g5v0d10v5,0.1\n")
    with pytest.raises(aged.AgedError, match="missing columns delvto, mulu0"):
        aged.write_aged("TESTCELL", "tt", "tt_eol10y", root / "bad.csv", MODELS)


@pytest.mark.parametrize("fresh_corner,aged_corner", [("tt", "tt"), ("tt_eol10y", "tt_eol10y"), ("tt", "ss_eol10y")])
def test_write_aged_corner_pairs(fresh, fresh_corner, aged_corner):
    with pytest.raises(aged.AgedError, match="cannot age"):
        aged.write_aged("TESTCELL", fresh_corner, aged_corner, fresh, MODELS)


def test_write_aged_needs_the_cell(fresh, root):
    corners.netlist("tt", "TESTCELL").write_text(FRESH.replace(".subckt TESTCELL", ".subckt OTHER"))
    with pytest.raises(aged.AgedError, match="does not define TESTCELL"):
        aged.write_aged("TESTCELL", "tt", "tt_eol10y", fresh, MODELS)


# playback log reading

def test_playback_log_missing_a_current():
    table = shift.load_table(COMMITTED)
    kind = table["sky130_fd_pr__nfet_g5v0d10v5"]
    shapes = [(0.7, 0.6, 1)]
    deck, cases = aged.playback_deck(kind, shapes, MODELS, "tt", ".include models.spice")
    assert deck.count("tarnish_aged__sky130_fd_pr__nfet_g5v0d10v5 w=") == len(kind.ages)
    points = aged.biases(kind)
    log = [f"kd{i} = 0.0" for i in range(len(cases))]
    log += [f"@m.x{side}{i}.msky130_fd_pr__nfet_g5v0d10v5[{p}] = 1.0"
            for i in range(len(cases)) for side in "kw" for p in ("delvto", "mulu0")]
    for bias in range(len(points)):
        log.append(f"playback bias {bias}")
        log.append("i(vf0) = 1e-3")
        log += [f"i(v{side}{i}) = 1e-3" for i in range(len(cases)) for side in "kw"]
    aged.read_playback("\n".join(log), cases, shapes, points)
    with pytest.raises(aged.AgedError, match="incomplete"):
        aged.read_playback("\n".join(log[:-1]), cases, shapes, points)
    with pytest.raises(aged.AgedError, match="incomplete"):
        aged.read_playback("\n".join(log[1:]), cases, shapes, points)


# playback judgement

NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def playback_case():
    kind = shift.load_table(COMMITTED)[NFET]
    shapes = [(kind.monitor["w_um"], kind.monitor["l_um"], 1)]
    _, cases = aged.playback_deck(kind, shapes, MODELS, "tt", ".include models.spice")
    return kind, shapes, cases, aged.biases(kind)


def playback_log(cases, points, wrapped=lambda bias, index, altered: altered):
    """A log as ngspice prints it: kit delvto 0.01 V, fresh Id 1 mA, every set 10% below it."""
    log = [f"kd{i} = 1.000000000000e-02" for i in range(len(cases))]
    for i, case in enumerate(cases):
        for side in "kw":
            log.append(f"@m.x{side}{i}.m{NFET}[delvto] = {0.01 + case['delvto']:.12e}")
            log.append(f"@m.x{side}{i}.m{NFET}[mulu0] = {case['mulu0']:.12e}")
    for bias in range(len(points)):
        log += [f"playback bias {bias}", "i(vf0) = 1.000000000000e-03"]
        for i in range(len(cases)):
            log.append(f"i(vk{i}) = {0.9e-3:.12e}")
            log.append(f"i(vw{i}) = {wrapped(bias, i, 0.9e-3):.12e}")
    return "\n".join(log) + "\n"


def judged(log):
    kind, shapes, cases, points = playback_case()
    found = aged.read_playback(log, cases, shapes, points)
    return aged.judge_kind(kind, cases, points, *found, aged.TOLERANCE)


def test_playback_matching_wrapper_passes():
    kind, _, cases, points = playback_case()
    worst, problems, change = judged(playback_log(cases, points))
    assert problems == [] and worst == pytest.approx(0.0, abs=1e-12)
    assert change == {age: pytest.approx(-0.1, rel=1e-9) for age in kind.ages}


@pytest.mark.parametrize("miss, passes", [(0.0009, True), (-0.0009, True), (0.0011, False), (-0.0011, False)])
def test_playback_wrapper_current_at_the_tolerance(miss, passes):
    _, _, cases, points = playback_case()
    off = (1, 2)
    log = playback_log(cases, points, lambda bias, index, altered: altered * (1 + miss) if (bias, index) == off
                       else altered)
    worst, problems, _ = judged(log)
    assert worst == pytest.approx(abs(miss), rel=1e-6)
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1 and "(0.1100%)" in problems[0]


@pytest.mark.parametrize("first, second", [(0.0005, 0.0008), (0.0008, 0.0005)])
def test_playback_worst_in_either_order(first, second):
    _, _, cases, points = playback_case()
    misses = {0: first, 3: -second}
    log = playback_log(cases, points, lambda bias, index, altered: altered * (1 + misses.get(index, 0.0)))
    worst, problems, _ = judged(log)
    assert problems == [] and worst == pytest.approx(0.0008, rel=1e-6)


def test_playback_set_that_moves_nothing_fails():
    _, _, cases, points = playback_case()
    log = playback_log(cases, points).replace(f"i(vk2) = {0.9e-3:.12e}", f"i(vk2) = {0.9995e-3:.12e}", 1)
    _, problems, _ = judged(log)
    assert any("checks nothing" in problem for problem in problems)


def test_playback_garbled_log_fails():
    _, _, cases, points = playback_case()
    log = playback_log(cases, points)
    with pytest.raises(aged.AgedError, match="unreadable"):
        judged(log.replace(f"i(vw1) = {0.9e-3:.12e}", "i(vw1) = 9.0e-04x", 1))
    with pytest.raises(aged.AgedError, match="incomplete"):
        judged(log.replace("i(vw1) =", "i(vw99) =", 1))
    _, problems, _ = judged(log.replace(f"i(vw1) = {0.9e-3:.12e}", "i(vw1) = nan", 1))
    assert any("no usable current" in problem for problem in problems)


# ngspice

def replacing_wrapper(original):
    # the hazard the review names: a wrapper whose delvto replaces the kit's own
    def broken(kind, text):
        return re.sub(r"\+ delvto = \{\(.*\)\+dvth\}", "+ delvto = {dvth}", original(kind, text))
    return broken


@pytest.mark.spice
def test_playback_every_kind_at_tt(root):
    results = aged.playback(COMMITTED, cells=(), processes=("tt",))
    table = shift.load_table(COMMITTED)
    assert {r["kind"].lower() for r in results} == set(table)
    for r in results:
        assert r["worst"] <= aged.TOLERANCE
        # the Age 1 set is the DC lifetime criterion, 10% linear drain current change
        expected = -0.10 if table[r["kind"].lower()].polarity == "n" else 0.10
        assert r["linear_change"][1.0] == pytest.approx(expected, abs=5e-4), r["kind"]


@pytest.mark.spice
def test_playback_catches_a_wrapper_that_replaces_delvto(root, monkeypatch):
    kind = shift.load_table(COMMITTED)["sky130_fd_pr__pfet_g5v0d10v5"]
    models = kit.models_fet().read_text()
    good = aged.check_kind(kind, "ss", (), root / "good")
    assert good["problems"] == []
    monkeypatch.setattr(aged, "wrapper", replacing_wrapper(aged.wrapper))
    bad = aged.check_kind(kind, "ss", (), root / "bad")
    assert any("wrapper delvto" in p for p in bad["problems"])
    assert any("altered kit" in p and "%)" in p for p in bad["problems"])


@pytest.mark.spice
def test_aged_xres4v2_keeps_the_kit_delvto(root):
    # ss, where the kit's own delvto is not zero, so a replaced delvto would show
    netlist.prepare(CELL, ["tt"])
    devices = netlist.read_devices(corners.devices(CELL))
    ages = root / "ages.csv"
    steps = [0.0, 1e-6, 0.03, 2.0]
    with ages.open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["name", "kind", "age"])
        out.writerows((d["name"], d["kind"], steps[i % len(steps)]) for i, d in enumerate(devices))
    rows = shift.write_shifts(ages, root / "shifts.csv", COMMITTED)
    path = aged.write_aged(CELL, "tt", "tt_eol10y", root / "shifts.csv")

    by_name = {d["name"]: d for d in devices}
    picks = {}
    for row in rows:
        if row["age"] == 2.0 and row["kind"] not in picks:
            picks[row["kind"]] = row
    assert len(picks) >= 3
    ports = netlist.flatten(CELL).top.ports
    deck = [f"* aged {CELL} against standalone kit devices", spice.models_header("ss").strip(),
            f".include {path}", f"x1 {' '.join(f'n{i}' for i in range(len(ports)))} {CELL}"]
    probes = []
    for number, (kind, row) in enumerate(sorted(picks.items())):
        device = by_name[row["name"]]
        deck.append(f"xref{number} r{number} r{number} 0 0 {kind} w={device['w_um']:g} l={device['l_um']:g} "
                    f"nf={device['nf']}")
        inner = f"m{kind}".lower()
        probes.append((row, f"@m.x1.{row['name'].lower()}.{inner}", f"@m.xref{number}.{inner}"))
    deck += [".control", "set numdgt=12"]
    deck += [f"print {a}[delvto] {a}[mulu0] {b}[delvto]" for _, a, b in probes]
    # no analysis is needed to read instance parameters; quit keeps batch mode from asking for one
    deck += ["quit", ".endc", ".end"]
    log = spice.run("\n".join(deck) + "\n", root / "run", "aged")

    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(@\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    for row, inside, alone in probes:
        assert found[f"{alone}[delvto]"] != 0.0
        assert found[f"{inside}[delvto]"] == pytest.approx(found[f"{alone}[delvto]"] + row["delvto"], abs=1e-9)
        assert found[f"{inside}[mulu0]"] == pytest.approx(row["mulu0"], rel=1e-10)
