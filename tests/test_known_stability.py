import math

import pytest

from akimbo_pipe import ngspice, stability_bench
from akimbo_pipe.ngspice import BenchError

USE = stability_bench.USES[0]


def scripted(monkeypatch, runs):
    """run_use hands back each run's measures in turn, the last one again if asked once more, and
    keeps the Cs it was asked for. The common-mode loop's figures come from files of their own and
    are left out here."""
    asked = []

    def run_use(env, use, sampling_ff, bank, **options):
        asked.append(sampling_ff)
        return dict(runs[min(len(asked), len(runs)) - 1])

    monkeypatch.setattr(stability_bench, "run_use", run_use)
    for name in ("measure_common_mode", "common_mode_figures"):
        monkeypatch.setattr(stability_bench, name, lambda *args, **options: {}, raising=False)
    return asked


def measures(phase=-110.0, beta=0.5, loop_low_db=60.0, beta_low=0.45, crossover_hz=400e6):
    return {"loop_low_db": loop_low_db, "beta_low": beta_low, "crossover_hz": crossover_hz,
            "phase_at_crossover": phase, "beta_crossover": beta, "output_common_mode": 0.6}


def test_gain_is_the_loop_over_the_feedback_factor(monkeypatch):
    scripted(monkeypatch, [measures()])
    result = stability_bench.measure({}, USE, True)
    # 60 dB of loop with beta 0.45 at 20 khz: 60 + 6.936 dB of op-amp gain
    assert result["gain_db"] == pytest.approx(66.936, abs=1e-3)
    assert result["crossover_mhz"] == pytest.approx(400.0)
    assert result["beta"] == pytest.approx(0.5)
    assert result["beta_low"] == pytest.approx(0.45)


@pytest.mark.parametrize("phase, margin", [(-110.0, 70.0), (-45.0, 135.0), (-170.0, 10.0), (-200.0, -20.0)])
def test_phase_margin_from_the_phase_at_crossover(monkeypatch, phase, margin):
    scripted(monkeypatch, [measures(phase=phase)])
    assert stability_bench.measure({}, USE, True)["pm_deg"] == pytest.approx(margin)


def test_cs_is_trimmed_until_beta_is_one_half(monkeypatch):
    # 1/beta = 2.5 with Cs = Cf = 250 ff, so Cs drops by 0.5 Cf
    asked = scripted(monkeypatch, [measures(beta=0.4, phase=-90.0), measures(beta=0.501, phase=-105.0)])
    result = stability_bench.measure({}, USE, True)
    assert asked[:2] == pytest.approx([250.0, 125.0])
    assert set(asked[2:]) <= {125.0}
    assert result["sampling_ff"] == pytest.approx(125.0)
    assert result["pm_deg"] == pytest.approx(75.0)
    assert result["beta"] == pytest.approx(0.501)


def test_beta_that_never_reaches_one_half_fails(monkeypatch):
    scripted(monkeypatch, [measures(beta=0.45)] * 4)
    with pytest.raises(BenchError, match="feedback factor"):
        stability_bench.measure({}, USE, True)


def test_input_capacitance_above_the_feedback_capacitor_fails(monkeypatch):
    scripted(monkeypatch, [measures(beta=0.2)])
    with pytest.raises(BenchError, match="input capacitance"):
        stability_bench.measure({}, USE, True)


def test_a_missing_measure_fails(monkeypatch):
    runs = [measures()]
    del runs[0]["phase_at_crossover"]
    scripted(monkeypatch, runs)
    with pytest.raises(KeyError):
        stability_bench.measure({}, USE, True)


def test_a_feedback_factor_that_is_not_a_number_fails(monkeypatch):
    scripted(monkeypatch, [measures(beta=math.nan)] * 4)
    with pytest.raises(BenchError):
        stability_bench.measure({}, USE, True)



def test_a_measure_that_ngspice_could_not_make_is_not_read():
    log = "crossover_hz = 4.000000e+08\nphase_at_crossover = -1.100000e+02\nbeta_crossover = nan\n"
    found = ngspice.measures(log)
    assert found == {"crossover_hz": pytest.approx(4e8), "phase_at_crossover": pytest.approx(-110.0)}
