"""Records made through the model outside CI, from the channel that one model run saved.

``python3 -m fagre.records spectrum|linearity|rate CHANNEL_JSON OUTPUT_CSV``
"""

import argparse
import csv
import sys

import numpy as np
from scipy import signal

from fagre import model
from fagre.measure import MEV_CHARGE, MeasurementError
from fagre.model_bench import load_channel

LINEAR_LINES = (0.5, 1, 2.5, 5, 10, 15, 20, 25)
RESET_LINES = (30, 50, 75, 100, 150, 200, 250)
SPECTRUM_EVENTS = 200
LINEAR_ARRIVAL = 10e-6
LINEAR_RECORD = 2000
SEED = 7
RATES = (1e3, 5e3)
RATE_ENERGY = 5
RATE_EVENTS = 600
RATE_MINIMUM = 500
RATE_SPAN = 1.5e-3
RATE_PIECE = 1 << 22
TAIL_LEFT = 1e-5
IDLE_RECORD = 1 << 20


def resets(channel, energy):
    edge = model.front_edge(channel, energy * MEV_CHARGE)
    return bool(np.any(edge[1] >= channel.baseline - channel.trigger_level))


def linear_heights(channel, energy, count, rng, return_model, baseline=None):
    """Deconvolved heights of isolated pulses, against each record's own baseline unless one is given."""
    heights = []
    for _ in range(count):
        arrival = LINEAR_ARRIVAL + rng.uniform(0, model.SAMPLE_PERIOD)
        record = model.linear_record(channel, [arrival], [energy * MEV_CHARGE], LINEAR_RECORD, rng)
        level = model.baseline_estimate(record) if baseline is None else baseline
        heights.append(model.linear_amplitudes(record, level, [arrival], return_model)[0])
    return np.array(heights)


def reset_depths(channel, energy, count, rng):
    upper, lower = model.fit_window(channel)
    trigger_depth = channel.baseline - channel.trigger_level
    return np.array([model.triangle_depth(record, trigger_depth, channel.ramp_rate, upper, lower)
                     for record in model.reset_line(channel, energy, count, rng)])


def calibrated(energies, readings):
    """Readings turned into energy by the straight line through each range's line means."""
    means = [np.mean(reading) for reading in readings]
    slope, offset = np.polyfit(energies, means, 1)
    return [(np.asarray(reading) - offset) / slope for reading in readings]


def spectrum(channel, rng):
    """Mean and FWHM of each line from 0.5 to 250 MeV, linear pulses by deconvolution, resets by the ramp fit."""
    return_model = model.fit_return(*channel.return_after_peak())
    rows = []
    for energies, readings, method in (
        (LINEAR_LINES, [linear_heights(channel, e, SPECTRUM_EVENTS, rng, return_model) for e in LINEAR_LINES],
         "moving-window deconvolution"),
        (RESET_LINES, [reset_depths(channel, e, SPECTRUM_EVENTS, rng) for e in RESET_LINES], "ramp fit"),
    ):
        for energy, values in zip(energies, calibrated(energies, readings)):
            width = model.fwhm(values)
            rows.append({"energy_mev": energy, "method": method, "mean_mev": f"{np.mean(values):.5f}",
                         "fwhm_kev": f"{1e3 * width:.2f}", "fwhm_pct": f"{100 * width / energy:.4f}"})
    return rows


def linearity(channel):
    """Noise-free reconstruction at 1 MeV steps, with residuals from a straight line over each range."""
    quiet = model.Channel(**{**vars(channel),
                             "output_noise": model.Spectrum(np.array([1.0, 1e9]), np.array([1e-40, 1e-40])),
                             "sink_noise": model.Spectrum(np.array([1.0, 1e9]), np.array([1e-50, 1e-50]))})
    return_model = model.fit_return(*channel.return_after_peak())
    rng = np.random.default_rng(SEED)
    linear, over = [], []
    for energy in range(1, 251):
        if resets(quiet, energy):
            over.append((energy, reset_depths(quiet, energy, 1, rng)[0]))
        else:
            linear.append((energy, linear_heights(quiet, energy, 1, rng, return_model)[0]))
    rows = []
    for method, points in (("moving-window deconvolution", linear), ("ramp fit", over)):
        if len(points) < 3:
            raise MeasurementError(f"fewer than three points read by {method}")
        energies, readings = np.array(points).T
        slope, offset = np.polyfit(energies, readings, 1)
        for energy, reading in points:
            residual = (reading - (slope * energy + offset)) / slope
            rows.append({"energy_mev": int(energy), "method": method, "reading_v": f"{reading:.7f}",
                         "residual_kev": f"{1e3 * residual:.3f}", "residual_pct": f"{100 * residual / energy:.5f}"})
    return rows


