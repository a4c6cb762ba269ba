"""ngspice sessions driven through a pipe, and the deck lines that the DC benches share"""

import re
import subprocess

TRIM_CONDITION = {"temp": 27.0, "vdd": 3.3, "dvdd": 1.2}
TOLERANCES = {"reltol": 1e-6, "abstol": 1e-13, "vntol": 1e-7}


class BenchError(RuntimeError):
    """The simulation could not give the figure."""


class NoSolution(BenchError):
    """ngspice found no operating point."""


def condition_of(header):
    """Temperature and supplies that the corner's header sets."""
    found = {}
    for name, pattern in (("temp", r"(?m)^\.temp\s+(\S+)"), ("vdd", r"(?m)^\.param vdd=(\S+)"),
                          ("dvdd", r"(?m)^\.param dvdd=(\S+)")):
        values = re.findall(pattern, header)
        if len(values) != 1:
            raise BenchError(f"the header has {len(values)} lines for {name}, not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"the header's {name} is not a number: {values[0]}") from None
    return found


def trim_pins():
    """Static trim pins through kit buffers, set by alter."""
    lines = []
    for prefix, bits in (("tg", 6), ("tu", 5)):
        for bit in range(bits):
            lines += [f"V{prefix}{bit} {prefix}in{bit} 0 0", f"X{prefix}{bit} {prefix}{bit} {prefix}in{bit} dvdd 0 sg13g2_buf_1"]
    return lines


def trim_levels(gain, unary, dvdd):
    """Alter commands that put the trim codes on the pins at DVDD levels."""
    commands = []
    for prefix, code, bits in (("tg", gain, 6), ("tu", unary, 5)):
        if not 0 <= code < 1 << bits:
            raise BenchError(f"trim code {code} does not fit {bits} bits")
        for bit in range(bits):
            commands.append(f"alter v{prefix}{bit} dc={dvdd if code >> bit & 1 else 0:g}")
    return commands


def parse_values(lines):
    """Values of the lines 'name = number', by lower-case name."""
    found = {}
    for line in lines:
        value = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not value:
            continue
        try:
            found[value[1].lower()] = float(value[2])
        except ValueError:
            raise BenchError(f"unreadable value in '{line.strip()}'") from None
    return found


UNSOLVED = re.compile(r"(?i)operating point could not be simulated|dc solution failed|no convergence")
FAILURES = re.compile(r"(?i)^\s*error|timestep too small|could not be simulated|no convergence|aborted|"
                      r"not found|not available|no such (vector|parameter|device)|singular matrix.*(fatal|cannot)")


class Session:
    """One ngspice process on one die, driven through its pipe, so the kit loads once and the mismatch stays drawn."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.marks = 0
        self.kept = {}
        self.run([])

    def run(self, commands):
        """Send commands and return what ngspice printed for them, failing on any error."""
        self.marks += 1
        mark = f"@@done{self.marks}"
        self._keep(commands)
        try:
            for command in commands:
                self.process.stdin.write(command + "\n")
            self.process.stdin.write(f"echo {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError("ngspice stopped before its commands were sent") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            raise BenchError(f"ngspice stopped before {mark}, after: {''.join(lines[-3:]).strip()}")
        self.log.flush()
        unsolved = [line.strip() for line in lines if UNSOLVED.search(line)]
        if unsolved:
            raise NoSolution(f"ngspice found no operating point: {unsolved[0]}")
        bad = [line.strip() for line in lines if FAILURES.search(line)]
        if bad:
            raise BenchError(f"ngspice failed: {bad[0]}")
        return lines

    def _keep(self, commands):
        settings = []
        for command in commands:
            words = command.split()
            if words[:1] == ["alter"] and len(words) > 2:
                settings.append((command.rsplit("=", 1)[0].strip() if "=" in command else " ".join(words[:-1]), command))
            elif words[:1] == ["option"]:
                settings += [(f"option {setting.split('=')[0]}", f"option {setting}") for setting in words[1:]]

        # The latest setting goes last, so a replay ends as the session did.
        for key, command in settings:
            self.kept.pop(key, None)
            self.kept[key] = command

    def settings(self):
        """The alter and option commands that hold the session's sources and options as they are now."""
        return list(self.kept.values())

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


class Bench:
    """Temperature, supplies and trim pins of a deck held in an ngspice session (self.session)."""

    condition = None

    def close(self):
        self.session.close()

    def set_condition(self, temp, vdd, dvdd):
        self.condition = {"temp": temp, "vdd": vdd, "dvdd": dvdd}
        self.session.run([f"option temp={temp:g}", f"alter vavdd dc={vdd:g}", f"alter vdvdd dc={dvdd:g}",
                          *trim_levels(*self.trims, dvdd)])

    def set_trims(self, gain, unary):
        self.trims = (gain, unary)
        self.session.run(trim_levels(gain, unary, self.condition["dvdd"]))
