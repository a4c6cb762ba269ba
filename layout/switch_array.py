"""Switch array layout"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "layout"))
sys.path.insert(0, str(REPOSITORY))
import clock  # noqa: E402
import latch  # noqa: E402
import steer  # noqa: E402
from ampexcite import switch_array_netlist  # noqa: E402
from csa import load_kit  # noqa: E402


LAYERS = {"NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
TEXT = {"Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}

# Channel columns: one lower-row and one upper-row channel each, the clock driver in a column of
# its own in the middle, and a strap zone at each side
PITCH = 4400
COLUMNS = 34
SIDE = 3000
BAND = 2500
WELL_CLEARANCE = 900
TRACKS = {"lower_t": 345, "upper_t": 1035, "lower_u": 1725, "upper_u": 2415, "gp": 3105, "gn": 3795, "supply": 4250}
VIA = 190
WIRE = 200
STRAP = 600
BUS = 3000
STRIPE_MARGIN = 600
SHIELD_GAP = 300
PLANE_GAP = 700
WELL_END = 500

DEFAULT_OUTPUT = REPOSITORY / "build" / "gds" / "switch_array.gds"
DEFAULT_CSA = REPOSITORY / "build" / "gds" / "csa.gds"
SOURCE_TEXT = (50, 25)


def channel_order(csa_gds):
    """Source nets in the order of csa's drain ports along its top edge, each port taken at its label."""
    layout = db.Layout()
    layout.read(str(csa_gds))
    top = layout.top_cell()
    found = {}
    for shape in top.shapes(layout.layer(*SOURCE_TEXT)).each():
        if shape.is_text() and shape.text.string.startswith(("U", "BN")):
            found[shape.text.string] = shape.text.x
    sources = [source for _, _, source in switch_array_netlist.channels()]
    missing = sorted(set(sources) - set(found))
    if missing:
        raise SystemExit(f"error: csa has no drain port labelled {', '.join(missing)}")
    return sorted(sources, key=lambda source: found[source])


