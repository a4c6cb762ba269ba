"""Unit current-source array layout"""

import argparse
import os
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))
from ampexcite import csa_netlist, sequence  # noqa: E402

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}
TEXT = {"Metal2": (10, 25), "Metal4": (50, 25), "Metal5": (67, 25)}

# Unit cell in nm, from the lower left corner of its site. The PCell puts its active
# area at (0, 0); source strip at 70..230, drain strip at 6450..6610, gate 340..6340.
# ampexcite/sequence.py derives the order for this pitch, so the two must agree.
PITCH = (7000, 3900)
DEVICE = (160, 950)
SOURCE_X = (230, 390)
DRAIN_X = (6610, 6770)
TAP_Y = (150, 510)
GATE_X = 3500
GATE_CONTACT_Y = (3090, 3250)
GATE_POLY = (3350, 3130, 3650, 3320)
GATE_PAD = (3320, 3040, 3680, 3300)
VBPU_Y = (3040, 3300)
VBPB_Y = (3510, 3770)
DRAIN_Y = 1950
JOG_HALF = 130

# tracks and vias
VIA = 190
TRACK_WIDTH = 200
TRACK_PITCH = 410
FIRST_TRACK = 300
CHANNEL_PITCH = 420
ENDCAP = 50
BAR = 600

# AVDD mesh: a via stack on every strap at every column boundary, midway between the
# last track of one column and the first of the next, under a Metal5 stripe
STACK_X = -125
STRIPE = 3000

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
DEFAULT_OUTPUT = REPOSITORY / "build" / "gds" / "csa.gds"


def load_kit():
    """Register the kit's SG13_dev PCell library without the KLayout GUI."""
    if not KIT.is_dir():
        raise SystemExit(f"error: kit PCells not found under {KIT}; set PDK_ROOT")
    sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("error: the kit's SG13_dev library did not load")


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def via(self, layer, x, y):
        half = VIA // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(x, y)))


def unit_cell(layout, pitch_x):
    """The PCell device with its n-well tap strip, source drop and gate contact, common to every site."""
    device = layout.create_cell("pmosHV", "SG13_dev", {"w": "2u", "l": "6u", "ng": "1"})
    if device is None:
        raise SystemExit("error: the kit's pmosHV PCell could not be drawn")
    cell = layout.create_cell("csa_unit")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(*DEVICE)))
    draw = Drawing(layout, cell)

    # Tap the n-well along the bottom of the site, which abuts into one AVDD strap a row
    draw.box("Activ", 0, TAP_Y[0], pitch_x, TAP_Y[1])
    draw.box("Metal1", 0, TAP_Y[0], pitch_x, TAP_Y[1])
    for x in range(200, pitch_x - 300, 700):
        draw.box("Cont", x, TAP_Y[0] + 110, x + 160, TAP_Y[1] - 90)

    # Drop the source onto the strap
    draw.box("Metal1", SOURCE_X[0], TAP_Y[1], SOURCE_X[1], DEVICE[1])

    # Contact the gate above the channel
    draw.box("GatPoly", *GATE_POLY)
    draw.box("Cont", GATE_X - 80, GATE_CONTACT_Y[0], GATE_X + 80, GATE_CONTACT_Y[1])
    draw.box("Metal1", *GATE_PAD)
    return cell


def column_tracks(units):
    """Give each drain net of a column its own track, nets that start lower taking the lower index."""
    lowest = defaultdict(dict)
    for unit in units:
        if unit.role != "dummy":
            column = lowest[unit.column]
            column[unit.net] = min(column.get(unit.net, unit.row), unit.row)
    tracks = {}
    for column, nets in lowest.items():
        order = sorted(nets, key=lambda net: (nets[net], net))
        for index, net in enumerate(order):
            tracks[column, net] = index
    return tracks


