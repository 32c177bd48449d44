import numpy as np

from akimbo_pipe.settling_post import band_entry


def test_entry_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    excess = np.array([3.0, 1.0, -1.0, -2.0])
    assert band_entry(time, excess, 0.0) == 1.5


def test_entry_on_a_sample_is_not_early():
    time = np.array([0.0, 1.0, 2.0])
    excess = np.array([2.0, 1e-9, -1.0])
    assert band_entry(time, excess, 0.0) >= 1.0


def test_inside_from_the_start():
    assert band_entry(np.array([4.0, 5.0]), np.array([-1.0, -1.0]), 3.5) == 3.5


def test_still_outside_at_the_end():
    assert band_entry(np.array([0.0, 1.0]), np.array([1.0, 0.5]), 0.0) == 1.0
