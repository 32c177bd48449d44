import numpy as np
import pytest

from akimbo_pipe.aperture_bench import EDGE_CROSSING_NS, edge_points, landing_grid


def crossing_time(points, level):
    times = np.array([time for time, _ in points])
    levels = np.array([value for _, value in points])
    if levels[-1] < levels[0]:
        times, levels = times[::-1], levels[::-1]
    return float(np.interp(level, levels, times))


@pytest.mark.parametrize("shape", ["linear", "erf"])
@pytest.mark.parametrize("start, end", [(-0.2, 0.2), (0.2, -0.2)])
def test_edge_is_2_ns_from_10_to_90_percent(shape, start, end):
    points = edge_points(shape, 5.0, start, end)
    assert points[0][1] == pytest.approx(start) and points[-1][1] == pytest.approx(end)
    assert crossing_time(points, 0.0) == pytest.approx(5.0, abs=1e-4)
    ten, ninety = start + 0.1 * (end - start), start + 0.9 * (end - start)
    assert abs(crossing_time(points, ninety) - crossing_time(points, ten)) == pytest.approx(2.0, abs=2e-3)


def test_erf_edge_crosses_the_thresholds_earlier():
    # a quarter of Vref from the middle is 1/8 of the 0.8 V differential swing
    points = edge_points("erf", 0.0, -0.2, 0.2)
    assert crossing_time(points, 0.05) == pytest.approx(EDGE_CROSSING_NS["erf"], abs=1e-3)
    assert EDGE_CROSSING_NS["erf"] == pytest.approx(0.2486, abs=1e-4)
    assert EDGE_CROSSING_NS["linear"] == pytest.approx(0.3125)
    slopes = np.diff([value for _, value in points]) / np.diff([time for time, _ in points])
    assert slopes.max() * 2 == pytest.approx(0.409, abs=2e-3)


def test_ci_grid_is_kept():
    grid = landing_grid()
    assert len(grid) == 29
    assert grid[0] == pytest.approx(-0.995) and grid[-1] == pytest.approx(0.995)
    assert 0.45 in np.round(grid, 3) and 0.05 not in np.round(grid, 3)
