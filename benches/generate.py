"""Writer of the transient bench decks"""

import math
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
RTL = HERE.parent / "rtl" / "ampexcite_logic.sv"
PERIOD = 312.5e-9
FIRST_EDGE = 50e-9
DATA_DELAY = 0.3e-9
UNARY_LINES, BINARY_LINES = 63, 4
LOAD_OHMS, LOAD_FARADS = 500.0, 10e-12
STEP_CODES = [0, 0, 0, 1023, 1023, 0, 0, 511, 511, 512, 512, 512]
SINE_SAMPLES = 8
BANNER = "* Written by benches/generate.py; edit that and run it again."
FAULT_VECTORS = "v(dvdd) v(rst_n) v(fault_in) v(fault)"
PD_EDGE = 1e-9


def blank_cycles(text=None):
    """The logic's count of CLK cycles after reset during which it ignores the comparator."""
    text = RTL.read_text() if text is None else text
    found = re.findall(r"parameter\s+int\s+BLANK_CYCLES\s*=\s*(\d+)\s*[,)]", text)
    if len(found) != 1:
        raise ValueError(f"the logic gives BLANK_CYCLES {len(found)} times, not once")
    return int(found[0])


def rising(cycle):
    return FIRST_EDGE + cycle * PERIOD


def falling(cycle):
    return rising(cycle) + PERIOD / 2


def sine_codes():
    """One period of a full-scale sine, a code on each clock cycle."""
    return [round(511.5 + 511.5 * math.sin(2 * math.pi * sample / SINE_SAMPLES)) for sample in range(SINE_SAMPLES)]


def seconds(value):
    return f"{value * 1e9:.4f}n"


