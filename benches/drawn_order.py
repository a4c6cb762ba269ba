"""Drawn-order bench: the unary order read back from the csa layout, scored by the sequence's gradient model"""

import argparse
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ampexcite import sequence  # noqa: E402

DEFAULT_GDS = ROOT / "build" / "gds" / "csa.gds"

# GDS layers from diffusion up to Metal5, and the texts that name nets
ACTIV, POLY = (1, 0), (5, 0)
STACK = [(6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)]
TEXTS = {metal: [(metal[0], 25), (metal[0], 2)] for metal in [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]}
SUPPLY = "AVDD"


class LayoutError(ValueError):
    """The layout, or the netlist beside it, can't be read as the csa array."""


@dataclass(frozen=True)
class DrawnUnit:
    x: float
    y: float
    drain: str


def read_devices(path, cell="csa"):
    """Every transistor of the layout: its channel centre in um and the net on its drain.
    A device with both diffusions on AVDD is a dummy, and its drain reads AVDD."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing; build it with make build/gds/csa.gds")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{path} has no cell {cell}")

    # Trace diffusion, contacts, vias and metals flat, with their labels
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    active = l2n.make_layer(layout.layer(*ACTIV), "active")
    poly = l2n.make_layer(layout.layer(*POLY), "poly")
    diffusion = active - poly
    l2n.register(diffusion, "diffusion")
    l2n.connect(diffusion)
    below = diffusion
    for number, layer in enumerate(STACK):
        region = l2n.make_layer(layout.layer(*layer), f"layer{number}")
        l2n.connect(region)
        l2n.connect(below, region)
        for text in TEXTS.get(layer, []):
            l2n.connect(region, l2n.make_text_layer(layout.layer(*text), f"text{text[0]}_{text[1]}"))
        below = region
    l2n.extract_netlist()

    devices = []
    for channel in (active & poly).merged().each():
        box = channel.bbox()
        ends = (db.Region(channel).sized(20) & diffusion).merged()
        nets = set()
        for end in ends.each():
            net = l2n.probe_net(diffusion, end.bbox().center())
            if net is None or not net.name:
                raise LayoutError(f"the device at {box.center().to_dtype(layout.dbu)} has an unlabelled diffusion")
            nets.add(net.name)
        if len(ends) != 2 or SUPPLY not in nets:
            raise LayoutError(f"the device at {box.center().to_dtype(layout.dbu)} has no source on {SUPPLY}")
        drain = (nets - {SUPPLY}) or {SUPPLY}
        if len(drain) != 1:
            raise LayoutError(f"the device at {box.center().to_dtype(layout.dbu)} joins {sorted(nets)}")
        centre = box.center().to_dtype(layout.dbu)
        devices.append(DrawnUnit(round(centre.x, 4), round(centre.y, 4), drain.pop()))
    if not devices:
        raise LayoutError(f"{path} holds no devices in cell {cell}")
    return devices


def _steps(values, axis):
    """Distinct coordinates along one axis and their common pitch."""
    found = sorted(set(values))
    if len(found) < 3:
        raise LayoutError(f"the devices span fewer than three sites along {axis}")
    gaps = {round(b - a, 3) for a, b in zip(found, found[1:])}
    if len(gaps) != 1:
        raise LayoutError(f"the devices do not sit on one pitch along {axis}: {sorted(gaps)} um")
    return found, gaps.pop()


def drawn_grid(devices):
    """The site grid that the devices fill, and each device's site, counted from 0 with the ring."""
    xs, pitch_x = _steps([d.x for d in devices], "x")
    ys, pitch_y = _steps([d.y for d in devices], "y")
    sites = {}
    for device in devices:
        site = (ys.index(device.y), xs.index(device.x))
        if site in sites:
            raise LayoutError(f"two devices share the site at ({device.x}, {device.y}) um")
        sites[site] = device
    if len(sites) != len(xs) * len(ys):
        raise LayoutError(f"{len(xs) * len(ys) - len(sites)} sites of the {len(xs)} x {len(ys)} frame are empty")
    grid = sequence.Grid(len(xs) - 2, len(ys) - 2, pitch_x, pitch_y)
    try:
        sequence.check_grid(grid)
    except ValueError as error:
        raise LayoutError(f"the drawn grid can't hold the array: {error}") from None
    return grid, sites


