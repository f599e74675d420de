"""Vertical eye opening of a differential output driven by a light pattern."""

import math
from typing import NamedTuple

import numpy as np


class EyeError(ValueError):
    pass


class Eye(NamedTuple):
    opening: float  # volts, negative when the eye is closed
    phase: float  # seconds after the bit starts at the input


class Decisions(NamedTuple):
    errors: int
    phase: float  # seconds after the bit starts at the input


def measure_eye(time, output, current, bit_period, bits=100, *,
                current_time=None, start=None, pattern_bits=None,
                step=50e-12, max_delay_bits=3):
    """Return the eye opening and sampling phase over the last `bits` bits.

    A bit starts where the input current crosses half of its peak. The grid
    is fitted to every crossing and counted from the first one, so the
    current must be dark before the pattern and the pattern must open with
    a one, unless `start` gives the first bit. Without `pattern_bits` the
    pattern is taken to run to the end of the record, so a dark tail after
    it counts as zeros.
    """
    samples, ones, delays = _samples(time, output, current, bit_period, bits,
                                     current_time, start, pattern_bits, step,
                                     max_delay_bits)
    openings = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
    best = int(np.argmax(openings))
    return Eye(float(openings[best]), float(delays[best]))


def count_errors(time, output, current, bit_period, threshold, bits=100, *,
                 current_time=None, start=None, pattern_bits=None,
                 step=50e-12, max_delay_bits=3):
    """Return the fewest wrong decisions over the last `bits` bits, and the phase.

    Each bit is decided by comparing `output` with `threshold` at one delay
    after the bit starts at the input, the same delay for every bit, and the
    delay with the fewest errors is kept. The bit grid is that of measure_eye.
    """
    if not math.isfinite(threshold):
        raise EyeError(f"threshold must be finite, got {threshold}")
    samples, ones, delays = _samples(time, output, current, bit_period, bits,
                                     current_time, start, pattern_bits, step,
                                     max_delay_bits)
    errors = ((samples > threshold) != ones[None, :]).sum(axis=1)
    best = int(np.argmin(errors))
    return Decisions(int(errors[best]), float(delays[best]))


def _samples(time, output, current, bit_period, bits, current_time, start,
             pattern_bits, step, max_delay_bits):
    time = _vector(time, "time")
    output = _vector(output, "output")
    if current_time is None:
        current_time = time
    current_time = _vector(current_time, "current time")
    current = _vector(current, "current")
    _same_length(time, output, "time", "output")
    _same_length(current_time, current, "current time", "current")
    _increasing(time, "time")
    _increasing(current_time, "current time")
    if not bit_period > 0:
        raise EyeError(f"bit period must be positive, got {bit_period}")
    if bits < 1:
        raise EyeError(f"need at least one bit, got {bits}")

    # threshold from the lit level
    peak = current.max()
    if peak <= 0:
        raise EyeError("input current is never positive")
    if current.min() < -0.5 * peak:
        raise EyeError("input current swings negative, light must be positive")
    threshold = 0.5 * peak

    # bit grid
    edges = crossings(current_time, current, threshold)
    if edges.size == 0:
        raise EyeError("input current has no transitions")
    first = edges[0] if start is None else float(start)
    index = np.round((edges - first) / bit_period)
    if start is None:
        first = np.mean(edges - index * bit_period)
    misfit = np.abs(edges - first - index * bit_period).max()
    if misfit > 0.25 * bit_period:
        raise EyeError(f"input transitions are {misfit * 1e9:.3g} ns off the "
                       f"{bit_period * 1e9:.3g} ns bit grid")

    # pattern extent
    max_delay = max_delay_bits * bit_period
    if pattern_bits is None:
        by_input = np.floor((current_time[-1] - first) / bit_period - 0.5) + 1
        by_output = np.floor((time[-1] - max_delay - first) / bit_period) + 1
        count = int(min(by_input, by_output))
    else:
        count = int(pattern_bits)
    if count < bits:
        raise EyeError(f"record holds {max(count, 0)} bits, need {bits}")
    starts = first + bit_period * np.arange(count - bits, count)

    if starts[-1] + 0.5 * bit_period > current_time[-1]:
        raise EyeError(f"input record ends at {current_time[-1] * 1e9:.4g} ns, before "
                       f"the centre of the last bit")
    if starts[0] < time[0] or starts[-1] + max_delay > time[-1]:
        raise EyeError(
            f"output record ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns) does "
            f"not cover {starts[0] * 1e9:.4g} to {(starts[-1] + max_delay) * 1e9:.4g} ns")

    # labels at bit centres
    centre = np.interp(starts + 0.5 * bit_period, current_time, current)
    blurred = (centre > 0.25 * peak) & (centre < 0.75 * peak)
    if blurred.any():
        raise EyeError(f"{blurred.sum()} bit centres fall on an input edge")
    ones = centre > threshold
    if ones.all() or not ones.any():
        raise EyeError(f"the last {bits} bits are all {int(ones[0])}")

    # every sampling delay
    delays = np.arange(0.0, max_delay + 0.5 * step, step)
    samples = np.interp(starts[None, :] + delays[:, None], time, output)
    return samples, ones, delays


def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise EyeError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise EyeError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < 2:
        raise EyeError(f"{name} has {array.size} points")
    if not np.isfinite(array).all():
        raise EyeError(f"{name} holds NaN or infinite values")
    return array


def _same_length(first, second, first_name, second_name):
    if first.size != second.size:
        raise EyeError(f"{first_name} has {first.size} points but "
                       f"{second_name} has {second.size}")


def _increasing(time, name):
    if (np.diff(time) < 0).any():
        raise EyeError(f"{name} goes backwards")
    if time[-1] <= time[0]:
        raise EyeError(f"{name} does not advance")


def crossings(time, values, threshold, rising=None):
    """Interpolated times at which `values` crosses `threshold`: upwards only when
    rising is True, downwards only when it is False, either way when it is None."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > threshold
    where = np.flatnonzero(above[1:] != above[:-1])
    if rising is not None:
        where = where[above[where + 1] == rising]
    before, after = values[where], values[where + 1]
    fraction = (threshold - before) / (after - before)
    return time[where] + fraction * (time[where + 1] - time[where])
