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


def uneven_grid(stop=200e-6):
    """Coarse 50 ns steps with bursts of 10 ps steps, as a simulator takes them around clock edges."""
    coarse = np.arange(0, stop, 50e-9)
    fine = (np.arange(0, stop, 312.5e-9)[:, None] + np.arange(-50, 51)[None, :] * 10e-12).ravel()
    grid = np.unique(np.concatenate([coarse, fine[(fine > 0) & (fine < stop)], [stop]]))
    return grid


def test_tone_integral_of_known_tones_on_an_uneven_grid():
    time = uneven_grid()
    value = 1e-3 + 0.3e-6 * np.sin(2 * math.pi * 10e3 * time + 0.7) + 0.1e-6 * np.sin(2 * math.pi * 20e3 * time)
    assert measure.tone_integral(time, value, 10e3, 0, 200e-6) == pytest.approx(0.3e-6, rel=1e-3)
    assert measure.tone_integral(time, value, 20e3, 50e-6, 150e-6) == pytest.approx(0.1e-6, rel=1e-3)
    assert measure.tone_integral(time, value, 30e3, 0, 100e-6) < 1e-9


def test_tone_integral_counts_narrow_pulses_by_their_area():
    time = uneven_grid(100e-6)
    edges = np.arange(312.5e-9, 100e-6, 312.5e-9)
    charge = 10e-15 * (1 + 0.5 * np.sin(2 * math.pi * 10e3 * edges))
    value = np.zeros_like(time)
    for moment, area in zip(edges, charge):
        # triangles 0.2 ns wide at the base, so each holds its charge
        value += np.maximum(0, 1 - np.abs(time - moment) / 0.1e-9) * area / 0.1e-9
    expected = 10e-15 * 3.2e6 * 0.5
    assert measure.tone_integral(time, value, 10e3, 0, 100e-6) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("window", [(0, 150e-6), (-100e-6, 100e-6), (150e-6, 250e-6), (100e-6, 100e-6)])
def test_tone_integral_window_must_hold_whole_periods_inside(window):
    time = uneven_grid()
    with pytest.raises(measure.MeasureError):
        measure.tone_integral(time, np.sin(2 * math.pi * 10e3 * time), 10e3, *window)


