"""Datasheet plots from one run folder of ``signoff sim`` (tail, reset, noise and model benches at one corner).

``python3 -m fagre.plots RUN_FOLDER CORNER OUTPUT_FOLDER``
"""

import argparse
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from fagre import model, post
from fagre.measure import MEV_CHARGE, MeasurementError
from fagre.model_bench import load_channel, read_values
from fagre.waveform import read_table

SIZE = (6.4, 3.6)
DPI = 90
LINE_EVENTS = 500
SEED = 11


def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise MeasurementError(f"no {bench} run at {corner} in {run}")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def pulse(run, corner, path):
    folder = bench_folder(run, "tail", corner)
    figure, axes = plt.subplots(figsize=SIZE)
    for energy in post.TAIL_ENERGIES:
        table = read_table(os.path.join(folder, f"tail_{energy}.txt"), ("time", "v(out)"))
        time, out = table["time"], table["v(out)"]
        baseline = np.interp(post.TAIL_START - 10e-9, time, out)
        height = baseline - out.min()
        axes.plot((time - post.TAIL_START) * 1e6, 100 * (baseline - out) / height, label=f"{energy} MeV")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlim(-10, 300)
    axes.set_xlabel("time after the charge (us)")
    axes.set_ylabel("baseline minus out (% of height)")
    axes.legend()
    save(figure, path)


def reset_fit(run, corner, path):
    """The 250 MeV reset on transistors, its 100 MHz samples and the model's ramp fit back to the tip."""
    table = read_table(os.path.join(bench_folder(run, "reset", corner), "reset_250.txt"), post.RESET_COLUMNS)
    channel = load_channel(os.path.join(bench_folder(run, "model", corner), "channel.json"))
    alone = table["time"] < post.after_arrival(table)
    table = {name: values[alone] for name, values in table.items()}
    time, out = table["time"], table["v(out)"]
    start = post.CHARGE_START - model.PRETRIGGER
    sample_time = start + np.arange(int((time[-1] - start) / model.SAMPLE_PERIOD)) * model.SAMPLE_PERIOD
    samples = model.digitize(np.interp(sample_time, time, out))
    upper, lower = model.fit_window(channel)
    baseline = model.baseline_estimate(samples)
    trigger_depth = channel.baseline - channel.trigger_level
    crossing = model.trigger_time(samples, baseline - trigger_depth) + start
    points = model.ramp_points(samples, baseline, upper, lower)
    slope = model.ramp_slope(samples, baseline, upper, lower)
    depth = model.triangle_depth(samples, trigger_depth, slope, upper, lower)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time * 1e6, out, color="black", linewidth=0.8, label="out, transistors")
    axes.plot(sample_time[points] * 1e6, samples[points], ".", markersize=2, label="samples in the fit")
    line = np.array([crossing, sample_time[points[-1]]])
    axes.plot(line * 1e6, baseline - depth + slope * (line - crossing), "--", label="ramp fit")
    axes.plot(crossing * 1e6, baseline - depth, "v", label=f"tip, {depth:.3f} V below the baseline")
    axes.plot(time * 1e6, table["v(reset)"] * 0.2, color="grey", linewidth=0.6, label="reset (scaled)")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out (V)")
    axes.legend(fontsize=7, loc="lower right")
    save(figure, path)


def reset_line(run, corner, path):
    values = read_values(os.path.join(bench_folder(run, "reset", corner), "post.log"), ())
    energies = np.array([float(e) for e in post.RESET_ENERGIES])
    durations = np.array([values[f"duration_{e}_us"] for e in post.RESET_ENERGIES])
    slope, offset = np.polyfit(energies, durations, 1)
    residual = 100 * (durations - (slope * energies + offset)) / slope / energies
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    top.plot(energies, durations, "o")
    top.plot(energies, slope * energies + offset, linewidth=0.8)
    top.set_ylabel("reset duration (us)")
    bottom.bar(energies, residual, width=6)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("residual (% of energy)")
    bottom.set_xlabel("energy (MeV)")
    save(figure, path)


def noise(run, corner, path):
    channel = load_channel(os.path.join(bench_folder(run, "model", corner), "channel.json"))
    values = read_values(os.path.join(bench_folder(run, "noise", corner), "post.log"), ())
    blocks = {}
    for name, value in values.items():
        match = re.match(r"noise_x([a-z]+)_", name)
        if match:
            blocks[match.group(1)] = math.hypot(blocks.get(match.group(1), 0.0), value)
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]),
                                         gridspec_kw={"width_ratios": [2, 1]})
    spectrum = channel.output_noise
    left.loglog(spectrum.frequency, np.sqrt(spectrum.density) * 1e9)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("noise at out (nV per root Hz)")
    names = sorted(blocks, key=blocks.get, reverse=True)
    right.barh(names, [blocks[name] for name in names])
    right.invert_yaxis()
    right.set_xlabel("ENC share (e-)")
    save(figure, path)


def model_lines(run, corner, path):
    channel = load_channel(os.path.join(bench_folder(run, "model", corner), "channel.json"))
    rng = np.random.default_rng(SEED)
    upper, lower = model.fit_window(channel)
    trigger_depth = channel.baseline - channel.trigger_level
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for side, energy in zip(axes, (50, 250)):
        depths = np.array([model.triangle_depth(record, trigger_depth, channel.ramp_rate, upper, lower)
                           for record in model.reset_line(channel, energy, LINE_EVENTS, rng)])
        energies = depths / (channel.gain * MEV_CHARGE)
        offset = 1e3 * (energies - energies.mean())
        width = 1e3 * model.fwhm(energies)
        side.hist(offset, bins=30)
        side.set_title(f"{energy} MeV, FWHM {width:.1f} keV ({0.1 * width / energy:.4f}%)", fontsize=9)
        side.set_xlabel("energy minus mean (keV)")
    axes[0].set_ylabel("events")
    save(figure, path)


PLOTS = {
    "pulse": pulse,
    "reset_fit": reset_fit,
    "reset_line": reset_line,
    "noise": noise,
    "model_lines": model_lines,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run")
    parser.add_argument("corner")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        for name, plot in PLOTS.items():
            plot(args.run, args.corner, os.path.join(args.output, f"{name}.png"))
    except (MeasurementError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
