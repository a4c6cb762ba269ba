"""Latch clock driver cell"""

import sys
from pathlib import Path

import klayout.db as db

REPOSITORY = Path(__file__).resolve().parents[1]

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "NWell": (31, 0), "pSD": (14, 0)}
PIN_TEXT = (10, 25)

WIDTH = 12400
HEIGHT = 32200

# Rail centres from bottom to top (DVSS, DVDD, DVSS, DVDD)
RAILS = {"R1": 600, "R2": 14450, "R3": 26100, "R4": 30750}
RAIL_HEIGHT = 600

# Row edges facing each routing channel, and the channel tracks
A_NMOS_TOP, A_PMOS_BOTTOM = 2700, 4700
B_PMOS_TOP, B_NMOS_BOTTOM = 19700, 22500
C_NMOS_TOP, C_PMOS_BOTTOM = 27700, 28500
A_TRACKS = [3100, 3500, 3900, 4300]
B_TRACKS = [20100, 20500, 20900, 21300, 21700, 22100]
C_TRACK = 28100

# Column starts
GAP = 290
A_START = 1400
B_START, B_REPEAT = 1300, 3900
C_START = 3700

STRAP_WIDTH = 640
DVSS_X = 600
DVDD_X = WIDTH - 600
RAIL_LEFT, RAIL_RIGHT = DVSS_X - STRAP_WIDTH // 2, DVDD_X + STRAP_WIDTH // 2
CLKI_X, CLKI_JOG_Y = 5100, 11000
LINE = 280
CLOCK_LINE = 400
TRACK = 220
VIA = 190
CONT = 160

# Metal2 pads as (left, bottom, right, top), each taking its Via2 at the centre
PADS = {
    "DVSS": (DVSS_X - 320, 12500, DVSS_X + 320, 13500),
    "CLK": (1200, 4100, 1600, 4500),
    "PD": (2500, 3450, 2800, 3950),
    "CK": (3960, 20350, 4360, 21850),
    "CKB": (7860, 20350, 8260, 21850),
    "HOLD": (8700, 4100, 9100, 4500),
    "CKD": (10090, 27800, 10450, 28400),
    "DVDD": (DVDD_X - 320, 22500, DVDD_X + 320, 23500),
}
PAD_CENTRES = {name: ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2) for name, box in PADS.items()}


class Device:
    """A placed PCell with its drawn strips and gates in cell coordinates."""

    def __init__(self, pcell, x, y):
        layout = pcell.layout()

        def boxes(name):
            index = layout.find_layer(*LAYERS[name])
            found = {(s.bbox().left, s.bbox().right) for s in pcell.shapes(index).each()} if index is not None else set()
            return sorted((x + left, x + right) for left, right in found)

        activ = pcell.bbox_per_layer(layout.find_layer(*LAYERS["Activ"]))
        self.left, self.right = x + activ.left, x + activ.right
        self.bottom, self.top = y + activ.bottom, y + activ.top
        self.strips = boxes("Metal1")
        self.gates = boxes("GatPoly")

    def strip_x(self, index):
        left, right = self.strips[index]
        return (left + right) // 2

    def gate_x(self, index=0):
        left, right = self.gates[index]
        return (left + right) // 2


