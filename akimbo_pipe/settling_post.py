"""Settling time of each stage-1 residue in the settling deck's record."""

import os
import sys
from pathlib import Path

import numpy as np

from . import sources
from .residue import crossings
from .waveform import read_wrdata, value_at

SETTLE_CYCLES = 6
STEPS = 4
VREF = 0.4
LIMIT_V = 0.25 * 2 * (2 * VREF / 256)


def band_entry(time_ns, excess, start):
    """Last crossing into the band, interpolated between the last sample outside and the next."""
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    if last + 1 == time_ns.size:
        return time_ns[last]
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return time_ns[last] + fraction * (time_ns[last + 1] - time_ns[last])


def settling_times(time_ns, p2, p2e, output, vdd):
    """Time at which each amplification phase's residue last enters the limit, from the rise of p2."""
    starts = crossings(time_ns, p2, vdd / 2, rising=True)
    ends = crossings(time_ns, p2e, vdd / 2, rising=False)
    # p2 can rise once during the supply ramp
    starts = starts[starts > sources.CLOCK_FALL_NS]
    times, steps = [], []
    for start in starts[SETTLE_CYCLES:]:
        later = ends[ends > start]
        if later.size == 0:
            break
        end = later[0]
        final = value_at(time_ns, output, end - 0.05)[0]
        window = (time_ns >= start) & (time_ns <= end - 0.05)
        times.append(band_entry(time_ns[window], np.abs(output[window] - final) - LIMIT_V, start) - start)
        steps.append(final - value_at(time_ns, output, start)[0])
    return times, steps


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = read_wrdata(folder / "settling.txt", ["p2", "p2e", "out1p", "out1n"])
    times, steps = settling_times(columns["time"] * 1e9, columns["p2"], columns["p2e"],
                                  columns["out1p"] - columns["out1n"], vdd)
    if len(times) < STEPS:
        print(f"settling: only {len(times)} of {STEPS} amplification phases in the record", file=sys.stderr)
        return 1
    worst = int(np.argmax(times))
    print(f"ns = {times[worst]:.3f}")
    print(f"step_v = {steps[worst]:.4f}")
    print(f"smallest_step_v = {min(abs(step) for step in steps):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
