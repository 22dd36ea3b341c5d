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
lib = ["build/lib/plain/tt/pad__tt.lib"]
[library]
cells = ["pad"]
netlist = "build/netlists/plain/{{corner}}/{{cell}}.sp"
"""

# a pad's locked file: six corners, of which the configuration below builds two
SIX = "\n".join(f'[[corner]]\nname = "{name}"\nprocess = "{name[:2]}"\nvdd = 1.8\ntemp = 25'
                for name in ("tt", "ss", "ff", "tt_eol10y", "ss_eol10y", "ff_eol10y"))

PAD = """
include = "signoff/pad.limits.toml"
[[corner]]
name = "tt"
lib = ["build/lib/plain/tt/pad__tt.lib"]
[[corner]]
name = "tt_eol10y"
lib = ["build/lib/plain/tt_eol10y/pad__tt_eol10y.lib"]
[library]
cells = ["pad"]
netlist = "build/netlists/plain/{corner}/{cell}.sp"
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
    touch(tmp_path, "build/lib/plain/tt/pad__tt.lib", "build/netlists/plain/tt/pad.sp")
    return tmp_path


@pytest.fixture
def pad(project):
    (project / "signoff/pad.limits.toml").write_text('kind = "models"\nkit = "sky130"\n' + SIX)
    (project / "signoff/pad.toml").write_text(PAD)
    touch(project, "build/lib/plain/tt_eol10y/pad__tt_eol10y.lib", "build/netlists/plain/tt_eol10y/pad.sp")
    pending(project, ["tarnish:cell:other"] + UNBUILT)
    return project


def test_configured_paths(project):
    names, paths = cli.configured_paths("signoff/x.toml")
    assert names == ["tt"]
    assert paths == ["build/lib/plain/tt/pad__tt.lib", "build/netlists/plain/tt/pad.sp"]


def test_everything_present_passes(project):
    checked = cli.resolve(["signoff/x.toml"], ["build/lib/plain/tt/pad__tt.lib"], "signoff/pending")
    assert checked == {"found": {"signoff/x.toml": ["build/lib/plain/tt/pad__tt.lib", "build/netlists/plain/tt/pad.sp"]},
                       "waived": {"signoff/x.toml": []},
                       "covered": [str(project / "build/lib/plain/tt/pad__tt.lib")]}


def test_missing_configured_path_fails(project):
    (project / "build/netlists/plain/tt/pad.sp").unlink()
    with pytest.raises(cli.RunError, match="missing signoff/x.toml: build/netlists/plain/tt/pad.sp"):
        cli.resolve(["signoff/x.toml"], ["build/lib/plain/tt/pad__tt.lib"], "signoff/pending")


def test_unsigned_library_fails(project):
    touch(project, "build/lib/plain/ss/pad__ss.lib")
    with pytest.raises(cli.RunError, match="no signoff configuration"):
        cli.resolve(["signoff/x.toml"], ["build/lib/plain/tt/pad__tt.lib", "build/lib/plain/ss/pad__ss.lib"], "signoff/pending")


def test_netlists_only_of_corners_with_a_lib(pad):
    names, paths = cli.configured_paths("signoff/pad.toml")
    assert names == ["tt", "ss", "ff", "tt_eol10y", "ss_eol10y", "ff_eol10y"]
    assert paths == ["build/lib/plain/tt/pad__tt.lib", "build/lib/plain/tt_eol10y/pad__tt_eol10y.lib",
                     "build/netlists/plain/tt/pad.sp", "build/netlists/plain/tt_eol10y/pad.sp"]
    assert cli.unbuilt_rows("signoff/pad.toml") == UNBUILT


def test_unbuilt_corners_with_their_rows_pass(pad):
    written = ["build/lib/plain/tt/pad__tt.lib", "build/lib/plain/tt_eol10y/pad__tt_eol10y.lib"]
    checked = cli.resolve(["signoff/x.toml", "signoff/pad.toml"], written, "signoff/pending")
    assert checked["covered"] == sorted(str(pad / path) for path in written)
    assert checked["found"]["signoff/pad.toml"] == written + ["build/netlists/plain/tt/pad.sp",
                                                              "build/netlists/plain/tt_eol10y/pad.sp"]
    assert checked["waived"] == {"signoff/x.toml": [], "signoff/pad.toml": UNBUILT}


