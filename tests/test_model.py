import json
import math
import os

import numpy as np
import pytest

from fagre import model, model_bench, records
from fagre.measure import MEV_CHARGE, MeasurementError

PERIOD = model.SAMPLE_PERIOD


def flat_spectrum(density):
    return model.Spectrum(np.array([1.0, 1e9]), np.array([density, density]))


def channel(**changes):
    time = np.arange(0, 300e-6, 10e-9)
    fields = dict(
        baseline=2.3, gain=1e12, bandwidth=50e6, slew_rate=70e6, floor=0.05,
        output_noise=flat_spectrum(1e-30), pulse_time=time, pulse_shape=np.exp(-time / 20e-6),
        trigger_level=2.3 - 1.28, trigger_delay=7e-9, release_level=2.3 - 0.036, release_delay=12e-9,
        sink_current=1.2e-6, sink_noise=flat_spectrum(1e-40))
    fields.update(changes)
    return model.Channel(**fields)


# moving-window deconvolution

def exponential_record(steps, tau, count):
    time = np.arange(count) * PERIOD
    record = np.zeros(count)
    for start, height in steps:
        record += np.where(time >= start, height * np.exp(-(time - start) / tau), 0.0)
    return record


def test_return_fit_finds_one_exponential():
    time = np.arange(0, 300e-6, 10e-9)
    fit = model.fit_return(time, np.exp(-time / 20e-6))
    assert len(fit.pole) == 1
    assert fit.pole[0].real == pytest.approx(-1 / 20e-6, rel=1e-6)
    assert fit.error < 1e-9


def test_moving_window_recovers_piled_up_heights():
    tau = 20e-6
    time = np.arange(0, 300e-6, 10e-9)
    fit = model.fit_return(time, np.exp(-time / tau))
    steps = [(10e-6, 0.2), (14e-6, 0.05)]
    record = exponential_record(steps, tau, 3000)
    trapezoid = model.moving_window(record, fit, model.MWD_WINDOW, model.MWD_AVERAGE)
    for start, height in steps:
        reading = int(round(start / PERIOD)) + (model.MWD_WINDOW + model.MWD_AVERAGE) // 2
        assert trapezoid[reading] == pytest.approx(height, rel=1e-6)


def test_linear_amplitudes_read_each_pulse():
    tau = 20e-6
    time = np.arange(0, 300e-6, 10e-9)
    fit = model.fit_return(time, np.exp(-time / tau))
    record = 2.0 - exponential_record([(10e-6, 0.3), (30e-6, 0.1)], tau, 5000)
    heights = model.linear_amplitudes(record, 2.0, [10e-6, 30e-6], fit)
    assert heights == pytest.approx([0.3, 0.1], rel=1e-6)


def test_return_that_grows_is_refused():
    time = np.arange(0, 300e-6, 10e-9)
    with pytest.raises(MeasurementError):
        model.fit_return(time, np.exp(time / 100e-6))


# ramp fit

def triangle(depth, slope, start, floor_depth=2.0, release=0.04, count=1500):
    """Out of an ideal over-range event: baseline, a fall crossing the trigger at start, floor, ramp."""
    baseline = 2.3
    time = np.arange(count) * PERIOD
    fall = 100e6 * (time - (start - 1.28 / 100e6))
    ramp = depth - slope * (time - start)
    below = np.clip(np.minimum(np.minimum(np.maximum(fall, 0.0), ramp), floor_depth), release, None)
    below[time < start - 1.28 / 100e6] = 0.0
    return baseline - below, baseline


def test_triangle_depth_of_a_known_tip():
    samples, _ = triangle(depth=4.0, slope=1.2e6, start=2.0034e-6)
    depth = model.triangle_depth(samples, 1.28, 1.2e6, upper=0.9, lower=0.1)
    assert depth == pytest.approx(4.0, abs=1e-9)


