"""Transfer bench: trim at 27 C and 3.3 V, then every code at the corner"""

import argparse
import concurrent.futures
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ampexcite import elements, measure, model, switch_array_netlist, trim  # noqa: E402
from benches import die_blocks  # noqa: E402
from benches.session import (TOLERANCES, TRIM_CONDITION, Bench, BenchError, NoSolution, Session, condition_of,  # noqa: E402
                             parse_values, trim_levels, trim_pins)

LEVELS = ["circuits/switch_array.sp", "circuits/ampexcite.sp"]
SCHEMATIC_CELLS = ["circuits/steer.sp", "circuits/latch.sp", "circuits/clock.sp"]
UNARY_LINES, BINARY_LINES = 63, 4

# Start both outputs at half scale. From zero, the Newton steps of gmin stepping drive IOUTN far past
# the range of the termination resistor's model at some codes, and the operating point ends in a NaN.
START = ".nodeset v(ioutp)=0.25 v(ioutn)=0.25"

# Gmin stepping's path from zero changes with the tolerances, so a point that it cannot find is tried
# again with them looser and then tighter.
RETRY_SCALES = (1, 3, 1 / 3)
PRINT_CHUNK = 16

# Codes that a route may start from, besides the codes already solved and the code's neighbours
ROUTE_STARTS = (0, 511, 1023)
ROUTE_TRIES = 4

# One operating point puts every channel at half scale, which is all the trim needs.
TRIM_CODES = (511,)
MARGIN_CODES = (0, 1023)
HELDOUT_CODES = (15, 16, 767, 768)
UNIT = "w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
CASCODE = "w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u"
KIT_DEVICES = ("sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos")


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


def flips(start, code):
    """Positions of the latch inputs (unary lines, then binary bits) that differ between two codes."""
    return [position for position, (before, after) in enumerate(zip(elements.switched_on(start), elements.switched_on(code)))
            if before != after]


def route_order(code, starts):
    """Start codes for a route to a code: the fewest latch inputs to move first, then the nearest code, then the lower."""
    return sorted(set(starts) - {code}, key=lambda start: (len(flips(start, code)), abs(start - code), start))


def replicas():
    """One unit of each gate line and one cascode of each channel kind at their bias, for the saturation
    voltages at the corner."""
    lines = ["Bprobe_vbpu probe_vbpu 0 V = v(xdut.vbpu)", "Bprobe_u probe_u 0 V = v(xdut.u1)",
             f"Xprobe_unary probe_u probe_vbpu avdd avdd sg13_hv_pmos {UNIT}",
             "Bprobe_vbpb probe_vbpb 0 V = v(xdut.vbpb)", "Bprobe_b probe_b 0 V = v(xdut.bn3)",
             f"Xprobe_binary probe_b probe_vbpb avdd avdd sg13_hv_pmos {UNIT}",
             "Bprobe_vbc probe_vbc 0 V = v(xdut.vbc)"]
    for kind, channel in CASCODE_REPLICAS.items():
        switch = SWITCHES.channel(channel)
        lines += [f"Bprobe_{kind}_s probe_{kind}_s 0 V = v(xdut.{switch.source})",
                  f"Bprobe_{kind}_d probe_{kind}_d 0 V = {switch.common}",
                  f"Xprobe_{kind} probe_{kind}_d probe_vbc probe_{kind}_s avdd sg13_hv_pmos {CASCODE}"]
    return lines


def harness():
    unary = " ".join(f"t{line}" for line in range(1, UNARY_LINES + 1))
    binary = " ".join(f"b{bit}" for bit in range(BINARY_LINES))
    gain = " ".join(f"tg{bit}" for bit in range(6))
    partition = " ".join(f"tu{bit}" for bit in range(5))
    return ["Vavdd avdd 0 {vdd}", "Vdvdd dvdd 0 {dvdd}",
            "Iref avdd iref 16u", "Rref avdd iref 100meg", "Cref avdd iref 0.2p",
            "Vclk clk_source 0 0", "Rclk clk_source clk 100", "Cckd ckd 0 50f", "Vfault fault 0 0", "Cfault_in fault_in 0 10f",
            "Vpd pd 0 0",
            f"Xdut avdd 0 dvdd 0 iref clk ckd fault fault_in pd {unary} {binary} {gain} {partition} ioutp ioutn ampexcite",
            "Vmeter ioutp load 0", "Rload load 0 500", "Cload load 0 10p"]


