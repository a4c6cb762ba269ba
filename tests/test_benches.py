"""Tests of the benches' own helpers"""

import math

import numpy as np
import pytest

from benches import generate, post, transfer

HEADER = """* tt
.lib models mos_tt_mismatch
.option seed=3 reltol=1e-4
.temp -40
.param vdd=3
.param dvdd=1.08
"""


def test_header_moves_to_trim_conditions_and_keeps_the_seed():
    text = transfer.header_at(HEADER, 27, 3.3, 1.2)
    assert ".temp 27" in text and ".param vdd=3.3" in text and ".param dvdd=1.2" in text
    assert "seed=3" in text and "mos_tt_mismatch" in text
    assert "-40" not in text


def test_header_without_a_supply_fails():
    with pytest.raises(transfer.BenchError):
        transfer.header_at(HEADER.replace(".param dvdd=1.08\n", ""), 27, 3.3, 1.2)


def test_stimulus_decodes_the_binary_bits():
    lines = transfer.stimulus()
    source = next(line for line in lines if line.startswith("Bb2 "))
    expression = source.split("V = ")[1].replace("v(dvdd)", "1").replace("v(code)", "code").replace("floor", "math.floor")
    for code in range(64):
        assert eval(expression, {"math": math, "code": code}) == (code >> 2 & 1)
    assert lines[0] == "Vcode code 0 0"


def test_read_values_by_operating_code():
    log = "noise\noperating code 0\ni(vmeter) = 1.5e-09\noperating code 512\ni(vmeter) = 5.12e-04\nv(ioutp) = 0.256\n"
    found = transfer.read_values(log)
    assert found[0]["i(vmeter)"] == 1.5e-09 and found[512]["v(ioutp)"] == 0.256


def test_garbled_value_fails():
    with pytest.raises(transfer.BenchError):
        transfer.read_values("operating code 0\ni(vmeter) = banana\n")


def test_trim_pins_follow_the_code():
    lines = transfer.trim_pins(33, 16)
    assert "Vtg0 tgin0 0 {dvdd}" in lines and "Vtg1 tgin1 0 0" in lines and "Vtg5 tgin5 0 {dvdd}" in lines
    assert "Vtu4 tuin4 0 {dvdd}" in lines and "Vtu3 tuin3 0 0" in lines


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
