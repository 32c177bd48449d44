"""Plot of the model sweep's SNDR and SFDR against input frequency."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = "cycles,input_mhz,sndr_db,sfdr_db,spur_bin"
FIRST_LINE = re.compile(r"# written by the model sweep, corner (\S+), w1 (\S+)$")
NYQUIST_MHZ = 12.5
# quantisation alone at -1 dBFS
IDEAL_SNDR_DB = 6.02 * 8 + 1.76 - 1.0


def read_sweep(path: Path):
    """The corner and one (input_mhz, sndr_db, sfdr_db) a frequency; any other line is an error."""
    if not path.is_file():
        raise ValueError(f"{path} not found")
    lines = path.read_text().splitlines()
    match = FIRST_LINE.match(lines[0]) if lines else None
    if not match:
        raise ValueError(f"{path} line 1: not written by the model sweep")
    if len(lines) < 2 or lines[1] != HEADER:
        raise ValueError(f"{path} line 2: expected the header '{HEADER}'")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        try:
            if len(fields) != 5:
                raise ValueError
            rows.append((float(fields[1]), float(fields[2]), float(fields[3])))
        except ValueError:
            raise ValueError(f"{path} line {number}: '{line}' is not a frequency's result") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two frequencies")
    return match.group(1), rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="model_sweep.csv written by the model sweep")
    parser.add_argument("png")
    arguments = parser.parse_args()

    corner, rows = read_sweep(Path(arguments.csv))
    frequency = [row[0] for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(frequency, [row[1] for row in rows], "o-", markersize=3.5, linewidth=0.9, label="SNDR, model")
    axes.plot(frequency, [row[2] for row in rows], "s-", markersize=3.5, linewidth=0.9, label="SFDR, model")
    axes.axhline(IDEAL_SNDR_DB, color="0.5", linewidth=0.8, linestyle="--", label="ideal 8-bit SNDR")
    axes.axvline(NYQUIST_MHZ, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 13)
    axes.set_ylim(40, 80)
    axes.set_xlabel("input frequency (MHz)", fontsize=8)
    axes.set_ylabel("dB", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="center right")
    axes.set_title(f"Model, {corner}: 25 MS/s, 4096 samples at -1 dBFS, calibrated once", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=100)
    for input_mhz, sndr_db, sfdr_db in rows:
        print(f"{input_mhz:7.3f} MHz: SNDR {sndr_db:.2f} dB, SFDR {sfdr_db:.2f} dB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"plot_model_sweep: {error}", file=sys.stderr)
        sys.exit(1)
