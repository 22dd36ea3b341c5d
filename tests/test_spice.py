import pytest

from tarnish import corners, spice


@pytest.mark.parametrize("line", [
    "Warning from checkvalid: vector dm is not available or has zero length.",
    "1: No such file or directory",
    "Error: no such device or model name vdm",
])
def test_control_language_misreads_are_errors(line):
    assert spice.errors(f"Circuit: x\n{line}\nv_out = 1.0\n") == [line]


def test_clean_log_has_no_error():
    assert spice.errors("Circuit: x\nDoing analysis at TEMP = 25.000000\nv_out = 1.0\n") == []


DECK = """* bus port names in the control language
V1 a 0 dc 1
R1 a 0 1k
.control
op
{line}
.endc
.end
"""


@pytest.mark.spice
@pytest.mark.parametrize("line", ["print v(DM[2])", "alter @v_pad<1>[dc] = 0"])
def test_bracketed_name_in_a_control_line_fails_the_run(tmp_path, line):
    with pytest.raises(spice.SpiceError):
        spice.run(DECK.format(line=line), tmp_path, "bad")


@pytest.mark.spice
def test_plain_control_line_runs(tmp_path):
    log = spice.run(DECK.format(line="let va = v(a)\nprint va"), tmp_path, "good")
    assert spice.values(log)["va"] == [1.0]


# the cut model file and the kit's whole section

def test_cut_models_needs_the_file_that_prepare_writes(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="run prepare"):
        spice.cut_models("pad", "tt_eol10y")
    path = corners.models("pad", "tt_eol10y")
    assert path == tmp_path / "build/models/tt/pad.spice"
    path.parent.mkdir(parents=True)
    path.write_text("* cut\n")
    assert spice.cut_models("pad", "tt_eol10y") == f".include {path}\n"


def test_whole_kit_replaces_the_one_cut_include(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "cut_models", lambda cell, corner: f".include {cell}_{corner}.spice\n")
    monkeypatch.setattr(spice, "models_header", lambda process: f".lib kit.lib {process}\n")
    corner = corners.corner("ss_eol10y")
    deck = "* title\n.include pad_ss_eol10y.spice\n.include pad.sp\n.end\n"
    assert spice.whole_kit(deck, "pad", corner) == "* title\n.lib kit.lib ss\n.include pad.sp\n.end\n"
    twice = deck.replace(".include pad.sp", ".include pad_ss_eol10y.spice")
    for wrong in (deck.replace("pad_ss_eol10y", "other_ss_eol10y"), twice):
        with pytest.raises(spice.SpiceError, match="not once"):
            spice.whole_kit(wrong, "pad", corner)
