import math

import pytest

from akimbo_pipe import main_bench, model_bench
from akimbo_pipe.ngspice import BenchError


def characterised():
    parameters = dict(model_bench.FIXED)
    parameters.update({"offset_upper_v": 0.0021, "offset_lower_v": -0.0013, "offset_flash_v": 0.0007,
                       "stage1_cs_a_ff": 250.0, "stage1_cs_b_ff": 250.0, "stage1_cf_ff": 250.0})
    return parameters


def test_agreement_model_has_no_noise_mismatch_or_random_offset():
    quiet = main_bench.agreement_parameters(characterised())
    assert quiet["noise_rms_v"] == 0.0
    assert quiet["cap_sigma_pct_um"] == 0.0
    assert quiet["stage1_offset_sigma_v"] == 0.0
    assert quiet["latch_offset_sigma_v"] == 0.0
    main_bench.check_quiet(quiet)


def test_agreement_model_keeps_the_measured_circuit():
    quiet = main_bench.agreement_parameters(characterised())
    assert quiet["offset_upper_v"] == 0.0021
    assert quiet["offset_lower_v"] == -0.0013
    assert quiet["stage1_cs_a_ff"] == 250.0
    assert quiet["vref_v"] == model_bench.VREF


def test_model_sndr_keeps_its_noise_and_mismatch():
    main_bench.agreement_parameters(characterised())
    assert model_bench.FIXED["noise_rms_v"] == 0.4e-3
    assert model_bench.FIXED["cap_sigma_pct_um"] == 1.0
    assert model_bench.FIXED["latch_offset_sigma_v"] == 0.010


def test_every_random_parameter_is_removed():
    random = {name for name in model_bench.FIXED if "sigma" in name or "noise_rms" in name}
    assert random == set(main_bench.QUIET)


@pytest.mark.parametrize("name", main_bench.QUIET)
def test_a_nonzero_one_is_caught(name):
    loud = main_bench.agreement_parameters(characterised())
    loud[name] = 1e-6
    with pytest.raises(BenchError, match=name):
        main_bench.check_quiet(loud)


def test_the_agreement_run_refuses_a_noisy_model(tmp_path):
    loud = dict(characterised())
    with pytest.raises(BenchError, match="noise_rms_v"):
        main_bench.model_agreement(loud, tmp_path, [0.0], None, 64.0)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("value", [math.nan, None])
def test_an_unreadable_entry_is_caught(value):
    loud = main_bench.agreement_parameters(characterised())
    loud["noise_rms_v"] = value
    with pytest.raises(BenchError):
        main_bench.check_quiet(loud)


def test_a_missing_entry_fails():
    parameters = characterised()
    del parameters["latch_offset_sigma_v"]
    with pytest.raises(BenchError, match="latch_offset_sigma_v"):
        main_bench.agreement_parameters(parameters)
    with pytest.raises(BenchError, match="latch_offset_sigma_v"):
        main_bench.check_quiet(parameters)
