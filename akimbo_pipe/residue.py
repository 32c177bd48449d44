"""Stage-1 residue extraction for the aperture bench."""

import math
from dataclasses import dataclass, replace

import numpy as np


def crossings(time, signal, level, rising):
    """Times where the signal crosses the level in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise ValueError("time and signal must have equal length of at least 2")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@dataclass
class Landing:
    polarity: int
    landing_ns: float
    residue_vref: float
    decision: int
    extended_vref: float = 0.0

    @property
    def worst_vref(self) -> float:
        return max(abs(self.residue_vref), self.extended_vref)


def residue_vref(output_diff, vref):
    """Stage-1 residue referred to its input: V(out1) / (2 Vref), 0.5 at full scale."""
    if vref <= 0:
        raise ValueError("vref must be positive")
    return np.asarray(output_diff, dtype=float) / (2.0 * vref)


def _line_value(points, at):
    """Straight line through the two points nearest the edge, evaluated at a landing."""
    (x0, y0), (x1, y1) = points
    if x1 == x0:
        return y1
    return y1 + (y1 - y0) * (at - x1) / (x1 - x0)


def extend_at_decision_changes(landings):
    """Where the decision changes between neighbouring landings, carry each side's residue line
    to the other side's landing, because the worst residue can lie between two grid points."""
    by_polarity = {}
    for landing in landings:
        by_polarity.setdefault(landing.polarity, []).append(landing)
    for group in by_polarity.values():
        group.sort(key=lambda landing: landing.landing_ns)
        for index, (left, right) in enumerate(zip(group, group[1:])):
            if left.decision == right.decision:
                continue
            before = group[max(index - 1, 0): index + 1]
            after = group[index + 1: index + 3]
            if len(before) == 2 and before[0].decision == left.decision:
                value = _line_value([(p.landing_ns, p.residue_vref) for p in before], right.landing_ns)
                left.extended_vref = max(left.extended_vref, abs(value))
            if len(after) == 2 and after[1].decision == right.decision:
                value = _line_value([(p.landing_ns, p.residue_vref) for p in reversed(after)],
                                    left.landing_ns)
                right.extended_vref = max(right.extended_vref, abs(value))
    return landings


def worst(landings):
    if not landings:
        raise ValueError("no landings")
    values = [landing.worst_vref for landing in landings]
    if not np.all(np.isfinite(values)):
        raise ValueError("a residue is not finite")
    return max(landings, key=lambda landing: landing.worst_vref)


def _by_polarity(landings):
    if not landings:
        raise ValueError("no landings")
    groups = {}
    for landing in landings:
        if landing.polarity not in (-1, 1) or landing.decision not in (-1, 0, 1):
            raise ValueError(f"landing at {landing.landing_ns} ns: polarity {landing.polarity}, "
                             f"decision {landing.decision}")
        if not (math.isfinite(landing.landing_ns) and math.isfinite(landing.residue_vref)):
            raise ValueError("a landing or residue is not finite")
        groups.setdefault(landing.polarity, []).append(landing)
    for group in groups.values():
        group.sort(key=lambda landing: landing.landing_ns)
    return groups


def decision_changes(landings):
    """Neighbouring landings of one polarity whose decisions differ, earlier one first."""
    changes = []
    for group in _by_polarity(landings).values():
        changes += [(left, right) for left, right in zip(group, group[1:]) if left.decision != right.decision]
    return changes


def bracket_plan(changes, step_ns):
    """Landings on a step_ns lattice from one step before each decision change to one step after it."""
    if not changes:
        raise ValueError("no decision change to bracket")
    if step_ns <= 0:
        raise ValueError("step must be positive")
    # a measured landing lies within a ps or so of its planned lattice point, so it is snapped to that
    # point first, or a change at 0.3500x ns would reach two steps past it
    plan = {}
    for left, right in changes:
        first = math.floor(left.landing_ns / step_ns + 0.25) - 1
        last = math.ceil(right.landing_ns / step_ns - 0.25) + 1
        plan.setdefault(left.polarity, set()).update(range(first, last + 1))
    return {polarity: [round(index * step_ns, 6) for index in sorted(indices)]
            for polarity, indices in plan.items()}


def _stretches(group, max_gap_ns):
    """First and last landing of each run of landings no more than max_gap_ns apart."""
    spans = []
    for landing in group:
        if spans and landing.landing_ns - spans[-1][1] <= max_gap_ns:
            spans[-1][1] = landing.landing_ns
        else:
            spans.append([landing.landing_ns, landing.landing_ns])
    return spans


def bracketed(grid, bracket, max_gap_ns):
    """The grid's landings with each bracketed stretch replaced by the bracket's own landings, and
    each side's line carried across the decision changes, none of which may then span more than
    max_gap_ns."""
    bracket_groups = _by_polarity(bracket)
    grid_groups = _by_polarity(grid)
    if not set(bracket_groups) <= set(grid_groups):
        raise ValueError("the bracket holds a polarity that the grid does not")

    merged = []
    for polarity, group in grid_groups.items():
        own = bracket_groups.get(polarity, [])
        spans = _stretches(own, max_gap_ns)
        kept = [landing for landing in group if not any(start <= landing.landing_ns <= end for start, end in spans)]
        merged += [replace(landing, extended_vref=0.0) for landing in kept + own]

    for left, right in decision_changes(merged):
        if right.landing_ns - left.landing_ns > max_gap_ns:
            raise ValueError(f"decision change between {left.landing_ns:+.4f} and {right.landing_ns:+.4f} ns "
                             f"(polarity {left.polarity:+d}) is not bracketed")
    return extend_at_decision_changes(merged)
