"""Unit placement and unary switching sequence of the csa array"""

import argparse
import csv
import itertools
import math
import sys
from dataclasses import dataclass

import numpy as np

# array contents
UNARY_SOURCES = 63
QUADRANTS = 4
LSB_PER_SOURCE = 16
BINARY_BITS = 4
UNARY_REFERENCE_PER_QUADRANT = 16
BINARY_SITES_PER_QUADRANT = 5
GRID_COLUMNS = 22
GRID_ROWS = 16

# Drawn unit pitch (layout/csa.py) for sg13_hv_pmos w=2u l=6u ng=1, whose kit PCell
# puts the channel length along x. Every unit sits in one shared n-well.
# x: 6.68 um of active (the 6 um gate and two 0.34 um contacted ends) and 0.32 um to
# the next active give 7.0 um. Above it, Metal3 carries the 16 drain tracks of a
# column at a 0.41 um pitch.
# y: the 0.36 um n-well tap under the AVDD strap, 0.44 um to the active (its pSD),
# 2.0 um of active, 0.37 um for the gate contact, 0.48 um for the VBPB line and
# 0.25 um to the next strap give 3.9 um. VBPU and VBPB run on Metal2 over the gate
# contacts, and each drain jogs on Metal2 across its device to its track.
PITCH_X_UM = 7.0
PITCH_Y_UM = 3.9

# smallest pitch that still holds the bare device
UNIT_MIN_X_UM = 6.0 + 2 * 0.34
UNIT_MIN_Y_UM = 2.0 + 2 * 0.18

# gradient sweep
LINEAR_PERCENT = 1.0
QUADRATIC_PERCENT = 1.0
ANGLE_STEP_DEG = 5.0
RANDOM_WALK_SEEDS = 64
SEARCH_ITERATIONS = 20000
SEARCH_SEED = 1


@dataclass(frozen=True)
class Grid:
    columns: int = GRID_COLUMNS
    rows: int = GRID_ROWS
    pitch_x: float = PITCH_X_UM
    pitch_y: float = PITCH_Y_UM

    @property
    def quadrant_columns(self):
        return self.columns // 2

    @property
    def quadrant_rows(self):
        return self.rows // 2


@dataclass(frozen=True)
class Unit:
    name: str
    role: str
    source: int
    quadrant: int
    row: int
    column: int
    x: float
    y: float

    @property
    def net(self):
        if self.role == "unary":
            return f"U{self.source}"
        if self.role == "binary":
            return f"BN{self.source}"
        if self.role == "unary_reference":
            return "RU"
        if self.role == "binary_reference":
            return "RB"
        return "AVDD"

    @property
    def gate(self):
        if self.role in ("unary", "unary_reference"):
            return "VBPU"
        if self.role in ("binary", "binary_reference"):
            return "VBPB"
        return "AVDD"


def check_grid(grid):
    """Raise ValueError unless the grid and pitch can hold every unit."""
    for label, value in (("columns", grid.columns), ("rows", grid.rows)):
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool):
            raise ValueError(f"grid {label} must be an integer, got {value!r}")
        if value <= 0:
            raise ValueError(f"grid {label} must be positive, got {value}")
        if value % 2:
            raise ValueError(f"grid {label} must be even to form four quadrants, got {value}")
    for label, value, minimum in (("pitch_x", grid.pitch_x, UNIT_MIN_X_UM),
                                  ("pitch_y", grid.pitch_y, UNIT_MIN_Y_UM)):
        if not isinstance(value, (int, float, np.floating, np.integer)) or isinstance(value, bool):
            raise ValueError(f"{label} must be a number in um, got {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label} must be a positive finite length in um, got {value}")
        if value < minimum:
            raise ValueError(f"{label} of {value} um is smaller than the unit device ({minimum:.2f} um)")
    needed = UNARY_SOURCES + UNARY_REFERENCE_PER_QUADRANT + BINARY_SITES_PER_QUADRANT
    sites = grid.quadrant_columns * grid.quadrant_rows
    if sites < needed:
        raise ValueError(f"a {grid.columns} x {grid.rows} grid has {sites} sites a quadrant, "
                         f"{needed} are needed")


# quadrant geometry
def quadrant_signs(quadrant):
    """Return the x and y sign of quadrant 1..4 (counter-clockwise from upper right)."""
    return {1: (1, 1), 2: (-1, 1), 3: (-1, -1), 4: (1, -1)}[quadrant]


