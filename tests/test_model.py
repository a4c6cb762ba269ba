"""Tests of the model of mismatch, trim and noise"""

import math

import numpy as np
import pytest

from ampexcite import elements, model, trim
from benches import die_blocks, transfer

BINARY = np.array([1.0, 2.0, 4.0, 8.0]) * 1e-6


def ideal(conductance=0.0, volts=0.0, unary=16e-6):
    return model.Die(np.full(63, unary), BINARY * unary / 16e-6, np.full(67, conductance), volts)


def test_ideal_die_gives_the_code():
    current = ideal().transfer()
    assert current == pytest.approx(np.arange(1024) * 1e-6, abs=1e-15)


def test_conductance_lowers_the_output_as_it_rises():
    conductance = 5e-9
    current = ideal(conductance).transfer([0, 1023])
    assert current[0] == 0.0
    assert current[1] == pytest.approx(1023e-6 / (1 + 500 * 67 * conductance), rel=1e-12)

    # the same channels, taken at 0.5 V, deliver more there than at 0 V
    lifted = ideal(conductance, volts=0.5).transfer([1023])[0]
    assert lifted > current[1]
    assert lifted == pytest.approx((1023e-6 + 67 * conductance * 0.5) / (1 + 500 * 67 * conductance), rel=1e-12)


def test_closed_form_matches_the_channel_build():
    rng = np.random.default_rng(3)
    die = model.Die(16e-6 * (1 + 0.003 * rng.standard_normal(63)), BINARY * (1 + 0.015 * rng.standard_normal(4)),
                    np.full(67, 4e-9), 0.3)
    channels = [elements.Channel(current, conductance, 0.3)
                for current, conductance in zip(np.r_[die.unary, die.binary], die.conductance)]
    # a channel line has slope -conductance in this model's sign
    channels = [elements.Channel(channel.current, -channel.conductance, channel.volts) for channel in channels]
    codes = [0, 1, 15, 16, 511, 512, 1023]
    assert die.transfer(codes) == pytest.approx(elements.transfer(channels, codes=codes), rel=1e-9, abs=1e-15)


def test_source_reads_one_channel():
    die = ideal(conductance=2e-9, volts=0.5)
    assert die.source(0, 0.5) == pytest.approx(16e-6)
    assert die.source(0, 0.0) == pytest.approx(16e-6 + 1e-9)
    assert die.source(66, 0.5) == pytest.approx(8e-6)


def test_die_refuses_wrong_sizes():
    with pytest.raises(model.ModelError):
        model.Die(np.full(62, 16e-6), BINARY, np.zeros(67), 0.0)
    with pytest.raises(model.ModelError):
        model.Die(np.full(63, 16e-6), BINARY, np.zeros(66), 0.0)
    with pytest.raises(model.ModelError):
        model.Die(np.full(63, np.nan), BINARY, np.zeros(67), 0.0)


def steps(gain=0.0025, unary=0.005):
    weights = lambda width: np.array([1 << bit for bit in range(width)], dtype=float)
    return model.TrimSteps(gain * weights(6), gain * weights(6), unary * weights(5), np.zeros(5))


def test_trim_scales_follow_the_bits():
    assert steps().scales(32, 16) == (1.0, 1.0)
    unary_scale, binary_scale = steps().scales(33, 16)
    assert unary_scale == pytest.approx(1.0025) and binary_scale == pytest.approx(1.0025)
    # 31 is 011111 against 100000: five bits up, the top one down
    assert steps().scales(31, 16)[0] == pytest.approx(1 - 0.0025)
    unary_scale, binary_scale = steps().scales(32, 14)
    assert unary_scale == pytest.approx(1 - 0.01) and binary_scale == 1.0
    with pytest.raises(model.ModelError):
        steps().scales(64, 16)


def test_production_trim_on_the_model_finds_the_error():
    # unary sources 1% high and the whole DAC 1% low after that
    die = model.Die(np.full(63, 16e-6 * 1.01 * 0.99), BINARY * 0.99, np.zeros(67), 0.0)
    result = trim.run(model.ModelTester(die, steps()), log=lambda line: None)
    assert result.unary == 14
    assert result.partition_step_lsb == pytest.approx(0.16, abs=0.01)
    assert result.gain == 36
    assert result.full_scale == pytest.approx(1.023e-3, rel=0.002)


def test_ideal_dac_gives_quantization_snr():
    result = model.spectrum(ideal().transfer())
    # 10 bits and an oversampling of 80 give about 81 dB
    assert 79.5 < result.snr_db < 81.5
    assert result.signal_rms == pytest.approx(511.5e-6 / math.sqrt(2), rel=1e-4)