def test_triangle_depth_follows_the_tip_and_the_slope_sign():
    samples, _ = triangle(depth=2.0, slope=1.2e6, start=2.0071e-6)
    assert model.triangle_depth(samples, 1.28, 1.2e6, 0.9, 0.1) == pytest.approx(2.0, abs=1e-9)
    assert model.triangle_depth(samples, 1.28, -1.2e6, 0.9, 0.1) < 0.5


def test_ramp_slope_of_a_known_ramp():
    samples, baseline = triangle(depth=3.0, slope=1.2e6, start=2.0e-6)
    assert model.ramp_slope(samples, baseline, 0.9, 0.1) == pytest.approx(1.2e6, rel=1e-9)


def test_triangle_without_a_trigger_crossing_fails():
    with pytest.raises(MeasurementError):
        model.triangle_depth(np.full(1000, 2.3), 1.28, 1.2e6, 0.9, 0.1)


# lines and noise

def test_fwhm_of_a_known_gaussian():
    values = np.random.default_rng(3).normal(100.0, 2.0, 20000)
    assert model.fwhm(values) == pytest.approx(2 * math.sqrt(2 * math.log(2)) * 2.0, rel=0.02)


def test_fwhm_refuses_a_garbled_line():
    with pytest.raises(MeasurementError):
        model.fwhm([1.0, float("nan"), 2.0])


def test_worst_line_in_either_order():
    assert model.worst({50: 0.03, 250: 0.01}) == (50, 0.03)
    assert model.worst({250: 0.01, 50: 0.03}) == (50, 0.03)


def test_noise_stream_follows_its_density():
    density = 4e-18
    stream = model.noise_stream(flat_spectrum(density), PERIOD, 1 << 16, np.random.default_rng(5))
    assert np.var(stream) == pytest.approx(density / (2 * PERIOD), rel=0.05)


def test_digitize_steps_by_one_code():
    step = (model.ADC_RANGE[1] - model.ADC_RANGE[0]) / 2**model.ADC_BITS
    codes = model.digitize(np.array([1.0, 1.0 + step, -1.0, 5.0]))
    assert codes[1] - codes[0] == pytest.approx(step)
    assert codes[2] == pytest.approx(step / 2) and codes[3] == pytest.approx(model.ADC_RANGE[1] - step / 2)


def test_reset_duration_of_an_ideal_channel():
    ideal = channel()
    charge = 100 * MEV_CHARGE
    expected = (charge - 0.036 / ideal.gain) / (ideal.sink_current - model.LEAKAGE) + ideal.release_delay
    assert model.reset_duration(ideal, 100) == pytest.approx(expected, rel=1e-9)
    assert model.reset_duration(channel(sink_current=2.4e-6), 100) < 0.6 * expected


def test_quiet_line_is_narrow_and_scaled():
    widths, scale, slope = model.line_widths(channel(), np.random.default_rng(1), energies=(50, 150), count=20)
    assert scale == pytest.approx(MEV_CHARGE * 1e12, rel=0.01)
    assert slope == pytest.approx((1.2e-6 - model.LEAKAGE) * 1e12, rel=1e-3)
    assert max(widths.values()) < 0.01


def test_sink_noise_widens_the_line():
    noisy = channel(sink_noise=flat_spectrum(1e-24))
    widths, _, _ = model.line_widths(noisy, np.random.default_rng(1), energies=(50, 150), count=60)
    charge_noise = math.sqrt(1e-24 / 2 / (50 * MEV_CHARGE / 1.2e-6))
    expected = 100 * model.FWHM_PER_SIGMA * charge_noise / 1.2e-6
    assert widths[50] == pytest.approx(expected, rel=0.35)


# linear pulses at rate

def exponential_channel(tau, density=1e-40):
    time = np.arange(0, 300e-6, 10e-9)
    return channel(pulse_time=time, pulse_shape=np.exp(-time / tau), output_noise=flat_spectrum(density))


# white noise of 0.2 mV rms, which dithers the converter's 0.18 mV steps
DITHER = 0.2e-3**2 * 2 * PERIOD