@pytest.mark.parametrize("key", UNBUILT)
def test_missing_row_fails(pad, key):
    pending(pad, ["tarnish:cell:other"] + [other for other in UNBUILT if other != key])
    with pytest.raises(cli.RunError, match=f"signoff/pad.toml .* no row {key}$"):
        cli.resolve(["signoff/pad.toml"], ["build/lib/plain/tt/pad__tt.lib"], "signoff/pending")


def test_row_of_another_name_or_check_fails(pad):
    others = [key.replace("pad:", "sample:", 1) for key in UNBUILT] + ["pad:arcs:ss/present"]
    pending(pad, [key for key in UNBUILT if "ss/" not in key] + others)
    with pytest.raises(cli.RunError, match="no row pad:liberty:ss/present"):
        cli.resolve(["signoff/pad.toml"], ["build/lib/plain/tt/pad__tt.lib"], "signoff/pending")


def test_name_key_names_the_rows(pad):
    text = (pad / "signoff/pad.toml").read_text()
    (pad / "signoff/pad.toml").write_text('name = "ring"\n' + text)
    assert cli.unbuilt_rows("signoff/pad.toml")[0] == "ring:liberty:ss/present"
    with pytest.raises(cli.RunError, match="no row ring:liberty:ss/present"):
        cli.resolve(["signoff/pad.toml"], ["build/lib/plain/tt/pad__tt.lib"], "signoff/pending")


def test_wildcard_row_covers_every_corner(pad):
    pending(pad, ["pad:liberty:*/present"])
    checked = cli.resolve(["signoff/pad.toml"], ["build/lib/plain/tt/pad__tt.lib"], "signoff/pending")
    assert checked["waived"] == {"signoff/pad.toml": UNBUILT}


def test_corner_with_an_empty_lib_needs_its_row(pad):
    (pad / "signoff/pad.toml").write_text(PAD + '[[corner]]\nname = "ss"\nlib = []\n')
    assert "build/netlists/plain/ss/pad.sp" not in cli.configured_paths("signoff/pad.toml")[1]
    pending(pad, [key for key in UNBUILT if "ss/" not in key])
    with pytest.raises(cli.RunError, match="no row pad:liberty:ss/present$"):
        cli.resolve(["signoff/pad.toml"], ["build/lib/plain/tt/pad__tt.lib"], "signoff/pending")


def test_netlist_of_a_built_corner_missing_fails(pad):
    (pad / "build/netlists/plain/tt_eol10y/pad.sp").unlink()
    with pytest.raises(cli.RunError, match="missing signoff/pad.toml: build/netlists/plain/tt_eol10y/pad.sp"):
        cli.resolve(["signoff/pad.toml"], ["build/lib/plain/tt/pad__tt.lib"], "signoff/pending")


def test_garbled_pending_fails(pad):
    (pad / "signoff/pending").write_text("pad:liberty:ss/present not built yet\n")
    with pytest.raises(cli.RunError, match="not a row"):
        cli.resolve(["signoff/pad.toml"], ["build/lib/plain/tt/pad__tt.lib"], "signoff/pending")


def test_missing_pending_fails(pad):
    (pad / "signoff/pending").unlink()
    with pytest.raises(cli.RunError, match="signoff/pending is missing"):
        cli.resolve(["signoff/x.toml"], ["build/lib/plain/tt/pad__tt.lib"], "signoff/pending")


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


def verdict(cell, name, view_="plain"):
    return corners.build() / "kitcompare" / view_ / f"{cell}.{name}.json"


@pytest.fixture
def earlier(tmp_path, monkeypatch):
    """A build folder holding the libraries of an earlier run at tt and tt_eol10y, its passing kit
    comparison at tt, and the same of another cell. The cell's library at tt and its kit comparison
    are there in the extracted view too."""
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    (tmp_path / "signoff").mkdir()
    pending(tmp_path, [])
    for cell in (CELL, "other_pad"):
        for name in ("tt", "tt_eol10y"):
            path = corners.library(cell, name)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("earlier run")
        verdict(cell, "tt").parent.mkdir(parents=True, exist_ok=True)
        verdict(cell, "tt").write_text('{"verdict": "pass"}')
    for path in (corners.library(CELL, "tt", "extracted"), verdict(CELL, "tt", "extracted")):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("earlier run")
    return tmp_path


