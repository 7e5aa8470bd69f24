import math
from numbers import Real

import numpy as np

STAGES = 16
UNRESOLVED = (0.3, 0.7)        # share of vdd where a sampler has not settled


class ThermometerError(ValueError):
    """The sampled levels can't be read as a thermometer code."""


def count(levels, vdd):
    """Number of stages whose sampler reads 1 (above vdd / 2); a single bubble still counts right."""
    if not isinstance(vdd, Real) or isinstance(vdd, bool) or not math.isfinite(vdd) or vdd <= 0:
        raise ThermometerError(f"vdd must be a positive number, got {vdd!r}")
    try:
        levels = list(levels)
    except TypeError:
        raise ThermometerError(f"levels must be a sequence of {STAGES} numbers, got {levels!r}") from None
    if len(levels) != STAGES:
        raise ThermometerError(f"expected {STAGES} levels, got {len(levels)}")

    ones = 0
    for index, level in enumerate(levels):
        if not isinstance(level, Real) or isinstance(level, bool) or not math.isfinite(level):
            raise ThermometerError(f"therm{index} is not a number: {level!r}")
        share = level / vdd
        if UNRESOLVED[0] < share < UNRESOLVED[1]:
            raise ThermometerError(f"therm{index} unresolved at {level:.3g} V ({share:.0%} of vdd)")
        ones += share > 0.5
    return ones


def held_time(time, waves, vdd, start, stop):
    """Last time in [start, stop] at which any of the waves sat between 10 and 90 percent of vdd.

    Returns start when none of them moved in the window.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise ThermometerError("time must be a rising sequence of two points or more")
    if not time[0] <= start < stop <= time[-1]:
        raise ThermometerError(f"window {start:.4g} s to {stop:.4g} s lies outside the waveform or is empty")
    inside = (time >= start) & (time <= stop)
    latest = start
    for index, wave in enumerate(waves):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise ThermometerError(f"wave {index} does not match the time axis or holds a non-number")
        moving = inside & (wave > 0.1 * vdd) & (wave < 0.9 * vdd)
        if moving.any():
            latest = max(latest, float(time[moving][-1]))
    return latest
