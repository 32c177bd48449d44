"""Stage-1 comparator timing: freeze instants, thresholds and the decision's spare, outside CI."""

import sys
from pathlib import Path

import numpy as np

from . import ngspice, sources, views
from .aperture_bench import ordered
from .residue import crossings
from .waveform import read_wrdata, value_at

ROOT = Path(__file__).resolve().parent.parent

VREF = 0.4
THRESHOLD = VREF / 4
SETTLE_CYCLES = 3
# differential input held through each cycle; the two ramps cross zero at the clock fall
LEVELS = [0.30, -0.30, 0.06, -0.06, 0.14, -0.14, "rise", "fall", 0.11, -0.09]
RAMP_NS = 2.5
SLOPE_V_NS = 2 * VREF / RAMP_NS
# inputs at least this far from a threshold count as decided; nearer ones may resolve late
DECIDED_V = 0.039
HIGH = {"name": "xpreh", "fit": (0.06, 0.14, 0.11), "ramp": "rise"}
LOW = {"name": "xprel", "fit": (-0.06, -0.14, -0.09), "ramp": "fall"}

DECISION = "xstage1.xdecision"
NODES = ["tp1", "xstage1.tpl", "p2e", "out1p", "out1n", "dh1", "dl1",
         f"{DECISION}.st", f"{DECISION}.ready", "xstage1.enap", "xstage1.enam",
         f"{DECISION}.xpreh.gatep", f"{DECISION}.xpreh.gaten",
         f"{DECISION}.xprel.gatep", f"{DECISION}.xprel.gaten",
         f"{DECISION}.preouthp", f"{DECISION}.preouthn", f"{DECISION}.preoutlp", f"{DECISION}.preoutln"]

DECK = """\
* akimbo-pipe stage-1 comparator timing
.include {header}
.include {netlist}
{drawn_wiring}
.include {root}/bench/supplies.sp
.include {root}/bench/front_end.sp
.options method=gear reltol=1e-3

{input}
.control
save {vectors}
tran 0.1n {stop}n 0 0.5n uic
set wr_singlescale
wrdata comparator.txt {vectors}
rusage all
.endc
.end
"""


def edge_ns(cycle):
    return sources.CLOCK_FALL_NS + (SETTLE_CYCLES + cycle) * sources.PERIOD_NS


def schedule():
    """Input points of each side; a level is held from the previous amplification phase on."""
    points = [(0.0, 0.0)]
    for cycle, level in enumerate(LEVELS):
        edge = edge_ns(cycle)
        if isinstance(level, str):
            sign = 1 if level == "rise" else -1
            points += [(edge - RAMP_NS / 2, -sign * VREF), (edge + RAMP_NS / 2, sign * VREF), (edge + 8.0, sign * VREF)]
        else:
            points += [(edge - 32.0, level), (edge + 8.0, level)]
    return points


def pwl(points, sign):
    return " ".join(f"{time:.4f}n {0.6 + sign * level / 2:.5f}" for time, level in ordered(points))


def threshold_fit(inputs, held):
    """Gain of the held difference and the input at which it crosses zero, from a straight-line fit."""
    inputs = np.asarray(inputs, dtype=float)
    held = np.asarray(held, dtype=float)
    if inputs.size < 2 or inputs.size != held.size or np.ptp(inputs) == 0:
        raise ValueError("a threshold fit needs two or more distinct inputs, each with its held value")
    gain, offset = np.polyfit(inputs, held, 1)
    if abs(gain) < 1e-9:
        raise ValueError("the held difference does not depend on the input")
    return gain, -offset / gain


def sampled_input(residue_v, decision, vref=VREF):
    """Input that a stage with gain 2 sampled, from its residue and decision (residue = 2 vin - d vref)."""
    if decision not in (-1, 0, 1):
        raise ValueError(f"decision {decision} is not -1, 0 or +1")
    return (residue_v + decision * vref) / 2


def ramp_instant(value_v, centre_ns, slope_v_ns):
    """Time at which a ramp through zero at centre_ns with the given signed slope has the value."""
    if slope_v_ns == 0:
        raise ValueError("a ramp needs a slope")
    return centre_ns + value_v / slope_v_ns


class Record:
    def __init__(self, path, vdd):
        self.columns = read_wrdata(path, NODES)
        self.time = self.columns["time"] * 1e9
        self.vdd = vdd
        self.tp1_falls = self.edges("tp1", rising=False)

    def edges(self, node, rising):
        return crossings(self.time, self.columns[node], self.vdd / 2, rising)

    def first(self, node, rising, after, within=5.0):
        found = self.edges(node, rising)
        found = found[(found > after) & (found < after + within)]
        return float(found[0]) if found.size else None

    def value(self, node, instant):
        return float(value_at(self.time, self.columns[node], instant)[0])

    def difference(self, positive, negative, instant):
        return self.value(positive, instant) - self.value(negative, instant)

    def cycle(self, index):
        """Instants of one cycle: tp1's fall, tpl's fall, the strobe, ready and the dac enable."""
        nominal = edge_ns(index)
        start = self.tp1_falls[np.argmin(np.abs(self.tp1_falls - nominal))]
        if abs(start - nominal) > 2.0:
            raise ngspice.BenchError(f"no sampling edge near {nominal:.1f} ns")
        found = {"tp1": start}
        for key, node in (("tpl", "xstage1.tpl"), ("strobe", f"{DECISION}.st"), ("ready", f"{DECISION}.ready")):
            rising = key != "tpl"
            found[key] = self.first(node, rising, start - 0.2)
            if found[key] is None:
                raise ngspice.BenchError(f"{node} does not switch after {start:.2f} ns")
        enables = [x for x in (self.first("xstage1.enap", True, start), self.first("xstage1.enam", True, start)) if x]
        found["enable"] = min(enables) if enables else None
        found["decisions"] = [x for node in ("dh1", "dl1") for rising in (True, False)
                              if (x := self.first(node, rising, start)) is not None]
        return found

    def held(self, comparator, index):
        instants = self.cycle(index)
        name = f"{DECISION}.{comparator}"
        return self.difference(f"{name}.gatep", f"{name}.gaten", instants["strobe"] - 0.005)

    def residue_input(self, index):
        start = self.cycle(index)["tp1"]
        read = self.first("p2e", False, start, within=40.0) - 0.05
        decision = int(self.value("dh1", read) > self.vdd / 2) + int(self.value("dl1", read) > self.vdd / 2) - 1
        return sampled_input(self.difference("out1p", "out1n", read), decision)