def floorplan(order):
    """Each channel's column and row, and the block's column origins and size."""
    clock_column = clock.WIDTH + 2 * WELL_CLEARANCE
    origins = [SIDE + column * PITCH + (clock_column if column >= COLUMNS // 2 else 0) for column in range(COLUMNS)]
    width = 2 * SIDE + COLUMNS * PITCH + clock_column
    clock_x = SIDE + COLUMNS // 2 * PITCH + WELL_CLEARANCE
    by_source = {source: (suffix, data) for suffix, data, source in switch_array_netlist.channels()}
    placed = []
    for index, source in enumerate(order):
        suffix, data = by_source[source]
        placed.append({"suffix": suffix, "data": data, "source": source, "column": index // 2,
                       "row": "lower" if index % 2 == 0 else "upper", "x": origins[index // 2]})
    height = 2 * (BAND + latch.HEIGHT + steer.HEIGHT)
    return placed, origins, clock_x, width, height


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def via(self, layer, x, y):
        self.box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def vertical(self, layer, x, low, high, width=WIRE):
        self.box(layer, x - width // 2, low, x + width // 2, high)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(x, y)))


def centre(box):
    return (box[1] + box[3]) // 2


def draw_block(layout, order):
    """The switch array in the floorplan, its ports labelled at the block's edges."""
    placed, origins, clock_x, width, height = floorplan(order)
    cells = {"latch": latch.draw(layout), "steer": steer.draw(layout), "clock": clock.draw(layout)}
    top = layout.create_cell("switch_array")
    draw = Drawing(layout, top)

    # Heights of the rows: lower latch, lower steer, bus centre line, upper steer, upper latch
    lower_latch = BAND
    lower_steer = BAND + latch.HEIGHT
    middle = lower_steer + steer.HEIGHT
    upper_steer = middle + steer.HEIGHT
    upper_latch = upper_steer + latch.HEIGHT

    def y_of(row, base, local):
        """Block y of a cell's local y, the upper row being mirrored."""
        return base + local if row == "lower" else base - local

    bases = {("lower", "latch"): lower_latch, ("lower", "steer"): lower_steer,
             ("upper", "latch"): upper_latch, ("upper", "steer"): upper_steer}

    # Place the channels
    for channel in placed:
        row, x = channel["row"], channel["x"]
        for name in ("latch", "steer"):
            base = bases[row, name]
            trans = db.Trans(x, base) if row == "lower" else db.Trans(db.Trans.M0, x, base)
            top.insert(db.CellInstArray(cells[name].cell_index(), trans))

    # Carry the latch rows' n-wells past the end of each run of latches
    for row in ("lower", "upper"):
        xs = sorted(channel["x"] for channel in placed if channel["row"] == row)
        runs = [[xs[0]]]
        for x in xs[1:]:
            if x == runs[-1][-1] + PITCH:
                runs[-1].append(x)
            else:
                runs.append([x])
        for run in runs:
            for low, high in latch.NWELL_Y:
                for left, right in ((run[0] - WELL_END, run[0]), (run[-1] + PITCH, run[-1] + PITCH + WELL_END)):
                    draw.box("NWell", left, y_of(row, bases[row, "latch"], low), right, y_of(row, bases[row, "latch"], high))

    # Place the clock driver centred on the buses
    clock_y = middle - clock.HEIGHT // 2
    top.insert(db.CellInstArray(cells["clock"].cell_index(), db.Trans(clock_x, clock_y)))

    holes = db.Region()

    def stack(x, y, upto="Metal3", half_width=150):
        """Via2 from a cell's Metal2 onto a Metal3 landing, and on through the Metal4 shield when asked."""
        draw.via("Via2", x, y)
        draw.box("Metal3", x - half_width, y - 320, x + half_width, y + 320)
        if upto == "Metal4":
            draw.via("Via3", x, y)
        elif upto in ("Metal5", "TopMetal1"):
            draw.via("Via3", x, y)
            draw.box("Metal4", x - 200, y - 200, x + 200, y + 200)
            holes.insert(db.Box(x - 200 - SHIELD_GAP, y - 200 - SHIELD_GAP, x + 200 + SHIELD_GAP, y + 200 + SHIELD_GAP))
            draw.via("Via4", x, y)
        if upto == "TopMetal1":
            draw.box("Metal5", x - 310, y - 310, x + 310, y + 310)
            draw.box("TopVia1", x - 210, y - 210, x + 210, y + 210)

    # Run each channel's wires on its own Metal3 tracks
    for channel in placed:
        row, x = channel["row"], channel["x"]
        latch_base, steer_base = bases[row, "latch"], bases[row, "steer"]
        d_y = y_of(row, latch_base, centre(latch.D_PAD))
        s_y = y_of(row, steer_base, centre(steer.S_PAD))
        t_x = x + TRACKS["lower_t" if row == "lower" else "upper_t"]
        u_x = x + TRACKS["lower_u" if row == "lower" else "upper_u"]
        stack(t_x, d_y)
        draw.vertical("Metal3", t_x, d_y - 240, height)
        stack(u_x, s_y, upto="Metal5")
        draw.vertical("Metal5", u_x, 0, s_y + 320)
        for gate, latch_pad, steer_pad in (("gp", latch.GP_PAD, steer.GP_PAD), ("gn", latch.GN_PAD, steer.GN_PAD)):
            gx = x + TRACKS[gate]
            start, end = y_of(row, latch_base, centre(latch_pad)), y_of(row, steer_base, centre(steer_pad))
            stack(gx, start)
            stack(gx, end)
            draw.vertical("Metal3", gx, start, end)
        channel["pins"] = {"data": t_x, "source": u_x}

    # Join each switch's drain to its bus strip above it
    strips = {}
    for row in ("lower", "upper"):
        base = bases[row, "steer"]
        for net, pad, device_y in (("IOUTP", steer.IOUTP_PAD, steer.XMP_Y), ("IOUTN", steer.IOUTN_PAD, steer.XMN_Y)):
            low, high = y_of(row, base, device_y + 500), y_of(row, base, device_y + 500 + BUS)
            strips.setdefault(net, []).append((min(low, high), max(low, high)))
            for channel in (channel for channel in placed if channel["row"] == row):
                stack(channel["x"] + (pad[0] + pad[2]) // 2, y_of(row, base, centre(pad)), upto="TopMetal1")
    for net, spans in strips.items():
        for low, high in spans:
            draw.box("TopMetal1", SIDE, low, width, high)

    # Join each bus's two strips on a Metal5 strap at the right side, where the outputs leave
    for net, strap_x in (("IOUTN", width - 2400), ("IOUTP", width - 900)):
        spans = strips[net]
        draw.box("Metal5", strap_x - STRAP, min(low for low, _ in spans), strap_x + STRAP, max(high for _, high in spans))
        for low, high in spans:
            for y in range((low + high) // 2 - 840, high - 700, 840):
                draw.box("TopVia1", strap_x - 210, y - 210, strap_x + 210, y + 210)
        draw.label("Metal5", net, strap_x, (spans[0][0] + spans[0][1]) // 2)

    # Bridge the latch rows' rails and clock lines over the clock column and the empty upper slot
    rails = {"DVDD": (0, latch.DVDD_RAIL_Y[0], PITCH, latch.DVDD_RAIL_Y[1]),
             "DVSS": (0, latch.DVSS_RAIL_Y[0], PITCH, latch.DVSS_RAIL_Y[1])}
    lines = {"CK": (0, latch.CK_LINE_Y[0], PITCH, latch.CK_LINE_Y[1]), "CKB": (0, latch.CKB_LINE_Y[0], PITCH, latch.CKB_LINE_Y[1])}
    gaps = [(origins[COLUMNS // 2 - 1] + PITCH, origins[COLUMNS // 2])]
    for row in ("lower", "upper"):
        base = bases[row, "latch"]
        for left, right in gaps + ([(origins[-1], origins[-1] + PITCH)] if row == "upper" else []):
            for name, rail in rails.items():
                for layer in ("Metal1", "Metal2"):
                    draw.box(layer, left, y_of(row, base, rail[1]), right, y_of(row, base, rail[3]))
            for name, line in lines.items():
                draw.box("Metal2", left, y_of(row, base, line[1]), right, y_of(row, base, line[3]))

    # Feed the latch rails through a via stack in every column from Metal4, which covers the block between
    # the bands: DVDD over the outer half of each latch row, DVSS from there across the steering rows.
    # The DVSS plane shields the latch inputs, gate lines and clock lines below it from the source
    # inputs on Metal5 and the buses on TopMetal1 above it.
    for row in ("lower", "upper"):
        base = bases[row, "latch"]
        for name, rail in rails.items():
            low, high = sorted((y_of(row, base, rail[1]), y_of(row, base, rail[3])))
            for left in origins:
                stack(left + TRACKS["supply"], (low + high) // 2, upto="Metal4", half_width=120)
            draw.label("Metal4", name, 300, (low + high) // 2)
            draw.label("Metal4", name, width - 300, (low + high) // 2)
    split = latch.HEIGHT // 2
    dvdd = [sorted((y_of(row, bases[row, "latch"], -STRIPE_MARGIN), y_of(row, bases[row, "latch"], split - PLANE_GAP // 2)))
            for row in ("lower", "upper")]
    for low, high in dvdd:
        draw.box("Metal4", 0, low, width, high)
    plane = db.Region(db.Box(0, dvdd[0][1] + PLANE_GAP, width, dvdd[1][0] - PLANE_GAP)) - holes
    top.shapes(layout.layer(*LAYERS["Metal4"])).insert(plane)

    # Run the clock driver's pads to the latch rows and its inputs to the top edge
    pads = {name: (clock_x + x, clock_y + y) for name, (x, y) in clock.PAD_CENTRES.items()}
    targets = {"CK": lines["CK"], "CKB": lines["CKB"], "DVDD": rails["DVDD"], "DVSS": rails["DVSS"]}
    for name, line in targets.items():
        x, y = pads[name]
        for dy in ((-420, 0, 420) if name.startswith("CK") else (-210, 210)):
            draw.via("Via2", x, y + dy)
        ends = [y_of(row, bases[row, "latch"], centre(line)) for row in ("lower", "upper")]
        for end in ends:
            stack(x, end)
        draw.vertical("Metal3", x, min(ends) - 240, max(ends) + 240, width=400)
    for name, port in (("CLK", "CLK"), ("HOLD", "FAULT"), ("PD", "PD"), ("CKD", "CKD")):
        x, y = pads[name]
        stack(x, y)
        draw.vertical("Metal3", x, y - 240, height)
        draw.label("Metal3", port, x, height - 200)

    # Join the steering rows' VBC lines and AVDD rails at each side, VBC along the bottom band and AVDD along the top
    for side, (vbc_x, avdd_x) in (("left", (900, 2100)), ("right", (width - 900, width - 2100))):
        edge = SIDE if side == "left" else origins[-1]
        rows = [("lower", bases["lower", "steer"]), ("upper", bases["upper", "steer"])]
        spans = []
        for row, base in rows:
            vbc_y = y_of(row, base, centre(steer.VBC_LINE))
            avdd_low, avdd_high = sorted((y_of(row, base, steer.AVDD_RAIL[1]), y_of(row, base, steer.AVDD_RAIL[3])))
            inward = 1 if side == "left" else -1
            draw.box("Metal2", vbc_x - inward * 200, y_of(row, base, steer.VBC_LINE[1]), edge, y_of(row, base, steer.VBC_LINE[3]))
            draw.box("Metal1", avdd_x - inward * 200, avdd_low, edge, avdd_high)
            stack(vbc_x, vbc_y)
            draw.via("Via1", avdd_x, (avdd_low + avdd_high) // 2)
            draw.box("Metal2", avdd_x - 200, avdd_low, avdd_x + 200, avdd_high)
            stack(avdd_x, (avdd_low + avdd_high) // 2)
            spans.append((vbc_y, (avdd_low + avdd_high) // 2))
        draw.vertical("Metal3", vbc_x, 500, max(span[0] for span in spans) + 240, width=STRAP)
        draw.vertical("Metal3", avdd_x, min(span[1] for span in spans) - 240, height - 500, width=STRAP)
        for x, y in ((vbc_x, 1000), (avdd_x, height - 1000)):
            for dy in (-250, 250):
                draw.via("Via3", x, y + dy)
    draw.box("Metal4", 400, 600, width - 400, 1400)
    draw.box("Metal4", 400, height - 1400, width - 400, height - 600)
    draw.vertical("Metal3", 900, 0, 1000, width=STRAP)
    draw.label("Metal3", "VBC", 900, 200)
    draw.label("Metal4", "AVDD", 1000, height - 1000)
    draw.label("Metal4", "AVDD", width - 1000, height - 1000)

    # Label the latch inputs on the top edge and the source inputs on the bottom edge
    for channel in placed:
        draw.label("Metal3", channel["data"], channel["pins"]["data"], height - 200)
        draw.label("Metal5", channel["source"], channel["pins"]["source"], 200)
    return top, placed, width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the switch array in csa's drain-port order.")
    parser.add_argument("--csa", default=str(DEFAULT_CSA))
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT))
    args = parser.parse_args(argv)

    load_kit()
    order = channel_order(args.csa)
    print(f"channel order from {args.csa}: {' '.join(order)}")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    _, placed, width, height = draw_block(layout, order)
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"wrote {output}: {len(placed)} channels, {width / 1000:.1f} x {height / 1000:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
