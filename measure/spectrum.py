"""Band-limited rms of noise densities."""

import math


class SpectrumError(ValueError):
    """A density record that cannot be integrated over the band."""


def band_rms(frequencies, densities, low, high):
    """Return the rms of a density in V/sqrt(Hz) integrated from low to high.

    The power density is integrated by the trapezoidal rule over the points
    inside the band. The record must cover the whole band.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise SpectrumError("need at least two frequency points with one density each")
    if not low < high:
        raise SpectrumError(f"empty band {low} to {high}")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise SpectrumError(f"record {frequencies[0]:g} to {frequencies[-1]:g} Hz misses the band")

    power = 0.0
    for index in range(1, len(frequencies)):
        f0, f1 = frequencies[index - 1], frequencies[index]
        if f1 <= f0:
            raise SpectrumError(f"frequencies not rising at point {index}")
        start, stop = max(f0, low), min(f1, high)
        if stop <= start:
            continue

        # clip the segment to the band, with the power density linear in between
        p0, p1 = densities[index - 1] ** 2, densities[index] ** 2
        slope = (p1 - p0) / (f1 - f0)
        power += 0.5 * (2 * p0 + slope * (start + stop - 2 * f0)) * (stop - start)
    return math.sqrt(power)


def root_sum_square(values):
    """Return the root of the sum of squares."""
    values = list(values)
    if not values:
        raise SpectrumError("no values")
    return math.sqrt(sum(value * value for value in values))
