"""Figures from the transient benches' waveforms"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ampexcite import measure  # noqa: E402
from benches import generate  # noqa: E402

LOAD = generate.LOAD_OHMS
LSB = 1e-6
SETTLE_BAND = 0.5 * LSB
SAMPLE_WINDOW = (25e-9, 5e-9)
STEPS = {"rise": 3, "fall": 5, "carry": 9}
OFF_CURRENT = 1e-6


class PostError(RuntimeError):
    """A waveform file that does not hold what the figure needs."""


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise PostError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise PostError(f"{path.name} holds no waveform")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PostError(f"{path.name}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise PostError(f"{path.name}: {len(names)} names but rows of another width")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(waves, name, path):
    if name not in waves:
        raise PostError(f"{path}: no column {name}")
    return waves[name]


def output_current(folder, name):
    """Time and load current from the IOUTP column of a waveform file."""
    path = folder / name
    waves = read_waveforms(path)
    return column(waves, "time", path), column(waves, "v(ioutp)", path) / LOAD


def carry_glitch(time, current, clock, start, stop):
    """Charge of the output's departure from an ideal step through the load, from the latches opening near start to stop."""
    level = 0.5 * (np.max(clock) + np.min(clock))
    moment = measure.edge(time, clock, level, start - 10e-9, start + generate.PERIOD / 4, falling=True)
    before = measure.window_mean(time, current, start - 40e-9, start - 5e-9)
    after = measure.window_mean(time, current, stop - 35e-9, stop)
    return measure.glitch(time, current, moment, before, after, LOAD * generate.LOAD_FARADS, start, stop)


def step_window(name):
    """Latch opening that shows a step's new code, and the end of the code's two cycles."""
    first = STEPS[name]
    return generate.falling(first + 1), generate.falling(first + 3)


def clock_delays(time, supply, pin, tap, cycles):
    """Delay from each rising edge of the CLK pin to the next rising edge of a clock tap, at half the supply."""
    level = 0.5 * measure.window_mean(time, supply, time[0], time[-1])
    delays = []
    for cycle in cycles:
        moment = measure.edge(time, pin, level, generate.rising(cycle) - generate.PERIOD / 4,
                              generate.rising(cycle) + generate.PERIOD / 4, falling=False)
        delays.append(measure.edge(time, tap, level, moment, moment + generate.PERIOD / 4, falling=False) - moment)
    return np.array(delays)


def clock_figures(folder):
    """CK and CKD delays after the CLK pin, averaged over the rising edges after reset."""
    path = folder / "step_clocks.txt"
    waves = read_waveforms(path)
    time = column(waves, "time", path)
    supply, pin = column(waves, "v(dvdd)", path), column(waves, "v(clk)", path)
    cycles = range(1, int((time[-1] - generate.FIRST_EDGE - generate.PERIOD / 4) / generate.PERIOD) + 1)
    if len(cycles) == 0:
        raise PostError(f"{path.name}: no rising edge after reset")
    figures = {}
    for name, node in (("ck", "v(xdut.xswitch.ck)"), ("ckd", "v(ckd)")):
        delays = clock_delays(time, supply, pin, column(waves, node, path), cycles)
        figures[f"{name}_delay_ns"] = float(np.mean(delays)) * 1e9
        figures[f"{name}_delay_spread_ns"] = float(np.ptp(delays)) * 1e9
    return figures


def step(folder):
    time, current = output_current(folder, "step_output.txt")
    figures = {}
    for name in STEPS:
        start, end = step_window(name)
        final = measure.window_mean(time, current, end - 40e-9, end - 5e-9)
        inside = time <= end - 5e-9
        figures[f"settle_{name}_ns"] = measure.settling_time(time[inside], current[inside], start, final, SETTLE_BAND) * 1e9
        figures[f"level_{name}_ua"] = final * 1e6
    figures["settle_ns"] = max(figures["settle_rise_ns"], figures["settle_fall_ns"])

    path = folder / "step_carry.txt"
    waves = read_waveforms(path)
    time = column(waves, "time", path)
    start, end = step_window("carry")
    absolute, net = carry_glitch(time, column(waves, "v(ioutp)", path) / LOAD, column(waves, "v(xdut.xswitch.ck)", path),
                                 start, end - 5e-9)
    figures["glitch_fc"], figures["glitch_net_fc"] = absolute * 1e15, net * 1e15

    path = folder / "step_latches.txt"
    waves = read_waveforms(path)
    time = column(waves, "time", path)
    clock = column(waves, "v(xdut.xswitch.ck)", path)
    outputs = [values for name, values in waves.items() if name.startswith("v(xdut.xswitch.gp")]
    if len(outputs) != 67:
        raise PostError(f"{path.name}: {len(outputs)} latch outputs, expected 67")
    level = 0.5 * float(np.max(clock))
    figures["early_moves"] = measure.moves_while_high(time, clock, outputs, level)

    figures.update(clock_figures(folder))
    figures.update(fault_figures(folder, "step_fault.txt"))
    return figures


