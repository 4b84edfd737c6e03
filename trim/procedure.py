"""Trim word from one reading of VOUT at 27 C."""

import math

BITS = 5
NOMINAL_WORD = 16

# relative VREF step of one trim code, the mean of the bandgap trim bench at tt
STEP_PCT = 0.28


class TrimError(ValueError):
    """A reading that cannot be trimmed."""


def _reading(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise TrimError(f"{name} must be a positive finite voltage, got {value!r}")
    return number


def trim_word(measured, target, word=NOMINAL_WORD, step_pct=STEP_PCT):
    """Return the trim word that brings VOUT from measured to target.

    measured was read with the given word applied. VOUT scales with VREF, and
    each code moves VREF by step_pct percent, so the correction in codes is the
    relative error divided by the step, rounded to the nearest code. A word
    outside the 5-bit range raises TrimError, since the part cannot be trimmed.
    """
    measured = _reading(measured, "measured VOUT")
    target = _reading(target, "target VOUT")
    if isinstance(word, bool) or not isinstance(word, (int, float)) or int(word) != word \
            or not 0 <= word < 2**BITS:
        raise TrimError(f"word must be an integer from 0 to {2**BITS - 1}, got {word!r}")
    try:
        step_pct = float(step_pct)
    except (TypeError, ValueError):
        raise TrimError(f"step is not a number: {step_pct!r}") from None
    if not (math.isfinite(step_pct) and step_pct > 0):
        raise TrimError(f"step must be positive and finite, got {step_pct!r}")

    # correct in codes
    error_pct = 100 * (measured - target) / target
    trimmed = int(word) + round(-error_pct / step_pct)
    if not 0 <= trimmed < 2**BITS:
        raise TrimError(f"VOUT {measured:.4f} V is {error_pct:+.2f} % from {target:.4f} V, which needs word "
                        f"{trimmed}, outside 0 to {2**BITS - 1}")
    return trimmed


def worst_error_pct(readings):
    """Return the largest absolute error in percent over (measured, target) pairs."""
    worst = None
    for measured, target in readings:
        measured = _reading(measured, "measured VOUT")
        target = _reading(target, "target VOUT")
        error = abs(100 * (measured - target) / target)
        if worst is None or error > worst:
            worst = error
    if worst is None:
        raise TrimError("no readings")
    return worst
