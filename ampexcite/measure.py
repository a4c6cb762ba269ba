"""Measurements on DAC transfers and waveforms"""

import math

import numpy as np

LSB = 1e-6
FULL_SCALE = 1023 * LSB


class MeasureError(ValueError):
    """A measurement that cannot be made from what it was given."""


def _array(values, name, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a list of numbers ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not a finite number")
    if length is not None and array.size != length:
        raise MeasureError(f"{name}: expected {length} values, got {array.size}")
    return array


def linearity(currents):
    """End-point DNL and INL, in LSB, of a transfer given as the output at every code in order."""
    current = _array(currents, "transfer")
    if current.size < 3:
        raise MeasureError("transfer: needs at least three codes")
    step = (current[-1] - current[0]) / (current.size - 1)
    if step <= 0:
        raise MeasureError("transfer: the output does not rise from the first code to the last")
    dnl = np.diff(current) / step - 1
    inl = (current - current[0]) / step - np.arange(current.size)
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    array = _array(values, "values")
    return float(array[np.argmax(np.abs(array))])


def partition_step(currents, binary_bits=4):
    """Mean DNL, in LSB, at the codes where the unary partition takes over from the binary one."""
    dnl, _ = linearity(currents)
    period = 1 << binary_bits
    if dnl.size < period:
        raise MeasureError("transfer: shorter than one unary step")
    return float(np.mean(dnl[period - 1::period]))


def settling_time(times, values, start, final, band):
    """Time from start until the waveform enters final +- band for good. The waveform must end settled."""
    time = _array(times, "times")
    value = _array(values, "values", time.size)
    if band <= 0:
        raise MeasureError("band: must be positive")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("times: must rise")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    after = time >= start
    outside = np.abs(value - final) > band
    if outside[-1]:
        raise MeasureError("the waveform has not settled by its end")
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    # interpolate the crossing back into the band
    edge = final + math.copysign(band, value[last] - final)
    fraction = (value[last] - edge) / (value[last] - value[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def tone(times, values, frequency):
    """Amplitude of the component at frequency, fitted over the whole record, which must hold whole periods."""
    time = _array(times, "times")
    value = _array(values, "values", time.size)
    if frequency <= 0:
        raise MeasureError("frequency: must be positive")
    periods = (time[-1] - time[0]) * frequency
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"the record holds {periods:.4f} periods, not a whole number")
    phase = 2 * math.pi * frequency * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time)])
    fit, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return float(math.hypot(fit[0], fit[1]))


