import pytest

from tarnish import cli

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
    covered = cli.resolve(["signoff/x.toml"], ["build/lib/tt/pad__tt.lib"], "signoff/pending")
    assert covered == [str(project / "build/lib/tt/pad__tt.lib")]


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
    covered = cli.resolve(["signoff/x.toml", "signoff/pad.toml"], written, "signoff/pending")
    assert covered == sorted(str(pad / path) for path in written)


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
    cli.resolve(["signoff/pad.toml"], ["build/lib/tt/pad__tt.lib"], "signoff/pending")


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
