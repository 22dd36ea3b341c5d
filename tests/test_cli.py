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


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/x.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff/x.toml").write_text(CONFIG.format(limits="signoff/x.limits.toml"))
    for path in ("build/lib/tt/pad__tt.lib", "build/netlists/tt/pad.sp"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("x")
    return tmp_path


def test_configured_paths(project):
    names, paths = cli.configured_paths("signoff/x.toml")
    assert names == ["tt"]
    assert paths == ["build/lib/tt/pad__tt.lib", "build/netlists/tt/pad.sp"]


def test_everything_present_passes(project):
    cli.resolve(["signoff/x.toml"], ["build/lib/tt/pad__tt.lib"])


def test_missing_configured_path_fails(project):
    (project / "build/netlists/tt/pad.sp").unlink()
    with pytest.raises(cli.RunError, match="missing"):
        cli.resolve(["signoff/x.toml"], ["build/lib/tt/pad__tt.lib"])


def test_unsigned_library_fails(project):
    extra = project / "build/lib/ss/pad__ss.lib"
    extra.parent.mkdir(parents=True)
    extra.write_text("x")
    with pytest.raises(cli.RunError, match="no signoff configuration"):
        cli.resolve(["signoff/x.toml"], ["build/lib/tt/pad__tt.lib", "build/lib/ss/pad__ss.lib"])


def test_use_class_of_a_corner():
    profile = {"use_class": {"a": {"corners": ["tt", "ss"]}, "b": {"corners": ["ff"]}}}
    assert cli.class_of(profile, "ss") == "a"
    assert cli.class_of(profile, "ff") == "b"
    with pytest.raises(cli.RunError):
        cli.class_of(profile, "nokit")
    with pytest.raises(cli.RunError):
        cli.class_of({"use_class": {"a": {"corners": ["tt"]}, "b": {"corners": ["tt"]}}}, "tt")