def unary_orders(grid, sites):
    """Local site (i, j) of each unary source in each quadrant, read from the drain nets."""
    half_c, half_r = grid.columns // 2, grid.rows // 2
    found = defaultdict(list)
    for (row, column), device in sites.items():
        match = re.fullmatch(r"U(\d+)", device.drain)
        if not match:
            continue
        source = int(match[1])
        if not 1 <= source <= sequence.UNARY_SOURCES:
            raise LayoutError(f"drain net {device.drain} is no unary source")
        row, column = row - 1, column - 1
        if not (0 <= row < grid.rows and 0 <= column < grid.columns):
            raise LayoutError(f"{device.drain} sits in the dummy ring")
        i = column - half_c if column >= half_c else half_c - 1 - column
        j = row - half_r if row >= half_r else half_r - 1 - row
        sign = (1 if column >= half_c else -1, 1 if row >= half_r else -1)
        quadrant = {(1, 1): 1, (-1, 1): 2, (-1, -1): 3, (1, -1): 4}[sign]
        found[source, quadrant].append((i, j))
    orders = []
    for quadrant in range(1, sequence.QUADRANTS + 1):
        order = []
        for source in range(1, sequence.UNARY_SOURCES + 1):
            places = found.get((source, quadrant), [])
            if len(places) != 1:
                raise LayoutError(f"U{source} has {len(places)} quarter units in quadrant {quadrant}, 1 expected")
            order.append(places[0])
        orders.append(order)
    return orders


def netlist_drains(path, cell="csa"):
    """Count the transistors of the cell's subcircuit in a SPICE netlist by the net on their drain."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"netlist {path} is missing")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    counts, inside, found = Counter(), False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            found |= inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "XxMm" and len(words) > 5 and "pmos" in words[5].lower():
            counts[((set(words[1:4:2]) - {SUPPLY}) or {SUPPLY}).pop()] += 1
    if not found:
        raise LayoutError(f"netlist {path} has no subcircuit {cell}")
    return counts


def check_netlist(devices, path, cell="csa"):
    """Raise unless the netlist holds as many transistors on each drain net as the drawing."""
    drawn, listed = Counter(d.drain for d in devices), netlist_drains(path, cell)
    for drain in sorted(set(drawn) | set(listed)):
        if drawn[drain] != listed[drain]:
            raise LayoutError(f"drain net {drain} has {drawn[drain]} devices drawn and {listed[drain]} in {path}")


def score(path, cell="csa", netlist=None):
    """Read the array from the GDS, check it against the netlist if one is given, and return
    (grid, orders, score) with the default gradients."""
    devices = read_devices(path, cell)
    if netlist:
        print(f"checking the drawn devices against {netlist}")
        check_netlist(devices, netlist, cell)
    grid, sites = drawn_grid(devices)
    orders = unary_orders(grid, sites)
    return grid, orders, sequence.GradientModel(grid).score(orders)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Score the unary order drawn in the csa layout.")
    parser.add_argument("gds", nargs="?", default=str(DEFAULT_GDS))
    parser.add_argument("--cell", default="csa")
    parser.add_argument("--netlist", help="also check that this netlist holds the drawn devices")
    args = parser.parse_args(argv)

    print(f"reading {args.gds}")
    try:
        grid, _, ((_, linear), radial, (angle, combined)) = score(args.gds, args.cell, args.netlist)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"drawn grid {grid.columns} x {grid.rows} at {grid.pitch_x} x {grid.pitch_y} um plus a ring")
    print(f"drawn_linear_lsb = {abs(linear):.4f}")
    print(f"drawn_radial_lsb = {radial:.4f}")
    print(f"drawn_order_lsb = {abs(combined):.4f}")
    print(f"worst combined gradient at {angle:.0f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