def test_clear_outputs(earlier):
    removed = cli.clear_outputs(CELL, ["tt", "tt_eol10y", "ss"])
    assert removed == [corners.library(CELL, "tt", "extracted"), verdict(CELL, "tt", "extracted"),
                       corners.library(CELL, "tt"), verdict(CELL, "tt"), corners.library(CELL, "tt_eol10y")]
    assert not any(path.exists() for path in removed)
    assert corners.library("other_pad", "tt").read_text() == "earlier run"
    assert corners.library("other_pad", "tt_eol10y").read_text() == "earlier run"
    assert verdict("other_pad", "tt").is_file()
    assert cli.clear_outputs(CELL, ["tt", "tt_eol10y"]) == []


@pytest.fixture
def stages(earlier, monkeypatch):
    """Every stage of run_cell replaced by a stand-in; the kit comparison at tt misses its limit in
    either view unless a test sets the medians."""
    from tarnish import aged, characterise, kitcompare, kitlib, netlist, report, shift, stress

    for module, name in ((netlist, "prepare"), (kitlib, "plan"), (shift, "run")):
        monkeypatch.setattr(module, name, lambda *args: None)
    aged_views = []
    monkeypatch.setattr(aged, "write_aged", lambda *args, view_=None: aged_views.append(view_))
    monkeypatch.setattr(stress, "run", lambda *args: types.SimpleNamespace(cpu_geometry=1.0, cpu_stress=2.0))
    monkeypatch.setattr(kitlib, "load", lambda cell, name: {"cell": cell, "corner": name})
    reports = []
    monkeypatch.setattr(report, "write", lambda *args: reports.append(args[:2]) or "report.md")
    characterised = []

    def characterise_stand_in(cell, name, workers, view_=None, refine=True):
        characterised.append((name, view_, refine))
        path = corners.tables(cell, name, view_)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"view": corners.view(cell, view_), "refined": refine}))

    monkeypatch.setattr(characterise, "characterise", characterise_stand_in)
    medians = {"extracted": 30.0, "plain": 30.0}
    monkeypatch.setattr(kitcompare, "compare", lambda plan, tables, view_=None: {
        "cell": plan["cell"], "corner": plan["corner"], "view": tables["view"], "refined": tables["refined"],
        "limit_pct": kitcompare.LIMITS_PCT[tables["view"]], "pooled_median_pct": medians[tables["view"]],
        "compared": 9, "tables": [{"arc": "PAD_to_OUT_0", "table": "cell_rise", "compared": 9}]})

    def written(cell, name, notes, use_class="", view_=None):
        path = corners.library(cell, name, view_)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("this run")
        return path

    monkeypatch.setattr(cli, "write_library", written)
    return types.SimpleNamespace(root=earlier, reports=reports, characterised=characterised, medians=medians,
                                 aged_views=aged_views)


def test_corner_left_out_by_the_kit_comparison_leaves_no_library(stages):
    failures = cli.run_cell(CELL, ["tt"], "profile.toml", PROFILE, 2, "tarnish run")
    assert len(failures) == 1 and failures[0].startswith(f"{CELL} tt: ")
    assert not corners.library(CELL, "tt").exists()
    assert corners.library(CELL, "tt_eol10y").read_text() == "this run"
    assert json.loads(verdict(CELL, "tt").read_text())["verdict"].startswith("fail")
    assert stages.reports == [(CELL, "tt"), (CELL, "tt_eol10y")]


def test_failed_characterisation_leaves_no_library(stages, monkeypatch):
    from tarnish import characterise

    def broken(cell, name, workers, view_=None, refine=True):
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

    def unreadable(plan, tables, view_=None):
        raise kitcompare.CompareError("PAD_to_OUT_0 cell_rise: none of our 9 points lies inside the kit's grid")

    monkeypatch.setattr(kitcompare, "compare", unreadable)
    with pytest.raises(kitcompare.CompareError):
        cli.run_cell(CELL, ["tt"], "profile.toml", PROFILE, 2, "tarnish run")
    assert not verdict(CELL, "tt").exists()
    assert not corners.library(CELL, "tt").exists()
    assert not corners.library(CELL, "tt_eol10y").exists()