def harness(held=None, opened=False, ramped=False, power_down=None):
    """The circuit, its load and bench sources. With a code in held, DC sources hold the decoder outputs at that code in place of the logic.

    With opened, the load hangs on a bench switch that the node load_closed drives. With ramped, IREF is
    16 uA times the node iref_on, and the trim pins follow DVDD as it ramps. power_down gives the times
    at which PD rises and falls, and PD is low throughout without it."""
    therm_out = " ".join(f"lt{line}" for line in range(UNARY_LINES, 0, -1))
    bin_out = " ".join(f"lb{bit}" for bit in range(BINARY_LINES - 1, -1, -1))
    data_in = " ".join(f"d{bit}" for bit in range(9, -1, -1))
    data_digital = " ".join(f"ld{bit}" for bit in range(9, -1, -1))
    logic_lines = [f"lt{line}" for line in range(1, UNARY_LINES + 1)] + [f"lb{bit}" for bit in range(BINARY_LINES)]
    buffer_inputs = [f"tin{line}" for line in range(1, UNARY_LINES + 1)] + [f"bin{bit}" for bit in range(BINARY_LINES)]
    pins = [f"t{line}" for line in range(1, UNARY_LINES + 1)] + [f"b{bit}" for bit in range(BINARY_LINES)]
    trims = " ".join([f"tg{bit}" for bit in range(6)] + [f"tu{bit}" for bit in range(5)])
    lines = [
        "* ampexcite transient harness",
        BANNER,
        "",
        "* circuits",
        *(f".include ../circuits/{name}.sp" for name in ("bias", "csa", "steer", "latch", "clock", "fault_comp", "power_down", "switch_array", "ampexcite")),
        "",
        "* device under test, supply currents metered",
        "Vavdd_meter avdd avdd_dut 0",
        "Vdvdd_meter dvdd dvdd_dut 0",
        f"Xdut avdd_dut 0 dvdd_dut 0 iref clk ckd fault fault_in pd {' '.join(pins)} {trims} ioutp ioutn ampexcite",
        "",
        "* reference current from a cascoded PMOS source",
        "Biref avdd_dut iref I = 16u * v(iref_on)" if ramped else "Iref avdd_dut iref 16u",
        "Rref avdd_dut iref 100meg",
        "Cref avdd_dut iref 0.2p",
        "",
        "* load",
        *load_lines(opened),
        "",
        "* logic clock pins on the late tap, the logic's comparator input, and the fault hold through a kit buffer",
        "Cckd ckd 0 50f",
        "Cfault_in fault_in 0 10f",
        "Xfault fault fault_drive dvdd 0 sg13g2_buf_1",
        "",
        "* power-down pin through a kit buffer",
        "Xpd pd pd_drive dvdd 0 sg13g2_buf_1",
        *power_down_source(power_down),
        "",
        "* trim pins through kit buffers",
        ".param tg=32 tu=16",
    ]
    for prefix, bits in (("tg", 6), ("tu", 5)):
        for bit in range(bits):
            level = f"{{dvdd * (floor({prefix} / {1 << bit}) - 2 * floor({prefix} / {2 << bit}))}}"
            if ramped:
                level = f"{{floor({prefix} / {1 << bit}) - 2 * floor({prefix} / {2 << bit})}}"
                lines.append(f"E{prefix}{bit} {prefix}in{bit} 0 dvdd 0 {level}")
            else:
                lines.append(f"V{prefix}{bit} {prefix}in{bit} 0 {level}")
            lines.append(f"X{prefix}{bit} {prefix}{bit} {prefix}in{bit} dvdd 0 sg13g2_buf_1")
    if held is not None:
        levels = [line <= held >> 4 for line in range(1, UNARY_LINES + 1)] + [bool(held >> bit & 1) for bit in range(BINARY_LINES)]
        lines += ["", f"* decoder outputs held at code {held}, no fault",
                  *(f"V{source} {source} 0 {'{dvdd}' if level else '0'}" for source, level in zip(buffer_inputs, levels)),
                  "Vfault_drive fault_drive 0 0"]
    else:
        lines += [
            "",
            "* register and decoder in Icarus, output delay at the kit flip-flop's fastest clock to Q",
            ".model logic_in adc_bridge(in_low={0.45 * dvdd} in_high={0.55 * dvdd} rise_delay=10p fall_delay=10p)",
            f"Alogic_in [clk ckd rst_n fault_in pd {data_in}] [lclk lclk_late lrst lfault_in lpd {data_digital}] logic_in",
            '.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic_cosim.vvp"] delay=0.15n',
            f"Alogic [lclk lclk_late lrst lfault_in lpd {data_digital}] [{therm_out} {bin_out} lfault] logic_model",
            ".model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=0.1n t_fall=0.1n)",
            f"Alogic_out [{' '.join(logic_lines)} lfault] [{' '.join(buffer_inputs)} fault_drive] logic_out"]
    lines += [
        "",
        "* decoder outputs through kit buffers",
        *(f"X{pin} {pin} {source} dvdd 0 sg13g2_buf_1" for pin, source in zip(pins, buffer_inputs)),
    ]
    return lines


def power_down_source(times=None):
    """PD held low, held high, or a pulse that rises and falls at the two times given."""
    if times is None:
        return ["Vpd_drive pd_drive 0 0"]
    if times == "held":
        return ["Vpd_drive pd_drive 0 {dvdd}"]
    rise, fall = times
    corners = [(0, 0), (rise, 0), (rise + PD_EDGE, 1), (fall, 1), (fall + PD_EDGE, 0)]
    return ["Vpd_drive pd_drive 0 pwl(" + " ".join(f"{seconds(moment)} {{{level} * dvdd}}" for moment, level in corners) + ")"]


def load_lines(opened=False):
    """The load on IOUTP, straight or behind a bench switch that opens when load_closed falls."""
    if not opened:
        return [f"Rload ioutp 0 {LOAD_OHMS:g}", f"Cload ioutp 0 {LOAD_FARADS * 1e12:g}p"]
    return [".model load_switch sw(vt=0.5 vh=0.1 ron=0.1 roff=1e13)", "Sload ioutp ioutp_load load_closed 0 load_switch",
            f"Rload ioutp_load 0 {LOAD_OHMS:g}", f"Cload ioutp_load 0 {LOAD_FARADS * 1e12:g}p"]