def exponential_fit(tau):
    time = np.arange(0, 300e-6, 10e-9)
    return model.fit_return(time, np.exp(-time / tau))


def test_heights_at_rate_of_ideal_exponentials():
    ideal = exponential_channel(100e-6)
    rng = np.random.default_rng(2)
    baseline = records.idle_baseline(ideal, rng)
    heights, dropped, piled = records.rate_readings(ideal, 20e3, 300, rng, baseline, piece=1 << 16)
    height = ideal.gain * records.RATE_ENERGY * MEV_CHARGE
    assert len(heights) + dropped > 250 and dropped == 0
    assert heights[~piled] == pytest.approx(height, rel=5e-4)
    assert np.sum(piled) > 0 and np.all(heights[piled] > 1.05 * height)


def test_pieces_read_as_one_record():
    ideal = exponential_channel(100e-6)
    whole, _, _ = records.rate_readings(ideal, 20e3, 100, np.random.default_rng(4), 2.3)
    pieces, _, _ = records.rate_readings(ideal, 20e3, 100, np.random.default_rng(4), 2.3, piece=5000)
    assert pieces == pytest.approx(whole, abs=1e-12)


@pytest.mark.parametrize("read_tau", [50e-6, 200e-6])
def test_shift_at_rate_of_a_mismatched_return(read_tau):
    tau, rate = 100e-6, 20e3
    ideal = exponential_channel(tau, DITHER)
    reading = exponential_fit(read_tau)
    rng = np.random.default_rng(6)
    baseline = records.idle_baseline(ideal, rng)
    isolated = records.linear_heights(ideal, records.RATE_ENERGY, 20, rng, reading, baseline)
    heights, _, piled = records.rate_readings(ideal, rate, 600, rng, baseline, reading)

    # tails of earlier pulses seen through a single-pole inverse of the wrong time constant
    decay, read_decay = math.exp(-PERIOD / tau), math.exp(-PERIOD / read_tau)
    window = model.MWD_WINDOW * PERIOD
    tail = rate * tau * (1 - math.exp(-window / tau)) * (decay - read_decay) / (1 - decay)
    height = ideal.gain * records.RATE_ENERGY * MEV_CHARGE
    shift = np.mean(heights[~piled]) / np.mean(isolated) - 1
    assert shift == pytest.approx(tail * height / np.mean(isolated), rel=0.05)


def test_piled_up_pulses_of_known_arrivals():
    arrivals = np.array([10e-6, 11e-6, 100e-6, 103e-6])
    piled = records.piled_up(arrivals, model.reading_index(arrivals))
    assert list(piled) == [True, True, False, False]


def test_rate_line_of_ideal_exponentials():
    dithered = exponential_channel(100e-6, DITHER)
    rows = records.rate_line(dithered, np.random.default_rng(8), rates=(20e3,), expected=560)
    assert [row["rate_hz"] for row in rows] == ["isolated", "20000"]
    isolated, stream = rows

    # the trapezoid's noise is the difference of two averages of 100 samples
    step = (model.ADC_RANGE[1] - model.ADC_RANGE[0]) / 2**model.ADC_BITS
    sigma = math.sqrt((DITHER / (2 * PERIOD) + step**2 / 12) * 2 / model.MWD_AVERAGE)
    width = 1e3 * model.FWHM_PER_SIGMA * sigma / (dithered.gain * MEV_CHARGE)
    assert isolated["events"] == 560 and float(isolated["fwhm_kev"]) == pytest.approx(width, rel=0.15)
    assert stream["events"] >= 500 and stream["piled_up"] > 0
    assert float(stream["alone_fwhm_kev"]) == pytest.approx(width, rel=0.15)
    assert abs(float(stream["alone_shift_kev"])) < 4 * float(stream["alone_shift_error_kev"])
    assert float(stream["shift_kev"]) > 10 * float(stream["alone_shift_error_kev"])


