import pytest

from tarnish import spice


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
