import pytest

from tarnish import corners, envelope

XRES = "sky130_fd_io__top_xres4v2"


def test_xres_levels():
    env = envelope.load(XRES, corners.corner("tt"))
    assert env.supplies()["VDDIO_Q"] == 3.3
    assert env.high("ENABLE_VDDIO") == 1.8
    assert env.straps() == {"DISABLE_PULLUP_H": 3.3}


def test_legal_excludes_the_hold_state():
    env = envelope.load(XRES, corners.corner("tt"))
    assert not env.allowed({"ENABLE_H": 1, "ENABLE_VDDIO": 0})
    assert env.allowed({"ENABLE_H": 0, "ENABLE_VDDIO": 1})
    assert env.allowed({"ENABLE_H": 1, "ENABLE_VDDIO": 1})


def test_evaluate_function():
    function = "(PAD & !INP_SEL_H) | (FILT_IN_H & INP_SEL_H)"
    assert envelope.evaluate(function, {"PAD": 1, "INP_SEL_H": 0, "FILT_IN_H": 0})
    assert not envelope.evaluate(function, {"PAD": 1, "INP_SEL_H": 1, "FILT_IN_H": 0})
    assert envelope.evaluate("A ^ B", {"A": 1, "B": 0})
    assert not envelope.evaluate("A ^ B", {"A": 1, "B": 1})


def test_garbled_expression_fails():
    with pytest.raises(ValueError):
        envelope.evaluate("(A & B", {"A": 1, "B": 1})
    with pytest.raises(ValueError):
        envelope.evaluate("A % B", {"A": 1, "B": 1})
    with pytest.raises(KeyError):
        envelope.evaluate("A & C", {"A": 1})


def test_unknown_pad_fails():
    with pytest.raises(FileNotFoundError):
        envelope.load("nokit_pad", corners.corner("tt"))
