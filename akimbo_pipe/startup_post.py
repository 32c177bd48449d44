"""Cycles from the rise of en until every op-amp's output common mode and every bias has settled."""

import os
import sys
from pathlib import Path

import numpy as np

from . import sources
from .waveform import read_wrdata, value_at

EN_RISE_NS = 130.0
STOP_NS = 850.0
COMMON_MODE_TOLERANCE_V = 0.005
BIAS_TOLERANCE_V = 0.001

OPAMPS = {"a": ("out1p", "out1n"), "b": ("out3p", "out3n"), "c": ("out5p", "out5n")}
BIAS_NODES = ["ib_a", "ib_b", "ib_c", "ib_p1", "ib_p2", "vtop"]


def settled_after(values, tolerance):
    """Index of the first sample from which every later sample stays within tolerance of the last."""
    outside = np.nonzero(np.abs(values - values[-1]) > tolerance)[0]
    return int(outside[-1]) + 1 if outside.size else 0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    names = [node for pair in OPAMPS.values() for node in pair] + BIAS_NODES
    columns = read_wrdata(folder / "startup.txt", names)
    time_ns = columns["time"] * 1e9
    if time_ns[-1] < STOP_NS - 1.0:
        print(f"startup: the record ends at {time_ns[-1]:.1f} ns", file=sys.stderr)
        return 1

    # one reading a cycle, at the end of phi2, where each common mode is compared with itself
    first = int(np.ceil((EN_RISE_NS - sources.CLOCK_RISE_NS) / sources.PERIOD_NS))
    instants = sources.CLOCK_RISE_NS - 0.5 + sources.PERIOD_NS * np.arange(first, 10 ** 4)
    instants = instants[instants < STOP_NS - 1.0]
    record_cycles = (STOP_NS - EN_RISE_NS) / sources.PERIOD_NS

    def cycles_until(levels, tolerance):
        index = settled_after(levels, tolerance)
        return (instants[min(index, len(instants) - 1)] - EN_RISE_NS) / sources.PERIOD_NS

    worst_cycles, worst_name = 0.0, ""
    for name, (positive, negative) in OPAMPS.items():
        common = (value_at(time_ns, columns[positive], instants)
                  + value_at(time_ns, columns[negative], instants)) / 2
        print(f"opamp_{name}_cm_v = {common[-1]:.4f}")
        cycles = cycles_until(common, COMMON_MODE_TOLERANCE_V)
        if cycles > worst_cycles:
            worst_cycles, worst_name = cycles, f"op-amp {name}"
    for name in BIAS_NODES:
        cycles = cycles_until(value_at(time_ns, columns[name], instants), BIAS_TOLERANCE_V)
        if cycles > worst_cycles:
            worst_cycles, worst_name = cycles, name

    # a block still moving near the end reports the whole record, a lower bound
    settled = worst_cycles < record_cycles - 2
    print(f"cycles = {int(np.ceil(worst_cycles)) if settled else int(record_cycles)}")
    print(f"slowest {worst_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
