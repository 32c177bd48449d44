import pytest

from akimbo_pipe import comparator_bench as bench
from akimbo_pipe.ngspice import BenchError


def test_threshold_fit_known_line():
    inputs = [0.06, 0.14, 0.11]
    held = [-0.67 * (x - 0.1) for x in inputs]
    gain, threshold = bench.threshold_fit(inputs, held)
    assert gain == pytest.approx(-0.67, abs=1e-9)
    assert threshold == pytest.approx(0.1, abs=1e-9)


def test_threshold_fit_order_and_sign():
    inputs = [0.11, -0.06, 0.14]
    held = [0.5 * (x + 0.02) for x in inputs]
    gain, threshold = bench.threshold_fit(inputs, held)
    assert gain == pytest.approx(0.5)
    assert threshold == pytest.approx(-0.02)


@pytest.mark.parametrize("inputs, held", [([0.1], [0.0]), ([0.1, 0.2], [0.0]), ([0.1, 0.1], [0.0, 0.1]),
                                          ([0.1, 0.2], [0.3, 0.3])])
def test_threshold_fit_refuses_garbled(inputs, held):
    with pytest.raises(ValueError):
        bench.threshold_fit(inputs, held)


def test_sampled_input_from_residue_and_decision():
    assert bench.sampled_input(0.2, 1) == pytest.approx(0.3)
    assert bench.sampled_input(-0.2, -1) == pytest.approx(-0.3)
    assert bench.sampled_input(0.1, 0) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        bench.sampled_input(0.1, 2)


def test_ramp_instant_both_directions():
    assert bench.ramp_instant(0.16, 100.0, 0.32) == pytest.approx(100.5)
    assert bench.ramp_instant(0.16, 100.0, -0.32) == pytest.approx(99.5)
    with pytest.raises(ValueError):
        bench.ramp_instant(0.16, 100.0, 0.0)


class FakeRecord:
    """Cycles with known instants: tpl 0.1 ns after tp1, the strobe 0.5 ns, ready and the enable
    given per cycle, held differences on a line through each threshold, and the mdac sampling the
    ramps 0.10 ns before tpl."""

    def __init__(self, enables, readies):
        self.enables = enables
        self.readies = readies

    def cycle(self, index):
        start = bench.edge_ns(index) + 0.6
        return {"tp1": start, "tpl": start + 0.1, "strobe": start + 0.5, "ready": start + self.readies[index],
                "enable": start + self.enables[index], "decisions": [start + 0.9]}

    def ramp_value(self, index, shift_ns):
        sign = 1 if bench.LEVELS[index] == "rise" else -1
        instant = self.cycle(index)["tpl"] + shift_ns
        return sign * bench.SLOPE_V_NS * (instant - bench.edge_ns(index))

    def held(self, comparator, index):
        threshold = bench.THRESHOLD if comparator == "xpreh" else -bench.THRESHOLD
        level = bench.LEVELS[index]
        # the comparators sample 0.12 ns before tpl, 20 ps ahead of the mdac
        vin = self.ramp_value(index, -0.12) if isinstance(level, str) else level
        return -0.67 * (vin - threshold)

    def residue_input(self, index):
        return self.ramp_value(index, -0.10)

    def difference(self, positive, negative, instant):
        # held differences move by 1 mV after the strobe; the preamp outputs keep 0.01 mV of reset
        if "gate" in positive:
            index = int(round((instant - bench.edge_ns(0)) // bench.sources.PERIOD_NS))
            strobe = self.cycle(index)["strobe"]
            return self.held("xpreh" if "xpreh" in positive else "xprel", index) + (1e-3 if instant > strobe else 0.0)
        return 1e-5


def record(late_index):
    enables = [0.95] * len(bench.LEVELS)
    readies = [1.05] * len(bench.LEVELS)
    enables[late_index] = 1.25
    readies[late_index] = 0.95
    return FakeRecord(enables, readies)


@pytest.mark.parametrize("late_index", [0, 5])
def test_analyse_picks_the_latest_enable_and_least_spare(late_index):
    figures = bench.analyse(record(late_index))
    assert figures["latest_enable_after_tpl_ps"] == pytest.approx(1150.0)
    assert figures["least_spare_ps"] == pytest.approx(50.0)
    assert figures["xpreh_threshold_mv"] == pytest.approx(100.0)
    assert figures["xprel_threshold_mv"] == pytest.approx(-100.0)
    assert figures["mdac_lag_ps"] == pytest.approx(100.0)
    assert figures["xpreh_lag_ps"] == pytest.approx(120.0)
    assert figures["xprel_from_mdac_ps"] == pytest.approx(-20.0)
    assert figures["strobe_after_tpl_ps"] == pytest.approx(400.0)
    assert figures["held_change_mv"] == pytest.approx(1.0)
    assert figures["reset_residue_mv"] == pytest.approx(0.01)


def test_analyse_refuses_a_record_without_decided_cycles():
    fake = record(0)
    fake.cycle = lambda index, cycle=fake.cycle: {**cycle(index), "enable": None, "decisions": []}
    with pytest.raises(BenchError):
        bench.analyse(fake)
