"""Writer of the transient bench decks"""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
PERIOD = 312.5e-9
FIRST_EDGE = 50e-9
DATA_DELAY = 0.3e-9
UNARY_LINES, BINARY_LINES = 63, 4
STEP_CODES = [0, 0, 0, 1023, 1023, 0, 0, 511, 511, 512, 512, 512]
SINE_SAMPLES, SINE_PERIOD = 32, 32
BANNER = "* Written by benches/generate.py; edit that and run it again."


def rising(cycle):
    return FIRST_EDGE + cycle * PERIOD


def falling(cycle):
    return rising(cycle) + PERIOD / 2


def sine_codes():
    return [round(511.5 + 511.5 * math.sin(2 * math.pi * (sample % SINE_PERIOD) / SINE_PERIOD)) for sample in range(SINE_SAMPLES)]


def seconds(value):
    return f"{value * 1e9:.4f}n"


def harness():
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
        *(f".include ../circuits/{name}.sp" for name in ("bias", "csa", "steer", "latch", "clock", "switch_array", "ampexcite")),
        "",
        "* device under test, supply currents metered",
        "Vavdd_meter avdd avdd_dut 0",
        "Vdvdd_meter dvdd dvdd_dut 0",
        f"Xdut avdd_dut 0 dvdd_dut 0 iref clk ckd {' '.join(pins)} {trims} ioutp ioutn ampexcite",
        "",
        "* reference current from a cascoded PMOS source",
        "Iref avdd_dut iref 16u",
        "Rref avdd_dut iref 100meg",
        "Cref avdd_dut iref 0.2p",
        "",
        "* load",
        "Rload ioutp 0 500",
        "Cload ioutp 0 10p",
        "",
        "* logic clock pins on the late tap",
        "Cckd ckd 0 50f",
        "",
        "* trim pins through kit buffers",
        ".param tg=32 tu=16",
    ]
    for prefix, bits in (("tg", 6), ("tu", 5)):
        for bit in range(bits):
            level = f"{{dvdd * (floor({prefix} / {1 << bit}) - 2 * floor({prefix} / {2 << bit}))}}"
            lines += [f"V{prefix}{bit} {prefix}in{bit} 0 {level}", f"X{prefix}{bit} {prefix}{bit} {prefix}in{bit} dvdd 0 sg13g2_buf_1"]
    lines += [
        "",
        "* register and decoder in Icarus, output delay at the kit flip-flop's fastest clock to Q",
        ".model logic_in adc_bridge(in_low={0.45 * dvdd} in_high={0.55 * dvdd} rise_delay=10p fall_delay=10p)",
        f"Alogic_in [clk ckd rst_n {data_in}] [lclk lclk_late lrst {data_digital}] logic_in",
        '.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic_cosim.vvp"] delay=0.15n',
        f"Alogic [lclk lclk_late lrst {data_digital}] [{therm_out} {bin_out}] logic_model",
        ".model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=0.1n t_fall=0.1n)",
        f"Alogic_out [{' '.join(logic_lines)}] [{' '.join(buffer_inputs)}] logic_out",
        "",
        "* decoder outputs through kit buffers",
        *(f"X{pin} {pin} {source} dvdd 0 sg13g2_buf_1" for pin, source in zip(pins, buffer_inputs)),
    ]
    return lines


def clock_source(cycles=None):
    """CLK through 100 ohm with 0.2 ns edges, running, or stopping low after some cycles."""
    if cycles is None:
        return [f"Vclk clk_source 0 pulse(0 {{dvdd}} {seconds(FIRST_EDGE - 0.1e-9)} 0.2n 0.2n {seconds(PERIOD / 2 - 0.2e-9)} {seconds(PERIOD)})",
                "Rclk clk_source clk 100"]
    points = ["0 0"]
    for cycle in range(cycles):
        points += [f"{seconds(rising(cycle) - 0.1e-9)} 0", f"{seconds(rising(cycle) + 0.1e-9)} {{dvdd}}",
                   f"{seconds(falling(cycle) - 0.1e-9)} {{dvdd}}", f"{seconds(falling(cycle) + 0.1e-9)} 0"]
    return [f"Vclk clk_source 0 pwl({' '.join(points)})", "Rclk clk_source clk 100"]