def clock_source(cycles=None, offset=0.0):
    """CLK through 100 ohm with 0.2 ns edges, running, or stopping low after some cycles that start at offset."""
    if cycles is None:
        return [f"Vclk clk_source 0 pulse(0 {{dvdd}} {seconds(FIRST_EDGE - 0.1e-9)} 0.2n 0.2n {seconds(PERIOD / 2 - 0.2e-9)} {seconds(PERIOD)})",
                "Rclk clk_source clk 100"]
    points = ["0 0"]
    for cycle in range(cycles):
        points += [f"{seconds(offset + rising(cycle) - 0.1e-9)} 0", f"{seconds(offset + rising(cycle) + 0.1e-9)} {{dvdd}}",
                   f"{seconds(offset + falling(cycle) - 0.1e-9)} {{dvdd}}", f"{seconds(offset + falling(cycle) + 0.1e-9)} 0"]
    return [f"Vclk clk_source 0 pwl({' '.join(points)})", "Rclk clk_source clk 100"]


# Levels of a clock that runs on (clock_mode 0), stops low (1) or stops high (2)
MODE_HIGH = "{clock_mode > 0.5 ? (clock_mode > 1.5 ? dvdd : 0) : dvdd}"
MODE_LOW = "{clock_mode > 1.5 ? dvdd : 0}"


def stopping_clock(cycles, stop):
    """CLK that runs until cycle stop, and from its rising edge on runs, stays low or stays high by the param clock_mode."""
    points = ["0 0"]
    for cycle in range(cycles):
        high, low = ("{dvdd}", "0") if cycle < stop else (MODE_HIGH, MODE_LOW)
        before = "0" if cycle <= stop else MODE_LOW
        points += [f"{seconds(rising(cycle) - 0.1e-9)} {before}", f"{seconds(rising(cycle) + 0.1e-9)} {high}",
                   f"{seconds(falling(cycle) - 0.1e-9)} {high}", f"{seconds(falling(cycle) + 0.1e-9)} {low}"]
    return [f"Vclk clk_source 0 pwl({' '.join(points)})", "Rclk clk_source clk 100"]


def reset_source(release=rising(0) + PERIOD / 4):
    """RST_N low from just after time 0 until release.

    Icarus acts on an edge of an asynchronous reset only, so RST_N starts high and falls at 1 ns,
    which clears every register of the logic, the fault flag among them, before any clock edge."""
    return [f"Vrst rst_n 0 pwl(0 {{dvdd}} 1n {{dvdd}} 1.1n 0 {seconds(release)} 0 {seconds(release + 0.2e-9)} {{dvdd}})"]


def data_sources(codes, first=1):
    """Each code from just after a rising edge, as the sine-table logic on the same CLK would drive it.

    The first code is held from the start and sampled on the rising edge of cycle first.
    """
    lines = []
    for bit in range(10):
        level = [code >> bit & 1 for code in codes]
        points = [f"0 {{dvdd * {level[0]}}}"]
        for cycle in range(1, len(codes)):
            if level[cycle] != level[cycle - 1]:
                start = rising(cycle + first - 1) + DATA_DELAY
                points += [f"{seconds(start)} {{dvdd * {level[cycle - 1]}}}", f"{seconds(start + 0.1e-9)} {{dvdd * {level[cycle]}}}"]
        lines.append(f"Vd{bit} d{bit} 0 pwl({' '.join(points)})")
    return lines


def supplies():
    return ["Vavdd avdd 0 {vdd}", "Vdvdd dvdd 0 {dvdd}"]


def power_measure(start, stop):
    return [f"meas tran avdd_current avg i(vavdd_meter) from={seconds(start)} to={seconds(stop)}",
            f"meas tran dvdd_current avg i(vdvdd_meter) from={seconds(start)} to={seconds(stop)}",
            "let power_mw = 1e3 * (avdd_current * v(avdd)[0] + dvdd_current * v(dvdd)[0])",
            "print power_mw"]


def clocked_head(name, codes, first=1):
    """Title, supplies, running clock, reset and data, and the start of the control block."""
    reset = reset_source() if first == 1 else reset_source(release=FIRST_EDGE / 2)
    return [f"* ampexcite {name} bench", BANNER, "", ".include harness.sp", "", "* supplies, clock and data", *supplies(),
            *clock_source(), *reset, *data_sources(codes, first), "",
            ".options klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6",
            ".control", "set wr_singlescale", "set wr_vecnames"]