def draw_array(grid, units, nets):
    """Return a layout of the csa array for the placement `units`, drain ports in the order `nets`."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("csa")
    draw = Drawing(layout, top)
    pitch_x, pitch_y = PITCH
    if (round(grid.pitch_x * 1000), round(grid.pitch_y * 1000)) != PITCH:
        raise SystemExit(f"error: the sequence is derived at {grid.pitch_x} x {grid.pitch_y} um, "
                         f"the unit is drawn at {pitch_x / 1000} x {pitch_y / 1000} um")
    columns, rows = grid.columns + 2, grid.rows + 2
    width, height = columns * pitch_x, rows * pitch_y

    # Check that a column's tracks keep Metal3 spacing to the next column's
    if (grid.rows - 1) * TRACK_PITCH + TRACK_WIDTH + 210 > pitch_x:
        raise SystemExit(f"error: {grid.rows} drain tracks do not fit in a {pitch_x} nm column")
    unit = unit_cell(layout, pitch_x)

    # Place every unit at its own site
    tracks = column_tracks(units)
    lowest_track = {}
    for u in units:
        left = round(u.x * 1000) + width // 2 - pitch_x // 2
        bottom = round(u.y * 1000) + height // 2 - pitch_y // 2
        if (left, bottom) != (u.column * pitch_x, u.row * pitch_y):
            raise SystemExit(f"error: {u.name} does not sit on the site grid")
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(left, bottom)))
        gate = left + GATE_X

        # Tie a dummy's drain to its strap and its gate to the strap above
        if u.role == "dummy":
            draw.box("Metal1", left + DRAIN_X[0], bottom + TAP_Y[1] - 10, left + DRAIN_X[1], bottom + DEVICE[1])
            draw.box("Metal1", left + GATE_PAD[0], bottom + GATE_PAD[1], left + GATE_PAD[2],
                     bottom + pitch_y + TAP_Y[0] + 10)
            continue

        # Drop the gate onto its line
        if u.gate == "VBPU":
            draw.via("Via1", gate, bottom + sum(VBPU_Y) // 2)
        else:
            line = bottom + sum(VBPB_Y) // 2
            draw.box("Metal1", left + GATE_PAD[0], bottom + GATE_PAD[1], left + GATE_PAD[2],
                     line + VIA // 2 + ENDCAP)
            draw.via("Via1", gate, line)

        # Jog the drain over to the net's track in this column
        y = bottom + DRAIN_Y
        drain = left + sum(DRAIN_X) // 2
        track = left + FIRST_TRACK + tracks[u.column, u.net] * TRACK_PITCH
        draw.box("Metal1", drain - VIA // 2 - 10, y - VIA // 2 - ENDCAP, drain + VIA // 2 + 10, y + VIA // 2 + ENDCAP)
        draw.via("Via1", drain, y)
        draw.box("Metal2", min(track - VIA // 2 - ENDCAP, drain - 600), y - JOG_HALF, drain + VIA // 2 + ENDCAP,
                 y + JOG_HALF)
        draw.via("Via2", track, y)
        key = (u.column, u.net)
        lowest_track[key] = min(lowest_track.get(key, (y, track)), (y, track))

    # Close the top row with one more strap and tap
    cap = rows * pitch_y
    draw.box("Activ", 0, cap + TAP_Y[0], width, cap + TAP_Y[1])
    for x in range(200, width - 300, 700):
        draw.box("Cont", x, cap + TAP_Y[0] + 110, x + 160, cap + TAP_Y[1] - 90)

    # Run the AVDD straps and both gate lines along every row
    channel = cap + 1200
    summit = channel + len(nets) * CHANNEL_PITCH
    for row in range(rows + 1):
        y = row * pitch_y
        draw.box("Metal1", -300, y + TAP_Y[0], width + 300, y + TAP_Y[1])
        if row < rows:
            draw.box("Metal2", -1400 - BAR, y + VBPU_Y[0], width - 100, y + VBPU_Y[1])
            draw.box("Metal2", 100, y + VBPB_Y[0], width + 1400 + BAR, y + VBPB_Y[1])
    draw.box("Metal2", -1400 - BAR, VBPU_Y[0], -1400, summit)
    draw.box("Metal2", width + 1400, VBPB_Y[0], width + 1400 + BAR, summit)

    # Feed every strap from the Metal5 stripes. Fed from two side bars alone, the bottom
    # rows' sources came out 4.4 mV below the top rows' in a resistor-mesh estimate,
    # which is 0.9% of a quarter unit's current at tt.
    for column in range(columns + 1):
        x = column * pitch_x + STACK_X
        for row in range(rows + 1):
            y = row * pitch_y + sum(TAP_Y) // 2
            for via in ("Via1", "Via2", "Via3", "Via4"):
                draw.via(via, x, y)
            draw.box("Metal2", x - 300, y - 150, x + 300, y + 150)
            draw.box("Metal3", x - 100, y - 380, x + 100, y + 380)
            draw.box("Metal4", x - 200, y - 200, x + 200, y + 200)
        draw.box("Metal5", x - STRIPE // 2, TAP_Y[0], x + STRIPE // 2, summit + 6500)
    draw.box("Metal5", STACK_X - STRIPE // 2, summit + 500, width + STACK_X + STRIPE // 2, summit + 6500)

    # Cover the whole array with one well and one thick oxide
    draw.box("NWell", -620, -620 + TAP_Y[0], width + 620, cap + TAP_Y[1] + 620)
    draw.box("ThickGateOx", -620, -620 + TAP_Y[0], width + 620, cap + TAP_Y[1] + 620)

    # Run each track up to its net's row of the channel above the array
    spans = {}
    for (column, net), (y, track) in lowest_track.items():
        level = channel + nets.index(net) * CHANNEL_PITCH
        draw.box("Metal3", track - TRACK_WIDTH // 2, y - VIA // 2 - ENDCAP, track + TRACK_WIDTH // 2,
                 level + VIA // 2 + ENDCAP)
        draw.via("Via3", track, level)
        low, high = spans.get(net, (track, track))
        spans[net] = (min(low, track), max(high, track))
    for net, (low, high) in spans.items():
        level = channel + nets.index(net) * CHANNEL_PITCH
        draw.box("Metal4", low - VIA // 2 - ENDCAP, level - TRACK_WIDTH // 2,
                 max(high + VIA // 2 + ENDCAP, low + 1000), level + TRACK_WIDTH // 2)
        draw.label("Metal4", net, low, level)

    # Label the supply on its Metal5 bar and the gate lines at the top of their bars
    draw.label("Metal5", "AVDD", width // 2 + STACK_X, summit + 3500)
    draw.label("Metal2", "VBPU", -1400 - BAR // 2, summit - 300)
    draw.label("Metal2", "VBPB", width + 1400 + BAR // 2, summit - 300)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the csa unit array from the derived placement.")
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT))
    args = parser.parse_args(argv)

    load_kit()
    grid = sequence.Grid()
    print("deriving the switching sequence")
    chosen, units = sequence.default_placement(grid)
    print(f"chosen order: {chosen.family}, combined worst {abs(chosen.combined[1]):.4f} LSB")
    layout = draw_array(grid, units, csa_netlist.PORTS[3:])
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = layout.top_cell().dbbox()
    print(f"wrote {output}: {len(units)} units, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
