"""Tests of the unit placement and switching sequence"""

import csv
import math
from collections import Counter, defaultdict

import numpy as np
import pytest

from ampexcite import sequence as seq


@pytest.fixture(scope="module")
def grid():
    return seq.Grid()


@pytest.fixture(scope="module")
def scored(grid):
    print("scoring candidate orders with a short search")
    model = seq.GradientModel(grid)
    return seq.candidates(grid, model, seeds=4, iterations=1500)


@pytest.fixture(scope="module")
def units(grid, scored):
    return seq.placement(grid, seq.choose(scored).orders)


# placement
def test_every_site_holds_exactly_one_unit(grid, units):
    positions = [(u.row, u.column) for u in units]
    assert len(positions) == len(set(positions))
    frame = {(r, c) for r in range(grid.rows + 2) for c in range(grid.columns + 2)}
    assert set(positions) == frame
    assert len({u.name for u in units}) == len(units)


def test_unit_counts_by_role(units):
    roles = Counter(u.role for u in units)
    assert roles == {"unary": 252, "unary_reference": 64, "binary": 15,
                     "binary_reference": 4, "dummy": 2 * (24 + 18) - 4 + 4 * 4 + 1}
    bits = Counter(u.source for u in units if u.role == "binary")
    assert bits == {0: 1, 1: 2, 2: 4, 3: 8}


def test_each_source_has_one_quarter_unit_per_quadrant(units):
    quadrants = defaultdict(list)
    for u in units:
        if u.role == "unary":
            quadrants[u.source].append(u.quadrant)
    assert sorted(quadrants) == list(range(1, 64))
    for source, found in quadrants.items():
        assert sorted(found) == [1, 2, 3, 4], source


def test_quadrant_matches_position(units):
    for u in units:
        if u.quadrant:
            sx, sy = seq.quadrant_signs(u.quadrant)
            assert u.x * sx > 0 and u.y * sy > 0, u


def test_references_sit_in_every_quadrant_around_the_centre(units):
    for role, per_quadrant in (("unary_reference", 16), ("binary_reference", 1)):
        found = [u for u in units if u.role == role]
        assert Counter(u.quadrant for u in found) == {q: per_quadrant for q in (1, 2, 3, 4)}
        assert abs(sum(u.x for u in found)) < 1e-6
        assert abs(sum(u.y for u in found)) < 1e-6


def test_csv_table_round_trips(tmp_path, units):
    path = tmp_path / "placement.csv"
    seq.write_csv(units, path)
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(units)
    assert tuple(rows[0]) == seq.CSV_FIELDS
    first = units[0]
    assert rows[0]["name"] == first.name and float(rows[0]["x_um"]) == first.x


# accumulated error
def test_accumulated_error_known_answer():
    # Relative errors 0, 1, 2, 3 % around their mean 1.5 %: -1.5, -0.5, 0.5, 1.5 %,
    # summed and scaled by 16 LSB a source
    inl = seq.accumulated_error([0.0, 0.01, 0.02, 0.03])
    assert inl == pytest.approx([-0.24, -0.32, -0.24, 0.0], abs=1e-12)


def test_accumulated_error_ignores_a_common_offset():
    base = np.array([0.003, -0.001, 0.002, -0.004])
    assert seq.accumulated_error(base + 0.05) == pytest.approx(seq.accumulated_error(base))


@pytest.mark.parametrize("bad", [[], [0.01], [0.0, float("nan"), 0.01]])
def test_accumulated_error_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        seq.accumulated_error(bad)


def _swapped_order(grid):
    """Raster order in quadrants 1 and 4, the same with the first and last sources swapped in
    quadrants 2 and 3."""
    base = seq.order_raster(grid)[0]
    first, last = base.index((0, 0)), base.index((8, 0))
    base = list(base)
    base[0], base[first] = base[first], base[0]
    base[-1], base[last] = base[last], base[-1]
    swapped = list(base)
    swapped[0], swapped[-1] = swapped[-1], swapped[0]
    return [base, swapped, swapped, base]


def test_linear_gradient_known_answer(grid):
    # Source 1 sits at local column 0 in quadrants 1 and 4 and at column 8 in quadrants 2 and 3,
    # so its mean x is (2 * 3.5 - 2 * 59.5) / 4 = -28 um; source 63 gets +28 um. The INL holds at
    # 16 * (-28 um) * 1% / 158.21 um (corner to corner) for codes 1 to 62.
    model = seq.GradientModel(grid, linear=1.0, quadratic=0.0)
    diagonal = math.hypot(21 * 7.0, 15 * 3.9)
    expected = 16 * 28 * 0.01 / diagonal
    (angle, value), quadratic, (c_angle, c_value) = model.score(_swapped_order(grid))
    assert quadratic == 0.0
    assert angle == 0.0 and value == pytest.approx(-expected, rel=1e-9)
    assert c_value == pytest.approx(value) and c_angle == angle

    x, _, _ = model.source_moments(_swapped_order(grid))
    assert x[0] == pytest.approx(-28.0) and x[-1] == pytest.approx(28.0)

    double = seq.GradientModel(grid, linear=2.0, quadratic=0.0)
    assert double.score(_swapped_order(grid))[0][1] == pytest.approx(-2 * expected)


