"""Choice of the rx_skew setting from the data eye and the slicer clock edge at each setting."""

import math

import numpy as np


class SkewError(ValueError):
    """The crossings or edges can't give an eye, a passing range or a setting."""


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SkewError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise SkewError(f"{name} must be finite, got {value!r}")
    return number


def _times(name, values, least):
    if values is None:
        raise SkewError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SkewError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise SkewError(f"{name} must be a flat list, got shape {array.shape}")
    if array.size < least:
        raise SkewError(f"{name} holds {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise SkewError(f"{name} holds NaN or infinite values")
    return array


def _ui(ui):
    ui = _number("ui", ui)
    if ui <= 0:
        raise SkewError(f"ui must be positive, got {ui:g}")
    return ui


def fold(time, centre, ui):
    """time less centre, taken modulo the UI into [-ui/2, ui/2)."""
    return (np.asarray(time, dtype=float) - centre + ui / 2) % ui - ui / 2


# EYE

def eye(crossing_times, ui):
    """Centre and width of the eye from the data's crossings of vref, both in seconds.

    The crossings are folded modulo the UI around their circular mean. The centre is that
    mean plus half a UI, as a phase in [0, ui), and the width is the UI less the spread of
    the folded crossings.
    """
    ui = _ui(ui)
    times = _times("crossing times", crossing_times, 2)
    angle = 2 * np.pi * np.mod(times / ui, 1.0)
    resultant = np.hypot(np.cos(angle).mean(), np.sin(angle).mean())
    if resultant < 1e-6:
        raise SkewError("the crossings are spread over the whole UI, so the eye is shut")
    mean = np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi) * ui
    folded = fold(times, mean, ui)
    spread = float(folded.max() - folded.min())
    width = ui - spread
    if width <= 0:
        raise SkewError(f"the crossings spread over {spread / ui:.3g} UI, so the eye is shut")
    centre = float(np.mod(mean + folded.mean() + ui / 2, ui))
    return {"centre": centre, "width": width}


# CLOCK EDGES

def unwrap(delays, period):
    """Delays that grow with the setting, each lifted by whole clock periods above the one before.

    An edge measured modulo the clock period loses whole periods, so a trim whose range is
    longer than a period reads as a saw-tooth. The first delay is kept as it is.
    """
    period = _number("period", period)
    if period <= 0:
        raise SkewError(f"period must be positive, got {period:g}")
    values = _times("delays", delays, 1)
    lifted = [float(values[0])]
    for value in values[1:]:
        turns = math.ceil((lifted[-1] - value - period / 2) / period)
        lifted.append(float(value + max(turns, 0) * period))
    return np.array(lifted)


def interpolate(settings, delays, count):
    """Delay at every setting 0 to count - 1, linear between the measured settings.

    The measured settings must rise, start at 0 and end at count - 1, and the delays must
    rise with them, so nothing is extrapolated and a trim that runs backwards is caught.
    """
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise SkewError(f"count must be an integer of 2 or more, got {count!r}")
    settings = _times("settings", settings, 2)
    delays = _times("delays", delays, 2)
    if settings.size != delays.size:
        raise SkewError(f"{settings.size} settings and {delays.size} delays")
    if np.any(settings != np.round(settings)):
        raise SkewError("settings must be whole numbers")
    if np.any(np.diff(settings) <= 0):
        raise SkewError("settings must rise")
    if settings[0] != 0 or settings[-1] != count - 1:
        raise SkewError(f"settings run from {settings[0]:g} to {settings[-1]:g}, not 0 to {count - 1}")
    if np.any(np.diff(delays) <= 0):
        step = int(np.flatnonzero(np.diff(delays) <= 0)[0])
        raise SkewError(f"the delay does not rise from setting {settings[step]:g} to {settings[step + 1]:g}")
    return np.interp(np.arange(count), settings, delays)


# CHOICE

def choose(edges, centre, width, ui):
    """The setting in the middle of the widest passing range, with that range and its offsets.

    edges holds the clock edge time at each setting, one column for each slicer that the trim
    moves (a flat list for one slicer), or is (function, count) for a function of the setting.
    A setting passes when every slicer's edge lies inside the eye opening, less than half the
    width from the nearest eye centre, as a scan that counts the errors of every slicer finds.
    Of two equally wide ranges the lower one is taken. An offset is the chosen edge less the
    nearest eye centre, in UI; positive means the slicer decides late. offset_ui is the largest
    in size, with its sign.
    """
    if isinstance(edges, tuple) and len(edges) == 2 and callable(edges[0]):
        function, count = edges
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise SkewError(f"count must be a positive integer, got {count!r}")
        edges = [function(setting) for setting in range(count)]
    if edges is None:
        raise SkewError("clock edges are missing")
    try:
        table = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise SkewError("clock edges are not numeric") from None
    if table.ndim == 1:
        table = table[:, None]
    if table.ndim != 2 or table.shape[0] < 1 or table.shape[1] < 1:
        raise SkewError(f"clock edges must be a list or a table of settings by slicers, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise SkewError("clock edges hold NaN or infinite values")
    ui = _ui(ui)
    centre = _number("eye centre", centre)
    width = _number("eye width", width)
    if not 0 < width <= ui:
        raise SkewError(f"eye width {width:g} s is outside 0 to one UI ({ui:g} s)")

    offsets = fold(table, centre, ui)
    passing = np.all(np.abs(offsets) < width / 2, axis=1)
    count = table.shape[0]
    best = None
    setting = 0
    while setting < count:
        if not passing[setting]:
            setting += 1
            continue
        first = setting
        # a jump of half the width or more is an edge wrapping into the next eye
        while (setting + 1 < count and passing[setting + 1]
               and np.all(np.abs(offsets[setting + 1] - offsets[setting]) < width / 2)):
            setting += 1
        if best is None or setting - first > best[1] - best[0]:
            best = (first, setting)
        setting += 1
    if best is None:
        raise SkewError(f"no setting puts every clock edge inside the eye (offsets {offsets.min() / ui:.3g} "
                        f"to {offsets.max() / ui:.3g} UI, half width {width / 2 / ui:.3g} UI)")

    first, last = best
    chosen = (first + last) // 2
    each = [float(value) / ui for value in offsets[chosen]]
    return {
        "setting": chosen,
        "first": first,
        "last": last,
        "range_settings": last - first + 1,
        "range_ui": float(table[last, 0] - table[first, 0]) / ui,
        "offset_ui": max(each, key=abs),
        "offsets_ui": each,
        "at_end": first == 0 or last == count - 1,
    }
