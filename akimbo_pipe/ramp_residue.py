"""Stage 1's residue at each sample of the ramp deck, as stage 2 holds it, against the ideal residue."""

import os
import sys
from pathlib import Path

import numpy as np

from .residue import crossings
from .settling_post import LIMIT_V, VREF, band_entry
from .waveform import read_wrdata, value_at

NAMES = ["p2", "p2e", "tpl", "inp", "inn", "out1p", "out1n", "bsp", "bsn", "dh1", "dl1", "refp", "refn"]
# the ramp starts at 260 ns; samples taken before it are start-up
FIRST_SAMPLE_NS = 250.0
# one LSB of the converter at stage 1's output, and the settling row's band
LSB_V = 2 * (2 * VREF / 256)
BAND_V = LIMIT_V
MIN_SAMPLES = 20


def samples(columns, vdd):
    """Per stage-1 sample: input at the fall of tpl, decision, reference, the output at the end of
    phi2 and stage 2's held value at the fall of p2e, and the output's settling time from the rise of
    p2, read as the settling row reads it."""
    time = columns["time"] * 1e9
    output = columns["out1p"] - columns["out1n"]
    held = columns["bsp"] - columns["bsn"]
    sampled = crossings(time, columns["tpl"], vdd / 2, rising=False)
    holds = crossings(time, columns["p2e"], vdd / 2, rising=False)
    starts = crossings(time, columns["p2"], vdd / 2, rising=True)
    rows = []
    for instant in sampled[sampled > FIRST_SAMPLE_NS]:
        hold = holds[holds > instant]
        if hold.size == 0:
            break
        hold = hold[0]
        start = starts[(starts > instant) & (starts < hold)][0]
        decision = sum(int(value_at(time, columns[node], [hold - 1.0])[0] > vdd / 2) for node in ("dh1", "dl1")) - 1
        final = value_at(time, output, [hold - 0.05])[0]
        window = (time >= start) & (time <= hold - 0.05)
        settle = band_entry(time[window], np.abs(output[window] - final) - BAND_V, start) - start
        rows.append((value_at(time, columns["inp"] - columns["inn"], [instant])[0], decision,
                     value_at(time, columns["refp"] - columns["refn"], [hold])[0], final,
                     value_at(time, held, [hold])[0], settle))
    return np.array(rows)


def nonlinearity(ideal, actual):
    """Residual of actual after one best-fit gain and offset over all samples, in LSB: calibration takes
    stage 1's gain, so only the rest reaches the codes."""
    basis = np.c_[ideal, np.ones_like(ideal)]
    coefficients, *_ = np.linalg.lstsq(basis, actual, rcond=None)
    return (actual - basis @ coefficients) / LSB_V


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = samples(read_wrdata(folder / "ramp.txt", NAMES), vdd)
    if len(rows) < MIN_SAMPLES:
        print(f"ramp_residue: only {len(rows)} samples in the record", file=sys.stderr)
        return 1
    vin, decision, vref, final, held, settle = rows.T
    ideal = 2 * vin - decision * vref
    held_error = nonlinearity(ideal, held)
    final_error = nonlinearity(ideal, final)
    print(f"samples = {len(rows)}")
    print(f"held_nonlinearity_rms_lsb = {held_error.std():.4f}")
    print(f"held_nonlinearity_peak_lsb = {np.abs(held_error).max():.4f}")
    print(f"output_nonlinearity_rms_lsb = {final_error.std():.4f}")
    print(f"settling_median_ns = {np.median(settle):.3f}")
    print(f"settling_max_ns = {settle.max():.3f}")
    print(f"held_less_output_rms_mv = {(held - final).std() * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
