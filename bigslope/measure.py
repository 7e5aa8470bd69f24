"""Lane figures from ngspice waveforms: bit errors, decisions, edges, eye, sampling offset and energy."""

import math

import numpy as np

LOCK_ERROR_FRACTION = 0.25


class MeasurementError(ValueError):
    """A waveform or bit list is unusable, or the measurement found nothing."""


# INPUT CHECKS

def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} must be finite, got {value!r}")
    return number


def _bits(name, values):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    values = list(values)
    if not values:
        raise MeasurementError(f"{name} is empty")
    for index, value in enumerate(values):
        if isinstance(value, (bool, np.bool_)):
            continue
        if isinstance(value, str) or value not in (0, 1):
            raise MeasurementError(f"{name}[{index}] is {value!r}, not a bit")
    return [int(value) for value in values]


def _array(name, values, length=None):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        index = np.flatnonzero(~np.isfinite(array))[0]
        raise MeasurementError(f"{name} holds NaN or infinite values (first at index {index})")
    if length is not None and array.size != length:
        raise MeasurementError(f"{name} has {array.size} points, its time axis has {length}")
    return array


def _waveform(name, time, values):
    time = _array(f"{name} time", time)
    values = _array(name, values, time.size)
    if time.size < 2:
        raise MeasurementError(f"{name} has a single point")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{name} time runs backwards at index {np.flatnonzero(np.diff(time) < 0)[0] + 1}")
    if time[-1] <= time[0]:
        raise MeasurementError(f"{name} spans no time")
    return time, values


# CROSSINGS

def _crossings(time, v, level):
    above = v >= level
    rise = np.flatnonzero(~above[:-1] & above[1:])
    fall = np.flatnonzero(above[:-1] & ~above[1:])

    def at(index):
        fraction = (level - v[index]) / (v[index + 1] - v[index])
        return time[index] + fraction * (time[index + 1] - time[index])

    return at(rise), at(fall)


def crossings(time, v, level, rising=True):
    """Interpolated times at which v rises (or with rising False, falls) through level."""
    time, v = _waveform("waveform", time, v)
    level = _finite("level", level)
    found = _crossings(time, v, level)[0 if rising else 1]
    if found.size == 0:
        raise MeasurementError(f"waveform never {'rises' if rising else 'falls'} through {level:g}")
    return found


# BIT COMPARISON

