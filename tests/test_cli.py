import json
import types

import pytest

from tarnish import cli, corners

LIMITS = """
kind = "models"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
"""

CONFIG = """
include = "{limits}"
[[corner]]
name = "tt"
lib = ["build/lib/tt/pad__tt.lib"]
[library]
cells = ["pad"]
netlist = "build/netlists/{{corner}}/{{cell}}.sp"
"""

# a pad's locked file: six corners, of which the configuration below builds two
SIX = "\n".join(f'[[corner]]\nname = "{name}"\nprocess = "{name[:2]}"\nvdd = 1.8\ntemp = 25'
                for name in ("tt", "ss", "ff", "tt_eol10y", "ss_eol10y", "ff_eol10y"))

PAD = """
include = "signoff/pad.limits.toml"
[[corner]]
name = "tt"
lib = ["build/lib/tt/pad__tt.lib"]
[[corner]]
name = "tt_eol10y"
lib = ["build/lib/tt_eol10y/pad__tt_eol10y.lib"]
[library]
cells = ["pad"]
netlist = "build/netlists/{corner}/{cell}.sp"
"""

UNBUILT = ["pad:liberty:ss/present", "pad:liberty:ff/present",
           "pad:liberty:ss_eol10y/present", "pad:liberty:ff_eol10y/present"]


def touch(root, *paths):
    for path in paths:
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text("x")


def pending(root, keys):
    (root / "signoff/pending").write_text("# open items\n" + "".join(f"{key}  not built yet\n" for key in keys))


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/x.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff/x.toml").write_text(CONFIG.format(limits="signoff/x.limits.toml"))
    pending(tmp_path, ["tarnish:cell:other"])
    touch(tmp_path, "build/lib/tt/pad__tt.lib", "build/netlists/tt/pad.sp")
    return tmp_path


@pytest.fixture
def pad(project):
    (project / "signoff/pad.limits.toml").write_text('kind = "models"\nkit = "sky130"\n' + SIX)
    (project / "signoff/pad.toml").write_text(PAD)
    touch(project, "build/lib/tt_eol10y/pad__tt_eol10y.lib", "build/netlists/tt_eol10y/pad.sp")
    pending(project, ["tarnish:cell:other"] + UNBUILT)
    return project


def test_configured_paths(project):
    names, paths = cli.configured_paths("signoff/x.toml")
    assert names == ["tt"]
    assert paths == ["build/lib/tt/pad__tt.lib", "build/netlists/tt/pad.sp"]


def test_everything_present_passes(project):
    checked = cli.resolve(["signoff/x.toml"], ["build/lib/tt/pad__tt.lib"], "signoff/pending")
    assert checked == {"found": {"signoff/x.toml": ["build/lib/tt/pad__tt.lib", "build/netlists/tt/pad.sp"]},
                       "waived": {"signoff/x.toml": []},
                       "covered": [str(project / "build/lib/tt/pad__tt.lib")]}


def test_missing_configured_path_fails(project):
    (project / "build/netlists/tt/pad.sp").unlink()
    with pytest.raises(cli.RunError, match="missing signoff/x.toml: build/netlists/tt/pad.sp"):
        cli.resolve(["signoff/x.toml"], ["build/lib/tt/pad__tt.lib"], "signoff/pending")


def test_unsigned_library_fails(project):
    touch(project, "build/lib/ss/pad__ss.lib")
    with pytest.raises(cli.RunError, match="no signoff configuration"):
        cli.resolve(["signoff/x.toml"], ["build/lib/tt/pad__tt.lib", "build/lib/ss/pad__ss.lib"], "signoff/pending")


def test_netlists_only_of_corners_with_a_lib(pad):
    names, paths = cli.configured_paths("signoff/pad.toml")
    assert names == ["tt", "ss", "ff", "tt_eol10y", "ss_eol10y", "ff_eol10y"]
    assert paths == ["build/lib/tt/pad__tt.lib", "build/lib/tt_eol10y/pad__tt_eol10y.lib",
                     "build/netlists/tt/pad.sp", "build/netlists/tt_eol10y/pad.sp"]
    assert cli.unbuilt_rows("signoff/pad.toml") == UNBUILT