def test_plain_comparison_beside_the_extracted_view(stages):
    stages.medians.update(extracted=8.0, plain=24.0)
    failures = cli.run_cell(CELL, ["tt"], "profile.toml", PROFILE, 3, "tarnish run", "extracted", ["tt"])
    assert failures == []
    assert sorted(stages.characterised) == [("tt", "extracted", True), ("tt", "plain", False),
                                            ("tt_eol10y", "extracted", True)]
    assert stages.aged_views == ["extracted"]

    plain = json.loads(verdict(CELL, "tt", "plain").read_text())
    assert (plain["view"], plain["limit_pct"], plain["refined"], plain["verdict"]) == ("plain", 25.0, False, "pass")
    extracted = json.loads(verdict(CELL, "tt", "extracted").read_text())
    assert (extracted["view"], extracted["limit_pct"], extracted["verdict"]) == ("extracted", 10.0, "pass")

    # the plain comparison writes no library
    assert corners.library(CELL, "tt", "extracted").read_text() == "this run"
    assert corners.library(CELL, "tt_eol10y", "extracted").read_text() == "this run"
    assert not corners.library(CELL, "tt", "plain").exists()


def test_plain_comparison_that_misses_fails_the_run(stages):
    stages.medians.update(extracted=8.0, plain=26.0)
    failures = cli.run_cell(CELL, ["tt"], "profile.toml", PROFILE, 3, "tarnish run", "extracted", ["tt"])
    assert len(failures) == 1 and failures[0].startswith(f"{CELL} tt plain view: ")
    assert json.loads(verdict(CELL, "tt", "plain").read_text())["verdict"].startswith("fail")
    assert corners.library(CELL, "tt", "extracted").read_text() == "this run"


def test_extracted_view_is_held_to_its_own_limit(stages):
    stages.medians.update(extracted=11.0, plain=11.0)
    failures = cli.run_cell(CELL, ["tt"], "profile.toml", PROFILE, 3, "tarnish run", "extracted", ["tt"])
    assert len(failures) == 1 and failures[0].startswith(f"{CELL} tt: ")
    assert "exceeds 10%" in failures[0]
    assert not corners.library(CELL, "tt", "extracted").exists()


def test_plain_run_makes_no_second_plain_comparison(stages):
    stages.medians.update(plain=20.0)
    assert cli.run_cell(CELL, ["tt"], "profile.toml", PROFILE, 2, "tarnish run", None, ["tt"]) == []
    assert sorted(stages.characterised) == [("tt", "plain", True), ("tt_eol10y", "plain", True)]
    assert not verdict(CELL, "tt", "extracted").exists()


def test_plain_comparison_of_a_corner_not_built_is_refused(stages):
    with pytest.raises(cli.RunError, match="plain comparison at ss"):
        cli.run_cell(CELL, ["tt"], "profile.toml", PROFILE, 2, "tarnish run", "extracted", ["ss"])


def test_sample_passes_its_view_and_plain_comparison(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    calls = []
    monkeypatch.setattr(cli, "read_profile", lambda path: {"name": "eol10y"})
    monkeypatch.setattr(cli, "run_cell", lambda cell, *args: calls.append((cell, *args[5:])) or [])
    monkeypatch.setattr(cli, "age_cell", lambda *args: None)
    monkeypatch.setattr(cli, "resolve", lambda *args: None)
    assert cli.main(["run", "--sample", "ci", "--workers", "1"]) == 0
    assert cli.main(["run", "--sample", "ci", "--workers", "1", "--view", "plain"]) == 0
    assert calls == [("sky130_fd_io__top_xres4v2", None, ["tt"]), ("sky130_fd_io__top_xres4v2", "plain", ["tt"])]


def test_extracted_view_of_a_cell_without_one_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "profile.toml").write_text('name = "eol10y"\ncells = ["pad"]\ncorners = ["tt"]\n')
    with pytest.raises(SystemExit):
        cli.main(["run", "profile.toml", "--view", "extracted"])
    assert "no extracted view of pad" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cli.main(["run", "profile.toml", "--view", "layout"])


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


# intervals that refinement leaves past its bound

