import pytest

from tarnish import checks, spice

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


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("pin", ["hi", "lo"])
def test_band_edge(share, passes, pin):
    miss = share * 3.3
    found = values(3.3 - miss, 0.0) if pin == "hi" else values(3.3, miss)
    if passes:
        assert checks.judge_ties(found, TARGETS, 3.3, STATES) == pytest.approx(miss)
    else:
        with pytest.raises(checks.CheckError):
            checks.judge_ties(found, TARGETS, 3.3, STATES)


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_worst_over_states_in_either_order(first, second):
    found = {"tie_hi_esd_0_s0": [3.3 - first], "tie_hi_esd_0_s1": [3.3 - second],
             "tie_lo_esd_1_s0": [0.0], "tie_lo_esd_1_s1": [0.0]}
    assert checks.judge_ties(found, TARGETS, 3.3, STATES) == pytest.approx(0.2)


def test_no_state_fails():
    with pytest.raises(checks.CheckError, match="no legal input state"):
        checks.judge_ties(values(3.3, 0.0), TARGETS, 3.3, [])


def test_no_target_fails():
    with pytest.raises(checks.CheckError, match="no tie output"):
        checks.judge_ties(values(3.3, 0.0), {}, 3.3, STATES)


@pytest.mark.parametrize("swing", [0.0, float("nan")])
def test_no_swing_fails(swing):
    with pytest.raises(checks.CheckError):
        checks.judge_ties(values(3.3, 0.0), TARGETS, swing, STATES)


def test_missing_level_fails():
    found = values(3.3, 0.0)
    del found["tie_lo_esd_1_s1"]
    with pytest.raises(checks.CheckError):
        checks.judge_ties(found, TARGETS, 3.3, STATES)


def test_missing_kit_comparison_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    with pytest.raises(checks.CheckError):
        checks.kit_median("nokit_pad", "tt")


def test_kit_median_of_each_view(tmp_path, monkeypatch):
    import json

    from tarnish import kitcompare

    monkeypatch.setenv("TARNISH_ROOT", str(tmp_path))
    for view_, verdict in (("extracted", "pass"), ("plain", "fail: pooled median 26.00% exceeds 25%")):
        path = kitcompare.output("pad", "tt", view_)
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"view": view_, "verdict": verdict, "pooled_median_pct": 6.0}))
    assert checks.kit_median("pad", "tt", "extracted")["pooled_median_pct"] == 6.0
    with pytest.raises(checks.CheckError, match="plain view: fail"):
        checks.kit_median("pad", "tt", "plain")
    kitcompare.output("pad", "tt", "extracted").write_text(json.dumps({"view": "plain", "verdict": "pass"}))
    with pytest.raises(checks.CheckError, match="records the plain view"):
        checks.kit_median("pad", "tt", "extracted")


@pytest.mark.parametrize("level", [float("nan"), float("inf")])
def test_level_that_is_not_a_number_fails(level):
    with pytest.raises(checks.CheckError):
        checks.judge_ties(values(3.3, level), TARGETS, 3.3, STATES)


def test_empty_level_fails():
    found = values(3.3, 0.0)
    found["tie_lo_esd_1_s1"] = []
    with pytest.raises(checks.CheckError):
        checks.judge_ties(found, TARGETS, 3.3, STATES)


def test_garbled_printed_level_fails():
    log = "\n".join(["tie_hi_esd_0_s0 = 3.300000e+00", "tie_hi_esd_0_s1 = 3.29999e+00",
                     "tie_lo_esd_1_s0 = 1.0e-06", "tie_lo_esd_1_s1 = 2.1e-0x"])
    found = spice.values(log)
    with pytest.raises(checks.CheckError, match="TIE_LO_ESD at state 1"):
        checks.judge_ties(found, TARGETS, 3.3, STATES)
    found["tie_lo_esd_1_s1"] = [2.1e-6]
    assert checks.judge_ties(found, TARGETS, 3.3, STATES) == pytest.approx(1e-5, rel=1e-3)
