"""Largest output noise contributors of the noise check deck"""

import argparse
import math
import re
import sys
from pathlib import Path

LOAD_OHMS = 500.0

# Sum of the device totals against the simulator's own total
AGREEMENT = 0.01

SITE = re.compile(r"_r\d+c\d+(?=\.)")
UNIT = re.compile(r"\.x(u|b)\d+\.")
STEER = re.compile(r"\.xsteerb?\d+\.")


class NoiseError(RuntimeError):
    """A noise listing that does not hold what the ranking needs."""


def read_totals(path):
    """Integrated output noise in V rms by vector name from `print all` of the noise2 plot.
    The whole band's total comes back under the empty name."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} was not written")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("onoise_total"):
            continue
        name, equals, value = line.rpartition("=")
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not equals or not math.isfinite(figure) or figure < 0:
            raise NoiseError(f"{path.name} line {number}: unreadable noise figure: {line!r}")
        totals[name.strip()[len("onoise_total"):].lstrip("_")] = figure
    if "" not in totals:
        raise NoiseError(f"{path.name} holds no onoise_total")
    return totals


def device_totals(totals):
    """Keep each device's own total and drop its generators, which are named after it with a suffix."""
    names = sorted(n for n in totals if n)
    devices = {}
    for k, name in enumerate(names):
        following = names[k + 1] if k + 1 < len(names) else ""
        if following.startswith(name + "_"):
            devices[name] = totals[name]
    if not devices:
        raise NoiseError("the listing names no device")
    return devices


def group_name(device):
    """Merge the array units of one role and the steer cells of every channel."""
    name = UNIT.sub(r".x\1*.", SITE.sub("", device))
    return STEER.sub(".xsteer*.", name)


def contributors(totals, load=LOAD_OHMS):
    """Return the total in A rms and (name, devices, A rms, share of the power), largest first.
    Noise sources of different devices are uncorrelated, so groups add in power."""
    if not load > 0:
        raise NoiseError(f"load must be positive, got {load}")
    total = totals[""]
    devices = device_totals(totals)
    power = sum(v * v for v in devices.values())
    if total <= 0 or abs(math.sqrt(power) / total - 1) > AGREEMENT:
        raise NoiseError(f"devices add up to {math.sqrt(power):.4g} V rms against a total of {total:.4g} V rms")
    groups = {}
    for name, value in devices.items():
        count, square = groups.get(group_name(name), (0, 0.0))
        groups[group_name(name)] = (count + 1, square + value * value)
    ranked = [(name, count, math.sqrt(square) / load, square / total ** 2)
              for name, (count, square) in groups.items()]
    ranked.sort(key=lambda row: (-row[2], row[0]))
    return total / load, ranked


def label(name):
    """Short device name: instance path without the simulator's prefix and model suffix."""
    parts = name.split(".")
    if parts[0] in ("n", "r", "c", "m") and len(parts) > 2:
        parts = parts[1:-1]
    return ".".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rank the output noise contributors of a .noise run.")
    parser.add_argument("listing", help="print all of the integrated noise plot")
    parser.add_argument("--load", type=float, default=LOAD_OHMS, help="output load in ohm")
    parser.add_argument("--top", type=int, default=10)
    args = parser.parse_args(argv)
    try:
        total, ranked = contributors(read_totals(args.listing), args.load)
    except NoiseError as error:
        print(f"noise contributors: FAIL, {error}", file=sys.stderr)
        return 1
    print(f"RESULT output noise {total * 1e9:.3f} nA rms from {sum(r[1] for r in ranked)} devices")
    for name, count, current, share in ranked[:args.top]:
        devices = f" ({count} devices)" if count > 1 else ""
        print(f"RESULT contributor {label(name)}{devices}: {current * 1e9:.3f} nA rms, {share * 100:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
