"""Retiming latch leaf cell"""

import sys
from pathlib import Path

import klayout.db as db

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY / "layout"))
from csa import load_kit  # noqa: E402

OUTPUT = REPOSITORY / "build" / "cells"

# Cell outline, nm
WIDTH = 4400
HEIGHT = 10150

# Rails and full-width lines, (bottom, top)
DVDD_RAIL_Y = (0, 400)
CKB_LINE_Y = (640, 940)
CK_LINE_Y = (1150, 1450)
DVSS_RAIL_Y = (9615, 10015)

# Metal2 pads, (left, bottom, right, top)
D_PAD = (195, 1700, 1185, 1990)
GP_PAD = (2960, 8790, 3250, 9080)
GN_PAD = (3650, 7875, 3940, 8375)

# N-wells, (bottom, top); both span the full width so that neighbours merge
NWELL_Y = ((0, 2800), (5500, 8125))

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "NWell": (31, 0), "pSD": (14, 0)}

# PMOS row centres of the X half (tier 1, NMOS above it) and of the Y half (tier 2,
# mirrored, NMOS below it); the drivers sit on top
TIER1_PMOS, TIER2_PMOS = 1845, 6505
DRIVER_PMOS, DRIVER_NMOS = 7605, 8935
DRIVER_MIDDLE = 8125

# Offsets from a tier's PMOS centre towards its NMOS row
NMOS_OFFSET = 1840
LEVEL_A, LEVEL_B, LEVEL_C = 515, 930, 1320

# Metal2 tracks between the tiers
TRACK_D, TRACK_DI, TRACK_X, TRACK_Y, TRACK_Y_DOWN, TRACK_CK = 980, 1420, 3030, 2515, 3850, 3440

# Supply buses between the tiers, (bottom, top)
DVSS_BUS_Y = (4075, 4275)
DVDD_BUS_Y = (6995, 7215)
DVSS_STRAP_X = (130, 290)
DVDD_STRAP_X = (4180, 4340)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(left, min(bottom, top), right, max(bottom, top)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def device(self, kind, w, l, x, centre):
        pcell = self.layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
        if pcell is None:
            raise SystemExit(f"error: the kit's {kind} PCell could not be drawn")
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, centre - round(w * 1000) // 2)))

    def poly_contact(self, x, y):
        self.square("GatPoly", x, y, 300)
        self.square("Cont", x, y, 160)

    def via(self, x, y):
        self.square("Via1", x, y, 190)

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(10, 25)).insert(db.Text(text, db.Trans(x, y)))


class Tier:
    """One half of the latch: its PMOS row, its NMOS row and the band between them."""

    def __init__(self, drawing, pmos_centre, sign):
        self.drawing = drawing
        self.centre = pmos_centre
        self.sign = sign

    def y(self, offset):
        return self.centre + self.sign * offset

    def box(self, layer, left, near, right, far):
        self.drawing.box(layer, left, self.y(near), right, self.y(far))

    def draw(self):
        draw = self.drawing
        nmos = self.y(NMOS_OFFSET)

        # Place the inverter and pass gate apart from the keeper, since their widths differ
        for (w, l), x in (((0.62, 0.13), 500), ((0.62, 0.13), 1010), ((0.42, 0.13), 2060), ((0.42, 0.13), 2570)):
            draw.device("pmos", w, l, x, self.centre)
        for x in (1550, 2060, 2570, 3080):
            draw.device("nmos", 0.42, 0.13, x, nmos)

        # Widen the strips of the series nodes KXP and KXN to the Metal1 minimum area
        self.box("Metal1", 2585, -210, 2855, 210)
        self.box("Metal1", 3095, NMOS_OFFSET - 210, 3365, NMOS_OFFSET + 210)

        # Input bar: gate contacts on both rows, joined on Metal1
        self.box("GatPoly", 840, 490, 970, LEVEL_C)
        self.box("GatPoly", 1890, LEVEL_C, 2020, 1450)
        self.box("GatPoly", 755, LEVEL_C - 150, 1055, LEVEL_C + 150)
        self.box("GatPoly", 1720, LEVEL_C - 150, 2020, LEVEL_C + 150)
        draw.square("Cont", 905, self.y(LEVEL_C), 160)
        draw.square("Cont", 1870, self.y(LEVEL_C), 160)
        self.box("Metal1", 775, LEVEL_C - 80, 1950, LEVEL_C + 80)
        self.box("Metal1", 1790, LEVEL_C - 130, 1950, LEVEL_C + 130)

        # Inverter output: step from the PMOS drain to the NMOS drain
        self.box("Metal1", 1080, 310, 1240, LEVEL_B + 80)
        self.box("Metal1", 1080, LEVEL_B - 80, 2290, LEVEL_B + 80)
        self.box("Metal1", 2130, LEVEL_B - 80, 2290, NMOS_OFFSET - 210)

        # Pass-gate output: both PMOS strips to the NMOS strip
        self.box("Metal1", 1590, 310, 1750, LEVEL_A + 80)
        self.box("Metal1", 2130, 210, 2290, LEVEL_A + 80)
        self.box("Metal1", 1590, LEVEL_A - 80, 2800, LEVEL_A + 80)
        self.box("Metal1", 2640, LEVEL_A - 80, 2800, NMOS_OFFSET - 210)

        # Keeper data gates: join the PMOS and NMOS gates by a poly bridge
        self.box("GatPoly", 2910, 390, 3040, LEVEL_A + 65)
        self.box("GatPoly", 3420, LEVEL_A - 65, 3550, 1450)
        self.box("GatPoly", 2910, LEVEL_A - 65, 3550, LEVEL_A + 65)


