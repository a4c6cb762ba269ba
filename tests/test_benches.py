"""Tests of the benches' own helpers"""

import math
from pathlib import Path

import numpy as np
import pytest

from ampexcite import measure
from benches import generate, post


def test_sine_codes_span_full_scale():
    codes = generate.sine_codes()
    assert len(codes) == generate.SINE_SAMPLES and max(codes) == 1023 and min(codes) == 0
    assert codes[0] == 512 and codes[2] == 1023 and codes[4] == 512 and codes[6] == 0
    assert codes[1] + codes[5] == 1023


def test_data_changes_just_after_the_rising_edge():
    line = generate.data_sources([0, 1])[0]
    assert f"{generate.seconds(generate.rising(1) + generate.DATA_DELAY)} " in line
    line = generate.data_sources([0, 1], first=0)[0]
    assert f"{generate.seconds(generate.rising(0) + generate.DATA_DELAY)} " in line
    assert generate.seconds(generate.rising(1) + generate.DATA_DELAY) not in line


def test_sine_deck_covers_every_sample_and_whole_codes_of_power():
    deck = "\n".join(generate.sine_deck())
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2].rstrip("n")) * 1e-9
    last = generate.falling(generate.SINE_SAMPLES + generate.SINE_FIRST)
    assert last - post.SAMPLE_WINDOW[1] < stop
    assert f"from={generate.seconds(generate.falling(generate.SINE_FIRST))} to={generate.seconds(last)}" in deck
    release = float(next(line for line in deck.splitlines() if line.startswith("Vrst ")).split()[5].rstrip("n")) * 1e-9
    assert release < generate.rising(generate.SINE_FIRST)


def test_ripple_bursts_stop_after_their_periods():
    lines = generate.ripple_supplies(5e-6, 215e-6, 2)
    assert "Vavdd_ripple avdd avdd_ripple sin(0 0.1 10k 5.0u)" in lines
    assert "Vavdd_stop avdd_ripple avdd_clean sin(0 0.1 10k 205.0u 0 180)" in lines
    assert "Vdvdd_stop dvdd_ripple dvdd_clean sin(0 0.1 10k 415.0u 0 180)" in lines
    lines = generate.ripple_supplies(None, 1e-6, 1)
    assert "Vavdd avdd 0 {vdd}" in lines and "Vdvdd dvdd_clean 0 {dvdd}" in lines
    assert not any(line.startswith("Vavdd_") for line in lines)
    assert generate.ripple_windows() == pytest.approx((5e-6, 215e-6))


@pytest.mark.parametrize("supply, other", [("avdd", "dvdd"), ("dvdd", "avdd")])
def test_ripple_clock_deck_runs_the_clock_and_ripples_one_supply(supply, other):
    deck = generate.ripple_clock_deck(supply)
    clock = next(line for line in deck if line.startswith("Vclk "))
    assert "pwl(" in clock and generate.seconds(generate.rising(324) - 0.1e-9) in clock
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".param vdd=3.3 dvdd=1.2" in deck and ".temp 27" in deck
    assert any(line.startswith(f"V{supply}_ripple ") for line in deck)
    assert not any(line.startswith(f"V{other}_ripple ") for line in deck)
    stop = float(next(line for line in deck if line.startswith("tran ")).split()[2].rstrip("u")) * 1e-6
    assert stop > generate.RIPPLE_CLOCK_START + 100e-6


def test_held_harness_decodes_the_code_without_the_logic():
    lines = generate.harness(held=19)
    assert "Vtin1 tin1 0 {dvdd}" in lines and "Vtin2 tin2 0 0" in lines and "Vtin63 tin63 0 0" in lines
    assert "Vbin0 bin0 0 {dvdd}" in lines and "Vbin1 bin1 0 {dvdd}" in lines and "Vbin2 bin2 0 0" in lines
    assert not any(line.startswith(("A", ".model logic")) for line in lines)
    assert any(line.startswith("Alogic ") for line in generate.harness())
    assert not any(line.startswith("A") for line in generate.ripple_clock_deck("dvdd"))


