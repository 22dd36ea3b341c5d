import pytest

from tarnish import checks

TARGETS = {"TIE_HI_ESD": ("1", 3.3), "TIE_LO_ESD": ("0", 0.0)}
STATES = [{"index": 0}, {"index": 1}]


def values(hi, lo):
    return {"tie_hi_esd_0_s0": [3.3], "tie_hi_esd_0_s1": [hi], "tie_lo_esd_1_s0": [0.0], "tie_lo_esd_1_s1": [lo]}


def test_ties_within_band():
    assert checks.judge_ties(values(3.3 - 0.32, 0.0), TARGETS, 3.3, STATES) == pytest.approx(0.32)


def test_tie_just_past_band_fails():
    with pytest.raises(checks.CheckError):
        checks.judge_ties(values(3.3, 0.34), TARGETS, 3.3, STATES)
    with pytest.raises(checks.CheckError):
        checks.judge_ties(values(3.3 - 0.34, 0.0), TARGETS, 3.3, STATES)


def test_worst_is_taken_in_either_order():
    assert checks.judge_ties(values(3.2, 0.05), TARGETS, 3.3, STATES) == pytest.approx(0.1)
    assert checks.judge_ties(values(3.25, 0.1), TARGETS, 3.3, STATES) == pytest.approx(0.1)


def test_missing_level_fails():
    found = values(3.3, 0.0)
    del found["tie_lo_esd_1_s1"]
    with pytest.raises(checks.CheckError):
        checks.judge_ties(found, TARGETS, 3.3, STATES)


def test_missing_kit_comparison_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    with pytest.raises(checks.CheckError):
        checks.kit_median("nokit_pad", "tt")