def channel_names():
    return [f"xsteer{source}" for source in range(1, UNARY_LINES + 1)] + [f"xsteerb{bit}" for bit in range(BINARY_LINES)]


def device_probe(path, model, quantity):
    return f"@n.xdut.{path}.n{model}[{quantity}]"


def subcircuits(text):
    """Subcircuit definitions in a SPICE text, in lower case, as name -> (ports, element lines)."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(words)
    return found


def instance(words):
    """Nets and subcircuit of an X line, its parameters dropped."""
    words = [word for word in words if "=" not in word]
    return words[1:-1], words[-1]


def flat_devices(cells, top):
    """Every kit MOS device inside a subcircuit, one level of project cells expanded, as
    (path, model, nets) with the nets named as ngspice names them below the subcircuit."""
    devices = []
    for words in cells[top][1]:
        if words[0][0] != "x":
            continue
        nets, model = instance(words)
        if model in KIT_DEVICES:
            devices.append((words[0], model, nets))
        elif model in cells:
            ports, body = cells[model]
            if len(ports) != len(nets):
                raise BenchError(f"{words[0]} gives {len(nets)} nets to {model}, which has {len(ports)} ports")
            rename = dict(zip(ports, nets))
            for inner in body:
                inner_nets, inner_model = instance(inner)
                if inner[0][0] == "x" and inner_model in KIT_DEVICES:
                    devices.append((f"{words[0]}.{inner[0]}", inner_model,
                                    [rename.get(net, f"{words[0]}.{net}") for net in inner_nets]))
    return devices


@dataclasses.dataclass(frozen=True)
class Switch:
    """One channel of the switch array as the simulator names it: the on-current probe of each side, the
    common node and the source input."""

    probes: dict
    common: str
    source: str


class Switches:
    """The switch array's channels, found by the nets on their devices' terminals, so that a flat
    extraction with renumbered devices serves as well as the schematic."""

    def __init__(self, devices):
        self.origin = None
        outputs = {"p": "ioutp", "n": "ioutn"}
        self.channels = {}
        for channel, (suffix, _, source) in zip(channel_names(), switch_array_netlist.channels()):
            probes, commons = {}, set()
            for side, output in outputs.items():
                gate = f"g{side}{suffix.lower()}"
                found = [(path, nets) for path, model, nets in devices
                         if model == "sg13_lv_pmos" and nets[1] == gate and output in (nets[0], nets[2])]
                if len(found) != 1:
                    raise BenchError(f"{len(found)} switches on {output} with gate {gate} in the switch array, not 1")
                # The extraction may name either end the drain. PSP reports ids in the direction of
                # conduction, so the probe reads the same either way.
                path, nets = found[0]
                probes[side] = f"@n.xdut.xswitch.{path}.nsg13_lv_pmos[ids]"
                commons.add(nets[2] if nets[0] == output else nets[0])
            if len(commons) != 1:
                raise BenchError(f"the two switches of {channel} have no common node of their own: {sorted(commons)}")
            common = commons.pop()
            cascodes = [nets for _, model, nets in devices if model == "sg13_hv_pmos" and common in (nets[0], nets[2])]
            if len(cascodes) != 1 or source.lower() not in (cascodes[0][0], cascodes[0][2]):
                raise BenchError(f"{channel} has no single cascode from {source} onto its common node {common}")
            self.channels[channel] = Switch(probes, f"v(xdut.xswitch.{common})", source.lower())

    @classmethod
    def from_text(cls, text):
        cells = subcircuits(text)
        if "switch_array" not in cells:
            raise BenchError("no switch_array subcircuit to find the channels in")
        return cls(flat_devices(cells, "switch_array"))

    def channel(self, name):
        return self.channels[name]


def schematic_switches():
    return Switches.from_text("\n".join((ROOT / path).read_text() for path in [LEVELS[0], *SCHEMATIC_CELLS]))


def use_netlist(netlist):
    """Take the switch array from the netlist where it is a cell of its own (its extraction), else from its schematic.

    Returns the hierarchy levels that the deck includes."""
    global SWITCHES
    text = Path(netlist).read_text()
    if "switch_array" in subcircuits(text):
        if SWITCHES is None or SWITCHES.origin != netlist:
            SWITCHES = Switches.from_text(text)
            SWITCHES.origin = netlist
            print(f"switch array from {netlist}, its channels found by their nets", flush=True)
        return LEVELS[1:]
    SWITCHES = schematic_switches()
    return list(LEVELS)


def element_probe(name, side):
    return SWITCHES.channel(name).probes[side]


def element_current(values, name, side):
    """A channel's current into the output of one side."""
    return values[SWITCHES.channel(name).probes[side].lower()]