def test_tone_integral_of_garbled_input_fails():
    time = uneven_grid()
    value = np.sin(2 * math.pi * 10e3 * time)
    with pytest.raises(measure.MeasureError):
        measure.tone_integral(time, value[:-1], 10e3, 0, 100e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone_integral(time[::-1], value, 10e3, 0, 100e-6)
    value[100] = float("inf")
    with pytest.raises(measure.MeasureError):
        measure.tone_integral(time, value, 10e3, 0, 100e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone_integral(time, np.sin(time), 0, 0, 100e-6)


def test_stepped_over_counts_only_moments_inside_wide_steps():
    time = np.array([0, 1e-9, 1.1e-9, 2e-9, 2.5e-9, 3e-9])
    assert measure.stepped_over(time, [1.05e-9, 2.2e-9], 0.6e-9) == 0
    assert measure.stepped_over(time, [1.05e-9, 2.2e-9], 0.2e-9) == 1
    assert measure.stepped_over(time, [0.5e-9, 1.05e-9, 1.5e-9], 0.2e-9) == 2
    assert measure.stepped_over(time, [1.5e-9, 0.5e-9], 0.2e-9) == 2
    assert measure.stepped_over(time, [0.0, 3e-9], 0.6e-9) == 1


def test_stepped_over_needs_moments_inside_and_rising_times():
    time = np.array([0, 1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.stepped_over(time, [3e-9], 0.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.stepped_over(time[::-1], [1e-9], 0.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.stepped_over(time, [], 0.2e-9)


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


def clock_pulse(time):
    """1.2 V from 50 ns to 150 ns, with 10 ns linear edges."""
    return np.interp(time, [0, 45e-9, 55e-9, 145e-9, 155e-9, 300e-9], [0, 0, 1.2, 1.2, 0, 0])


def test_edge_finds_each_direction():
    time = np.linspace(0, 300e-9, 3001)
    clock = clock_pulse(time)
    assert measure.edge(time, clock, 0.6, 0, 300e-9, falling=True) == pytest.approx(150e-9, abs=1e-12)
    assert measure.edge(time, clock, 0.6, 0, 300e-9, falling=False) == pytest.approx(50e-9, abs=1e-12)
    assert measure.edge(time, clock, 0.3, 100e-9, 200e-9, falling=True) == pytest.approx(152.5e-9, abs=1e-12)


def test_edge_needs_exactly_one_crossing():
    time = np.linspace(0, 300e-9, 3001)
    clock = clock_pulse(time)
    with pytest.raises(measure.MeasureError):
        measure.edge(time, clock, 0.6, 0, 100e-9, falling=True)
    with pytest.raises(measure.MeasureError):
        measure.edge(time, clock + clock_pulse(time - 120e-9), 0.6, 0, 300e-9, falling=True)
    with pytest.raises(measure.MeasureError):
        measure.edge(time, clock, 0.6, 100e-9, 400e-9, falling=True)


def load_step(time, moment=100e-9, before=511e-6, after=512e-6, tau=5e-9):
    """A current step through a first-order load."""
    return before + (after - before) * np.where(time < moment, 0.0, 1 - np.exp(-np.maximum(time - moment, 0) / tau))


def glitch_grid():
    return np.linspace(0, 400e-9, 40001)


def test_glitch_of_an_ideal_step_is_zero():
    time = glitch_grid()
    absolute, net = measure.glitch(time, load_step(time), 100e-9, 511e-6, 512e-6, 5e-9, 90e-9, 395e-9)
    assert absolute < 1e-19 and abs(net) < 1e-19
    time = np.linspace(0, 400e-9, 40000)
    absolute, net = measure.glitch(time, load_step(time), 100e-9, 511e-6, 512e-6, 5e-9, 90e-9, 395e-9)
    assert absolute < 2e-19


def test_glitch_of_a_known_charge_either_sign():
    time = glitch_grid()
    charge, width = 4e-15, 5e-9
    pulse = np.where(time < 100e-9, 0.0, charge / width * np.exp(-np.maximum(time - 100e-9, 0) / width))
    absolute, net = measure.glitch(time, load_step(time) + pulse, 100e-9, 511e-6, 512e-6, 5e-9, 90e-9, 395e-9)
    assert absolute == pytest.approx(charge, rel=0.01) and net == pytest.approx(charge, rel=0.01)
    absolute, net = measure.glitch(time, load_step(time) - pulse, 100e-9, 511e-6, 512e-6, 5e-9, 90e-9, 395e-9)
    assert absolute == pytest.approx(charge, rel=0.01) and net == pytest.approx(-charge, rel=0.01)


def test_glitch_of_a_late_or_early_step():
    time = glitch_grid()
    absolute, net = measure.glitch(time, load_step(time, moment=101e-9), 100e-9, 511e-6, 512e-6, 5e-9, 90e-9, 395e-9)
    assert absolute == pytest.approx(1e-15, rel=0.01) and net == pytest.approx(-1e-15, rel=0.01)
    absolute, net = measure.glitch(time, load_step(time), 101e-9, 511e-6, 512e-6, 5e-9, 90e-9, 395e-9)
    assert absolute == pytest.approx(1e-15, rel=0.01) and net == pytest.approx(1e-15, rel=0.01)


def test_glitch_of_a_step_of_the_wrong_sign():
    time = glitch_grid()
    falling = load_step(time, before=512e-6, after=511e-6)
    absolute, net = measure.glitch(time, falling, 100e-9, 511e-6, 512e-6, 5e-9, 90e-9, 395e-9)
    expected = 2e-6 * (295e-9 - 5e-9 * (1 - math.exp(-59)))
    assert absolute == pytest.approx(expected, rel=1e-3) and net == pytest.approx(-expected, rel=1e-3)


def test_glitch_of_a_crossing_difference_counts_both_lobes():
    time = np.array([0, 10e-9, 20e-9, 30e-9])
    absolute, net = measure.glitch(time, [0, 1e-6, -1e-6, 0], 0, 0, 0, 5e-9, 0, 30e-9)
    assert absolute == pytest.approx(1e-14) and net == pytest.approx(0, abs=1e-24)


@pytest.mark.parametrize("window", [(-10e-9, 300e-9), (90e-9, 410e-9), (150e-9, 300e-9), (300e-9, 200e-9)])
def test_glitch_window_outside_fails(window):
    time = glitch_grid()
    with pytest.raises(measure.MeasureError):
        measure.glitch(time, load_step(time), 100e-9, 511e-6, 512e-6, 5e-9, *window)


def test_glitch_of_garbled_input_fails():
    time = glitch_grid()
    current = load_step(time)
    with pytest.raises(measure.MeasureError):
        measure.glitch(time, current[:-1], 100e-9, 511e-6, 512e-6, 5e-9, 90e-9, 395e-9)
    current[5000] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.glitch(time, current, 100e-9, 511e-6, 512e-6, 5e-9, 90e-9, 395e-9)
    with pytest.raises(measure.MeasureError):
        measure.glitch(time[::-1], load_step(time), 100e-9, 511e-6, 512e-6, 5e-9, 90e-9, 395e-9)
    with pytest.raises(measure.MeasureError):
        measure.glitch("time", load_step(time), 100e-9, 511e-6, 512e-6, 5e-9, 90e-9, 395e-9)
    with pytest.raises(measure.MeasureError):
        measure.glitch(time, load_step(time), 100e-9, 511e-6, 512e-6, 0, 90e-9, 395e-9)


def test_rises_count_each_rise_after_start_and_a_high_start():
    time = np.linspace(0, 10, 1001)
    pulses = np.where((time > 2) & (time < 3), 1.0, 0.0) + np.where(time > 6, 1.0, 0.0)
    assert measure.rises(time, pulses, 0.5, 0) == 2
    assert measure.rises(time, pulses, 0.5, 4) == 1
    assert measure.rises(time, pulses, 0.5, 2.5) == 2
    assert measure.rises(time, pulses, 0.5, 7) == 1
    assert measure.rises(time, 1 - pulses, 0.5, 4) == 1
    assert measure.rises(time, 1 - pulses, 0.5, 0) == 2
    assert measure.rises(time, pulses, 1.5, 0) == 0


def test_rises_of_garbled_input_or_outside_start_fail():
    time = np.linspace(0, 10, 11)
    with pytest.raises(measure.MeasureError):
        measure.rises(time, np.zeros(10), 0.5, 0)
    with pytest.raises(measure.MeasureError):
        measure.rises(time, np.zeros(11), 0.5, 12)
    with pytest.raises(measure.MeasureError):
        measure.rises(time, np.full(11, np.nan), 0.5, 0)


def test_last_entry_finds_the_final_crossing_either_way():
    time = np.linspace(0, 10, 1001)
    bounce = np.where((time > 2) & (time < 3), 1.0, 0.0) + np.where(time > 6, 1.0, 0.0)
    assert measure.last_entry(time, bounce, 0.5, 0, above=True) == pytest.approx(6.005, abs=0.01)
    assert measure.last_entry(time, 1 - bounce, 0.5, 0, above=False) == pytest.approx(6.005, abs=0.01)
    assert measure.last_entry(time, bounce, 0.5, 7, above=True) == 7
    with pytest.raises(measure.MeasureError):
        measure.last_entry(time, bounce, 0.5, 0, above=False)
    with pytest.raises(measure.MeasureError):
        measure.last_entry(time, bounce, 0.5, 11, above=True)
