"""Stock OpenROAD flow of the logic, with its figures"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PLATFORM = "ihp-sg13g2"
DESIGN = "ampexcite_logic"
CORNERS = ("slow", "fast")
REPORT = "logic_report.txt"
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    """A flow step that failed, or a report that does not hold its figure."""


def folder(work, kind):
    return work / kind / PLATFORM / DESIGN / "base"


def sections(path):
    """Text of each '## title' section of the report, by title."""
    path = Path(path)
    if not path.exists():
        raise FlowError(f"{path.name} was not written")
    found, title = {}, None
    for line in path.read_text().splitlines():
        if line.startswith("## "):
            title = line[3:].strip()
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return {title: "\n".join(lines) for title, lines in found.items()}


def section(parts, title):
    if title not in parts:
        raise FlowError(f"the report has no section '{title}'")
    return parts[title]


def worst_slack(text):
    """Smallest slack of a report_checks, in ns. Each slack must carry the sign that its MET or VIOLATED says."""
    found = re.findall(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$", text, re.MULTILINE)
    if not found:
        raise FlowError("no slack in the section")
    for value, verdict in found:
        if (float(value) < 0) != (verdict == "VIOLATED"):
            raise FlowError(f"slack {value} marked {verdict}")
    return min(float(value) for value, _ in found)


def total_power(text):
    """Total power of a report_power, in W."""
    found = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one Total line of power, found {len(found)}")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError("the power groups do not add up to the total")
    return total


def idle_in_power_down(text):
    """Fail unless every code register pin and decoder output that the report checked is idle."""
    found = re.findall(r"^idle pins (\d+) toggling (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one count of idle pins in power-down, found {len(found)}")
    checked, toggling = (int(value) for value in found[0])
    if checked == 0:
        raise FlowError("the power-down section checked no pin")
    if toggling:
        raise FlowError(f"{toggling} of {checked} code register pins and decoder outputs toggle in power-down")


def drc_violations(path):
    """Number of violations in the detailed router's DRC report."""
    path = Path(path)
    if not path.exists():
        raise FlowError(f"{path.name} was not written")
    text = path.read_text()
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError(f"{path.name} holds text but no violation")
    return count


def antenna_violations(text):
    found = re.findall(r"^antenna violations (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the antenna section has no count")
    return int(found[0])


def paths(text):
    """Each timing path of a report_checks, as its list of lines."""
    chunks = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]
    return [("Startpoint: " + chunk).splitlines() for chunk in chunks]


