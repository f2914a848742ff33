"""Model bench: block simulations at one corner and sample, then the model's figures.

Run from the project root as ``python3 -m fagre.model_bench``, by signoff with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD set.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from fagre import measure, model, post
from fagre.measure import MEV_CHARGE, MeasurementError
from fagre.waveform import column, read_table

PULSE_SHARE = 0.2
PULSE_AT = 1e-6
EDGE_AT = 0.1e-6
GAIN_FREQUENCY = 1e6
NYQUIST = 0.5 / model.SAMPLE_PERIOD
AGREEMENT_ENERGY = 100
RAMP_WINDOW = (0.8e-6, 0.2e-6)
NUMBER = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
DECKS = ("loop", "sink", "tail", "detector", "event")
IDLE_NODE = "idle"
IDLE_REFERENCE = "v(xdut.xdetector.idle)"
REPLICA_REFERENCE = "v(xdut.vbl)"


def read_values(path, names):
    """Values printed as ``name = number``, one a line."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = NUMBER.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return values


def read_spectrum(path, column):
    """Density spectrum from a noise table in units per root hertz, squared."""
    table = read_table(path, ("frequency", column))
    frequency, density = table["frequency"], table[column] ** 2
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise MeasurementError(f"{path} is not a rising, positive spectrum")
    return model.Spectrum(frequency, density)


