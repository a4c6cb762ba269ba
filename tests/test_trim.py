"""Tests of the production trim procedure"""

import math

import pytest

from ampexcite import trim


class ModelDac:
    """A DAC with a known partition error and gain error, and ideal trim steps."""

    def __init__(self, ratio=1.0, gain=1.0):
        self.ratio, self.gain = ratio, gain
        self.trims = (trim.GAIN_NOMINAL, trim.UNARY_NOMINAL)
        self.reads = 0

    def set_trims(self, gain, unary):
        self.trims = (gain, unary)

    def measure(self, codes):
        self.reads += 1
        gain_code, unary_code = self.trims
        master = self.gain * (1 + (gain_code - trim.GAIN_NOMINAL) * trim.GAIN_STEP) * 1e-6
        unary = 16 * self.ratio * (1 + (unary_code - trim.UNARY_NOMINAL) * trim.UNARY_STEP)
        return {code: master * ((code >> 4) * unary + (code & 15)) for code in codes}


def test_boundary_codes():
    codes = trim.boundary_codes()
    assert codes[:4] == [0, 15, 16, 31]
    assert codes[-1] == 1008 and 1007 in codes and len(codes) == 127


@pytest.mark.parametrize("ratio, expected", [(1.0, 16), (1.03, 10), (0.96, 24), (1.0101, 14)])
def test_partition_trim_code(ratio, expected):
    result = trim.run(ModelDac(ratio=ratio), log=lambda line: None)
    assert result.unary == expected
    assert result.partition_step_lsb == pytest.approx(16 * ratio - 16, rel=1e-6)


@pytest.mark.parametrize("gain, expected", [(1.0, 32), (1.02, 24), (0.95, 53)])
def test_gain_trim_brings_full_scale_within_a_step(gain, expected):
    result = trim.run(ModelDac(gain=gain), log=lambda line: None)
    assert result.gain == expected
    assert abs(result.full_scale / trim.TARGET_FULL_SCALE - 1) <= trim.GAIN_STEP / 2 + 1e-9


def test_codes_clamp_at_the_ends():
    result = trim.run(ModelDac(ratio=1.2, gain=0.7), log=lambda line: None)
    assert (result.unary, result.gain) == (0, 63)


def test_missing_reading_fails():
    class Short(ModelDac):
        def measure(self, codes):
            readings = super().measure(codes)
            readings.pop(codes[3], None)
            return readings

    with pytest.raises(trim.TrimError):
        trim.run(Short(), log=lambda line: None)


def test_garbled_reading_fails():
    class Garbled(ModelDac):
        def measure(self, codes):
            return {code: math.nan for code in codes}

    with pytest.raises(trim.TrimError):
        trim.run(Garbled(), log=lambda line: None)
