"""Tests of the sine record's segments, stitching and harmonics"""

import math

import numpy as np
import pytest

from benches import sine_record


def test_segments_cover_the_period_once_after_their_leads():
    covered = []
    for segment in range(sine_record.SEGMENTS):
        indices = sine_record.segment_indices(segment)
        assert len(indices) == sine_record.SAMPLES // sine_record.SEGMENTS + sine_record.LEAD
        covered += indices[sine_record.LEAD:]
    assert sorted(covered) == list(range(sine_record.SAMPLES))
    assert sine_record.segment_indices(0)[:sine_record.LEAD] == [316, 317, 318, 319]


def test_stitch_puts_each_sample_in_its_place():
    segments = [[float(index) for index in sine_record.segment_indices(segment)] for segment in range(sine_record.SEGMENTS)]
    record = sine_record.stitch(segments)
    assert list(record) == list(range(sine_record.SAMPLES))


def test_stitch_with_a_short_segment_fails():
    segments = [[0.0] * 44 for _ in range(sine_record.SEGMENTS)]
    segments[3] = segments[3][:20]
    with pytest.raises(sine_record.RecordError):
        sine_record.stitch(segments)


@pytest.mark.parametrize("second, third", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_harmonics_of_a_known_record(second, third):
    phase = 2 * math.pi * np.arange(320) / 320
    record = 0.5 + np.sin(phase) + second * np.sin(2 * phase) + third * np.cos(3 * phase)
    found = sine_record.harmonics_dbc(record)
    assert found[2] == pytest.approx(20 * math.log10(second), abs=0.01)
    assert found[3] == pytest.approx(20 * math.log10(third), abs=0.01)
    assert found[4] < -200


def test_a_record_without_a_tone_fails():
    with pytest.raises(sine_record.RecordError):
        sine_record.harmonics_dbc(np.full(320, 0.3))


def test_ideal_codes_span_full_scale():
    codes = sine_record.codes()
    assert len(codes) == 320 and min(codes) == 0 and max(codes) == 1023 and codes[0] == 512
