import numpy as np
import pytest

from akimbo_pipe.sinefit import fit_sine

CYCLES = 29 / 64
N = np.arange(64)


@pytest.mark.parametrize("phase", [0.7, -2.1])
def test_phase_and_offset_of_a_cosine(phase):
    fit = fit_sine(90.0 + 40.0 * np.cos(2 * np.pi * CYCLES * N + phase), CYCLES)
    assert fit.phase == pytest.approx(phase, abs=1e-9)
    assert fit.offset == pytest.approx(90.0, abs=1e-9)
    assert fit.amplitude == pytest.approx(40.0, abs=1e-9)


def test_a_sine_lags_the_cosine_by_a_quarter_turn():
    fit = fit_sine(40.0 * np.sin(2 * np.pi * CYCLES * N + 0.7), CYCLES)
    assert fit.phase == pytest.approx(0.7 - np.pi / 2, abs=1e-9)


def test_error_of_a_known_residue():
    # a half-code pattern with the four fitted directions taken out, so that the fit keeps the sine
    angle = 2 * np.pi * CYCLES * N + 0.3
    directions = np.column_stack([np.sin(angle), np.cos(angle), np.ones(64), N * np.cos(angle)])
    pattern = 0.5 * (-1.0) ** N + 0.25 * (N % 3 == 0)
    pattern -= directions @ np.linalg.lstsq(directions, pattern, rcond=None)[0]
    fit = fit_sine(127.5 + 100.0 * np.sin(angle) + pattern, CYCLES)
    assert fit.amplitude == pytest.approx(100.0, abs=1e-6)
    assert fit.residual == pytest.approx(pattern, abs=1e-6)
    assert fit.rms_error == pytest.approx(np.sqrt(np.mean(pattern ** 2)), abs=1e-6)
    assert fit.peak_error == pytest.approx(np.max(np.abs(pattern)), abs=1e-6)
    assert 0.4 < fit.rms_error < 0.6


@pytest.mark.parametrize("codes", [np.zeros((8, 8)), np.arange(7.0), np.array([1.0] * 63 + [np.inf])])
def test_a_record_of_the_wrong_shape_fails(codes):
    with pytest.raises(ValueError):
        fit_sine(codes, CYCLES)


def test_a_record_of_one_code_fails():
    with pytest.raises(ValueError):
        fit_sine(np.full(64, 127.0), CYCLES)