def local_to_grid(grid, quadrant, i, j):
    """Map local site (i, j), counted outward from the array centre, to (row, column) of the active grid."""
    sx, sy = quadrant_signs(quadrant)
    half_c = grid.columns // 2
    half_r = grid.rows // 2
    column = half_c + i if sx > 0 else half_c - 1 - i
    row = half_r + j if sy > 0 else half_r - 1 - j
    return row, column


def grid_xy(grid, row, column):
    """Return the centre of an active-grid site in um, from the array centre."""
    x = (column - (grid.columns - 1) / 2) * grid.pitch_x
    y = (row - (grid.rows - 1) / 2) * grid.pitch_y
    return x, y


def local_xy(grid, i, j):
    """Return the upper-right quadrant position of local site (i, j) in um."""
    return (i + 0.5) * grid.pitch_x, (j + 0.5) * grid.pitch_y


def _cluster(grid, candidates, size, spare=6):
    """Pick `size` sites near the quadrant centroid whose own centroid sits closest to it, from
    the `size + spare` nearest (10 at least)."""
    cx = (grid.quadrant_columns / 2) * grid.pitch_x
    cy = (grid.quadrant_rows / 2) * grid.pitch_y

    def distance(site):
        x, y = local_xy(grid, *site)
        return math.hypot(x - cx, y - cy)

    nearest = sorted(candidates, key=lambda s: (distance(s), s[1], s[0]))[:max(10, size + spare)]
    best = None
    for combo in itertools.combinations(nearest, size):
        points = [local_xy(grid, *s) for s in combo]
        mx = sum(p[0] for p in points) / size
        my = sum(p[1] for p in points) / size
        offset = math.hypot(mx - cx, my - cy)
        spread = sum(distance(s) for s in combo)
        key = (round(offset, 6), round(spread, 6))
        if best is None or key < best[0]:
            best = (key, combo)
    return sorted(best[1], key=lambda s: (distance(s), s[1], s[0]))


def reserved_sites(grid):
    """Return the local sites of the unary reference and of the binary cluster, same in every quadrant."""
    sites = [(i, j) for j in range(grid.quadrant_rows) for i in range(grid.quadrant_columns)]
    reference = _cluster(grid, sites, UNARY_REFERENCE_PER_QUADRANT)
    rest = [s for s in sites if s not in reference]
    binary = _cluster(grid, rest, BINARY_SITES_PER_QUADRANT)
    return reference, binary


def free_sites(grid):
    reference, binary = reserved_sites(grid)
    taken = set(reference) | set(binary)
    return [(i, j) for j in range(grid.quadrant_rows) for i in range(grid.quadrant_columns)
            if (i, j) not in taken]


# Binary cluster contents by quadrant, nearest site first. Bit 1 sits in two
# diagonal quadrants so its centroid stays at the array centre.
BINARY_CLUSTER = {
    1: ("binary_reference", "bit3", "bit3", "bit2", "bit1"),
    2: ("binary_reference", "bit3", "bit3", "bit2", "bit0"),
    3: ("binary_reference", "bit3", "bit3", "bit2", "bit1"),
    4: ("binary_reference", "bit3", "bit3", "bit2", "spare"),
}


# candidate orders
def _centre_out(count):
    """Indices 0..count-1 alternating outward from the middle."""
    middle = (count - 1) / 2
    return sorted(range(count), key=lambda k: (abs(k - middle), k))


def order_raster(grid):
    free = set(free_sites(grid))
    order = [(i, j) for j in range(grid.quadrant_rows) for i in range(grid.quadrant_columns)
             if (i, j) in free]
    return [order[:UNARY_SOURCES]] * QUADRANTS


def order_row_column(grid):
    """Rows and columns both taken centre-out, the column order mirrored on every other row."""
    free = set(free_sites(grid))
    columns = _centre_out(grid.quadrant_columns)
    order = []
    for n, j in enumerate(_centre_out(grid.quadrant_rows)):
        sweep = columns if n % 2 == 0 else [grid.quadrant_columns - 1 - i for i in columns]
        order.extend((i, j) for i in sweep if (i, j) in free)
    return [order[:UNARY_SOURCES]] * QUADRANTS