def step_deck():
    stop = falling(len(STEP_CODES) + 1) + 10e-9
    return [*clocked_head("step", STEP_CODES),
            f"tran 1n {seconds(stop)} 0 5n",
            "linearize v(ioutp) v(clk) v(xdut.xswitch.ck)",
            "wrdata step_output.txt v(ioutp) v(clk) v(xdut.xswitch.ck)",
            "setplot tran1",
            "wrdata step_carry.txt v(ioutp) v(xdut.xswitch.ck)",
            "wrdata step_clocks.txt v(dvdd) v(clk) v(xdut.xswitch.ck) v(ckd)",
            f"wrdata step_fault.txt {FAULT_VECTORS}",
            "wrdata step_latches.txt v(xdut.xswitch.ck) " + " ".join(
                [f"v(xdut.xswitch.gp{line})" for line in range(1, UNARY_LINES + 1)] + [f"v(xdut.xswitch.gpb{bit})" for bit in range(BINARY_LINES)]),
            ".endc"]


# The sine's first code is sampled on the first edge, so no cycle is spent in reset.
SINE_FIRST = 0


def sine_deck():
    codes = sine_codes()
    stop = falling(len(codes) + SINE_FIRST) + 10e-9
    return [*clocked_head("sine", codes, first=SINE_FIRST),
            f"tran 2n {seconds(stop)} 0 40n",
            *power_measure(falling(SINE_FIRST), falling(len(codes) + SINE_FIRST)),
            "wrdata sine_output.txt v(ioutp)",
            f"wrdata sine_fault.txt {FAULT_VECTORS}",
            ".endc"]


RIPPLE_START, RIPPLE_GAP, RIPPLE_PERIOD, RIPPLE_BURST = 5e-6, 10e-6, 100e-6, 2

# A clock-running run costs about 6.3 s a clock cycle, so each supply gets its own deck, a short lead
# and a one-period burst. The clock-held run's first period differs from its second by 0.001 LSB.
RIPPLE_CLOCK_START = 1e-6


def ripple_windows(start=RIPPLE_START, gap=RIPPLE_GAP, periods=RIPPLE_BURST):
    """Start of each supply's burst. The last period of each burst is measured."""
    avdd = start
    dvdd = avdd + periods * RIPPLE_PERIOD + gap
    return avdd, dvdd


def ripple_supplies(avdd, dvdd, periods):
    """Supplies with a 100 mV burst at 10 kHz from each given start. A supply without a start is clean."""

    def burst(name, node, start):
        # A second sine in antiphase cancels the first after whole periods, so the ripple stops.
        return [f"V{name}_ripple {node} {node}_ripple sin(0 0.1 10k {start * 1e6:.1f}u)",
                f"V{name}_stop {node}_ripple {node}_clean sin(0 0.1 10k {(start + periods * RIPPLE_PERIOD) * 1e6:.1f}u 0 180)"]

    lines = ["* supplies with 100 mV bursts at 10 kHz"]
    for name, level, start in (("avdd", "{vdd}", avdd), ("dvdd", "{dvdd}", dvdd)):
        lines += [f"V{name} {name} 0 {level}"] if start is None else [*burst(name, name, start), f"V{name} {name}_clean 0 {level}"]
    return lines


def ripple_deck():
    avdd, dvdd = ripple_windows()
    stop = dvdd + RIPPLE_BURST * RIPPLE_PERIOD + 1e-6
    return ["* ampexcite ripple bench", BANNER, "", ".include harness.sp", "",
            *ripple_supplies(avdd, dvdd, RIPPLE_BURST), "",
            "* code 1023 registered, then CLK held low so the latches stay transparent",
            *clock_source(cycles=3), *reset_source(), *data_sources([1023]), "",
            ".options klu method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 50n {stop * 1e6:.1f}u 0 0.5u",
            "linearize v(ioutp)",
            "wrdata ripple_output.txt v(ioutp)",
            ".endc"]


# The event decks resolve times of tens of nanoseconds and voltages of tens of millivolts, so they
# take ngspice's default reltol, which makes a clock cycle about three times cheaper.
EVENT_OPTIONS = ".options klu method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6"

