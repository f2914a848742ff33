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
FULL_SCALE_MEV = 25
LINEARITY_ENERGIES = ("0.5", "1", "2.5", "5", "10", "15", "20", "25")
RESET_ENERGIES = ("30", "75", "125", "190", "250")
CHANNEL_EVENTS = ((2e-6, 5), (6e-6, 100), (20e-6, 5), (26e-6, 250), (48e-6, 5))
REFERENCE_STEP_AT = 5e-6
DETECTOR_STEPS = {"reference": "v(xdut.xdetector.v0)", "string": "v(xdut.xdetector.foot)"}
RESTORE_COLUMNS = ("time", "v(xdut.div)", "v(xdut.xdetector.level)", "v(reset)")
TAIL_ENERGIES = ("5", "25")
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
AFTER_ENERGY = 30
AFTER_GAP_MAX = 12e-6
AFTER_CURRENT = "@icharge_after[current]"
RAMP_CURRENT = "@iramp[current]"
WALK_CURRENT = "@iwalk[current]"
WALK_ABOVE = 2.5
WALK_FULL = 250
PULSE_LENGTH = 6e-9
AMPLITUDE_DELAY = 100e-9
AMPLITUDE_TOLERANCE = 0.01


def _path(folder, name):
    return os.path.join(folder, name)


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
    table = read_table(_path(folder, "step.txt"), ("time", "v(out)"))
    rise, overshoot = measure.step_response(table["time"], table["v(out)"], CHARGE_START, CHARGE_START + 0.5e-6)
    return {"rise_ns": rise * 1e9, "overshoot_pct": overshoot}


def linearity(folder, vdd):
    energies, amplitudes, resets = [], [], 0
    for energy in LINEARITY_ENERGIES:
        table = read_table(_path(folder, f"linearity_{energy}.txt"), ("time", "v(out)", "v(reset)"))
        time, out = table["time"], table["v(out)"]
        baseline = np.interp(CHARGE_START - 10e-9, time, out)
        settled = np.interp(CHARGE_START + PULSE_LENGTH + AMPLITUDE_DELAY, time, out)
        energies.append(float(energy))
        amplitudes.append(baseline - settled)
        if table["v(reset)"].max() > measure.logic_level(vdd):
            resets += 1
    figures = {"gain_mv_per_mev": 1e3 * np.polyfit(energies, amplitudes, 1)[0], "linear_resets": resets}
    figures["inl_pct"] = 100.0 if resets else measure.best_fit_inl_pct(energies, amplitudes, FULL_SCALE_MEV)
    return figures


def _reset_event(time, reset, vdd, start, stop=None):
    """Edges of the one reset between start and stop, or None where no reset starts."""
    rises, falls = measure.logic_edges(time, reset, vdd, start, stop)
    if len(rises) == 0 and len(falls) == 0:
        return None
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasurementError(f"expected one complete reset, saw {len(rises)} rising and {len(falls)} falling edges")
    return rises[0], falls[0]


def after_arrival(table):
    """Arrival of the second event in the 250 MeV run, from its saved source current."""
    time, current = table["time"], column(table, AFTER_CURRENT)
    arrivals = measure.crossings(time, current, 0.01 * current.max(), rising=True)
    if current.max() <= 0 or len(arrivals) == 0:
        raise MeasurementError("the 250 MeV run holds no second event")
    arrival = arrivals[0]
    carried = measure.charge(time, current, max(time[0], arrival - 10e-9), min(time[-1], arrival + 20e-9))
    if abs(carried / (AFTER_ENERGY * MEV_CHARGE) - 1) > 0.01:
        raise MeasurementError(f"the second event carries {carried / MEV_CHARGE:.3g} MeV, not {AFTER_ENERGY}")
    return arrival