def draw(layout, labels=False):
    cell = layout.create_cell("clock")
    pcells = {}

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(
            db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def square(layer, x, y, size):
        box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def place(kind, w, l, ng, x, bottom=None, top=None):
        key = (kind, w, l, ng)
        if key not in pcells:
            pcells[key] = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
            if pcells[key] is None:
                raise SystemExit(f"error: the kit's {kind} PCell could not be drawn")
        pcell = pcells[key]
        height = pcell.bbox_per_layer(layout.find_layer(*LAYERS["Activ"])).height()
        y = bottom if bottom is not None else top - height
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, y)))
        return Device(pcell, x, y)

    def to_rail(device, index, rail):
        left, right = device.strips[index]
        edge = RAILS[rail] + (RAIL_HEIGHT // 2 if RAILS[rail] < device.bottom else -RAIL_HEIGHT // 2)
        box("Metal1", left, edge, right, (device.bottom + device.top) // 2)

    def strip_vias(device, index):
        """Widen a strip for Via1 and return the lowest and highest via centre."""
        x = device.strip_x(index)
        span = device.top - device.bottom
        count = max(1, (span - 290) // 480 + 1)
        if count == 1:
            ys = [(device.bottom + device.top) // 20 * 10]
        else:
            first, last = device.bottom + 145, device.top - 145
            ys = [first + (last - first) * i // (count - 1) // 10 * 10 for i in range(count)]
        box("Metal1", x - 105, min(device.bottom, ys[0] - 225), x + 105, max(device.top, ys[-1] + 225))
        for y in ys:
            square("Via1", x, y, VIA)
        return ys[0], ys[-1]

    def line(x, low, high, width=LINE):
        box("Metal2", x - width // 2, low - 145, x + width // 2, high + 145)

    def via(x, y):
        square("Via1", x, y, VIA)

    def track(y, x1, x2):
        box("Metal1", min(x1, x2) - 150, y - TRACK // 2, max(x1, x2) + 150, y + TRACK // 2)

    def gate_poly(device, y, index=0):
        """Run a gate from its device to height y."""
        left, right = device.gates[index]
        box("GatPoly", left, y, right, device.top if y > device.top else device.bottom)

    def contacts(x, ys):
        box("GatPoly", x - 150, min(ys) - 150, x + 150, max(ys) + 150)
        for y in ys:
            square("Cont", x, y, CONT)

    def join(lower, upper, index):
        """Join two stacked strips with one Metal2 line and return its x."""
        low, _ = strip_vias(lower, index)
        _, high = strip_vias(upper, index)
        x = lower.strip_x(index)
        line(x, low, high)
        return x

    def shared_gate(lower, upper):
        for index in range(len(lower.gates)):
            left, right = lower.gates[index]
            box("GatPoly", left, lower.top, right, upper.bottom)

    # Place stage A (input inverter, PD sampler and NOR gate)
    t0, t1, t2, t3 = A_TRACKS
    columns = [("XMN", "0.84u", "1.26u", "0.13u"), ("XMGT", "0.42u", "0.42u", "0.13u"),
               ("XMGA", "0.42u", "0.62u", "0.13u"), ("XMGK", "0.15u", "0.15u", "1u"),
               ("XMGB", "0.42u", "0.62u", "0.13u"), ("XMG", "0.42u", "9u", "0.13u"),
               ("XMH", "0.42u", "9u", "0.13u"), ("XMI", "1.5u", "4.5u", "0.13u")]
    a = {}
    x = A_START
    for name, wn, wp, l in columns:
        a[name] = (place("nmos", wn, l, 1, x, top=A_NMOS_TOP), place("pmos", wp, l, 1, x, bottom=A_PMOS_BOTTOM))
        x = a[name][0].right + GAP

    # Tie sources to the rails
    for name in ["XMN", "XMGA", "XMGK", "XMGB", "XMG", "XMH", "XMI"]:
        to_rail(a[name][0], 0, "R1")
    for name in ["XMN", "XMGA", "XMGK", "XMGB", "XMG"]:
        to_rail(a[name][1], 0, "R2")

    # Share the inverter gates across the channel
    for name in ["XMN", "XMGA", "XMGK", "XMGB", "XMG", "XMH", "XMI"]:
        shared_gate(*a[name])

    # CLK
    n, p = a["XMN"]
    contacts(n.gate_x(), [t3])
    gate_poly(a["XMGT"][1], t3)
    contacts(a["XMGT"][1].gate_x(), [t3])
    x_clk = PAD_CENTRES["CLK"][0]
    track(t3, x_clk, a["XMGT"][1].gate_x())
    via(x_clk, t3)
    box("Metal2", *PADS["CLK"])

    # CLKN
    x = join(n, p, 1)
    via(x, t0)
    gate_poly(a["XMGT"][0], t0)
    contacts(a["XMGT"][0].gate_x(), [t0])
    contacts(a["XMI"][0].gate_x(), [t0])
    track(t0, x, a["XMI"][0].gate_x())

    # PD and PX through the sampler
    n, p = a["XMGT"]
    join(n, p, 0)
    box("Metal2", *PADS["PD"])
    x_px = join(n, p, 1)
    via(x_px, t1)
    contacts(a["XMGA"][0].gate_x(), [t1])
    x = join(*a["XMGK"], 1)
    via(x, t1)
    track(t1, x_px, x)

    # PXB
    x_pxb = join(*a["XMGA"], 1)
    via(x_pxb, t2)
    contacts(a["XMGK"][0].gate_x(), [t2])
    contacts(a["XMGB"][0].gate_x(), [t2])
    track(t2, x_pxb, a["XMGB"][0].gate_x())

    # PDL
    x = join(*a["XMGB"], 1)
    via(x, t3)
    contacts(a["XMG"][0].gate_x(), [t3])
    track(t3, x, a["XMG"][0].gate_x())

    # HOLD
    x_hold = PAD_CENTRES["HOLD"][0]
    contacts(a["XMH"][0].gate_x(), [t3])
    track(t3, x_hold, a["XMH"][0].gate_x())
    via(x_hold, t3)
    box("Metal2", *PADS["HOLD"])

    # Series PMOS stack DVDD, CLKG, CLKH, CLKI
    g, h, i = a["XMG"][1], a["XMH"][1], a["XMI"][1]
    box("Metal1", g.strips[1][0], g.bottom, h.strips[0][1], g.top)
    box("Metal1", h.strips[1][0], i.bottom, i.strips[0][1], i.top)

    # CLKI from the NOR gate, jogged over the PMOS stack to stage B
    x_clki = a["XMI"][0].strip_x(1)
    drains = []
    for name in ["XMG", "XMH", "XMI"]:
        low, _ = strip_vias(a[name][0], 1)
        x = a[name][0].strip_x(1)
        line(x, low, t1)
        via(x, t1)
        drains.append(x)
    track(t1, drains[0], drains[-1])
    strip_vias(a["XMI"][1], 1)
    line(x_clki, t1, CLKI_JOG_Y)
    box("Metal2", CLKI_X - LINE // 2, CLKI_JOG_Y - LINE // 2, x_clki + LINE // 2, CLKI_JOG_Y + LINE // 2)
    line(CLKI_X, CLKI_JOG_Y, B_TRACKS[4])
    via(CLKI_X, B_TRACKS[4])

    # Place stage B as two identical phase paths, each with one cross-coupled half
    s0, s1, s2, s3, s4, s5 = B_TRACKS
    b = {}
    for offset, (cross, phase, driver) in zip([0, B_REPEAT], [("XMX1", "XMC", "XMD1"), ("XMX2", "XMT", "XMD2")]):
        x = B_START + offset
        b[cross] = (place("pmos", "0.62u", "0.13u", 1, x, top=B_PMOS_TOP),
                    place("nmos", "0.42u", "0.13u", 1, x, bottom=B_NMOS_BOTTOM))
        b[phase] = (place("pmos", "2.25u", "0.13u", 1, x + 1100, top=B_PMOS_TOP),
                    place("nmos", "1.5u", "0.13u", 1, x + 1100, bottom=B_NMOS_BOTTOM))
        b[driver] = (place("pmos", "9u", "0.13u", 2, x + 2200, top=B_PMOS_TOP),
                     place("nmos", "6u", "0.13u", 2, x + 2200, bottom=B_NMOS_BOTTOM))
        for name in [cross, driver] + ([phase] if phase == "XMC" else []):
            p, n = b[name]
            for index in range(0, len(p.strips), 2):
                to_rail(p, index, "R2")
                to_rail(n, index, "R3")
            shared_gate(p, n)

        # Phase output into the line driver
        p, n = b[phase]
        x_phase = join(p, n, 1)
        via(x_phase, s1)
        driver_p, driver_n = b[driver]
        for index in range(2):
            contacts(driver_p.gate_x(index), [s1])
        contacts(b[cross][0].gate_x(), [s1, s2] if cross == "XMX2" else [s1, s3])
        track(s1, b[cross][0].gate_x(), driver_p.gate_x(1))

        # Carry CKB as far up as CK, which feeds stage C, so both drivers see the same wire
        low, _ = strip_vias(driver_p, 1)
        strip_vias(driver_n, 1)
        line(driver_p.strip_x(1), low, C_TRACK, CLOCK_LINE)
        box("Metal2", *PADS["CK" if driver == "XMD1" else "CKB"])

    # Cross-coupled pair, each drain back to the other path
    x = join(*b["XMX1"], 1)
    via(x, s2)
    track(s2, x, b["XMX2"][0].gate_x())
    x = join(*b["XMX2"], 1)
    via(x, s3)
    track(s3, b["XMX1"][0].gate_x(), x)

    # CLKI into the inverter and the always-on pass gate
    contacts(b["XMC"][0].gate_x(), [s4])
    p, n = b["XMT"]
    x = join(p, n, 0)
    via(x, s4)
    track(s4, b["XMC"][0].gate_x(), x)

    # Pass gate ties
    gate_poly(p, s0)
    contacts(p.gate_x(), [s0])
    track(s0, DVSS_X, p.gate_x())
    via(DVSS_X, s0)
    gate_poly(n, s5)
    contacts(n.gate_x(), [s5])
    track(s5, n.gate_x(), DVDD_X)
    via(DVDD_X, s5)

    # Place stage C (CKD delay chain and driver)
    c = {}
    x = C_START
    for name, wn, wp, l in [("XML1", "0.42u", "0.42u", "1u"), ("XML2", "0.42u", "0.42u", "1u"),
                            ("XML3", "0.42u", "0.42u", "1u"), ("XMK", "1u", "1.5u", "0.13u")]:
        c[name] = (place("nmos", wn, l, 1, x, top=C_NMOS_TOP), place("pmos", wp, l, 1, x, bottom=C_PMOS_BOTTOM))
        to_rail(c[name][0], 0, "R3")
        to_rail(c[name][1], 0, "R4")
        shared_gate(*c[name])
        x = c[name][0].right + GAP

    # CK into the chain, then L1, L2, L3 and CKD
    x_ck = b["XMD1"][0].strip_x(1)
    via(x_ck, C_TRACK)
    source = x_ck
    for name in ["XML1", "XML2", "XML3", "XMK"]:
        n, p = c[name]
        contacts(n.gate_x(), [C_TRACK])
        track(C_TRACK, source, n.gate_x())
        source = join(n, p, 1)
        if name != "XMK":
            via(source, C_TRACK)
    box("Metal2", *PADS["CKD"])

    # Check that the pads still sit on the lines they belong to
    lines = {"PD": a["XMGT"][0].strip_x(0), "CK": b["XMD1"][0].strip_x(1),
             "CKB": b["XMD2"][0].strip_x(1), "CKD": c["XMK"][0].strip_x(1)}
    for name, x in lines.items():
        if PAD_CENTRES[name][0] != x:
            raise SystemExit(f"error: the {name} pad is at x = {PAD_CENTRES[name][0]}, its line at {x}")

    # Rails with their taps
    wells = {"R2": [d[1] for d in a.values()] + [d[0] for d in b.values()],
             "R4": [d[1] for d in c.values()]}
    for rail, y in RAILS.items():
        if rail in wells:
            devices = wells[rail]
            left = min(d.left for d in devices) - 310
            right = max(d.right for d in devices) + 310
            bottom = min(d.bottom for d in devices) - 310
            top = max(max(d.top for d in devices) + 310, y + 450)
            box("NWell", left, bottom, right, top)
            box("Activ", left + 300, y - 150, right - 300, y + 150)
            tap_left, tap_right = left + 300, right - 300
            box("Metal1", tap_left - 100, y - RAIL_HEIGHT // 2, RAIL_RIGHT, y + RAIL_HEIGHT // 2)
        else:
            tap_left, tap_right = 450, WIDTH - 450
            box("Activ", tap_left, y - 150, tap_right, y + 150)
            box("pSD", tap_left - 100, y - 250, tap_right + 100, y + 250)
            box("Metal1", RAIL_LEFT, y - RAIL_HEIGHT // 2, RAIL_RIGHT, y + RAIL_HEIGHT // 2)
        for x in range(tap_left + 120, tap_right - 280, 400):
            box("Cont", x, y - 80, x + CONT, y + 80)

    # Cover each PMOS row with one pSD
    for row in [[d[1] for d in a.values()], [d[0] for d in b.values()], [d[1] for d in c.values()]]:
        box("pSD", min(d.left for d in row) - 180, min(d.bottom for d in row) - 300,
            max(d.right for d in row) + 180, max(d.top for d in row) + 300)

    # Join the rails of each supply with a Metal2 strap, which also holds its pad
    for x, rails in [(DVSS_X, ["R1", "R3"]), (DVDD_X, ["R2", "R4"])]:
        low, high = RAILS[rails[0]], RAILS[rails[1]]
        box("Metal2", x - STRAP_WIDTH // 2, low - 250, x + STRAP_WIDTH // 2, high + 250)
        for rail in rails:
            via(x - 205, RAILS[rail])
            via(x + 205, RAILS[rail])

    # Label the ports for standalone LVS
    if labels:
        for name, (x, y) in PAD_CENTRES.items():
            cell.shapes(layout.layer(*PIN_TEXT)).insert(db.Text(name, db.Trans(x, y)))
    return cell


def main():
    sys.path.insert(0, str(REPOSITORY / "layout"))
    from csa import load_kit
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = draw(layout, labels=True)
    output = REPOSITORY / "build" / "cells" / "clock.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    cell.write(str(output))
    box = cell.bbox()
    print(f"wrote {output.relative_to(REPOSITORY)}: clock {WIDTH} x {HEIGHT} nm, drawn {box}")


if __name__ == "__main__":
    main()