def test_analog_noise_adds_in_the_band():
    quiet = model.spectrum(ideal().transfer())
    density = (50e-9) ** 2 / (model.BAND[1] - model.BAND[0])
    noisy = model.spectrum(ideal().transfer(), model.NoiseDensity([10.0, 1e5], [density, density]))
    assert noisy.analog_noise_rms == pytest.approx(50e-9, rel=0.01)
    expected = 20 * math.log10(quiet.signal_rms / math.hypot(quiet.noise_rms, 50e-9))
    assert noisy.snr_db == pytest.approx(expected, abs=0.05)


def test_second_harmonic_sets_the_sfdr():
    codes = np.arange(1024)
    amplitude = 511.5e-6
    bend = 2 / (amplitude * 10 ** 3)  # a second harmonic 60 dB below the tone
    current = codes * 1e-6 + bend * ((codes - 511.5) * 1e-6) ** 2
    result = model.spectrum(current)
    assert result.sfdr_dbc == pytest.approx(60.0, abs=0.2)
    # the second harmonic lies just above 20 kHz, so the SNR keeps the quantization alone
    assert result.snr_db > 79.5


def test_harmonic_bins_fold_their_aliases():
    assert model.harmonic_bins(64, 5) == [10, 14, 15, 19, 20, 24, 25, 29, 30]


def test_spectrum_refuses_bad_input():
    with pytest.raises(model.ModelError):
        model.spectrum(np.arange(1000) * 1e-6)
    with pytest.raises(model.ModelError):
        model.spectrum(np.arange(1024) * 1e-6, cycles=1024)


def test_noise_density_integrates_over_the_band():
    flat = model.NoiseDensity([10.0, 1e5], [4e-22, 4e-22])
    assert flat.rms() == pytest.approx(math.sqrt(4e-22 * 19980), rel=1e-3)
    flicker = model.NoiseDensity([10.0, 1e5], [1e-19, 1e-23])
    assert flicker.rms() == pytest.approx(math.sqrt(1e-18 * math.log(1000)), rel=2e-3)
    with pytest.raises(model.ModelError):
        flat.at([5.0])
    with pytest.raises(model.ModelError):
        model.NoiseDensity([100.0, 10.0], [1e-22, 1e-22])


def test_read_noise_turns_volts_into_amps():
    density = die_blocks.read_noise(" 2.0e+01  1.0e-06\n 2.0e+04  5.0e-07\n")
    admittance = abs(1 / 500 + 2j * math.pi * 2e4 * 10e-12)
    assert density.density[0] == pytest.approx((1e-6 / 500) ** 2, rel=1e-6)
    assert density.density[1] == pytest.approx((5e-7 * admittance) ** 2, rel=1e-9)


def test_read_noise_fails_on_bad_tables():
    with pytest.raises(transfer.BenchError):
        die_blocks.read_noise(" 2.0e+01  1.0e-06\n 2.0e+04  banana\n")
    with pytest.raises(transfer.BenchError):
        die_blocks.read_noise(" 2.0e+01  1.0e-06\n")
    with pytest.raises(transfer.BenchError):
        die_blocks.read_noise("")


def whole_circuit(die, volts=0.4, offset=None):
    currents = [die.source(index, volts) for index in range(67)]
    if offset:
        currents[offset[0]] *= 1 + offset[1]
    return [elements.Channel(current, 0.0, volts) for current in currents]


def test_same_die_passes_equal_currents():
    die = ideal(conductance=1e-9, volts=0.5)
    found = transfer.same_die(die, whole_circuit(die))
    assert [name for name, _, _ in found] == ["xsteer1", "xsteer32", "xsteer63", "xsteerb0", "xsteerb3"]


@pytest.mark.parametrize("difference", [0.003, -0.003])
def test_same_die_fails_on_another_die(difference):
    die = ideal(conductance=1e-9, volts=0.5)
    with pytest.raises(transfer.BenchError, match="another die"):
        transfer.same_die(die, whole_circuit(die, offset=(62, difference)))


def test_model_inl_error_in_both_orders():
    die = ideal()
    _, exact = model.inl(die)
    bent = exact.copy()
    bent[300] += 0.07
    assert transfer.model_inl_error(die, bent) == pytest.approx(0.07, abs=1e-9)
    bent[300] -= 0.14
    assert transfer.model_inl_error(die, bent) == pytest.approx(0.07, abs=1e-9)
    with pytest.raises(transfer.BenchError):
        transfer.model_inl_error(die, exact[:1000])
