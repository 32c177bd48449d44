"""SNDR and the worst spur of a coherent record, by FFT with no window."""

from dataclasses import dataclass

import numpy as np

from .sinefit import checked_record


@dataclass
class Spectrum:
    sndr_db: float
    sfdr_db: float
    signal_bin: int
    spur_bin: int
    amplitude: float


def analyse(codes, cycles: int) -> Spectrum:
    """The record must hold a whole number of cycles, so the tone falls in one bin and every other
    bin but dc counts as noise and distortion."""
    values = checked_record(codes, 16)
    if int(cycles) != cycles or not 0 < cycles < values.size / 2:
        raise ValueError(f"{cycles} cycles is not a whole number inside the band of {values.size} samples")
    cycles = int(cycles)

    # one-sided power, bins between dc and nyquist counted twice
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    if values.size % 2 == 0:
        power[1:-1] *= 2
    else:
        power[1:] *= 2
    power[0] = 0.0

    signal = power[cycles]
    others = power.copy()
    others[cycles] = 0.0
    rest = others.sum()
    if signal <= 0 or signal <= others.max():
        raise ValueError(f"bin {cycles} is not the largest tone; the record is not this sine")
    if rest <= 0:
        raise ValueError("the record has no noise at all, so SNDR is unbounded")
    spur = int(np.argmax(others))
    return Spectrum(
        sndr_db=float(10 * np.log10(signal / rest)),
        sfdr_db=float(10 * np.log10(signal / others[spur])),
        signal_bin=cycles,
        spur_bin=spur,
        amplitude=float(2 * np.sqrt(signal / 2) / values.size),
    )
