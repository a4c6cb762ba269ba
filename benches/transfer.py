"""Transfer bench: trim at 27 C and 3.3 V, then every code at the corner"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ampexcite import measure, trim  # noqa: E402

LEVELS = ["circuits/switch_array.sp", "circuits/ampexcite.sp"]
TRIM_CONDITIONS = {"temp": 27.0, "vdd": 3.3, "dvdd": 1.2}
UNARY_LINES, BINARY_LINES = 63, 4
OPTIONS = ".options reltol=1e-6 abstol=1e-13 vntol=1e-7 gmin=1e-15 itl1=500 itl2=200"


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


def stimulus(codes):
    """Sources that hold the latch inputs at each code in turn, through kit buffers, for a DC sweep of the index."""
    points = ", ".join(f"{index}, {code}" for index, code in enumerate(codes))
    lines = ["Vindex index 0 0", f"Bcode code 0 V = pwl(v(index), {points})" if len(codes) > 1 else f"Bcode code 0 V = {codes[0]}"]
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


class DcTester:
    """A tester made of ngspice runs on one die: static trims and the DC output current at listed codes."""

    def __init__(self, header, netlist, folder, label):
        self.header, self.netlist, self.folder, self.label = header, netlist, Path(folder), label
        self.trims, self.runs = (trim.GAIN_NOMINAL, trim.UNARY_NOMINAL), 0

    def set_trims(self, gain, unary):
        self.trims = (gain, unary)

    def measure(self, codes):
        codes = sorted(set(int(code) for code in codes))
        self.runs += 1
        name = f"{self.label}{self.runs}"
        deck, data = self.folder / f"{name}.sp", self.folder / f"{name}.txt"
        body = [f"* transfer {name}", self.header.rstrip(), f".include {self.netlist}"]
        body += [f".include {ROOT / level}" for level in LEVELS]
        body += [OPTIONS, *harness(), *trim_pins(*self.trims), *stimulus(codes)]
        body += [".control", "set wr_singlescale", f"dc vindex 0 {max(len(codes) - 1, 1)} 1",
                 f"wrdata {data.name} i(vmeter)", ".endc", ".end"]
        deck.write_text("\n".join(body) + "\n")
        data.unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines() if re.search(r"(?i)^\s*error|timestep too small|singular matrix|no convergence", line)]
        if done.returncode != 0 or bad or not data.exists():
            raise BenchError(f"ngspice failed in {deck.name}: {(bad or ['exit code %d' % done.returncode])[0]}")
        rows = np.loadtxt(data, ndmin=2)
        if rows.shape[1] != 2 or rows.shape[0] < len(codes):
            raise BenchError(f"{data.name}: expected {len(codes)} rows of index and current, got {rows.shape}")
        return {code: float(rows[index, 1]) for index, code in enumerate(codes)}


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