def reset(folder, vdd):
    figures, tables, edges, missing = {}, {}, {}, []
    for energy in RESET_ENERGIES:
        table = read_table(_path(folder, f"reset_{energy}.txt"), RESET_COLUMNS)
        tables[energy] = table
        stop = None
        if energy == "250":
            arrival = stop = after_arrival(table)
        event = _reset_event(table["time"], table["v(reset)"], vdd, CHARGE_START, stop)
        if event is None:
            missing.append(energy)
            figures[f"reset_missing_{energy}"] = 1
            continue
        edges[energy] = event
        figures[f"duration_{energy}_us"] = (event[1] - event[0]) * 1e6
        figures[f"trigger_delay_{energy}_ns"] = (event[0] - CHARGE_START) * 1e9
    if "250" in missing:
        raise MeasurementError("the 250 MeV event started no reset")

    # second event after the 250 MeV release
    table = tables["250"]
    time, out = table["time"], table["v(out)"]
    rise, fall = edges["250"]
    gap = arrival - fall
    if not OFFSET_AFTER_RELEASE < gap <= AFTER_GAP_MAX:
        raise MeasurementError(f"the second event arrives {gap * 1e6:.3g} us after the 250 MeV release")
    figures["after_250_gap_us"] = gap * 1e6
    second = _reset_event(time, table["v(reset)"], vdd, arrival)
    if second is None:
        missing.append("30_after_250")
        figures["reset_missing_30_after_250"] = 1
    else:
        figures["duration_30_after_250_us"] = (second[1] - second[0]) * 1e6
        figures["trigger_delay_30_after_250_ns"] = (second[0] - arrival) * 1e9
        if "30" in edges:
            lone = edges["30"][1] - edges["30"][0]
            figures["after_250_deviation_pct"] = 100 * ((second[1] - second[0]) / lone - 1)
    figures["reset_missing_count"] = len(missing)
    if all(energy in edges for energy in RESET_ENERGIES):
        durations = [edges[energy][1] - edges[energy][0] for energy in RESET_ENERGIES]
        figures["residual_pct"] = measure.reset_residual_pct([float(e) for e in RESET_ENERGIES], durations)

    # feedback capacitance from the last, linear part of the 250 MeV ramp
    baseline = np.interp(CHARGE_START - 10e-9, time, out)
    sink_current = column(table, SWITCH_CURRENT) - LEAKAGE
    feedback = measure.ramp_capacitance(
        time, table["v(in)"] - out, sink_current, fall - RAMP_WINDOW[0], fall - RAMP_WINDOW[1])
    figures["feedback_pf"] = feedback * 1e12

    balances = []
    for energy in edges:
        table = tables[energy]
        time, out, node = table["time"], table["v(out)"], table["v(in)"]
        before, after = CHARGE_START - 10e-9, edges[energy][1] + SETTLE_AFTER_RELEASE
        stored = feedback * (np.interp(after, time, node - out) - np.interp(before, time, node - out))
        stored += DETECTOR_CAPACITANCE * (np.interp(after, time, node) - np.interp(before, time, node))
        drained = measure.charge(time, column(table, SWITCH_CURRENT), before, after)
        imbalance = float(energy) * MEV_CHARGE + LEAKAGE * (after - before) - drained - stored
        figures[f"charge_balance_{energy}_fc"] = imbalance * 1e15
        balances.append(abs(imbalance) * 1e15)
    figures["charge_balance_fc"] = max(balances)

    # gate, offset and recovery after the largest event, ahead of the second event
    table = tables["250"]
    time, out = table["time"], table["v(out)"]
    boot = table["v(xdut.xcsa.mf_gate)"] - table["v(xdut.amp_out)"]
    figures["gate_shift_mv"] = 1e3 * abs(
        np.interp(fall + SETTLE_AFTER_RELEASE, time, boot) - np.interp(CHARGE_START - 10e-9, time, boot))
    figures["baseline_offset_mv"] = 1e3 * (np.interp(fall + OFFSET_AFTER_RELEASE, time, out) - baseline)
    linear_bottom = baseline - FULL_SCALE_MEV * MEV_CHARGE / feedback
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


