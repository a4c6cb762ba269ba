"""Steering cell layout"""

import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
OUTPUT = HERE.parent / "build" / "cells"
from csa import load_kit  # noqa: E402

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25)}

# Boxes are (left, bottom, right, top) in nm from the cell's lower left corner
WIDTH = 4400

# cascode XMC, Activ corner and AVDD well
CASCODE_X = 1540
CASCODE_Y = 1520
CASCODE_TOP = CASCODE_Y + 8000
AVDD_WELL = (0, 900, WIDTH, CASCODE_TOP + 620)
AVDD_RAIL = (0, 840, WIDTH, 1340)
AVDD_TAP = (3430, CASCODE_Y, 3730, CASCODE_TOP)
VBC_LINE = (0, CASCODE_TOP + 20, WIDTH, CASCODE_TOP + 420)
S_PAD = (1580, CASCODE_Y + 100, 2560, CASCODE_Y + 800)

# switches XMN and XMP, Activ corners and COM well
SWITCH_X = 1575
XMN_Y = AVDD_WELL[3] + 1800 + 310
XMP_Y = XMN_Y + 4000 + 830
COM_TAP = (2950, XMN_Y, 3250, XMP_Y + 4000)
COM_WELL = (SWITCH_X - 310, XMN_Y - 310, COM_TAP[2] + 240, XMP_Y + 4000 + 310)
HEIGHT = COM_WELL[3] + 900

# switch pads, at the same offsets from each device
IOUTN_PAD = (1580, XMN_Y + 1650, 1870, XMN_Y + 2350)
IOUTP_PAD = (1580, XMP_Y + 1650, 1870, XMP_Y + 2350)
GN_PAD = (3650, XMN_Y + 4075, 3940, XMN_Y + 4565)
GP_PAD = (2960, XMP_Y + 4075, 3250, XMP_Y + 4565)

VIA = 190


def box(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))


def device(layout, cell, name, params, x, y):
    pcell = layout.create_cell(name, "SG13_dev", params)
    if pcell is None:
        raise SystemExit(f"error: the kit's {name} PCell could not be drawn")
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, y)))


def draw(layout, labels=False):
    cell = layout.create_cell("steer")

    def put(layer, *rect):
        box(layout, cell, layer, *rect)

    def via(x, y):
        put("Via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def tap_contacts(left, bottom, top):
        for y in range(bottom + 70, top - 230 + 1, 350):
            put("Cont", left, y, left + 160, y + 160)

    # Place the devices
    device(layout, cell, "pmosHV", {"w": "8u", "l": "1u", "ng": "1"}, CASCODE_X, CASCODE_Y)
    for y in (XMN_Y, XMP_Y):
        device(layout, cell, "pmos", {"w": "4u", "l": "0.13u", "ng": "1"}, SWITCH_X, y)

    # Cover the cascode with the AVDD well and thick oxide
    put("NWell", *AVDD_WELL)
    put("ThickGateOx", *AVDD_WELL)

    # Tap the AVDD well beside the cascode and join the rail
    put("Activ", *AVDD_TAP)
    tap_contacts(AVDD_TAP[0] + 70, AVDD_TAP[1], AVDD_TAP[3])
    put("Metal1", AVDD_TAP[0] + 70, AVDD_RAIL[1], AVDD_TAP[2] - 70, AVDD_TAP[3])
    put("Metal1", *AVDD_RAIL)

    # Contact the cascode gate above the channel and drop it onto VBC
    put("GatPoly", CASCODE_X + 340, CASCODE_TOP, CASCODE_X + 1340, CASCODE_TOP + 370)
    for x in range(CASCODE_X + 410, CASCODE_X + 1100, 340):
        put("Cont", x, CASCODE_TOP + 140, x + 160, CASCODE_TOP + 300)
    put("Metal1", CASCODE_X + 410, CASCODE_TOP + 70, CASCODE_X + 1250, CASCODE_TOP + 370)
    for x in (CASCODE_X + 515, CASCODE_X + 1145):
        via(x, CASCODE_TOP + 220)
    put("Metal2", *VBC_LINE)

    # Join the cascode source to S
    source = CASCODE_X + 150
    put("Metal1", source - 105, S_PAD[1], source + 105, S_PAD[3])
    for y in (S_PAD[1] + 145, S_PAD[3] - 145):
        via(source, y)
    put("Metal2", *S_PAD)

    # Run COM from the cascode drain up the switches' well tap
    put("Metal1", CASCODE_X + 1450, CASCODE_TOP - 1000, COM_TAP[2], COM_TAP[3])
    put("NWell", *COM_WELL)
    put("Activ", *COM_TAP)
    tap_contacts(COM_TAP[0] + 70, COM_TAP[1], COM_TAP[3])

    # Merge the two switches' pSD, which would otherwise sit 230 apart
    put("pSD", SWITCH_X - 180, XMN_Y + 4300, SWITCH_X + 990, XMP_Y - 300)

    # Wire each switch alike
    drain = SWITCH_X + 150
    gate = SWITCH_X + 405
    for y0, pad, gate_pad in ((XMN_Y, IOUTN_PAD, GN_PAD), (XMP_Y, IOUTP_PAD, GP_PAD)):
        put("Metal1", SWITCH_X + 580, y0, COM_TAP[2], y0 + 4000)

        # Contact the gate above the channel, clear of the drain and source strips
        put("GatPoly", gate - 150, y0 + 4170, gate + 150, y0 + 4470)
        put("Cont", gate - 80, y0 + 4240, gate + 80, y0 + 4400)
        put("Metal1", gate - 105, y0 + 4175, gate + 105, y0 + 4610)
        via(gate, y0 + 4320)
        put("Metal2", gate - 145, gate_pad[1], gate_pad[2], gate_pad[3])

        # Drop the drain onto its output pad
        x = (pad[0] + pad[2]) // 2
        y = (pad[1] + pad[3]) // 2
        put("Metal1", min(x - 105, drain - 80), pad[1], max(x + 105, drain + 80), pad[3])
        for dy in (-205, 205):
            via(x, y + dy)
        put("Metal2", *pad)

    # Label the ports for standalone LVS
    if labels:
        ports = {"S": S_PAD, "VBC": VBC_LINE, "GP": GP_PAD, "GN": GN_PAD, "IOUTP": IOUTP_PAD,
                 "IOUTN": IOUTN_PAD}
        for name, (left, bottom, right, top) in ports.items():
            text = db.Text(name, db.Trans((left + right) // 2, (bottom + top) // 2))
            cell.shapes(layout.layer(*TEXT["Metal2"])).insert(text)
        text = db.Text("AVDD", db.Trans(WIDTH // 2, (AVDD_RAIL[1] + AVDD_RAIL[3]) // 2))
        cell.shapes(layout.layer(*TEXT["Metal1"])).insert(text)
    return cell


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def main():
    load_kit()

    # Write the labelled cell
    layout = new_layout()
    cell = draw(layout, labels=True)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    output = OUTPUT / "steer.gds"
    layout.write(str(output))
    print(f"wrote {output}: {WIDTH} x {HEIGHT} nm")

    # Write three abutted copies and their mirror image above the shared top edge
    layout = new_layout()
    cell = draw(layout)
    row = layout.create_cell("steer_row")
    for column in range(3):
        row.insert(db.CellInstArray(cell.cell_index(), db.Trans(column * WIDTH, 0)))
        row.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, column * WIDTH, 2 * HEIGHT)))
    output = OUTPUT / "steer_row.gds"
    layout.write(str(output))
    print(f"wrote {output}: {3 * WIDTH} x {2 * HEIGHT} nm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
