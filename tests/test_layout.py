"""Tests of the drawn csa array and of the drawn-order reader"""

import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from ampexcite import csa_netlist as net
from ampexcite import sequence as seq
from benches import drawn_order

REPOSITORY = Path(__file__).resolve().parent.parent
GDS = REPOSITORY / "build" / "gds" / "csa.gds"


@pytest.fixture(scope="module")
def derived():
    print("deriving the switching sequence as layout/csa.py does")
    return seq.default_placement()


@pytest.fixture(scope="module")
def drawn():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; build it with make build/gds/csa.gds")
    print(f"reading {GDS}")
    devices = drawn_order.read_devices(GDS)
    grid, sites = drawn_order.drawn_grid(devices)
    return devices, grid, sites


def write_array(path, grid, units, drop=None):
    """A bare array in GDS: each unit's channel, its source strip labelled AVDD and its drain
    strip labelled with its net, centred on its site."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("csa")
    active, poly, metal, text = (layout.layer(*layer) for layer in ((1, 0), (5, 0), (8, 0), (8, 25)))
    for unit in units:
        if unit.name == drop:
            continue
        x, y = round(unit.x * 1000), round(unit.y * 1000)
        top.shapes(active).insert(db.Box(x - 3340, y - 1000, x + 3340, y + 1000))
        top.shapes(poly).insert(db.Box(x - 3000, y - 1180, x + 3000, y + 1180))
        for side, name in ((-1, "AVDD"), (1, unit.net)):
            strip = x + side * 3190
            top.shapes(layout.layer(6, 0)).insert(db.Box(strip - 80, y - 80, strip + 80, y + 80))
            top.shapes(metal).insert(db.Box(strip - 80, y - 1000, strip + 80, y + 1000))
            top.shapes(text).insert(db.Text(name, db.Trans(strip, y)))
    layout.write(str(path))
    return path


def _swapped_order(grid):
    """Raster order in quadrants 1 and 4, the same with sources 1 and 63 exchanged in 2 and 3."""
    base = list(seq.order_raster(grid)[0])
    first, last = base.index((0, 0)), base.index((8, 0))
    base[0], base[first] = base[first], base[0]
    base[-1], base[last] = base[last], base[-1]
    swapped = list(base)
    swapped[0], swapped[-1] = swapped[-1], swapped[0]
    return [base, swapped, swapped, base]


# the drawn array
def test_drawn_pitch_is_the_sequence_pitch(drawn):
    _, grid, _ = drawn
    assert (grid.columns, grid.rows) == (seq.GRID_COLUMNS, seq.GRID_ROWS)
    assert grid.pitch_x == pytest.approx(seq.PITCH_X_UM, abs=1e-3)
    assert grid.pitch_y == pytest.approx(seq.PITCH_Y_UM, abs=1e-3)


def test_every_drawn_site_holds_its_unit_of_the_table(drawn, derived):
    devices, grid, sites = drawn
    _, units = derived
    assert len(devices) == len(units) == 432
    centre_x = sum(d.x for d in devices) / len(devices)
    centre_y = sum(d.y for d in devices) / len(devices)
    for unit in units:
        device = sites[unit.row, unit.column]
        assert device.drain == unit.net, unit.name
        assert device.x - centre_x == pytest.approx(unit.x, abs=1e-3), unit.name
        assert device.y - centre_y == pytest.approx(unit.y, abs=1e-3), unit.name


def test_drawn_order_scores_as_derived(derived):
    chosen, _ = derived
    _, orders, (_, _, (_, combined)) = drawn_order.score(GDS)
    assert orders == chosen.orders
    assert abs(combined) == pytest.approx(abs(chosen.combined[1]), rel=1e-9)
    assert abs(combined) < 0.03


def test_netlist_names_the_drawn_sites(derived):
    _, units = derived
    text = (REPOSITORY / "circuits" / "csa.sp").read_text()
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and re.fullmatch(r"X\w+_R\d\dC\d\d", words[0]):
            found[words[0]] = words[1]
    assert found == {unit.name: unit.net for unit in units}


def test_bench_prints_the_drawn_order(capsys):
    assert drawn_order.main([str(GDS)]) == 0
    out = capsys.readouterr().out
    value = float(re.search(r"^drawn_order_lsb = (\S+)$", out, re.M)[1])
    assert 0 < value < 0.03


# the reader on drawn cases
def test_reader_returns_the_drawn_orders(tmp_path):
    grid = seq.Grid()
    orders = seq.order_random_walk(grid, 3)
    path = write_array(tmp_path / "walk.gds", grid, seq.placement(grid, orders))
    read_grid, read_orders, _ = drawn_order.score(path)
    assert read_grid == grid
    assert read_orders == orders


def test_linear_gradient_known_answer(tmp_path):
    # Source 1 at mean x -28 um, source 63 at +28 um: 16 * 28 um * 1% over the 158.21 um
    # diagonal, negative, at 0 degrees
    grid = seq.Grid()
    path = write_array(tmp_path / "swapped.gds", grid, seq.placement(grid, _swapped_order(grid)))
    read_grid, orders, _ = drawn_order.score(path)
    model = seq.GradientModel(read_grid, linear=1.0, quadratic=0.0)
    (angle, value), _, _ = model.score(orders)
    expected = 16 * 28 * 0.01 / math.hypot(21 * 7.0, 15 * 3.9)
    assert angle == 0.0
    assert value == pytest.approx(-expected, rel=1e-6)


def test_raster_order_scores_high(tmp_path, capsys):
    grid = seq.Grid()
    path = write_array(tmp_path / "raster.gds", grid, seq.placement(grid, seq.order_raster(grid)))
    assert drawn_order.main([str(path)]) == 0
    value = float(re.search(r"^drawn_order_lsb = (\S+)$", capsys.readouterr().out, re.M)[1])
    expected = abs(seq.GradientModel(grid).score(seq.order_raster(grid))[2][1])
    assert value == pytest.approx(expected, abs=1e-4)
    assert value > 5 * 0.03


def test_missing_file_fails(tmp_path, capsys):
    assert drawn_order.main([str(tmp_path / "none.gds")]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert drawn_order.main([str(path)]) == 1
    assert "can't be read" in capsys.readouterr().err


def test_wrong_cell_fails(tmp_path, capsys):
    grid = seq.Grid()
    path = write_array(tmp_path / "array.gds", grid, seq.placement(grid, seq.order_raster(grid)))
    assert drawn_order.main([str(path), "--cell", "other"]) == 1
    assert "no cell other" in capsys.readouterr().err


def test_missing_quarter_unit_fails(tmp_path, capsys):
    grid = seq.Grid()
    units = seq.placement(grid, seq.order_raster(grid))
    victim = next(u for u in units if u.net == "U5" and u.quadrant == 3)
    path = write_array(tmp_path / "short.gds", grid, units, drop=victim.name)
    assert drawn_order.main([str(path)]) == 1
    assert "empty" in capsys.readouterr().err


def test_quarter_unit_on_another_drain_fails(tmp_path, capsys):
    grid = seq.Grid()
    units = seq.placement(grid, seq.order_raster(grid))
    units = [seq.Unit(u.name, u.role, 6, u.quadrant, u.row, u.column, u.x, u.y)
             if u.net == "U5" and u.quadrant == 3 else u for u in units]
    path = write_array(tmp_path / "crossed.gds", grid, units)
    assert drawn_order.main([str(path)]) == 1
    assert "U5 has 0 quarter units in quadrant 3" in capsys.readouterr().err


# the netlist beside the drawing
@pytest.fixture(scope="module")
def raster(tmp_path_factory):
    grid = seq.Grid()
    units = seq.placement(grid, seq.order_raster(grid))
    folder = tmp_path_factory.mktemp("raster")
    path = write_array(folder / "raster.gds", grid, units)
    return path, net.render(grid, units, "raster")


def test_netlist_with_the_drawn_devices_passes(raster, tmp_path):
    path, text = raster
    (tmp_path / "csa.sp").write_text(text)
    assert drawn_order.main([str(path), "--netlist", str(tmp_path / "csa.sp")]) == 0


@pytest.mark.parametrize("change, message", [
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("XU7_R")), "U7 has 4 devices drawn and 0"),
    (lambda t: re.sub(r"(?m)^(XU9_\S+) U9 ", r"\1 U10 ", t, count=1), "U10 has 4 devices drawn and 5"),
    (lambda t: t.replace(".subckt csa", ".subckt other"), "no subcircuit csa"),
])
def test_netlist_that_differs_from_the_drawing_fails(raster, tmp_path, capsys, change, message):
    path, text = raster
    (tmp_path / "csa.sp").write_text(change(text))
    assert drawn_order.main([str(path), "--netlist", str(tmp_path / "csa.sp")]) == 1
    assert message in capsys.readouterr().err


def test_missing_netlist_fails(raster, tmp_path, capsys):
    path, _ = raster
    assert drawn_order.main([str(path), "--netlist", str(tmp_path / "none.sp")]) == 1
    assert "missing" in capsys.readouterr().err


def test_port_list_matches_the_drawn_labels():
    layout = db.Layout()
    layout.read(str(GDS))
    labels = {shape.text.string for layer in ((8, 25), (10, 25), (50, 25), (67, 25))
              for shape in layout.top_cell().shapes(layout.layer(*layer)).each() if shape.is_text()}
    assert labels == set(net.PORTS)
