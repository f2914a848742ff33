"""Model of the FAGRE channel's errors and noise, digitized at 100 MHz and 14 bits."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

from fagre.measure import MEV_CHARGE, MeasurementError

SAMPLE_PERIOD = 10e-9
ADC_BITS = 14
ADC_RANGE = (0.0, 3.0)
LEAKAGE = 3e-9
PULSE_EDGE = 1e-9
PULSE_FLAT = 4e-9
FINE_STEP = 0.1e-9
EDGE_SPAN = 400e-9
PRETRIGGER = 2e-6
BASELINE_WINDOW = 1.5e-6
AFTER_RELEASE = 1e-6
FWHM_PER_SIGMA = 2 * math.sqrt(2 * math.log(2))
RETURN_MODES = 6
RETURN_STEP = 1e-6
MWD_WINDOW = 150
MWD_AVERAGE = 100


@dataclass(frozen=True)
class Spectrum:
    """One-sided power spectral density, per hertz, on a rising frequency grid."""

    frequency: np.ndarray
    density: np.ndarray

    def at(self, frequency):
        logf = np.log(np.clip(frequency, self.frequency[0], self.frequency[-1]))
        return np.exp(np.interp(logf, np.log(self.frequency), np.log(self.density)))


@dataclass(frozen=True)
class Channel:
    """Parameters of one channel at one corner and sample, each from a block simulation."""

    baseline: float
    gain: float
    bandwidth: float
    slew_rate: float
    floor: float
    output_noise: Spectrum
    pulse_time: np.ndarray
    pulse_shape: np.ndarray
    trigger_level: float
    trigger_delay: float
    release_level: float
    release_delay: float
    sink_current: float
    sink_noise: Spectrum
    range_mev: float = 25

    @property
    def feedback(self):
        return 1 / self.gain

    @property
    def ramp_rate(self):
        return (self.sink_current - LEAKAGE) * self.gain

    def return_after_peak(self):
        """The linear pulse from its peak on, normalised to one there."""
        peak = int(np.argmax(self.pulse_shape))
        return self.pulse_time[peak:] - self.pulse_time[peak], self.pulse_shape[peak:] / self.pulse_shape[peak]


# noise

def noise_stream(spectrum, period, count, rng):
    """Gaussian noise samples whose one-sided density follows spectrum."""
    frequency = np.fft.rfftfreq(count, period)
    sigma = np.sqrt(spectrum.at(frequency[1:]) * count / (4 * period))
    bins = np.zeros(len(frequency), dtype=complex)
    bins[1:] = sigma * (rng.standard_normal(len(sigma)) + 1j * rng.standard_normal(len(sigma)))
    if count % 2 == 0:
        bins[-1] = bins[-1].real * math.sqrt(2)
    return np.fft.irfft(bins, count)


def digitize(voltage):
    """Voltage after an ideal 14-bit converter over ADC_RANGE, clipped at its ends."""
    low, high = ADC_RANGE
    step = (high - low) / 2**ADC_BITS
    codes = np.clip(np.floor((voltage - low) / step), 0, 2**ADC_BITS - 1)
    return low + (codes + 0.5) * step


# waveforms

def input_charge(time, charge):
    """Charge delivered by the detector pulse by time, for a trapezoid of 1 ns edges and 4 ns top."""
    width = PULSE_FLAT + PULSE_EDGE
    peak = charge / width
    rising = np.clip(time, 0, PULSE_EDGE)
    flat = np.clip(time - PULSE_EDGE, 0, PULSE_FLAT)
    falling = np.clip(time - PULSE_EDGE - PULSE_FLAT, 0, PULSE_EDGE)
    return peak * (rising**2 / (2 * PULSE_EDGE) + flat + falling - falling**2 / (2 * PULSE_EDGE))


def front_edge(channel, charge):
    """Fall of out below its baseline after a charge, as a slew-limited one-pole loop, on a fine grid."""
    time = np.arange(0, EDGE_SPAN, FINE_STEP)
    target = channel.gain * input_charge(time, charge)
    tau = 1 / (2 * math.pi * channel.bandwidth)
    depth = np.empty_like(time)
    depth[0] = 0.0
    for n in range(1, len(time)):
        rate = min((target[n] - depth[n - 1]) / tau, channel.slew_rate)
        depth[n] = depth[n - 1] + rate * FINE_STEP
    return time, np.minimum(depth, channel.baseline - channel.floor)


def reset_start(channel, edge_time, edge_depth, energy):
    """Time from the charge's arrival to the rise of reset."""
    trigger_depth = channel.baseline - channel.trigger_level
    crossing = np.nonzero(edge_depth >= trigger_depth)[0]
    if len(crossing) == 0 or crossing[0] == 0:
        raise MeasurementError(f"a {energy} MeV event does not reach the trigger")
    index = crossing[0]
    fraction = (trigger_depth - edge_depth[index - 1]) / (edge_depth[index] - edge_depth[index - 1])
    return edge_time[index - 1] + fraction * FINE_STEP + channel.trigger_delay