def draw_tier1(draw):
    tier = Tier(draw, TIER1_PMOS, 1)
    tier.draw()
    level_a, level_b, level_c = tier.y(LEVEL_A), tier.y(LEVEL_B), tier.y(LEVEL_C)
    upper = Tier(draw, TIER2_PMOS, -1)

    # D: from the pad up the D track onto the input bar
    draw.box("Metal2", *D_PAD)
    draw.box("Metal2", TRACK_D - 100, D_PAD[1], TRACK_D + 100, level_c + 145)
    draw.via(TRACK_D, level_c)
    draw.box("Metal1", TRACK_D - 145, level_c - 105, TRACK_D + 145, level_c + 105)

    # DI: from the inverter output up to the tier 2 input bar
    draw.via(TRACK_DI, level_b)
    draw.box("Metal1", 1240, level_b - 105, TRACK_DI + 145, level_b + 105)
    draw.box("Metal2", TRACK_DI - 100, level_b - 145, TRACK_DI + 100, upper.y(LEVEL_C) + 145)

    # X: extend the pass-gate output to the X track
    draw.box("Metal1", 2800, level_a - 105, 3175, level_a + 105)
    draw.box("Metal1", TRACK_X - 145, level_a - 105, TRACK_X + 145, level_a + 105)
    draw.via(TRACK_X, level_a)
    draw.box("Metal2", TRACK_X - 100, level_a - 145, TRACK_X + 100, upper.y(LEVEL_B) + 145)

    # Y: lengthen the keeper bridge and contact it under the down track
    draw.box("GatPoly", 3550, level_a - 65, 4000, level_a + 150)
    draw.poly_contact(TRACK_Y_DOWN, level_a)
    draw.via(TRACK_Y_DOWN, level_a)
    draw.box("Metal1", TRACK_Y_DOWN - 145, level_a - 210, TRACK_Y_DOWN + 145, level_a + 105)

    # CK for both NMOS clocked keepers: contact their shared gate and feed it from the spur
    draw.box("GatPoly", 2910, level_b - 150, 3040, upper.y(1450))
    draw.box("GatPoly", 2925, level_b - 150, 3225, level_b + 150)
    draw.square("Cont", 3075, level_b, 160)
    draw.box("Metal1", 2995, level_b - 130, 3155, level_b + 130)
    draw.box("Metal1", 3155, level_b - 80, 3545, level_b + 80)
    draw.box("Metal1", TRACK_CK - 105, level_b - 145, TRACK_CK + 105, level_b + 145)
    draw.via(TRACK_CK, level_b)
    draw.box("Metal2", TRACK_CK - 100, CK_LINE_Y[1], TRACK_CK + 100, level_b + 145)

    # DVDD: drop the PMOS sources onto the rail
    draw.box("Metal1", 570, DVDD_RAIL_Y[1], 730, tier.y(-310))
    draw.box("Metal1", 3150, DVDD_RAIL_Y[1], 3310, tier.y(-210))


