"""Plot of the main bench's sine codes, its best-fit sine and the code error."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .sinefit import fit_sine, read_codes  # noqa: E402

CYCLES_PER_SAMPLE = 29 / 64


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="sine_codes.txt written by the main bench")
    parser.add_argument("png")
    parser.add_argument("--title", default="64-sample sine at -1 dBFS, schematic, tt")
    arguments = parser.parse_args()

    codes = read_codes(arguments.codes)
    fit = fit_sine(codes, CYCLES_PER_SAMPLE)
    n = np.arange(codes.size)
    # coherent record folded onto one period of the fitted sine, A cos(wn + phase) + offset
    cycle = np.mod(fit.cycles_per_sample * n + fit.phase / (2 * np.pi), 1.0)
    dense = np.linspace(0, 1, 400)
    curve = fit.amplitude * np.cos(2 * np.pi * dense) + fit.offset

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6),
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(dense, curve, color="0.6", linewidth=0.8, label="best-fit sine")
    top.plot(cycle, codes, "o", markersize=3, label="code")
    top.set_ylabel("code")
    top.set_xlabel("phase (cycles)")
    top.set_title(arguments.title, fontsize=9)
    top.legend(fontsize=7, loc="upper right")
    bottom.stem(n, fit.residual, basefmt=" ")
    bottom.axhline(1.5, color="r", linewidth=0.6, linestyle="--")
    bottom.axhline(-1.5, color="r", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("sample")
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=90)
    print(f"peak_error_lsb = {fit.peak_error:.3f}")
    print(f"rms_error_lsb = {fit.rms_error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