def analyse(record):
    figures = {}
    fits = {}
    for comparator in (HIGH, LOW):
        cycles = [LEVELS.index(level) for level in comparator["fit"]]
        gain, threshold = threshold_fit(comparator["fit"], [record.held(comparator["name"], k) for k in cycles])
        fits[comparator["name"]] = (gain, threshold)
        figures[f"{comparator['name']}_threshold_mv"] = threshold * 1e3
        figures[f"{comparator['name']}_held_gain"] = gain

    # each comparator is timed on the ramp that passes its own threshold
    tpl_after_clock, mdac_lags = [], []
    for comparator in (HIGH, LOW):
        index = LEVELS.index(comparator["ramp"])
        slope = SLOPE_V_NS if comparator["ramp"] == "rise" else -SLOPE_V_NS
        centre = edge_ns(index)
        instants = record.cycle(index)
        mdac = ramp_instant(record.residue_input(index), centre, slope)
        gain, threshold = fits[comparator["name"]]
        held = record.held(comparator["name"], index)
        comparator_instant = ramp_instant(threshold + held / gain, centre, slope)
        tpl_after_clock.append(instants["tpl"] - centre)
        mdac_lags.append(instants["tpl"] - mdac)
        figures[f"{comparator['name']}_lag_ps"] = (instants["tpl"] - comparator_instant) * 1e3
        figures[f"{comparator['name']}_from_mdac_ps"] = (comparator_instant - mdac) * 1e3
    figures["tpl_after_clock_ps"] = np.mean(tpl_after_clock) * 1e3
    figures["mdac_lag_ps"] = np.mean(mdac_lags) * 1e3

    strobes, enables, spares = [], [], []
    for index, level in enumerate(LEVELS):
        instants = record.cycle(index)
        strobes.append(instants["strobe"] - instants["tpl"])
        decided = not isinstance(level, str) and min(abs(level - THRESHOLD), abs(level + THRESHOLD)) >= DECIDED_V
        if decided and instants["enable"] is not None:
            enables.append(instants["enable"] - instants["tpl"])
        if decided:
            spares += [instants["ready"] - decision for decision in instants["decisions"]]
    if not enables or not spares:
        raise ngspice.BenchError("no decided cycle switched the dac")
    figures["held_change_mv"] = max(held_change(record, comparator) for comparator in (HIGH, LOW)) * 1e3
    figures["reset_residue_mv"] = reset_residue(record) * 1e3
    figures["strobe_after_tpl_ps"] = np.mean(strobes) * 1e3
    figures["latest_enable_after_tpl_ps"] = max(enables) * 1e3
    figures["least_spare_ps"] = min(spares) * 1e3
    return figures


def held_change(record, comparator):
    """Change of the held difference over the 0.3 ns after the strobe, nearest the threshold."""
    index = LEVELS.index(comparator["fit"][-1])
    strobe = record.cycle(index)["strobe"]
    name = f"{DECISION}.{comparator['name']}"
    before, after = (record.difference(f"{name}.gatep", f"{name}.gaten", instant)
                     for instant in (strobe - 0.005, strobe + 0.3))
    return abs(after - before)


def reset_residue(record):
    """Largest preamp output left 0.3 ns before the reset lets go, after each held level."""
    residues = []
    for index, level in enumerate(LEVELS[:-1]):
        if isinstance(level, str) or isinstance(LEVELS[index + 1], str):
            continue
        release = record.cycle(index + 1)["tp1"] - 0.3
        for side in ("h", "l"):
            residues.append(abs(record.difference(f"{DECISION}.preout{side}p", f"{DECISION}.preout{side}n", release)))
    return max(residues)


def spice_name(node, flat):
    """A node inside the decision part as the flat extraction names it (xdecision_xpreh_gatep)."""
    if flat and node.startswith(DECISION + "."):
        return DECISION + "_" + node[len(DECISION) + 1:].replace(".", "_")
    return node


def measure(env):
    folder = env["dir"]
    points = schedule()
    stop = edge_ns(len(LEVELS)) + 25.0
    # an extracted stage 1 is one flat subcircuit
    flat = ".subckt stage1_decision" not in Path(env["netlist"]).read_text().lower()
    deck = folder / "comparator.sp"
    wiring = views.drawn_wiring(env["netlist"].read_text())
    deck.write_text(DECK.format(header=env["header"], netlist=env["netlist"], drawn_wiring=wiring, root=ROOT,
                                input=sources.differential_input(pwl(points, 1), pwl(points, -1)),
                                vectors=" ".join(f"v({spice_name(node, flat)})" for node in NODES), stop=stop))
    ngspice.run(deck, folder / "comparator.log")
    figures = analyse(Record(folder / "comparator.txt", env["vdd"]))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(ngspice.run_bench("comparator", measure))