def compare_bits(sent, received, max_latency, first=0, min_compared=16):
    """Best latency of received against sent, with errors and bits compared over the overlap.

    received[latency + n] is compared with sent[n] for every n from first on, so the bits
    before first (a preamble) are sent but never counted. The latency with the lowest error
    fraction wins (the earliest on a tie). A result with more than a quarter of its bits in
    error is still returned, marked locked False. error_indices are indices into sent.
    """
    sent = _bits("sent bits", sent)
    received = _bits("received bits", received)
    for name, value in (("max_latency", max_latency), ("first", first), ("min_compared", min_compared)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise MeasurementError(f"{name} must be a non-negative integer, got {value!r}")

    def overlap(latency):
        return min(len(sent), len(received) - latency) - first

    if overlap(max_latency) < max(min_compared, 1):
        raise MeasurementError(f"too few bits: {len(sent)} sent and {len(received)} received leave "
                               f"{max(overlap(max_latency), 0)} to compare from bit {first} at latency {max_latency}, "
                               f"at least {max(min_compared, 1)} needed")

    sent_array = np.array(sent)
    received_array = np.array(received)
    best = None
    for latency in range(max_latency + 1):
        compared = overlap(latency)
        wrong = sent_array[first:first + compared] != received_array[latency + first:latency + first + compared]
        errors = int(wrong.sum())
        if best is None or errors * best["compared"] < best["errors"] * compared:
            best = dict(latency=latency, errors=errors, compared=compared, wrong=wrong)

    wrong = best.pop("wrong")
    best["locked"] = best["errors"] <= LOCK_ERROR_FRACTION * best["compared"]
    best["error_indices"] = (np.flatnonzero(wrong) + first).tolist()
    return best


def merge_slicers(even, odd):
    """Interleave the (times, bits) decisions of the two slicers in time order.

    The two slicers must take turns. Returns (times, bits) of the merged stream.
    """
    streams = []
    for name, pair in (("even", even), ("odd", odd)):
        if pair is None or len(pair) != 2:
            raise MeasurementError(f"{name} slicer decisions must be a (times, bits) pair")
        times = _array(f"{name} decision times", pair[0])
        bits = _bits(f"{name} decisions", pair[1])
        if len(bits) != times.size:
            raise MeasurementError(f"{name} slicer has {times.size} decision times and {len(bits)} bits")
        streams.append((times, bits))

    times = np.concatenate([streams[0][0], streams[1][0]])
    bits = np.array(streams[0][1] + streams[1][1])
    source = np.array([0] * streams[0][0].size + [1] * streams[1][0].size)
    order = np.argsort(times, kind="stable")
    times, bits, source = times[order], bits[order], source[order]

    if np.any(np.diff(times) <= 0):
        index = np.flatnonzero(np.diff(times) <= 0)[0]
        raise MeasurementError(f"two decisions at the same time {times[index]:.6g} s")
    repeated = np.flatnonzero(source[1:] == source[:-1])
    if repeated.size:
        index = repeated[0] + 1
        name = ("even", "odd")[source[index]]
        raise MeasurementError(f"slicers do not alternate: two {name} decisions in a row at {times[index - 1]:.6g} s "
                               f"and {times[index]:.6g} s")
    return times, bits.tolist()


# SLICER DECISIONS

def decisions(time, q, clock_time, clock, threshold, delay, q_threshold=None):
    """Slicer output q read delay after each rising crossing of clock through threshold.

    q is compared with q_threshold (threshold when not given). Edges whose read time falls
    outside the q waveform are dropped. Returns (edge_times, bits), the clock edge times
    without the delay.
    """
    time, q = _waveform("q", time, q)
    clock_time, clock = _waveform("clock", clock_time, clock)
    threshold = _finite("threshold", threshold)
    delay = _finite("delay", delay)
    if delay < 0:
        raise MeasurementError(f"decision delay must not be negative, got {delay!r}")
    q_threshold = threshold if q_threshold is None else _finite("q_threshold", q_threshold)

    edges, _ = _crossings(clock_time, clock, threshold)
    if edges.size == 0:
        raise MeasurementError(f"clock never rises through {threshold:g}")
    read = edges + delay
    inside = (read >= time[0]) & (read <= time[-1])
    if not np.any(inside):
        raise MeasurementError("no clock edge leaves its read time inside the q waveform")

    edges = edges[inside]
    bits = (np.interp(read[inside], time, q) > q_threshold).astype(int)
    return edges, bits.tolist()


# SLICER TIMING

def transitions(time, v, level, band):
    """Times at which v changes side of level, with band of hysteresis either side of it.

    A transition is confirmed once v leaves the band on the far side, and it is timed at the last
    crossing of level before that. Kickback and ringing inside the band make no transition.
    Returns (times, states, first), states being the side after each transition (1 above) and
    first the side before the first one.
    """
    time, v = _waveform("input", time, v)
    level = _finite("level", level)
    band = _finite("band", band)
    if band <= 0:
        raise MeasurementError(f"band must be positive, got {band!r}")

    zone = np.where(v > level + band, 1, np.where(v < level - band, -1, 0))
    outside = np.flatnonzero(zone)
    if outside.size == 0:
        raise MeasurementError(f"input never leaves {level:g} +- {band:g} V")
    sides = zone[outside]
    changes = outside[1:][sides[1:] != sides[:-1]]

    # the last crossing of level before each confirmed change
    above = v >= level
    crossing = np.flatnonzero(above[:-1] != above[1:])
    where = np.searchsorted(crossing, changes, side="left") - 1
    index = crossing[where]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, (zone[changes] > 0).astype(int), int(sides[0] > 0)


def decision_delay(time, v, level, band, edges, bits, window):
    """How long after its clock edge an input transition still changes a slicer's decision.

    v is the slicer input, level its vref, edges the slicer's clock edges and bits its decisions.
    Each decision is matched to the stretch of input between two transitions, on the side that it
    read, nearest to its edge: the one holding the edge, or else the one just before the last
    transition or just after the next. The decision followed the transition that opens that stretch
    and missed the one that closes it, each counted when it lies within window of the edge. The
    decision delay is the latest followed transition from its edge, so it is negative for a slicer
    that decides before its edge. A decision with no stretch of its side within the window raises,
    and so does a slide that never passes the delay.

    Returns delay (s), first_missed (s, the earliest missed transition from its edge), late (decisions
    that followed a transition after their edge) and informative (edges with a transition within the
    window on either side).
    """
    times, states, first = transitions(time, v, level, band)
    edges = _array("clock edges", edges)
    bits = _bits("decisions", bits)
    window = _finite("window", window)
    if len(bits) != edges.size:
        raise MeasurementError(f"{edges.size} clock edges and {len(bits)} decisions")
    if window <= 0:
        raise MeasurementError(f"window must be positive, got {window!r}")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("clock edges must be strictly increasing")
    if edges[0] - window < time[0] or edges[-1] + window > time[-1]:
        raise MeasurementError("the window around every clock edge must lie inside the input waveform")

    def near(edge, index):
        """Transition index from its edge in s, or None outside the waveform's list or the window."""
        if 0 <= index < times.size and abs(times[index] - edge) <= window:
            return times[index] - edge
        return None

    followed, missed = [], []
    late = informative = 0
    for edge, bit in zip(edges, bits):
        last = np.searchsorted(times, edge, side="right") - 1
        state = states[last] if last >= 0 else first
        before, after = near(edge, last), near(edge, last + 1)
        informative += before is not None or after is not None
        if bit == state:
            opening, closing = before, after
        elif after is not None and (before is None or after <= -before):
            opening, closing = after, near(edge, last + 2)
        elif before is not None:
            opening, closing = near(edge, last - 1), before
        else:
            raise MeasurementError(f"the decision {bit} at the clock edge {edge:.6g} s matches no input side "
                                   f"within {window:.3g} s")
        if opening is not None:
            followed.append(opening)
            late += opening > 0
        if closing is not None:
            missed.append(closing)

    if not followed:
        raise MeasurementError("no decision followed an input transition near its clock edge")
    delay = max(followed)
    if not any(value > delay for value in missed):
        raise MeasurementError("no transition after the decision delay was missed, so the slide never passed it")
    return dict(delay=float(delay), first_missed=float(min(missed)), late=int(late), informative=int(informative))


# EDGE TIME

def edge_times(time, v, low, high):
    """20 to 80 percent times (s) of the settled edges of v, with low and high the 20 and 80 percent levels.

    A rise runs from the last upward crossing of low to the next upward crossing of high, so
    it counts only if v was below low first. A fall is the mirror image. Runts and partial
    swings of ISI-heavy patterns never cross both levels, so they are left out. Returns rise
    and fall durations, and rise_at and fall_at, the times at which each edge started.
    """
    time, v = _waveform("edge waveform", time, v)
    low = _finite("low", low)
    high = _finite("high", high)
    if not low < high:
        raise MeasurementError(f"low level {low:g} must be below high level {high:g}")

    # Events in time order, with low before high on a rise and high before low on a fall
    # so that a step across both levels inside one time step keeps its order.
    low_rise, low_fall = _crossings(time, v, low)
    high_rise, high_fall = _crossings(time, v, high)
    events = sorted([(t, 0, "low_rise") for t in low_rise] + [(t, 1, "high_rise") for t in high_rise]
                    + [(t, 0, "high_fall") for t in high_fall] + [(t, 1, "low_fall") for t in low_fall])

    result = dict(rise=[], fall=[], rise_at=[], fall_at=[])
    rise_start = fall_start = None
    for t, _, kind in events:
        if kind == "low_rise":
            rise_start = t
        elif kind == "high_fall":
            fall_start = t
        elif kind == "high_rise" and rise_start is not None:
            result["rise"].append(t - rise_start)
            result["rise_at"].append(rise_start)
            rise_start = None
        elif kind == "low_fall" and fall_start is not None:
            result["fall"].append(t - fall_start)
            result["fall_at"].append(fall_start)
            fall_start = None
    return result


def edge_time(time, v, vddq):
    """Median 20 to 80 percent rise and fall times in ps of the settled edges, levels taken from vddq."""
    vddq = _finite("vddq", vddq)
    if vddq <= 0:
        raise MeasurementError(f"vddq must be positive, got {vddq:g}")
    edges = edge_times(time, v, 0.2 * vddq, 0.8 * vddq)
    for kind in ("rise", "fall"):
        if not edges[kind]:
            raise MeasurementError(f"no settled {kind} edge between {0.2 * vddq:g} V and {0.8 * vddq:g} V")
    return dict(rise_ps=float(np.median(edges["rise"])) * 1e12, fall_ps=float(np.median(edges["fall"])) * 1e12,
                count_rise=len(edges["rise"]), count_fall=len(edges["fall"]))


# EYE

def eye(time, v, ui, t0, vref, bins=100, count=None):
    """Eye of v folded at one UI from t0 over count UIs (every whole UI in the waveform when None).

    The width is the largest gap between the vref crossings folded modulo the UI, so an
    opening that wraps through phase 0 is found as well. The height is the lowest 1 less
    the highest 0 at the centre of that gap, each trace called 1 or 0 by its side of vref
    there. Returns height (V), width_ui, centre_ui (phase from t0), centre_time
    (t0 + centre_ui * ui), count, crossings, and phase and opening, the inner eye on
    bins phases with the traces called at the centre.
    """
    time, v = _waveform("eye waveform", time, v)
    ui = _finite("ui", ui)
    t0 = _finite("t0", t0)
    vref = _finite("vref", vref)
    if ui <= 0:
        raise MeasurementError(f"ui must be positive, got {ui:g}")
    if isinstance(bins, bool) or not isinstance(bins, (int, np.integer)) or bins < 1:
        raise MeasurementError(f"bins must be a positive integer, got {bins!r}")
    if t0 < time[0]:
        raise MeasurementError(f"eye starts at {t0:.6g} s, before the waveform at {time[0]:.6g} s")
    if count is None:
        count = int(math.floor((time[-1] - t0) / ui + 1e-9))
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise MeasurementError(f"eye needs at least one UI, got {count!r}")
    stop = t0 + count * ui
    if stop > time[-1] + 1e-9 * ui:
        raise MeasurementError(f"eye window ends at {stop:.6g} s, after the waveform at {time[-1]:.6g} s")

    # Crossing phases
    rising, falling = _crossings(time, v, vref)
    edges = np.concatenate([rising, falling])
    edges = edges[(edges >= t0) & (edges < stop)]
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} crossings of vref {vref:g} V in the eye window, at least 2 needed")
    phases = np.sort(np.mod((edges - t0) / ui, 1.0))

    # Widest gap, the last one wrapping through phase 0
    gaps = np.append(np.diff(phases), phases[0] + 1.0 - phases[-1])
    widest = int(np.argmax(gaps))
    width = float(gaps[widest])
    centre = float(np.mod(phases[widest] + width / 2, 1.0))

    # Height at the centre
    starts = t0 + ui * np.arange(count)
    levels = np.interp(starts + centre * ui, time, v)
    ones = levels > vref
    if ones.all() or not ones.any():
        raise MeasurementError(f"every trace sits on one side of vref {vref:g} V at the eye centre")
    height = float(levels[ones].min() - levels[~ones].max())

    # Inner eye on the bins
    grid = np.arange(bins) / bins
    traces = np.interp(starts[:, None] + grid[None, :] * ui, time, v)
    opening = traces[ones].min(axis=0) - traces[~ones].max(axis=0)

    return dict(height=height, width_ui=width, centre_ui=centre, centre_time=t0 + centre * ui, count=count,
                crossings=int(edges.size), phase=grid, opening=opening)