# The load opens a quarter period after the rising edge that follows arming, and the run ends 1.5 us later.
OPEN_AFTER = 1.5e-6


def open_cycle():
    """Cycle in whose high phase the load opens: the first after the logic has armed."""
    return blank_cycles() + 1


def open_moment():
    return rising(open_cycle()) + PERIOD / 4


def switch_vectors():
    """Both switch gates and the common node of every channel, by the net names of the switch array's flat
    extraction, where the steering cell's COM keeps its name as xsteerK_com."""
    channels = [str(line) for line in range(1, UNARY_LINES + 1)] + [f"b{bit}" for bit in range(BINARY_LINES)]
    vectors = []
    for name in channels:
        vectors += [f"v(xdut.xswitch.gp{name})", f"v(xdut.xswitch.gn{name})", f"v(xdut.xswitch.xsteer{name}_com)"]
    return vectors


def open_output_deck():
    """Code 1023 into the load, which a bench switch then opens, with CLK running, stopped low or stopped high."""
    stop = open_moment() + OPEN_AFTER
    cycles = math.ceil((stop - FIRST_EDGE) / PERIOD) + 1
    lines = ["* ampexcite open-output bench", BANNER, "", *harness(opened=True)[3:], "",
             "* clock_mode 0 runs CLK on, 1 stops it low and 2 stops it high before the load opens",
             ".param clock_mode=0", "",
             "* supplies, clock, reset and code 1023",
             *supplies(), *stopping_clock(cycles, open_cycle()), *reset_source(), *data_sources([1023]), "",
             "* load opened by the bench switch",
             f"Vload load_closed 0 pwl(0 1 {seconds(open_moment())} 1 {seconds(open_moment() + 1e-9)} 0)", "",
             EVENT_OPTIONS,
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1n {seconds(stop)} 0 5n",
             f"wrdata open_output.txt v(clk) v(ioutp) v(ioutn) i(vavdd_meter) i(vdvdd_meter) {FAULT_VECTORS}",
             f"wrdata open_switches.txt v(dvdd) v(ioutp) v(ioutn) {' '.join(switch_vectors())}",
             ".endc"]
    return lines


# Power-up: the first supply ramps at 1 us, the second at 8 us, each over 5 us, and IREF follows AVDD.
# RST_N is released at 25 us, CLK runs until the logic has armed and code 1023 is out, and then stops low.
# IREF is switched off and on again while the protection is armed.
# IREF rises over 2 us, 1 us after AVDD is up: with IREF on AVDD's own ramp the step control failed
# at the ramp's end at ss and -40 C.
RAMP, FIRST_RAMP, SECOND_RAMP = 5e-6, 1e-6, 8e-6
IREF_DELAY, IREF_RISE = 1e-6, 2e-6
POWER_RELEASE = 25e-6
IREF_OFF_AFTER, IREF_OFF_FOR, IREF_EDGE, POWER_TAIL = 2e-6, 10e-6, 1e-6, 15e-6


def power_timeline():
    """Release of RST_N, the edges of the clock, the end of the clock, IREF off, IREF on and the end of the run."""
    offset = POWER_RELEASE - PERIOD / 4 - rising(0)
    cycles = blank_cycles() + 2
    clock_end = offset + falling(cycles - 1)
    off = clock_end + IREF_OFF_AFTER
    on = off + IREF_EDGE + IREF_OFF_FOR
    return {"release": POWER_RELEASE, "offset": offset, "cycles": cycles, "clock_end": clock_end,
            "iref_off": off, "iref_on": on, "stop": on + IREF_EDGE + POWER_TAIL}