# Drain nets of csa, read at its ports so that the extracted array serves as well
ARRAY_NETS = [f"u{source}" for source in range(1, UNARY_LINES + 1)] + [f"bn{bit}" for bit in range(BINARY_LINES)]
REFERENCE_CASCODES = [f"xbias.xpru{index}" for index in range(4)]

# One cascode replica for the unary channels and one for each binary channel, whose currents differ
CASCODE_REPLICAS = {"cascode_u": "xsteer1", **{f"cascode_b{bit}": f"xsteerb{bit}" for bit in range(BINARY_LINES)}}
SWITCHES = schematic_switches()


def replica_of(channel):
    return "cascode_u" if channel.startswith("xsteer") and channel[6:].isdigit() else f"cascode_{channel[6:]}"


def margin_vectors():
    vectors = ["v(xdut.vbpu)", "v(xdut.vbpb)", "v(xdut.ru)"]
    vectors += [f"v(xdut.{net})" for net in ARRAY_NETS]
    vectors += [device_probe(path, "sg13_hv_pmos", quantity) for path in REFERENCE_CASCODES for quantity in ("vds", "vdss")]
    vectors += [SWITCHES.channel(name).common for name in channel_names()]
    vectors += ["@n.xprobe_unary.nsg13_hv_pmos[vdss]", "@n.xprobe_binary.nsg13_hv_pmos[vdss]"]
    vectors += [f"@n.xprobe_{kind}.nsg13_hv_pmos[vdss]" for kind in CASCODE_REPLICAS]
    return vectors


# Nodes of the bias, which no code moves
BIAS_NODES = re.compile(r"(?i)^(xdut\.xbias\..*|xdut\.(vb\w+|ru|nx0|na1|vpa|vpc|vpm|vnc|vnk|vnl|vnu)|iref)$")


def driven_nodes(lines):
    """Nodes that a deck's voltage and B sources hold against ground, which take no nodeset under KLU."""
    return {line.split()[1].lower() for line in lines if line[:1] in "VB" and line.split()[2] == "0"}


def node_voltages(text):
    """Node voltages from the .ic lines that ngspice's wrnodev writes, by node."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        voltage = re.match(r"\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", line)
        if not voltage:
            raise BenchError(f"unreadable node voltage line '{line.strip()}'")
        try:
            found[voltage[1]] = float(voltage[2])
        except ValueError:
            raise BenchError(f"unreadable node voltage in '{line.strip()}'") from None
    return found


def solution_nodesets(text, driven):
    """Nodeset lines for every node of a solution that no source holds."""
    lines = [f".nodeset v({node})={value:.10g}" for node, value in node_voltages(text).items() if node.lower() not in driven]
    if not lines:
        raise BenchError("no node voltage to start from")
    return lines


def bias_nodesets(text, prefix=""):
    """Nodeset lines for the bias nodes, from the .ic lines that ngspice's wrnodev writes.

    With a prefix, the nodes come from a deck that holds bias at the top level, such as the model's
    block runs, and each takes the prefix of the whole circuit's instance."""
    lines = []
    for node, value in node_voltages(text).items():
        node = node if not prefix or node == "iref" else prefix + node
        if BIAS_NODES.match(node):
            lines.append(f".nodeset v({node})={value:.10g}")
    if not lines:
        raise BenchError("no bias node voltage to start from")
    return lines


