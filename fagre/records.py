"""Records made through the model outside CI, from the channel that one model run saved.

``python3 -m fagre.records spectrum|linearity CHANNEL_JSON OUTPUT_CSV``
"""

import argparse
import csv
import sys

import numpy as np

from fagre import model
from fagre.measure import MEV_CHARGE, MeasurementError
from fagre.model_bench import load_channel

LINEAR_LINES = (0.5, 1, 2.5, 5, 10, 15, 20, 25)
RESET_LINES = (30, 50, 75, 100, 150, 200, 250)
SPECTRUM_EVENTS = 200
LINEAR_ARRIVAL = 10e-6
LINEAR_RECORD = 2000
SEED = 7


def resets(channel, energy):
    edge = model.front_edge(channel, energy * MEV_CHARGE)
    return bool(np.any(edge[1] >= channel.baseline - channel.trigger_level))


def linear_heights(channel, energy, count, rng, return_model):
    heights = []
    for _ in range(count):
        arrival = LINEAR_ARRIVAL + rng.uniform(0, model.SAMPLE_PERIOD)
        record = model.linear_record(channel, [arrival], [energy * MEV_CHARGE], LINEAR_RECORD, rng)
        baseline = model.baseline_estimate(record)
        heights.append(model.linear_amplitudes(record, baseline, [arrival], return_model)[0])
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=("spectrum", "linearity"))
    parser.add_argument("channel")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        channel = load_channel(args.channel)
        rows = spectrum(channel, np.random.default_rng(SEED)) if args.record == "spectrum" else linearity(channel)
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