def tone_integral(times, values, frequency, start, stop):
    """Amplitude of the component at frequency, integrated over start to stop, which must span whole periods.

    Each interval of the waveform is weighted by its length, so an uneven time grid and narrow edges count by their area.
    """
    time = _array(times, "times")
    value = _array(values, "values", time.size)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("times: must rise")
    if frequency <= 0:
        raise MeasureError("frequency: must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"the window holds {periods:.4f} periods, not a whole number")

    # integrate the waveform less its mean against both phases
    inside = time[(time > start) & (time < stop)]
    node = np.concatenate([[start], inside, [stop]])
    level = np.interp(node, time, value)
    width = np.diff(node)
    level = level - np.sum(width * (level[:-1] + level[1:]) / 2) / (stop - start)
    phase = 2 * math.pi * frequency * (node - start)
    parts = []
    for basis in (np.sin(phase), np.cos(phase)):
        product = level * basis
        parts.append(2 / (stop - start) * np.sum(width * (product[:-1] + product[1:]) / 2))
    return float(math.hypot(*parts))


def sample_error(codes, samples):
    """Largest deviation of settled samples from their codes, in LSB of the fitted gain, with gain and offset fitted."""
    code = _array(codes, "codes")
    sample = _array(samples, "samples", code.size)
    if np.ptp(code) == 0:
        raise MeasureError("codes: need at least two different codes to fit gain and offset")
    basis = np.column_stack([code, np.ones_like(code)])
    fit, *_ = np.linalg.lstsq(basis, sample, rcond=None)
    if fit[0] <= 0:
        raise MeasureError("samples: the output falls as the code rises")
    residual = sample - basis @ fit
    return float(np.max(np.abs(residual)) / fit[0])


def _crossings(times, values, level):
    time = _array(times, "times")
    value = _array(values, "values", time.size) - level
    index = np.nonzero(np.signbit(value[:-1]) != np.signbit(value[1:]))[0]
    moments = time[index] + value[index] / (value[index] - value[index + 1]) * (time[index + 1] - time[index])
    return moments, value[index + 1] < value[index]


def crossings(times, values, level):
    """Times at which the waveform crosses level, either way, interpolated."""
    return _crossings(times, values, level)[0]


def edge(times, values, level, start, stop, falling):
    """Time of the one crossing of level in the given direction between start and stop."""
    time = _array(times, "times")
    value = _array(values, "values", time.size)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    moments, down = _crossings(time, value, level)
    found = moments[(moments >= start) & (moments <= stop) & (down == falling)]
    if found.size != 1:
        kind = "falling" if falling else "rising"
        raise MeasureError(f"{found.size} {kind} crossings of {level:g} between {start:g} and {stop:g} s, expected one")
    return float(found[0])


def glitch(times, values, moment, before, after, tau, start, stop):
    """Charge of a waveform's departure from an ideal step from before to after at moment through a first-order load.

    Returns the integral of the absolute difference and the signed one, over start to stop.
    """
    time = _array(times, "times")
    value = _array(values, "values", time.size)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("times: must rise")
    if tau <= 0:
        raise MeasureError("tau: must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    if not start <= moment < stop:
        raise MeasureError(f"step at {moment:g} s lies outside the window {start:g} to {stop:g} s")

    # take the samples in the window, with its ends and the step as nodes
    inside = time[(time > start) & (time < stop) & (time != moment)]
    node = np.sort(np.concatenate([inside, [start, moment, stop]]))
    elapsed = np.maximum(node - moment, 0.0)
    ideal = before + (after - before) * -np.expm1(-elapsed / tau)
    difference = np.interp(node, time, value) - ideal

    # integrate the piecewise-linear difference, splitting each interval where it changes sign
    width = np.diff(node)
    left, right = difference[:-1], difference[1:]
    net = float(np.sum(width * (left + right) / 2))
    same = np.sign(left) * np.sign(right) >= 0
    absolute = np.where(same, width * (np.abs(left) + np.abs(right)) / 2,
                        width * (left ** 2 + right ** 2) / (2 * np.where(same, 1.0, np.abs(left) + np.abs(right))))
    return float(np.sum(absolute)), net


def stepped_over(times, moments, width):
    """Number of moments that fall inside a time step wider than width, which a simulator must resolve."""
    time = _array(times, "times")
    moment = _array(moments, "moments")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("times: must rise")
    if np.any((moment < time[0]) | (moment > time[-1])):
        raise MeasureError("moments: lie outside the waveform")
    index = np.clip(np.searchsorted(time, moment), 1, time.size - 1)
    return int(np.sum(time[index] - time[index - 1] > width))


def moves_while_high(times, clock, outputs, level):
    """Number of output crossings of level that fall while the clock is above it."""
    time = _array(times, "times")
    clock_value = _array(clock, "clock", time.size)
    count = 0
    for output in outputs:
        for moment in crossings(time, output, level):
            if np.interp(moment, time, clock_value) > level:
                count += 1
    return count


def window_mean(times, values, start, stop):
    """Mean of a waveform over a window that lies inside it."""
    time = _array(times, "times")
    value = _array(values, "values", time.size)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, value)))


def rises(times, values, level, start):
    """Number of times a waveform rises through level from start on, counting one if it is already above level there."""
    time = _array(times, "times")
    value = _array(values, "values", time.size)
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the waveform")
    moments, down = _crossings(time, value, level)
    count = int(np.sum((moments > start) & ~down))
    return count + int(np.interp(start, time, value) > level)


def last_entry(times, values, level, start, above):
    """Time after start from which a waveform stays above (or below) level to its end."""
    time = _array(times, "times")
    value = _array(values, "values", time.size)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the waveform")
    inside = (value > level) if above else (value < level)
    if not inside[-1]:
        raise MeasureError(f"the waveform ends {'below' if above else 'above'} {level:g}")
    outside = np.nonzero(~inside & (time >= start))[0]
    if outside.size == 0:
        return float(start)
    moments, _ = _crossings(time, value, level)
    later = moments[moments >= time[outside[-1]]]
    return float(later[0])