def _hierarchical(i0, i1, j0, j1):
    """Visit a region by splitting it into four and taking diagonal sub-regions in turn."""
    if i1 - i0 <= 1 and j1 - j0 <= 1:
        return [(i, j) for i in range(i0, i1) for j in range(j0, j1)]
    im = (i0 + i1 + 1) // 2 if i1 - i0 > 1 else i1
    jm = (j0 + j1 + 1) // 2 if j1 - j0 > 1 else j1
    parts = [_hierarchical(i0, im, j0, jm), _hierarchical(im, i1, jm, j1),
             _hierarchical(im, i1, j0, jm), _hierarchical(i0, im, jm, j1)]
    parts = [p for p in parts if p]
    order = []
    for step in range(max(len(p) for p in parts)):
        order.extend(p[step] for p in parts if step < len(p))
    return order


def order_hierarchical(grid):
    free = set(free_sites(grid))
    order = [s for s in _hierarchical(0, grid.quadrant_columns, 0, grid.quadrant_rows) if s in free]
    return [order[:UNARY_SOURCES]] * QUADRANTS


def order_random_walk(grid, seed):
    """Q2 random walk: each quadrant splits into four sub-quadrants, visited in a diagonal order
    rotated by one step from quadrant to quadrant, each sub-quadrant in its own random order."""
    rng = np.random.default_rng(seed)
    free = set(free_sites(grid))
    qc, qr = grid.quadrant_columns, grid.quadrant_rows
    ic, jc = (qc + 1) // 2, qr // 2
    bounds = [(0, ic, 0, jc), (ic, qc, jc, qr), (ic, qc, 0, jc), (0, ic, jc, qr)]
    orders = []
    for q in range(QUADRANTS):
        walks = []
        for i0, i1, j0, j1 in bounds:
            sites = [(i, j) for j in range(j0, j1) for i in range(i0, i1) if (i, j) in free]
            walks.append([sites[k] for k in rng.permutation(len(sites))])
        turn = walks[q:] + walks[:q]
        order = []
        while len(order) < UNARY_SOURCES:
            for walk in turn:
                if walk and len(order) < UNARY_SOURCES:
                    order.append(walk.pop(0))
        orders.append(order)
    return orders


# gradient errors
def accumulated_error(errors, lsb_per_source=LSB_PER_SOURCE):
    """End-point INL in LSB after each source is switched on, from relative source errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim == 0 or errors.shape[-1] < 2:
        raise ValueError("accumulated_error needs at least two source errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("source errors must be finite")
    deviation = errors - errors.mean(axis=-1, keepdims=True)
    return lsb_per_source * np.cumsum(deviation, axis=-1)


def worst_over_angles(angles, values):
    """Return (angle, value) where |value| is largest; ties go to the first."""
    angles = np.asarray(angles, dtype=float)
    values = np.asarray(values, dtype=float)
    if angles.shape != values.shape or angles.ndim != 1 or angles.size == 0:
        raise ValueError("angles and values must be equal-length, non-empty 1-D arrays")
    if not np.all(np.isfinite(values)):
        raise ValueError("values must be finite")
    k = int(np.argmax(np.abs(values)))
    return float(angles[k]), float(values[k])


def _signed_peak(matrix):
    """Signed value of largest magnitude along each row."""
    k = np.abs(matrix).argmax(axis=1)
    return matrix[np.arange(matrix.shape[0]), k]


class GradientModel:
    """Linear gradient of `linear` percent from corner to corner at every angle, plus a radial
    gradient of `quadratic` percent from the centre to a corner, over the unit centres."""

    def __init__(self, grid, linear=LINEAR_PERCENT, quadratic=QUADRATIC_PERCENT,
                 angle_step=ANGLE_STEP_DEG):
        if not (angle_step > 0 and angle_step <= 90):
            raise ValueError(f"angle step must lie in (0, 90] degrees, got {angle_step}")
        self.grid = grid
        self.diagonal = math.hypot((grid.columns - 1) * grid.pitch_x, (grid.rows - 1) * grid.pitch_y)
        self.linear = linear / 100 / self.diagonal
        self.quadratic = quadratic / 100 / (self.diagonal / 2) ** 2
        self.angles = np.arange(0.0, 360.0, angle_step)
        radians = np.radians(self.angles)
        self.cos = np.cos(radians)[:, None]
        self.sin = np.sin(radians)[:, None]

    def source_moments(self, orders):
        """Mean x, y and r^2 of each source's quarter units, in um and um^2."""
        x = np.zeros(UNARY_SOURCES)
        y = np.zeros(UNARY_SOURCES)
        r2 = np.zeros(UNARY_SOURCES)
        for q, order in enumerate(orders, start=1):
            sx, sy = quadrant_signs(q)
            for k, (i, j) in enumerate(order):
                px, py = local_xy(self.grid, i, j)
                x[k] += sx * px
                y[k] += sy * py
                r2[k] += px * px + py * py
        n = len(orders)
        return x / n, y / n, r2 / n

    def score(self, orders):
        """Return worst INL in LSB: (linear, angle), quadratic, (combined, angle)."""
        x, y, r2 = self.source_moments(orders)
        inl_x = accumulated_error(self.linear * x)
        inl_y = accumulated_error(self.linear * y)
        inl_q = accumulated_error(self.quadratic * r2)
        linear = self.cos * inl_x + self.sin * inl_y
        combined = linear + inl_q
        quadratic = float(np.abs(inl_q).max())
        return (worst_over_angles(self.angles, _signed_peak(linear)), quadratic,
                worst_over_angles(self.angles, _signed_peak(combined)))

    def cost(self, orders):
        return abs(self.score(orders)[2][1])


