"""Transfer bench: trim at 27 C and 3.3 V, then every code at the corner"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ampexcite import elements, measure, trim  # noqa: E402

LEVELS = ["circuits/switch_array.sp", "circuits/ampexcite.sp"]
TRIM_CONDITIONS = {"temp": 27.0, "vdd": 3.3, "dvdd": 1.2}
UNARY_LINES, BINARY_LINES = 63, 4
OPTIONS = ".options klu reltol=1e-6 abstol=1e-13 vntol=1e-7"


class BenchError(RuntimeError):
    """The simulation could not give the figure."""


def header_at(text, temp, vdd, dvdd):
    """The corner's header with its temperature and supplies replaced, its models and seed kept."""
    changes = [(r"(?m)^\.temp\s+\S+", f".temp {temp:g}"), (r"(?m)^\.param vdd=\S+", f".param vdd={vdd:g}"),
               (r"(?m)^\.param dvdd=\S+", f".param dvdd={dvdd:g}")]
    for pattern, line in changes:
        text, found = re.subn(pattern, line, text)
        if found != 1:
            raise BenchError(f"the header has no single line for {line.split()[0]} {line.split()[1].split('=')[0]}")
    return text


def stimulus():
    """Sources that hold the latch inputs at the code on node code, through kit buffers."""
    lines = ["Vcode code 0 0"]
    for line in range(1, UNARY_LINES + 1):
        lines += [f"Bt{line} tin{line} 0 V = v(code) > {16 * line - 0.5} ? v(dvdd) : 0", f"Xt{line} t{line} tin{line} dvdd 0 sg13g2_buf_1"]
    for bit in range(BINARY_LINES):
        weight = 1 << bit
        lines += [f"Bb{bit} bin{bit} 0 V = (floor((v(code) + 0.25) / {weight}) - 2 * floor((v(code) + 0.25) / {2 * weight})) * v(dvdd)",
                  f"Xb{bit} b{bit} bin{bit} dvdd 0 sg13g2_buf_1"]
    return lines


def trim_pins(gain, unary):
    """Static trim pins at DVDD levels through kit buffers."""
    lines = []
    for prefix, code, bits in (("tg", gain, 6), ("tu", unary, 5)):
        for bit in range(bits):
            level = "{dvdd}" if code >> bit & 1 else "0"
            lines += [f"V{prefix}{bit} {prefix}in{bit} 0 {level}", f"X{prefix}{bit} {prefix}{bit} {prefix}in{bit} dvdd 0 sg13g2_buf_1"]
    return lines


def harness():
    unary = " ".join(f"t{line}" for line in range(1, UNARY_LINES + 1))
    binary = " ".join(f"b{bit}" for bit in range(BINARY_LINES))
    gain = " ".join(f"tg{bit}" for bit in range(6))
    partition = " ".join(f"tu{bit}" for bit in range(5))
    return ["Vavdd avdd 0 {vdd}", "Vdvdd dvdd 0 {dvdd}",
            "Iref avdd iref 16u", "Rref avdd iref 100meg", "Cref avdd iref 0.2p",
            "Vclk clk_source 0 0", "Rclk clk_source clk 100", "Cckd ckd 0 50f",
            f"Xdut avdd 0 dvdd 0 iref clk ckd {unary} {binary} {gain} {partition} ioutp ioutn ampexcite",
            "Vmeter ioutp load 0", "Rload load 0 500", "Cload load 0 10p"]


OPERATING_CODES = (0, 511, 512, 1023)


def channel_names():
    return [f"xsteer{source}" for source in range(1, UNARY_LINES + 1)] + [f"xsteerb{bit}" for bit in range(BINARY_LINES)]


def element_probe(name, side):
    return f"@n.xdut.xswitch.{name}.xm{side}.nsg13_lv_pmos[ids]"


def read_values(log):
    """Values of the lines 'name = number' after each 'operating code N' marker."""
    found, code = {}, None
    for line in log.splitlines():
        marker = re.match(r"\s*operating code (\d+)\s*$", line)
        if marker:
            code = int(marker[1])
            found[code] = {}
            continue
        value = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if value and code is not None:
            try:
                found[code][value[1].lower()] = float(value[2])
            except ValueError:
                raise BenchError(f"unreadable value in '{line.strip()}'") from None
    return found