def test_unbuilt_corners_with_their_rows_pass(pad):
    written = ["build/lib/tt/pad__tt.lib", "build/lib/tt_eol10y/pad__tt_eol10y.lib"]
    checked = cli.resolve(["signoff/x.toml", "signoff/pad.toml"], written, "signoff/pending")
    assert checked["covered"] == sorted(str(pad / path) for path in written)
    assert checked["found"]["signoff/pad.toml"] == written + ["build/netlists/tt/pad.sp",
                                                              "build/netlists/tt_eol10y/pad.sp"]
    assert checked["waived"] == {"signoff/x.toml": [], "signoff/pad.toml": UNBUILT}


@pytest.mark.parametrize("key", UNBUILT)
def test_missing_row_fails(pad, key):
    pending(pad, ["tarnish:cell:other"] + [other for other in UNBUILT if other != key])
    with pytest.raises(cli.RunError, match=f"signoff/pad.toml .* no row {key}$"):
        cli.resolve(["signoff/pad.toml"], ["build/lib/tt/pad__tt.lib"], "signoff/pending")


def test_row_of_another_name_or_check_fails(pad):
    others = [key.replace("pad:", "sample:", 1) for key in UNBUILT] + ["pad:arcs:ss/present"]
    pending(pad, [key for key in UNBUILT if "ss/" not in key] + others)
    with pytest.raises(cli.RunError, match="no row pad:liberty:ss/present"):
        cli.resolve(["signoff/pad.toml"], ["build/lib/tt/pad__tt.lib"], "signoff/pending")


def test_name_key_names_the_rows(pad):
    text = (pad / "signoff/pad.toml").read_text()
    (pad / "signoff/pad.toml").write_text('name = "ring"\n' + text)
    assert cli.unbuilt_rows("signoff/pad.toml")[0] == "ring:liberty:ss/present"
    with pytest.raises(cli.RunError, match="no row ring:liberty:ss/present"):
        cli.resolve(["signoff/pad.toml"], ["build/lib/tt/pad__tt.lib"], "signoff/pending")


def test_wildcard_row_covers_every_corner(pad):
    pending(pad, ["pad:liberty:*/present"])
    checked = cli.resolve(["signoff/pad.toml"], ["build/lib/tt/pad__tt.lib"], "signoff/pending")
    assert checked["waived"] == {"signoff/pad.toml": UNBUILT}


def test_corner_with_an_empty_lib_needs_its_row(pad):
    (pad / "signoff/pad.toml").write_text(PAD + '[[corner]]\nname = "ss"\nlib = []\n')
    assert "build/netlists/ss/pad.sp" not in cli.configured_paths("signoff/pad.toml")[1]
    pending(pad, [key for key in UNBUILT if "ss/" not in key])
    with pytest.raises(cli.RunError, match="no row pad:liberty:ss/present$"):
        cli.resolve(["signoff/pad.toml"], ["build/lib/tt/pad__tt.lib"], "signoff/pending")


def test_netlist_of_a_built_corner_missing_fails(pad):
    (pad / "build/netlists/tt_eol10y/pad.sp").unlink()
    with pytest.raises(cli.RunError, match="missing signoff/pad.toml: build/netlists/tt_eol10y/pad.sp"):
        cli.resolve(["signoff/pad.toml"], ["build/lib/tt/pad__tt.lib"], "signoff/pending")


def test_garbled_pending_fails(pad):
    (pad / "signoff/pending").write_text("pad:liberty:ss/present not built yet\n")
    with pytest.raises(cli.RunError, match="not a row"):
        cli.resolve(["signoff/pad.toml"], ["build/lib/tt/pad__tt.lib"], "signoff/pending")


def test_missing_pending_fails(pad):
    (pad / "signoff/pending").unlink()
    with pytest.raises(cli.RunError, match="signoff/pending is missing"):
        cli.resolve(["signoff/x.toml"], ["build/lib/tt/pad__tt.lib"], "signoff/pending")