def channel_errors(time, out, reset, vdd, events=CHANNEL_EVENTS):
    """Errors of one channel run, with the reset durations of its over-range events."""
    errors, durations, amplitudes, shaped = 0, {}, [], []
    for index, (start, energy) in enumerate(events):
        stop = events[index + 1][0] if index + 1 < len(events) else time[-1]
        rises, falls = measure.logic_edges(time, reset, vdd, start, stop)
        if energy > FULL_SCALE_MEV:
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
    table = read_table(_path(folder, "channel.txt"), ("time", "v(out)", "v(reset)"))
    errors, durations, deviation = channel_errors(table["time"], table["v(out)"], table["v(reset)"], vdd)
    figures = {"errors": errors, "linear_deviation_pct": deviation}
    for energy, duration in durations.items():
        figures[f"duration_{energy}_us"] = duration * 1e6
    if 100 in durations and 250 in durations:
        figures["reset_ns_per_mev"] = (durations[250] - durations[100]) / 150 * 1e9
    return figures


def tail(folder, vdd):
    figures, undershoots = {}, []
    tables = {energy: read_table(_path(folder, f"tail_{energy}.txt"), ("time", "v(out)")) for energy in TAIL_ENERGIES}
    full_scale, _, _ = measure.pulse_return(tables["25"]["time"], tables["25"]["v(out)"], TAIL_START, 1.0)
    for energy, table in tables.items():
        height, undershoot, back = measure.pulse_return(
            table["time"], table["v(out)"], TAIL_START, RETURN_TOLERANCE * full_scale)
        undershoots.append(100 * undershoot)
        figures[f"undershoot_{energy}_pct"] = 100 * undershoot
        figures[f"return_{energy}_us"] = back * 1e6
        figures[f"height_{energy}_mv"] = height * 1e3
    figures["undershoot_pct"] = max(undershoots)
    figures["return_us"] = figures["return_25_us"]
    return figures


def power(folder, vdd):
    table = read_table(_path(folder, "power.txt"), ("time", "v(vdd)", "i(vdd)", "v(vref_source)", "i(vref_source)"))
    window = table["time"] >= 10e-6
    if window.sum() < 10:
        raise MeasurementError("the power run is shorter than its idle window")
    supply = -table["v(vdd)"] * table["i(vdd)"] - table["v(vref_source)"] * table["i(vref_source)"]
    time = table["time"][window]
    mean = np.trapezoid(supply[window], time) / (time[-1] - time[0])
    return {"power_mw": mean * 1e3}


def startup(folder, vdd):
    table = read_table(_path(folder, "startup.txt"), ("time", "v(out)", "v(reset)"))
    idle = table["v(reset)"] < measure.logic_level(vdd)
    settle = measure.settle_time(table["time"], table["v(out)"], 10e-3, idle)
    return {"settle_us": settle * 1e6, "baseline_v": table["v(out)"][-1]}


def sink(folder, vdd):
    table = read_table(_path(folder, "sink.txt"), ("time", "v(xsink.vs)"))
    size, overshoot = measure.rising_step(table["time"], table["v(xsink.vs)"], REFERENCE_STEP_AT)
    return {"overshoot_pct": 100 * overshoot, "resistor_step_mv": size * 1e3}


def detector(folder, vdd):
    figures = {}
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
    figures.update(trigger_charge(folder, vdd))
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


def trigger_charge(folder, vdd):
    table = read_table(_path(folder, "trigger_ramp.txt"), ("time", "v(in)", "v(out)", "v(reset)", RAMP_CURRENT))
    held, delivered, feedback = ramp_trigger(
        table["time"], table[RAMP_CURRENT], table["v(in)"], table["v(out)"], table["v(reset)"], vdd)
    trigger = held / MEV_CHARGE
    figures = {"trigger_mev": trigger, "trigger_delivered_mev": delivered / MEV_CHARGE,
               "trigger_feedback_pf": feedback * 1e12}

    near, near_delay = _event_delay(folder, "walk_near.txt", vdd)
    full, full_delay = _event_delay(folder, "walk_250.txt", vdd)
    if abs(near - trigger - WALK_ABOVE) > 0.05 or abs(full / WALK_FULL - 1) > 0.005:
        raise MeasurementError(f"the walk events carry {near:.4g} and {full:.4g} MeV, "
                               f"not {trigger + WALK_ABOVE:.4g} and {WALK_FULL}")
    figures["trigger_delay_near_ns"] = near_delay * 1e9
    figures["trigger_delay_250_ns"] = full_delay * 1e9
    figures["trigger_walk_ns"] = abs(near_delay - full_delay) * 1e9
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