def test_gradient_scales(grid):
    model = seq.GradientModel(grid, linear=1.0, quadratic=1.0)
    assert model.linear * model.diagonal == pytest.approx(0.01)
    assert model.quadratic * (model.diagonal / 2) ** 2 == pytest.approx(0.01)


def test_mirrored_orders_cancel_a_linear_gradient(grid):
    model = seq.GradientModel(grid, linear=1.0, quadratic=0.0)
    for orders in (seq.order_row_column(grid), seq.order_hierarchical(grid)):
        assert abs(model.score(orders)[0][1]) < 1e-12


# worst picks
@pytest.mark.parametrize("angles, values", [
    ([0.0, 5.0, 10.0], [0.1, -0.5, 0.3]),
    ([10.0, 5.0, 0.0], [0.3, -0.5, 0.1]),
    ([5.0, 0.0, 10.0], [-0.5, 0.1, 0.3]),
])
def test_worst_over_angles_in_any_order(angles, values):
    assert seq.worst_over_angles(angles, values) == (5.0, -0.5)


def test_worst_over_angles_positive_peak():
    assert seq.worst_over_angles([0.0, 90.0], [-0.2, 0.4]) == (90.0, 0.4)
    assert seq.worst_over_angles([90.0, 0.0], [0.4, -0.2]) == (90.0, 0.4)


@pytest.mark.parametrize("angles, values", [([], []), ([0.0, 5.0], [0.1]), ([0.0], [float("nan")])])
def test_worst_over_angles_rejects_bad_input(angles, values):
    with pytest.raises(ValueError):
        seq.worst_over_angles(angles, values)


def _candidate(name, combined):
    return seq.Candidate(name, [], (0.0, 0.0), 0.0, (0.0, combined))


def test_choose_keeps_smallest_combined_error_in_any_order():
    a, b, c = _candidate("a", 0.3), _candidate("b", -0.1), _candidate("c", 0.2)
    assert seq.choose([a, b, c]) is b
    assert seq.choose([c, b, a]) is b
    with pytest.raises(ValueError):
        seq.choose([])


def test_chosen_order_beats_the_symmetric_families(scored):
    chosen = seq.choose(scored)
    by_name = {c.family: c for c in scored}
    assert set(by_name) == {"raster", "row-column symmetrical", "hierarchical symmetrical",
                            "Q2 random walk", "optimised local search"}
    for name in ("raster", "row-column symmetrical", "hierarchical symmetrical"):
        assert abs(chosen.combined[1]) <= abs(by_name[name].combined[1])


def test_search_is_repeatable(grid):
    model = seq.GradientModel(grid)
    start = seq.order_hierarchical(grid)
    assert seq.optimise(model, start, 300) == seq.optimise(model, start, 300)


# garbled grids
@pytest.mark.parametrize("kwargs, message", [
    ({"pitch_x": 0.0}, "positive"),
    ({"pitch_y": -9.0}, "positive"),
    ({"pitch_x": float("nan")}, "positive"),
    ({"pitch_x": 1.5}, "smaller than the unit device"),
    ({"pitch_x": 6.5}, "smaller than the unit device"),
    ({"pitch_y": 2.2}, "smaller than the unit device"),
    ({"pitch_x": "7"}, "number"),
    ({"columns": 0}, "positive"),
    ({"rows": -16}, "positive"),
    ({"columns": 17}, "even"),
    ({"columns": 16, "rows": 16}, "sites a quadrant"),
    ({"rows": 16.0}, "integer"),
])
def test_garbled_grid_fails_clearly(kwargs, message):
    with pytest.raises(ValueError, match=message):
        seq.check_grid(seq.Grid(**kwargs))


def test_garbled_grid_fails_on_the_command_line(capsys):
    assert seq.main(["--pitch-x", "0", "--iterations", "10", "--seeds", "1"]) == 2
    assert "pitch_x" in capsys.readouterr().err


def test_placement_rejects_a_short_order(grid):
    orders = seq.order_row_column(grid)
    with pytest.raises(ValueError):
        seq.placement(grid, [orders[0][:62]] * 4)
    repeated = [list(orders[0]) for _ in range(4)]
    repeated[2][5] = repeated[2][6]
    with pytest.raises(ValueError, match="repeats"):
        seq.placement(grid, repeated)


def test_larger_grid_fills_spare_sites_with_dummies():
    grid = seq.Grid(columns=24, rows=16)
    units = seq.placement(grid, seq.order_row_column(grid))
    assert len(units) == 26 * 18
    assert Counter(u.role for u in units)["unary"] == 252


def test_command_line_prints_table_and_writes_csv(tmp_path, capsys):
    path = tmp_path / "placement.csv"
    assert seq.main(["--iterations", "50", "--seeds", "1", "--csv", str(path)]) == 0
    out = capsys.readouterr().out
    for family in ("row-column symmetrical", "hierarchical symmetrical", "Q2 random walk",
                   "optimised local search", "raster"):
        assert family in out
    assert "<- chosen" in out and "chosen: " in out
    with open(path) as handle:
        assert sum(1 for _ in handle) == 432 + 1
