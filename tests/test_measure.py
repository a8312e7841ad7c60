import numpy as np
import pytest

from edeclk import measure


def square(freq, delay, stop, step=1e-12, high=0.7, edge=10e-12):
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * freq) % 1.0
    ramp = np.clip(phase * (1 / freq) / edge, 0, 1)
    fall = np.clip((phase - 0.5) * (1 / freq) / edge, 0, 1)
    return t, high * (ramp - fall)


# CROSSINGS AND FREQUENCY
def test_frequency_of_known_clock():
    t, v = square(3.2e9, 0.0, 10e-9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_catches_factor_of_two():
    t, v = square(1.6e9, 0.0, 10e-9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(1.6e9, rel=1e-4)


def test_rising_and_falling_are_distinct():
    t, v = square(1e9, 0.0, 5e-9, edge=20e-12)
    rise = measure.crossings(t, v, 0.35, rising=True)
    fall = measure.crossings(t, v, 0.35, rising=False)
    assert rise[0] == pytest.approx(10e-12, abs=1e-13)
    assert fall[0] == pytest.approx(0.5e-9 + 10e-12, abs=1e-13)


def test_too_few_edges_fail():
    t, v = square(1e8, 0.0, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 0.35)


def test_garbled_waveform_fails():
    t, v = square(1e9, 0.0, 5e-9)
    v[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t[:-1], v, 0.35)


# PHASE ERROR
def test_phase_error_sign_and_size():
    ref = np.arange(40) * 2.5e-9
    fb_late = ref + 30e-12
    fb_early = ref - 30e-12
    _, late = measure.phase_errors(ref, fb_late)
    _, early = measure.phase_errors(ref, fb_early)
    assert np.allclose(late, 30e-12)
    assert np.allclose(early, -30e-12)


def test_lock_error_picks_worst_in_either_order():
    ref = np.arange(60) * 2.5e-9
    offsets = np.full(60, 5e-12)
    offsets[50] = -20e-12
    offsets[55] = 12e-12
    assert measure.lock_error(ref, ref + offsets, 20) == pytest.approx(20e-12)
    offsets[50], offsets[55] = 12e-12, -20e-12
    assert measure.lock_error(ref, ref + offsets, 20) == pytest.approx(20e-12)


def test_lock_error_ignores_cycles_before_window():
    ref = np.arange(60) * 2.5e-9
    offsets = np.full(60, 2e-12)
    offsets[10] = 400e-12
    assert measure.lock_error(ref, ref + offsets, 20) == pytest.approx(2e-12)


def test_lock_error_fails_on_missing_fb_edge():
    ref = np.arange(60) * 2.5e-9
    fb = np.delete(ref + 3e-12, 52)
    with pytest.raises(measure.MeasureError):
        measure.lock_error(ref, fb, 20)


def test_lock_error_fails_on_short_run():
    ref = np.arange(10) * 2.5e-9
    with pytest.raises(measure.MeasureError):
        measure.lock_error(ref, ref, 20)


# POWER AND SETTLING
def test_average_power_of_known_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, 1e-3, 3e-3)
    assert measure.average_power(t, current, 0.7, 6e-9, 9e-9) == pytest.approx(2.1e-3, rel=1e-6)
    assert measure.average_power(t, current, 0.7, 0.0, 10e-9) == pytest.approx(1.4e-3, rel=2e-3)


def test_average_power_window_outside_run_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, np.ones_like(t), 0.7, 5e-9, 12e-9)


def test_settling_time_of_exponential():
    t = np.linspace(0, 200e-9, 200001)
    v = 0.35 + 0.1 * np.exp(-t / 21e-9)
    expected = 21e-9 * np.log(0.1 / 1e-3)
    assert measure.settling_time(t, v, 0.35, 1e-3, 0.0) == pytest.approx(expected, rel=1e-3)
    v_low = 0.35 - 0.1 * np.exp(-t / 42e-9)
    assert measure.settling_time(t, v_low, 0.35, 1e-3, 0.0) == pytest.approx(2 * expected, rel=1e-3)


def test_unsettled_waveform_fails():
    t = np.linspace(0, 20e-9, 2001)
    v = 0.35 + 0.1 * np.exp(-t / 21e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(t, v, 0.35, 1e-3, 0.0)


# MODEL COMPARISON
def test_errors_in_order_follow_the_pfd_past_half_a_period():
    ref = np.arange(10) * 2.5e-9
    lag = np.array([450, 900, 1240, 1400, 1100, 600, 200, -40, -10, 5]) * 1e-12
    error = measure.errors_in_order(ref, ref + lag)
    assert np.allclose(error, lag)
    leading = measure.errors_in_order(ref, ref - lag)
    assert np.allclose(leading, -lag)


def test_errors_in_order_mark_missing_edges_and_slips():
    ref = np.arange(10) * 2.5e-9
    error = measure.errors_in_order(ref, ref[:7] + 30e-12)
    assert np.allclose(error[:7], 30e-12) and np.all(np.isnan(error[7:]))
    slipped = ref + 30e-12
    slipped[5:] += 2.5e-9
    assert np.all(np.isnan(measure.errors_in_order(ref, slipped)[5:]))


def test_errors_in_order_fail_without_fb():
    with pytest.raises(measure.MeasureError):
        measure.errors_in_order(np.arange(10) * 2.5e-9, [])


def test_step_error_of_known_pair_in_either_order():
    cycles = np.arange(100)
    transistors = 400e-12 * np.exp(-cycles / 24)
    modelled = 400e-12 * np.exp(-cycles / 30)
    # the gap peaks at cycle 27, where exp(-27/30) - exp(-27/24) = 0.0819
    assert measure.step_error(modelled, transistors, 400e-12) == pytest.approx(0.0819, abs=2e-4)
    assert measure.step_error(transistors, modelled, -400e-12) == pytest.approx(0.0819, abs=2e-4)
    assert measure.step_error(modelled, transistors, 800e-12) == pytest.approx(0.0410, abs=2e-4)


def test_step_error_sees_a_swapped_sign():
    response = 400e-12 * np.exp(-np.arange(50) / 24)
    assert measure.step_error(-response, response, 400e-12) == pytest.approx(2.0)


def test_step_error_fails_on_bad_input():
    response = 400e-12 * np.exp(-np.arange(50) / 24)
    broken = response.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.step_error(broken, response, 400e-12)
    with pytest.raises(measure.MeasureError):
        measure.step_error(response[:-1], response, 400e-12)
    with pytest.raises(measure.MeasureError):
        measure.step_error(response, response, 0.0)