def power_up_deck():
    """Both supplies and IREF ramped in the order of the param avdd_first, reset released, then IREF off and on."""
    times = power_timeline()
    # The ramps are PWL sources, whose corners are breakpoints of the time step. Their starts are
    # params of their own, because a ternary in a source's own braces is not evaluated.
    first, second = (f"{moment:g}" for moment in (FIRST_RAMP, SECOND_RAMP))

    def ramp(node, level, start):
        return f"V{node} {node} 0 pwl(0 0 {{{start}}} 0 {{{start} + {RAMP:g}}} {level})"

    iref = (f"Viref_on iref_on_ramp 0 pwl(0 0 {seconds(times['iref_off'])} 0 {seconds(times['iref_off'] + IREF_EDGE)} -1 "
            f"{seconds(times['iref_on'])} -1 {seconds(times['iref_on'] + IREF_EDGE)} 0)")
    return ["* ampexcite power-up bench", BANNER, "", *harness(ramped=True)[3:], "",
            "* supplies in the order of avdd_first, IREF with AVDD",
            ".param avdd_first=1",
            f".param avdd_start={{avdd_first > 0.5 ? {first} : {second}}} dvdd_start={{avdd_first > 0.5 ? {second} : {first}}}",
            ramp("avdd", "{vdd}", "avdd_start"), ramp("dvdd", "{dvdd}", "dvdd_start"),
            f"Viref_up iref_up 0 pwl(0 0 {{avdd_start + {RAMP + IREF_DELAY:g}}} 0 {{avdd_start + {RAMP + IREF_DELAY + IREF_RISE:g}}} 1)",
            "Biref_on iref_on 0 V = v(iref_up) + v(iref_on_ramp)",
            iref, "",
            "* reset, clock until the logic has armed, and code 1023",
            *reset_source(times["release"]), *clock_source(times["cycles"], times["offset"]), *data_sources([1023]), "",
            "* The supply and IREF ramps stopped on a time step too small at reltol 1e-3.",
            ".options klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 10n {seconds(times['stop'])} 0 0.2u",
            f"wrdata power_up.txt v(avdd) v(ioutp) v(iref_on) {FAULT_VECTORS}",
            ".endc"]


# Power-down and wake-up: code 1023 on the latch inputs from DC sources, CLK held low so the latches
# stay transparent, and PD high for PD_FOR.
PD_RISE, PD_FOR, WAKE_TAIL = 2e-6, 8e-6, 25e-6
BIAS_NODES = ["iref", "xdut.vbpu", "xdut.vbpb", "xdut.vbc", "xdut.ru", "xdut.vpm", "xdut.vpc", "xdut.vnu", "xdut.vnc",
              "xdut.vnk", "xdut.vnl", "xdut.vpa"]


def wake_timeline():
    fall = PD_RISE + PD_FOR
    return {"rise": PD_RISE, "fall": fall, "stop": fall + WAKE_TAIL}


def held_low_clock():
    return ["Vclk clk_source 0 0", "Rclk clk_source clk 100"]


def wake_deck():
    times = wake_timeline()
    nodes = " ".join(f"v({node})" for node in BIAS_NODES)
    return ["* ampexcite power-down and wake-up bench", BANNER, "",
            *harness(held=1023, power_down=(times["rise"], times["fall"]))[3:], "",
            "* supplies, and CLK held low so that the latches pass code 1023", *supplies(), *held_low_clock(), "",
            ".options klu method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 10n {seconds(times['stop'])} 0 0.2u",
            f"wrdata wake.txt v(ioutp) v(pd) v(dvdd) v(fault_in) i(vavdd_meter) i(vdvdd_meter) {nodes}",
            ".endc"]


# Standby: PD high from the start, CLK running and D moving for STANDBY_CYCLES, currents averaged from the
# second rising edge on.
STANDBY_CYCLES = 8
STANDBY_CODES = [0, 1023, 341, 682, 1023, 0, 682, 341]


def standby_deck():
    start, stop = rising(2), rising(STANDBY_CYCLES)
    window = f"from={seconds(start)} to={seconds(stop)}"
    return ["* ampexcite standby bench", BANNER, "", *harness(power_down="held")[3:], "",
            "* supplies, running clock, reset and moving data", *supplies(), *clock_source(), *reset_source(),
            *data_sources(STANDBY_CODES), "",
            "* rshunt ties every node to ground through 1 Tohm. Without it the operating point in power-down",
            "* ended in NaN at tt, with every source off and the common nodes floating.",
            ".options klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 rshunt=1e12",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 1n {seconds(stop)} 0 5n",
            f"meas tran avdd_current avg i(vavdd_meter) {window}",
            f"meas tran dvdd_current avg i(vdvdd_meter) {window}",
            f"meas tran iref_volts avg v(iref) {window}",
            f"meas tran ioutp_volts avg v(ioutp) {window}",
            "* IREF's source and its 100 Mohm hang on the metered AVDD, so their current is taken off",
            "let avdd_ua = (avdd_current - 16u - (v(avdd)[0] - iref_volts) / 100meg) * 1e6",
            "let dvdd_ua = dvdd_current * 1e6",
            "let standby_ua = avdd_ua + dvdd_ua",
            f"let ioutp_na = ioutp_volts / {LOAD_OHMS:g} * 1e9",
            "print avdd_ua dvdd_ua standby_ua ioutp_na",
            f"wrdata standby.txt v(clk) v(ckd) v(xdut.xswitch.ck) v(pd) {FAULT_VECTORS}",
            ".endc"]


