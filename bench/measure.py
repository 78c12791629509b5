"""Waveform measurements"""
import math


def _check(time, values):
    if len(time) == 0 or len(time) != len(values):
        raise ValueError(f"time and values differ in length ({len(time)}, {len(values)}) or are empty")
    for index in range(1, len(time)):
        if not time[index] >= time[index - 1]:
            raise ValueError(f"time is not monotonic at sample {index}")
    if any(not math.isfinite(value) for value in values):
        raise ValueError("values hold a non-finite sample")


def value_at(time, values, when):
    """Linear interpolation of values at time when, which must lie inside the record."""
    _check(time, values)
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            if span == 0:
                return values[index]
            weight = (when - time[index - 1]) / span
            return values[index - 1] + weight * (values[index] - values[index - 1])
    return values[-1]


def first_crossing(time, values, level, rising=True, after=0.0):
    """Time at which values first cross level in the given direction after a time."""
    _check(time, values)
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if rising else before > level >= now
        if crossed:
            weight = (level - before) / (now - before)
            return time[index - 1] + weight * (time[index] - time[index - 1])
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def average(time, values, start, stop):
    """Time average of values over start to stop, by the trapezoid rule."""
    _check(time, values)
    if not start < stop:
        raise ValueError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s leaves the record")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def energy(time, volts, amps, start, stop):
    """Energy delivered from start to stop by a supply at volts sourcing amps."""
    if len(volts) != len(amps):
        raise ValueError(f"voltage and current differ in length ({len(volts)}, {len(amps)})")
    _check(time, volts)
    power = [voltage * current for voltage, current in zip(volts, amps)]
    return average(time, power, start, stop) * (stop - start)


def code_from_levels(levels, vdd):
    """Binary code from bit voltages given MSB first; a level between the rails fails."""
    if not levels:
        raise ValueError("no bit levels")
    code = 0
    for level in levels:
        if not math.isfinite(level):
            raise ValueError("bit level is not finite")
        if level > 0.8 * vdd:
            bit = 1
        elif level < 0.2 * vdd:
            bit = 0
        else:
            raise ValueError(f"bit level {level:.3f} V is between the rails of {vdd:g} V")
        code = code << 1 | bit
    return code


def resistance(voltage, current):
    """Resistance from the voltage across a device and the current into its positive end."""
    for name, value in (("voltage", voltage), ("current", current)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a number")
    if voltage == 0 or current == 0:
        raise ValueError(f"no resistance from {voltage:g} V and {current:g} A")
    ohms = voltage / current
    if ohms < 0:
        raise ValueError(f"current {current:g} A flows against {voltage:g} V")
    return ohms