# SAMPLING OFFSET

def sample_offset(clock_edge_times, eye_centre_time, ui):
    """Mean clock edge of one slicer less the eye centre, in UI, wrapped to [-0.5, 0.5).

    Each edge is taken modulo the UI against the eye centre. The edges are averaged around
    their circular mean, so a cluster that straddles half a UI is not split in two.
    A positive offset means the slicer decides late.
    """
    edges = _array("clock edge times", clock_edge_times)
    centre = _finite("eye centre time", eye_centre_time)
    ui = _finite("ui", ui)
    if ui <= 0:
        raise MeasurementError(f"ui must be positive, got {ui:g}")

    phases = np.mod((edges - centre) / ui, 1.0)
    angle = 2 * np.pi * phases
    resultant = np.hypot(np.cos(angle).mean(), np.sin(angle).mean())
    if resultant < 1e-9:
        raise MeasurementError("clock edges are spread evenly over the UI, so they have no mean phase")
    reference = np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi)
    around = np.mod(phases - reference + 0.5, 1.0) - 0.5
    mean = reference + around.mean()
    return float(np.mod(mean + 0.5, 1.0) - 0.5)


# DELAYS CARRIED BETWEEN DECKS

def carried_delays(reference_edge, reference_delay, edges, delays, tolerance):
    """Delays of a lighter deck moved onto a reference deck.

    delays are measured at several settings in the lighter deck, each from its own pad edge in edges, the first at
    the reference setting. Each keeps its difference to the first, and the first becomes reference_delay, which the
    reference deck measured from reference_edge. Every pad edge must lie within tolerance of reference_edge, so
    that both decks time the same edge of the same pulse train.
    """
    reference_edge = _finite("reference edge", reference_edge)
    reference_delay = _finite("reference delay", reference_delay)
    edges = _array("pad edges", edges)
    delays = _array("delays", delays, edges.size)
    tolerance = _finite("tolerance", tolerance)
    if tolerance <= 0:
        raise MeasurementError(f"tolerance must be positive, got {tolerance:g}")
    apart = np.abs(edges - reference_edge)
    if np.any(apart > tolerance):
        index = int(np.argmax(apart))
        raise MeasurementError(f"pad edge {index} lies {apart[index] * 1e12:.1f} ps from the reference deck's, more "
                               f"than {tolerance * 1e12:.1f} ps")
    return [float(reference_delay + delay - delays[0]) for delay in delays]