def carry_waveforms(charge=5e-15, delay=0.3e-9):
    """A 511 to 512 carry through the load, with a glitch of known charge, and a latch clock that falls at delay."""
    start, end = post.step_window("carry")
    time = np.linspace(start - 100e-9, end, 200001)
    moment = start + delay
    tau = post.LOAD * generate.LOAD_FARADS
    elapsed = np.maximum(time - moment, 0)
    current = 511e-6 + np.where(time < moment, 0.0, 1e-6 * (1 - np.exp(-elapsed / tau)) + charge / tau * np.exp(-elapsed / tau))
    clock = np.interp(time, [time[0], moment - 0.1e-9, moment + 0.1e-9, moment + 150e-9, moment + 150.2e-9, time[-1]],
                      [1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    return time, current, clock, start, end - 5e-9


def test_carry_glitch_of_known_charge():
    time, current, clock, start, stop = carry_waveforms()
    absolute, net = post.carry_glitch(time, current, clock, start, stop)
    assert absolute == pytest.approx(5e-15, rel=0.02) and net == pytest.approx(5e-15, rel=0.02)
    time, current, clock, start, stop = carry_waveforms(charge=-2e-15)
    absolute, net = post.carry_glitch(time, current, clock, start, stop)
    assert absolute == pytest.approx(2e-15, rel=0.02) and net == pytest.approx(-2e-15, rel=0.02)


def test_carry_glitch_reads_the_edge_from_the_clock():
    time, current, clock, start, stop = carry_waveforms(charge=0, delay=2e-9)
    absolute, _ = post.carry_glitch(time, current, clock, start, stop)
    assert absolute < 0.02e-15
    late = np.interp(time - 1e-9, time, clock)
    absolute, net = post.carry_glitch(time, current, late, start, stop)
    assert absolute == pytest.approx(1e-15, rel=0.02) and net == pytest.approx(1e-15, rel=0.02)


def test_carry_glitch_needs_one_falling_clock_edge():
    time, current, clock, start, stop = carry_waveforms()
    with pytest.raises(measure.MeasureError):
        bounce = np.interp(time, [time[0], start + 10e-9, start + 10.2e-9, start + 20e-9, start + 20.2e-9, time[-1]], [0, 0, 1.2, 1.2, 0, 0])
        post.carry_glitch(time, current, np.maximum(clock, bounce), start, stop)
    with pytest.raises(measure.MeasureError):
        post.carry_glitch(time, current, np.full_like(clock, 1.2), start, stop)
    with pytest.raises(measure.MeasureError):
        post.carry_glitch(time, current, 1.2 - clock, start, stop)


def write_ripple_clock(folder, amplitudes, skip=None):
    """Waveforms on a 20 ns grid with points 0.1 ns either side of every clock edge, except at the edge skip."""
    start = generate.RIPPLE_CLOCK_START
    cycles = np.arange(330)
    edges = np.concatenate([generate.rising(cycles), generate.falling(cycles)])
    edges = edges[edges != skip]
    time = np.unique(np.concatenate([np.arange(0, start + 100.5e-6, 20e-9), edges - 0.1e-9, edges + 0.1e-9]))
    time = time[time <= start + 100.5e-6]
    phase = 2 * np.pi * 10e3 * time
    for supply, amplitude in amplitudes.items():
        current = 1.023e-3 + np.where((time >= start) & (time < start + 100e-6), amplitude * np.sin(phase + 0.4), 0.0)
        lines = ["time v(ioutp)"] + [f"{moment:.12e} {500 * value:.12e}" for moment, value in zip(time, current)]
        (folder / supply).mkdir()
        (folder / supply / "ripple_clock_output.txt").write_text("\n".join(lines) + "\n")


def test_ripple_clock_figures_from_known_waveforms(tmp_path):
    write_ripple_clock(tmp_path, {"avdd": 0.2e-6, "dvdd": 0.05e-6})
    figures = post.ripple_clock(tmp_path)
    assert figures["avdd_lsb"] == pytest.approx(0.2, rel=0.01) and figures["dvdd_lsb"] == pytest.approx(0.05, rel=0.01)
    assert figures["avdd_full_scale_ua"] == pytest.approx(1023, abs=0.01)


def test_ripple_clock_with_a_stepped_over_edge_fails(tmp_path):
    write_ripple_clock(tmp_path, {"avdd": 0.2e-6, "dvdd": 0.05e-6}, skip=generate.falling(100))
    with pytest.raises(post.PostError):
        post.ripple_clock(tmp_path)


def test_ripple_clock_without_either_waveform_fails(tmp_path):
    write_ripple_clock(tmp_path, {"avdd": 0.2e-6})
    with pytest.raises(post.PostError):
        post.ripple_clock(tmp_path)
    (tmp_path / "dvdd").mkdir()
    (tmp_path / "dvdd" / "ripple_clock_output.txt").write_text("time v(ioutp)\n0 0.5\n1e-6 0.5\n2e-6 0.5\n")
    with pytest.raises((post.PostError, measure.MeasureError)):
        post.ripple_clock(tmp_path)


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


def write_clocks(folder, ck_delay=0.8e-9, ckd_delay=2.2e-9, supply=1.2, inverted=False, columns=None):
    """The step bench's clock file: CLK, CK and CKD rising and falling with the given delays behind the pin."""
    cycles = np.arange(14)
    time = np.unique(np.concatenate([np.arange(0, generate.falling(13) + 10e-9, 0.5e-9),
                                     *(generate.rising(cycles) + offset for offset in np.arange(-1e-9, 4e-9, 10e-12))]))

    def square(delay, fall_delay=None):
        fall_delay = delay if fall_delay is None else fall_delay
        points, levels = [0.0], [0.0]
        for cycle in cycles:
            for moment, before, after in ((generate.rising(cycle) + delay, 0, supply), (generate.falling(cycle) + fall_delay, supply, 0)):
                points += [moment - 0.1e-9, moment + 0.1e-9]
                levels += [before, after]
        return np.interp(time, points, levels)

    waves = {"v(dvdd)": np.full_like(time, supply), "v(clk)": square(0), "v(xdut.xswitch.ck)": square(ck_delay, 0.3e-9),
             "v(ckd)": square(ckd_delay)}
    if inverted:
        waves["v(ckd)"] = supply - waves["v(ckd)"]
    names = ["v(dvdd)", "v(clk)", "v(xdut.xswitch.ck)", "v(ckd)"] if columns is None else columns
    lines = ["time " + " ".join(names)] + [" ".join(f"{value:.12e}" for value in row)
                                             for row in np.column_stack([time, *(waves[name] for name in names)])]
    (folder / "step_clocks.txt").write_text("\n".join(lines) + "\n")


def test_clock_delays_of_known_waveforms(tmp_path):
    write_clocks(tmp_path)
    figures = post.clock_figures(tmp_path)
    assert figures["ck_delay_ns"] == pytest.approx(0.8, abs=0.005)
    assert figures["ckd_delay_ns"] == pytest.approx(2.2, abs=0.005)
    assert figures["ck_delay_spread_ns"] < 0.005
    write_clocks(tmp_path, ck_delay=1.6e-9, ckd_delay=1.1e-9, supply=1.32)
    figures = post.clock_figures(tmp_path)
    assert figures["ck_delay_ns"] == pytest.approx(1.6, abs=0.005)
    assert figures["ckd_delay_ns"] == pytest.approx(1.1, abs=0.005)


def test_clock_delays_take_rising_edges_only(tmp_path):
    write_clocks(tmp_path, ck_delay=0.8e-9)
    assert post.clock_figures(tmp_path)["ck_delay_ns"] != pytest.approx(0.3, abs=0.05)
    write_clocks(tmp_path, inverted=True)
    with pytest.raises(measure.MeasureError):
        post.clock_figures(tmp_path)


def test_clock_delays_without_a_column_or_the_file_fail(tmp_path):
    with pytest.raises(post.PostError):
        post.clock_figures(tmp_path)
    write_clocks(tmp_path, columns=["v(dvdd)", "v(clk)", "v(xdut.xswitch.ck)"])
    with pytest.raises(post.PostError):
        post.clock_figures(tmp_path)


def test_blank_cycles_read_from_the_logic():
    assert generate.blank_cycles("module m #(\n    parameter int BLANK_CYCLES = 12\n) (") == 12
    assert generate.blank_cycles() >= 1
    with pytest.raises(ValueError):
        generate.blank_cycles("module m; endmodule")
    with pytest.raises(ValueError):
        generate.blank_cycles("parameter int BLANK_CYCLES = 3,\nparameter int BLANK_CYCLES = 4)")


def clock_levels(deck, mode, dvdd=1.2):
    """Times and levels of the stopping clock's PWL with clock_mode set, its expressions evaluated."""
    words = next(line for line in deck if line.startswith("Vclk ")).split("pwl(")[1].rstrip(")")
    words = words.replace(generate.MODE_HIGH, "mode_high").replace(generate.MODE_LOW, "mode_low")
    values = {"mode_high": dvdd if mode != 1 else 0.0, "mode_low": dvdd if mode == 2 else 0.0, "{dvdd}": dvdd, "0": 0.0}
    tokens = words.split()
    times = [float(token.rstrip("n")) * (1e-9 if token.endswith("n") else 1) for token in tokens[0::2]]
    levels = [values[token] for token in tokens[1::2]]
    return np.array(times), np.array(levels)


@pytest.mark.parametrize("mode, after", [(0, None), (1, 0.0), (2, 1.2)])
def test_open_output_clock_runs_or_stops_before_the_load_opens(mode, after):
    deck = generate.open_output_deck()
    time, level = clock_levels(deck, mode)
    opened = generate.open_moment()
    late = time > opened - generate.PERIOD / 4 + 1e-9
    if after is None:
        assert level[late].max() == 1.2 and level[late].min() == 0.0
        assert np.interp(opened, time, level) == 1.2
    else:
        assert np.all(level[late] == after)
    armed = generate.rising(generate.blank_cycles())
    early = time < armed + 1e-9
    assert level[early].max() == 1.2 and np.sum(np.diff(level[early]) > 0) == generate.blank_cycles() + 1
    assert f"{generate.seconds(opened)} 1 {generate.seconds(opened + 1e-9)} 0" in "\n".join(deck)


def test_power_timeline_releases_after_both_ramps_and_arms_before_iref_moves():
    times = generate.power_timeline()
    assert times["release"] > generate.SECOND_RAMP + generate.RAMP
    assert times["offset"] + generate.rising(0) < times["release"] < times["offset"] + generate.rising(1)
    armed = times["offset"] + generate.rising(generate.blank_cycles())
    assert armed < times["clock_end"] < times["iref_off"] < times["iref_on"] < times["stop"]
    deck = "\n".join(generate.power_up_deck())
    assert "Biref avdd_dut iref I = 16u * v(iref_on)" in deck and "Etg0 tgin0 0 dvdd 0" in deck


def write_fault_file(path, trip_moments=(), flag_moment=None, release=1e-6, supply=1.2):
    """FAULT_VECTORS columns with comparator pulses of 50 ns at the given moments and the flag from its moment on."""
    time = np.linspace(0, 5e-6, 5001)
    reset = np.where(time > release, supply, 0.0)
    comparator = np.zeros_like(time)
    for moment in trip_moments:
        comparator = np.where((time > moment) & (time < moment + 50e-9), supply, comparator)
    flag = np.where(time > flag_moment, supply, 0.0) if flag_moment is not None else np.zeros_like(time)
    rows = np.column_stack([time, np.full_like(time, supply), reset, comparator, flag])
    path.write_text("time " + generate.FAULT_VECTORS + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_fault_figures_count_trips_after_release_and_flag_sets(tmp_path):
    write_fault_file(tmp_path / "fault.txt", trip_moments=(0.5e-6, 2e-6, 3e-6))
    figures = post.fault_figures(tmp_path, "fault.txt")
    assert figures == {"comparator_trips": 2, "flag_sets": 0, "false_trips": 2}
    write_fault_file(tmp_path / "fault.txt", trip_moments=(2e-6,), flag_moment=2.01e-6)
    assert post.fault_figures(tmp_path, "fault.txt")["false_trips"] == 2
    write_fault_file(tmp_path / "fault.txt", trip_moments=(0.2e-6,))
    assert post.fault_figures(tmp_path, "fault.txt")["false_trips"] == 0


def test_fault_figures_without_a_column_or_a_release_fail(tmp_path):
    with pytest.raises(post.PostError):
        post.fault_figures(tmp_path, "fault.txt")
    (tmp_path / "fault.txt").write_text("time v(dvdd) v(rst_n) v(fault_in)\n0 1.2 0 0\n1e-9 1.2 1.2 0\n2e-9 1.2 1.2 0\n")
    with pytest.raises(post.PostError):
        post.fault_figures(tmp_path, "fault.txt")
    write_fault_file(tmp_path / "fault.txt", release=6e-6)
    with pytest.raises(measure.MeasureError):
        post.fault_figures(tmp_path, "fault.txt")


def switch_waves(time, parked, worst_channel=5, worst=1.0, supply=1.2):
    """Gates and common nodes of 67 channels that park at parked[name], with one gate-drain voltage of worst after it."""
    names = [str(line) for line in range(1, 64)] + [f"b{bit}" for bit in range(4)]
    waves = {"time": time, "v(dvdd)": np.full_like(time, supply), "v(ioutp)": np.full_like(time, 0.9),
             "v(ioutn)": np.full_like(time, 0.5)}
    for index, name in enumerate(names):
        moment = parked.get(name, 1e-6)
        waves[f"v(xdut.xswitch.gp{name})"] = np.where(time > moment, supply, 0.0)
        waves[f"v(xdut.xswitch.gn{name})"] = np.where(time > moment, 0.0, supply)
        waves[f"v(xdut.xswitch.xsteer{name}.com)"] = np.full_like(time, 1.0)
        if index == worst_channel:
            waves[f"v(xdut.xswitch.xsteer{name}.com)"] = np.where(time > 2e-6, supply - worst, 1.0)
    return waves


def test_parked_moment_is_the_last_channel_either_side():
    time = np.linspace(0, 3e-6, 3001)
    path = Path("switches.txt")
    waves = switch_waves(time, {"7": 1.5e-6, "b2": 1.2e-6})
    assert post.parked_moment(waves, path, 0.5e-6, 0.6) == pytest.approx(1.5e-6, abs=2e-9)
    waves = switch_waves(time, {"7": 1.2e-6, "b2": 1.5e-6})
    assert post.parked_moment(waves, path, 0.5e-6, 0.6) == pytest.approx(1.5e-6, abs=2e-9)
    waves["v(xdut.xswitch.gn9)"] = np.full_like(time, 1.2)
    with pytest.raises(measure.MeasureError):
        post.parked_moment(waves, path, 0.5e-6, 0.6)


@pytest.mark.parametrize("channel", [0, 66])
def test_oxide_voltages_take_the_largest_of_any_channel(channel):
    time = np.linspace(0, 3e-6, 3001)
    names, oxide = post.oxide_voltages(switch_waves(time, {}, worst_channel=channel, worst=1.5), Path("switches.txt"))
    assert len(names) == 67
    assert oxide[time > 2.1e-6].max() == pytest.approx(1.5) and oxide[time < 0.9e-6].max() == pytest.approx(1.0)
    waves = switch_waves(time, {})
    del waves["v(xdut.xswitch.xsteerb3.com)"]
    with pytest.raises(post.PostError):
        post.oxide_voltages(waves, Path("switches.txt"))


def test_oxide_voltages_read_the_common_nodes_of_a_flat_extraction():
    time = np.linspace(0, 3e-6, 3001)
    waves = switch_waves(time, {}, worst_channel=66, worst=1.5)
    flat = {name.replace(".com)", "_com)"): value for name, value in waves.items()}
    _, oxide = post.oxide_voltages(flat, Path("switches.txt"))
    assert oxide[time > 2.1e-6].max() == pytest.approx(1.5)
    flat["v(xdut.xswitch.xsteer12.com)"] = flat["v(xdut.xswitch.xsteer12_com)"]
    with pytest.raises(post.PostError, match="channel 12"):
        post.oxide_voltages(flat, Path("switches.txt"))


def write_open_output(folder, park_delay=20e-9, stuck=None):
    """Both files of the open-output bench: every channel parks park_delay after the load opens, but stuck."""
    opened = generate.open_moment()
    time = np.linspace(opened - 1e-6, opened + generate.OPEN_AFTER, 4001)
    waves = switch_waves(time, {}, worst=0.5)
    for name in [str(line) for line in range(1, 64)] + [f"b{bit}" for bit in range(4)]:
        moment = opened + (park_delay if name != stuck else 10e-6)
        waves[f"v(xdut.xswitch.gp{name})"] = np.where(time > moment, 1.2, 0.0)
        waves[f"v(xdut.xswitch.gn{name})"] = np.where(time > moment, 0.0, 1.2)
    names = ["time", "v(dvdd)", "v(ioutp)", "v(ioutn)"] + [name for name in waves if name.startswith("v(xdut.")]
    rows = np.column_stack([waves[name] for name in names])
    (folder / "open_switches.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    fault = np.where(time > opened + 5e-9, 1.2, 0.0)
    columns = {"time": time, "v(clk)": np.zeros_like(time), "v(ioutp)": np.where(time > opened, 1.0, 0.5),
               "v(ioutn)": np.where(time > opened, 0.5, 0.0), "i(vavdd_meter)": np.full_like(time, 1.6e-3),
               "i(vdvdd_meter)": np.full_like(time, 5e-6), "v(dvdd)": np.full_like(time, 1.2),
               "v(rst_n)": np.full_like(time, 1.2), "v(fault_in)": fault, "v(fault)": fault}
    rows = np.column_stack(list(columns.values()))
    (folder / "open_output.txt").write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_open_output_figures_of_known_waveforms(tmp_path):
    write_open_output(tmp_path)
    figures = post.open_output(tmp_path)
    assert figures["open_time_ns"] == pytest.approx(20, abs=0.5)
    assert figures["fault_at_end"] == 1 and figures["comparator_at_end"] == 1
    assert figures["ioutp_parked_v"] == pytest.approx(1.0) and figures["ioutn_parked_v"] == pytest.approx(0.5)
    assert figures["avdd_parked_ma"] == pytest.approx(1.6) and figures["dvdd_parked_ma"] == pytest.approx(0.005)
    write_open_output(tmp_path, park_delay=400e-9)
    assert post.open_output(tmp_path)["open_time_ns"] == pytest.approx(400, abs=0.5)


def test_open_output_with_a_channel_that_never_parks_fails(tmp_path):
    write_open_output(tmp_path, stuck="b1")
    with pytest.raises(measure.MeasureError):
        post.open_output(tmp_path)
    (tmp_path / "open_output.txt").unlink()
    write_open_output(tmp_path)
    (tmp_path / "open_output.txt").unlink()
    with pytest.raises(post.PostError):
        post.open_output(tmp_path)


def write_wake(folder, wake_tau=2e-6, trips=(), shift=0.0, columns=None):
    """Full scale 1.023 mA, off 100 ns after PD rises with a 1 nA tail, back with time constant wake_tau after PD falls."""
    timeline = generate.wake_timeline()
    rise, fall, stop = timeline["rise"], timeline["fall"], timeline["stop"]
    time = np.unique(np.concatenate([np.linspace(0, stop, 20001), [rise, rise + 100e-9, fall]]))
    full = 1.023e-3
    current = np.where(time < rise, full, 0.0)
    current = np.where((time >= rise) & (time < rise + 100e-9), full * (1 - (time - rise) / 100e-9), current)
    current = np.where((time >= rise + 100e-9) & (time < fall), 1e-9, current)
    current = np.where(time >= fall, full * (1 - np.exp(-(time - fall) / wake_tau)), current)
    fault_in = np.zeros_like(time)
    for moment in trips:
        fault_in[(time >= moment) & (time < moment + 50e-9)] = 1.2
    waves = {"time": time, "v(ioutp)": 500 * current, "v(pd)": np.where((time >= rise) & (time < fall), 1.2, 0.0),
             "v(dvdd)": np.full_like(time, 1.2), "v(fault_in)": fault_in}
    for node in generate.BIAS_NODES:
        waves[f"v({node})"] = np.full_like(time, 1.5) + np.where(time > fall + 5e-6, shift, 0.0) * (node == "xdut.vnu")
    names = columns or list(waves)
    lines = [" ".join(names)] + [" ".join(f"{waves[name][row]:.12e}" for name in names) for row in range(time.size)]
    (folder / "wake.txt").write_text("\n".join(lines) + "\n")


def test_wake_figures_of_known_waveforms(tmp_path):
    write_wake(tmp_path, wake_tau=2e-6, shift=3e-3)
    figures = post.wake(tmp_path)
    assert figures["full_scale_ua"] == pytest.approx(1023, abs=0.05)
    # 1 uA is reached 100 ns * (1 - 1/1023) after PD rises
    assert figures["off_time_ns"] == pytest.approx(100 * (1 - 1 / 1023), abs=0.5)
    assert figures["pd_ioutp_na"] == pytest.approx(1, rel=1e-2)
    # within 0.5 LSB of 1023 uA after tau * ln(2046)
    assert figures["wake_time_us"] == pytest.approx(2 * math.log(2046), rel=2e-3)
    assert figures["bias_shift_mv"] == pytest.approx(3, rel=1e-6) and figures["shift_vnu_mv"] == pytest.approx(3, rel=1e-6)
    assert figures["shift_vbpu_mv"] == 0 and figures["false_trips"] == 0


def test_wake_time_scales_with_the_recovery(tmp_path):
    write_wake(tmp_path, wake_tau=1e-6)
    fast = post.wake(tmp_path)["wake_time_us"]
    write_wake(tmp_path, wake_tau=2e-6)
    assert post.wake(tmp_path)["wake_time_us"] == pytest.approx(2 * fast, rel=2e-3)


def test_wake_counts_every_comparator_trip(tmp_path):
    timeline = generate.wake_timeline()
    write_wake(tmp_path, trips=(timeline["rise"] + 1e-6, timeline["fall"] + 3e-6))
    assert post.wake(tmp_path)["false_trips"] == 2


def test_wake_fails_when_the_output_has_not_returned_or_a_column_is_missing(tmp_path):
    write_wake(tmp_path, wake_tau=10e-6)
    with pytest.raises(measure.MeasureError):
        post.wake(tmp_path)
    write_wake(tmp_path, columns=["time", "v(ioutp)", "v(pd)", "v(dvdd)", "v(fault_in)"])
    with pytest.raises(post.PostError):
        post.wake(tmp_path)
    (tmp_path / "wake.txt").write_text("time v(ioutp)\n0 0.5\n1e-6 x\n2e-6 0.5\n")
    with pytest.raises(post.PostError):
        post.wake(tmp_path)


def test_power_down_source_is_low_held_or_a_pulse():
    assert generate.power_down_source() == ["Vpd_drive pd_drive 0 0"]
    assert generate.power_down_source("held") == ["Vpd_drive pd_drive 0 {dvdd}"]
    pulse = generate.power_down_source((2e-6, 10e-6))[0]
    assert "2000.0000n {0 * dvdd} 2001.0000n {1 * dvdd}" in pulse and "10000.0000n {1 * dvdd} 10001.0000n {0 * dvdd}" in pulse


def test_wake_deck_pulses_pd_with_the_code_held_and_clk_low():
    timeline = generate.wake_timeline()
    assert timeline["rise"] < timeline["fall"] < timeline["stop"]
    assert timeline["fall"] - timeline["rise"] == pytest.approx(generate.PD_FOR)
    deck = "\n".join(generate.wake_deck())
    assert "Vclk clk_source 0 0" in deck and "d_cosim" not in deck and "decoder outputs held at code 1023" in deck
    assert all(f"v({node})" in deck for node in generate.BIAS_NODES)


def test_standby_deck_holds_pd_high_with_the_logic_and_moving_data():
    deck = "\n".join(generate.standby_deck())
    assert "Vpd_drive pd_drive 0 {dvdd}" in deck and "d_cosim" in deck
    assert len(set(generate.STANDBY_CODES)) > 2 and len(generate.STANDBY_CODES) == generate.STANDBY_CYCLES