# DVDD absent: AVDD and IREF up, DVDD and every digital input at 0 V, for a short transient
ABSENT_STOP = 2e-6


def dvdd_absent_deck():
    window = f"from={seconds(ABSENT_STOP / 2)} to={seconds(ABSENT_STOP)}"
    return ["* ampexcite bench with DVDD absent", BANNER, "", *harness(held=0)[3:], "",
            "* AVDD up and DVDD at 0 V, CLK low", "Vavdd avdd 0 {vdd}", "Vdvdd dvdd 0 0", *held_low_clock(), "",
            "* rshunt ties every node to ground through 1 Tohm, as in the standby deck, because the operating",
            "* point with every source off ended in NaN at tt without it.",
            ".options klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 rshunt=1e12",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 10n {seconds(ABSENT_STOP)} 0 0.1u",
            f"meas tran ioutp_volts avg v(ioutp) {window}",
            f"meas tran avdd_current avg i(vavdd_meter) {window}",
            f"meas tran pd_level avg v(xdut.xpd.pda) {window}",
            f"let ioutp_na = ioutp_volts / {LOAD_OHMS:g} * 1e9",
            "let avdd_ua = (avdd_current - 16u) * 1e6",
            "let pd_at_avdd = pd_level / v(avdd)[0]",
            "print ioutp_na avdd_ua pd_at_avdd",
            ".endc"]


def typical_corner():
    """Models and conditions of the typical corner, for a deck run outside sign-off."""
    libraries = [("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"), ("cornerCAP", "cap_typ"),
                 ("cornerHBT", "hbt_typ"), ("cornerDIO", "dio_tt")]
    return [*(f".lib {name}.lib {section}" for name, section in libraries), ".include sg13g2_stdcell.spice",
            ".temp 27", ".param vdd=3.3 dvdd=1.2"]


def ripple_clock_deck(supply):
    """Code 1023 with the clock running and one supply rippling for a period."""
    stop = RIPPLE_CLOCK_START + RIPPLE_PERIOD + 0.5e-6
    circuit = harness(held=1023)[3:]
    starts = {"avdd": None, "dvdd": None, supply: RIPPLE_CLOCK_START}
    return [f"* ampexcite ripple bench with the clock running, {supply.upper()} rippling", BANNER, "",
            "* typical corner, for make ripple-clock", *typical_corner(), "", *circuit, "",
            *ripple_supplies(starts["avdd"], starts["dvdd"], 1), "",
            "* running CLK, so the latches take code 1023 on every falling edge",
            "* Every corner is listed, because ngspice stepped over some edges of a PULSE clock here",
            "* and the latches then dropped the code for half a cycle.",
            *clock_source(cycles=math.ceil(stop / PERIOD)), "",
            "* The logic is left out, because any XSPICE device makes ngspice cut trtol to 1. With that",
            "* and reltol 1e-3 a clock cycle takes about 90 time points instead of 320.",
            ".options klu method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 10n {stop * 1e6:.1f}u 0 50n",
            "wrdata ripple_clock_output.txt v(ioutp)",
            ".endc"]


SKEW_EDGES = (10e-9, 30e-9)
SKEW_HIGH = 10e-9


