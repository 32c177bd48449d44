import numpy as np

from akimbo_pipe.ramp_residue import LSB_V, nonlinearity


def test_gain_and_offset_are_taken_out():
    ideal = np.linspace(-0.4, 0.4, 25)
    assert np.abs(nonlinearity(ideal, 0.98 * ideal + 0.003)).max() < 1e-9


def test_a_bow_is_kept():
    ideal = np.linspace(-0.4, 0.4, 25)
    bowed = ideal + 2 * LSB_V * (ideal / 0.4) ** 2
    error = nonlinearity(ideal, bowed)
    # a parabola of 2 LSB over the range leaves about 0.6 LSB rms after a straight-line fit
    assert 0.5 < error.std() < 0.7