# linear pulses at rate

def followed_pulse(channel, return_model, span=RATE_SPAN):
    """The linear pulse from its arrival to span, along the fitted return beyond the simulated one.

    The tail testbench stops while the return is still about 1% off, and a pulse cut there
    would leave a step in every later reading. The fit takes over at the end, and its
    mismatch there dies away with the slowest mode, so the pulse stays continuous.
    """
    time, shape = channel.pulse_time, channel.pulse_shape
    peak = int(np.argmax(shape))
    if span <= time[-1]:
        inside = time <= span
        return time[inside], shape[inside]
    beyond = np.append(np.arange(time[-1], span, model.RETURN_STEP)[1:], span)
    fitted = shape[peak] * return_model.shape(np.append(time[-1], beyond) - time[peak])
    slowest = np.max(return_model.pole.real)
    tail = fitted[1:] + (shape[-1] - fitted[0]) * np.exp(slowest * (beyond - time[-1]))
    if abs(tail[-1]) > TAIL_LEFT * shape[peak]:
        raise MeasurementError(f"the return is still {abs(tail[-1]) / shape[peak]:.1e} of its peak "
                               f"{span * 1e3:g} ms after the pulse")
    return np.concatenate((time, beyond)), np.concatenate((shape, tail))


def fitted_return(channel):
    """The return model of the channel's own pulse, which must be a finite pulse on rising times."""
    try:
        time = np.asarray(channel.pulse_time, dtype=float)
        shape = np.asarray(channel.pulse_shape, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the channel's pulse return is not numeric: {error}") from error
    if (time.ndim != 1 or time.shape != shape.shape or len(time) < 2 or not np.all(np.isfinite(time))
            or not np.all(np.isfinite(shape)) or np.any(np.diff(time) <= 0)):
        raise MeasurementError("the channel holds no usable pulse return")
    return model.fit_return(*channel.return_after_peak())


def piled_up(arrivals, readings, window=model.MWD_WINDOW, average=model.MWD_AVERAGE):
    """For each reading, whether another pulse arrives within the samples that it spans."""
    reach = (window + average) * model.SAMPLE_PERIOD
    times = np.asarray(readings) * model.SAMPLE_PERIOD
    first = np.searchsorted(arrivals, times - reach, side="right")
    last = np.searchsorted(arrivals, times, side="right")
    return last - first > 1


def rate_readings(channel, rate, expected, rng, baseline, return_model=None, piece=RATE_PIECE):
    """Deconvolved heights of 5 MeV linear pulses at Poisson times, read from one long record.

    The record lasts expected / rate and starts on an idle channel. It is built and read in
    pieces of piece samples, with the filter's state, the staircase's level and the
    trapezoid's history carried across, so a piece boundary cuts no reading. The pulses
    follow the channel's own return, and return_model, if given, reads them instead.
    Returns the heights, the number of pulses whose reading lies past the record's end and,
    for each height, whether another pulse arrived within its reading.
    """
    if not (np.isfinite(rate) and rate > 0):
        raise MeasurementError(f"the rate must be a positive number of pulses a second, not {rate}")
    if not expected > 0:
        raise MeasurementError("a record at rate needs a positive number of pulses")
    window, average = model.MWD_WINDOW, model.MWD_AVERAGE
    own = fitted_return(channel)
    pulse_time, pulse_shape = followed_pulse(channel, own)
    reading_model = own if return_model is None else return_model

    # poisson arrivals over the record
    duration = expected / rate
    count = int(round(duration / model.SAMPLE_PERIOD))
    arrivals = np.cumsum(rng.exponential(1 / rate, int(2 * expected) + 100))
    if arrivals[-1] < duration:
        raise MeasurementError("too few arrivals were drawn to fill the record")
    arrivals = arrivals[arrivals < duration]
    readings = model.reading_index(arrivals, window, average)
    read = readings[readings < count]

    sections = model.inverse_return(reading_model)
    state = np.zeros((len(sections), 2))
    level = 0.0
    history = np.zeros(window + average - 1)
    height = channel.gain * RATE_ENERGY * MEV_CHARGE
    heights = np.empty(len(read))
    for start in range(0, count, piece):
        stop = min(start + piece, count)

        # out over this piece, tails of earlier pieces included
        depth = np.zeros(stop - start)
        first_time, last_time = start * model.SAMPLE_PERIOD, (stop - 1) * model.SAMPLE_PERIOD
        for arrival in arrivals[(arrivals <= last_time) & (arrivals + pulse_time[-1] >= first_time)]:
            first = max(start, int(np.ceil(arrival / model.SAMPLE_PERIOD)))
            last = min(stop, int((arrival + pulse_time[-1]) / model.SAMPLE_PERIOD) + 1)
            since = np.arange(first, last) * model.SAMPLE_PERIOD - arrival
            depth[first - start : last - start] += height * np.interp(since, pulse_time, pulse_shape)
        samples = model.digitize(channel.baseline - depth + model.output_noise(channel, stop - start, rng))

        # deconvolution and trapezoid, continued from the piece before
        steps, state = signal.sosfilt(sections, baseline - samples, zi=state)
        staircase = level + np.cumsum(steps)
        level = staircase[-1]
        joined = np.concatenate((history, staircase))
        flat = model.trapezoid(joined, window, average)[len(history):]
        history = joined[-len(history):]

        inside = (read >= start) & (read < stop)
        heights[inside] = flat[read[inside] - start]
    return heights, len(readings) - len(read), piled_up(arrivals, read, window, average)


def idle_baseline(channel, rng):
    """Mean of a digitized record without pulses."""
    return float(np.mean(model.digitize(channel.baseline + model.output_noise(channel, IDLE_RECORD, rng))))


def rate_line(channel, rng, rates=RATES, expected=RATE_EVENTS):
    """Shift and FWHM of the 5 MeV line at each rate against isolated pulses, all against the idle baseline.

    The figures are given over every read pulse and over the pulses that no other pulse
    joined within their reading, with the standard error of the latter's shift.
    """
    return_model = fitted_return(channel)
    baseline = idle_baseline(channel, rng)
    isolated = linear_heights(channel, RATE_ENERGY, expected, rng, return_model, baseline)
    reference = np.mean(isolated)
    if not reference > 0:
        raise MeasurementError("the isolated pulses read no height")
    lines = [("isolated", isolated, 0, np.zeros(len(isolated), dtype=bool))]
    for rate in rates:
        lines.append((f"{rate:g}", *rate_readings(channel, rate, expected, rng, baseline, return_model)))

    rows = []
    single = RATE_ENERGY * isolated / reference
    for name, heights, dropped, piled in lines:
        if len(heights) < RATE_MINIMUM:
            raise MeasurementError(f"only {len(heights)} pulses were read at {name} Hz")
        energy = RATE_ENERGY * heights / reference
        alone = energy[~piled]
        row = {"rate_hz": name, "events": len(energy), "dropped": dropped, "piled_up": int(np.sum(piled))}
        for prefix, values in (("", energy), ("alone_", alone)):
            shift, width = np.mean(values) - RATE_ENERGY, model.fwhm(values)
            row.update({f"{prefix}shift_kev": figure(1e3 * shift, 3),
                        f"{prefix}shift_pct": figure(100 * shift / RATE_ENERGY, 4),
                        f"{prefix}fwhm_kev": figure(1e3 * width, 3),
                        f"{prefix}fwhm_pct": figure(100 * width / RATE_ENERGY, 4)})
        error = np.sqrt(np.var(alone, ddof=1) / len(alone) + np.var(single, ddof=1) / len(single))
        row["alone_shift_error_kev"] = "" if name == "isolated" else figure(1e3 * error, 3)
        rows.append(row)
    return rows


def figure(value, digits):
    """value printed with digits decimals, without a negative zero."""
    return f"{round(float(value), digits) + 0.0:.{digits}f}"


RECORDS = {
    "spectrum": lambda channel: spectrum(channel, np.random.default_rng(SEED)),
    "linearity": linearity,
    "rate": lambda channel: rate_line(channel, np.random.default_rng(SEED)),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=tuple(RECORDS))
    parser.add_argument("channel")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        channel = load_channel(args.channel)
        rows = RECORDS[args.record](channel)
    except MeasurementError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
