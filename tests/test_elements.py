"""Tests of the transfer built from channel currents"""

import numpy as np
import pytest

from ampexcite import elements


def ideal_channels(lsb=1e-6, conductance=0.0):
    unary = [elements.Channel(16 * lsb, conductance) for _ in range(63)]
    binary = [elements.Channel((1 << bit) * lsb, conductance) for bit in range(4)]
    return unary + binary


def test_ideal_channels_give_a_straight_line():
    current = elements.transfer(ideal_channels())
    assert np.allclose(current, np.arange(1024) * 1e-6, atol=1e-15)


def test_switched_on_is_thermometer_and_binary():
    state = elements.switched_on(0x135)
    assert sum(state[:63]) == 0x13 and all(state[:0x13]) and not any(state[0x13:63])
    assert state[63:] == [True, False, True, False]


def test_output_conductance_solved_at_the_output_voltage():
    conductance = 1e-9
    channels = ideal_channels(conductance=conductance)
    current = elements.transfer(channels, codes=[1023])[0]
    # every channel sees V = 500 * I, so I = 1023 uA + 67 g 500 I
    expected = 1023e-6 / (1 - 67 * conductance * 500)
    assert current == pytest.approx(expected, rel=1e-9)


def test_leakage_adds_at_every_code():
    current = elements.transfer(ideal_channels(), leakage=2e-9, codes=[0, 5])
    assert current == pytest.approx([2e-9, 5e-6 + 2e-9], rel=1e-9)


def test_fit_through_two_voltages_and_back():
    channel = elements.Channel.fit([(0.25, 16.00e-6), (0.5, 15.99e-6), (0.5, 15.99e-6)])
    assert channel.conductance == pytest.approx(-0.04e-6, rel=1e-6)
    assert channel.at(0.25) == pytest.approx(16.00e-6, rel=1e-9)
    assert elements.Channel.fit([(0.3, 1e-6), (0.3, 1e-6)]).conductance == 0.0


@pytest.mark.parametrize("bad", [[], [(0.3,)], [(0.3, float("nan"))]])
def test_garbled_readings_fail(bad):
    with pytest.raises(elements.ElementError):
        elements.Channel.fit(bad)


def test_wrong_channel_count_and_code_fail():
    with pytest.raises(elements.ElementError):
        elements.transfer(ideal_channels()[:-1])
    with pytest.raises(elements.ElementError):
        elements.switched_on(1024)
