import csv
from pathlib import Path

import numpy as np
import pytest

from akimbo_pipe.residue import (Landing, bracket_plan, bracketed, crossings, decision_changes,
                                 extend_at_decision_changes, residue_vref, worst)

CASES = Path(__file__).parent / "cases"


def load_grid(name="aperture_grid.csv"):
    with open(CASES / name) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    return [Landing(int(r["polarity"]), float(r["landing_ns"]), float(r["residue_vref"]),
                    int(r["decision"])) for r in csv.DictReader(rows)]


def test_crossing_times_and_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, signal, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert crossings(time, signal, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_crossings_reject_unequal_lengths():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, rising=True)


def test_full_scale_residue_is_one_half():
    assert residue_vref(0.4, 0.4) == pytest.approx(0.5)
    assert residue_vref(-0.2, 0.4) == pytest.approx(-0.25)
    with pytest.raises(ValueError):
        residue_vref(0.1, 0.0)


def test_line_is_extended_across_a_decision_change():
    landings = extend_at_decision_changes(load_grid())
    at_change = {round(l.landing_ns, 3): l for l in landings}
    # decision +1 side at 0.3 ns carries its line to 0.4 ns: 0.30 - 0.05 * 0.4
    assert at_change[0.3].extended_vref == pytest.approx(0.28, abs=1e-6)
    # decision 0 side at 0.4 ns carries its line back to 0.3 ns: -0.05 - 0.05 * 0.3
    assert at_change[0.4].extended_vref == pytest.approx(0.065, abs=1e-6)
    assert worst(landings).landing_ns == pytest.approx(-1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_found_in_either_order(order):
    values = [0.12, -0.37, 0.21][::order]
    landings = [Landing(1, float(i), v, 0) for i, v in enumerate(values)]
    assert worst(landings).residue_vref == pytest.approx(-0.37)


def test_extension_can_be_the_worst():
    landings = [Landing(-1, -0.1, 0.20, 1), Landing(-1, 0.0, 0.30, 1),
                Landing(-1, 0.1, -0.05, 0), Landing(-1, 0.2, -0.04, 0)]
    chosen = worst(extend_at_decision_changes(landings))
    assert chosen.landing_ns == pytest.approx(0.0)
    assert chosen.worst_vref == pytest.approx(0.40)


def test_no_landings_fail():
    with pytest.raises(ValueError):
        worst([])


def test_value_that_is_not_finite_fails():
    with pytest.raises(ValueError):
        worst([Landing(1, 0.0, float("nan"), 0)])


def test_changes_are_found_in_each_polarity():
    changes = decision_changes(load_grid("aperture_bracket_grid.csv"))
    pairs = sorted((left.polarity, left.landing_ns, right.landing_ns) for left, right in changes)
    assert pairs == [(-1, -0.35, -0.3), (1, 0.3, 0.35)]


def test_bracket_plan_reaches_one_step_past_each_change():
    plan = bracket_plan(decision_changes(load_grid("aperture_bracket_grid.csv")), 0.005)
    assert plan[1] == pytest.approx(np.arange(0.295, 0.3551, 0.005))
    assert plan[-1] == pytest.approx(np.arange(-0.355, -0.2949, 0.005))



@pytest.mark.parametrize("shift", [-0.0004, 0.0004])
def test_bracket_plan_snaps_measured_landings(shift):
    changes = [(Landing(1, 0.30 + shift, -0.25, 0), Landing(1, 0.35 + shift, 0.21, -1))]
    assert bracket_plan(changes, 0.005)[1] == pytest.approx(np.arange(0.295, 0.3551, 0.005))


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_reads_below_the_grid(order):
    grid = load_grid("aperture_bracket_grid.csv")[::order]
    fine = load_grid("aperture_bracket_fine.csv")[::order]

    # on the grid the rising line, carried 50 ps from 0.30 ns, is the worst
    coarse = worst(extend_at_decision_changes(grid))
    assert (coarse.polarity, coarse.landing_ns) == (1, pytest.approx(0.30))
    assert coarse.worst_vref == pytest.approx(0.31875, abs=1e-6)

    # carried 5 ps only, the rising line reads 0.30125 and the falling line takes the worst
    merged = bracketed(grid, fine, 0.0075)
    chosen = worst(merged)
    assert (chosen.polarity, chosen.landing_ns) == (-1, pytest.approx(-0.315))
    assert chosen.worst_vref == pytest.approx(0.310125, abs=1e-6)
    rising = max((landing for landing in merged if landing.polarity == 1), key=lambda landing: landing.worst_vref)
    assert rising.worst_vref == pytest.approx(0.30125, abs=1e-6)
    assert len(merged) == 2 * (21 - 2 + 13)


def test_unbracketed_change_fails():
    fine = [landing for landing in load_grid("aperture_bracket_fine.csv") if landing.polarity == 1]
    with pytest.raises(ValueError, match="not bracketed"):
        bracketed(load_grid("aperture_bracket_grid.csv"), fine, 0.0075)


def test_garbled_bracket_fails():
    with pytest.raises(ValueError):
        bracketed(load_grid("aperture_bracket_grid.csv"), load_grid("aperture_bracket_garbled.csv"), 0.0075)
    with pytest.raises(ValueError):
        bracketed(load_grid("aperture_bracket_grid.csv"), [], 0.0075)
    with pytest.raises(ValueError):
        bracket_plan([], 0.005)
