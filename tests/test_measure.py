import math

import numpy as np
import pytest

from fagre import measure
from fagre.measure import MeasurementError


def test_crossings_interpolate_and_keep_direction():
    time = np.linspace(0, 1, 101)
    value = np.sin(2 * math.pi * time)
    falls = measure.crossings(time, value, 0.0, rising=False)
    rises = measure.crossings(time, value, 0.5, rising=True)
    assert falls == pytest.approx([0.5], abs=1e-3)
    assert rises == pytest.approx([1 / 12], abs=2e-3)


def test_crrc_step_peaks_at_one_over_e_at_tau():
    time = np.linspace(0, 10e-6, 2001)
    for amplitude in (1e-3, -2e-3):
        grid, shaped = measure.crrc(time, np.where(time >= 2e-6, amplitude, 0.0), 1e-6)
        extreme = np.argmax(np.abs(shaped))
        assert shaped[extreme] == pytest.approx(amplitude / math.e, rel=2e-3)
        assert grid[extreme] - 2e-6 == pytest.approx(1e-6, abs=2e-8)


def test_enc_of_white_noise_matches_the_noise_bandwidth():
    frequency = np.logspace(0, 10, 4001)
    density = np.full_like(frequency, 10e-9)
    peak_per_fc = 0.3e-3
    expected = math.sqrt(density[0] ** 2 * measure.crrc_noise_bandwidth(1e-6)) / peak_per_fc * 1e-15 / measure.ELECTRON
    assert measure.enc_electrons(frequency, density, 1e-6, peak_per_fc) == pytest.approx(expected, rel=1e-3)
    assert measure.enc_electrons(frequency, 2 * density, 1e-6, peak_per_fc) == pytest.approx(2 * expected, rel=1e-3)


@pytest.mark.parametrize("frequency, density, peak", [
    ([1e3, 1e2, 1e4], [1e-9, 1e-9, 1e-9], 1e-3),
    ([1e2, 1e3, 1e4], [1e-9, 1e-9, 1e-9], 0.0),
    ([1e2, 1e3], [1e-9, float("nan")], 1e-3),
    ([], [], 1e-3),
])
def test_enc_rejects_bad_input(frequency, density, peak):
    with pytest.raises(MeasurementError):
        measure.enc_electrons(frequency, density, 1e-6, peak)


def leverage(energies, index):
    centred = energies - energies.mean()
    return 1 / len(energies) + centred[index] ** 2 / (centred ** 2).sum()


def test_inl_of_a_line_is_zero_and_a_bump_is_found_wherever_it_is():
    energies = np.array([0.5, 1, 2.5, 5, 10, 15, 20, 25])
    line = 0.044 * energies + 0.002
    assert measure.best_fit_inl_pct(energies, line, 25) == pytest.approx(0, abs=1e-9)
    full_scale = 0.044 * 25 + 0.002
    for index in (0, len(energies) - 1, 3):
        for bump in (2e-3, -2e-3, 4e-3):
            bumped = line.copy()
            bumped[index] += bump
            expected = 100 * abs(bump) * (1 - leverage(energies, index)) / full_scale
            assert measure.best_fit_inl_pct(energies, bumped, 25) == pytest.approx(expected, rel=0.02)


def test_inl_rejects_a_falling_or_short_curve():
    with pytest.raises(MeasurementError):
        measure.best_fit_inl_pct([1, 2, 3], [3, 2, 1], 25)
    with pytest.raises(MeasurementError):
        measure.best_fit_inl_pct([1, 2], [1, 2], 25)


def test_reset_residual_as_share_of_each_energy():
    energies = np.array([30, 75, 125, 190, 250.0])
    slope = 36.9e-9
    durations = slope * energies + 50e-9
    assert measure.reset_residual_pct(energies, durations) == pytest.approx(0, abs=1e-9)
    centred = energies - energies.mean()
    for index in (0, len(energies) - 1):
        for error in (3.3e-9, -3.3e-9):
            shifted = durations.copy()
            shifted[index] += error
            hat = 1 / len(energies) + centred * centred[index] / (centred ** 2).sum()
            residual = error * ((np.arange(len(energies)) == index) - hat) / slope
            expected = 100 * np.max(np.abs(residual) / energies)
            assert measure.reset_residual_pct(energies, shifted) == pytest.approx(expected, rel=0.02)
    shifted = durations.copy()
    shifted[0] += 3.3e-9
    assert measure.reset_residual_pct(energies, 2 * shifted) == pytest.approx(measure.reset_residual_pct(energies, shifted), rel=1e-6)


def test_step_response_of_a_first_order_fall():
    time = np.linspace(0, 2e-6, 20001)
    tau = 5e-9
    out = 2.3 - 0.2 * np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / tau), 0)
    rise, overshoot = measure.step_response(time, out, 1e-6, 1.5e-6)
    assert rise == pytest.approx(tau * math.log(9), rel=1e-2)
    assert overshoot == 0.0


def test_step_overshoot_of_a_second_order_fall():
    time = np.linspace(0, 2e-6, 40001)
    zeta, omega = 0.5, 2 * math.pi * 30e6
    t = np.clip(time - 1e-6, 0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    out = 2.3 - 0.1 * response
    _, overshoot = measure.step_response(time, out, 1e-6, 1.5e-6)
    assert overshoot == pytest.approx(100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2)), rel=1e-2)


def test_step_response_needs_a_falling_output():
    time = np.linspace(0, 2e-6, 101)
    with pytest.raises(MeasurementError):
        measure.step_response(time, 1 + time, 1e-6, 1.5e-6)


def test_settle_time_takes_the_last_excursion_and_the_idle_flag():
    time = np.linspace(0, 100e-6, 1001)
    out = np.where(time < 40e-6, 0.0, 2.0)
    assert measure.settle_time(time, out, 0.01) == pytest.approx(40e-6, abs=0.2e-6)
    idle = time < 20e-6
    idle |= time > 60e-6
    assert measure.settle_time(time, out, 0.01, idle) == pytest.approx(60e-6, abs=0.2e-6)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, out, 0.01, time < 90e-6)
