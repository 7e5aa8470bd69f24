"""The real-number model's far end and sampling clocks on the lane's own pattern, from one parameter set."""

import math

import numpy as np

from . import measure
from .model_params import TABLE_TOLERANCE_MV, trimmed

UI_PS = 500.0
DEPTH = 16                     # transitions a line's ring holds, as in rnm_channel
KINDS = ("own_rise", "own_fall", "coupled_rise", "coupled_fall")


class ModelEyeError(ValueError):
    """A parameter set, pattern or setting can't give the model's far end or clock edges."""


# PARAMETER SET

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelEyeError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ModelEyeError(f"{name} must be finite, got {value!r}")
    return number


def _get(params, *keys):
    value = params
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ModelEyeError(f"parameter set has no {'.'.join(str(each) for each in keys)}")
        value = value[key]
    return value


def table_code(steps, code):
    """The code whose step tables a driver code uses: the nearest measured one, the stronger on a tie. Code 0
    drives nothing and is taken as 15, as rnm_steps does."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
        raise ModelEyeError(f"driver code must be 0 to 15, got {code!r}")
    measured = sorted(int(each) for each in _get(steps, "tables"))
    if not measured:
        raise ModelEyeError("parameter set holds no step tables")
    code = 15 if code == 0 else int(code)
    return min(measured, key=lambda each: (abs(each - code), -each))


def code_pair(code):
    """A driver code as (up, down), from a DriveCode or any pair of codes."""
    try:
        up, down = code
    except (TypeError, ValueError):
        raise ModelEyeError(f"a driver code pair (up, down) is needed, got {code!r}") from None
    return up, down


class Tables:
    """A driver code pair's four step tables as the model loads them, on the set's grid. The tables were made with
    pull-up and pull-down at one code, so rises and the pull-up's swing take the up code's, and falls the down
    code's."""

    def __init__(self, params, code):
        steps = _get(params, "steps")
        self.grid = _number("grid_ps", _get(steps, "grid_ps"))
        self.samples = _get(steps, "samples")
        if self.grid <= 0 or isinstance(self.samples, bool) or not isinstance(self.samples, int) or self.samples < 3:
            raise ModelEyeError(f"step grid {self.grid} ps with {self.samples} samples")
        up, down = code_pair(code)
        self.code = (table_code(steps, up), table_code(steps, down))
        self.rows = {}
        spans = {}
        for kind in KINDS:
            source = self.code[0] if kind.endswith("rise") else self.code[1]
            stored = _get(steps, "tables", source, kind)
            try:
                values = np.asarray(stored, dtype=float)
            except (TypeError, ValueError):
                raise ModelEyeError(f"{kind} table of code {source} is not numeric") from None
            if values.ndim != 1 or values.size != self.samples or not np.all(np.isfinite(values)):
                raise ModelEyeError(f"{kind} table of code {source} must hold {self.samples} finite samples")
            # stored up to its trimmed length, then the final value held
            kept = trimmed(list(values))
            row = np.full(self.samples, values[-1])
            row[:len(kept)] = kept
            self.rows[kind] = row
            spans[kind] = len(kept) * self.grid
        self.own_span = max(spans["own_rise"], spans["own_fall"])
        self.coupled_span = max(spans["coupled_rise"], spans["coupled_fall"])
        self.swing = _number("swing_mv", _get(steps, "per_code", self.code[0], "swing_mv"))

    def step(self, kind, age):
        """One step at each age (ps): zero up to the step, linear on the grid, the final value past it."""
        row = self.rows[kind]
        age = np.asarray(age, dtype=float)
        share = age / self.grid
        last = self.samples - 2
        index = np.clip(np.floor(share).astype(int), 0, last)
        within = share - index
        level = row[index] + within * (row[index + 1] - row[index])
        level = np.where(share >= last + 1, row[-1], level)
        return np.where(share <= 0, 0.0, level)


# PATTERN

