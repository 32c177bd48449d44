"""Four-parameter best-fit sine and code error."""

from dataclasses import dataclass

import numpy as np


@dataclass
class SineFit:
    amplitude: float
    phase: float
    offset: float
    cycles_per_sample: float
    residual: np.ndarray

    @property
    def peak_error(self) -> float:
        return float(np.max(np.abs(self.residual)))

    @property
    def rms_error(self) -> float:
        return float(np.sqrt(np.mean(self.residual ** 2)))


def checked_record(codes, minimum: int = 8) -> np.ndarray:
    """A record of codes as floats, refused if it is not one finite row of at least minimum."""
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1:
        raise ValueError("codes must be one-dimensional")
    if values.size < minimum:
        raise ValueError(f"need at least {minimum} samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("codes contain a value that is not finite")
    return values


def _three_parameter(values, n, cycles_per_sample):
    angle = 2 * np.pi * cycles_per_sample * n
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return solution, basis


def fit_sine(codes, cycles_per_sample: float, iterations: int = 20) -> SineFit:
    """Least-squares fit of A cos(wn) + B sin(wn) + C, with w refined by Gauss-Newton."""
    values = checked_record(codes)
    if not 0 < cycles_per_sample < 0.5:
        raise ValueError("cycles_per_sample must lie between 0 and 0.5")
    n = np.arange(values.size, dtype=float)
    frequency = float(cycles_per_sample)

    (a, b, c), _ = _three_parameter(values, n, frequency)
    for _ in range(iterations):
        angle = 2 * np.pi * frequency * n
        slope = 2 * np.pi * n * (-a * np.sin(angle) + b * np.cos(angle))
        basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle), slope])
        residual = values - basis[:, :3] @ np.array([a, b, c])
        step, *_ = np.linalg.lstsq(basis, residual, rcond=None)
        a, b, c = a + step[0], b + step[1], c + step[2]
        frequency += step[3]
        if abs(step[3]) < 1e-12:
            break

    if not 0 < frequency < 0.5:
        raise ValueError("the fit left the band; the record is not one sine")
    (a, b, c), basis = _three_parameter(values, n, frequency)
    amplitude = float(np.hypot(a, b))

    # a stuck output fits as a sine of no amplitude with no error, so it must not pass as one
    if amplitude < 1:
        raise ValueError(f"fitted amplitude {amplitude:.3g} codes; the record holds no sine")
    residual = values - basis @ np.array([a, b, c])
    return SineFit(
        amplitude=amplitude,
        phase=float(np.arctan2(-b, a)),
        offset=float(c),
        cycles_per_sample=frequency,
        residual=residual,
    )


def read_codes(path) -> np.ndarray:
    """One integer code a line; blank lines and '#' comments are skipped, anything else fails."""
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                codes.append(int(text))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a code: {line.rstrip()!r}") from None
    return checked_record(codes)
