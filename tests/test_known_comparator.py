import numpy as np
import pytest

from akimbo_pipe import comparator_bench as bench

# the ramps run from -Vref to +Vref differential in 2.5 ns
SLOPE_V_NS = 0.32


def test_schedule_ramps_at_the_slope_that_the_analysis_uses():
    points = bench.schedule()
    for level, sign in (("rise", 1), ("fall", -1)):
        edge = bench.edge_ns(bench.LEVELS.index(level))
        (start, low), (end, high) = [point for point in points if abs(point[0] - edge) < 2.0]
        assert (start, end) == (pytest.approx(edge - 1.25), pytest.approx(edge + 1.25))
        assert (high - low) / (end - start) == pytest.approx(sign * SLOPE_V_NS)
    assert bench.SLOPE_V_NS == pytest.approx(SLOPE_V_NS)


class Record:
    """tpl 0.7 ns after each ramp's zero, the mdac sampling mdac_ns from tpl, the comparators 0.12 ns
    before it, and the held differences on lines of gain -0.67 through +-Vref/4."""

    def __init__(self, mdac_ns):
        self.mdac_ns = mdac_ns

    def cycle(self, index):
        start = bench.edge_ns(index) + 0.6
        return {"tp1": start, "tpl": start + 0.1, "strobe": start + 0.5, "ready": start + 1.0,
                "enable": start + 0.9, "decisions": [start + 0.8]}

    def ramp(self, index, shift_ns):
        sign = 1 if bench.LEVELS[index] == "rise" else -1
        return sign * SLOPE_V_NS * (self.cycle(index)["tpl"] + shift_ns - bench.edge_ns(index))

    def held(self, comparator, index):
        threshold = 0.1 if comparator == "xpreh" else -0.1
        level = bench.LEVELS[index]
        return -0.67 * ((self.ramp(index, -0.12) if isinstance(level, str) else level) - threshold)

    def residue_input(self, index):
        return self.ramp(index, self.mdac_ns)

    def difference(self, positive, negative, instant):
        if "gate" not in positive:
            return 0.0
        index = int((instant - bench.edge_ns(0)) // bench.sources.PERIOD_NS)
        return self.held("xpreh" if "xpreh" in positive else "xprel", index)


@pytest.mark.parametrize("mdac_ns", [-0.10, 0.03])
def test_sampling_instants_against_tpl(mdac_ns):
    figures = bench.analyse(Record(mdac_ns))
    assert figures["tpl_after_clock_ps"] == pytest.approx(700.0)
    # the lag is positive where the mdac samples ahead of tpl
    assert figures["mdac_lag_ps"] == pytest.approx(-mdac_ns * 1e3)
    for name in ("xpreh", "xprel"):
        assert figures[f"{name}_lag_ps"] == pytest.approx(120.0)
        assert figures[f"{name}_from_mdac_ps"] == pytest.approx((-0.12 - mdac_ns) * 1e3)
    assert figures["latest_enable_after_tpl_ps"] == pytest.approx(800.0)
    assert figures["least_spare_ps"] == pytest.approx(200.0)


@pytest.mark.parametrize("decision, residue, sampled", [(1, -0.1, 0.15), (-1, 0.1, -0.15), (0, -0.3, -0.15)])
def test_sampled_input_from_either_side(decision, residue, sampled):
    assert bench.sampled_input(residue, decision) == pytest.approx(sampled)
    assert np.sign(bench.ramp_instant(sampled, 0.0, -SLOPE_V_NS)) == -np.sign(sampled)
