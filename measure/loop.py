"""Loop gain from a Tian probe, and its phase margin."""

import cmath
import math


class LoopError(ValueError):
    """A loop-gain record from which no margin can be read."""


def tian_gain(vx1, ix1, vx2, ix2):
    """Return the return ratio T from the two Tian injections at one frequency.

    Run 1 drives the series voltage source (x at its positive terminal, on the
    driving side), run 2 the shunt current source into x. T is positive real at
    low frequency for negative feedback.
    """
    d = 2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2
    return -1 / (1 - 1 / d)


def unwrapped_phase(gains):
    """Return the phase of each gain in degrees, unwrapped from the first."""
    phases = []
    previous = None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    return phases


def phase_margin(frequencies, gains):
    """Return (crossover frequency, phase margin in degrees) at the first unity-gain crossing.

    The margin is 180 degrees plus the phase of T, read at the frequency where
    |T| first falls through 1, interpolated on a log-frequency axis.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise LoopError("need at least two points of equal length")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise LoopError("frequencies must rise")
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] <= 1:
        raise LoopError(f"loop gain {magnitudes[0]:.3g} at {frequencies[0]:.3g} Hz is already below 1")
    phases = unwrapped_phase(gains)
    if abs(phases[0]) > 90:
        raise LoopError(f"loop phase {phases[0]:.1f} deg at the lowest frequency: positive feedback or wrong sign")
    for index in range(1, len(gains)):
        if magnitudes[index] <= 1:
            m0, m1 = math.log10(magnitudes[index - 1]), math.log10(magnitudes[index])
            f0, f1 = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            share = m0 / (m0 - m1)
            crossover = 10 ** (f0 + share * (f1 - f0))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return crossover, 180 + phase
    raise LoopError("loop gain never falls below 1")


def lowest_margin(cases):
    """Return (case, crossover, margin) of the case with the lowest phase margin.

    cases maps a case name to its (frequencies, gains). Every case must give a margin.
    """
    if not cases:
        raise LoopError("no loop-gain case")
    results = [(name, *phase_margin(*record)) for name, record in cases.items()]
    return min(results, key=lambda result: result[2])
