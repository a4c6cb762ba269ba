"""Tests of the drawn switch array's floorplan and port edges"""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from ampexcite import switch_array_netlist as netlist

REPOSITORY = Path(__file__).resolve().parent.parent
GDS = REPOSITORY / "build" / "gds" / "switch_array.gds"
CSA_GDS = REPOSITORY / "build" / "gds" / "csa.gds"
TEXT_LAYERS = {(30, 25), (50, 25), (67, 25)}
EDGE = 500


def script():
    spec = importlib.util.spec_from_file_location("switch_array_layout", REPOSITORY / "layout" / "switch_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_block(path):
    """Labels (name -> list of (x, y)), instances (cell -> list of (x, y, mirrored)) and the box of a drawn block."""
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; build it with make build/gds/switch_array.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in TEXT_LAYERS:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels.setdefault(shape.text.string, []).append((shape.text.x, shape.text.y))
    instances = {}
    for instance in top.each_inst():
        trans = instance.trans
        instances.setdefault(instance.cell.name, []).append((trans.disp.x, trans.disp.y, trans.is_mirror()))
    return labels, instances, top.bbox()


def edge_ports(labels, box):
    """Port names along the top and bottom edges, each in x order, and those on the left and right sides."""
    edges = {"top": [], "bottom": [], "left": [], "right": []}
    for name, places in labels.items():
        for x, y in places:
            if y > box.top - EDGE:
                edges["top"].append((x, name))
            elif y < box.bottom + EDGE:
                edges["bottom"].append((x, name))
            if x < box.left + 3000:
                edges["left"].append((x, name))
            elif x > box.right - 3000:
                edges["right"].append((x, name))
    return {edge: [name for _, name in sorted(found)] for edge, found in edges.items()}


@pytest.fixture(scope="module")
def drawn():
    return read_block(GDS)


@pytest.fixture(scope="module")
def order():
    if not CSA_GDS.is_file():
        pytest.fail(f"{CSA_GDS} is missing; build it with make build/gds/csa.gds")
    return script().channel_order(CSA_GDS)


def expected_inputs(order):
    by_source = {source: data for _, data, source in netlist.channels()}
    return [by_source[source] for source in order]


def test_latch_inputs_leave_the_top_edge_in_channel_order(drawn, order):
    labels, _, box = drawn
    top = edge_ports(labels, box)["top"]
    data = [name for name in top if name[0] in "TB"]
    assert data == expected_inputs(order)
    assert {"CLK", "CKD", "FAULT", "PD"} <= set(top)


def test_source_inputs_leave_the_bottom_edge_in_csa_order(drawn, order):
    labels, _, box = drawn
    bottom = edge_ports(labels, box)["bottom"]
    assert bottom[0] == "VBC"
    assert bottom[1:] == order


def test_outputs_leave_on_one_side_and_supplies_on_both(drawn):
    labels, _, box = drawn
    edges = edge_ports(labels, box)
    assert {"IOUTP", "IOUTN"} <= set(edges["right"]) and not {"IOUTP", "IOUTN"} & set(edges["left"])
    for supply in ("DVDD", "DVSS"):
        assert supply in edges["left"] and supply in edges["right"]


def test_every_port_of_the_schematic_is_labelled_and_no_other(drawn):
    labels, _, _ = drawn
    assert set(labels) == set(netlist.ports())


def test_two_rows_face_each_other_with_the_clock_in_the_middle(drawn, order):
    labels, instances, box = drawn
    for cell in ("latch", "steer"):
        rows = {}
        for x, y, mirrored in instances[cell]:
            rows.setdefault((y, mirrored), []).append(x)
        assert sorted(len(xs) for xs in rows.values()) == [33, 34]
        assert {mirrored for _, mirrored in rows} == {False, True}
    (clock_x, _, _), = instances["clock"]
    latches = sorted(x for x, _, _ in instances["latch"])
    assert sum(x < clock_x for x in set(latches)) == sum(x > clock_x for x in set(latches))

    # Each channel sits in the column of its latch input, the lower row taking the even places
    layout = script()
    lower = {x for x, _, mirrored in instances["latch"] if not mirrored}
    upper = {x for x, _, mirrored in instances["latch"] if mirrored}
    for index, name in enumerate(expected_inputs(order)):
        (x, _), = labels[name]
        row, track = (lower, "lower_t") if index % 2 == 0 else (upper, "upper_t")
        assert x - layout.TRACKS[track] in row


def test_block_is_no_wider_than_csa(drawn):
    _, _, box = drawn
    csa = db.Layout()
    csa.read(str(CSA_GDS))
    assert box.width() <= csa.top_cell().bbox().width()


def test_a_swapped_pair_of_inputs_is_seen(tmp_path, drawn, order):
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    first, second = expected_inputs(order)[:2]
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string in (first, second):
                shape.text = db.Text(second if shape.text.string == first else first, shape.text.trans)
    layout.write(str(tmp_path / "swapped.gds"))
    labels, _, box = read_block(tmp_path / "swapped.gds")
    data = [name for name in edge_ports(labels, box)["top"] if name[0] in "TB"]
    assert data[:2] == [second, first]


def test_a_missing_block_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        read_block(tmp_path / "none.gds")