def skew_deck():
    """The switch array alone, every latch input moving from code 0 to 1023 and back while CK is high, so that
    every switch gate crosses once each way after the CLK edges that open the latches."""
    suffixes = [str(line) for line in range(1, UNARY_LINES + 1)] + [f"b{bit}" for bit in range(BINARY_LINES)]
    sources = [f"u{line}" for line in range(1, UNARY_LINES + 1)] + [f"bn{bit}" for bit in range(BINARY_LINES)]
    amps = [16e-6] * UNARY_LINES + [float(1 << bit) * 1e-6 for bit in range(BINARY_LINES)]
    inputs = ["data"] * len(suffixes)
    first, second = SKEW_EDGES
    stop = second + SKEW_HIGH + 8e-9
    lines = ["* ampexcite switch array clock skew", BANNER, "",
             ".include ../circuits/latch.sp", ".include ../circuits/steer.sp", ".include ../circuits/clock.sp",
             ".include ../circuits/switch_array.sp", "",
             "* supplies and cascode bias",
             "Vavdd avdd 0 {vdd}", "Vvddd vddd 0 {dvdd}", "Vvbc vbc 0 {vdd - 1.9}", "",
             "* clock pin through the bench source impedance, high from each edge for 10 ns",
             *(f"Vclk{index} clk_part{index} clk_part{index + 1} pulse(0 {{dvdd}} {seconds(edge - SKEW_HIGH)} 0.2n 0.2n "
               f"{seconds(SKEW_HIGH - 0.2e-9)} 1)" for index, edge in enumerate(SKEW_EDGES)),
             f"Vclk{len(SKEW_EDGES)} clk_part{len(SKEW_EDGES)} 0 0",
             "Rclk clk_part0 clk 100", "",
             "* every latch input to code 1023 and back to 0, 3 ns after CLK rises",
             f"Vdata data 0 pwl(0 0 {seconds(first - SKEW_HIGH + 3e-9)} 0 {seconds(first - SKEW_HIGH + 3.1e-9)} {{dvdd}} "
             f"{seconds(second - SKEW_HIGH + 3e-9)} {{dvdd}} {seconds(second - SKEW_HIGH + 3.1e-9)} 0)", "",
             "* unit currents into the source inputs",
             *(f"I{source} avdd {source} {amp * 1e6:g}u" for source, amp in zip(sources, amps)), "",
             "* array, no fault and out of power-down, with its loads",
             *wrap_line(["Xdut", *inputs, *sources, "vbc", "clk", "0", "0", "ckd", "ioutp", "ioutn", "avdd", "vddd", "0",
                         "switch_array"]),
             "Rloadp ioutp 0 500", "Cloadp ioutp 0 10p", "Rloadn ioutn 0 500", "Cckd ckd 0 50f", "",
             ".options klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6",
             ".control",
             f"tran 5p {seconds(stop)} 0 20p",
             "let half = v(vddd)[0] / 2",
             "let worst = 0"]
    for index, edge in enumerate(SKEW_EDGES):
        for node in ("gp", "gn"):
            lines += [f"let early = 1", f"let late = 0"]
            for suffix in suffixes:
                lines += [f"meas tran crossing when v(xdut.{node}{suffix})=half cross=1 from={seconds(edge)}",
                          "let early = min(early, crossing)", "let late = max(late, crossing)"]
            lines += [f"let spread = (late - early) * 1e12", f"let delay = (early - {seconds(edge)}) * 1e12",
                      f'echo "{node}_spread_edge{index + 1}_ps = $&spread"', f'echo "{node}_delay_edge{index + 1}_ps = $&delay"',
                      "let worst = max(worst, spread)"]
    lines += ['echo "skew_ps = $&worst"', ".endc", ".end"]
    return lines


def wrap_line(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def main():
    decks = {"harness": harness(), "skew": skew_deck(), "step": step_deck(), "sine": sine_deck(), "ripple": ripple_deck(),
             "ripple_clock_avdd": ripple_clock_deck("avdd"), "ripple_clock_dvdd": ripple_clock_deck("dvdd"),
             "open_output": open_output_deck(), "power_up": power_up_deck(), "wake": wake_deck(),
             "standby": standby_deck(), "dvdd_absent": dvdd_absent_deck()}
    for name, lines in decks.items():
        path = HERE / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        print(f"wrote {path.relative_to(HERE.parent)}")


if __name__ == "__main__":
    main()