def draw_tier2(draw):
    tier = Tier(draw, TIER2_PMOS, -1)
    tier.draw()
    level_a, level_b, level_c = tier.y(LEVEL_A), tier.y(LEVEL_B), tier.y(LEVEL_C)

    # DI: land the DI track on the input bar
    draw.via(TRACK_DI, level_c)
    draw.box("Metal1", TRACK_DI - 145, level_c - 105, TRACK_DI + 145, level_c + 105)

    # X: jog from the X track onto the keeper gate below the bridge
    draw.box("GatPoly", 3270, level_b - 150, 3570, level_b + 150)
    draw.square("Cont", 3420, level_b, 160)
    draw.via(3420, level_b)
    draw.box("Metal1", 3315, level_b - 285, 3525, level_b + 165)
    draw.box("Metal2", TRACK_X - 100, level_b - 145, 3520, level_b + 145)

    # X continues as poly from the keeper gate up into the GN driver
    draw.box("GatPoly", 2910, tier.y(390), 3040, DRIVER_PMOS - 210 - 180)

    # Y: up the Y track to the GP driver, and over the PMOS row down to tier 1
    draw.via(TRACK_Y, level_a)
    draw.box("Metal1", 2290, level_a - 105, TRACK_Y + 145, level_a + 105)
    draw.box("Metal2", TRACK_Y - 100, level_a - 145, TRACK_Y + 100, DRIVER_MIDDLE + 145)
    draw.box("Metal2", TRACK_Y - 100, TIER2_PMOS - 100, TRACK_Y_DOWN + 100, TIER2_PMOS + 100)
    lower_a = Tier(draw, TIER1_PMOS, 1).y(LEVEL_A)
    draw.box("Metal2", TRACK_Y_DOWN - 100, lower_a - 145, TRACK_Y_DOWN + 100, TIER2_PMOS + 100)

    # DVDD: raise the PMOS sources onto the bus
    draw.box("Metal1", 570, tier.y(-310), 730, DVDD_BUS_Y[0])
    draw.box("Metal1", 3150, tier.y(-210), 3310, DVDD_BUS_Y[0])


def draw_clocks(draw):
    draw.box("Metal2", 0, CKB_LINE_Y[0], WIDTH, CKB_LINE_Y[1])
    draw.box("Metal2", 0, CK_LINE_Y[0], WIDTH, CK_LINE_Y[1])
    ckb_y, ck_y = sum(CKB_LINE_Y) // 2, 1250

    # One CKB gate line serves the clocked keeper PMOS and the pass-gate NMOS of both halves
    draw.box("GatPoly", 2400, CKB_LINE_Y[0], 2530, TIER2_PMOS + 210 + 180)
    draw.poly_contact(2465, ckb_y)
    draw.via(2465, ckb_y)
    draw.box("Metal1", 2320, ckb_y - 105, 2610, ckb_y + 210)

    # One CK gate line serves the pass-gate PMOS of both halves, passing left of the NMOS rows
    draw.box("GatPoly", 1350, ck_y - 150, 1480, TIER2_PMOS + 310 + 180)
    draw.poly_contact(1415, ck_y)
    draw.via(1415, ck_y)
    draw.box("Metal1", 1270, ck_y - 210, 1560, ck_y + 105)


def draw_drivers(draw):
    # Place the GP and GN drivers, sharing their source diffusions
    draw.device("pmos", 0.42, 0.26, 1930, DRIVER_PMOS)
    draw.device("pmos", 0.42, 0.26, 2570, DRIVER_PMOS)
    draw.device("nmos", 1.0, 0.13, 2060, DRIVER_NMOS)
    draw.device("nmos", 1.0, 0.13, 2570, DRIVER_NMOS)
    pmos_top, nmos_bottom = DRIVER_PMOS + 210, DRIVER_NMOS - 500
    middle = DRIVER_MIDDLE

    # Join the driver gates: Y for GP, X for GN
    draw.box("GatPoly", 2400, pmos_top + 180, 2530, nmos_bottom - 180)
    draw.box("GatPoly", 2910, pmos_top + 180, 3040, nmos_bottom - 180)

    # Y: gate contact under the Y track
    draw.poly_contact(TRACK_Y, middle)
    draw.via(TRACK_Y, middle)
    draw.box("Metal1", TRACK_Y - 145, middle - 105, 2880, middle + 105)

    # GP: join the drains and land the GP pad on the NMOS drain
    draw.box("Metal1", 2000, pmos_top, 2160, nmos_bottom + 165)
    draw.box("Metal1", 2130, nmos_bottom - 25, 2290, nmos_bottom + 165)
    draw.box("Metal1", 2105, DRIVER_NMOS - 145, 2315, DRIVER_NMOS + 145)
    draw.via(2210, DRIVER_NMOS)
    draw.box("Metal2", 2110, GP_PAD[1], GP_PAD[2], GP_PAD[3])

    # GN: join the drains and land the GN pad beside them
    draw.box("Metal1", 3280, pmos_top, 3440, nmos_bottom + 165)
    draw.box("Metal1", 3150, nmos_bottom - 25, 3310, nmos_bottom + 165)
    draw.box("Metal1", 3280, middle - 105, 3940, middle + 105)
    draw.via(3795, middle)
    draw.box("Metal2", *GN_PAD)

    # DVDD from the bus below, DVSS to the rail above
    draw.box("Metal1", 2640, DVDD_BUS_Y[1], 2800, DRIVER_PMOS - 210)
    draw.box("Metal1", 2640, DRIVER_NMOS + 500, 2800, DVSS_RAIL_Y[0])


