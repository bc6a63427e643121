"""Edge times, counts and time-interval error from ngspice output."""

import math
import operator
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Raised when the simulator output cannot give the figure asked for."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.#()]*)\s*=\s*({NUMBER})(?:\s|$)")
NAME_LINE = re.compile(r"^\s*([A-Za-z_][\w.#()]*)\s*=")


def read_values(path, names):
    return parse_values(Path(path).read_text(), names)


def parse_values(text, names):
    """Values of the named 'name = value' lines (ngspice meas or print output).

    Every name must appear with a number. A name that appears with text
    instead (a failed meas) or twice with different values raises.
    """
    found = {}
    wanted = {name.lower() for name in names}
    for line in text.splitlines():
        name_match = NAME_LINE.match(line)
        if not name_match or name_match[1].lower() not in wanted:
            continue
        key = name_match[1].lower()
        value_match = VALUE_LINE.match(line)
        if not value_match:
            raise MeasureError(f"no number for {key}: {line.strip()!r}")
        value = float(value_match[2])
        if not math.isfinite(value):
            raise MeasureError(f"{key} is {value}")
        if key in found and found[key] != value:
            raise MeasureError(f"{key} is given twice, {found[key]} and {value}")
        found[key] = value

    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"missing values: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_wrdata(path, count):
    return parse_wrdata(Path(path).read_text(), count)


def parse_wrdata(text, count):
    """Time and count voltage arrays from ngspice wrdata output.

    Both layouts are read: a time column before each vector (the default)
    and one shared time column (wr_singlescale). A header line of names
    (wr_vecnames) is skipped.
    """
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if number == 1 and not any(re.fullmatch(NUMBER, field) for field in fields):
                continue
            raise MeasureError(f"line {number} is not numeric: {line.strip()!r}") from None

    if len(rows) < 2:
        raise MeasureError("fewer than two data rows")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasureError(f"rows have different widths {sorted(widths)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError("data holds a non-finite value")

    width = data.shape[1]
    if width == 2 * count and all(np.array_equal(data[:, 0], data[:, 2 * index]) for index in range(count)):
        time = data[:, 0]
        values = [data[:, 2 * index + 1] for index in range(count)]
    elif width == count + 1:
        time = data[:, 0]
        values = [data[:, index + 1] for index in range(count)]
    else:
        raise MeasureError(f"{width} columns do not hold {count} vectors")

    # ngspice repeats a time point where event-driven devices iterate; the last sample of each stands
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasureError("time goes back")
    kept = np.append(steps > 0, True)
    if np.count_nonzero(kept) < 2:
        raise MeasureError("fewer than two distinct time points")
    return time[kept], [value[kept] for value in values]


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value differ in shape")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def rising_edges(time, value, threshold, hysteresis=0.0):
    """Times at which value rises through threshold, linearly interpolated.

    With hysteresis, value must fall below threshold - hysteresis before the
    next rising edge counts.
    """
    time, value = _waveform(time, value)
    if hysteresis < 0:
        raise MeasureError("negative hysteresis")

    edges = []
    armed = value[0] < threshold
    for index in range(1, time.size):
        before, after = value[index - 1], value[index]
        if armed and before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
        if after < threshold - hysteresis:
            armed = True
    return np.array(edges)


def pulse_widths(time, value, threshold):
    """Width above threshold of every whole pulse: each rise to the fall after it."""
    rises = rising_edges(time, value, threshold)
    falls = rising_edges(time, -np.asarray(value, dtype=float), -threshold)
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    if not widths:
        raise MeasureError("no whole pulse above the threshold")
    return np.array(widths)


def periods(edges):
    edges = _edges(edges, 2, "edges")
    return np.diff(edges)


def _edges(edges, least, label):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"fewer than {least} {label}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{label} are not finite and increasing")
    return edges


def counts_per_period(ref_edges, out_edges, mult, end_time):
    """Output rising edges in each reference period.

    Window i runs from half an output period (the reference period over
    2 mult) after reference edge i to the same point after edge i + 1, so an
    output edge aligned with the reference never sits on a boundary. Windows
    that end after end_time, the end of the trace, are left out.
    """
    ref_edges = _edges(ref_edges, 2, "reference edges")
    out_edges = np.asarray(out_edges, dtype=float)
    if out_edges.size:
        out_edges = _edges(out_edges, 1, "output edges")
    if mult < 1:
        raise MeasureError(f"multiplier {mult} is below 1")

    offset = np.median(np.diff(ref_edges)) / mult / 2
    starts = ref_edges[:-1] + offset
    stops = ref_edges[1:] + offset
    complete = stops <= end_time
    if not np.any(complete):
        raise MeasureError("no whole reference period before the end of the trace")
    starts, stops = starts[complete], stops[complete]
    return np.searchsorted(out_edges, stops, side="left") - np.searchsorted(out_edges, starts, side="left")