def test_run_reads_the_project_pending_file(pad, monkeypatch, capsys):
    monkeypatch.setenv("TARNISH_ROOT", str(pad))
    monkeypatch.setattr(cli, "run_cell", lambda *args: [])
    (pad / "profiles").mkdir()
    (pad / "profiles/short.toml").write_text('name = "short"\ncells = ["pad"]\ncorners = ["tt"]\n')
    command = ["run", "profiles/short.toml", "--configs", "signoff/pad.toml", "--workers", "1"]
    assert cli.main(command) == 0

    pending(pad, UNBUILT[1:])
    assert cli.main(command) == 1
    assert "no row pad:liberty:ss/present" in capsys.readouterr().out


def test_use_class_of_a_corner():
    profile = {"use_class": {"a": {"corners": ["tt", "ss"]}, "b": {"corners": ["ff"]}}}
    assert cli.class_of(profile, "ss") == "a"
    assert cli.class_of(profile, "ff") == "b"
    with pytest.raises(cli.RunError):
        cli.class_of(profile, "nokit")
    with pytest.raises(cli.RunError):
        cli.class_of({"use_class": {"a": {"corners": ["tt"]}, "b": {"corners": ["tt"]}}}, "tt")


# libraries of an earlier run

CELL = "sample_pad"
PROFILE = {"name": "eol10y", "use_class": {"vddio3v3": {"corners": ["tt"]}}}


def verdict(cell, name):
    return corners.build() / "kitcompare" / f"{cell}.{name}.json"


@pytest.fixture
def earlier(tmp_path, monkeypatch):
    """A build folder holding the libraries of an earlier run at tt and tt_eol10y, its passing kit
    comparison at tt, and the same of another cell."""
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    for cell in (CELL, "other_pad"):
        for name in ("tt", "tt_eol10y"):
            path = corners.library(cell, name)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("earlier run")
        verdict(cell, "tt").parent.mkdir(parents=True, exist_ok=True)
        verdict(cell, "tt").write_text('{"verdict": "pass"}')
    return tmp_path


def test_clear_outputs(earlier):
    removed = cli.clear_outputs(CELL, ["tt", "tt_eol10y", "ss"])
    assert removed == [corners.library(CELL, "tt"), verdict(CELL, "tt"), corners.library(CELL, "tt_eol10y")]
    assert not any(path.exists() for path in removed)
    assert corners.library("other_pad", "tt").read_text() == "earlier run"
    assert corners.library("other_pad", "tt_eol10y").read_text() == "earlier run"
    assert verdict("other_pad", "tt").is_file()
    assert cli.clear_outputs(CELL, ["tt", "tt_eol10y"]) == []


@pytest.fixture
def stages(earlier, monkeypatch):
    """Every stage of run_cell replaced by a stand-in; the kit comparison at tt misses its limit."""
    from tarnish import aged, characterise, kitcompare, kitlib, netlist, report, shift, stress

    for module, name in ((netlist, "prepare"), (kitlib, "plan"), (shift, "run"), (aged, "write_aged")):
        monkeypatch.setattr(module, name, lambda *args: None)
    monkeypatch.setattr(stress, "run", lambda *args: types.SimpleNamespace(cpu_geometry=1.0, cpu_stress=2.0))
    monkeypatch.setattr(kitlib, "load", lambda cell, name: {"cell": cell, "corner": name})
    reports = []
    monkeypatch.setattr(report, "write", lambda *args: reports.append(args[:2]) or "report.md")

    def characterised(cell, name, workers):
        corners.tables(cell, name).parent.mkdir(parents=True, exist_ok=True)
        corners.tables(cell, name).write_text("{}")

    monkeypatch.setattr(characterise, "characterise", characterised)
    monkeypatch.setattr(kitcompare, "compare", lambda plan, tables: {
        "cell": plan["cell"], "corner": plan["corner"], "pooled_median_pct": 30.0, "compared": 9,
        "tables": [{"arc": "PAD_to_OUT_0", "table": "cell_rise", "compared": 9}]})

    def written(cell, name, notes, use_class=""):
        corners.library(cell, name).write_text("this run")
        return corners.library(cell, name)

    monkeypatch.setattr(cli, "write_library", written)
    return types.SimpleNamespace(root=earlier, reports=reports)