def draw_supplies(draw):
    # Rails on Metal1 and Metal2, joined by Via1 along them
    for (bottom, top), m1_top in ((DVDD_RAIL_Y, 480), (DVSS_RAIL_Y, DVSS_RAIL_Y[1])):
        draw.box("Metal1", 0, bottom, WIDTH, m1_top)
        draw.box("Metal2", 0, bottom, WIDTH, top)
        for x in range(215, WIDTH - 100, 420):
            draw.via(x, (bottom + top) // 2)

    # N-tap under DVDD; p-taps under DVSS, kept clear of the driver gates
    draw.box("Activ", 240, 240, 4160, 540)
    for x in range(390, 4100, 360):
        draw.square("Cont", x, 390, 160)
    for left, right, implant in ((240, 1800, (0, 1830)), (3640, 4160, (3450, WIDTH))):
        draw.box("Activ", left, 9665, right, 9965)
        draw.box("pSD", implant[0], 9635, implant[1], 9995)
        for x in range(left + 150, right - 70, 360):
            draw.square("Cont", x, 9815, 160)
    for bottom, top in NWELL_Y:
        draw.box("NWell", 0, bottom, WIDTH, top)

    # Tier 1 and tier 2 NMOS sources meet on a bus that reaches DVSS by the left strap
    for x in (1620, 3660):
        draw.box("Metal1", x, 3895, x + 160, 4455)
    draw.box("Metal1", DVSS_STRAP_X[0], DVSS_BUS_Y[0], 3820, DVSS_BUS_Y[1])
    draw.box("Metal1", DVSS_STRAP_X[0], DVSS_BUS_Y[0], DVSS_STRAP_X[1], DVSS_RAIL_Y[1])

    # Tier 2 and driver PMOS sources meet on a bus that reaches DVDD by the right strap
    draw.box("Metal1", 570, DVDD_BUS_Y[0], DVDD_STRAP_X[1], DVDD_BUS_Y[1])
    draw.box("Metal1", DVDD_STRAP_X[0], 0, DVDD_STRAP_X[1], DVDD_BUS_Y[1])

    # Tap the upper n-well beside the drivers
    draw.box("Activ", 3720, 6935, 4100, 7275)
    draw.square("Cont", 3905, 7105, 160)

    # Close the pSD gap between the tier 2 PMOS row and the driver PMOS row
    draw.box("pSD", 1750, 6890, 3690, 7220)


def draw(layout, labels=False):
    """Create and return the cell latch in `layout` (dbu 0.001, SG13_dev loaded)."""
    cell = layout.create_cell("latch")
    drawing = Drawing(layout, cell)
    draw_supplies(drawing)
    draw_clocks(drawing)
    draw_tier1(drawing)
    draw_tier2(drawing)
    draw_drivers(drawing)
    if labels:
        middle = WIDTH // 2
        for text, (left, bottom, right, top) in (("D", D_PAD), ("GP", GP_PAD), ("GN", GN_PAD)):
            drawing.label(text, (left + right) // 2, (bottom + top) // 2)
        for text, (bottom, top) in (("CK", CK_LINE_Y), ("CKB", CKB_LINE_Y),
                                    ("DVDD", DVDD_RAIL_Y), ("DVSS", DVSS_RAIL_Y)):
            drawing.label(text, middle, (bottom + top) // 2)
    return cell


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def main():
    load_kit()

    # Write the labelled cell for standalone checks
    layout = new_layout()
    draw(layout, labels=True)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT / "latch.gds"))
    print(f"wrote {OUTPUT / 'latch.gds'} ({WIDTH} x {HEIGHT} nm)")

    # Write three abutted copies for the row check
    layout = new_layout()
    cell = draw(layout)
    row = layout.create_cell("latch_row")
    for index in range(3):
        row.insert(db.CellInstArray(cell.cell_index(), db.Trans(index * WIDTH, 0)))
    layout.write(str(OUTPUT / "latch_row.gds"))
    print(f"wrote {OUTPUT / 'latch_row.gds'}")


if __name__ == "__main__":
    main()
