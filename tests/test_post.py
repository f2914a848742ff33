import numpy as np
import pytest

from fagre import post
from fagre.measure import MeasurementError
from fagre.waveform import read_table

VDD = 3.3


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_range(folder, range_mev, name="range.txt"):
    (folder / name).write_text(f"range_mev = {range_mev}\n")


def test_range_file_gives_the_range_the_deck_wrote(tmp_path):
    for range_mev in (8, 16, 25, 40):
        write_range(tmp_path, range_mev)
        assert post.read_range(str(tmp_path)) == range_mev
    (tmp_path / "range.txt").write_text("range_mev = 8.0\n\n")
    assert post.read_range(str(tmp_path)) == 8


@pytest.mark.parametrize("content", [
    None, "", "range_mev = \n", "range_mev = eight\n", "range_mev = 20\n", "range_mev = 25 MeV\n",
    "range_mev = 25\nrange_mev = 25\n", "range = 25\n", "range_mev = 25\ncdet = 4e-12\n", "range_mev = nan\n",
])
def test_range_file_that_is_missing_or_garbled_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "range.txt").write_text(content)
    with pytest.raises(MeasurementError):
        post.read_range(str(tmp_path))


def test_energy_names_follow_ngspice_and_keep_the_25_mev_names():
    assert [post.file_energy(share * 8) for share in post.LINEARITY_SHARES] == [
        "0.16", "0.32", "0.8", "1.6", "3.2", "4.8", "6.4", "8"]
    assert [post.file_energy(share * 25) for share in post.LINEARITY_SHARES] == [
        "0.5", "1", "2.5", "5", "10", "15", "20", "25"]
    assert post.figure_energy(9.6) == "9p6" and post.figure_energy(250) == "250"
    assert post.TAIL_ENERGIES == ("5", "25")
    assert post.RESET_ENERGIES == ("30", "75", "125", "190", "250")


def test_read_table_fails_on_missing_garbled_or_short_files(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out)\n0 1\n1e-9 nan?\n")
    with pytest.raises(MeasurementError):
        read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(out)\n0 1\n1e-9\n")
    with pytest.raises(MeasurementError):
        read_table(short)
    fine = tmp_path / "fine.txt"
    fine.write_text("time v(out)\n0 1\n1e-9 2\n")
    with pytest.raises(MeasurementError):
        read_table(fine, ("time", "v(reset)"))
    assert list(read_table(fine)["v(out)"]) == [1, 2]


def channel_waveform(extra_reset=None, scaled_event=None, scale=1.0, missing_reset=None, range_mev=25,
                     per_mev=36.9e-9):
    events = post.channel_events(range_mev)
    time = np.arange(0, events[-1][0] + 6e-6, 2e-9)
    out = np.full_like(time, 2.3)
    reset = np.zeros_like(time)
    for index, (start, energy) in enumerate(events):
        if energy > range_mev:
            if index != missing_reset:
                reset[(time > start + 20e-9) & (time < start + energy * per_mev)] = VDD
            continue
        height = 0.2213 * (scale if index == scaled_event else 1.0)
        edge = np.clip((time - start) / 10e-9, 0, 1)
        out -= height * edge * np.exp(-np.clip(time - start, 0, None) / 2e-6)
    if extra_reset is not None:
        start = events[extra_reset][0]
        reset[(time > start + 1e-6) & (time < start + 1.2e-6)] = VDD
    return time, out, reset


def test_channel_events_of_the_25_mev_range_are_the_old_ones():
    events = post.channel_events(25)
    expected = ((2e-6, 5), (6e-6, 100), (20e-6, 5), (26e-6, 250), (48e-6, 5))
    for (start, energy), (old_start, old_energy) in zip(events, expected, strict=True):
        assert start == pytest.approx(old_start, abs=1e-12) and energy == pytest.approx(old_energy, abs=1e-12)


@pytest.mark.parametrize("range_mev, energies", [
    (8, (1.6, 32, 1.6, 80, 1.6)), (16, (3.2, 64, 3.2, 160, 3.2)), (40, (8, 160, 8, 250, 8))])
def test_channel_events_scale_with_the_range_and_keep_their_gaps(range_mev, energies):
    events = post.channel_events(range_mev)
    assert [energy for _, energy in events] == pytest.approx(energies)
    assert events[-1][0] + 6e-6 <= 80e-6
    for over, linear in ((1, 2), (3, 4)):
        start, energy = events[over]
        for per_mev in (32e-9, 41e-9):
            gap = events[linear][0] - start - energy * per_mev
            assert 9.6e-6 < gap < 15e-6


def test_channel_counts_nothing_on_a_clean_run_and_gets_ns_per_mev():
    time, out, reset = channel_waveform()
    errors, durations, deviation = post.channel_errors(time, out, reset, VDD, post.channel_events(25), 25)
    assert errors == 0
    assert deviation < 0.01
    assert (durations[250] - durations[100]) / 150 == pytest.approx(36.9e-9, rel=1e-3)