@pytest.mark.parametrize("rate", [0.0, -1e3, float("nan")])
def test_rate_that_is_not_positive_fails(rate):
    with pytest.raises(MeasurementError):
        records.rate_readings(exponential_channel(100e-6), rate, 100, np.random.default_rng(1), 2.3)


def test_too_few_pulses_at_rate_fail():
    with pytest.raises(MeasurementError):
        records.rate_line(exponential_channel(100e-6), np.random.default_rng(1), rates=(20e3,), expected=100)


def test_return_that_has_not_settled_fails():
    with pytest.raises(MeasurementError):
        records.rate_readings(exponential_channel(1e-3), 5e3, 100, np.random.default_rng(1), 2.3)


def test_channel_file_without_the_return_fails(tmp_path):
    path = tmp_path / "channel.json"
    model_bench.save_channel(exponential_channel(100e-6), str(path))
    data = json.loads(path.read_text())
    del data["pulse_shape"]
    path.write_text(json.dumps(data))
    assert records.main(["rate", str(path), str(tmp_path / "rate.csv")]) == 1
    assert not (tmp_path / "rate.csv").exists()

    data["pulse_shape"] = [0.0, "garbled"]
    path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError):
        records.fitted_return(model_bench.load_channel(str(path)))


# reading the block simulations

def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


def test_loop_parameters_of_an_ideal_loop(tmp_path):
    frequency = np.logspace(3, 9, 121)
    transimpedance = 1 / (2j * math.pi * frequency * 1e-12) / (1 + 1j * frequency / 50e6)
    rows = "\n".join(f"{f:.8e} {z.real:.8e} {z.imag:.8e}" for f, z in zip(frequency, transimpedance))
    write(tmp_path, "transimpedance.txt", "frequency vr(out) vi(out)\n" + rows + "\n")
    write(tmp_path, "output_noise.txt", "frequency onoise_spectrum\n1 1e-6\n10 1e-7\n")
    write(tmp_path, "operating_point.txt", "baseline_v = 2.3\nreference_v = 2.31\ninput_v = 2.4\n")
    point, gain, bandwidth, noise = model_bench.loop_parameters(str(tmp_path))
    assert gain == pytest.approx(1e12, rel=0.01)
    assert bandwidth == pytest.approx(50e6, rel=0.02)
    assert noise.at(1.0) == pytest.approx(1e-12)
    assert point["reference_v"] == 2.31


def test_missing_table_fails(tmp_path):
    write(tmp_path, "operating_point.txt", "baseline_v = 2.3\nreference_v = 2.31\ninput_v = 2.4\n")
    with pytest.raises(MeasurementError):
        model_bench.loop_parameters(str(tmp_path))


def test_garbled_values_fail(tmp_path):
    write(tmp_path, "sink_current.txt", "sink_current_a = nan\n")
    with pytest.raises(MeasurementError):
        model_bench.sink_parameters(str(tmp_path))
    write(tmp_path, "sink_noise.txt", "frequency onoise_spectrum\n10 1e-12\n1 1e-12\n")
    with pytest.raises(MeasurementError):
        model_bench.read_spectrum(os.path.join(tmp_path, "sink_noise.txt"), "onoise_spectrum")


def test_event_duration_of_a_known_reset(tmp_path):
    time = np.arange(0, 6.5e-6, 2e-9)
    reset = np.where((time > 1.03e-6) & (time < 4.73e-6), 3.3, 0.0)
    out = np.where(reset > 0, 0.1, 2.3)
    current = np.where(reset > 0, 1.2e-6, 0.0)
    rows = "\n".join(f"{t:.9e} {o} {r} {c}" for t, o, r, c in zip(time, out, reset, current))
    header = "time v(out) v(reset) @m.xdut.xsink.xsw.msky130_fd_pr__nfet_g5v0d10v5[id]\n"
    write(tmp_path, "event.txt", header + rows + "\n")
    duration, floor, drained = model_bench.event_duration(str(tmp_path), 3.3)
    assert duration == pytest.approx(3.7e-6, abs=4e-9)
    assert floor == 0.1 and drained == pytest.approx(1.2e-6)