def optimise(model, start, iterations=SEARCH_ITERATIONS, seed=SEARCH_SEED):
    """Seeded local search: swap two sources in one quadrant, or in all four at once, and keep
    the swap unless the combined worst error grows."""
    if iterations < 0:
        raise ValueError("iteration count must not be negative")
    rng = np.random.default_rng(seed)
    orders = [list(o) for o in start]
    cost = model.cost(orders)
    for _ in range(iterations):
        a, b = rng.choice(UNARY_SOURCES, size=2, replace=False)
        which = int(rng.integers(QUADRANTS + 1))
        targets = range(QUADRANTS) if which == QUADRANTS else [which]
        for q in targets:
            orders[q][a], orders[q][b] = orders[q][b], orders[q][a]
        trial = model.cost(orders)
        if trial <= cost:
            cost = trial
        else:
            for q in targets:
                orders[q][a], orders[q][b] = orders[q][b], orders[q][a]
    return orders


@dataclass
class Candidate:
    family: str
    orders: list
    linear: tuple
    quadratic: float
    combined: tuple


def candidates(grid, model, seeds=RANDOM_WALK_SEEDS, iterations=SEARCH_ITERATIONS):
    """Score every family; the random walk keeps its best of `seeds` seeds."""
    check_grid(grid)
    if seeds < 1:
        raise ValueError("the random walk needs at least one seed")
    scored = []
    for family, orders in (("row-column symmetrical", order_row_column(grid)),
                           ("hierarchical symmetrical", order_hierarchical(grid))):
        scored.append(Candidate(family, orders, *model.score(orders)))

    walks = [order_random_walk(grid, seed) for seed in range(1, seeds + 1)]
    best_walk = min(walks, key=model.cost)
    scored.append(Candidate("Q2 random walk", best_walk, *model.score(best_walk)))

    start = min(scored, key=lambda c: abs(c.combined[1]))
    tuned = optimise(model, start.orders, iterations)
    scored.append(Candidate("optimised local search", tuned, *model.score(tuned)))

    # Score the raster baseline last so that it never wins a tie
    raster = order_raster(grid)
    scored.append(Candidate("raster", raster, *model.score(raster)))
    return scored


def choose(scored):
    """Keep the candidate with the smallest combined worst error; ties go to the earlier one."""
    if not scored:
        raise ValueError("no candidate orders to choose from")
    return min(scored, key=lambda c: abs(c.combined[1]))


