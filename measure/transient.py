"""Settling, overshoot and undershoot of a transient record."""


class TransientError(ValueError):
    """A record too short or too garbled to judge."""


def _check(times, values):
    if len(times) != len(values) or len(times) < 3:
        raise TransientError("need at least three points of equal length")
    if any(b < a for a, b in zip(times, times[1:])):
        raise TransientError("time must not fall")


def final_value(times, values, window):
    """Return the time-weighted mean of the last window seconds."""
    _check(times, values)
    start = times[-1] - window
    if start <= times[0]:
        raise TransientError("the final window covers the whole record")
    area = 0.0
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if t1 <= start:
            continue
        left = max(t0, start)
        share = (left - t0) / (t1 - t0) if t1 > t0 else 0.0
        v_left = v0 + share * (v1 - v0)
        area += (t1 - left) * (v_left + v1) / 2
    return area / window


def settle_time(times, values, final, band_pct):
    """Return the last time the record is outside final +- band_pct percent.

    The record must end inside the band, else it has not settled.
    """
    _check(times, values)
    band = abs(final) * band_pct / 100
    if abs(values[-1] - final) > band:
        raise TransientError("the record ends outside the band")
    last_out = times[0]
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if abs(v0 - final) > band:
            # interpolate the entry into the band
            edge = final + band if v0 > final else final - band
            last_out = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
            if abs(v1 - final) > band:
                last_out = t1
    return last_out


def overshoot_pct(values, final):
    """Return the peak excursion above final in percent of final, zero if none."""
    if not values:
        raise TransientError("empty record")
    if final <= 0:
        raise TransientError("final value must be positive")
    return max(0.0, 100 * (max(values) - final) / final)


def rising_edges(values, low, high):
    """Return how often the record rises from below low to above high.

    The two levels form a hysteresis band, so that noise near one level counts once.
    """
    if not values:
        raise TransientError("empty record")
    if not low < high:
        raise TransientError("the low level must lie below the high level")
    edges, armed = 0, values[0] < low
    for value in values:
        if armed and value > high:
            edges, armed = edges + 1, False
        elif value < low:
            armed = True
    return edges
