"""Waveform measurements behind the FAGRE testbench figures."""

import math

import numpy as np

ELECTRON = 1.602176634e-19
MEV_CHARGE = 44.26e-15


class MeasurementError(ValueError):
    pass


def _arrays(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    length = len(arrays[0])
    if length < 2 or any(len(array) != length for array in arrays):
        raise MeasurementError("waveform columns are empty or of unequal length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("waveform holds a non-finite value")
    return arrays


def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, by linear interpolation."""
    time, value = _arrays(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_level(vdd):
    return vdd / 2


def logic_edges(time, signal, vdd, start=None, stop=None):
    """Rising and falling crossings of a logic signal at half the supply, from start up to stop."""
    level = logic_level(vdd)
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    if stop is not None:
        rises, falls = rises[rises < stop], falls[falls < stop]
    return rises, falls


def crrc(time, value, tau, step=None):
    """CR-RC shaper output on a uniform grid, exact for a piecewise-linear input."""
    time, value = _arrays(time, value)
    if step is None:
        step = tau / 200
    grid = np.arange(time[0], time[-1], step)
    sampled = np.interp(grid, time, value)
    decay = math.exp(-step / tau)

    def lowpass(signal):
        out = np.empty_like(signal)
        out[0] = signal[0]
        for n in range(len(signal) - 1):
            slope = (signal[n + 1] - signal[n]) / step
            out[n + 1] = signal[n] + slope * (step - tau) + (out[n] - signal[n] + slope * tau) * decay
        return out

    highpass = sampled - lowpass(sampled)
    return grid, lowpass(highpass)


def best_fit_inl_pct(energies, amplitudes, full_scale):
    """Largest residual from a least-squares line, as a share of the full-scale amplitude."""
    energies, amplitudes = _arrays(energies, amplitudes)
    if len(energies) < 3:
        raise MeasurementError("a best-fit INL needs at least three points")
    slope, offset = np.polyfit(energies, amplitudes, 1)
    if slope <= 0:
        raise MeasurementError("amplitude does not grow with energy")
    residual = amplitudes - (slope * energies + offset)
    return 100 * np.max(np.abs(residual)) / (slope * full_scale + offset)


def reset_residual_pct(energies, durations):
    """Largest residual of durations against a fitted line, in energy, as a share of each point's own energy."""
    energies, durations = _arrays(energies, durations)
    if len(energies) < 3:
        raise MeasurementError("a reset line needs at least three points")
    slope, offset = np.polyfit(energies, durations, 1)
    if slope <= 0:
        raise MeasurementError("reset duration does not grow with energy")
    residual_energy = (durations - (slope * energies + offset)) / slope
    return 100 * np.max(np.abs(residual_energy) / energies)


def step_response(time, value, start, settle):
    """Rise time (10 to 90%) and overshoot of a falling output step.

    The amplitude is the baseline just before start minus the output at settle.
    """
    time, value = _arrays(time, value)
    if not time[0] < start < settle <= time[-1]:
        raise MeasurementError("start and settle times lie outside the waveform")
    baseline = np.interp(start, time, value)
    amplitude = baseline - np.interp(settle, time, value)
    if amplitude <= 0:
        raise MeasurementError("output did not fall")
    window = (time >= start) & (time <= settle)
    swing = baseline - value[window]
    t10 = crossings(time[window], swing, 0.1 * amplitude, rising=True)
    t90 = crossings(time[window], swing, 0.9 * amplitude, rising=True)
    if len(t10) == 0 or len(t90) == 0:
        raise MeasurementError("output never crossed 10% and 90% of its step")
    overshoot = max(0.0, (swing.max() - amplitude) / amplitude * 100)
    return t90[0] - t10[0], overshoot


def settle_time(time, value, tolerance, idle=None):
    """Last time the waveform lies outside tolerance of its final value (or idle is false)."""
    time, value = _arrays(time, value)
    bad = np.abs(value - value[-1]) > tolerance
    if idle is not None:
        idle = np.asarray(idle, dtype=bool)
        if len(idle) != len(time):
            raise MeasurementError("idle flags and waveform differ in length")
        bad |= ~idle
    if bad[-1]:
        raise MeasurementError("waveform has not settled by the end of the run")
    if not bad.any():
        return time[0]
    return time[np.nonzero(bad)[0][-1] + 1]


def pulse_return(time, value, start, tolerance):
    """Height, undershoot and return time of a falling pulse that starts at start.

    The undershoot is the largest rise above the baseline after the pulse, as a
    share of the height, never below zero. The return time counts from start to
    the last moment the output lies outside tolerance of its baseline.
    """
    time, value = _arrays(time, value)
    if not time[0] < start < time[-1]:
        raise MeasurementError("the pulse starts outside the waveform")
    baseline = np.interp(start - 10e-9, time, value)
    after = time >= start
    height = baseline - value[after].min()
    if height <= 0:
        raise MeasurementError("output did not fall")
    bottom = np.nonzero(after)[0][np.argmin(value[after])]
    undershoot = max(0.0, (value[bottom:].max() - baseline) / height)
    outside = np.nonzero(after & (np.abs(value - baseline) > tolerance))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise MeasurementError("output has not returned to its baseline by the end of the run")
    back = time[outside[-1] + 1] if len(outside) else start
    return height, undershoot, back - start


def rising_step(time, value, at):
    """Size and overshoot (as a share of the size) of a rising step applied at at."""
    time, value = _arrays(time, value)
    if not time[0] < at < time[-1]:
        raise MeasurementError("the step lies outside the waveform")
    before = np.interp(at - 10e-9, time, value)
    size = value[-1] - before
    if size <= 0:
        raise MeasurementError("the output did not follow the rising step")
    return size, max(0.0, (value[time >= at].max() - value[-1]) / size)


def follow_time(time, follower, target, at):
    """Time constant with which follower closes its gap to a target stepped at at.

    The gap is taken 10 us after the step, past any coupled jump, and the time is
    that for it to fall to 1/e of that.
    """
    time, follower = _arrays(time, follower)
    time, target = _arrays(time, target)
    start = at + 10e-6
    if not (time[0] < at and start < time[-1]):
        raise MeasurementError("the step lies outside the waveform")
    gap = target - follower
    first = np.interp(start, time, gap)
    if abs(first) <= 0 or abs(gap[-1]) >= abs(first):
        raise MeasurementError("the follower never closed its gap to the target")
    inside = time >= start
    below = np.nonzero(np.abs(gap[inside]) <= abs(first) / np.e)[0]
    if len(below) == 0:
        raise MeasurementError("the follower's gap never fell to 1/e within the waveform")
    return time[inside][below[0]] - start


def charge(time, current, start, stop):
    """Charge that a saved device current carries from start to stop."""
    time, current = _arrays(time, current)
    if np.ptp(current) == 0:
        raise MeasurementError("the current never changes, so it was not saved before the transient")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the charge window lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, current), points)


def ramp_capacitance(time, voltage, current, start, stop):
    """Capacitance that a steady current discharges at the fitted slope of voltage."""
    time, voltage, current = _arrays(time, voltage, current)
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise MeasurementError("the ramp window holds fewer than ten points")
    slope = np.polyfit(time[window], voltage[window], 1)[0]
    mean = charge(time, current, start, stop) / (stop - start)
    if slope >= 0 or mean <= 0:
        raise MeasurementError("the voltage does not fall while the current drains")
    return -mean / slope