def fault_figures(folder, name):
    """Comparator trips after RST_N rises and sets of the fault flag, from a file of the FAULT_VECTORS columns.

    With a healthy load neither may happen. One real trip counts once in each."""
    path = folder / name
    waves = read_waveforms(path)
    time = column(waves, "time", path)
    level = 0.5 * float(np.max(column(waves, "v(dvdd)", path)))
    release = measure.last_entry(time, column(waves, "v(rst_n)", path), level, time[0], above=True)
    trips = measure.rises(time, column(waves, "v(fault_in)", path), level, release)
    sets = measure.rises(time, column(waves, "v(fault)", path), level, release)
    return {"comparator_trips": trips, "flag_sets": sets, "false_trips": trips + sets}


def ripple(folder):
    time, current = output_current(folder, "ripple_output.txt")
    figures = {}
    for name, start in zip(("avdd", "dvdd"), generate.ripple_windows()):
        inside = (time >= start + generate.RIPPLE_PERIOD - 1e-12) & (time <= start + 2 * generate.RIPPLE_PERIOD + 1e-12)
        figures[f"{name}_lsb"] = measure.tone(time[inside], current[inside], 10e3) / LSB
    figures["full_scale_ua"] = measure.window_mean(time, current, generate.RIPPLE_START - 2e-6, generate.RIPPLE_START) * 1e6
    return figures


def ripple_clock(folder):
    figures = {}
    begin = generate.RIPPLE_CLOCK_START
    for name in ("avdd", "dvdd"):
        time, current = output_current(folder / name, "ripple_clock_output.txt")

        # fail a run that stepped over a clock edge, because the latches then lose their code
        cycles = np.arange(int((time[-1] - generate.FIRST_EDGE) / generate.PERIOD))
        edges = np.concatenate([generate.rising(cycles), generate.falling(cycles)])
        missed = measure.stepped_over(time, edges[edges < time[-1]], 0.3e-9)
        if missed:
            raise PostError(f"{name}: the simulator stepped over {missed} clock edges")

        figures[f"{name}_lsb"] = measure.tone_integral(time, current, 10e3, begin, begin + generate.RIPPLE_PERIOD) / LSB
        figures[f"{name}_full_scale_ua"] = measure.window_mean(time, current, 0, begin) * 1e6
    return figures


def sine(folder):
    time, current = output_current(folder, "sine_output.txt")
    codes = generate.sine_codes()
    early, late = SAMPLE_WINDOW
    ends = [generate.falling(index + generate.SINE_FIRST + 1) for index in range(len(codes))]
    samples = [measure.window_mean(time, current, end - early, end - late) for end in ends]
    return {"error_lsb": measure.sample_error(codes, samples),
            "sample_low_ua": min(samples) * 1e6, "sample_high_ua": max(samples) * 1e6,
            **fault_figures(folder, "sine_fault.txt")}


OXIDE_LIMIT = 1.32


def common_node(waves, name, path):
    """A channel's common node, by its schematic name or by the name that it keeps in the switch array's
    flat extraction."""
    found = [key for key in (f"v(xdut.xswitch.xsteer{name}.com)", f"v(xdut.xswitch.xsteer{name}_com)") if key in waves]
    if len(found) != 1:
        raise PostError(f"{path}: {len(found)} columns for the common node of channel {name}, not 1")
    return waves[found[0]]


def oxide_voltages(waves, path):
    """Largest gate-source and gate-drain voltage of any LV switch at each time point.

    Each switch's body is its common node, so gate to source covers gate to body as well."""
    ioutp, ioutn = column(waves, "v(ioutp)", path), column(waves, "v(ioutn)", path)
    names = [name[len("v(xdut.xswitch.gp"):-1] for name in waves if name.startswith("v(xdut.xswitch.gp")]
    if len(names) != 67:
        raise PostError(f"{path.name}: {len(names)} channels, expected 67")
    worst = np.zeros_like(ioutp)
    for name in names:
        gp, gn = column(waves, f"v(xdut.xswitch.gp{name})", path), column(waves, f"v(xdut.xswitch.gn{name})", path)
        common = common_node(waves, name, path)
        for value in (gp - common, gp - ioutp, gn - common, gn - ioutn):
            worst = np.maximum(worst, np.abs(value))
    return names, worst


def parked_moment(waves, path, start, level):
    """Time from which every IOUTP switch gate stays above level and every IOUTN switch gate below it."""
    time = column(waves, "time", path)
    moments = []
    for name in (name[len("v(xdut.xswitch.gp"):-1] for name in waves if name.startswith("v(xdut.xswitch.gp")):
        moments.append(measure.last_entry(time, column(waves, f"v(xdut.xswitch.gp{name})", path), level, start, above=True))
        moments.append(measure.last_entry(time, column(waves, f"v(xdut.xswitch.gn{name})", path), level, start, above=False))
    return max(moments)


