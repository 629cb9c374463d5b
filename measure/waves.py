from dataclasses import dataclass, field

import numpy as np


class MeasurementError(Exception):
    """A waveform that does not hold what the measurement needs."""


@dataclass
class Edges:
    """Values per rising and per falling edge, with the time of each edge."""

    rise: list = field(default_factory=list)
    fall: list = field(default_factory=list)
    rise_times: list = field(default_factory=list)
    fall_times: list = field(default_factory=list)


@dataclass
class BitCheck:
    bits: int
    errors: int
    failing: list


def _arrays(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError("time and values must be one-dimensional and of equal length")
    if len(time) < 2:
        raise MeasurementError("a waveform needs at least two points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, values


def crossings(time, values, level, direction="both"):
    """Times at which values cross level, linearly interpolated.

    direction is "rise", "fall" or "both". A sample exactly at the level counts
    as above it.
    """
    time, values = _arrays(time, values)
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")

    above = values >= level
    result = []
    for kind, start_state in (("rise", False), ("fall", True)):
        if direction not in (kind, "both"):
            continue
        index = np.nonzero((above[:-1] == start_state) & (above[1:] != start_state))[0]
        v0 = values[index]
        v1 = values[index + 1]
        t0 = time[index]
        t1 = time[index + 1]
        result.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.sort(np.concatenate(result)) if result else np.empty(0)


def slews(time, values, low, high):
    """20 to 80% slew of every complete rising and falling edge, in V/ns.

    low and high are the levels the signal swings between (for example 0 and
    VDDIO). Time is in seconds.
    """
    if not high > low:
        raise ValueError("high must be above low")
    level_20 = low + 0.2 * (high - low)
    level_80 = low + 0.8 * (high - low)
    swing = 0.6 * (high - low)
    result = Edges()

    for kind, start_level, end_level in (("rise", level_20, level_80), ("fall", level_80, level_20)):
        starts = crossings(time, values, start_level, kind)
        ends = crossings(time, values, end_level, kind)
        previous_end = -np.inf
        for end in ends:
            earlier = starts[starts < end]
            if len(earlier) and earlier[-1] > previous_end:
                duration = end - earlier[-1]
                if duration <= 0:
                    raise MeasurementError(f"zero-length {kind} edge at {end:.6g} s")
                getattr(result, kind).append(swing / (duration * 1e9))
                getattr(result, kind + "_times").append(float(end))
            previous_end = end
    return result


def delays(time, input_values, output_values, input_level, output_level, sense="same"):
    """Delay in ns from each input crossing to the next output crossing.

    sense "same" pairs a rising input with a rising output, "opposite" with a
    falling one. Results are listed by the input edge.
    """
    if sense not in ("same", "opposite"):
        raise ValueError(f"sense must be same or opposite, not {sense!r}")
    time, input_values = _arrays(time, input_values)
    time, output_values = _arrays(time, output_values)
    flip = {"rise": "fall", "fall": "rise"}
    result = Edges()

    for kind in ("rise", "fall"):
        wanted = kind if sense == "same" else flip[kind]
        outputs = crossings(time, output_values, output_level, wanted)
        for start in crossings(time, input_values, input_level, kind):
            later = outputs[outputs > start]
            if not len(later):
                raise MeasurementError(
                    f"no {wanted} output edge after the {kind} input edge at {start:.6g} s")
            getattr(result, kind).append((later[0] - start) * 1e9)
            getattr(result, kind + "_times").append(float(start))
    return result


def bit_errors(time, din, pad, bit_period, start, latency, din_level, pad_level, guard=0.0):
    """Count bits that the pad does not carry.

    DIN is sampled in the middle of each bit, and the pad at the end of the same
    bit less the guard. latency is the longest time the pad may take to follow
    DIN, and the sample must come after it. Bits whose sample falls beyond the
    record are not counted.
    """
    time, din = _arrays(time, din)
    time, pad = _arrays(time, pad)
    if bit_period <= 0 or guard < 0 or latency < 0:
        raise ValueError("bit_period must be positive, guard and latency not negative")
    if latency > bit_period - guard:
        raise ValueError("the pad sample comes before the latency bound has passed")
    if start < time[0]:
        raise MeasurementError("the first bit starts before the record")

    bit_count = int(np.floor((time[-1] - start + guard) / bit_period + 1e-9))
    if bit_count < 1:
        raise MeasurementError("the record holds no whole bit after the start time")
    index = np.arange(bit_count)
    sent = np.interp(start + (index + 0.5) * bit_period, time, din) > din_level
    received = np.interp(start + (index + 1) * bit_period - guard, time, pad) > pad_level
    failing = [int(bit) for bit in np.nonzero(sent != received)[0]]
    return BitCheck(bits=bit_count, errors=len(failing), failing=failing)


def average(time, values, start, stop):
    """Trapezoidal mean of values over start..stop, keeping the sign as given.

    For a branch current ngspice counts current into the source's + node as
    positive, so a supply's current comes out negative.
    """
    time, values = _arrays(time, values)
    if not stop > start:
        raise ValueError("stop must be after start")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is outside the record "
            f"{time[0]:.6g} to {time[-1]:.6g} s")

    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def peak_rise_rate(time, current, start, stop, span=100e-12, step=5e-12):
    """Largest rise of current over any span inside start..stop, in A/s.

    The current is resampled on a uniform grid of the given step, so that the
    solver's uneven time points weigh alike. Only rises count: pass the
    magnitude that grows on the edge (a supply's current enters its source's
    + node as a negative number).
    """
    time, current = _arrays(time, current)
    if not stop - start > span or span <= 0 or step <= 0 or step > span:
        raise ValueError("the window must be longer than the span, and the step within the span")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is outside the record "
            f"{time[0]:.6g} to {time[-1]:.6g} s")
    grid = np.arange(start, stop + step / 2, step)
    resampled = np.interp(grid, time, current)
    lag = int(round(span / step))
    return float(np.max(resampled[lag:] - resampled[:-lag]) / (lag * step))


def overlap_charge(time, pull_up, pull_down, start, stop):
    """Charge that flows through both stacks at once over start..stop, in C.

    pull_up and pull_down are the magnitudes of the two stacks' currents; at each
    instant the smaller of them passes straight from one supply to the other.
    """
    time, pull_up = _arrays(time, pull_up)
    time, pull_down = _arrays(time, pull_down)
    if not stop > start:
        raise ValueError("stop must be after start")
    both = np.minimum(np.abs(pull_up), np.abs(pull_down))
    return average(time, both, start, stop) * (stop - start)