# ranges and the release's reference

DETECTOR_WITH_IDLE = """* release against the held idle level
.subckt saturation_detector vdd vss out div vbl vref ibias reset reset_b range1 range0
xhold idle reset_b out vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmp vdd vss out idle reset comparator
.ends saturation_detector
"""

DETECTOR_WITHOUT_IDLE = """.subckt saturation_detector vdd vss out div vbl vref ibias reset reset_b range1 range0
* the idle level is not held yet
xcmp vdd vss out vbl reset comparator $ against idle
.ends saturation_detector
.subckt other a idle
r1 a idle 1k
.ends other
"""


def test_release_reference_is_the_held_idle_level_once_the_detector_has_one(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(DETECTOR_WITH_IDLE)
    assert model_bench.release_reference(str(path)) == "v(xdut.xdetector.idle)"
    path.write_text(DETECTOR_WITHOUT_IDLE)
    assert model_bench.release_reference(str(path)) == "v(xdut.vbl)"
    continued = DETECTOR_WITHOUT_IDLE.replace("xcmp vdd vss out vbl reset comparator", "xcmp vdd vss out\n+ idle reset comparator")
    path.write_text(continued)
    assert model_bench.release_reference(str(path)) == "v(xdut.xdetector.idle)"
    path.write_text(".subckt follower a b\nr1 a idle 1k\n.ends follower\n")
    with pytest.raises(MeasurementError):
        model_bench.release_reference(str(path))
    with pytest.raises(MeasurementError):
        model_bench.release_reference(str(tmp_path / "absent.spice"))


def model_deck(root, name, written):
    folder = root / "benches" / "model"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(f"""probe deck
.param range_mev=25
.csparam range_mev={{range_mev}}
v1 a 0 1
r1 a 0 1k
.control
op
echo "range_mev = {written}" > {name}_range.txt
echo "$release_reference" > reference.txt
.endc
.end
""")


def test_simulate_overrides_the_range_and_checks_what_the_deck_wrote(tmp_path):
    root, run = tmp_path / "root", tmp_path / "run"
    run.mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(DETECTOR_WITHOUT_IDLE)
    arguments = (str(run), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), str(root))
    model_deck(root, "probe", "$&range_mev")
    for range_mev in (8, 40):
        model_bench.simulate("probe", *arguments, range_mev)
        assert (run / "probe_range.txt").read_text().split() == ["range_mev", "=", str(range_mev)]
    assert (run / "reference.txt").read_text().strip() == "v(xdut.vbl)"
    model_deck(root, "probe", "25")
    with pytest.raises(MeasurementError):
        model_bench.simulate("probe", *arguments, 8)
    model_deck(root, "probe", "garbled")
    with pytest.raises(MeasurementError):
        model_bench.simulate("probe", *arguments, 25)


def test_fit_window_follows_the_range():
    for range_mev, feedback in ((8, 0.32e-12), (25, 1e-12), (40, 1.6e-12)):
        upper, lower = model.fit_window(channel(gain=1 / feedback, range_mev=range_mev))
        assert upper == pytest.approx(0.9 * range_mev * MEV_CHARGE / feedback, rel=1e-9)
        assert 0.85 < upper < 1.0
        assert lower == pytest.approx(0.072)