class Die(Bench):
    """The whole analog core of one die with its latches transparent, at any condition, trim and code.

    Every operating point starts from zero and needs gmin stepping, which at a few codes of a die ends
    in a NaN. Once one point has converged, guess() reloads the die with its bias node voltages as
    nodesets. Where a code still finds no solution, source stepping and the transient operating point
    would spend ten minutes more, so they are left out, and the point is tried again with other
    tolerances and then reached by a route: the die is loaded again with every node voltage of a
    nearby code that converged as nodesets. A die whose first point finds no solution at all is loaded
    again with the bias node voltages that bootstrap() gives, for example from the block runs of the
    same die."""

    def __init__(self, writer, folder, nodesets=(), tolerances=None, bootstrap=None):
        self.writer, self.folder = writer, folder
        self.bootstrap = bootstrap
        self.tolerances = dict(tolerances or TOLERANCES)
        self.condition = None
        self.trims = (trim.GAIN_NOMINAL, trim.UNARY_NOMINAL)
        self.operating_points = 0
        self.retries = 0
        self.routes = 0
        self.loads = 0
        self.solved = None
        self.nodesets = list(nodesets)
        self.known = {}
        self._load()

    def _load(self, nodesets=None):
        self.deck = self.writer(self.nodesets if nodesets is None else nodesets, self.loads)
        self.session = Session(self.deck, self.folder / f"{self.deck.stem}.log")
        self.session.run(["optran 0 1 0 0 10u 0"])
        self.loads += 1
        self.solved = None

    def _reload(self, nodesets=None):
        """Load the die again with other nodesets, keeping every source and option that was set."""
        settings = self.session.settings()
        self.session.close()
        self._load(nodesets)
        self.session.run(settings)

    def guess(self):
        """Reload the die with the bias node voltages of its last operating point as nodesets."""
        if self.solved is None:
            # The last point came from the store, and this load already starts from its bias.
            if self.nodesets:
                return
            raise BenchError("no operating point to take the bias from")
        nodes = self.folder / f"{self.deck.stem}.nodes"
        self.session.run([f"wrnodev {nodes}"])
        self.nodesets = bias_nodesets(nodes.read_text())
        self.session.close()
        self._load()
        if self.condition:
            self.set_condition(**self.condition)

    def _key(self, code, extra=()):
        return tuple(self.condition.values()), self.trims, code, tuple(extra)

    def operate(self, code, extra=()):
        """Operating point at one code: output, both output nodes, every channel's current and the extra vectors."""
        if self.condition is None:
            raise BenchError("no condition set before the operating point")

        # A point already solved under the same condition and trims is the same point
        key = self._key(code, extra)
        if key in self.known:
            return dict(self.known[key])
        self.operating_points += 1
        vectors = self._vectors(extra)

        # The first point of a die with a bootstrap goes straight to it, since other tolerances seldom rescue it
        first = self.solved is None and not self.nodesets and self.bootstrap is not None
        found = self._direct(code, vectors, RETRY_SCALES[:1] if first else RETRY_SCALES)
        if found is None and self.solved is None and not self.nodesets and self.bootstrap:
            print(f"no operating point at code {code}: loading the die again with the bias of its block runs", flush=True)
            self.nodesets = self.bootstrap(self.condition, self.trims)
            self.session.close()
            self._load()
            self.set_condition(**self.condition)
            self.operating_points -= 1
            return self.operate(code, extra)
        if found is None:
            found = self._route(code, extra)
        self.known[key] = dict(found)
        return found

    @staticmethod
    def _vectors(extra=()):
        vectors = ["i(vmeter)", "v(ioutp)", "v(ioutn)", "v(avdd)", "v(dvdd)"]
        vectors += [element_probe(channel, side) for channel in channel_names() for side in ("p", "n")]
        return vectors + list(extra)

    def _direct(self, code, vectors, scales):
        """Operating point from the deck's own start, at each tolerance scale in turn, or None."""
        self.session.run([f"alter vcode dc={code}"])
        for scale in scales:
            try:
                if scale != 1:
                    self.retries += 1
                    print(f"no operating point at code {code}: trying again with the tolerances times {scale:g}", flush=True)
                self._tolerances(scale)
                self.session.run(["op"])
                found = self._read(vectors, None)
            except NoSolution:
                continue
            finally:
                self._tolerances(1)
            self.solved = code
            return found
        return None

    def _tolerances(self, scale):
        self.session.run([f"option {' '.join(f'{name}={value * scale:g}' for name, value in self.tolerances.items())}"])

    def _route(self, code, extra=()):
        """Reach the code from the whole solution of a nearby code that converges directly.

        The start code is solved again, the die is loaded with its every node voltage as nodesets and
        the code is solved from there. The die is then loaded again as it was, so later points start
        as before."""
        vectors = self._vectors(extra)
        here = self._key(None)[:2]
        known = [key[2] for key in self.known if key[:2] == here]
        starts = route_order(code, [start for start in (*known, code - 1, code + 1, *ROUTE_STARTS) if 0 <= start < 1024])
        driven = driven_nodes(self.deck.read_text().splitlines())
        nodes = self.folder / f"{self.deck.stem}.start"
        tried = []
        for start in starts[:ROUTE_TRIES]:
            print(f"no operating point at code {code}: starting from the solution of code {start}", flush=True)
            if self._direct(start, vectors, RETRY_SCALES[:1]) is None:
                tried.append(f"code {start} found no operating point of its own")
                continue
            self.session.run([f"wrnodev {nodes}"])
            self._reload(solution_nodesets(nodes.read_text(), driven))
            found = self._direct(code, vectors, RETRY_SCALES[:1])

            # A die that had no bias to start from takes it from this point, as guess() would.
            if found is not None and not self.nodesets:
                self.session.run([f"wrnodev {nodes}"])
                self.nodesets = bias_nodesets(nodes.read_text())
            self._reload()
            if found is not None:
                self.routes += 1
                return found
            tried.append(f"code {start} converged, and code {code} found no operating point from its solution")
        scales = ", ".join(f"{scale:g}" for scale in RETRY_SCALES)
        raise NoSolution(f"no operating point at code {code}, directly with the tolerances times {scales} "
                         f"or from the solution of a nearby code: {'; '.join(tried)}")

    def _read(self, vectors, point):
        """Print the vectors, at one point of a sweep for node values, and check that each came back."""
        # Device quantities are read from the instances, which hold the sweep's last point.
        names = [vector if point is None or vector.startswith("@") else f"{vector}[{point}]" for vector in vectors]
        commands = [f"print {' '.join(names[start:start + PRINT_CHUNK])}" for start in range(0, len(names), PRINT_CHUNK)]
        printed = parse_values(self.session.run(commands))
        found = {}
        for vector, name in zip(vectors, names):
            if name.lower() not in printed:
                raise BenchError(f"no {vector} after the operating point")
            found[vector.lower()] = printed[name.lower()]
        return found