@dataclass(frozen=True)
class Event:
    time: np.ndarray
    out: np.ndarray
    reset_start: float
    reset_stop: float


def reset_event(channel, energy, arrival, drained=None, edge=None):
    """Sampled out of one over-range event arriving at arrival after the first sample.

    drained(t) is the sink's charge beyond its mean after t of draining; None drains at
    the mean current alone. edge is front_edge's result for this energy, if at hand.
    """
    charge = energy * MEV_CHARGE
    edge_time, edge_depth = edge if edge is not None else front_edge(channel, charge)
    start = reset_start(channel, edge_time, edge_depth, energy)

    # charge on the feedback capacitor while the sink drains it, leakage included
    release_depth = channel.baseline - channel.release_level
    mean_rate = channel.sink_current - LEAKAGE
    crossing_time = start + (charge - release_depth / channel.gain) / mean_rate
    stop = crossing_time + channel.release_delay
    if drained is not None:
        # the noisy ramp crosses the release level at its own time
        grid = np.arange(0, stop - start + 2e-6, FINE_STEP * 10)
        left = charge - mean_rate * grid - drained(grid)
        below = np.nonzero(left * channel.gain <= release_depth)[0]
        if len(below) == 0:
            raise MeasurementError("the noisy ramp never reaches the release level")
        stop = start + grid[below[0]] + channel.release_delay

    count = int(math.ceil((PRETRIGGER + stop + AFTER_RELEASE) / SAMPLE_PERIOD))
    sample = np.arange(count) * SAMPLE_PERIOD
    since = sample - PRETRIGGER - arrival
    depth_edge = np.interp(since, edge_time, edge_depth, left=0.0, right=edge_depth[-1])
    draining = np.clip(since - start, 0, stop - start)
    left = charge - mean_rate * draining
    if drained is not None:
        left = left - drained(draining)
    depth = np.minimum(depth_edge, left * channel.gain)
    depth[since < 0] = 0.0
    depth = np.minimum(depth, channel.baseline - channel.floor)

    # after the release the rest returns through Mf as a linear pulse would
    after = since >= stop
    rest = (charge - mean_rate * (stop - start) - (drained(stop - start) if drained else 0.0)) * channel.gain
    return_time, return_shape = channel.return_after_peak()
    depth[after] = rest * np.interp(since[after] - stop, return_time, return_shape, right=0.0)
    return Event(sample, channel.baseline - depth, PRETRIGGER + arrival + start, PRETRIGGER + arrival + stop)


def reset_duration(channel, energy):
    """Reset duration of an over-range event, without noise."""
    event = reset_event(channel, energy, 0.0)
    return event.reset_stop - event.reset_start


# reconstruction

def baseline_estimate(samples):
    return samples[: int(BASELINE_WINDOW / SAMPLE_PERIOD)].mean()


