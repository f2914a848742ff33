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


def damped_extreme(decay, omega):
    """Height of the first overswing of exp(-decay t) cos(omega t), from its turning point."""
    turn = (math.pi - math.atan(decay / omega)) / omega
    return math.exp(-decay * turn) * omega / math.hypot(decay, omega)


def ringing_return(time, start, height, decay, omega):
    t = np.clip(time - start, 0, None)
    return 2.3 - height * np.where(time >= start, np.exp(-decay * t) * np.cos(omega * t), 0)


def test_pulse_return_finds_height_undershoot_and_return_time():
    time = np.linspace(0, 300e-6, 300001)
    omega = 2 * math.pi / 40e-6
    for decay in (0.3 * omega, omega):
        out = ringing_return(time, 5e-6, 0.22, decay, omega)
        undershoot = damped_extreme(decay, omega)
        assert 0.01 < undershoot < 0.5
        height, found, back = measure.pulse_return(time, out, 5e-6, 2e-3)
        assert height == pytest.approx(0.22, rel=1e-3)
        assert found == pytest.approx(undershoot, rel=1e-2)
        outside = np.nonzero((time >= 5e-6) & (np.abs(out - 2.3) > 2e-3))[0][-1]
        assert back == pytest.approx(time[outside + 1] - 5e-6, abs=2e-9)


def test_pulse_return_fails_when_not_back_or_not_falling():
    time = np.linspace(0, 300e-6, 3001)
    with pytest.raises(MeasurementError):
        measure.pulse_return(time, 2.3 - 0.2 * (time > 5e-6), 5e-6, 2e-3)
    with pytest.raises(MeasurementError):
        measure.pulse_return(time, 2.3 + 0.2 * (time > 5e-6), 5e-6, 2e-3)


def test_rising_step_size_and_overshoot():
    time = np.linspace(0, 12e-6, 12001)
    settle = np.clip(time - 5e-6, 0, None)
    ring = 1 - np.exp(-settle / 100e-9) * np.cos(2 * math.pi * settle / 400e-9)
    value = 0.6 + 10e-3 * np.where(time >= 5e-6, ring, 0)
    size, overshoot = measure.rising_step(time, value, 5e-6)
    assert size == pytest.approx(10e-3, rel=1e-3)
    omega = 2 * math.pi / 400e-9
    assert overshoot == pytest.approx(damped_extreme(1 / 100e-9, omega), rel=1e-2)
    with pytest.raises(MeasurementError):
        measure.rising_step(time, 1.2 - value, 5e-6)


def test_charge_of_a_known_current_and_a_constant_table():
    time = np.linspace(0, 10e-6, 1001)
    current = 2e-9 * time / 10e-6
    assert measure.charge(time, current, 0, 10e-6) == pytest.approx(10e-15, rel=1e-9)
    assert measure.charge(time, -current, 5e-6, 10e-6) == pytest.approx(-7.5e-15, rel=1e-9)
    with pytest.raises(MeasurementError):
        measure.charge(time, np.full_like(time, 3e-9), 0, 10e-6)
    with pytest.raises(MeasurementError):
        measure.charge(time, current, 5e-6, 20e-6)


def test_ramp_capacitance_of_a_known_discharge():
    time = np.linspace(0, 2e-6, 2001)
    current = 1.2e-6 + 1e-9 * np.sin(time / 1e-7)
    for capacitance in (1e-12, 2e-12):
        voltage = 1.5 - 1.2e-6 * time / capacitance
        assert measure.ramp_capacitance(time, voltage, current, 0.5e-6, 1.5e-6) == pytest.approx(capacitance, rel=2e-3)
    with pytest.raises(MeasurementError):
        measure.ramp_capacitance(time, 1.5 + 1.2e6 * time, current, 0.5e-6, 1.5e-6)


def test_follow_time_of_a_known_exponential():
    time = np.linspace(0, 20e-3, 20001)
    target = np.where(time >= 1e-3, 1.0, 0.0)
    for tau in (1e-3, 3e-3):
        follower = target * (1 - np.exp(-np.clip(time - 1e-3, 0, None) / tau))
        assert measure.follow_time(time, follower, target, 1e-3) == pytest.approx(tau, rel=0.02)
    with pytest.raises(MeasurementError):
        measure.follow_time(time, np.zeros_like(time), target, 1e-3)
    with pytest.raises(MeasurementError):
        measure.follow_time(time, follower, target, 30e-3)