def channels_from(points):
    """Each channel as a line through its current at the voltage of the output that it was steered into."""
    readings = [[] for _ in channel_names()]
    for code, values in points.items():
        for index, (channel, on) in enumerate(zip(channel_names(), elements.switched_on(code))):
            side, node = ("p", "v(ioutp)") if on else ("n", "v(ioutn)")
            readings[index].append((values[node], element_current(values, channel, side)))
    return [elements.Channel.fit(reading) for reading in readings]


class ChannelTester:
    """The production tester on one die: operating points at a few codes, every other code built from the channels."""

    def __init__(self, die, codes):
        self.die, self.codes = die, tuple(codes)
        self.points = {}

    def set_trims(self, gain, unary):
        self.die.set_trims(gain, unary)

    def measure(self, codes):
        self.points = {code: self.die.operate(code) for code in self.codes}
        leakage = self.points[0]["i(vmeter)"] if 0 in self.points else 0.0
        codes = sorted(set(int(code) for code in codes))
        built = elements.transfer(channels_from(self.points), leakage, codes=codes)
        return dict(zip(codes, (float(value) for value in built)))


# Sources compared between the block runs and the whole circuit: both ends of each partition and the middle
SAME_DIE_SOURCES = (0, 31, 62, 63, 66)
SAME_DIE_TOLERANCE = 5e-4