def test_channel_in_the_8_mev_range_from_its_own_file(tmp_path):
    time, out, reset = channel_waveform(range_mev=8, per_mev=40e-9)
    write_table(tmp_path / "channel.txt", {"time": time, "v(out)": out, "v(reset)": reset})
    write_range(tmp_path, 8)
    figures = post.channel(str(tmp_path), VDD)
    assert figures["errors"] == 0 and figures["range_mev"] == 8
    assert figures["reset_ns_per_mev"] == pytest.approx(40, rel=1e-3)
    assert figures["duration_80_us"] == pytest.approx(80 * 0.04 - 0.02, abs=0.005)
    # read as the 25 MeV range, the same run is wrong everywhere
    write_range(tmp_path, 25)
    with pytest.raises(MeasurementError):
        post.channel(str(tmp_path), VDD)
    (tmp_path / "range.txt").unlink()
    with pytest.raises(MeasurementError):
        post.channel(str(tmp_path), VDD)


def test_channel_counts_a_reset_on_a_linear_event():
    time, out, reset = channel_waveform(extra_reset=2)
    errors, _, _ = post.channel_errors(time, out, reset, VDD, post.channel_events(25), 25)
    assert errors == 1


def test_channel_counts_a_missing_reset_and_a_low_amplitude():
    events = post.channel_events(25)
    time, out, reset = channel_waveform(missing_reset=3)
    errors, durations, _ = post.channel_errors(time, out, reset, VDD, events, 25)
    assert errors == 1 and 250 not in durations
    time, out, reset = channel_waveform(scaled_event=4, scale=0.97)
    errors, _, deviation = post.channel_errors(time, out, reset, VDD, events, 25)
    assert errors == 1
    assert deviation == pytest.approx(3, rel=0.05)


def linearity_tables(folder, range_mev, bow=0.0, reset_at=None):
    """Amplitudes of 1.1 V at the range, bent by a parabola that peaks at bow of the range in the middle."""
    time = np.arange(0, 1.2e-6, 0.5e-9)
    gain = 1.1 / range_mev
    for share in post.LINEARITY_SHARES:
        energy = share * range_mev
        amplitude = gain * energy + 4 * bow * 1.1 * share * (1 - share)
        out = 2.3 - amplitude * (time > 1.003e-6)
        reset = np.where((reset_at is not None and energy >= reset_at) & (time > 1.05e-6), VDD, 0.0)
        name = post.file_energy(energy)
        write_table(folder / f"linearity_{name}.txt", {"time": time, "v(out)": out, "v(reset)": reset})
    write_range(folder, range_mev)


def test_linearity_of_a_known_bow_in_each_range(tmp_path):
    for range_mev in (8, 25, 40):
        linearity_tables(tmp_path, range_mev)
        straight = post.linearity(str(tmp_path), VDD)
        assert straight["inl_pct"] < 1e-6
        assert straight["gain_mv_per_mev"] == pytest.approx(1100 / range_mev, rel=1e-6)
        linearity_tables(tmp_path, range_mev, bow=0.004)
        bent = post.linearity(str(tmp_path), VDD)
        # a parabola's worst residual from its best line over these points, as a share of the range
        shares = np.array(post.LINEARITY_SHARES)
        values = 4 * 0.004 * shares * (1 - shares)
        fit = np.polyval(np.polyfit(shares, shares + values, 1), shares)
        expected = 100 * np.max(np.abs(shares + values - fit)) / np.polyval(np.polyfit(shares, shares + values, 1), 1)
        assert bent["inl_pct"] == pytest.approx(expected, rel=1e-3)
        assert 0.1 < bent["inl_pct"] < 0.4


def test_linearity_prints_100_when_a_reset_fires(tmp_path):
    linearity_tables(tmp_path, 25, reset_at=25)
    figures = post.linearity(str(tmp_path), VDD)
    assert figures["inl_pct"] == 100.0 and figures["linear_resets"] == 1
    assert figures["gain_mv_per_mev"] == pytest.approx(44, rel=1e-3)
    linearity_tables(tmp_path, 8, reset_at=6)
    assert post.linearity(str(tmp_path), VDD)["linear_resets"] == 2


def test_linearity_fails_on_a_missing_energy_or_range(tmp_path):
    with pytest.raises(MeasurementError):
        post.linearity(str(tmp_path), VDD)
    linearity_tables(tmp_path, 8)
    write_range(tmp_path, 16)
    with pytest.raises(MeasurementError):
        post.linearity(str(tmp_path), VDD)
    write_range(tmp_path, 8)
    (tmp_path / "linearity_0.16.txt").unlink()
    with pytest.raises(MeasurementError):
        post.linearity(str(tmp_path), VDD)


