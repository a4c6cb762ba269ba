"""Odd inputs: trim codes at both ends, IREF 20% off, either supply absent, IOUTP open or shorted"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ampexcite import measure, trim  # noqa: E402
from benches import generate, post, transfer  # noqa: E402
from benches.session import BenchError, condition_of  # noqa: E402

IREF = 16e-6
TRIM_ENDS = [(0, trim.UNARY_NOMINAL), (63, trim.UNARY_NOMINAL), (trim.GAIN_NOMINAL, 0), (trim.GAIN_NOMINAL, 31)]
SUPPLIES = ["i(vavdd)", "i(vdvdd)"]

# IOUTP faults without the protection acting: the latches hold the code on their inputs.
# A bench resistor from IOUTP to AVDD stands open until the short to AVDD.
OUTPUT_FAULTS = [("IOUTP open", 1e9, 1e15), ("IOUTP shorted to AVSS", 1e-3, 1e15), ("IOUTP shorted to AVDD", 1e9, 1e-3)]
SHORT = "Rshort ioutp avdd 1e15"


def switch_oxide(values):
    """Largest gate-source and gate-drain voltage of any LV switch at one operating point."""
    waves = {name: np.atleast_1d(value) for name, value in values.items()}
    return float(post.oxide_voltages(waves, Path("operating point"))[1][0])


def partition_lsb(points):
    """DNL at the first unary step, from codes 15 and 16 against the end points."""
    step = (points[1023] - points[0]) / 1023
    return (points[16] - points[15]) / step - 1


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = condition_of(header)

    def writer(nodesets, loads):
        deck = transfer.write_deck(folder / f"die{loads}.sp", header, netlist, 1.0, nodesets)
        text = deck.read_text()
        if not text.endswith(".end\n"):
            raise BenchError(f"{deck.name} does not end in .end")
        deck.write_text(text[:-len(".end\n")] + SHORT + "\n.end\n")
        return deck

    die = transfer.Die(writer, folder)
    try:
        die.set_condition(**corner)
        die.operate(511)
        die.guess()

        # trim codes at both ends of their ranges
        for gain, unary in TRIM_ENDS:
            die.set_trims(gain, unary)
            points = {code: die.operate(code)["i(vmeter)"] for code in (0, 15, 16, 1023)}
            print(f"TRIM_G {gain}, TRIM_U {unary}: full scale {points[1023] * 1e6:.2f} uA, "
                  f"DNL at code 16 {partition_lsb(points):+.3f} LSB", flush=True)
        die.set_trims(trim.GAIN_NOMINAL, trim.UNARY_NOMINAL)

        # IREF 20% low and high, trims nominal
        for scale in (0.8, 1.2):
            die.session.run([f"alter iref dc={IREF * scale:g}"])
            die.known.clear()
            points = {code: die.operate(code, transfer.margin_vectors()) for code in transfer.MARGIN_CODES}
            worst = transfer.margins(points)
            headroom = min(worst[name][0] for name in ("unit", "cascode", "reference"))
            print(f"IREF {IREF * scale * 1e6:.1f} uA: full scale {points[1023]['i(vmeter)'] * 1e6:.2f} uA, "
                  f"headroom {headroom:.3f} V, off switch {worst['off_switch'][0]:.3f} V", flush=True)
        die.session.run([f"alter iref dc={IREF:g}"])
        die.known.clear()

        # IOUTP open or shorted at both ends of the code, the latches holding the code
        vectors = generate.switch_vectors() + ["v(fault_in)"]
        for name, load, short in OUTPUT_FAULTS:
            die.session.run([f"alter rload {load:g}", f"alter rshort {short:g}"])
            die.known.clear()
            for code in (0, 1023):
                values = die.operate(code, vectors)
                print(f"{name}, code {code}: IOUTP {values['v(ioutp)']:.3f} V, IOUTN {values['v(ioutn)']:.3f} V, "
                      f"LV switch oxide {switch_oxide(values):.3f} V, FAULT_IN {values['v(fault_in)']:.2f} V", flush=True)
        die.session.run([f"alter rload {generate.LOAD_OHMS:g}", "alter rshort 1e15"])
        die.known.clear()
    finally:
        die.close()
    total = die.operating_points

    # either supply absent while the other is up; IREF comes from an AVDD-referenced source, so it goes with AVDD
    for name, vdd, dvdd, reference in (("AVDD absent", 0.0, corner["dvdd"], 0.0), ("DVDD absent", corner["vdd"], 0.0, IREF)):
        die = transfer.Die(writer, folder)
        try:
            die.session.run([f"alter iref dc={reference:g}"])
            die.set_condition(corner["temp"], vdd, dvdd)
            for code in (1023, 0):
                values = die.operate(code, SUPPLIES)
                print(f"{name}, code {code}: IOUTP {values['i(vmeter)'] * 1e6:.3f} uA, AVDD draws {-values['i(vavdd)'] * 1e6:.3f} uA, "
                      f"DVDD draws {-values['i(vdvdd)'] * 1e6:.3f} uA", flush=True)
        finally:
            die.close()
        total += die.operating_points
    print(f"odd_input_points = {total}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, trim.TrimError, measure.MeasureError, KeyError, OSError) as error:
        print(f"odd inputs bench failed: {error}", file=sys.stderr)
        sys.exit(1)