# EVEN AND ODD CLOCK EDGES

def even_odd_spread(even_edges, odd_edges, period):
    """Mean odd sampling edge less half a period after the even edge before it, in seconds."""
    return float(np.mean(even_odd_spreads(even_edges, odd_edges, period)))


def even_odd_spreads(even_edges, odd_edges, period):
    """Each odd sampling edge less half a period after the even edge before it, in seconds, one for each even
    edge that an odd one follows.

    even_edges and odd_edges are the rising crossings of the even and odd slicer clocks. Each even edge
    pairs with the first odd edge after it; an edge whose partner lies outside a quarter to three quarters
    of a period is a lost or runt pulse and raises. Negative means the odd slicer samples early.
    """
    even = np.sort(_array("even clock edges", even_edges))
    odd = np.sort(_array("odd clock edges", odd_edges))
    period = _finite("period", period)
    if period <= 0:
        raise MeasurementError(f"period must be positive, got {period:g}")
    even = even[even < odd[-1]]
    odd = odd[odd > even[0]] if even.size else odd[:0]
    if even.size == 0 or odd.size == 0:
        raise MeasurementError("no odd clock edge follows an even one")
    after = odd[np.searchsorted(odd, even, side="right")] - even
    before = odd - even[np.searchsorted(even, odd, side="left") - 1]
    for name, gaps, times in (("even", after, even), ("odd", before, odd)):
        bad = (gaps < period / 4) | (gaps > 3 * period / 4)
        if np.any(bad):
            index = int(np.flatnonzero(bad)[0])
            raise MeasurementError(f"{name} clock edge at {times[index] * 1e9:.4f} ns has no partner near half "
                                   f"the {period * 1e12:.0f} ps period ({gaps[index] * 1e12:.1f} ps)")
    return after - period / 2


