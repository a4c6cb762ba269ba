"""Tests of the transfer and waveform measurements"""

import math

import numpy as np
import pytest

from ampexcite import measure


def ideal(codes=1024, lsb=1e-6):
    return np.arange(codes) * lsb


def test_ideal_transfer_is_linear():
    dnl, inl = measure.linearity(ideal())
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_one_wide_step_shows_in_dnl_and_inl():
    current = ideal()
    current[512:] += 0.5e-6
    dnl, inl = measure.linearity(current)
    assert dnl[511] == pytest.approx(0.5, abs=1e-3)
    assert inl[512] == pytest.approx(0.5 * (1 - 512 / 1023), abs=1e-3)
    assert measure.worst(dnl) == pytest.approx(0.5, abs=1e-3)


def test_gain_and_offset_are_not_errors():
    dnl, inl = measure.linearity(2.5 * ideal() + 3e-6)
    assert np.max(np.abs(inl)) < 1e-9


def test_worst_keeps_sign_whichever_comes_first():
    assert measure.worst([0.1, -0.4, 0.3]) == -0.4
    assert measure.worst([0.3, -0.4, 0.1]) == -0.4
    assert measure.worst([0.4, -0.3]) == 0.4
    assert measure.worst([-0.3, 0.4]) == 0.4


def test_partition_step_sign():
    current = ideal()
    for code in range(16, 1024, 16):
        current[code:] += 0.2e-6
    assert measure.partition_step(current) == pytest.approx(1.2 * 1023 / (1023 + 63 * 0.2) - 1, rel=1e-3)
    current = ideal()
    for code in range(16, 1024, 16):
        current[code:] -= 0.2e-6
    assert measure.partition_step(current) < -0.15


@pytest.mark.parametrize("bad", [[], [1.0, float("nan"), 2.0], "text", [[1, 2], [3, 4]]])
def test_garbled_transfer_fails(bad):
    with pytest.raises(measure.MeasureError):
        measure.linearity(bad)


def test_falling_transfer_fails():
    with pytest.raises(measure.MeasureError):
        measure.linearity(ideal()[::-1])


def exponential(tau=10e-9, start=100e-9, step=1e-3):
    time = np.linspace(0, 600e-9, 6001)
    value = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settling_of_a_known_exponential():
    time, value = exponential()
    found = measure.settling_time(time, value, 100e-9, 1e-3, 0.5e-6)
    assert found == pytest.approx(10e-9 * math.log(1e-3 / 0.5e-6), rel=0.01)


def test_settling_of_a_falling_step():
    time, value = exponential(step=-1e-3)
    found = measure.settling_time(time, 1e-3 + value, 100e-9, 0.0, 0.5e-6)
    assert found == pytest.approx(10e-9 * math.log(1e-3 / 0.5e-6), rel=0.01)


def test_settling_counts_from_start_not_from_zero():
    time, value = exponential(start=200e-9)
    assert measure.settling_time(time, value, 200e-9, 1e-3, 0.5e-6) == pytest.approx(76e-9, rel=0.01)


def test_unsettled_waveform_fails():
    time, value = exponential(tau=200e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, 100e-9, 1e-3, 0.5e-6)


def test_settling_window_outside_fails():
    time, value = exponential()
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, 1e-6, 1e-3, 0.5e-6)


def test_tone_amplitude_of_known_sine():
    time = np.linspace(0, 200e-6, 4001)
    value = 1e-3 + 0.3e-6 * np.sin(2 * math.pi * 10e3 * time + 0.7) + 0.1e-6 * np.sin(2 * math.pi * 30e3 * time)
    assert measure.tone(time, value, 10e3) == pytest.approx(0.3e-6, rel=1e-3)
    assert measure.tone(time, value, 30e3) == pytest.approx(0.1e-6, rel=1e-3)


def test_tone_needs_whole_periods():
    time = np.linspace(0, 150e-6, 3001)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.sin(2 * math.pi * 10e3 * time), 10e3)


def test_sample_error_fits_gain_and_offset():
    codes = np.array([0, 100, 511, 512, 1023])
    samples = 2e-6 + 0.98e-6 * codes
    assert measure.sample_error(codes, samples) == pytest.approx(0, abs=1e-9)
    samples[2] += 0.98e-6
    error = measure.sample_error(codes, samples)
    assert 0.5 < error < 1.0


def test_sample_error_of_a_reversed_output_fails():
    codes = np.array([0, 1023])
    with pytest.raises(measure.MeasureError):
        measure.sample_error(codes, -1e-6 * codes)


def test_sample_error_needs_equal_lengths():
    with pytest.raises(measure.MeasureError):
        measure.sample_error([0, 1, 2], [0.0, 1.0])


def test_moves_while_high_counts_only_moves_in_the_high_phase():
    time = np.linspace(0, 40e-9, 4001)
    clock = np.where((time > 10e-9) & (time < 30e-9), 1.2, 0.0)
    early = np.where(time > 12e-9, 1.2, 0.0)
    on_time = np.where(time > 32e-9, 0.0, 1.2)
    assert measure.moves_while_high(time, clock, [on_time], 0.6) == 0
    assert measure.moves_while_high(time, clock, [early, on_time], 0.6) == 1
    assert measure.moves_while_high(time, clock, [on_time, early], 0.6) == 1
    assert measure.moves_while_high(time, 1.2 - clock, [on_time], 0.6) == 1


def test_crossings_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.crossings(time, time, 0.55) == pytest.approx([0.55])
    assert len(measure.crossings(time, 1 - time, 0.25)) == 1


def test_window_mean_and_its_bounds():
    time = np.linspace(0, 1, 101)
    assert measure.window_mean(time, 2 * time, 0.2, 0.4) == pytest.approx(0.6)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5, 1.5)