def trigger_time(samples, level):
    """First falling crossing of level, by linear interpolation between samples."""
    below = np.nonzero(samples < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError("the record holds no falling crossing of the trigger level")
    k = below[0]
    return (k - 1 + (samples[k - 1] - level) / (samples[k - 1] - samples[k])) * SAMPLE_PERIOD


def ramp_points(samples, baseline, upper, lower):
    """Indices of the rising ramp whose depth below the baseline lies between lower and upper."""
    bottom = int(np.argmin(samples))
    depth = baseline - samples[bottom:]
    above = np.nonzero(depth < lower)[0]
    end = above[0] if len(above) else len(depth)
    inside = np.nonzero(depth[:end] <= upper)[0]
    if len(inside) < 3:
        raise MeasurementError("the ramp holds fewer than three points in its fit window")
    return bottom + inside


def ramp_slope(samples, baseline, upper, lower):
    points = ramp_points(samples, baseline, upper, lower)
    return np.polyfit(points * SAMPLE_PERIOD, samples[points], 1)[0]


def triangle_depth(samples, trigger_depth, slope, upper, lower):
    """Depth of the triangle's tip below the baseline from the ramp at a known slope.

    The ramp's points are carried back along the slope to the trigger crossing and
    averaged there, which is the tip of the triangle an unsaturated amplifier would give.
    """
    baseline = baseline_estimate(samples)
    start = trigger_time(samples, baseline - trigger_depth)
    points = ramp_points(samples, baseline, upper, lower)
    tip = np.mean(samples[points] - slope * (points * SAMPLE_PERIOD - start))
    return baseline - tip


def fwhm(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("a line needs at least two finite values")
    return FWHM_PER_SIGMA * np.std(values, ddof=1)


# moving-window deconvolution

@dataclass(frozen=True)
class ReturnModel:
    """Measured return as a sum of decaying modes, amplitude[i] * exp(pole[i] * t) from the peak."""

    amplitude: np.ndarray
    pole: np.ndarray
    error: float

    def shape(self, time):
        return np.real(np.exp(np.outer(time, self.pole)) @ self.amplitude)


def fit_return(time, shape, modes=RETURN_MODES, step=RETURN_STEP):
    """Return modes from the shape after its peak by the matrix pencil method."""
    time, shape = np.asarray(time, dtype=float), np.asarray(shape, dtype=float)
    peak = int(np.argmax(shape))
    if not 0.5 < shape[peak] < 1.5 or time[-1] - time[peak] < 100 * step:
        raise MeasurementError("the return is not normalised to its peak or is too short")
    grid = np.arange(0, time[-1] - time[peak], step)
    values = np.interp(grid + time[peak], time, shape)
    rows = len(values) // 3
    hankel = np.array([values[i : i + rows + 1] for i in range(len(values) - rows)])
    _, singular, vh = np.linalg.svd(hankel, full_matrices=False)
    modes = min(modes, int(np.sum(singular > 1e-9 * singular[0])))
    basis = vh[:modes].conj().T
    roots = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    pole = np.log(roots.astype(complex)) / step
    vandermonde = np.exp(np.outer(grid, pole))
    amplitude = np.linalg.lstsq(vandermonde, values, rcond=None)[0]
    model = ReturnModel(amplitude, pole, 0.0)
    error = float(np.max(np.abs(model.shape(grid) - values)))
    if np.any(pole.real >= 0):
        raise MeasurementError("the return fit has a mode that does not decay")
    return ReturnModel(amplitude, pole, error)


def inverse_return(model):
    """Second-order sections that turn samples into charge steps, in volts of step.

    The inverse of the sampled return is built from its zeros in continuous time, mapped
    to the sample rate: the polynomial of the sampled return has its roots packed near
    one, where a direct expansion loses them.
    """
    scale = 1e-6
    numerator = np.zeros(1, dtype=complex)
    for i, amplitude in enumerate(model.amplitude):
        term = np.array([amplitude], dtype=complex)
        for j, pole in enumerate(model.pole):
            if j != i:
                term = np.polynomial.polynomial.polymul(term, [-pole * scale, 1])
        numerator = np.polynomial.polynomial.polyadd(numerator, term)
    zeros = np.polynomial.polynomial.polyroots(numerator) / scale
    if np.any(zeros.real >= 0):
        raise MeasurementError("the return has a zero in the right half-plane, so it has no stable inverse")
    peak = np.real(np.sum(model.amplitude))
    return signal.zpk2sos(np.exp(model.pole * SAMPLE_PERIOD),
                          np.append(np.exp(zeros * SAMPLE_PERIOD), 0.0), 1 / peak)


def deconvolve(samples, model):
    """Staircase of charge steps whose sum of returns gives samples, in volts of step."""
    return np.cumsum(signal.sosfilt(inverse_return(model), samples))


def trapezoid(staircase, window, average):
    """The staircase's rise over window samples, averaged over average; zero until both are filled."""
    rise = staircase[window:] - staircase[:-window]
    kernel = np.ones(average) / average
    return np.concatenate((np.zeros(window + average - 1), np.convolve(rise, kernel, mode="valid")))


def moving_window(samples, model, window, average):
    """Moving-window deconvolution of samples by the return model."""
    return trapezoid(deconvolve(samples, model), window, average)


def reading_index(arrivals, window=MWD_WINDOW, average=MWD_AVERAGE):
    """Sample at the middle of each trapezoid's flat top, for pulses arriving at arrivals."""
    return np.floor(np.asarray(arrivals) / SAMPLE_PERIOD).astype(int) + (window + average) // 2 + 2


# lines of over-range events

LINE_ENERGIES = (50, 100, 150, 200, 250)
LINE_EVENTS = 500
EVENT_RATE = 1e3
STREAM_STEP = 100e-9


def fit_window(channel):
    """Depths below the baseline between which the ramp is fitted: inside the linear range, clear of the release."""
    upper = 0.9 * channel.gain * channel.range_mev * MEV_CHARGE
    lower = 2 * (channel.baseline - channel.release_level)
    return upper, lower


def sink_noise_charge(channel, span, rng):
    """Running charge of the sink's current noise over span, on a 100 ns grid."""
    count = int(span / STREAM_STEP) + 2
    current = noise_stream(channel.sink_noise, STREAM_STEP, count, rng)
    return np.arange(count + 1) * STREAM_STEP, np.concatenate(([0.0], np.cumsum(current) * STREAM_STEP))


def output_noise(channel, count, rng):
    """Output noise for a record of count samples; the spectrum below its reciprocal length is left out."""
    length = 1 << int(math.ceil(math.log2(2 * count)))
    return noise_stream(channel.output_noise, SAMPLE_PERIOD, length, rng)[:count]


def reset_line(channel, energy, count, rng):
    """Digitized records of over-range events of one energy at Poisson times.

    One stream of the sink's current noise runs through the whole line, so each event
    drains with its own current and slow drifts carry from event to event.
    """
    arrivals = np.cumsum(rng.exponential(1 / EVENT_RATE, count))
    stream_time, stream_charge = sink_noise_charge(channel, arrivals[-1] + 20e-6, rng)
    edge = front_edge(channel, energy * MEV_CHARGE)
    start = reset_start(channel, *edge, energy)
    records = []
    for arrival in arrivals:
        origin = arrival + start
        base = np.interp(origin, stream_time, stream_charge)

        def drained(elapsed, origin=origin, base=base):
            return np.interp(origin + elapsed, stream_time, stream_charge) - base

        event = reset_event(channel, energy, rng.uniform(0, SAMPLE_PERIOD), drained, edge)
        records.append(digitize(event.out + output_noise(channel, len(event.out), rng)))
    return records


def line_widths(channel, rng, energies=LINE_ENERGIES, count=LINE_EVENTS):
    """FWHM of each line as a share of its energy, in percent, with the energy scale and ramp slope."""
    upper, lower = fit_window(channel)
    trigger_depth = channel.baseline - channel.trigger_level
    records = {energy: reset_line(channel, energy, count, rng) for energy in energies}

    # ramp slope calibrated over every event of the run
    slopes = [ramp_slope(record, baseline_estimate(record), upper, lower)
              for line in records.values() for record in line]
    slope = float(np.mean(slopes))

    depths = {energy: np.array([triangle_depth(record, trigger_depth, slope, upper, lower) for record in line])
              for energy, line in records.items()}
    scale = np.polyfit(list(energies), [depths[energy].mean() for energy in energies], 1)[0]
    if scale <= 0:
        raise MeasurementError("the triangle depth does not grow with energy")
    widths = {energy: 100 * fwhm(depths[energy]) / scale / energy for energy in energies}
    return widths, scale, slope


def worst(widths):
    """The widest line, as (energy, width)."""
    if not widths:
        raise MeasurementError("no line was measured")
    return max(widths.items(), key=lambda item: item[1])


# linear pulses


def linear_record(channel, arrivals, charges, count, rng):
    """Digitized out of linear pulses of the given charges and arrival times after the first sample."""
    time = np.arange(count) * SAMPLE_PERIOD
    depth = np.zeros(count)
    for arrival, charge in zip(arrivals, charges):
        since = time - arrival
        inside = (since >= 0) & (since <= channel.pulse_time[-1])
        depth[inside] += channel.gain * charge * np.interp(since[inside], channel.pulse_time, channel.pulse_shape)
    return digitize(channel.baseline - depth + output_noise(channel, count, rng))


def linear_amplitudes(samples, baseline, arrivals, return_model, window=MWD_WINDOW, average=MWD_AVERAGE):
    """Heights of the deconvolved steps, read at the middle of each trapezoid's flat top."""
    reading = reading_index(arrivals, window, average)
    if np.any(reading >= len(samples)):
        raise MeasurementError("a pulse lies too close to the end of the record to be read")
    return moving_window(baseline - samples, return_model, window, average)[reading]
