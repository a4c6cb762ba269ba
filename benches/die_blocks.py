"""bias, csa and the steering cells of one die, for the model's parameters"""

import re

import numpy as np

from ampexcite import elements, model, trim
from benches.session import TOLERANCES, Bench, BenchError, Session, parse_values, trim_pins

SOURCES = [f"u{source}" for source in range(1, elements.UNARY_SOURCES + 1)] + [f"bn{bit}" for bit in range(elements.BINARY_BITS)]
LOADS = (model.LOAD_OHMS, model.LOAD_OHMS / 2)
NOISE_POINTS = 10

# Inner nodes of bias that its power-down switches reach
BIAS_INNER = ["nx0", "na1", "vpa", "vpc", "vpm", "vnc", "vnk", "vnl", "vnu"]


def block_deck(path, header, netlist):
    """bias and csa first, as in the whole circuit, so that the seed draws the same die; every channel on IOUTP.

    KLU breaks .noise, so the deck keeps ngspice's own sparse solver. Without an AC value on its input
    source, .noise stops with 'too many iterations without convergence'."""
    array = " ".join(SOURCES)
    gain = " ".join(f"tg{bit}" for bit in range(model.GAIN_BITS))
    partition = " ".join(f"tu{bit}" for bit in range(model.UNARY_BITS))
    tolerances = " ".join(f"{name}={value:g}" for name, value in TOLERANCES.items())
    body = ["* model blocks, one die", header.rstrip(), f".include {netlist}",
            f".options noopiter {tolerances}",
            "Vavdd avdd 0 {vdd}", "Vdvdd dvdd 0 {dvdd}",
            "Iref avdd iref 16u ac 1", "Rref avdd iref 100meg", "Cref avdd iref 0.2p",
            f"Xbias avdd 0 dvdd 0 iref {gain} {partition} ru vbpu vbpb vbc {' '.join(BIAS_INNER)} bias",
            f"Xcsa avdd vbpu vbpb ru vbpb {array} csa"]

    # meter each source into its own steering cell, switched to IOUTP
    for net in SOURCES:
        body += [f"Vport_{net} {net} s_{net} 0", f"Xsteer_{net} s_{net} vbc 0 dvdd ioutp ioutn avdd steer"]
    body += ["XRterm ioutn 0 0 rppd w=4u l=7.45u b=0", "Rload ioutp 0 500", "Cload ioutp 0 10p", *trim_pins(),
             f"Xpd 0 avdd 0 dvdd 0 iref {' '.join(BIAS_INNER)} vbpu vbpb vbc power_down",
             ".nodeset v(ioutp)=0.5", ".end"]
    path.write_text("\n".join(body) + "\n")
    return path


class Blocks(Bench):
    """bias, csa and the steering cells of one die in one ngspice session."""

    def __init__(self, folder, header, netlist, name="blocks"):
        self.folder = folder
        deck = block_deck(folder / f"{name}.sp", header, netlist)
        self.session = Session(deck, folder / f"{name}.log")
        self.session.run(["optran 0 1 0 0 10u 0"])
        self.condition = None
        self.trims = (trim.GAIN_NOMINAL, trim.UNARY_NOMINAL)
        self.operating_points = 0

    def operate(self, load):
        """Each source's current and the output voltage at one load resistance."""
        if self.condition is None:
            raise BenchError("no condition set before the operating point")
        self.operating_points += 1
        self.session.run([f"alter rload {load:g}", "op"])
        vectors = ["v(ioutp)"] + [f"i(vport_{net})" for net in SOURCES]
        printed = parse_values(self.session.run([f"print {' '.join(vectors[start:start + 16])}"
                                                 for start in range(0, len(vectors), 16)]))
        missing = [vector for vector in vectors if vector not in printed]
        if missing:
            raise BenchError(f"no {missing[0]} after the operating point")
        return printed["v(ioutp)"], np.array([printed[f"i(vport_{net})"] for net in SOURCES])

    def die(self):
        """The die at the present condition and trims: currents at full-scale load, conductances from two loads."""
        (volts, currents), (volts_low, currents_low) = (self.operate(load) for load in LOADS)
        if volts - volts_low < 0.05:
            raise BenchError(f"the two loads give {volts:.3f} V and {volts_low:.3f} V, too close for a conductance")
        conductance = (currents_low - currents) / (volts - volts_low)
        return model.Die(currents[:elements.UNARY_SOURCES], currents[elements.UNARY_SOURCES:], conductance, volts)

    def trim_steps(self):
        """Relative change of each partition for each trim bit, taken one bit at a time from the nominal codes."""
        base_gain, base_unary = trim.GAIN_NOMINAL, trim.UNARY_NOMINAL
        self.set_trims(base_gain, base_unary)
        _, nominal = self.operate(model.LOAD_OHMS)
        sums = lambda currents: (currents[:elements.UNARY_SOURCES].sum(), currents[elements.UNARY_SOURCES:].sum())
        unary_nominal, binary_nominal = sums(nominal)
        steps = {"gain": ([], []), "unary": ([], [])}
        for name, base, width in (("gain", base_gain, model.GAIN_BITS), ("unary", base_unary, model.UNARY_BITS)):
            for bit in range(width):
                code = base ^ (1 << bit)
                sign = 1 if code >> bit & 1 else -1
                self.set_trims(*((code, base_unary) if name == "gain" else (base_gain, code)))
                unary_sum, binary_sum = sums(self.operate(model.LOAD_OHMS)[1])
                steps[name][0].append(sign * (unary_sum / unary_nominal - 1))
                steps[name][1].append(sign * (binary_sum / binary_nominal - 1))
        self.set_trims(base_gain, base_unary)
        return model.TrimSteps(steps["gain"][0], steps["gain"][1], steps["unary"][0], steps["unary"][1])

    def noise(self, low=model.BAND[0], high=model.BAND[1]):
        """Output current noise density at full scale, from .noise on the voltage across the load."""
        table = self.folder / "noise.txt"
        self.session.run([f"alter rload {model.LOAD_OHMS:g}", f"noise v(ioutp) iref dec {NOISE_POINTS} {low:g} {high:g}",
                          "setplot previous", "set wr_singlescale", f"wrdata {table} onoise_spectrum"])
        return read_noise(table.read_text())


def read_noise(text, load=model.LOAD_OHMS, capacitance=model.LOAD_FARADS):
    """Current noise density in A^2/Hz from wrdata's columns of frequency and output noise in V/sqrt(Hz).

    The current is the voltage times the load's admittance. The DAC's own output resistance, some
    megohms at full scale, is left out of it."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if not rows and re.match(r"^\s*frequency", line, re.I):
                continue
            raise BenchError(f"unreadable noise line '{line.strip()}'") from None
    if len(rows) < 2 or any(len(row) != 2 for row in rows):
        raise BenchError("the noise table needs two columns and two rows at least")
    frequency, volts = np.array(rows).T
    admittance = np.abs(1 / load + 2j * np.pi * frequency * capacitance)
    return model.NoiseDensity(frequency, (volts * admittance) ** 2)
