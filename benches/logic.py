"""Logic bench: self-checking bench and reset test in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ampexcite_logic.sv"

# top module, source, figure and the line that shows the run reached its end
RUNS = (
    ("logic_bench", ROOT / "benches" / "logic_bench.sv", "failures", "logic bench complete"),
    ("logic_reset", ROOT / "benches" / "logic_reset.sv", "unknown_outputs", "reset test complete"),
)
TIMEOUT = 120


class BenchError(RuntimeError):
    """The simulation did not give the figure."""


def read_figure(text, figure, marker):
    """The one whole number printed as 'figure = N', from a log that reached its marker."""
    lines = text.splitlines()
    if marker not in (line.strip() for line in lines):
        raise BenchError(f"the log lacks '{marker}', so the run did not finish")
    named = [line.strip() for line in lines if re.match(rf"\s*{figure}\b", line)]
    if not named:
        raise BenchError(f"the log prints no {figure}")
    if len(named) > 1:
        raise BenchError(f"the log prints {figure} {len(named)} times")
    found = re.fullmatch(rf"{figure} = (\d+)", named[0])
    if not found:
        raise BenchError(f"unreadable line: {named[0]}")
    return int(found.group(1))


def simulate(top, source, rtl, folder):
    """Compile one top with the RTL, run it and return its log."""
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"

    # compile
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(source), str(rtl)],
                              capture_output=True, text=True, timeout=TIMEOUT)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on {top} (exit {compiled.returncode}):\n{compiled.stderr.strip()}")

    # simulate
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {top} (exit {ran.returncode}), see {log}")
    return ran.stdout


def run(rtl, folder):
    """Both figures, by name."""
    figures = {}
    for top, source, figure, marker in RUNS:
        print(f"logic: running {top} on {rtl}", flush=True)
        figures[figure] = read_figure(simulate(top, source, rtl, folder), figure, marker)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="the logic's source, a patched copy for a fault")
    options = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    for name, value in run(options.rtl.resolve(), folder).items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
