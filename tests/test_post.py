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


def channel_waveform(extra_reset=None, scaled_event=None, scale=1.0, missing_reset=None):
    time = np.arange(0, 54e-6, 2e-9)
    out = np.full_like(time, 2.3)
    reset = np.zeros_like(time)
    for index, (start, energy) in enumerate(post.CHANNEL_EVENTS):
        if energy > post.FULL_SCALE_MEV:
            if index != missing_reset:
                reset[(time > start + 20e-9) & (time < start + energy * 36.9e-9)] = VDD
            continue
        height = 0.2213 * (scale if index == scaled_event else 1.0)
        edge = np.clip((time - start) / 10e-9, 0, 1)
        out -= height * edge * np.exp(-np.clip(time - start, 0, None) / 2e-6)
    if extra_reset is not None:
        start = post.CHANNEL_EVENTS[extra_reset][0]
        reset[(time > start + 1e-6) & (time < start + 1.2e-6)] = VDD
    return time, out, reset


def test_channel_counts_nothing_on_a_clean_run_and_gets_ns_per_mev():
    time, out, reset = channel_waveform()
    errors, durations, deviation = post.channel_errors(time, out, reset, VDD)
    assert errors == 0
    assert deviation < 0.01
    assert (durations[250] - durations[100]) / 150 == pytest.approx(36.9e-9, rel=1e-3)


def test_channel_counts_a_reset_on_a_linear_event():
    time, out, reset = channel_waveform(extra_reset=2)
    errors, _, _ = post.channel_errors(time, out, reset, VDD)
    assert errors == 1


def test_channel_counts_a_missing_reset_and_a_low_amplitude():
    time, out, reset = channel_waveform(missing_reset=3)
    errors, durations, _ = post.channel_errors(time, out, reset, VDD)
    assert errors == 1 and 250 not in durations
    time, out, reset = channel_waveform(scaled_event=4, scale=0.97)
    errors, _, deviation = post.channel_errors(time, out, reset, VDD)
    assert errors == 1
    assert deviation == pytest.approx(3, rel=0.05)


def test_linearity_prints_100_when_a_reset_fires(tmp_path):
    time = np.arange(0, 1.2e-6, 0.5e-9)
    for energy in post.LINEARITY_ENERGIES:
        out = 2.3 - 0.044 * float(energy) * (time > 1.003e-6)
        reset = np.where((float(energy) == 25) & (time > 1.05e-6), VDD, 0.0)
        write_table(tmp_path / f"linearity_{energy}.txt", {"time": time, "v(out)": out, "v(reset)": reset})
    figures = post.linearity(str(tmp_path), VDD)
    assert figures["inl_pct"] == 100.0
    assert figures["gain_mv_per_mev"] == pytest.approx(44, rel=1e-3)


def test_linearity_fails_on_a_missing_energy(tmp_path):
    with pytest.raises(MeasurementError):
        post.linearity(str(tmp_path), VDD)


def test_power_uses_the_idle_window(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    current = np.where(time < 10e-6, -5e-3, -0.6e-3)
    write_table(tmp_path / "power.txt", {
        "time": time, "v(vdd)": np.full_like(time, 3.3), "i(vdd)": current,
        "v(vref_source)": np.full_like(time, 0.6), "i(vref_source)": np.zeros_like(time),
    })
    assert post.power(str(tmp_path), 3.3)["power_mw"] == pytest.approx(1.98, rel=1e-3)


def test_main_fails_when_the_run_left_nothing(tmp_path, capsys):
    assert post.main(["step", "--folder", str(tmp_path), "--vdd", "3.3"]) == 1


def test_sink_overshoot_of_a_known_step(tmp_path):
    time = np.linspace(0, 12e-6, 12001)
    settle = np.clip(time - 5e-6, 0, None)
    value = 0.6 + np.where(time >= 5e-6, 10e-3 * (1 - np.exp(-settle / 50e-9) * np.cos(2 * np.pi * settle / 400e-9)), 0)
    write_table(tmp_path / "sink.txt", {"time": time, "v(xsink.vs)": value})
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
