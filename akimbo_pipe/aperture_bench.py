"""Stage-1 aperture: a full-scale step landing within 1 ns of the sampling edge, every 50 ps."""

import argparse
import sys
from pathlib import Path
from statistics import NormalDist

import numpy as np

from . import ngspice, sources, views
from .residue import (Landing, bracket_plan, bracketed, crossings, decision_changes, extend_at_decision_changes,
                      residue_vref, worst)
from .waveform import read_wrdata, value_at

ROOT = Path(__file__).resolve().parent.parent

PERIOD_NS = sources.PERIOD_NS
VREF = 0.4
COARSE_NS = 0.1
FINE_NS = 0.05
REACH_NS = 1.0
RAMP_NS = 2.5
SETTLE_CYCLES = 3
# the reach is planned 5 ps inside, so a landing seldom falls outside it
INSIDE_NS = 0.005
DRIFT_NS = 0.025
# the differential input crosses +-Vref/4 0.31 ns either side of its 50 % point at 0.32 V/ns
CROSSING_NS = 0.1 / 0.32
FINE_REACH_NS = 0.2
SWING = 0.2
CLOCK_FALL_NS = sources.CLOCK_FALL_NS

# error-function edge, 2 ns from 10 to 90 % like the ramp, cut at 4 sigma and rescaled to meet its levels
RISE_NS = 2.0
SIGMA_NS = RISE_NS / (2 * NormalDist().inv_cdf(0.9))
ERF_REACH_NS = 4 * SIGMA_NS
ERF_STEP_NS = 0.025
EDGE_CROSSING_NS = {"linear": CROSSING_NS, "erf": SIGMA_NS * NormalDist().inv_cdf(0.625)}

# landings rerun around each decision change, outside CI
BRACKET_NS = 0.005
BRACKET_GAP_NS = 1.5 * BRACKET_NS

# Gear, because trapezoidal integration moved the sampling edge 29 ps against gear at reltol 1e-4 and
# read 0.3544 Vref at ss/1.26 V/0 C where the reference reads 0.4046, while gear at 1e-3 reads 0.4033
# With the 0.5 ns step cap, chgtol=1e-13 moved landings by up to 16 ps at tt and rshunt=1e12 changed
# nothing, so neither is set. KLU read the same figures for 7 to 25 % less CPU, but stopped with a time
# step too small under the preamp fault at ss_hot (design notes, CI time), so the bench keeps Sparse.
OPTIONS = "method=gear reltol=1e-3"
# Each polarity's landings run as two transients at a lower priority, so that a longer record sharing
# a CPU with one of them keeps most of it. They start as cores come idle (ngspice.side_by_side): a run
# with idle cores around it, as a planted fault's run has, takes up to four, and one among busy cores
# runs its transients one after another.
POLARITIES = {"rise": +1, "fall": -1}
PARTS = 2
NICENESS = 10

DECK = """\
* akimbo-pipe aperture bench
.include {header}
.include {netlist}
{drawn_wiring}
.include {root}/bench/supplies.sp
.include {root}/bench/front_end.sp
.options {options}

{input}
.control
save v(tp1) v(p2e) v(out1p) v(out1n) v(dh1) v(dl1)
tran 0.1n {stop}n 0 0.5n uic
set wr_singlescale
wrdata {record} v(tp1) v(p2e) v(out1p) v(out1n) v(dh1) v(dl1)
.endc
.end
"""

NAMES = ["tp1", "p2e", "out1p", "out1n", "dh1", "dl1"]


def landing_grid(crossing_ns=CROSSING_NS):
    """Every 100 ps over the whole reach, every 50 ps within 0.2 ns of each threshold crossing."""
    count = int(round(REACH_NS / COARSE_NS))
    landings = set(np.round(np.arange(-count, count + 1) * COARSE_NS, 3))
    fine = np.arange(-count * 2, count * 2 + 1) * FINE_NS
    for crossing in (-crossing_ns, crossing_ns):
        landings |= set(np.round(fine[np.abs(fine - crossing) <= FINE_REACH_NS], 3))
    grid = np.array(sorted(landings))
    return np.clip(grid, -REACH_NS + INSIDE_NS, REACH_NS - INSIDE_NS)