class DcTester:
    """A tester made of ngspice runs on one die: static trims, and the DC output at any code.

    Each reading takes the operating points at a few codes and builds every other code from the
    channels' currents, each linear in its output's voltage, because ngspice's Newton steps fail
    wherever a latch flips in a DC sweep and fall back on gmin stepping at every code."""

    def __init__(self, header, netlist, folder, label):
        self.header, self.netlist, self.folder, self.label = header, netlist, Path(folder), label
        self.trims, self.runs, self.direct = (trim.GAIN_NOMINAL, trim.UNARY_NOMINAL), 0, {}

    def set_trims(self, gain, unary):
        self.trims = (gain, unary)

    def operating_points(self):
        self.runs += 1
        name = f"{self.label}{self.runs}"
        deck = self.folder / f"{name}.sp"
        probes = [element_probe(channel, side) for channel in channel_names() for side in ("p", "n")]
        body = [f"* transfer {name}", self.header.rstrip(), f".include {self.netlist}"]
        body += [f".include {ROOT / level}" for level in LEVELS]
        body += [OPTIONS, *harness(), *trim_pins(*self.trims), *stimulus(), ".control"]
        for code in OPERATING_CODES:
            body += [f"alter vcode dc={code}", "op", f"echo operating code {code}", "print i(vmeter) v(ioutp) v(ioutn)"]
            body += [f"print {probe}" for probe in probes]
        body += [".endc", ".end"]
        deck.write_text("\n".join(body) + "\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines() if re.search(r"(?i)^\s*error|timestep too small|could not be simulated|no convergence|aborted", line)]
        if done.returncode != 0 or bad:
            raise BenchError(f"ngspice failed in {deck.name}: {(bad or ['exit code %d' % done.returncode])[0]}")
        found = read_values(log)
        wanted = ["i(vmeter)", "v(ioutp)", "v(ioutn)", *(probe.lower() for probe in probes)]
        for code in OPERATING_CODES:
            missing = [key for key in wanted if key not in found.get(code, {})]
            if missing:
                raise BenchError(f"{name}.log: no {missing[0]} at code {code}")
        return found

    def channels(self, found):
        points = [[] for _ in channel_names()]
        for code, values in found.items():
            states = elements.switched_on(code)
            for index, channel in enumerate(channel_names()):
                side, node = ("p", "v(ioutp)") if states[index] else ("n", "v(ioutn)")
                points[index].append((values[node], values[element_probe(channel, side).lower()]))
        return [elements.Channel.fit(readings) for readings in points]

    def measure(self, codes):
        found = self.operating_points()
        channels = self.channels(found)
        leakage = found[0]["i(vmeter)"]
        codes = sorted(set(int(code) for code in codes))
        built = elements.transfer(channels, leakage, codes=codes)
        self.direct = {code: values["i(vmeter)"] for code, values in found.items()}
        self.built = dict(zip(codes, built))
        return dict(zip(codes, (float(value) for value in built)))

    def superposition_error(self):
        """Largest difference, in LSB, between built and simulated outputs at the simulated codes."""
        checked = [code for code in self.direct if code in self.built]
        if not checked:
            raise BenchError("no simulated code to check the built transfer against")
        return max(abs(self.built[code] - self.direct[code]) for code in checked) / 1e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"transfer at {os.environ.get('SIGNOFF_CORNER')}, mismatch sample {seed}", flush=True)

    # trim the die at the production condition
    trim_header = header_at(header, **TRIM_CONDITIONS)
    tester = DcTester(trim_header, netlist, folder, "trim")
    result = trim.run(tester, log=lambda line: print(line, flush=True))
    print(f"trim codes TRIM_G {result.gain}, TRIM_U {result.unary} after {result.measurements} measurements", flush=True)

    # sweep every code at the corner with the codes held
    corner = DcTester(header, netlist, folder, "corner")
    corner.set_trims(result.gain, result.unary)
    readings = corner.measure(range(1024))
    current = np.array([readings[code] for code in range(1024)])
    dnl, inl = measure.linearity(current)
    direct = corner.direct
    print(f"superposition_error_lsb = {corner.superposition_error():.4f}")
    print(f"carry_dnl_direct_lsb = {(direct[512] - direct[511]) / ((direct[1023] - direct[0]) / 1023) - 1:.4f}")

    print(f"trim_g = {result.gain}")
    print(f"trim_u = {result.unary}")
    print(f"partition_step_lsb = {result.partition_step_lsb:.4f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"full_scale_ua = {current[1023] * 1e6:.3f}")
    print(f"zero_scale_ua = {current[0] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, trim.TrimError, measure.MeasureError, KeyError, OSError) as error:
        print(f"transfer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
