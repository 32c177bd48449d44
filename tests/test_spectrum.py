from pathlib import Path

import numpy as np
import pytest

from akimbo_pipe.sinefit import read_codes
from akimbo_pipe.spectrum import analyse

CASES = Path(__file__).parent / "cases"


def test_ideal_8bit_sine_reads_the_quantisation_limit():
    result = analyse(read_codes(CASES / "spectrum_ideal_8bit.txt"), 1949)
    assert result.sndr_db == pytest.approx(49.9, abs=0.3)
    assert result.amplitude == pytest.approx(127.5, abs=0.1)


def test_known_tone_sets_sndr_and_not_twice_its_power():
    n = np.arange(1024)
    codes = 1000 * np.sin(2 * np.pi * 101 * n / 1024) + 10 * np.sin(2 * np.pi * 300 * n / 1024)
    result = analyse(codes, 101)
    assert result.sndr_db == pytest.approx(40.0, abs=0.01)
    assert result.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert result.spur_bin == 300


def test_offset_is_not_counted_as_noise():
    n = np.arange(1024)
    codes = 500 + 1000 * np.sin(2 * np.pi * 101 * n / 1024) + 10 * np.sin(2 * np.pi * 7 * n / 1024)
    assert analyse(codes, 101).sndr_db == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("name, spur_bin", [("spectrum_spur_above.txt", 87),
                                            ("spectrum_spur_below.txt", 13)])
def test_worst_spur_is_the_larger_on_either_side(name, spur_bin):
    result = analyse(read_codes(CASES / name), 29)
    assert result.spur_bin == spur_bin
    assert result.sfdr_db == pytest.approx(40.0, abs=0.1)
    # 100 and 50 codes against 10000: 10 log10(10000^2 / (100^2 + 50^2))
    assert result.sndr_db == pytest.approx(39.03, abs=0.1)


def test_wrong_bin_fails():
    codes = read_codes(CASES / "spectrum_spur_above.txt")
    with pytest.raises(ValueError):
        analyse(codes, 30)


@pytest.mark.parametrize("cycles", [0, 128, 29.5, -3])
def test_cycles_outside_the_band_or_fractional_fail(cycles):
    codes = read_codes(CASES / "spectrum_spur_above.txt")
    with pytest.raises(ValueError):
        analyse(codes, cycles)


@pytest.mark.parametrize("name", ["codes_garbled.txt", "codes_empty.txt"])
def test_garbled_or_empty_record_fails(name):
    with pytest.raises(ValueError):
        analyse(read_codes(CASES / name), 29)


def test_missing_record_fails():
    with pytest.raises(FileNotFoundError):
        analyse(read_codes(CASES / "no_such_record.txt"), 29)


def test_short_or_not_finite_record_fails():
    with pytest.raises(ValueError):
        analyse(np.ones(8), 1)
    codes = np.sin(2 * np.pi * 5 * np.arange(64) / 64)
    codes[3] = np.inf
    with pytest.raises(ValueError):
        analyse(codes, 5)

