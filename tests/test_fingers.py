"""akimbo_pipe.fingers: parallel fingers as one device of m copies, carrying the fingers' totals."""

from pathlib import Path

import pytest

from akimbo_pipe import fingers

CASE = Path(__file__).parent / "cases" / "fingers_extracted.spice"


def devices(text):
    found = {}
    for line in fingers.logical_lines(text):
        device = fingers.parse_mos(line)
        if device:
            found[device[0]] = device
    return found


def test_three_nmos_fingers_become_one_device_of_three():
    text, before, after = fingers.merge(CASE.read_text())
    assert (before, after) == (6, 3)
    merged = devices(text)
    name, d, g, s, b, model, params = merged["X0"]
    assert (d, g, s, params["m"]) == ("out", "in", "avss", "3")
    # out carries 0.34 p from each finger, avss 0.6 + 0.34 + 0.6 p
    assert fingers.number(params["ad"]) * 3 == pytest.approx(1.02e-12)
    assert fingers.number(params["as"]) * 3 == pytest.approx(1.54e-12)
    assert fingers.number(params["ps"]) * 3 == pytest.approx(11.08e-6)
    assert params["w"] == "1u"


def test_other_width_or_length_stays_apart():
    merged = devices(fingers.merge(CASE.read_text())[0])
    assert "X4" in merged and "m" not in merged["X4"][6]
    # the pmos written over two lines is the same transistor as X3
    assert merged["X3"][6]["m"] == "2" and "X5" not in merged


def test_capacitors_kept():
    text = fingers.merge(CASE.read_text())[0]
    assert "C0 out avss 1.5f" in text and "C1 in out 0.02f" in text


def test_numbers():
    assert fingers.number("0.665p") == pytest.approx(0.665e-12)
    assert fingers.number("3.88u") == pytest.approx(3.88e-6)
    with pytest.raises(ValueError):
        fingers.number("abc")
