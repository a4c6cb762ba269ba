"""Tests of the yield record"""

import numpy as np
import pytest

from benches import transfer, yield_record


def write_sample(folder, currents, dnl=0.1, inl=0.2):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"transfer at tt\ndnl_lsb = {dnl}\ninl_lsb = {inl}\n")
    with open(folder / "sources.csv", "w") as table:
        table.write("source,current_a,conductance_s,volts\n")
        for name, current in zip(transfer.channel_names(), currents):
            table.write(f"{name},{current:.9e},1e-9,0.5\n")


def test_unit_spread_finds_the_sigma_and_the_binary_offset():
    rng = np.random.default_rng(5)
    dies = []
    for _ in range(400):
        unary = 16e-6 * (1 + 0.003 * rng.standard_normal(63))
        binary = np.array([1, 2, 4, 8]) * 1e-6 * (1.02 + 0.01 * rng.standard_normal(4))
        dies.append(np.r_[unary, binary])
    sigma, binary_mean, binary_sigma = yield_record.unit_spread(dies)
    assert sigma == pytest.approx(0.003, rel=0.05)
    assert binary_mean == pytest.approx(np.full(4, 0.02), abs=0.002)
    assert binary_sigma == pytest.approx(np.full(4, 0.01), rel=0.15)


def test_read_sample(tmp_path):
    currents = np.r_[np.full(63, 16e-6), [1e-6, 2e-6, 4e-6, 8e-6]]
    write_sample(tmp_path / "tt_sample_1", currents, dnl=0.25, inl=0.5)
    figures, read, conductances, volts = yield_record.read_sample(tmp_path / "tt_sample_1")
    assert figures == {"dnl_lsb": 0.25, "inl_lsb": 0.5}
    assert read == pytest.approx(currents)
    assert conductances == pytest.approx(np.full(67, 1e-9)) and volts == 0.5


def test_read_sample_fails_on_missing_or_short_input(tmp_path):
    with pytest.raises(yield_record.RecordError):
        yield_record.read_sample(tmp_path / "none")
    write_sample(tmp_path / "short", np.full(60, 16e-6))
    with pytest.raises(yield_record.RecordError):
        yield_record.read_sample(tmp_path / "short")
    write_sample(tmp_path / "twice", np.full(67, 16e-6))
    (tmp_path / "twice" / "command.log").write_text("dnl_lsb = 0.1\ndnl_lsb = 0.2\ninl_lsb = 0.3\n")
    with pytest.raises(yield_record.RecordError):
        yield_record.read_sample(tmp_path / "twice")


def test_trim_mends_a_partition_error():
    steps = yield_record.design_steps()
    die = next(yield_record.model_dies(np.random.default_rng(1), 1, 0.0, np.full(4, 0.03), np.zeros(4), np.zeros(67), 0.5))
    dnl, inl = yield_record.linearity_after_trim(die, steps)
    # 3% on every binary bit is 0.45 LSB at each unary step before trim, and within half a trim step after it
    assert dnl < 0.1 and inl < 0.1
