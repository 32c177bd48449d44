import math

import pytest

from akimbo_pipe import noise_bench
from akimbo_pipe.ngspice import BenchError

TEMP_C = 27.0
LONE_FARAD = 520e-15


def two_kt_over_c(capacitance, temp_c):
    return math.sqrt(2 * 1.380649e-23 * (temp_c + 273.15) / capacitance)


def test_ktc_is_differential():
    # 2kT/C with 500 ff a side at 300.15 k: 128.75 uV rms
    assert noise_bench.ktc_mv(500e-15, 27.0) == pytest.approx(0.128748, rel=1e-5)
    assert noise_bench.ktc_mv(250e-15, 127.0) == pytest.approx(0.128748 * math.sqrt(2 * 400.15 / 300.15), rel=1e-5)


def fake_paths(monkeypatch, lone_v, stage1_v=0.10e-3, stage2_v=0.06e-3, amplifier_v=0.08e-3):
    def sampling_path(env, name, *args):
        return (lone_v, LONE_FARAD) if name == "lone_switch" else (stage2_v, None)

    monkeypatch.setattr(noise_bench, "sampling_path", sampling_path)
    monkeypatch.setattr(noise_bench, "stage1_sampling", lambda env: stage1_v)
    monkeypatch.setattr(noise_bench, "amplifier_noise", lambda env: amplifier_v)


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_later_noise_is_referred_through_the_gain_of_two(monkeypatch, capsys):
    fake_paths(monkeypatch, two_kt_over_c(LONE_FARAD, TEMP_C))
    noise_bench.report({"temp": TEMP_C})
    printed = figures(capsys)
    assert printed["stage1_sampling_mv"] == pytest.approx(0.1000, abs=1e-4)
    assert printed["stage2_sampling_mv"] == pytest.approx(0.0300, abs=1e-4)
    assert printed["opamp_a_mv"] == pytest.approx(0.0400, abs=1e-4)
    # sqrt(0.1^2 + 0.03^2 + 0.04^2)
    assert printed["input_mv"] == pytest.approx(0.1118, abs=1e-4)


def test_the_lone_switch_is_compared_with_2kt_over_c(monkeypatch, capsys):
    fake_paths(monkeypatch, 1.03 * two_kt_over_c(LONE_FARAD, TEMP_C))
    noise_bench.report({"temp": TEMP_C})
    printed = figures(capsys)
    assert printed["lone_switch_ktc_mv"] == pytest.approx(0.126248, abs=1e-4)
    assert printed["lone_switch_mv"] == pytest.approx(1.03 * 0.126248, abs=1e-4)
    assert printed["lone_switch_capacitance_ff"] == pytest.approx(520.0)


@pytest.mark.parametrize("share", [0.5, 1 / math.sqrt(2), 0.94, 1.06, math.sqrt(2)])
def test_a_lone_switch_off_its_known_answer_fails(monkeypatch, capsys, share):
    fake_paths(monkeypatch, share * two_kt_over_c(LONE_FARAD, TEMP_C))
    with pytest.raises(BenchError, match="lone switch"):
        noise_bench.report({"temp": TEMP_C})

