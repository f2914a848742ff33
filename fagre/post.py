"""Figures of the FAGRE testbenches from the tables that each run writes.

Run from the project root as ``python3 -m fagre.post BENCH``; the run folder is
$SIGNOFF_DIR (or --folder) and the figures are printed as ``name = value``.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

from fagre import measure
from fagre.measure import MEV_CHARGE, ELECTRON, MeasurementError
from fagre.waveform import column, read_table

SHAPING_TIME = 1e-6
LEAKAGE = 3e-9
RANGES = (8, 16, 25, 40)
DEFAULT_RANGE = 25
RANGE_FILE = "range.txt"
LINEARITY_SHARES = (0.02, 0.04, 0.1, 0.2, 0.4, 0.6, 0.8, 1)
TAIL_SHARES = (0.2, 1)
RESET_LINES = {
    8: (9.6, 24, 40, 61, 80),
    16: (19.2, 48, 80, 122, 160),
    25: (30, 75, 125, 190, 250),
    40: (48, 100, 150, 200, 250),
}
CHANNEL_LINEAR_SHARE = 0.2
CHANNEL_OVER_RANGE = (4, 10)
CHANNEL_TOP = 250
CHANNEL_LONGEST_RESET = 41e-9
REFERENCE_STEP_AT = 5e-6
DETECTOR_STEPS = {"reference": "v(xdut.xdetector.v0)", "string": "v(xdut.xdetector.foot)"}
RESTORE_COLUMNS = ("time", "v(xdut.div)", "v(xdut.xdetector.level)", "v(reset)")
TAIL_START = 5e-6
RETURN_TOLERANCE = 0.01
CHARGE_START = 1e-6
TRIGGER_START = 0.2e-6
DETECTOR_CAPACITANCE = 4e-12
MF_CHARGE_ENERGIES = ("30", "75")
RESET_COLUMNS = ("time", "v(out)", "v(in)", "v(reset)", "v(xdut.amp_out)", "v(xdut.xcsa.mf_gate)")
MF_CURRENT = ".xmf.msky130_fd_pr__nfet_05v0_nvt[id]"
SWITCH_CURRENT = ".xsw.msky130_fd_pr__nfet_g5v0d10v5[id]"
RAMP_WINDOW = (0.8e-6, 0.2e-6)
SETTLE_AFTER_RELEASE = 100e-9
OFFSET_AFTER_RELEASE = 10e-6
AFTER_GAP_MAX = 12e-6
AFTER_CURRENT = "@icharge_after[current]"
RAMP_CURRENT = "@iramp[current]"
WALK_CURRENT = "@iwalk[current]"
WALK_ABOVE_SHARE = 0.1
WALK_FULL = 250
PULSE_LENGTH = 6e-9
AMPLITUDE_DELAY = 100e-9
AMPLITUDE_TOLERANCE = 0.01
RANGE_CODES = {8: (0, 0), 16: (0, 1), 25: (1, 0), 40: (1, 1)}
MODE_CHANGES = ("1", "2")
MODE_CHANGE_AT = 20e-6
MODE_FULL_AFTER = 0.85e-3
MODE_OVER_AFTER = 1e-3
SETTING = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def file_energy(energy):
    """An energy as ngspice writes it into a file name (printf's %g)."""
    return f"{energy:g}"


def figure_energy(energy):
    """An energy as it goes into a figure's name, with p for the decimal point."""
    return file_energy(energy).replace(".", "p")


# names of the default range, for the plots
TAIL_ENERGIES = tuple(file_energy(share * DEFAULT_RANGE) for share in TAIL_SHARES)
RESET_ENERGIES = tuple(file_energy(energy) for energy in RESET_LINES[DEFAULT_RANGE])


def _path(folder, name):
    return os.path.join(folder, name)


def read_settings(path, names):
    """Values that a deck wrote as ``name = number``, one a line, holding exactly names."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    values = {}
    for line in lines:
        match = SETTING.match(line)
        if not match:
            raise MeasurementError(f"{path} holds a garbled line: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise MeasurementError(f"{path} gives {name} as {text!r}, not a number") from error
        if name in values or name not in names or not math.isfinite(value):
            raise MeasurementError(f"{path} holds an unexpected or repeated {name}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return values


def range_of(value, source):
    """The linear range in MeV that a deck ran, which must be one of the four."""
    for range_mev in RANGES:
        if value == range_mev:
            return range_mev
    raise MeasurementError(f"{source} names a range of {value:g} MeV, not one of {', '.join(map(str, RANGES))}")


def read_range_file(path):
    """The linear range that a deck wrote into a one-line file."""
    return range_of(read_settings(path, ("range_mev",))["range_mev"], path)


def read_range(folder):
    return read_range_file(_path(folder, RANGE_FILE))


def noise(folder, vdd):
    totals = {}
    pattern = re.compile(r"^(\S+)\s*=\s*(\S+)$")
    try:
        with open(_path(folder, "noise_totals.txt")) as handle:
            for line in handle:
                match = pattern.match(line.strip())
                if match:
                    totals[match.group(1)] = float(match.group(2))
    except OSError as error:
        raise MeasurementError(f"no noise totals: {error}") from error
    if "onoise_total" not in totals:
        raise MeasurementError("noise totals lack onoise_total")

    shaped = read_table(_path(folder, "shaped.txt"), ("time", "v(shaped)"))
    time, value = shaped["time"], shaped["v(shaped)"]
    baseline = np.interp(2e-6 - 10e-9, time, value)
    peak = baseline - value[time > 2e-6].min()
    if peak <= 0:
        raise MeasurementError("the 1 fC step gave no shaped pulse")
    per_electron = 1e-15 / ELECTRON / peak

    enc = totals["onoise_total"] * per_electron
    shot = math.e * math.sqrt(LEAKAGE * SHAPING_TIME / (4 * ELECTRON))
    figures = {
        "range_mev": read_range(folder),
        "enc_e": enc,
        "enc_with_detector_e": math.hypot(enc, shot),
        "detector_shot_e": shot,
        "shaped_peak_uv_per_fc": peak * 1e6,
    }

    device = re.compile(r"^onoise_total\.m\.xdut\.(\S+?)\.msky130_fd_pr__[a-z0-9_]+$")
    contributions = {}
    unreadable = 0
    for name, value in totals.items():
        match = device.match(name)
        if not match:
            continue
        if not math.isfinite(value):
            unreadable += 1
            continue
        key = re.sub(r"(xmf|xr3)[0-9a-z]+$", r"\1", match.group(1)).replace(".", "_")
        contributions[key] = math.hypot(contributions.get(key, 0.0), value * per_electron)
    for key, value in sorted(contributions.items(), key=lambda item: -item[1]):
        if value >= 5:
            figures[f"noise_{key}_e"] = value
    figures["noise_devices_unreadable"] = unreadable
    return figures


def step(folder, vdd):
    range_mev = read_range(folder)
    table = read_table(_path(folder, "step.txt"), ("time", "v(out)"))
    rise, overshoot = measure.step_response(table["time"], table["v(out)"], CHARGE_START, CHARGE_START + 0.5e-6)
    return {"range_mev": range_mev, "rise_ns": rise * 1e9, "overshoot_pct": overshoot}


def linearity(folder, vdd):
    range_mev = read_range(folder)
    energies, amplitudes, resets = [], [], 0
    for share in LINEARITY_SHARES:
        energy = file_energy(share * range_mev)
        table = read_table(_path(folder, f"linearity_{energy}.txt"), ("time", "v(out)", "v(reset)"))
        time, out = table["time"], table["v(out)"]
        baseline = np.interp(CHARGE_START - 10e-9, time, out)
        settled = np.interp(CHARGE_START + PULSE_LENGTH + AMPLITUDE_DELAY, time, out)
        energies.append(float(energy))
        amplitudes.append(baseline - settled)
        if table["v(reset)"].max() > measure.logic_level(vdd):
            resets += 1
    figures = {"range_mev": range_mev, "gain_mv_per_mev": 1e3 * np.polyfit(energies, amplitudes, 1)[0],
               "linear_resets": resets}
    figures["inl_pct"] = 100.0 if resets else measure.best_fit_inl_pct(energies, amplitudes, range_mev)
    return figures


def _reset_event(time, reset, vdd, start, stop=None):
    """Edges of the one reset between start and stop, or None where no reset starts."""
    rises, falls = measure.logic_edges(time, reset, vdd, start, stop)
    if len(rises) == 0 and len(falls) == 0:
        return None
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasurementError(f"expected one complete reset, saw {len(rises)} rising and {len(falls)} falling edges")
    return rises[0], falls[0]


def after_arrival(table, energy):
    """Arrival of the second event in the highest energy's run, from its saved source current."""
    time, current = table["time"], column(table, AFTER_CURRENT)
    arrivals = measure.crossings(time, current, 0.01 * current.max(), rising=True)
    if current.max() <= 0 or len(arrivals) == 0:
        raise MeasurementError("the highest energy's run holds no second event")
    arrival = arrivals[0]
    carried = measure.charge(time, current, max(time[0], arrival - 10e-9), min(time[-1], arrival + 20e-9))
    if abs(carried / (energy * MEV_CHARGE) - 1) > 0.01:
        raise MeasurementError(f"the second event carries {carried / MEV_CHARGE:.3g} MeV, not {energy:g}")
    return arrival


def reset(folder, vdd):
    range_mev = read_range(folder)
    lines = RESET_LINES[range_mev]
    lowest, highest = lines[0], lines[-1]
    late = f"{figure_energy(lowest)}_after_{figure_energy(highest)}"
    figures, tables, edges, missing = {"range_mev": range_mev}, {}, {}, []
    for energy in lines:
        table = read_table(_path(folder, f"reset_{file_energy(energy)}.txt"), RESET_COLUMNS)
        tables[energy] = table
        stop = None
        if energy == highest:
            arrival = stop = after_arrival(table, lowest)
        event = _reset_event(table["time"], table["v(reset)"], vdd, CHARGE_START, stop)
        if event is None:
            missing.append(energy)
            figures[f"reset_missing_{figure_energy(energy)}"] = 1
            continue
        edges[energy] = event
        figures[f"duration_{figure_energy(energy)}_us"] = (event[1] - event[0]) * 1e6
        figures[f"trigger_delay_{figure_energy(energy)}_ns"] = (event[0] - CHARGE_START) * 1e9
    if highest in missing:
        raise MeasurementError(f"the {highest:g} MeV event started no reset")

    # second event after the highest energy's release
    table = tables[highest]
    time, out = table["time"], table["v(out)"]
    rise, fall = edges[highest]
    gap = arrival - fall
    if not OFFSET_AFTER_RELEASE < gap <= AFTER_GAP_MAX:
        raise MeasurementError(f"the second event arrives {gap * 1e6:.3g} us after the {highest:g} MeV release")
    figures[f"after_{figure_energy(highest)}_gap_us"] = gap * 1e6
    second = _reset_event(time, table["v(reset)"], vdd, arrival)
    if second is None:
        missing.append(late)
        figures[f"reset_missing_{late}"] = 1
    else:
        figures[f"duration_{late}_us"] = (second[1] - second[0]) * 1e6
        figures[f"trigger_delay_{late}_ns"] = (second[0] - arrival) * 1e9
        if lowest in edges:
            lone = edges[lowest][1] - edges[lowest][0]
            figures[f"after_{figure_energy(highest)}_deviation_pct"] = 100 * ((second[1] - second[0]) / lone - 1)
    figures["reset_missing_count"] = len(missing)
    if all(energy in edges for energy in lines):
        durations = [edges[energy][1] - edges[energy][0] for energy in lines]
        figures["residual_pct"] = measure.reset_residual_pct(list(lines), durations)

    # feedback capacitance from the last, linear part of the highest energy's ramp
    # The ramp's slope goes as one over the range, so its window shrinks with the range to
    # keep to the same span of out.
    baseline = np.interp(CHARGE_START - 10e-9, time, out)
    sink_current = column(table, SWITCH_CURRENT) - LEAKAGE
    early, late = (fall - edge * range_mev / DEFAULT_RANGE for edge in RAMP_WINDOW)
    feedback = measure.ramp_capacitance(time, table["v(in)"] - out, sink_current, early, late)
    figures["feedback_pf"] = feedback * 1e12

    balances = []
    for energy in edges:
        table = tables[energy]
        time, out, node = table["time"], table["v(out)"], table["v(in)"]
        before, after = CHARGE_START - 10e-9, edges[energy][1] + SETTLE_AFTER_RELEASE
        stored = feedback * (np.interp(after, time, node - out) - np.interp(before, time, node - out))
        stored += DETECTOR_CAPACITANCE * (np.interp(after, time, node) - np.interp(before, time, node))
        drained = measure.charge(time, column(table, SWITCH_CURRENT), before, after)
        imbalance = energy * MEV_CHARGE + LEAKAGE * (after - before) - drained - stored
        figures[f"charge_balance_{figure_energy(energy)}_fc"] = imbalance * 1e15
        balances.append(abs(imbalance) * 1e15)
    figures["charge_balance_fc"] = max(balances)

    # gate, offset and recovery after the largest event, ahead of the second event
    table = tables[highest]
    time, out = table["time"], table["v(out)"]
    boot = table["v(xdut.xcsa.mf_gate)"] - table["v(xdut.amp_out)"]
    figures["gate_shift_mv"] = 1e3 * abs(
        np.interp(fall + SETTLE_AFTER_RELEASE, time, boot) - np.interp(CHARGE_START - 10e-9, time, boot))
    figures["baseline_offset_mv"] = 1e3 * (np.interp(fall + OFFSET_AFTER_RELEASE, time, out) - baseline)
    linear_bottom = baseline - range_mev * MEV_CHARGE / feedback
    alone = time < arrival
    back = measure.crossings(time[alone], out[alone], linear_bottom, rising=True)
    if len(back) == 0 or out[alone][-1] < linear_bottom:
        raise MeasurementError("out never came back into the linear range")
    figures["recovery_us"] = (back[-1] - CHARGE_START) * 1e6

    return figures


def mf_charge(folder, vdd):
    figures = {}
    for energy in MF_CHARGE_ENERGIES:
        table = read_table(_path(folder, f"mf_charge_{energy}.txt"), ("time", "v(reset)"))
        rise, _ = measure.logic_edges(table["time"], table["v(reset)"], vdd, CHARGE_START)
        if len(rise) == 0:
            raise MeasurementError(f"the {energy} MeV event started no reset")
        current = column(table, MF_CURRENT)
        figures[f"mf_charge_{energy}_fc"] = 1e15 * measure.charge(table["time"], current, CHARGE_START, rise[0])
    figures["mf_charge_fc"] = abs(figures["mf_charge_75_fc"] - figures["mf_charge_30_fc"])
    return figures


def shaped_amplitude(time, out, start, stop):
    """Height of a falling pulse after a 1 us CR-RC, from the shaped level just before it."""
    window = (time >= start - 3 * SHAPING_TIME) & (time <= min(start + 5 * SHAPING_TIME, stop))
    grid, shaped = measure.crrc(time[window], out[window], SHAPING_TIME, step=2e-9)
    baseline = np.interp(start - 5e-9, grid, shaped)
    return baseline - shaped[grid >= start].min()


def channel_events(range_mev):
    """Arrival and energy of each event of the channel run in a range, as the deck places them.

    Each linear event after an over-range one arrives later by the longest reset per MeV
    for every MeV of that event beyond its size in the 25 MeV range.
    """
    linear = CHANNEL_LINEAR_SHARE * range_mev
    low, high = (min(factor * range_mev, CHANNEL_TOP) for factor in CHANNEL_OVER_RANGE)
    third = 20e-6 + (low - 100) * CHANNEL_LONGEST_RESET
    fourth = third + 6e-6
    fifth = fourth + 22e-6 + (high - 250) * CHANNEL_LONGEST_RESET
    return ((2e-6, linear), (6e-6, low), (third, linear), (fourth, high), (fifth, linear))


def channel_errors(time, out, reset, vdd, events, range_mev):
    """Errors of one channel run, with the reset durations of its over-range events."""
    errors, durations, amplitudes, shaped = 0, {}, [], []
    for index, (start, energy) in enumerate(events):
        stop = events[index + 1][0] if index + 1 < len(events) else time[-1]
        rises, falls = measure.logic_edges(time, reset, vdd, start, stop)
        if energy > range_mev:
            if len(rises) == 1 and len(falls) == 1 and falls[0] > rises[0]:
                durations[energy] = falls[0] - rises[0]
            else:
                errors += 1
            continue
        if len(rises) or len(falls):
            errors += 1
        amplitudes.append(np.interp(start - 10e-9, time, out) - np.interp(start + PULSE_LENGTH + AMPLITUDE_DELAY, time, out))
        shaped.append(shaped_amplitude(time, out, start, stop))
    changes = [
        max(abs(amplitudes[index] / amplitudes[0] - 1), abs(shaped[index] / shaped[0] - 1))
        for index in range(1, len(amplitudes))
    ]
    errors += sum(1 for change in changes if change > AMPLITUDE_TOLERANCE)
    deviation = max(changes, default=0.0)
    return errors, durations, 100 * deviation


def channel(folder, vdd):
    range_mev = read_range(folder)
    events = channel_events(range_mev)
    table = read_table(_path(folder, "channel.txt"), ("time", "v(out)", "v(reset)"))
    if table["time"][-1] < events[-1][0] + 5 * SHAPING_TIME:
        raise MeasurementError("the channel run ends before its last event is shaped")
    errors, durations, deviation = channel_errors(
        table["time"], table["v(out)"], table["v(reset)"], vdd, events, range_mev)
    figures = {"range_mev": range_mev, "errors": errors, "linear_deviation_pct": deviation}
    for energy, duration in durations.items():
        figures[f"duration_{figure_energy(energy)}_us"] = duration * 1e6
    low, high = events[1][1], events[3][1]
    if low in durations and high in durations:
        figures["reset_ns_per_mev"] = (durations[high] - durations[low]) / (high - low) * 1e9
    return figures


def tail(folder, vdd):
    range_mev = read_range(folder)
    energies = [share * range_mev for share in TAIL_SHARES]
    figures, undershoots = {"range_mev": range_mev}, []
    tables = {energy: read_table(_path(folder, f"tail_{file_energy(energy)}.txt"), ("time", "v(out)"))
              for energy in energies}
    full = tables[energies[-1]]
    full_scale, _, _ = measure.pulse_return(full["time"], full["v(out)"], TAIL_START, 1.0)
    for energy, table in tables.items():
        height, undershoot, back = measure.pulse_return(
            table["time"], table["v(out)"], TAIL_START, RETURN_TOLERANCE * full_scale)
        name = figure_energy(energy)
        undershoots.append(100 * undershoot)
        figures[f"undershoot_{name}_pct"] = 100 * undershoot
        figures[f"return_{name}_us"] = back * 1e6
        figures[f"height_{name}_mv"] = height * 1e3
    figures["undershoot_pct"] = max(undershoots)
    figures["return_us"] = figures[f"return_{figure_energy(energies[-1])}_us"]
    return figures


def power(folder, vdd):
    table = read_table(_path(folder, "power.txt"), ("time", "v(vdd)", "i(vdd)", "v(vref_source)", "i(vref_source)"))
    window = table["time"] >= 10e-6
    if window.sum() < 10:
        raise MeasurementError("the power run is shorter than its idle window")
    supply = -table["v(vdd)"] * table["i(vdd)"] - table["v(vref_source)"] * table["i(vref_source)"]
    time = table["time"][window]
    mean = np.trapezoid(supply[window], time) / (time[-1] - time[0])
    return {"range_mev": read_range(folder), "power_mw": mean * 1e3}


def startup(folder, vdd):
    table = read_table(_path(folder, "startup.txt"), ("time", "v(out)", "v(reset)"))
    idle = table["v(reset)"] < measure.logic_level(vdd)
    settle = measure.settle_time(table["time"], table["v(out)"], 10e-3, idle)
    return {"range_mev": read_range(folder), "settle_us": settle * 1e6, "baseline_v": table["v(out)"][-1]}


def sink(folder, vdd):
    table = read_table(_path(folder, "sink.txt"), ("time", "v(xsink.vs)"))
    size, overshoot = measure.rising_step(table["time"], table["v(xsink.vs)"], REFERENCE_STEP_AT)
    return {"range_mev": read_range(folder), "overshoot_pct": 100 * overshoot, "resistor_step_mv": size * 1e3}


def detector(folder, vdd):
    range_mev = read_range(folder)
    figures = {"range_mev": range_mev}
    for case, column_name in DETECTOR_STEPS.items():
        table = read_table(_path(folder, f"detector_{case}.txt"), ("time", column_name))
        size, overshoot = measure.rising_step(table["time"], table[column_name], REFERENCE_STEP_AT)
        figures[f"overshoot_{case}_pct"] = 100 * overshoot
        figures[f"step_{case}_mv"] = size * 1e3

    # the divided node follows the string's top through the restore
    table = read_table(_path(folder, "detector_restore.txt"), RESTORE_COLUMNS)
    time, node, level = table["time"], table["v(xdut.div)"], table["v(xdut.xdetector.level)"]
    if table["v(reset)"].max() > measure.logic_level(vdd):
        raise MeasurementError("reset rose while the restore was stepped, so the restore was cut")
    size, overshoot = measure.rising_step(time, node, REFERENCE_STEP_AT)
    figures["overshoot_restore_pct"] = 100 * overshoot
    figures["step_restore_mv"] = size * 1e3
    figures["restore_ms"] = measure.follow_time(time, node, level, REFERENCE_STEP_AT) * 1e3

    figures["overshoot_pct"] = max(figures[f"overshoot_{case}_pct"] for case in (*DETECTOR_STEPS, "restore"))
    figures.update(trigger_charge(folder, vdd, range_mev))
    return figures


def _first_rise(time, reset, vdd, name):
    """First rise of reset, which must be low until the charge arrives."""
    rises, falls = measure.logic_edges(time, reset, vdd)
    if reset[0] > measure.logic_level(vdd) or (len(rises) and rises[0] < TRIGGER_START):
        raise MeasurementError(f"reset was high before the charge in {name}")
    if len(rises) == 0 or (len(falls) and falls[0] < rises[0]):
        raise MeasurementError(f"{name} holds no rise of reset")
    return rises[0]


def ramp_trigger(time, current, node, out, reset, vdd):
    """Charge held on Cf and the detector, and charge delivered, when reset first rises on the ramp.

    Cf is taken from the ramp's fast part, where Mf has had no time to drain.
    """
    rise = _first_rise(time, reset, vdd, "the ramp")
    idle, calibrate = TRIGGER_START - 10e-9, TRIGGER_START + PULSE_LENGTH + AMPLITUDE_DELAY
    if rise < calibrate:
        raise MeasurementError("reset rose on the ramp's fast part")

    def change(values, at):
        return np.interp(at, time, values) - np.interp(idle, time, values)

    across = node - out
    fast = measure.charge(time, current, time[0], calibrate)
    feedback = (fast - DETECTOR_CAPACITANCE * change(node, calibrate)) / change(across, calibrate)
    if feedback <= 0:
        raise MeasurementError("out did not fall on the ramp's fast part")
    held = feedback * change(across, rise) + DETECTOR_CAPACITANCE * change(node, rise)
    return held, measure.charge(time, current, time[0], rise), feedback


def _event_delay(folder, name, vdd):
    """Charge of the one event of a walk run and the delay from its arrival to the rise of reset."""
    table = read_table(_path(folder, name), ("time", "v(reset)", WALK_CURRENT))
    time = table["time"]
    rise = _first_rise(time, table["v(reset)"], vdd, name)
    carried = measure.charge(time, table[WALK_CURRENT], time[0], time[-1]) / MEV_CHARGE
    return carried, rise - TRIGGER_START


def trigger_charge(folder, vdd, range_mev):
    table = read_table(_path(folder, "trigger_ramp.txt"), ("time", "v(in)", "v(out)", "v(reset)", RAMP_CURRENT))
    held, delivered, feedback = ramp_trigger(
        table["time"], table[RAMP_CURRENT], table["v(in)"], table["v(out)"], table["v(reset)"], vdd)
    trigger = held / MEV_CHARGE
    figures = {"trigger_mev": trigger, "trigger_share": trigger / range_mev,
               "trigger_delivered_mev": delivered / MEV_CHARGE, "trigger_feedback_pf": feedback * 1e12}

    near, near_delay = _event_delay(folder, "walk_near.txt", vdd)
    full, full_delay = _event_delay(folder, "walk_250.txt", vdd)
    above = WALK_ABOVE_SHARE * range_mev
    if abs(near - trigger - above) > 0.02 * above or abs(full / WALK_FULL - 1) > 0.005:
        raise MeasurementError(f"the walk events carry {near:.4g} and {full:.4g} MeV, "
                               f"not {trigger + above:.4g} and {WALK_FULL}")
    figures["trigger_delay_near_ns"] = near_delay * 1e9
    figures["trigger_delay_250_ns"] = full_delay * 1e9
    figures["trigger_walk_ns"] = abs(near_delay - full_delay) * 1e9
    return figures


def mode_change_errors(time, reset, vdd, change_at, full_at, over_at):
    """Departures of one mode-change run, the resets that the change itself caused, and the last reset's length.

    Reset must stay low before the change, rise at most once and be low again by the
    full-scale event, stay low through it, and rise and fall exactly once after the
    event at 1.2 times the full scale.
    """
    level = measure.logic_level(vdd)
    if not time[0] < change_at < full_at < over_at < time[-1]:
        raise MeasurementError("the mode-change run does not hold the change and both events")
    errors = int(reset[0] > level)
    rises, falls = measure.logic_edges(time, reset, vdd, time[0], change_at)
    errors += max(len(rises), len(falls))

    rises, falls = measure.logic_edges(time, reset, vdd, change_at, full_at)
    change_resets = len(rises)
    errors += max(0, change_resets - 1)
    if len(falls) != len(rises) or np.interp(full_at, time, reset) > level:
        errors += 1

    rises, falls = measure.logic_edges(time, reset, vdd, full_at, over_at)
    errors += int(len(rises) + len(falls) > 0)

    rises, falls = measure.logic_edges(time, reset, vdd, over_at)
    duration = None
    if len(rises) == 1 and len(falls) == 1 and falls[0] > rises[0]:
        duration = falls[0] - rises[0]
    else:
        errors += 1
    return errors, change_resets, duration


def mode_change(folder, vdd):
    figures, errors = {}, 0
    for change in MODE_CHANGES:
        path = _path(folder, f"mode_change_{change}_ranges.txt")
        settings = read_settings(path, ("range_before", "range_after"))
        before, after = (range_of(settings[name], path) for name in ("range_before", "range_after"))
        if before == after:
            raise MeasurementError(f"{path} names no change of range")
        table = read_table(_path(folder, f"mode_change_{change}.txt"), ("time", "v(reset)", "v(range1)", "v(range0)"))
        for at, range_mev in ((MODE_CHANGE_AT - 1e-6, before), (MODE_CHANGE_AT + 1e-6, after)):
            code = tuple(int(np.interp(at, table["time"], table[pin]) > measure.logic_level(vdd))
                         for pin in ("v(range1)", "v(range0)"))
            if code != RANGE_CODES[range_mev]:
                raise MeasurementError(f"the range pins read {code} at {at * 1e6:g} us, not the code of {range_mev} MeV")
        found, resets, duration = mode_change_errors(
            table["time"], table["v(reset)"], vdd, MODE_CHANGE_AT,
            MODE_CHANGE_AT + MODE_FULL_AFTER, MODE_CHANGE_AT + MODE_OVER_AFTER)
        name = f"{before}_to_{after}"
        errors += found
        figures[f"errors_{name}"] = found
        figures[f"change_resets_{name}"] = resets
        if duration is not None:
            figures[f"over_duration_{name}_us"] = duration * 1e6
    figures["errors"] = errors
    return figures


BENCHES = {
    "noise": noise,
    "step": step,
    "linearity": linearity,
    "reset": reset,
    "mf_charge": mf_charge,
    "channel": channel,
    "tail": tail,
    "power": power,
    "startup": startup,
    "sink": sink,
    "detector": detector,
    "mode_change": mode_change,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if not args.folder or args.vdd is None:
        parser.error("the run folder and vdd come from SIGNOFF_DIR and SIGNOFF_VDD or --folder and --vdd")
    try:
        figures = BENCHES[args.bench](args.folder, float(args.vdd))
    except MeasurementError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