def periods_off(counts, mult, last):
    """Number of reference periods among the last `last` that hold other than mult cycles."""
    counts = np.asarray(counts)
    if last < 1 or counts.size < last:
        raise MeasureError(f"{counts.size} periods, {last} asked for")
    return int(np.count_nonzero(counts[-last:] != mult))


def settle_cycle(counts, mult):
    """First reference period from which every period holds exactly mult cycles."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasureError("no periods")
    wrong = np.flatnonzero(counts != mult)
    if wrong.size == 0:
        return 0
    if wrong[-1] == counts.size - 1:
        raise MeasureError(f"the last period holds {counts[-1]} cycles, not {mult}")
    return int(wrong[-1] + 1)


def first_edge_delays(ref_edges, out_edges, start=0):
    """Delay of the first output edge after each reference edge from index start.

    The last reference edge is not used, because its period may be cut off.
    Every used reference period must hold an output edge.
    """
    ref_edges = _edges(ref_edges, 2, "reference edges")
    out_edges = _edges(out_edges, 1, "output edges")
    if not 0 <= start < ref_edges.size - 1:
        raise MeasureError(f"start {start} leaves no reference period")
    refs = ref_edges[start:-1]
    index = np.searchsorted(out_edges, refs, side="left")
    if np.any(index >= out_edges.size):
        raise MeasureError("no output edge after a reference edge")
    delays = out_edges[index] - refs
    if np.any(out_edges[index] >= ref_edges[start + 1:]):
        raise MeasureError("a reference period holds no output edge")
    return delays


def edge_spread(ref_edges, out_edges, start=0, mult=None):
    """Peak-to-peak spread of the first output edge after each reference edge.

    With mult, each delay is taken modulo the output period around the
    median delay, so an edge that sits near the reference edge and is found
    one output period late counts at its true place.
    """
    delays = first_edge_delays(ref_edges, out_edges, start)
    if mult is not None:
        if mult < 1:
            raise MeasureError(f"multiplier {mult} is below 1")
        period = float(np.median(np.diff(_edges(ref_edges, 2, "reference edges")))) / mult
        centre = float(np.median(delays))
        delays = centre + (delays - centre + period / 2) % period - period / 2
    return float(np.max(delays) - np.min(delays))


def time_interval_error(ref_edges, out_edges, mult, start=0):
    """Each output edge against an ideal grid at mult times the reference.

    The grid starts at reference edge start, with the mean reference period
    from there to the last reference edge. Output edges in that span are
    numbered in order, so a missing or extra edge shows as a whole output
    period. The common offset is removed (mean zero).
    """
    ref_edges = _edges(ref_edges, 2, "reference edges")
    if not 0 <= start < ref_edges.size - 1:
        raise MeasureError(f"start {start} leaves no reference period")
    if mult < 1:
        raise MeasureError(f"multiplier {mult} is below 1")
    first, last = ref_edges[start], ref_edges[-1]
    out_edges = np.asarray(out_edges, dtype=float)
    span = out_edges[(out_edges >= first) & (out_edges < last)]
    span = _edges(span, 2, "output edges in the span")

    step = (last - first) / (ref_edges.size - 1 - start) / mult
    error = span - (first + step * np.arange(span.size))
    return error - np.mean(error)


def tie_peak_to_peak(ref_edges, out_edges, mult, start=0):
    error = time_interval_error(ref_edges, out_edges, mult, start)
    return float(np.max(error) - np.min(error))


def locked_residual(ref_edges, out_edges, mult, start=0):
    """Free-running error of the locked ring, positive when it runs slow.

    The output periods that begin after the first one and a half output
    periods of each reference period, from index start, are the ring's own,
    so mult times their mean against the reference period is its error.
    """
    ref_edges = _edges(ref_edges, 2, "reference edges")
    out_edges = _edges(out_edges, 2, "output edges")
    if not 0 <= start < ref_edges.size - 1:
        raise MeasureError(f"start {start} leaves no reference period")
    if mult < 2:
        raise MeasureError(f"multiplier {mult} leaves no free period")

    reference = float(np.median(np.diff(ref_edges)))
    own = []
    for begin, end in zip(ref_edges[start:-1], ref_edges[start + 1:]):
        inside = out_edges[(out_edges >= begin + 1.5 * reference / mult) & (out_edges < end)]
        own.extend(np.diff(inside))
    if not own:
        raise MeasureError("no output period away from the injections")
    return float(mult * np.mean(own) / reference - 1)


def _reference_span(ref_edges, first, last):
    ref_edges = _edges(ref_edges, 2, "reference edges")
    try:
        first, last = operator.index(first), operator.index(last)
    except TypeError:
        raise MeasureError(f"reference indices {first!r} and {last!r} are not whole numbers") from None
    if not 0 <= first < last < ref_edges.size:
        raise MeasureError(f"reference edges {first} to {last} are not in 0 to {ref_edges.size - 1} in order")
    return ref_edges, first, last


def _edge_at_or_after(out_edges, when, reference):
    index = int(np.searchsorted(out_edges, when, side="left"))
    if index >= out_edges.size or out_edges[index] >= when + reference:
        raise MeasureError(f"no output edge within a reference period after {when:.6g} s")
    return index


def counted_frequency(ref_edges, out_edges, first, last):
    """Output frequency counted between reference edges first and last.

    The count runs from the first output edge at or after each of the two
    reference edges, so both ends sit at the same reference phase and a
    period that swings within the reference period cancels.
    """
    ref_edges, first, last = _reference_span(ref_edges, first, last)
    out_edges = _edges(out_edges, 2, "output edges")
    reference = float(np.median(np.diff(ref_edges)))

    start = _edge_at_or_after(out_edges, ref_edges[first], reference)
    stop = _edge_at_or_after(out_edges, ref_edges[last], reference)
    if stop <= start:
        raise MeasureError(f"no output edge between reference edges {first} and {last}")
    return float((stop - start) / (out_edges[stop] - out_edges[start]))


def period_frequencies(ref_edges, out_edges, first, last):
    """Counted frequency of each reference period from first to last."""
    ref_edges, first, last = _reference_span(ref_edges, first, last)
    return np.array([counted_frequency(ref_edges, out_edges, index, index + 1) for index in range(first, last)])


def frequency_drift(ref_edges, out_edges, first, last):
    """Peak-to-peak counted frequency over its mean, per reference period."""
    frequencies = period_frequencies(ref_edges, out_edges, first, last)
    if frequencies.size < 2:
        raise MeasureError("a drift needs two reference periods")
    return float((np.max(frequencies) - np.min(frequencies)) / np.mean(frequencies))


def edge_drift(ref_edges, out_edges, start, mult):
    """Signed move of the first output edge after each reference edge, last minus first.

    Each delay is unwrapped against the one before it, modulo the output
    period, so the ramp of a free-running ring does not fold back.
    """
    if mult < 1:
        raise MeasureError(f"multiplier {mult} is below 1")
    delays = first_edge_delays(ref_edges, out_edges, start)
    if delays.size < 2:
        raise MeasureError("a drift needs two reference periods")
    period = float(np.median(np.diff(np.asarray(ref_edges, dtype=float)))) / mult
    steps = (np.diff(delays) + period / 2) % period - period / 2
    return float(np.sum(steps))


def start_time(ref_edges, out_edges, enable, count=10, tolerance=0.03, final=3):
    """Time from enable to the count-th output edge after it, once the period has settled.

    The period is counted over each reference period, because the pulse
    generator swings it within one. The start is the count-th output edge
    after enable, or the first edge of a later reference period if a period
    after it still differs from the final one (the mean of the last `final`
    reference periods) by more than tolerance. A ring that never makes count
    edges, or never settles before its last `final` reference periods, gives
    math.inf.
    """
    ref_edges = _edges(ref_edges, 2, "reference edges")
    out_edges = np.asarray(out_edges, dtype=float)
    if out_edges.ndim != 1 or (out_edges.size and (not np.all(np.isfinite(out_edges))
                                                   or np.any(np.diff(out_edges) <= 0))):
        raise MeasureError("output edges are not finite and increasing")
    if not math.isfinite(enable):
        raise MeasureError("enable time is not finite")
    if count < 1 or final < 1 or tolerance <= 0:
        raise MeasureError("count, final and tolerance must be positive")

    after = out_edges[out_edges > enable]
    if after.size < count:
        return math.inf

    # Reference periods from the first output edge to the last whole one
    first = int(np.searchsorted(ref_edges, after[0], side="left"))
    last = int(np.searchsorted(ref_edges, after[-1], side="left")) - 1
    if last - first < final + 1:
        return math.inf
    periods = np.array([_period_or_gap(ref_edges, after, index) for index in range(first, last)])
    settled = np.mean(periods[-final:])
    if not math.isfinite(settled):
        return math.inf
    off = np.flatnonzero(~(np.abs(periods / settled - 1) <= tolerance))
    if off.size == 0:
        return float(after[count - 1] - enable)
    begin = first + int(off[-1]) + 1
    if begin > last - final:
        return math.inf
    start = max(after[count - 1], after[np.searchsorted(after, ref_edges[begin], side="left")])
    return float(start - enable)


def _period_or_gap(ref_edges, out_edges, index):
    """Mean output period over one reference period, or infinity where an edge is missing, as after the lone
    level-shifter edge that a rising vring makes before the ring runs."""
    try:
        return 1 / counted_frequency(ref_edges, out_edges, index, index + 1)
    except MeasureError:
        return math.inf


def locked_delay(ref_edges, out_edges, start, mult):
    """Median delay of the first output edge after each reference edge from index start, modulo the output
    period around the median."""
    if mult < 1:
        raise MeasureError(f"multiplier {mult} is below 1")
    period = float(np.median(np.diff(_edges(ref_edges, 2, "reference edges")))) / mult
    delays = first_edge_delays(ref_edges, out_edges, start)
    centre = float(np.median(delays))
    return float(np.median(centre + (delays - centre + period / 2) % period - period / 2))


def injection_phase(ref_edges, out_edges, pulse_start, mult, locked_from, locked=None):
    """Phase of the free-running output at the first injection against its locked phase.

    The free-running output edges of the two reference periods before the
    edge that fires the first pulse (pulse_start) give the period and the
    phase, extrapolated to the first output edge after that reference edge.
    The locked phase is the median delay of the first output edge after each
    reference edge from index locked_from, or the delay locked of another
    run. The result is the free-running delay less the locked one, as a
    fraction of the output period (the reference period over mult) in
    [0, 1): 0.5 is half a period off.
    """
    ref_edges = _edges(ref_edges, 3, "reference edges")
    out_edges = _edges(out_edges, 2, "output edges")
    if mult < 1:
        raise MeasureError(f"multiplier {mult} is below 1")
    if not math.isfinite(pulse_start):
        raise MeasureError("pulse start is not finite")
    fired = int(np.searchsorted(ref_edges, pulse_start, side="right")) - 1
    if fired < 2:
        raise MeasureError("fewer than two reference periods before the first pulse")
    if locked is None:
        if not fired < locked_from < ref_edges.size - 1:
            raise MeasureError(f"locked periods from {locked_from} do not follow the first pulse at edge {fired}")
        locked = locked_delay(ref_edges, out_edges, locked_from, mult)
    elif not math.isfinite(locked):
        raise MeasureError("locked delay is not finite")

    free = out_edges[(out_edges >= ref_edges[fired - 2]) & (out_edges < ref_edges[fired])]
    if free.size < 3:
        raise MeasureError("fewer than three free-running output edges before the first pulse")
    free_period = float(np.mean(np.diff(free)))
    free_delay = free[-1] + math.floor((ref_edges[fired] - free[-1]) / free_period + 1) * free_period - ref_edges[fired]

    period = float(np.median(np.diff(ref_edges))) / mult
    return float(((free_delay - locked) / period) % 1.0)


def settling_error(value, settled):
    """Unsigned error of a DAC current against its settled value, as a fraction.

    Both currents are magnitudes and must be positive and finite.
    """
    try:
        value, settled = float(value), float(settled)
    except (TypeError, ValueError):
        raise MeasureError(f"currents {value!r} and {settled!r} are not numbers") from None
    if not (math.isfinite(value) and math.isfinite(settled)) or value <= 0 or settled <= 0:
        raise MeasureError(f"currents {value} and {settled} must be positive and finite")
    return abs(value / settled - 1)


def cycle_average(time, value, edges, start, stop):
    """Mean of value over the whole cycles from the first edge at or after start to the last at or before stop.

    A window of whole cycles keeps a ripple at the cycle's rate out of the mean.
    """
    time, value = _waveform(time, value)
    edges = _edges(edges, 2, "edges")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two edges from {start:.6g} to {stop:.6g} s")
    first, last = float(inside[0]), float(inside[-1])
    if first < time[0] or last > time[-1]:
        raise MeasureError("the cycles run past the waveform")
    kept = (time > first) & (time < last)
    span = np.concatenate(([first], time[kept], [last]))
    samples = np.concatenate(([np.interp(first, time, value)], value[kept], [np.interp(last, time, value)]))
    return float(np.trapezoid(samples, span) / (last - first))