MISSED = {"axis": "index_2", "low": 91.2100569, "high": 552.0226569, "point": [1.5, 224.38], "table": "cell_fall",
          "measured": 15.9, "interpolated": 15.5, "excess": 1.26}


def grid_tables(root, missed, name="tt"):
    path = corners.tables(CELL, name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"arcs": [{"id": "OUT_to_PAD_8", "missed": missed}, {"id": "OUT_to_PAD_9", "missed": []}]}))


def rows(root, text):
    (root / "signoff/pending").write_text("# open items\n" + text)
    return root / "signoff/pending"


def test_interval_past_the_bound_must_stand_as_a_miss(earlier):
    grid_tables(earlier, [MISSED, dict(MISSED, low=53.8, high=91.2, excess=1.1)])
    path = rows(earlier, "")
    problems = cli.check_grid(CELL, ["tt"], None, path)
    assert len(problems) == 1 and problems[0].startswith(f"tarnish:grid:{CELL}/tt/OUT_to_PAD_8: ")
    assert "2 intervals miss" in problems[0] and "cell_fall between the load points 91.2101 and 552.023" in problems[0]
    assert "-2.52% at slew 1.5, load 224.38" in problems[0]
    path = rows(earlier, f"tarnish:grid:{CELL}/tt/OUT_to_PAD_8  not built yet\n")
    assert len(cli.check_grid(CELL, ["tt"], None, path)) == 1
    path = rows(earlier, f"tarnish:grid:{CELL}/tt/OUT_to_PAD_8  miss: cell_fall 2.5% at 224 pF\n")
    assert cli.check_grid(CELL, ["tt"], None, path) == []
    path = rows(earlier, f"tarnish:grid:{CELL}/*/OUT_to_PAD_8  miss: cell_fall 2.5% at 224 pF\n")
    assert cli.check_grid(CELL, ["tt"], None, path) == []


def test_row_for_an_arc_that_passes_fails(earlier):
    grid_tables(earlier, [])
    path = rows(earlier, f"tarnish:grid:{CELL}/tt/OUT_to_PAD_8  miss: cell_fall 2.5% at 224 pF\n")
    problems = cli.check_grid(CELL, ["tt"], None, path)
    assert len(problems) == 1 and "left no interval past its bound" in problems[0]
    # a row of another corner or cell stands for nothing here
    path = rows(earlier, f"tarnish:grid:{CELL}/ss/OUT_to_PAD_8  miss: x\ntarnish:grid:other_pad/tt/OUT_to_PAD_8  miss: x\n")
    assert cli.check_grid(CELL, ["tt"], None, path) == []


def test_grid_check_without_its_inputs_fails(earlier):
    grid_tables(earlier, [MISSED])
    with pytest.raises(cli.pending.PendingError):
        cli.check_grid(CELL, ["tt"], None, earlier / "signoff/none")
    path = rows(earlier, "tarnish:grid:x  the reason starts wrong\n")
    with pytest.raises(cli.pending.PendingError):
        cli.check_grid(CELL, ["tt"], None, path)
    with pytest.raises(FileNotFoundError):
        cli.check_grid(CELL, ["ss"], None, rows(earlier, ""))


def test_run_fails_on_an_unlisted_interval(stages, monkeypatch):
    from tarnish import characterise

    stages.medians.update(extracted=8.0, plain=8.0)

    def with_miss(cell, name, workers, view_=None, refine=True):
        path = corners.tables(cell, name, view_)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"view": corners.view(cell, view_), "refined": refine,
                                    "arcs": [{"id": "OUT_to_PAD_8", "missed": [MISSED] if name == "tt" else []}]}))

    monkeypatch.setattr(characterise, "characterise", with_miss)
    failures = cli.run_cell(CELL, ["tt"], "profile.toml", PROFILE, 2, "tarnish run")
    assert len(failures) == 1 and f"tarnish:grid:{CELL}/tt/OUT_to_PAD_8" in failures[0]
    rows(stages.root, f"tarnish:grid:{CELL}/tt/OUT_to_PAD_8  miss: cell_fall -2.52% at 224.38 pF\n")
    assert cli.run_cell(CELL, ["tt"], "profile.toml", PROFILE, 2, "tarnish run") == []