def edge_points(shape, middle, start, end):
    if shape == "linear":
        return [(middle - RAMP_NS / 2, start), (middle + RAMP_NS / 2, end)]
    offsets = np.linspace(-ERF_REACH_NS, ERF_REACH_NS, int(np.ceil(2 * ERF_REACH_NS / ERF_STEP_NS)) + 1)
    normal = NormalDist(0.0, SIGMA_NS)
    low, high = normal.cdf(-ERF_REACH_NS), normal.cdf(ERF_REACH_NS)
    shares = [(normal.cdf(offset) - low) / (high - low) for offset in offsets]
    return [(middle + offset, start + (end - start) * share) for offset, share in zip(offsets, shares)]


def schedule(edge_offset_ns, polarity, landings, shape="linear"):
    """One landing a cycle after the settling cycles, every step with the same polarity."""
    plan = [(polarity, landing) for landing in landings]
    points = [(0.0, -polarity * SWING)]
    for index, (_, landing) in enumerate(plan):
        edge = CLOCK_FALL_NS + (SETTLE_CYCLES + index) * PERIOD_NS + edge_offset_ns
        following = -polarity * SWING if index + 1 < len(plan) else polarity * SWING
        # step across the edge, then move to the next start level during phi2
        points += edge_points(shape, edge + landing, -polarity * SWING, polarity * SWING)
        points += [(edge + 8.0, polarity * SWING), (edge + 8.0 + RAMP_NS, following)]
    inp = [(time, 0.6 + level) for time, level in points]
    inn = [(time, 0.6 - level) for time, level in points]
    stop_ns = CLOCK_FALL_NS + (SETTLE_CYCLES + len(plan)) * PERIOD_NS + 25.0
    return plan, inp, inn, stop_ns


def ordered(points):
    last = -1.0
    for time, level in points:
        time = max(time, last + 0.001)
        yield time, level
        last = time


def pwl(points):
    return " ".join(f"{time:.4f}n {level:.5f}" for time, level in ordered(points))