def test_power_uses_the_idle_window(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    current = np.where(time < 10e-6, -5e-3, -0.6e-3)
    write_table(tmp_path / "power.txt", {
        "time": time, "v(vdd)": np.full_like(time, 3.3), "i(vdd)": current,
        "v(vref_source)": np.full_like(time, 0.6), "i(vref_source)": np.zeros_like(time),
    })
    with pytest.raises(MeasurementError):
        post.power(str(tmp_path), 3.3)
    write_range(tmp_path, 25)
    assert post.power(str(tmp_path), 3.3)["power_mw"] == pytest.approx(1.98, rel=1e-3)


def test_main_fails_when_the_run_left_nothing(tmp_path, capsys):
    assert post.main(["step", "--folder", str(tmp_path), "--vdd", "3.3"]) == 1


def test_sink_overshoot_of_a_known_step(tmp_path):
    time = np.linspace(0, 12e-6, 12001)
    settle = np.clip(time - 5e-6, 0, None)
    value = 0.6 + np.where(time >= 5e-6, 10e-3 * (1 - np.exp(-settle / 50e-9) * np.cos(2 * np.pi * settle / 400e-9)), 0)
    write_table(tmp_path / "sink.txt", {"time": time, "v(xsink.vs)": value})
    write_range(tmp_path, 25)
    figures = post.sink(str(tmp_path), VDD)
    assert figures["resistor_step_mv"] == pytest.approx(10, rel=1e-3)
    peak = 100 * (value[time >= 5e-6].max() - value[-1]) / 10e-3
    assert 1 < peak < 20
    assert figures["overshoot_pct"] == pytest.approx(peak, rel=1e-3)
    write_table(tmp_path / "sink.txt", {"time": time, "v(xsink.vs)": 1.2 - value})
    with pytest.raises(MeasurementError):
        post.sink(str(tmp_path), VDD)
    (tmp_path / "sink.txt").unlink()
    with pytest.raises(MeasurementError):
        post.sink(str(tmp_path), VDD)


def ringing_pulse(time, height, decay):
    omega = 2 * np.pi / 40e-6
    t = np.clip(time - post.TAIL_START, 0, None)
    return 2.3 - height * np.where(time >= post.TAIL_START, np.exp(-decay * omega * t) * np.cos(omega * t), 0)


def test_tail_takes_the_worse_undershoot_in_either_order(tmp_path):
    time = np.linspace(0, 305e-6, 30501)
    write_range(tmp_path, 25)
    for small, large in ((0.3, 1.0), (1.0, 0.3)):
        write_table(tmp_path / "tail_5.txt", {"time": time, "v(out)": ringing_pulse(time, 0.22, small)})
        write_table(tmp_path / "tail_25.txt", {"time": time, "v(out)": ringing_pulse(time, 1.1, large)})
        figures = post.tail(str(tmp_path), VDD)
        worse = max(figures["undershoot_5_pct"], figures["undershoot_25_pct"])
        assert figures["undershoot_pct"] == worse
        assert figures["undershoot_5_pct"] != pytest.approx(figures["undershoot_25_pct"], rel=0.5)
        assert figures["height_25_mv"] == pytest.approx(1100, rel=1e-3)
    (tmp_path / "tail_5.txt").unlink()
    with pytest.raises(MeasurementError):
        post.tail(str(tmp_path), VDD)


def test_tail_in_the_8_mev_range_reads_its_own_pulses(tmp_path):
    time = np.linspace(0, 305e-6, 30501)
    write_table(tmp_path / "tail_1.6.txt", {"time": time, "v(out)": ringing_pulse(time, 0.22, 0.3)})
    write_table(tmp_path / "tail_8.txt", {"time": time, "v(out)": ringing_pulse(time, 1.1, 1.0)})
    with pytest.raises(MeasurementError):
        post.tail(str(tmp_path), VDD)
    write_range(tmp_path, 8)
    figures = post.tail(str(tmp_path), VDD)
    assert figures["undershoot_pct"] == figures["undershoot_1p6_pct"] > figures["undershoot_8_pct"]
    assert figures["height_8_mv"] == pytest.approx(1100, rel=1e-3)
    assert figures["return_us"] == figures["return_8_us"]


def restore_table(folder, tau=4e-3, reset_high=False):
    time = np.linspace(0, 25e-3, 25001)
    level = 1.46 + 24e-3 * (time >= post.REFERENCE_STEP_AT)
    since = np.clip(time - post.REFERENCE_STEP_AT, 0, None)
    node = 1.46 + 24e-3 * (time >= post.REFERENCE_STEP_AT) * (1 - 0.96 * np.exp(-since / tau))
    reset = np.where(reset_high & (time > 1e-3), VDD, 0.0)
    write_table(folder / "detector_restore.txt", {
        "time": time, "v(xdut.div)": node, "v(xdut.xdetector.level)": level, "v(reset)": reset})


def detector_step(time, ring):
    settle = np.clip(time - post.REFERENCE_STEP_AT, 0, None)
    response = 1 - np.exp(-settle / 100e-9) * np.cos(2 * np.pi * settle / ring)
    return 2.0 + 10e-3 * np.where(time >= post.REFERENCE_STEP_AT, response, 0)


def trigger_tables(folder, feedback=1e-12, drain=0.0, trigger=29.5, near_delay=30e-9, full_delay=25e-9, walk_error=0.0,
                   range_mev=25):
    """An ideal channel on the detector bench's ramp and walk events, triggering at a held charge, or never."""
    start, rate = post.TRIGGER_START, 0.08e6 * range_mev * post.MEV_CHARGE
    corners = start + np.array([0, 1e-9, 5e-9, 6e-9])
    time = np.unique(np.concatenate((np.arange(0, 6.3e-6, 10e-9), corners)))
    fast = 0.96 * range_mev * post.MEV_CHARGE / 5e-9
    current = np.interp(time, corners, [0, fast, fast, rate], left=0) * (time < 6.206e-6)
    delivered = np.concatenate(([0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    held = delivered - drain * np.clip(time - corners[-1], 0, None)
    shift = 1.8e-3 * np.clip(held / post.MEV_CHARGE, 0, 1)
    node = 2.3912 + shift
    out = node - 0.0456 - (held - post.DETECTOR_CAPACITANCE * shift) / feedback
    if trigger is None:
        reset, trigger = np.zeros_like(time), 1.44 * range_mev
    else:
        rise = np.interp(trigger * post.MEV_CHARGE, held[time > corners[-1]], time[time > corners[-1]])
        reset = logic(time, rise - 5e-9, rise + 1e-6)
    write_table(folder / "trigger_ramp.txt", {
        "time": time, "v(in)": node, "v(out)": out, "v(reset)": reset, post.RAMP_CURRENT: current})
    write_range(folder, range_mev)
    for name, energy, delay in (("walk_near", trigger + 0.1 * range_mev + walk_error, near_delay),
                                ("walk_250", 250, full_delay)):
        event = start + np.array([0, 1e-9, 5e-9, 6e-9])
        grid = np.unique(np.concatenate((np.arange(0, 0.45e-6, 0.5e-9), event)))
        pulse = energy * post.MEV_CHARGE / 5e-9
        write_table(folder / f"{name}.txt", {
            "time": grid, "v(reset)": logic(grid, start + delay - 5e-9, 2e-6),
            post.WALK_CURRENT: np.interp(grid, event, [0, pulse, pulse, 0], left=0, right=0)})


def test_trigger_reads_the_held_charge_whatever_cf_and_the_drain(tmp_path):
    for feedback, drain in ((1e-12, 0.0), (2e-12, 0.0), (1e-12, 7e-9)):
        trigger_tables(tmp_path, feedback=feedback, drain=drain)
        figures = post.trigger_charge(str(tmp_path), VDD, 25)
        assert figures["trigger_feedback_pf"] == pytest.approx(feedback * 1e12, rel=2e-3)
        # the drain before the calibration point, 100 ns after the fast part, scales Cf up a little
        calibrated = drain * 100e-9 * 29.5 / 24.2 / post.MEV_CHARGE
        assert figures["trigger_mev"] == pytest.approx(29.5 + calibrated, abs=0.005)
        drained = drain * (figures["trigger_delivered_mev"] - 24) / (2e6 * post.MEV_CHARGE)
        assert figures["trigger_delivered_mev"] - figures["trigger_mev"] == pytest.approx(drained, abs=0.02)
    assert figures["trigger_delivered_mev"] - figures["trigger_mev"] > 0.15


def test_trigger_share_in_each_range(tmp_path):
    for range_mev, trigger, feedback in ((8, 9.1, 0.32e-12), (16, 17.5, 0.64e-12), (40, 44.1, 1.6e-12)):
        trigger_tables(tmp_path, trigger=trigger, feedback=feedback, range_mev=range_mev)
        figures = post.trigger_charge(str(tmp_path), VDD, post.read_range(str(tmp_path)))
        assert figures["trigger_mev"] == pytest.approx(trigger, abs=0.002 * range_mev)
        assert figures["trigger_share"] == pytest.approx(trigger / range_mev, abs=0.002)
        assert figures["trigger_feedback_pf"] == pytest.approx(feedback * 1e12, rel=2e-3)
    # a near event 2.5 MeV above the trigger belongs to the 25 MeV range, not the 8 MeV one
    trigger_tables(tmp_path, trigger=9.1, feedback=0.32e-12, range_mev=8, walk_error=1.7)
    with pytest.raises(MeasurementError):
        post.trigger_charge(str(tmp_path), VDD, 8)
    trigger_tables(tmp_path, trigger=9.1, feedback=0.32e-12, range_mev=8)
    with pytest.raises(MeasurementError):
        post.trigger_charge(str(tmp_path), VDD, 25)


def test_trigger_walk_is_the_difference_of_the_delays_in_either_order(tmp_path):
    for near, full in ((40e-9, 28e-9), (28e-9, 40e-9)):
        trigger_tables(tmp_path, near_delay=near, full_delay=full)
        figures = post.trigger_charge(str(tmp_path), VDD, 25)
        assert figures["trigger_delay_near_ns"] == pytest.approx(near * 1e9, abs=0.01)
        assert figures["trigger_delay_250_ns"] == pytest.approx(full * 1e9, abs=0.01)
        assert figures["trigger_walk_ns"] == pytest.approx(12, abs=0.02)


def test_trigger_fails_without_a_rise_on_a_stale_walk_energy_or_a_missing_table(tmp_path):
    trigger_tables(tmp_path, walk_error=0.3)
    with pytest.raises(MeasurementError):
        post.trigger_charge(str(tmp_path), VDD, 25)
    trigger_tables(tmp_path, trigger=None)
    with pytest.raises(MeasurementError):
        post.trigger_charge(str(tmp_path), VDD, 25)
    trigger_tables(tmp_path)
    ramp = read_table(tmp_path / "trigger_ramp.txt")
    arrays = [ramp[name] for name in ("time", post.RAMP_CURRENT, "v(in)", "v(out)")]
    assert post.ramp_trigger(*arrays, ramp["v(reset)"], VDD)[0] / post.MEV_CHARGE == pytest.approx(29.5, abs=0.005)
    with pytest.raises(MeasurementError):
        post.ramp_trigger(*arrays, logic(ramp["time"], post.TRIGGER_START + 3e-9, 2e-6), VDD)
    write_table(tmp_path / "trigger_ramp.txt", {**ramp, "v(reset)": VDD - ramp["v(reset)"]})
    with pytest.raises(MeasurementError):
        post.trigger_charge(str(tmp_path), VDD, 25)
    trigger_tables(tmp_path)
    del ramp[post.RAMP_CURRENT]
    write_table(tmp_path / "trigger_ramp.txt", ramp)
    with pytest.raises(MeasurementError):
        post.trigger_charge(str(tmp_path), VDD, 25)
    trigger_tables(tmp_path)
    (tmp_path / "walk_250.txt").unlink()
    with pytest.raises(MeasurementError):
        post.trigger_charge(str(tmp_path), VDD, 25)


def test_detector_takes_the_worse_loop_in_either_order(tmp_path):
    restore_table(tmp_path)
    trigger_tables(tmp_path)
    time = np.linspace(0, 12e-6, 12001)
    for first, second in ((400e-9, 2e-6), (2e-6, 400e-9)):
        write_table(tmp_path / "detector_reference.txt", {"time": time, "v(xdut.xdetector.v0)": detector_step(time, first)})
        write_table(tmp_path / "detector_string.txt", {"time": time, "v(xdut.xdetector.foot)": detector_step(time, second)})
        figures = post.detector(str(tmp_path), VDD)
        loops = (figures["overshoot_reference_pct"], figures["overshoot_string_pct"])
        assert figures["overshoot_pct"] == max(loops)
        assert figures["overshoot_pct"] > 2 * min(loops)
        assert figures["step_reference_mv"] == pytest.approx(10, rel=1e-3)
    write_table(tmp_path / "detector_string.txt", {"time": time, "v(a)": detector_step(time, 1e-6)})
    with pytest.raises(MeasurementError):
        post.detector(str(tmp_path), VDD)


def ideal_event(time, start, energy, left, sink=1.2e-6, delay=30e-9):
    """Charge on the input, drain flag and reset edges of one event of an ideal channel."""
    event = energy * post.MEV_CHARGE
    rise = start + delay
    duration = (event + post.LEAKAGE * delay - left) / (sink - post.LEAKAGE)
    fall = rise + duration
    stored = (time > start) * (event + post.LEAKAGE * (time - start)) - sink * np.clip(time - rise, 0, duration)
    stored[time > fall] = left + post.LEAKAGE * (time[time > fall] - fall)
    return stored, (time >= rise) & (time <= fall), rise, fall


def logic(time, rise, fall, edge=10e-9):
    """Reset high from rise to fall with linear edges, crossing half the supply at rise + 5 ns and fall - 5 ns."""
    return VDD * np.clip((time - rise) / edge, 0, 1) * np.clip((fall - time) / edge, 0, 1)


def reset_tables(folder, feedback=1e-12, extra_fc=0.0, gate_shift=0.0, left=35e-15, missing=(), after_missing=False,
                 after_gap=10.2e-6, after_sink=1.2e-6, endless=None, twice=None, early=None, after_column=True,
                 range_mev=25, floor=None):
    """Reset runs of an ideal channel; below floor out stays put and the input takes the charge."""
    sink = 1.2e-6
    lines = post.RESET_LINES[range_mev]
    lowest, highest = lines[0], lines[-1]
    write_range(folder, range_mev)
    for value in lines:
        energy = post.file_energy(value)
        time = np.arange(0, 24e-6 + 1e-9, 2e-9)
        if energy in missing:
            stored = (time > post.CHARGE_START) * (value * post.MEV_CHARGE + post.LEAKAGE * (time - post.CHARGE_START))
            draining, reset = np.zeros_like(time, dtype=bool), np.zeros_like(time)
        else:
            stored, draining, rise, fall = ideal_event(time, post.CHARGE_START, value, left, sink)
            reset = logic(time, -1e-6 if energy == early else rise, time[-1] + 1e-6 if energy == endless else fall)
            if energy == twice:
                reset = np.maximum(reset, logic(time, fall + 1e-6, fall + 1.2e-6))
        switch = np.where(draining, sink, 1e-15 * time / time[-1])
        columns = {}
        if value == highest:
            switch = switch + draining * extra_fc * 1e-15 / (fall - rise)
            arrival = fall + after_gap
            corners = arrival + np.array([0, 1e-9, 5e-9, 6e-9])
            grid = np.unique(np.concatenate((time, corners)))
            stored, draining = np.interp(grid, time, stored), np.interp(grid, time, draining) > 0.5
            reset, switch, time = np.interp(grid, time, reset), np.interp(grid, time, switch), grid
            pulse = lowest * post.MEV_CHARGE / 5e-9
            columns[post.AFTER_CURRENT] = np.interp(time, corners, [0, pulse, pulse, 0], left=0, right=0)
            if not after_missing:
                second, second_draining, second_rise, second_fall = ideal_event(time, arrival, lowest, left, after_sink)
                stored = stored + second - (left + post.LEAKAGE * (time - fall)) * (time > arrival)
                reset = np.maximum(reset, logic(time, second_rise, second_fall))
                switch = np.where(second_draining, after_sink, switch)
            else:
                stored = stored + (time > arrival) * lowest * post.MEV_CHARGE
            if not after_column:
                del columns[post.AFTER_CURRENT]
        out, node = 2.25 - stored / feedback, np.full_like(time, 2.3)
        if floor is not None:
            clipped = out < floor
            node[clipped] += (stored[clipped] - feedback * (2.25 - floor)) / (feedback + post.DETECTOR_CAPACITANCE)
            out[clipped] = floor
        amp_out = 2.8 + 1.1 * (out - 2.25)
        shift = gate_shift * (time > fall + 50e-9) if energy not in missing else 0.0
        write_table(folder / f"reset_{energy}.txt", {
            "time": time, "v(out)": out, "v(in)": node, "v(reset)": reset,
            "v(xdut.amp_out)": amp_out, "v(xdut.xcsa.mf_gate)": amp_out - 0.05 + shift,
            "@m.xdut.xcsa.xmf.msky130_fd_pr__nfet_05v0_nvt[id]": 3e-9 + 1e-9 * (time > post.CHARGE_START),
            "@m.xdut.xsink.xsw.msky130_fd_pr__nfet_g5v0d10v5[id]": switch, **columns,
        })


def test_reset_balances_an_ideal_channel_and_finds_a_planted_path(tmp_path):
    # the 2 ns grid cuts the sink's edges, worth up to 1.2 uA times 2 ns
    for feedback in (1e-12, 2e-12):
        reset_tables(tmp_path, feedback=feedback)
        figures = post.reset(str(tmp_path), VDD)
        assert figures["feedback_pf"] == pytest.approx(feedback * 1e12, rel=1e-3)
        assert figures["charge_balance_fc"] < 2.5
        assert figures["residual_pct"] < 0.01
        assert figures["reset_missing_count"] == 0
        left = 35e-15 + post.LEAKAGE * post.OFFSET_AFTER_RELEASE
        assert figures["baseline_offset_mv"] == pytest.approx(-left / feedback * 1e3, abs=2.5 * 1e-12 / feedback)
    clean = post.reset(str(tmp_path), VDD)
    reset_tables(tmp_path, extra_fc=10, gate_shift=5e-3)
    figures = post.reset(str(tmp_path), VDD)
    assert figures["charge_balance_250_fc"] - clean["charge_balance_250_fc"] == pytest.approx(-10, abs=0.1)
    assert figures["charge_balance_fc"] > 7.5
    assert figures["gate_shift_mv"] == pytest.approx(5, rel=1e-3)


def test_reset_recovery_counts_to_the_linear_range_of_the_250_mev_event_alone(tmp_path):
    reset_tables(tmp_path)
    figures = post.reset(str(tmp_path), VDD)
    rise = post.CHARGE_START + 30e-9
    event = 250 * post.MEV_CHARGE + post.LEAKAGE * 30e-9
    expected = rise + (event - 25 * post.MEV_CHARGE) / (1.2e-6 - post.LEAKAGE) - post.CHARGE_START
    assert figures["recovery_us"] == pytest.approx(expected * 1e6, rel=2e-3)


def test_reset_times_the_30_mev_event_after_the_250_mev_release(tmp_path):
    time = np.arange(0, 24e-6, 2e-9)
    _, _, rise, fall = ideal_event(time, post.CHARGE_START, 30, 35e-15)
    lone = fall - rise - 10e-9
    for stretch in (1.01, 1 / 1.01):
        reset_tables(tmp_path, after_sink=1.2e-6 / stretch)
        figures = post.reset(str(tmp_path), VDD)
        _, _, second_rise, second_fall = ideal_event(time, post.CHARGE_START, 30, 35e-15, 1.2e-6 / stretch)
        after = second_fall - second_rise - 10e-9
        assert figures["duration_30_us"] == pytest.approx(lone * 1e6, rel=1e-4)
        assert figures["duration_30_after_250_us"] == pytest.approx(after * 1e6, rel=1e-4)
        assert figures["after_250_deviation_pct"] == pytest.approx(100 * (after / lone - 1), abs=0.01)
        assert abs(figures["after_250_deviation_pct"]) > 0.9
        assert figures["trigger_delay_30_after_250_ns"] == pytest.approx(35, abs=0.1)
        assert figures["after_250_gap_us"] == pytest.approx(10.205, abs=1e-3)


def test_reset_without_a_30_mev_reset_prints_the_rest_and_no_residual(tmp_path):
    reset_tables(tmp_path)
    clean = post.reset(str(tmp_path), VDD)
    reset_tables(tmp_path, missing=("30",))
    figures = post.reset(str(tmp_path), VDD)
    assert figures["reset_missing_30"] == 1 and figures["reset_missing_count"] == 1
    for name in ("residual_pct", "duration_30_us", "trigger_delay_30_ns", "charge_balance_30_fc", "after_250_deviation_pct"):
        assert name not in figures
    for name in ("duration_75_us", "trigger_delay_250_ns", "feedback_pf", "charge_balance_75_fc", "gate_shift_mv",
                 "baseline_offset_mv", "recovery_us", "duration_30_after_250_us"):
        assert figures[name] == pytest.approx(clean[name], rel=1e-6)
    assert figures["charge_balance_fc"] == max(abs(figures[f"charge_balance_{e}_fc"]) for e in ("75", "125", "190", "250"))
    reset_tables(tmp_path, missing=("30",), after_missing=True)
    figures = post.reset(str(tmp_path), VDD)
    assert figures["reset_missing_count"] == 2 and figures["reset_missing_30_after_250"] == 1
    assert "duration_30_after_250_us" not in figures
    assert figures["recovery_us"] == pytest.approx(clean["recovery_us"], rel=1e-6)
    reset_tables(tmp_path, after_missing=True)
    figures = post.reset(str(tmp_path), VDD)
    assert figures["reset_missing_count"] == 1 and figures["reset_missing_30_after_250"] == 1
    assert figures["residual_pct"] == pytest.approx(clean["residual_pct"], rel=1e-6)


@pytest.mark.parametrize("fault", [
    {"endless": "75"}, {"twice": "125"}, {"early": "190"}, {"missing": ("250",)}, {"after_column": False},
    {"after_gap": 9e-6}, {"after_gap": 12.5e-6},
])
def test_reset_fails_on_an_endless_double_or_absent_reset_and_a_misplaced_second_event(tmp_path, fault):
    reset_tables(tmp_path, **fault)
    with pytest.raises(MeasurementError):
        post.reset(str(tmp_path), VDD)


def test_reset_fails_on_a_missing_run(tmp_path):
    reset_tables(tmp_path)
    (tmp_path / "reset_190.txt").unlink()
    with pytest.raises(MeasurementError):
        post.reset(str(tmp_path), VDD)


def test_reset_in_the_8_mev_range_times_its_own_line_and_late_event(tmp_path):
    time = np.arange(0, 24e-6, 2e-9)
    _, _, rise, fall = ideal_event(time, post.CHARGE_START, 9.6, 35e-15)
    lone = fall - rise - 10e-9
    for stretch in (1.02, 1 / 1.02):
        reset_tables(tmp_path, range_mev=8, feedback=0.32e-12, after_sink=1.2e-6 / stretch)
        figures = post.reset(str(tmp_path), VDD)
        assert figures["range_mev"] == 8 and figures["reset_missing_count"] == 0
        assert figures["duration_9p6_us"] == pytest.approx(lone * 1e6, rel=1e-4)
        assert figures["residual_pct"] < 0.05
        assert figures["feedback_pf"] == pytest.approx(0.32, rel=1e-3)
        _, _, second_rise, second_fall = ideal_event(time, post.CHARGE_START, 9.6, 35e-15, 1.2e-6 / stretch)
        after = second_fall - second_rise - 10e-9
        assert figures["after_80_deviation_pct"] == pytest.approx(100 * (after / lone - 1), abs=0.02)
        assert abs(figures["after_80_deviation_pct"]) > 1.5
        assert "after_250_deviation_pct" not in figures
    # recovery counts to 8 MeV below the baseline, not 25
    event = 80 * post.MEV_CHARGE + post.LEAKAGE * 30e-9
    expected = post.CHARGE_START + 30e-9 + (event - 8 * post.MEV_CHARGE) / (1.2e-6 - post.LEAKAGE) - post.CHARGE_START
    assert figures["recovery_us"] == pytest.approx(expected * 1e6, rel=2e-3)
    # the 25 MeV range's files are not there
    write_range(tmp_path, 25)
    with pytest.raises(MeasurementError):
        post.reset(str(tmp_path), VDD)


def test_reset_reads_cf_on_the_linear_end_of_a_short_ramp(tmp_path):
    # in the 8 MeV range out climbs 1.3 V from its floor in about 0.35 us before the release
    reset_tables(tmp_path, range_mev=8, feedback=0.32e-12, floor=2.25 - 1.3)
    figures = post.reset(str(tmp_path), VDD)
    assert figures["feedback_pf"] == pytest.approx(0.32, rel=2e-3)
    assert figures["charge_balance_fc"] < 2.5
    reset_tables(tmp_path, range_mev=25, feedback=1e-12, floor=2.25 - 1.3)
    assert post.reset(str(tmp_path), VDD)["feedback_pf"] == pytest.approx(1.0, rel=2e-3)


def test_reset_of_the_8_mev_range_without_its_lowest_reset(tmp_path):
    reset_tables(tmp_path, range_mev=8, feedback=0.32e-12, missing=("9.6",))
    figures = post.reset(str(tmp_path), VDD)
    assert figures["reset_missing_9p6"] == 1 and figures["reset_missing_count"] == 1
    assert "residual_pct" not in figures and "after_80_deviation_pct" not in figures
    assert "duration_9p6_after_80_us" in figures


def mode_change_table(folder, change, before, after, change_resets=0, full_reset=False, over_resets=1,
                      early_reset=False, endless=False, pins=None):
    """An ideal run of the mode-change bench with the resets asked for."""
    change_at = post.MODE_CHANGE_AT
    full_at, over_at = change_at + post.MODE_FULL_AFTER, change_at + post.MODE_OVER_AFTER
    time = np.unique(np.concatenate((np.arange(0, over_at + 5e-6, 0.5e-6),
                                     np.arange(change_at, change_at + 20e-6, 2e-9),
                                     np.arange(full_at, full_at + 5e-6, 2e-9),
                                     np.arange(over_at, over_at + 5e-6, 2e-9))))
    reset = np.zeros_like(time)
    for index in range(change_resets):
        reset = np.maximum(reset, logic(time, change_at + 1e-6 + 3e-6 * index, change_at + 2e-6 + 3e-6 * index))
    if full_reset:
        reset = np.maximum(reset, logic(time, full_at + 40e-9, full_at + 0.4e-6))
    for index in range(over_resets):
        reset = np.maximum(reset, logic(time, over_at + 40e-9 + 2e-6 * index,
                                        time[-1] + 1e-6 if endless else over_at + 1.8e-6 + 2e-6 * index))
    if early_reset:
        reset = np.maximum(reset, logic(time, 5e-6, 6e-6))
    codes = pins or (post.RANGE_CODES[before], post.RANGE_CODES[after])
    level = [VDD * np.where(time < change_at + 5e-9, codes[0][bit], codes[1][bit]) for bit in (0, 1)]
    write_table(folder / f"mode_change_{change}.txt", {
        "time": time, "v(out)": np.full_like(time, 2.3), "v(reset)": reset, "v(range1)": level[0], "v(range0)": level[1]})
    (folder / f"mode_change_{change}_ranges.txt").write_text(f"range_before = {before}\nrange_after = {after}\n")


def test_mode_change_of_a_clean_run_counts_nothing(tmp_path):
    mode_change_table(tmp_path, "1", 8, 40)
    mode_change_table(tmp_path, "2", 40, 8, change_resets=1)
    figures = post.mode_change(str(tmp_path), VDD)
    assert figures["errors"] == 0
    assert figures["change_resets_8_to_40"] == 0 and figures["change_resets_40_to_8"] == 1
    assert figures["over_duration_40_to_8_us"] == pytest.approx(1.76 - 0.01, abs=0.01)


@pytest.mark.parametrize("fault", [
    {"change_resets": 2}, {"full_reset": True}, {"over_resets": 0}, {"over_resets": 2}, {"early_reset": True},
    {"endless": True},
])
def test_mode_change_counts_each_departure_in_either_run(tmp_path, fault):
    for faulty in ("1", "2"):
        mode_change_table(tmp_path, "1", 8, 40, **(fault if faulty == "1" else {}))
        mode_change_table(tmp_path, "2", 40, 8, **(fault if faulty == "2" else {}))
        figures = post.mode_change(str(tmp_path), VDD)
        assert figures["errors"] == 1
        name = "8_to_40" if faulty == "1" else "40_to_8"
        assert figures[f"errors_{name}"] == 1


def test_mode_change_adds_the_errors_of_both_runs(tmp_path):
    mode_change_table(tmp_path, "1", 8, 40, change_resets=3, full_reset=True)
    mode_change_table(tmp_path, "2", 40, 8, over_resets=0)
    figures = post.mode_change(str(tmp_path), VDD)
    assert figures["errors_8_to_40"] == 3 and figures["errors_40_to_8"] == 1 and figures["errors"] == 4


@pytest.mark.parametrize("damage", ["no_ranges", "garbled", "same", "odd_range", "pins", "no_run", "no_pin_column"])
def test_mode_change_fails_without_a_true_change(tmp_path, damage):
    mode_change_table(tmp_path, "1", 8, 40)
    mode_change_table(tmp_path, "2", 40, 8)
    ranges = tmp_path / "mode_change_2_ranges.txt"
    if damage == "no_ranges":
        ranges.unlink()
    elif damage == "garbled":
        ranges.write_text("range_before = 40\nrange_after =\n")
    elif damage == "same":
        mode_change_table(tmp_path, "2", 40, 40)
    elif damage == "odd_range":
        ranges.write_text("range_before = 40\nrange_after = 10\n")
    elif damage == "pins":
        mode_change_table(tmp_path, "2", 40, 8, pins=((1, 1), (1, 1)))
    elif damage == "no_run":
        (tmp_path / "mode_change_2.txt").unlink()
    else:
        table = read_table(tmp_path / "mode_change_2.txt")
        del table["v(range0)"]
        write_table(tmp_path / "mode_change_2.txt", table)
    with pytest.raises(MeasurementError):
        post.mode_change(str(tmp_path), VDD)


def test_mf_charge_integrates_to_the_trigger_and_refuses_an_unsaved_current(tmp_path):
    time = np.arange(0, 1.5e-6, 0.5e-9)
    column = "@m.xdut.xcsa.xmf.msky130_fd_pr__nfet_05v0_nvt[id]"
    for energy, excess, trigger in (("30", 2e-9, 1.2e-6), ("75", 6e-9, 1.1e-6)):
        current = 3e-9 + excess * (time > post.CHARGE_START)
        write_table(tmp_path / f"mf_charge_{energy}.txt", {"time": time, "v(reset)": VDD * (time > trigger), column: current})
    figures = post.mf_charge(str(tmp_path), VDD)
    assert figures["mf_charge_30_fc"] == pytest.approx(5e-9 * 0.2e-6 * 1e15, rel=0.02)
    assert figures["mf_charge_75_fc"] == pytest.approx(9e-9 * 0.1e-6 * 1e15, rel=0.02)
    assert figures["mf_charge_fc"] == pytest.approx(0.1, rel=0.05)
    write_table(tmp_path / "mf_charge_30.txt", {"time": time, "v(reset)": VDD * (time > 1.2e-6), column: np.full_like(time, 3e-9)})
    with pytest.raises(MeasurementError):
        post.mf_charge(str(tmp_path), VDD)
    (tmp_path / "mf_charge_75.txt").unlink()
    with pytest.raises(MeasurementError):
        post.mf_charge(str(tmp_path), VDD)


def test_detector_restore_of_a_known_time_constant(tmp_path):
    time = np.linspace(0, 12e-6, 12001)
    write_table(tmp_path / "detector_reference.txt", {"time": time, "v(xdut.xdetector.v0)": detector_step(time, 1e-6)})
    write_table(tmp_path / "detector_string.txt", {"time": time, "v(xdut.xdetector.foot)": detector_step(time, 1e-6)})
    trigger_tables(tmp_path)
    for tau in (2e-3, 4e-3):
        restore_table(tmp_path, tau=tau)
        figures = post.detector(str(tmp_path), VDD)
        assert figures["restore_ms"] == pytest.approx(tau * 1e3, rel=0.02)
        assert figures["overshoot_restore_pct"] == 0
        assert figures["step_restore_mv"] == pytest.approx(24, rel=0.02)
    restore_table(tmp_path, reset_high=True)
    with pytest.raises(MeasurementError):
        post.detector(str(tmp_path), VDD)
    (tmp_path / "detector_restore.txt").unlink()
    with pytest.raises(MeasurementError):
        post.detector(str(tmp_path), VDD)