def open_output(folder):
    opened = generate.open_moment()
    path = folder / "open_switches.txt"
    waves = read_waveforms(path)
    time = column(waves, "time", path)
    level = 0.5 * measure.window_mean(time, column(waves, "v(dvdd)", path), time[0], time[-1])
    parked = parked_moment(waves, path, opened, level)
    _, oxide = oxide_voltages(waves, path)
    before, between, after = time < opened, (time >= opened) & (time < parked), time >= parked
    if not np.any(before) or not np.any(after):
        raise PostError(f"{path.name}: the run does not reach both sides of the opening and the parking")
    over = np.where(oxide > OXIDE_LIMIT, 1.0, 0.0)
    figures = {"open_time_ns": (parked - opened) * 1e9,
               "parked_oxide_v": float(np.max(oxide[after])),
               "running_oxide_v": float(np.max(oxide[before])),
               "peak_oxide_v": float(np.max(oxide[between | after])),
               "overstress_ns": float(np.trapezoid(over[time >= opened], time[time >= opened])) * 1e9}

    path = folder / "open_output.txt"
    waves = read_waveforms(path)
    time = column(waves, "time", path)
    end = time[-1]
    figures["fault_at_end"] = int(column(waves, "v(fault)", path)[-1] > level)
    figures["comparator_at_end"] = int(column(waves, "v(fault_in)", path)[-1] > level)
    figures["ioutp_parked_v"] = measure.window_mean(time, column(waves, "v(ioutp)", path), end - 100e-9, end)
    figures["ioutn_parked_v"] = measure.window_mean(time, column(waves, "v(ioutn)", path), end - 100e-9, end)
    figures["ioutp_before_v"] = measure.window_mean(time, column(waves, "v(ioutp)", path), opened - 100e-9, opened)

    # supply currents once parked, over the last two clock periods
    for supply in ("avdd", "dvdd"):
        current = column(waves, f"i(v{supply}_meter)", path)
        figures[f"{supply}_parked_ma"] = measure.window_mean(time, current, end - 2 * generate.PERIOD, end) * 1e3
    return figures


def power_up(folder):
    timeline = generate.power_timeline()
    path = folder / "power_up.txt"
    waves = read_waveforms(path)
    time = column(waves, "time", path)
    current = column(waves, "v(ioutp)", path) / LOAD
    figures = fault_figures(folder, "power_up.txt")
    figures["full_scale_ua"] = measure.window_mean(time, current, timeline["iref_off"] - 1e-6, timeline["iref_off"]) * 1e6
    figures["end_ua"] = measure.window_mean(time, current, timeline["stop"] - 1e-6, timeline["stop"]) * 1e6
    return figures


def wake(folder):
    """PD rising to IOUTP under 1 uA, IOUTP in power-down, PD falling to full scale within 0.5 LSB, bias shifts and trips."""
    timeline = generate.wake_timeline()
    path = folder / "wake.txt"
    waves = read_waveforms(path)
    time = column(waves, "time", path)
    current = column(waves, "v(ioutp)", path) / LOAD
    rise, fall = timeline["rise"], timeline["fall"]
    full_scale = measure.window_mean(time, current, rise - 1e-6, rise)
    figures = {"full_scale_ua": full_scale * 1e6}

    # IOUTP off while PD is high
    inside = time <= fall
    figures["off_time_ns"] = (measure.last_entry(time[inside], current[inside], OFF_CURRENT, rise, above=False) - rise) * 1e9
    figures["pd_ioutp_na"] = measure.window_mean(time, current, fall - 1e-6, fall) * 1e9

    # back within 0.5 LSB of the full scale measured before power-down
    figures["wake_time_us"] = measure.settling_time(time, current, fall, full_scale, 0.5 * full_scale / 1023) * 1e6
    figures["wake_peak_ua"] = float(np.max(current[time >= fall])) * 1e6

    # every bias node back where it was
    shifts = {}
    for node in generate.BIAS_NODES:
        voltage = column(waves, f"v({node})", path)
        before = measure.window_mean(time, voltage, rise - 1e-6, rise)
        after = measure.window_mean(time, voltage, time[-1] - 1e-6, time[-1])
        shifts[node] = abs(after - before) * 1e3
        figures[f"shift_{node.replace('xdut.', '')}_mv"] = shifts[node]
    figures["bias_shift_mv"] = max(shifts.values())

    # comparator trips anywhere in the run, armed or not
    level = 0.5 * float(np.max(column(waves, "v(dvdd)", path)))
    figures["false_trips"] = measure.rises(time, column(waves, "v(fault_in)", path), level, time[0])
    return figures


BENCHES = {"step": step, "ripple": ripple, "ripple_clock": ripple_clock, "sine": sine, "open_output": open_output,
           "power_up": power_up, "wake": wake}


def main(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = BENCHES[bench](folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (PostError, measure.MeasureError) as error:
        print(f"post {sys.argv[1]} failed: {error}", file=sys.stderr)
        sys.exit(1)