def has_node(netlist, cell, node):
    """Whether a subcircuit of a netlist's text has a device on a node of that name."""
    inside, lines = False, []
    for line in netlist.splitlines():
        words = line.split("$", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("+") and lines:
            lines[-1] += [word for word in [keyword[1:], *words[1:]] if word]
        elif inside:
            lines.append(words)
    return any(node in (word.lower() for word in words[1:] if "=" not in word) for words in lines)


def release_reference(netlist_path):
    """The node that the release is read against: the held idle level once the detector has one, vbl until then."""
    try:
        with open(netlist_path) as handle:
            netlist = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read the netlist {netlist_path}: {error}") from error
    if ".subckt saturation_detector" not in netlist.lower():
        raise MeasurementError(f"{netlist_path} holds no saturation_detector")
    return IDLE_REFERENCE if has_node(netlist, "saturation_detector", IDLE_NODE) else REPLICA_REFERENCE


def simulate(name, folder, header, netlist, root, range_mev, params=()):
    """Write one deck from benches/model in a range and run it in folder; any failure raises.

    The range goes in after the deck's own default, which it must override, and the deck
    must write it back.
    """
    with open(os.path.join(root, "benches", "model", f"{name}.spice")) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.rstrip()
    if not body.lower().endswith("\n.end"):
        raise MeasurementError(f"the {name} deck does not close with .end")
    lines = [title, f".include {header}", f".include {netlist}"]
    for key, value in params:
        lines += [f".param {key}={value:.9g}", f".csparam {key}={value:.9g}"]
    control = f".control\nset release_reference = \"{release_reference(netlist)}\""
    lines.append(body[: -len(".end")].replace("$ROOT", root).replace(".control", control, 1))
    lines += [f".param range_mev={range_mev}", ".end"]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env={**os.environ, "ROOT": root})
    with open(log) as handle:
        errors = [line.strip() for line in handle if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed on the {name} deck: {errors[:1] or result.returncode}")
    written = post.read_range_file(os.path.join(folder, f"{name}_range.txt"))
    if written != range_mev:
        raise MeasurementError(f"the {name} deck ran in the {written} MeV range, not {range_mev}")


# parameters from each block simulation

def loop_parameters(folder):
    point = read_values(os.path.join(folder, "operating_point.txt"), ("baseline_v", "reference_v", "input_v"))
    table = read_table(os.path.join(folder, "transimpedance.txt"), ("frequency", "vr(out)", "vi(out)"))
    frequency = table["frequency"]
    charge_gain = np.hypot(table["vr(out)"], table["vi(out)"]) * 2 * math.pi * frequency
    gain = float(np.exp(np.interp(math.log(GAIN_FREQUENCY), np.log(frequency), np.log(charge_gain))))
    above = np.nonzero((frequency > GAIN_FREQUENCY) & (charge_gain < gain / math.sqrt(2)))[0]
    if gain <= 0 or len(above) == 0:
        raise MeasurementError("the closed loop has no charge gain or no band edge")
    k = above[0]
    bandwidth = float(np.exp(np.interp(
        math.log(gain / math.sqrt(2)), np.log(charge_gain[[k, k - 1]]), np.log(frequency[[k, k - 1]]))))
    noise = read_spectrum(os.path.join(folder, "output_noise.txt"), "onoise_spectrum")
    return point, gain, bandwidth, noise


def pulse_parameters(folder, gain, range_mev):
    """Linear pulse per unit of its ideal height, from the arrival on, and the slew rate of one of the range."""
    table = read_table(os.path.join(folder, "return.txt"), ("time", "v(out)"))
    time, out = table["time"], table["v(out)"]
    baseline = np.interp(PULSE_AT - 10e-9, time, out)
    after = time >= PULSE_AT
    shape = (baseline - out[after]) / (gain * PULSE_SHARE * range_mev * MEV_CHARGE)
    if shape.max() < 0.5:
        raise MeasurementError("the pulse of a fifth of the range is less than half its ideal height")

    edge = read_table(os.path.join(folder, "edge.txt"), ("time", "v(out)"))
    grid = np.arange(EDGE_AT, EDGE_AT + 100e-9, 1e-9)
    fall = -np.diff(np.interp(grid, edge["time"], edge["v(out)"])) / 1e-9
    if fall.max() <= 0:
        raise MeasurementError("the pulse of the range does not fall")
    return time[after] - PULSE_AT, shape, float(fall.max())


def sink_parameters(folder):
    current = read_values(os.path.join(folder, "sink_current.txt"), ("sink_current_a",))["sink_current_a"]
    if current <= 0:
        raise MeasurementError("the sink does not drain the input")
    return current, read_spectrum(os.path.join(folder, "sink_noise.txt"), "onoise_spectrum")


def _reset_edges(path, vdd, driven="v(out)", *others):
    table = read_table(path, ("time", driven, "v(reset)", *others))
    return (table, *measure.logic_edges(table["time"], table["v(reset)"], vdd))


def detector_parameters(folder, vdd, reference):
    """Trigger and release levels below the release's reference, and the delay of each from out's crossing."""
    table, rises, _ = _reset_edges(os.path.join(folder, "trigger_level.txt"), vdd, "v(probe)", reference)
    if len(rises) == 0:
        raise MeasurementError("the detector never triggered on the slow fall")
    trigger = float(np.interp(rises[0], table["time"], table["v(probe)"]))
    trigger_offset = float(np.interp(rises[0], table["time"], table[reference])) - trigger

    table, rises, _ = _reset_edges(os.path.join(folder, "trigger_delay.txt"), vdd, "v(probe)")
    crossing = measure.crossings(table["time"], table["v(probe)"], trigger, rising=False)
    if len(rises) == 0 or len(crossing) == 0:
        raise MeasurementError("the detector did not trigger on the fast fall")
    trigger_delay = rises[0] - crossing[0]

    table, _, falls = _reset_edges(os.path.join(folder, "release_level.txt"), vdd, "v(probe)", reference)
    if len(falls) == 0:
        raise MeasurementError("the detector never released on the slow climb")
    release = float(np.interp(falls[-1], table["time"], table["v(probe)"]))
    release_offset = float(np.interp(falls[-1], table["time"], table[reference])) - release

    table, _, falls = _reset_edges(os.path.join(folder, "release_delay.txt"), vdd, "v(probe)")
    crossing = measure.crossings(table["time"], table["v(probe)"], release, rising=True)
    if len(falls) == 0 or len(crossing) == 0:
        raise MeasurementError("the detector did not release on the sink's ramp")
    return trigger_offset, trigger_delay, release_offset, falls[-1] - crossing[-1]


def event_duration(folder, vdd):
    """Reset duration, lowest out and the sink's mean current over the ramp, whole channel, 100 MeV."""
    table, rises, falls = _reset_edges(os.path.join(folder, "event.txt"), vdd)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasurementError(f"expected one complete reset, saw {len(rises)} rises and {len(falls)} falls")
    start, stop = falls[0] - RAMP_WINDOW[0], falls[0] - RAMP_WINDOW[1]
    current = measure.charge(table["time"], column(table, post.SWITCH_CURRENT), start, stop)
    return falls[0] - rises[0], float(table["v(out)"].min()), current / (stop - start)


# the bench

def build_channel(folder, header, netlist, root, vdd, range_mev):
    simulate("loop", folder, header, netlist, root, range_mev)
    point, gain, bandwidth, noise = loop_parameters(folder)

    simulate("sink", folder, header, netlist, root, range_mev, [("input_level", point["input_v"])])
    sink_current, sink_noise = sink_parameters(folder)

    simulate("tail", folder, header, netlist, root, range_mev)
    pulse_time, pulse_shape, slew_rate = pulse_parameters(folder, gain, range_mev)

    ramp_rate = (sink_current - model.LEAKAGE) * gain
    simulate("detector", folder, header, netlist, root, range_mev, [
        ("baseline", point["baseline_v"]), ("fall_fast", slew_rate), ("climb_fast", ramp_rate)])
    trigger_offset, trigger_delay, release_offset, release_delay = detector_parameters(
        folder, vdd, release_reference(netlist))

    simulate("event", folder, header, netlist, root, range_mev)
    duration, floor, drained = event_duration(folder, vdd)

    channel = model.Channel(
        baseline=point["baseline_v"], gain=gain, bandwidth=bandwidth, slew_rate=slew_rate, floor=floor,
        output_noise=noise, pulse_time=pulse_time, pulse_shape=pulse_shape,
        trigger_level=point["reference_v"] - trigger_offset, trigger_delay=trigger_delay,
        release_level=point["reference_v"] - release_offset, release_delay=release_delay,
        sink_current=sink_current, sink_noise=sink_noise, range_mev=range_mev)
    return channel, duration, drained


def figures(channel, duration, drained, seed):
    predicted = model.reset_duration(channel, AGREEMENT_ENERGY)
    widths, scale, slope = model.line_widths(channel, np.random.default_rng(seed))
    band = channel.output_noise.frequency <= NYQUIST
    output_rms = math.sqrt(np.trapezoid(channel.output_noise.density[band], channel.output_noise.frequency[band]))
    result = {
        "range_mev": channel.range_mev,
        "fwhm_pct": model.worst(widths)[1],
        "agreement_pct": 100 * abs(predicted - duration) / duration,
        "duration_model_us": predicted * 1e6,
        "duration_transistors_us": duration * 1e6,
        "feedback_pf": channel.feedback * 1e12,
        "bandwidth_mhz": channel.bandwidth * 1e-6,
        "slew_v_per_us": channel.slew_rate * 1e-6,
        "sink_current_ua": channel.sink_current * 1e6,
        "sink_current_in_channel_ua": drained * 1e6,
        "sink_noise_1khz_pa": math.sqrt(channel.sink_noise.at(1e3)) * 1e12,
        "sink_noise_1mhz_pa": math.sqrt(channel.sink_noise.at(1e6)) * 1e12,
        "output_noise_mv": output_rms * 1e3,
        "trigger_depth_v": channel.baseline - channel.trigger_level,
        "trigger_delay_ns": channel.trigger_delay * 1e9,
        "release_depth_mv": (channel.baseline - channel.release_level) * 1e3,
        "release_delay_ns": channel.release_delay * 1e9,
        "ramp_v_per_us": channel.ramp_rate * 1e-6,
        "fitted_ramp_v_per_us": slope * 1e-6,
        "energy_scale_mv_per_mev": scale * 1e3,
    }
    for energy, width in widths.items():
        result[f"fwhm_{energy}_pct"] = width
    return result


def save_channel(channel, path):
    """Parameters of the run, for the records and plots made outside CI."""
    data = {}
    for name, value in vars(channel).items():
        if isinstance(value, model.Spectrum):
            value = {"frequency": value.frequency.tolist(), "density": value.density.tolist()}
        elif isinstance(value, np.ndarray):
            value = value.tolist()
        data[name] = value
    with open(path, "w") as handle:
        json.dump(data, handle)


def load_channel(path):
    """A channel saved by save_channel."""
    try:
        with open(path) as handle:
            data = json.load(handle)
        fields = {}
        for name, value in data.items():
            if isinstance(value, dict):
                value = model.Spectrum(np.array(value["frequency"]), np.array(value["density"]))
            elif isinstance(value, list):
                value = np.array(value)
            fields[name] = value
        return model.Channel(**fields)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"cannot read the channel in {path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 0))
    parser.add_argument("--range-mev", default=os.environ.get("SIGNOFF_RANGE_MEV") or str(post.DEFAULT_RANGE))
    args = parser.parse_args(argv)
    if not (args.folder and args.header and args.netlist) or args.vdd is None:
        parser.error("the run folder, header, netlist and vdd come from the SIGNOFF_ variables or the options")
    root = os.path.abspath(os.path.dirname(os.path.dirname(__file__)))
    try:
        try:
            range_mev = post.range_of(float(args.range_mev), "the range option")
        except ValueError as error:
            raise MeasurementError(f"the range {args.range_mev!r} is not a number") from error
        channel, duration, drained = build_channel(
            args.folder, args.header, args.netlist, root, float(args.vdd), range_mev)
        save_channel(channel, os.path.join(args.folder, "channel.json"))
        result = figures(channel, duration, drained, args.seed)
        result["release_on_idle"] = int(release_reference(args.netlist) == IDLE_REFERENCE)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