def same_die(block_die, channels, sources=SAME_DIE_SOURCES, tolerance=SAME_DIE_TOLERANCE):
    """Each checked source's current in the block runs and in the whole circuit, failing unless they agree.

    A block deck that draws another die than the whole circuit differs by the sources' mismatch, about
    0.3% of a unary source and 1.5% of a binary unit."""
    found = []
    for index in sources:
        whole = channels[index].current
        block = block_die.source(index, channels[index].volts)
        found.append((channel_names()[index], block, whole))
        if abs(block - whole) > tolerance * abs(whole):
            raise BenchError(f"{channel_names()[index]}: {block * 1e6:.5f} uA in the block runs against "
                             f"{whole * 1e6:.5f} uA in the whole circuit, so the block runs drew another die")
    return found


def write_sources(path, die):
    """The die's source currents and conductances from the block runs, for the yield record."""
    with open(path, "w") as table:
        table.write("source,current_a,conductance_s,volts\n")
        for index, name in enumerate(channel_names()):
            table.write(f"{name},{die.source(index, die.volts):.9e},{die.conductance[index]:.6e},{die.volts:.6f}\n")


def model_inl_error(block_die, inl):
    """Largest |INL of the model - INL of the transistors|, in LSB, over every code."""
    _, predicted = model.inl(block_die)
    if len(predicted) != len(inl):
        raise BenchError("the model and the transistors give transfers of different lengths")
    return float(np.max(np.abs(predicted - np.asarray(inl))))


def largest_difference_lsb(built, direct):
    """Largest |built - direct| in LSB over the codes that both hold."""
    codes = sorted(set(built) & set(direct))
    if not codes:
        raise BenchError("no simulated code to check the built transfer against")
    return max(abs(built[code] - direct[code]) for code in codes) / measure.LSB


def margins(points):
    """Smallest margins above saturation (array units, cascodes, reference devices) and of the off switches below DVDD.

    Returns the figures and, for each, the device and code where it was found."""
    worst = {}

    def keep(name, value, where):
        if name not in worst or value < worst[name][0]:
            worst[name] = (value, where)

    for code, values in points.items():
        avdd, dvdd = values["v(avdd)"], values["v(dvdd)"]
        unary_vdsat = values["@n.xprobe_unary.nsg13_hv_pmos[vdss]"]
        binary_vdsat = values["@n.xprobe_binary.nsg13_hv_pmos[vdss]"]
        for net in ARRAY_NETS:
            vdsat = unary_vdsat if net.startswith("u") else binary_vdsat
            keep("unit", avdd - values[f"v(xdut.{net})"] - vdsat, f"{net.upper()} source at code {code}")
        keep("reference", avdd - values["v(xdut.ru)"] - unary_vdsat, f"RU reference units at code {code}")
        # The binary reference units are diode connected: their drains are VBPB
        keep("reference", avdd - values["v(xdut.vbpb)"] - binary_vdsat, f"binary reference units at code {code}")
        # A cascode's margin is its source-drain voltage less the saturation voltage of its kind's replica
        for channel in channel_names():
            switch = SWITCHES.channel(channel)
            vdsat = abs(values[f"@n.xprobe_{replica_of(channel)}.nsg13_hv_pmos[vdss]"])
            keep("cascode", values[f"v(xdut.{switch.source})"] - values[switch.common.lower()] - vdsat,
                 f"{channel} cascode at code {code}")
        for path in REFERENCE_CASCODES:
            vds, vdss = (values[device_probe(path, "sg13_hv_pmos", quantity).lower()] for quantity in ("vds", "vdss"))
            keep("reference", abs(vds) - abs(vdss), f"{path} at code {code}")
        # One switch of every pair is off, with its gate at DVDD and its source on the common node
        for channel in channel_names():
            keep("off_switch", dvdd - values[SWITCHES.channel(channel).common.lower()], f"{channel} at code {code}")
    if not worst:
        raise BenchError("no operating point to take margins from")
    return worst