def input_source(shape, inp, inn):
    if shape == "linear":
        return sources.differential_input(pwl(inp), pwl(inn))
    # Each corner of a voltage source's PWL is a breakpoint, after which ngspice cuts the step to a
    # tenth of the spacing, so the finely stepped erf is a function of time in a B source instead.
    lines = []
    for name, points in (("inp", inp), ("inn", inn)):
        pairs = [f"{time:.4f}n, {level:.5f}" for time, level in ordered(points)]
        rows = [", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
        lines.append(f"b{name} {name}_source 0 v = pwl(time,\n+ " + ",\n+ ".join(rows) + ")")
        lines.append(f"r{name} {name}_source {name} 100")
    return "\n".join(lines) + "\n"


def write_deck(env, folder, name, input_text, stop_ns):
    deck = folder / f"{name}.sp"
    wiring = views.drawn_wiring(env["netlist"].read_text())
    deck.write_text(DECK.format(header=env["header"], netlist=env["netlist"], drawn_wiring=wiring, root=ROOT,
                                options=OPTIONS, input=input_text, stop=stop_ns, record=f"{name}.txt"))
    return deck


def transient(env, folder, name, input_text, stop_ns, niceness=0):
    deck = write_deck(env, folder, name, input_text, stop_ns)
    ngspice.run(deck, folder / f"{name}.log", niceness=niceness)


def edge_offset(env, folder):
    """Sampling edge (tp1 fall) after the clock's fall, from a short run with a quiet input.

    The supplies ramp up during the first period, where tp1 can fall early, so only the later
    edges count."""
    quiet = input_source("linear", [(0.0, 0.6)], [(0.0, 0.6)])
    transient(env, folder, "edge", quiet, CLOCK_FALL_NS + 3 * PERIOD_NS)
    columns = read_wrdata(folder / "edge.txt", NAMES)
    falls = crossings(columns["time"] * 1e9, columns["tp1"], env["vdd"] / 2, rising=False)
    falls = falls[falls > CLOCK_FALL_NS + PERIOD_NS / 2]
    if falls.size < 2:
        raise ngspice.BenchError("tp1 does not fall once a period")
    clock_falls = CLOCK_FALL_NS + np.arange(0, 4) * PERIOD_NS
    return float(np.median([fall - clock_falls[clock_falls < fall][-1] for fall in falls]))


def measure_landings(env, record, plan, offset):
    vdd = env["vdd"]
    columns = read_wrdata(record, NAMES)
    time_ns = columns["time"] * 1e9
    edges = crossings(time_ns, columns["tp1"], vdd / 2, rising=False)
    reads = crossings(time_ns, columns["p2e"], vdd / 2, rising=False)

    landings = []
    for cycle, (polarity, planned) in enumerate(plan, start=SETTLE_CYCLES):
        nominal = CLOCK_FALL_NS + cycle * PERIOD_NS + offset
        edge = edges[np.argmin(np.abs(edges - nominal))]
        if abs(edge - nominal) > 2.0:
            raise ngspice.BenchError(f"no sampling edge near {nominal:.1f} ns")
        landing = nominal + planned - edge
        # the edge moves a few ps with the input, so a landing planned at the reach can fall just
        # outside it; it is kept, and a larger drift means the schedule no longer fits the circuit
        if abs(landing) > REACH_NS + DRIFT_NS:
            raise ngspice.BenchError(f"landing {planned:+.3f} ns measured at {landing:+.3f} ns")
        read = reads[reads > edge][0] - 0.05
        output = (value_at(time_ns, columns["out1p"], read) - value_at(time_ns, columns["out1n"], read))[0]
        high = value_at(time_ns, columns["dh1"], read)[0] > vdd / 2
        low = value_at(time_ns, columns["dl1"], read)[0] > vdd / 2
        landings.append(Landing(polarity, landing, float(residue_vref(output, VREF)),
                                int(high) + int(low) - 1))
    return landings


def run_transients(env, folder, prefix, offset, landings, shape):
    """Each polarity's landings split in order over PARTS transients, run side by side as cores come idle."""
    plans, tasks = {}, []
    for half, polarity in POLARITIES.items():
        if polarity not in landings:
            continue
        for part, share in enumerate(np.array_split(np.asarray(landings[polarity]), PARTS), start=1):
            if share.size == 0:
                continue
            name = f"{prefix}_{half}{part}"
            plans[name], inp, inn, stop_ns = schedule(offset, polarity, list(share), shape)
            text = input_source(shape, inp, inn)
            tasks.append(lambda name=name, text=text, stop_ns=stop_ns:
                         transient(env, folder, name, text, stop_ns, NICENESS))
    ngspice.side_by_side(tasks)

    landed = []
    for name, plan in plans.items():
        landed += measure_landings(env, folder / f"{name}.txt", plan, offset)
    return landed


def write_landings(path, landings):
    with open(path, "w") as table:
        table.write("# written by the aperture bench\npolarity,landing_ns,residue_vref,decision,extended_vref\n")
        for item in sorted(landings, key=lambda item: (-item.polarity, item.landing_ns)):
            table.write(f"{item.polarity},{item.landing_ns:.4f},{item.residue_vref:.5f},"
                        f"{item.decision},{item.extended_vref:.5f}\n")


def measure(env, shape="linear", bracket=False):
    folder = env["dir"]
    offset = edge_offset(env, folder)

    grid = landing_grid(EDGE_CROSSING_NS[shape])
    landings = run_transients(env, folder, "aperture", offset, {polarity: grid for polarity in POLARITIES.values()},
                          shape)
    extend_at_decision_changes(landings)
    chosen = worst(landings)
    write_landings(folder / "landings.csv", landings)
    print(f"residue_vref = {chosen.worst_vref:.4f}")
    print(f"worst_landing_ns = {chosen.landing_ns:.3f}")
    print(f"worst_polarity = {chosen.polarity}")
    print(f"edge_offset_ns = {offset:.3f}")
    print(f"landings = {len(landings)}")
    if not bracket:
        return

    # the landings around each decision change again, 5 ps apart, in a run of their own
    plan = bracket_plan(decision_changes(landings), BRACKET_NS)
    fine = run_transients(env, folder, "bracket", offset, plan, shape)
    merged = bracketed(landings, fine, BRACKET_GAP_NS)
    chosen = worst(merged)
    carry = max(right.landing_ns - left.landing_ns for left, right in decision_changes(merged))
    write_landings(folder / "landings_bracketed.csv", merged)
    print(f"bracketed_vref = {chosen.worst_vref:.4f}")
    print(f"bracketed_landing_ns = {chosen.landing_ns:.4f}")
    print(f"bracketed_polarity = {chosen.polarity}")
    print(f"bracket_landings = {len(fine)}")
    print(f"bracket_carry_ps = {carry * 1e3:.1f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--edge", choices=["linear", "erf"], default="linear")
    parser.add_argument("--bracket", action="store_true",
                        help="rerun the landings around each decision change 5 ps apart (outside CI)")
    arguments = parser.parse_args()
    sys.exit(ngspice.run_bench("aperture", lambda env: measure(env, arguments.edge, arguments.bracket)))
