from pathlib import Path

import numpy as np
import pytest

from akimbo_pipe.ngspice import BenchError
from akimbo_pipe.stability_bench import (common_mode_break, kick_figures, loop_figures, read_columns,
                                         step_figures, tian_loop)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9


# two-pole loop
def two_pole(frequency, dc_gain, first_hz, second_hz):
    return dc_gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))


def two_pole_answer(dc_gain, first_hz, second_hz):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    c = 1 - dc_gain ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / first_hz) + np.arctan(crossover / second_hz))
    return crossover, margin


FREQUENCY = np.logspace(3, np.log10(5e9), 135)


def test_tian_returns_the_loop_of_a_bilateral_break():
    # a transconductance from the gate side y into the sense side x, each with its own admittance
    s = 2j * np.pi * FREQUENCY
    gm = 2e-3 / (1 + s / (2 * np.pi * 300e6))
    sense = 1e-6 + s * 400e-15
    gate = 2e-7 + s * 300e-15 + 1e-5
    voltage_loop = (gate + gm) / sense
    into_sense = (sense + gm) / (sense + gate + gm)
    expected = gm / (sense + gate)
    assert np.allclose(tian_loop(voltage_loop, into_sense), expected, rtol=1e-9)
    assert not np.allclose(tian_loop(-voltage_loop, into_sense), expected, rtol=1e-2)
    assert not np.allclose(tian_loop(voltage_loop, into_sense / 2), expected, rtol=1e-2)


def test_loop_figures_of_a_two_pole_loop():
    dc_gain, first_hz, second_hz = 6.0, 3e6, 150e6
    crossover, margin = two_pole_answer(dc_gain, first_hz, second_hz)
    figures = loop_figures(FREQUENCY, two_pole(FREQUENCY, dc_gain, first_hz, second_hz))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(dc_gain), abs=0.02)
    assert figures["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_loop_figures_follow_a_doubled_gain():
    single = loop_figures(FREQUENCY, two_pole(FREQUENCY, 6.0, 3e6, 150e6))
    double = loop_figures(FREQUENCY, two_pole(FREQUENCY, 12.0, 3e6, 150e6))
    crossover, margin = two_pole_answer(12.0, 3e6, 150e6)
    assert double["gain_db"] - single["gain_db"] == pytest.approx(6.02, abs=0.02)
    assert double["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)
    assert double["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_loop_with_its_sign_swapped_fails():
    with pytest.raises(BenchError, match="positive feedback"):
        loop_figures(FREQUENCY, -two_pole(FREQUENCY, 6.0, 3e6, 150e6))


def test_loop_below_unity_fails():
    with pytest.raises(BenchError, match="0 db"):
        loop_figures(FREQUENCY, two_pole(FREQUENCY, 0.5, 3e6, 150e6))


def test_loop_record_garbled_fails():
    loop = two_pole(FREQUENCY, 6.0, 3e6, 150e6)
    loop[40] = np.nan
    with pytest.raises(BenchError):
        loop_figures(FREQUENCY, loop)
    with pytest.raises(BenchError):
        loop_figures(FREQUENCY[::-1], loop[::-1])


# kick of 10 mv at 1 ns, a swing to -1 mv at 3 ns and back to the level at 5 ns
KICK_TIME = np.array([0.0, 1.0, 1.01, 3.0, 5.0, 12.0]) * NS
KICK_VALUE = 0.6 + np.array([0.0, 0.0, 10.0, -1.0, 0.0, 0.0]) * 1e-3


def test_kick_overshoot_and_settling():
    figures = kick_figures(KICK_TIME, KICK_VALUE, 1 * NS, 12 * NS)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=1e-6)
    # within 0.1 mv from 4.8 ns on
    assert figures["settling_ns"] == pytest.approx(3.8, abs=1e-6)


def test_kick_downwards_reads_the_same():
    figures = kick_figures(KICK_TIME, 1.2 - KICK_VALUE, 1 * NS, 12 * NS)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=1e-6)
    assert figures["settling_ns"] == pytest.approx(3.8, abs=1e-6)


def test_kick_window_ends_before_a_later_step():
    time = np.append(KICK_TIME, 12.5 * NS)
    value = np.append(KICK_VALUE, 0.7)
    assert kick_figures(time, value, 1 * NS, 12 * NS)["settling_ns"] == pytest.approx(3.8, abs=1e-6)


def test_kick_not_settled_fails():
    with pytest.raises(BenchError, match="not settled"):
        kick_figures(KICK_TIME[:4], KICK_VALUE[:4], 1 * NS, 3 * NS)


# step at 1 ns of 10 mv: first 2 mv the wrong way, then 11 mv at 3 ns and 10 mv from 5 ns on
STEP_TIME = np.array([0.0, 1.0, 1.05, 3.0, 5.0, 12.0]) * NS
STEP_VALUE = 0.6 + np.array([0.0, 0.0, -2.0, 11.0, 10.0, 10.0]) * 1e-3


def test_step_overshoot_and_settling():
    figures = step_figures(STEP_TIME, STEP_VALUE, 1 * NS, 12 * NS)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=1e-6)
    # within 0.1 mv of the final level from 4.8 ns on
    assert figures["settling_ns"] == pytest.approx(3.8, abs=1e-6)


def test_step_downwards_reads_the_same():
    figures = step_figures(STEP_TIME, 1.2 - STEP_VALUE, 1 * NS, 12 * NS)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=1e-6)
    assert figures["settling_ns"] == pytest.approx(3.8, abs=1e-6)


def test_step_record_garbled_fails():
    with pytest.raises(BenchError):
        step_figures(STEP_TIME, np.where(STEP_TIME > 4 * NS, np.nan, STEP_VALUE), 1 * NS, 12 * NS)
    with pytest.raises(BenchError):
        step_figures(STEP_TIME, STEP_VALUE, 1 * NS, 20 * NS)
    with pytest.raises(BenchError):
        read_columns(CASES / "step_record_garbled.txt", 2)
    with pytest.raises(BenchError):
        read_columns(CASES / "step_record_missing.txt", 2)


# cutting the common-mode loop
def test_schematic_op_amps_are_cut_at_the_pull_down_gates():
    for name, path in (("opamp_a", "spice/opamp_a.sp"), ("opamp", "spice/opamp.sp")):
        copy = common_mode_break((ROOT / path).read_text(), name)
        lines = copy.splitlines()
        header = lines[0].split()
        assert header[1] == f"{name}_cm_break"
        pins = [token for token in header[2:] if "=" not in token]
        assert pins[-2:] == ["cm_ctrl", "cm_gate"] and len(pins) == 16
        pulls = [line.split() for line in lines if line.startswith("xpull_")]
        assert len(pulls) == 2 and all(tokens[2] == "cm_gate" for tokens in pulls)
        senses = [line.split() for line in lines if line.startswith("xsense_")]
        assert len(senses) == 2 and all(tokens[1] == "cm_ctrl" for tokens in senses)
        assert sum("cm_gate" in line.split() for line in lines[1:]) == 2
        assert lines[-1] == f".ends {name}_cm_break"
    assert "scale=1" in common_mode_break((ROOT / "spice/opamp.sp").read_text(), "opamp").split("\n")[0]


def test_extraction_is_not_cut():
    assert common_mode_break((CASES / "opamp_extracted_cm.spice").read_text(), "opamp_a") is None


def test_missing_subcircuit_fails():
    with pytest.raises(BenchError, match="no subcircuit"):
        common_mode_break((ROOT / "spice/opamp.sp").read_text(), "opamp_b")
