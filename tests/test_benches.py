"""Tests of the benches' own helpers"""

import numpy as np
import pytest

from benches import generate, post


def test_sine_codes_span_full_scale():
    codes = generate.sine_codes()
    assert len(codes) == 32 and max(codes) == 1023 and min(codes) == 0
    assert codes[0] == 512 and codes[8] == 1023 and codes[24] == 0 and codes[16] == 512


def test_data_changes_just_after_the_rising_edge():
    line = generate.data_sources([0, 1])[0]
    assert f"{generate.seconds(generate.rising(1) + generate.DATA_DELAY)}" in line


def test_read_waveforms(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(ioutp)\n0 0.1\n1e-9 0.2\n2e-9 0.3\n")
    waves = post.read_waveforms(path)
    assert np.allclose(waves["v(ioutp)"], [0.1, 0.2, 0.3])


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(post.PostError):
        post.read_waveforms(tmp_path / "absent.txt")
    path = tmp_path / "wave.txt"
    path.write_text("time v(ioutp)\n0 0.1\n1e-9 x\n2e-9 0.3\n")
    with pytest.raises(post.PostError):
        post.read_waveforms(path)
    path.write_text("time v(ioutp)\n0 0.1 3\n1e-9 0.2 3\n2e-9 0.3 3\n")
    with pytest.raises(post.PostError):
        post.read_waveforms(path)