def arrival(path):
    """Data arrival time of a path, less the launching clock's edge and source latency, in ns."""
    times = [float(match.group(1)) for line in path
             if (match := re.match(rf"^\s*{NUMBER}\s+data arrival time\s*$", line))]
    edges = [float(match.group(1)) for line in path
             if (match := re.match(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock \S+ \((?:rise|fall) edge\)\s*$", line))]
    sources = [float(match.group(1)) for line in path
               if (match := re.match(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock source latency\s*$", line))]
    if not times or not edges:
        raise FlowError("a path without its launch edge or data arrival time")
    return times[0] - edges[0] - (sources[0] if sources else 0.0)


def padding(path):
    """Delay of the hold buffers on a path, in ns."""
    return sum(float(match.group(1)) for line in path
               if (match := re.match(rf"^\s*{NUMBER}\s+{NUMBER}\s+[\^v]\s+hold\d+/\S+ \(", line)))


def endpoint(path):
    found = [match.group(1) for line in path if (match := re.match(r"^Endpoint: (\S+)", line))]
    if len(found) != 1:
        raise FlowError("a path without its endpoint")
    return found[0]


def unconstrained(text):
    """Fail on anything that check_setup reports, such as a port without a delay or an unclocked register."""
    found = [line.strip() for line in text.splitlines() if line.strip()]
    if found:
        raise FlowError("check_setup reports: " + "; ".join(found))


def fault_set(parts):
    """Longest delay from FAULT_IN, its worst slack and the number of endpoints it reaches."""
    found = {corner: paths(section(parts, f"fault set {corner}")) for corner in CORNERS}
    for corner, timed in found.items():
        if not timed:
            raise FlowError(f"no path from FAULT_IN is timed at the {corner} corner")
        if "fault" not in {endpoint(path) for path in timed}:
            raise FlowError(f"the FAULT pin is not timed from FAULT_IN at the {corner} corner")
    every = [path for timed in found.values() for path in timed]
    return {"fault_set_ns": max(arrival(path) for path in every),
            "fault_set_slack_ns": min(worst_slack("\n".join(path)) for path in every),
            "fault_set_endpoints": min(len({endpoint(path) for path in timed}) for timed in found.values())}


def figures(report, drc):
    """The flow's figures from its report and the router's DRC report."""
    parts = sections(report)
    setup = {corner: worst_slack(section(parts, f"setup {corner}")) for corner in CORNERS}
    hold = {corner: worst_slack(section(parts, f"hold {corner}")) for corner in CORNERS}
    power = {corner: total_power(section(parts, f"power {corner}")) * 1e6 for corner in CORNERS}
    power_down = {corner: total_power(section(parts, f"power pd {corner}")) * 1e6 for corner in CORNERS}
    idle_in_power_down(section(parts, "power pd idle"))
    routing, antenna = drc_violations(drc), antenna_violations(section(parts, "antenna"))

    unconstrained(section(parts, "unconstrained"))

    outputs = paths(section(parts, "shortest output fast"))
    held = paths(section(parts, "hold paths"))
    if not outputs or not held:
        raise FlowError("the report holds no output or hold path")

    result = {"violations": routing + antenna, "drc_violations": routing, "antenna_violations": antenna,
              "setup_slack_ns": min(setup.values()), "hold_slack_ns": min(hold.values())}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = setup[corner]
        result[f"hold_slack_{corner}_ns"] = hold[corner]
        result[f"power_{corner}_uw"] = power[corner]
        result[f"power_pd_{corner}_uw"] = power_down[corner]
    result["power_uw"] = max(power.values())
    result["power_pd_uw"] = max(power_down.values())
    result["shortest_output_ns"] = min(arrival(path) for path in outputs)
    result["hold_padding_ns"] = max(padding(path) for path in held)
    result.update(fault_set(parts))
    return result


def make(work, *targets, **variables):
    """Run the flow's Makefile in the work folder on one core."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not point to OpenROAD-flow-scripts")
    # Keep the tools' settings and scratch files in the work folder.
    environment = dict(os.environ, HOME=str(work / "home"), XDG_RUNTIME_DIR=str(work / "runtime"))

    # Drop a calling make's job server and flags, under which the flow's own make ran steps out of order.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    for name in ("home", "runtime"):
        (work / name).mkdir(mode=0o700, exist_ok=True)

    settings = {"FLOW_HOME": home, "DESIGN_CONFIG": HERE / "config.mk", "WORK_HOME": work, "NUM_CORES": 1, **variables}
    command = ["make", "-f", f"{home}/Makefile", *(f"{name}={value}" for name, value in settings.items()), *targets]
    with open(work / "flow.log", "a") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    if done.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} failed, see {work / 'flow.log'}")


def run(work):
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind, ignore_errors=True)
    for name in ("flow.log", REPORT):
        (work / name).unlink(missing_ok=True)

    print("running synthesis, floorplan, placement, clock tree, routing and finish", flush=True)
    make(work, "finish")

    print("timing both corners on the routed design", flush=True)
    make(work, "run", RUN_SCRIPT=HERE / "report.tcl", RUN_LOG_NAME_STEM="7_logic_report",
         LOGIC_REPORT=work / REPORT)

    return figures(work / REPORT, folder(work, "reports") / "5_route_drc.rpt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.work:
        parser.error("give --work or set SIGNOFF_DIR")
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        result = run(work)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