# placement table
def placement(grid, orders):
    """Every unit of the array with its role, source, quadrant and position. Rows and columns
    count in the frame that includes the dummy ring, so the active grid starts at 1."""
    check_grid(grid)
    if len(orders) != QUADRANTS or any(len(o) != UNARY_SOURCES for o in orders):
        raise ValueError("an order needs 63 sites in each of the four quadrants")
    reference, binary = reserved_sites(grid)
    units = []

    def add(prefix, role, source, quadrant, row, column):
        x, y = grid_xy(grid, row, column)
        name = f"{prefix}_R{row + 1:02d}C{column + 1:02d}"
        units.append(Unit(name, role, source, quadrant, row + 1, column + 1, round(x, 4), round(y, 4)))

    used = set()
    for q in range(1, QUADRANTS + 1):
        order = orders[q - 1]
        if len(set(order)) != UNARY_SOURCES or set(order) & (set(reference) | set(binary)):
            raise ValueError(f"quadrant {q} order repeats a site or uses a reserved one")
        for k, (i, j) in enumerate(order, start=1):
            add(f"XU{k}", "unary", k, q, *local_to_grid(grid, q, i, j))
        for i, j in reference:
            add("XRU", "unary_reference", 0, q, *local_to_grid(grid, q, i, j))
        for (i, j), what in zip(binary, BINARY_CLUSTER[q]):
            row, column = local_to_grid(grid, q, i, j)
            if what == "binary_reference":
                add("XRB", "binary_reference", 0, q, row, column)
            elif what == "spare":
                add("XD", "dummy", 0, q, row, column)
            else:
                bit = int(what[3:])
                add(f"XB{bit}", "binary", bit, q, row, column)
        used.update(local_to_grid(grid, q, i, j) for i, j in
                    list(order) + list(reference) + list(binary))

    # Fill spare sites of a larger grid with dummies
    for row in range(grid.rows):
        for column in range(grid.columns):
            if (row, column) not in used:
                q = (1 if column >= grid.columns // 2 else 2) if row >= grid.rows // 2 else \
                    (4 if column >= grid.columns // 2 else 3)
                add("XD", "dummy", 0, q, row, column)

    # Surround the array with a dummy ring
    for row in range(-1, grid.rows + 1):
        for column in range(-1, grid.columns + 1):
            if row in (-1, grid.rows) or column in (-1, grid.columns):
                add("XD", "dummy", 0, 0, row, column)
    return units


CSV_FIELDS = ("name", "role", "source", "quadrant", "row", "column", "x_um", "y_um")


def write_csv(units, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_FIELDS)
        for u in units:
            writer.writerow((u.name, u.role, u.source, u.quadrant, u.row, u.column, u.x, u.y))


def default_placement(grid=None):
    """Placement of the chosen order with the default gradients and search limits."""
    grid = grid or Grid()
    model = GradientModel(grid)
    chosen = choose(candidates(grid, model))
    return chosen, placement(grid, chosen.orders)


def format_table(scored, chosen):
    lines = [f"{'order':<26} {'linear LSB':>10} {'at deg':>7} {'quadratic LSB':>14} "
             f"{'combined LSB':>13} {'at deg':>7}"]
    for c in scored:
        mark = "  <- chosen" if c is chosen else ""
        lines.append(f"{c.family:<26} {abs(c.linear[1]):>10.4f} {c.linear[0]:>7.0f} "
                     f"{c.quadratic:>14.4f} {abs(c.combined[1]):>13.4f} {c.combined[0]:>7.0f}{mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Score unary switching orders and place the csa units.")
    parser.add_argument("--columns", type=int, default=GRID_COLUMNS)
    parser.add_argument("--rows", type=int, default=GRID_ROWS)
    parser.add_argument("--pitch-x", type=float, default=PITCH_X_UM, help="unit pitch in x, um")
    parser.add_argument("--pitch-y", type=float, default=PITCH_Y_UM, help="unit pitch in y, um")
    parser.add_argument("--linear", type=float, default=LINEAR_PERCENT,
                        help="linear gradient, percent from corner to corner")
    parser.add_argument("--quadratic", type=float, default=QUADRATIC_PERCENT,
                        help="radial gradient, percent from centre to corner")
    parser.add_argument("--angle-step", type=float, default=ANGLE_STEP_DEG)
    parser.add_argument("--seeds", type=int, default=RANDOM_WALK_SEEDS)
    parser.add_argument("--iterations", type=int, default=SEARCH_ITERATIONS)
    parser.add_argument("--csv", help="write the placement table to this file")
    args = parser.parse_args(argv)

    grid = Grid(args.columns, args.rows, args.pitch_x, args.pitch_y)
    try:
        check_grid(grid)
        model = GradientModel(grid, args.linear, args.quadratic, args.angle_step)
        print(f"grid {grid.columns} x {grid.rows}, pitch {grid.pitch_x} x {grid.pitch_y} um, "
              f"linear {args.linear}% corner to corner, radial {args.quadratic}% centre to corner")
        scored = candidates(grid, model, args.seeds, args.iterations)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    chosen = choose(scored)
    print(format_table(scored, chosen))
    print(f"chosen: {chosen.family}")
    if args.csv:
        units = placement(grid, chosen.orders)
        write_csv(units, args.csv)
        print(f"wrote {len(units)} units to {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