def transitions(bits, ui=UI_PS):
    """Times (ps) and directions of a line's transitions, the line starting low before bit 0."""
    levels = [0] + [int(bit) for bit in bits]
    if any(level not in (0, 1) for level in levels):
        raise ModelEyeError("bits must be 0 or 1")
    times = [index * ui for index in range(len(bits)) if levels[index + 1] != levels[index]]
    ups = [levels[index + 1] for index in range(len(bits)) if levels[index + 1] != levels[index]]
    return np.array(times, dtype=float), np.array(ups, dtype=int)


# FAR-END SUM

def line_levels(tables, times, ups, now, spans=None):
    """One line's own level and the level that it couples into a neighbour, at each time in now (ps).

    As in rnm_channel, a transition leaves the ring once it is an own span older than the newest one, or when
    the ring holds more than DEPTH, and the own level starts from the level that the last one to leave
    settled to (the code's swing or zero). Both spans are counted from the newest transition, not from now.
    """
    own_span, coupled_span = spans or (tables.own_span, tables.coupled_span)
    now = np.asarray(now, dtype=float)
    own = np.zeros(now.shape)
    coupled = np.zeros(now.shape)
    if times.size == 0:
        return own, coupled
    newest = np.searchsorted(times, now, side="right") - 1
    newest_time = np.where(newest >= 0, times[np.maximum(newest, 0)], -np.inf)

    # first transition still in the ring, for each time
    first = np.zeros(now.shape, dtype=int)
    for index in range(times.size):
        gone = (newest >= index) & ((newest_time - times[index] >= own_span) | (newest - index >= DEPTH))
        first = np.where(gone, index + 1, first)
    settled = first - 1
    own += np.where(settled >= 0, np.where(ups[np.maximum(settled, 0)] == 1, tables.swing, 0.0), 0.0)

    for index in range(times.size):
        sign = 1.0 if ups[index] else -1.0
        ring = (newest >= index) & (first <= index)
        age = now - times[index]
        own_kind, coupled_kind = ("own_rise", "coupled_rise") if ups[index] else ("own_fall", "coupled_fall")
        own += np.where(ring, sign * tables.step(own_kind, age), 0.0)
        coupled += np.where(ring & (newest_time - times[index] < coupled_span),
                            sign * tables.step(coupled_kind, age), 0.0)
    return own, coupled


def far_end(tables, victim, aggressors, now, ui=UI_PS, spans=None):
    """Far-end level (mV) of the victim line between its two aggressors, each a list of bits on the UI grid."""
    times, ups = transitions(victim, ui)
    level, _ = line_levels(tables, times, ups, now, spans)
    for bits in aggressors:
        times, ups = transitions(bits, ui)
        level = level + line_levels(tables, times, ups, now, spans)[1]
    return level


def far_end_by_step(tables, victim, aggressors, now, ui=UI_PS, spans=None):
    """The same sum, one time at a time through a ring of transitions, as rnm_channel's exact_mv reads it."""
    own_span, coupled_span = spans or (tables.own_span, tables.coupled_span)

    def read(bits, own, when):
        times, ups = transitions(bits, ui)
        ring, base = [], 0.0
        for time, up in zip(times, ups):
            if time > when:
                break
            ring.append((time, up))
            while ring and (time - ring[0][0] >= own_span or len(ring) > DEPTH):
                base = tables.swing if ring.pop(0)[1] else 0.0
        level = base if own else 0.0
        span = own_span if own else coupled_span
        for time, up in ring:
            if ring[-1][0] - time < span:
                kind = ("own_" if own else "coupled_") + ("rise" if up else "fall")
                level += (1.0 if up else -1.0) * float(tables.step(kind, when - time))
        return level

    return np.array([read(victim, True, when) + sum(read(bits, False, when) for bits in aggressors)
                     for when in np.asarray(now, dtype=float)])


# EYE AND EDGES