def test_pulse_parameters_scale_the_pulse_with_the_range(tmp_path):
    gain = 1 / 0.32e-12
    time = np.arange(0, 301e-6, 10e-9)
    since = np.clip(time - model_bench.PULSE_AT, 0, None)
    height = gain * 1.6 * MEV_CHARGE
    out = 2.3 - height * (time >= model_bench.PULSE_AT) * np.exp(-since / 20e-6)
    write(tmp_path, "return.txt", "time v(out)\n" + "\n".join(f"{t:.9e} {o:.9e}" for t, o in zip(time, out)) + "\n")
    edge_time = np.arange(0, 0.25e-6, 0.1e-9)
    edge = 2.3 - np.clip((edge_time - model_bench.EDGE_AT) * 70e6, 0, 1.1)
    write(tmp_path, "edge.txt", "time v(out)\n" + "\n".join(f"{t:.9e} {o:.9e}" for t, o in zip(edge_time, edge)) + "\n")
    pulse_time, shape, slew = model_bench.pulse_parameters(str(tmp_path), gain, 8)
    assert shape.max() == pytest.approx(1.0, rel=1e-3)
    assert slew == pytest.approx(70e6, rel=1e-3)
    # read as the 25 MeV range the pulse is a third of its ideal height
    with pytest.raises(MeasurementError):
        model_bench.pulse_parameters(str(tmp_path), gain, 25)
    (tmp_path / "edge.txt").unlink()
    with pytest.raises(MeasurementError):
        model_bench.pulse_parameters(str(tmp_path), gain, 8)


def detector_tables(folder, reference, offset):
    """A detector that triggers 1.24 V and releases 36 mV below a reference that sits offset above the probe's idle."""
    idle = 2.3
    time = np.arange(0, 22e-6, 5e-9)
    probe = idle - np.clip((time - 0.2e-6) * 0.1e6, 0, idle - 0.2)
    trigger_at = 0.2e-6 + 1.24 / 0.1e6
    columns = {"time": time, "v(probe)": probe, "v(reset)": 3.3 * (time > trigger_at), reference: probe * 0 + idle + offset}
    write(folder, "trigger_level.txt", table_text(columns))
    time = np.arange(0, 0.5e-6, 0.2e-9)
    probe = idle - np.clip((time - 0.2e-6) * 70e6, 0, 2.1)
    write(folder, "trigger_delay.txt", table_text({"time": time, "v(probe)": probe,
                                                    "v(reset)": 3.3 * (time > 0.2e-6 + 1.24 / 70e6 + 10e-9)}))
    time = np.arange(0, 12e-6, 2e-9)
    probe = np.minimum(0.2 + np.clip((time - 1e-6) * 0.02e6 * 10, 0, None), idle + 0.05)
    release_at = 1e-6 + (idle - 0.036 - 0.2) / 0.2e6
    write(folder, "release_level.txt", table_text({"time": time, "v(probe)": probe,
                                                    "v(reset)": 3.3 * (time < release_at), reference: probe * 0 + idle + offset}))
    time = np.arange(0, 2.5e-6, 0.5e-9)
    probe = np.minimum(0.2 + np.clip((time - 0.5e-6) * 1.2e6, 0, None), idle + 0.05)
    release_at = 0.5e-6 + (idle - 0.036 - 0.2) / 1.2e6
    write(folder, "release_delay.txt", table_text({"time": time, "v(probe)": probe,
                                                    "v(reset)": 3.3 * (time < release_at + 14e-9)}))


def table_text(columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"


def test_detector_levels_are_read_against_the_named_reference(tmp_path):
    for reference, offset in (("v(xdut.xdetector.idle)", 0.0), ("v(xdut.vbl)", 0.01)):
        detector_tables(tmp_path, reference, offset)
        trigger_offset, trigger_delay, release_offset, release_delay = model_bench.detector_parameters(
            str(tmp_path), 3.3, reference)
        assert trigger_offset == pytest.approx(1.24 + offset, abs=1e-3)
        assert release_offset == pytest.approx(0.036 + offset, abs=1e-3)
        assert trigger_delay == pytest.approx(10e-9, abs=0.5e-9)
        assert release_delay == pytest.approx(14e-9, abs=1e-9)
    with pytest.raises(MeasurementError):
        model_bench.detector_parameters(str(tmp_path), 3.3, "v(xdut.xdetector.idle)")