def test_corner_left_out_by_the_kit_comparison_leaves_no_library(stages):
    failures = cli.run_cell(CELL, ["tt"], "profile.toml", PROFILE, 2, "tarnish run")
    assert len(failures) == 1 and failures[0].startswith(f"{CELL} tt: ")
    assert not corners.library(CELL, "tt").exists()
    assert corners.library(CELL, "tt_eol10y").read_text() == "this run"
    assert json.loads(verdict(CELL, "tt").read_text())["verdict"].startswith("fail")
    assert stages.reports == [(CELL, "tt"), (CELL, "tt_eol10y")]


def test_failed_characterisation_leaves_no_library(stages, monkeypatch):
    from tarnish import characterise

    def broken(cell, name, workers):
        raise RuntimeError(f"{name}: arc deck stopped")

    monkeypatch.setattr(characterise, "characterise", broken)
    with pytest.raises(RuntimeError, match="arc deck stopped"):
        cli.run_cell(CELL, ["tt"], "profile.toml", PROFILE, 2, "tarnish run")
    assert not corners.library(CELL, "tt").exists()
    assert not corners.library(CELL, "tt_eol10y").exists()
    assert not verdict(CELL, "tt").exists()
    assert corners.library("other_pad", "tt").read_text() == "earlier run"


def test_kit_comparison_that_cannot_run_leaves_no_verdict(stages, monkeypatch):
    from tarnish import kitcompare

    def unreadable(plan, tables):
        raise kitcompare.CompareError("PAD_to_OUT_0 cell_rise: none of our 9 points lies inside the kit's grid")

    monkeypatch.setattr(kitcompare, "compare", unreadable)
    with pytest.raises(kitcompare.CompareError):
        cli.run_cell(CELL, ["tt"], "profile.toml", PROFILE, 2, "tarnish run")
    assert not verdict(CELL, "tt").exists()
    assert not corners.library(CELL, "tt").exists()
    assert not corners.library(CELL, "tt_eol10y").exists()


def test_aged_only_cell_stresses_each_class_once_and_ages_each_corner(tmp_path, monkeypatch):
    from tarnish import aged, netlist, shift, stress

    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    profile = {"name": "eol10y", "use_class": {"vddio3v3": {"corners": ["tt", "ss"]},
                                               "vddio5v0": {"corners": ["ff"]}}}
    calls = []
    monkeypatch.setattr(netlist, "prepare", lambda cell, bases: calls.append(("prepare", tuple(bases))))
    monkeypatch.setattr(stress, "run", lambda cell, use_class, *args: calls.append(("stress", use_class))
                        or types.SimpleNamespace(cpu_geometry=1.0, cpu_stress=2.0, peak_bytes=2**20))
    monkeypatch.setattr(shift, "run", lambda cell, use_class, *args: calls.append(("shift", use_class)))
    monkeypatch.setattr(aged, "write_aged", lambda cell, fresh, old, shifts: calls.append(("aged", fresh, old,
                                                                                           shifts.name)) or old)
    cli.age_cell("pad", ["tt", "ss", "ff"], "profile.toml", profile, 2)
    assert calls[0] == ("prepare", ("tt", "ss", "ff"))
    assert sorted(c[1] for c in calls if c[0] == "stress") == ["vddio3v3", "vddio5v0"]
    assert sorted(c[1] for c in calls if c[0] == "shift") == ["vddio3v3", "vddio5v0"]
    assert sorted(c[1:] for c in calls if c[0] == "aged") == [
        ("ff", "ff_eol10y", "pad.vddio5v0.shifts.csv"), ("ss", "ss_eol10y", "pad.vddio3v3.shifts.csv"),
        ("tt", "tt_eol10y", "pad.vddio3v3.shifts.csv")]


def test_cells_narrow_a_profile_and_refuse_a_stranger(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "profile.toml").write_text('name = "eol10y"\ncells = ["pad"]\ncorners = ["tt"]\n')
    with pytest.raises(SystemExit):
        cli.main(["run", "profile.toml", "--cells", "nokit_pad"])
    assert "no cell nokit_pad" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cli.main(["run", "--sample", "ci", "--cells", "pad"])