def sweep(writer, nodesets, tolerances, folder, condition, trims, workers, reference):
    """Every code simulated directly, split over worker sessions that each load the same die.

    Each worker first repeats one operating point of the main session and fails unless it agrees,
    so a worker that drew another die cannot pass unseen."""
    shares = [list(range(start, 1024, workers)) for start in range(workers)]
    check_code, check_current = reference

    def work(index):
        die = Die(lambda start, loads: writer(folder / f"sweep{index}_{loads}.sp", start), folder, nodesets, tolerances)
        try:
            die.set_condition(**condition)
            die.set_trims(*trims)
            repeat = die.operate(check_code)["i(vmeter)"]
            if abs(repeat - check_current) > 1e-6 * abs(check_current) + 1e-12:
                raise BenchError(f"sweep worker {index} gives {repeat:.9e} A at code {check_code}, "
                                 f"not {check_current:.9e} A: another die")
            found, unsolved = {}, []
            for code in shares[index]:
                try:
                    found[code] = die.operate(code)["i(vmeter)"]
                except NoSolution:
                    unsolved.append(code)
                    print(f"sweep worker {index}: code {code} has no operating point", flush=True)
                    continue
                print(f"sweep worker {index}: code {code} {found[code] * 1e6:.4f} uA", flush=True)
            return found, unsolved
        finally:
            die.close()

    direct, unsolved = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for found, missed in pool.map(work, range(workers)):
            direct.update(found)
            unsolved += missed
    return direct, sorted(unsolved)


def block_bias(folder, header, netlist):
    """A bootstrap for Die: the bias node voltages of the die's block runs at a condition and trims."""
    def bootstrap(condition, trims):
        blocks = die_blocks.Blocks(folder, header, netlist, name="bootstrap")
        nodes = folder / "bootstrap.nodes"
        try:
            blocks.set_condition(**condition)
            blocks.set_trims(*trims)
            blocks.operate(model.LOAD_OHMS)
            blocks.session.run([f"wrnodev {nodes}"])
        finally:
            blocks.close()
        return bias_nodesets(nodes.read_text(), prefix="xdut.")
    return bootstrap


