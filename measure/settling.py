"""Crossings and settling times of sampled waveforms."""

from .data import MeasureError


def crossing(times, values, level, start=None, rising=None):
    """First time after `start` at which `values` crosses `level`.

    With rising True or False only that direction counts. Returns None when
    there is no such crossing.
    """
    for index in range(1, len(times)):
        if start is not None and times[index] <= start:
            continue
        before, after = values[index - 1] - level, values[index] - level
        up = before < 0 <= after
        down = before >= 0 > after
        if (up and rising is not False) or (down and rising is not True):
            share = before / (before - after)
            when = times[index - 1] + share * (times[index] - times[index - 1])
            if start is None or when > start:
                return when
    return None


def midpoint_crossing(times, values):
    """First crossing of the midpoint between the first and last values."""
    level = 0.5 * (values[0] + values[-1])
    if abs(values[-1] - values[0]) < 1e-9:
        raise MeasureError("trigger waveform does not move")
    when = crossing(times, values, level, rising=values[-1] > values[0])
    if when is None:
        raise MeasureError("trigger waveform never crosses its midpoint")
    return when


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time inside the run."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:g} s lies outside the run")
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            share = (when - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def settle_time(times, values, final, band, start):
    """Time from `start` until the waveform enters final +- band for good.

    The waveform must end inside the band; the answer is measured from the
    last sample outside the band, interpolated to the band edge.
    """
    if band <= 0:
        raise MeasureError("settling band must be positive")
    if abs(values[-1] - final) > band:
        raise MeasureError(f"waveform ends at {values[-1]:.6g}, outside {final:.6g} +- {band:.3g}")
    last_out = None
    for index in range(len(times) - 1, -1, -1):
        if times[index] < start:
            break
        if abs(values[index] - final) > band:
            last_out = index
            break
    if last_out is None:
        return 0.0
    edge = final + band if values[last_out] > final else final - band
    before, after = values[last_out] - edge, values[last_out + 1] - edge
    share = before / (before - after) if before != after else 1.0
    entered = times[last_out] + share * (times[last_out + 1] - times[last_out])
    return max(entered - start, 0.0)


def mean_over(times, values, begin, end):
    """Time-weighted mean of a waveform over [begin, end]."""
    if end <= begin:
        raise MeasureError("empty averaging window")
    points = [(begin, value_at(times, values, begin))]
    points += [(t, v) for t, v in zip(times, values) if begin < t < end]
    points.append((end, value_at(times, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - begin)