def reset_source():
    release = rising(0) + PERIOD / 4
    return [f"Vrst rst_n 0 pwl(0 0 {seconds(release)} 0 {seconds(release + 0.2e-9)} {{dvdd}})"]


def data_sources(codes):
    """Each code from just after its cycle's rising edge, as the sine-table logic on the same CLK would drive it."""
    lines = []
    for bit in range(10):
        level = [code >> bit & 1 for code in codes]
        points = [f"0 {{dvdd * {level[0]}}}"]
        for cycle in range(1, len(codes)):
            if level[cycle] != level[cycle - 1]:
                start = rising(cycle) + DATA_DELAY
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


def clocked_head(name, codes):
    """Title, supplies, running clock, reset and data, and the start of the control block."""
    return [f"* ampexcite {name} bench", BANNER, "", ".include harness.sp", "", "* supplies, clock and data", *supplies(),
            *clock_source(), *reset_source(), *data_sources(codes), "",
            ".options klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6",
            ".control", "set wr_singlescale", "set wr_vecnames"]


def step_deck():
    stop = falling(len(STEP_CODES) + 1) + 10e-9
    return [*clocked_head("step", STEP_CODES),
            f"tran 1n {seconds(stop)} 0 5n",
            "linearize v(ioutp) v(clk) v(xdut.xswitch.ck)",
            "wrdata step_output.txt v(ioutp) v(clk) v(xdut.xswitch.ck)",
            "setplot tran1",
            "wrdata step_latches.txt v(xdut.xswitch.ck) " + " ".join(
                [f"v(xdut.xswitch.gp{line})" for line in range(1, UNARY_LINES + 1)] + [f"v(xdut.xswitch.gpb{bit})" for bit in range(BINARY_LINES)]),
            ".endc"]


def sine_deck():
    codes = sine_codes()
    stop = falling(len(codes) + 1) + 10e-9
    return [*clocked_head("sine", codes),
            f"tran 2n {seconds(stop)} 0 10n",
            *power_measure(falling(1), falling(len(codes) + 1)),
            "wrdata sine_output.txt v(ioutp)",
            ".endc"]


RIPPLE_START, RIPPLE_GAP, RIPPLE_PERIOD = 5e-6, 10e-6, 100e-6


def ripple_windows():
    """Each supply ripples for two periods, and the second is measured."""
    avdd = RIPPLE_START
    dvdd = avdd + 2 * RIPPLE_PERIOD + RIPPLE_GAP
    return avdd, dvdd


def ripple_deck():
    avdd, dvdd = ripple_windows()
    stop = dvdd + 2 * RIPPLE_PERIOD + 1e-6

    def burst(name, node, start):
        # A second sine in antiphase cancels the first after two periods, so the ripple stops.
        return [f"V{name}_ripple {node} {node}_ripple sin(0 0.1 10k {start * 1e6:.1f}u)",
                f"V{name}_stop {node}_ripple {node}_clean sin(0 0.1 10k {(start + 2 * RIPPLE_PERIOD) * 1e6:.1f}u 0 180)"]

    return ["* ampexcite ripple bench", BANNER, "", ".include harness.sp", "",
            "* supplies with 100 mV bursts at 10 kHz", *burst("avdd", "avdd", avdd), "Vavdd avdd_clean 0 {vdd}",
            *burst("dvdd", "dvdd", dvdd), "Vdvdd dvdd_clean 0 {dvdd}", "",
            "* code 1023 registered, then CLK held low so the latches stay transparent",
            *clock_source(cycles=3), *reset_source(), *data_sources([1023]), "",
            ".options klu method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 50n {stop * 1e6:.1f}u 0 0.5u",
            "linearize v(ioutp)",
            "wrdata ripple_output.txt v(ioutp)",
            ".endc"]


def main():
    for name, lines in (("harness", harness()), ("step", step_deck()), ("sine", sine_deck()), ("ripple", ripple_deck())):
        path = HERE / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        print(f"wrote {path.relative_to(HERE.parent)}")


if __name__ == "__main__":
    main()
