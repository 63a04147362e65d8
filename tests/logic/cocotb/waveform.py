# ==============================================================================
# waveform.py : measures on sampled traces of the logic bench
# ==============================================================================

import math


def _checked(trace):
    if not trace:
        raise ValueError("empty trace")
    last = None
    for time, value in trace:
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ValueError(f"sample ({time}, {value}) is not a number")
        if last is not None and time <= last:
            raise ValueError(f"trace time goes back at {time}")
        last = time
    return trace


def window(trace, start, stop):
    """Samples from start to stop, both included; at least two of them."""
    if not stop > start:
        raise ValueError(f"window {start} to {stop} is empty")
    inside = [(time, value) for time, value in _checked(trace) if start <= time <= stop]
    if len(inside) < 2:
        raise ValueError(f"fewer than two samples from {start} to {stop}")
    return inside


def value_at(trace, time):
    """Last sample at or before time."""
    found = None
    for sample_time, value in _checked(trace):
        if sample_time > time:
            break
        found = value
    if found is None:
        raise ValueError(f"no sample at or before {time}")
    return found


def average(trace, start, stop):
    """Time average over the window, trapezoids between samples."""
    inside = window(trace, start, stop)
    area = sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(inside, inside[1:]))
    return area / (inside[-1][0] - inside[0][0])


def peak_to_peak(trace, start, stop):
    values = [value for _, value in window(trace, start, stop)]
    return max(values) - min(values)


def minimum(trace, start, stop):
    return min(value for _, value in window(trace, start, stop))


def time_above(trace, threshold, start, stop):
    """Time spent above threshold, crossings placed by linear interpolation."""
    inside = window(trace, start, stop)
    total = 0.0
    for (t0, v0), (t1, v1) in zip(inside, inside[1:]):
        if v0 > threshold and v1 > threshold:
            total += t1 - t0
        elif v0 > threshold or v1 > threshold:
            crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
            total += (crossing - t0) if v0 > threshold else (t1 - crossing)
    return total


def edges(events, name):
    """(time, rising) of each change of a named signal in a list of
    (name, level, time, ...) events."""
    found = []
    level = None
    for event, value, time, *_ in events:
        if event != name:
            continue
        if value not in (0, 1):
            raise ValueError(f"{name} level {value!r} at {time} is not 0 or 1")
        if level is not None and value == level:
            raise ValueError(f"{name} repeats level {value} at {time}")
        found.append((time, value == 1))
        level = value
    return found


def pulses(events, name):
    """(rise, fall) times of each high pulse of a signal, fall None while high."""
    found = []
    rise = None
    for time, rising in edges(events, name):
        if rising:
            rise = time
        elif rise is not None:
            found.append((rise, time))
            rise = None
    if rise is not None:
        found.append((rise, None))
    return found
