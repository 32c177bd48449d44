import numpy as np
import pytest

from akimbo_pipe.spectrum import analyse


def tone(samples, cycles, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


@pytest.mark.parametrize("samples", [1024, 1023])
def test_tone_and_spur_on_either_length(samples):
    result = analyse(300 + tone(samples, 101, 800.0, 0.4) + tone(samples, 250, 8.0), 101)
    assert result.amplitude == pytest.approx(800.0, abs=1e-6)
    assert result.sndr_db == pytest.approx(40.0, abs=1e-6)
    assert result.sfdr_db == pytest.approx(40.0, abs=1e-6)
    assert (result.signal_bin, result.spur_bin) == (101, 250)


def test_noise_spread_over_many_bins_adds_up():
    # two spurs of 8 and 6 codes: 10 in all against 800
    result = analyse(tone(1024, 101, 800.0) + tone(1024, 7, 6.0) + tone(1024, 400, 8.0), 101)
    assert result.sndr_db == pytest.approx(20 * np.log10(80.0), abs=1e-6)
    assert result.sfdr_db == pytest.approx(40.0, abs=1e-6)
    assert result.spur_bin == 400


def test_a_record_without_the_tone_fails():
    with pytest.raises(ValueError):
        analyse(np.full(256, 127.0), 29)
