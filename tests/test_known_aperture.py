import numpy as np
import pytest

from akimbo_pipe import aperture_bench
from akimbo_pipe.ngspice import BenchError

VDD = 1.2
OFFSET_NS = 0.25
EDGE_NS = 0.1
# stage 1 holds its residue until p2e falls 20.5 ns after the sampling edge, then resets
READ_AFTER_EDGE_NS = 20.5


def nominal_edge(cycle):
    return aperture_bench.CLOCK_FALL_NS + cycle * aperture_bench.PERIOD_NS + OFFSET_NS


def write_record(path, shifts, outputs, decisions, cut_ns=None):
    """tp1 falls shift_ns after each nominal edge, and one early fall during the supply ramp."""
    tp1 = [(0.0, VDD), (10.0 - EDGE_NS / 2, VDD), (10.0 + EDGE_NS / 2, 0.0), (12.0, 0.0), (12.1, VDD)]
    p2e, output, high, low = [(0.0, VDD)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for cycle, (shift, level, decision) in enumerate(zip(shifts, outputs, decisions),
                                                     start=aperture_bench.SETTLE_CYCLES):
        edge = nominal_edge(cycle) + shift
        read = edge + READ_AFTER_EDGE_NS
        tp1 += [(edge - EDGE_NS / 2, VDD), (edge + EDGE_NS / 2, 0.0), (edge + 19.0, 0.0), (edge + 19.1, VDD)]
        p2e += [(read - EDGE_NS / 2, VDD), (read + EDGE_NS / 2, 0.0), (edge + 38.0, 0.0), (edge + 38.1, VDD)]
        output += [(edge + 1.0, 0.0), (edge + 3.0, level), (read, level), (read + 0.2, 0.0)]
        high += [(edge + 1.0, high[-1][1]), (edge + 1.1, VDD if decision == 1 else 0.0)]
        low += [(edge + 1.0, low[-1][1]), (edge + 1.1, 0.0 if decision == -1 else VDD)]
    stop = nominal_edge(aperture_bench.SETTLE_CYCLES + len(shifts)) + 30.0
    waves = [tp1, p2e, output, high, low]
    waves = [wave + [(stop, wave[-1][1])] for wave in waves]
    time = np.unique(np.concatenate([[t for t, _ in wave] for wave in waves]))
    tp1_v, p2e_v, out_v, high_v, low_v = (np.interp(time, *zip(*wave)) for wave in waves)
    table = np.column_stack([time * 1e-9, tp1_v, p2e_v, 0.6 + out_v / 2, 0.6 - out_v / 2, high_v, low_v])
    if cut_ns is not None:
        table = table[time <= cut_ns]
    np.savetxt(path, table, fmt="%.12e")


PLAN = [(1, 0.30), (1, -0.45), (-1, 0.65), (-1, 0.0)]
SHIFTS = [0.02, -0.03, 0.0, 0.01]
OUTPUTS = [0.24, -0.10, 0.36, -0.02]
DECISIONS = [1, 0, -1, 0]


def test_each_landing_is_read_from_its_own_edge(tmp_path):
    path = tmp_path / "aperture.txt"
    write_record(path, SHIFTS, OUTPUTS, DECISIONS)
    landings = aperture_bench.measure_landings({"vdd": VDD}, path, PLAN, OFFSET_NS)
    assert [item.polarity for item in landings] == [1, 1, -1, -1]
    # an edge later than planned brings the input's step nearer to it
    assert [item.landing_ns for item in landings] == pytest.approx([0.28, -0.42, 0.65, -0.01], abs=1e-6)
    assert [item.residue_vref for item in landings] == pytest.approx([0.3, -0.125, 0.45, -0.025], abs=1e-6)
    assert [item.decision for item in landings] == DECISIONS


def test_residue_is_read_before_the_output_resets(tmp_path):
    path = tmp_path / "aperture.txt"
    write_record(path, [0.0], [0.4], [1])
    (landing,) = aperture_bench.measure_landings({"vdd": VDD}, path, [(1, 0.1)], OFFSET_NS)
    assert landing.residue_vref == pytest.approx(0.5, abs=1e-6)


def test_no_sampling_edge_near_the_plan_fails(tmp_path):
    path = tmp_path / "aperture.txt"
    write_record(path, [0.0, 2.5], [0.1, 0.1], [0, 0])
    with pytest.raises(BenchError, match="no sampling edge"):
        aperture_bench.measure_landings({"vdd": VDD}, path, [(1, 0.1), (1, 0.2)], OFFSET_NS)


@pytest.mark.parametrize("planned, shift", [(0.99, -0.04), (-0.99, 0.04)])
def test_a_landing_past_the_reach_fails(tmp_path, planned, shift):
    path = tmp_path / "aperture.txt"
    write_record(path, [shift], [0.1], [0])
    with pytest.raises(BenchError, match="landing"):
        aperture_bench.measure_landings({"vdd": VDD}, path, [(1, planned)], OFFSET_NS)


def test_a_record_that_stops_before_the_read_fails(tmp_path):
    path = tmp_path / "aperture.txt"
    write_record(path, [0.0], [0.1], [0], cut_ns=nominal_edge(aperture_bench.SETTLE_CYCLES) + 15.0)
    with pytest.raises(IndexError):
        aperture_bench.measure_landings({"vdd": VDD}, path, [(1, 0.1)], OFFSET_NS)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        aperture_bench.measure_landings({"vdd": VDD}, tmp_path / "absent.txt", [(1, 0.1)], OFFSET_NS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_of_both_polarities(order):
    landings = [aperture_bench.Landing(1, 0.1, 0.31, 1), aperture_bench.Landing(-1, -0.2, -0.33, -1),
                aperture_bench.Landing(1, 0.3, 0.05, 0, extended_vref=0.32)][::order]
    chosen = aperture_bench.worst(landings)
    assert (chosen.polarity, chosen.landing_ns) == (-1, pytest.approx(-0.2))
    assert chosen.worst_vref == pytest.approx(0.33)