# ENERGY

def energy(time, current, voltage, t_start, t_stop, bits, source_branch=True):
    """Energy in pJ a bit drawn from one supply between t_start and t_stop.

    current flows into the block from the supply. With source_branch, current is the branch
    current of the ngspice voltage source, negative while it delivers power, and is negated.
    voltage is a waveform on the same time axis or a constant. A negative total means the
    sign convention is wrong, so it raises.
    """
    time, current = _waveform("supply current", time, current)
    if np.ndim(voltage) == 0:
        voltage = np.full(time.size, _finite("supply voltage", voltage))
    else:
        voltage = _array("supply voltage", voltage, time.size)
    t_start = _finite("t_start", t_start)
    t_stop = _finite("t_stop", t_stop)
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise MeasurementError(f"bits must be a positive integer, got {bits!r}")
    if not t_stop > t_start:
        raise MeasurementError(f"empty energy window {t_start:.6g} s to {t_stop:.6g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasurementError(f"energy window {t_start:.6g} s to {t_stop:.6g} s lies outside the waveform "
                               f"{time[0]:.6g} s to {time[-1]:.6g} s")

    power = voltage * current * (-1.0 if source_branch else 1.0)
    inside = (time > t_start) & (time < t_stop)
    window = np.concatenate([[t_start], time[inside], [t_stop]])
    samples = np.concatenate([np.interp([t_start], time, power), power[inside], np.interp([t_stop], time, power)])
    joules = float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(window)))
    if joules < 0:
        raise MeasurementError(f"supply delivers {joules * 1e12:.4g} pJ in total, negative: check source_branch "
                               "and the current's sign")
    return joules * 1e12 / bits


# WORST CASE

def worst(values, key=abs):
    """The value with the largest key (by default the largest magnitude), the first on a tie."""
    if values is None:
        raise MeasurementError("no values to pick the worst from")
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick the worst from")
    scores = [_finite(f"key of {value!r}", key(value)) for value in values]
    return values[int(np.argmax(scores))]