def eye(params, code, victim, aggressors, first, count, vddq, ui=UI_PS):
    """The model's far-end eye and 20 to 80 percent edges over count bits from bit first.

    The waveform is summed on the table grid, which holds the model's level exactly because the sum is linear
    between table samples and every transition lies on a whole UI. Times are in ps from the din edge of bit 0,
    and the eye is taken against the set's vref.
    """
    tables = Tables(params, code)
    points_per_ui = ui / tables.grid
    if abs(points_per_ui - round(points_per_ui)) > 1e-9:
        raise ModelEyeError(f"a UI of {ui:g} ps is not a whole number of {tables.grid:g} ps table samples")
    points_per_ui = int(round(points_per_ui))
    vref = _number("vref_mv", _get(params, "vref_mv"))
    vddq = _number("vddq", vddq)
    for name, value in (("first", first), ("count", count)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise ModelEyeError(f"{name} must be a non-negative whole number, got {value!r}")
    if count < 2 or first + count + 1 > len(victim) or any(len(bits) < len(victim) for bits in aggressors):
        raise ModelEyeError(f"bits {first} to {first + count} need {first + count + 1} bits on every line")
    if first * ui < tables.own_span:
        raise ModelEyeError(f"the eye starts {first * ui:g} ps in, inside the {tables.own_span:g} ps own span")
    now = first * ui + np.arange(count * points_per_ui + 1) * ui / points_per_ui
    level = far_end(tables, victim, aggressors, now, ui)
    seconds = now * 1e-12
    try:
        opening = measure.eye(seconds, level * 1e-3, ui * 1e-12, seconds[0], vref * 1e-3, count=count)
        edges = measure.edge_time(seconds, level * 1e-3, vddq)
    except measure.MeasurementError as error:
        raise ModelEyeError(f"model far end: {error}") from None
    return {"height_mv": opening["height"] * 1e3, "width_ui": opening["width_ui"],
            "centre_ps": opening["centre_time"] * 1e12, "rise_ps": edges["rise_ps"], "fall_ps": edges["fall_ps"],
            "table_code": tables.code}


# SAMPLING CLOCKS

def clock_edges(params, code, setting, ui=UI_PS):
    """Times (ps from the din edge of an even bit) of the even and odd slicers' rising clock edges, as
    rnm_clockpath gives them at the corner's own rail and temperature. The clock driver's din rises half a UI
    into each even bit and falls half a UI into each odd one, and the odd edge carries the spread. The clock
    pad's delay is the mean of the up and down codes' figures."""
    if isinstance(setting, bool) or not isinstance(setting, (int, np.integer)) or not 0 <= setting <= 127:
        raise ModelEyeError(f"rx_skew setting must be 0 to 127, got {setting!r}")
    steps = _get(params, "steps")
    pad = np.mean([_number("clock_pad_ps", _get(steps, "per_code", table_code(steps, each), "clock_pad_ps"))
                   for each in code_pair(code)])
    receiver = _number("clk_delay0_ps", _get(params, "clk_delay0_ps")) + \
        _number("clk_step_ps", _get(params, "clk_step_ps")) * int(setting)
    spread = _number("clk_spread_ps", _get(params, "clk_spread_ps"))
    even = ui / 2 + pad + receiver
    return even, even + ui + spread


def sample_offsets(params, code, setting, centre_ps, ui=UI_PS):
    """Each slicer's clock edge less the model's eye centre, in UI, wrapped to [-0.5, 0.5)."""
    centre = _number("eye centre", centre_ps)
    return tuple(measure.sample_offset([edge], centre, ui) for edge in clock_edges(params, code, setting, ui))


# COMPARISONS

def error_pct(model, transistor):
    """Absolute difference of the model from the transistors, in percent of the transistor figure."""
    model = _number("model figure", model)
    transistor = _number("transistor figure", transistor)
    if transistor == 0:
        raise ModelEyeError("the transistor figure is zero, so no percentage can be taken")
    return abs(model - transistor) / abs(transistor) * 100


def offset_difference(model, transistor):
    """Model offset less the transistor offset (UI), wrapped to [-0.5, 0.5), since both are modulo a UI."""
    return float(np.mod(_number("model offset", model) - _number("transistor offset", transistor) + 0.5, 1.0) - 0.5)