def write_deck(path, header, netlist, tighten, nodesets):
    body = ["* transfer, one die", header.rstrip(), f".include {netlist}"]
    body += [f".include {ROOT / level}" for level in use_netlist(netlist)]
    tolerances = " ".join(f"{name}={value / tighten:g}" for name, value in TOLERANCES.items())
    # The extracted csa has no substrate tie, so its substrate is a node that only capacitors reach.
    # Without a shunt, gmin stepping failed on it once the switch array's capacitors were added.
    body += [f".options rshunt=1e12 klu noopiter srcsteps=0 {tolerances}", *harness(), *trim_pins(), *stimulus(), *replicas()]
    body += [START, *nodesets, ".end"]
    path.write_text("\n".join(body) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim one die at 27 C and 3.3 V, then take its transfer at the corner.")
    parser.add_argument("--tighten", type=float, default=1.0, help="divide the solver's reltol, abstol and vntol by this")
    parser.add_argument("--sweep", type=int, default=0, metavar="WORKERS",
                        help="also simulate all 1024 codes of one mismatch sample directly, on this many ngspice sessions")
    parser.add_argument("--sweep-seed", default="1", help="the mismatch sample that the sweep takes")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    seed = os.environ.get("SIGNOFF_SEED") or None
    corner = condition_of(header)
    print(f"transfer at {os.environ.get('SIGNOFF_CORNER')}, mismatch sample {seed or 'none'}, "
          f"reltol {TOLERANCES['reltol'] / args.tighten:g}", flush=True)

    if args.sweep < 0 or args.tighten <= 0:
        raise BenchError("the sweep needs at least one worker and the tolerances a positive divisor")
    def writer(nodesets, loads):
        return write_deck(folder / f"die{loads}.sp", header, netlist, args.tighten, nodesets)

    tolerances = {name: value / args.tighten for name, value in TOLERANCES.items()}
    die = Die(writer, folder, tolerances=tolerances, bootstrap=block_bias(folder, header, netlist))
    try:
        # find the die's bias once from zero
        die.set_condition(**TRIM_CONDITION)
        die.operate(TRIM_CODES[0])
        die.guess()

        # trim the die at the production condition
        result = trim.run(ChannelTester(die, TRIM_CODES), log=lambda line: print(line, flush=True))
        print(f"trim codes TRIM_G {result.gain}, TRIM_U {result.unary} after {result.measurements} measurements", flush=True)

        # take the transfer at the corner with the codes held
        die.set_condition(**corner)
        die.set_trims(result.gain, result.unary)
        points = {511: die.operate(511)}
        die.guess()
        points.update({code: die.operate(code, margin_vectors()) for code in MARGIN_CODES})
        leakage = points[0]["i(vmeter)"]
        channels = channels_from(points)
        current = elements.transfer(channels, leakage)
        built = dict(enumerate(current))
        dnl, inl = measure.linearity(current)
        fitted = largest_difference_lsb(built, {code: values["i(vmeter)"] for code, values in points.items()})

        # check the build at codes that it did not use
        heldout = None
        if seed is None:
            direct = {code: die.operate(code)["i(vmeter)"] for code in HELDOUT_CODES}
            heldout = largest_difference_lsb(built, direct)
        worst = margins({code: points[code] for code in MARGIN_CODES})
        print(f"{die.operating_points} operating points on one die, {die.retries} tried again, "
              f"{die.routes} reached by a route", flush=True)
    finally:
        die.close()

    # build the model's die from block runs at the corner, with the transistors' trim codes
    agreement = None
    if seed is not None:
        blocks = die_blocks.Blocks(folder, header, netlist)
        try:
            blocks.set_condition(**corner)
            blocks.set_trims(result.gain, result.unary)
            block_die = blocks.die()
        finally:
            blocks.close()
        write_sources(folder / "sources.csv", block_die)
        for name, block, whole in same_die(block_die, channels):
            print(f"{name}: {block * 1e6:.5f} uA in the block runs, {whole * 1e6:.5f} uA in the whole circuit", flush=True)
        agreement = model_inl_error(block_die, inl)

    # simulate every code of the sample, on request
    swept = None
    if args.sweep and seed != args.sweep_seed:
        print(f"no sweep in this run: the sweep takes mismatch sample {args.sweep_seed}", flush=True)
    elif args.sweep:
        swept, unsolved = sweep(lambda path, nodesets: write_deck(path, header, netlist, args.tighten, nodesets), die.nodesets, tolerances,
                      folder, corner, (result.gain, result.unary), args.sweep, (511, points[511]["i(vmeter)"]))
        with open(folder / "sweep.csv", "w") as table:
            table.write("code,direct_ua,built_ua\n")
            for code in range(1024):
                direct = f"{swept[code] * 1e6:.6f}" if code in swept else "none"
                table.write(f"{code},{direct},{built[code] * 1e6:.6f}\n")

    with open(folder / "transfer.csv", "w") as table:
        table.write("code,current_ua,dnl_lsb,inl_lsb\n")
        for code in range(1024):
            table.write(f"{code},{current[code] * 1e6:.6f},{dnl[code - 1] if code else 0.0:.5f},{inl[code]:.5f}\n")

    for name, (value, where) in sorted(worst.items()):
        print(f"smallest {name.replace('_', ' ')} margin {value:.3f} V: {where}")
    if swept is not None:
        # A code with no operating point is listed, and the transfer of the sweep is left out.
        print(f"codes of the sweep with no operating point: {' '.join(map(str, unsolved)) or 'none'}")
        print(f"sweep_unsolved_codes = {len(unsolved)}")
        print(f"sweep_error_lsb = {largest_difference_lsb(built, swept):.4f}")
        if not unsolved:
            direct_dnl, direct_inl = measure.linearity(np.array([swept[code] for code in range(1024)]))
            print(f"sweep_dnl_lsb = {np.max(np.abs(direct_dnl)):.4f}")
            print(f"sweep_inl_lsb = {np.max(np.abs(direct_inl)):.4f}")
    print(f"superposition_error_lsb = {fitted:.4f}")
    if heldout is not None:
        print(f"heldout_error_lsb = {heldout:.4f}")
    print(f"headroom_v = {min(worst[name][0] for name in ('unit', 'cascode', 'reference')):.4f}")
    print(f"unit_margin_v = {worst['unit'][0]:.4f}")
    print(f"cascode_margin_v = {worst['cascode'][0]:.4f}")
    print(f"reference_margin_v = {worst['reference'][0]:.4f}")
    print(f"off_switch_margin_v = {worst['off_switch'][0]:.4f}")
    if agreement is not None:
        print(f"model_inl_error_lsb = {agreement:.4f}")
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
    except (BenchError, trim.TrimError, measure.MeasureError, elements.ElementError, model.ModelError, KeyError, OSError) as error:
        print(f"transfer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
