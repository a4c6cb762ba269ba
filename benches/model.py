"""Model bench: block runs of one die, the trim procedure and a 10 kHz spectrum on the model"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ampexcite import measure, model, trim  # noqa: E402
from benches.die_blocks import Blocks  # noqa: E402
from benches.session import TRIM_CONDITION, BenchError, condition_of  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = condition_of(header)
    print(f"model at {os.environ.get('SIGNOFF_CORNER')}, mismatch sample {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)

    blocks = Blocks(folder, header, netlist)
    try:
        # take the die and its trim steps at the production condition
        blocks.set_condition(**TRIM_CONDITION)
        steps = blocks.trim_steps()
        production = blocks.die()
        print("trim steps per bit, unary partition: gain " + " ".join(f"{value:+.5f}" for value in steps.gain_unary)
              + ", partition " + " ".join(f"{value:+.5f}" for value in steps.unary_unary), flush=True)

        # trim the model die as the tester trims silicon
        result = trim.run(model.ModelTester(production, steps), log=lambda line: print(f"model {line}", flush=True))
        print(f"model trim codes TRIM_G {result.gain}, TRIM_U {result.unary}", flush=True)

        # take the die at the corner with the codes held, and its noise
        blocks.set_condition(**corner)
        blocks.set_trims(result.gain, result.unary)
        die = blocks.die()
        noise = blocks.noise()
        print(f"{blocks.operating_points} operating points on the blocks", flush=True)
    finally:
        blocks.close()

    transfer = die.transfer()
    dnl, inl = measure.linearity(transfer)
    with open(folder / "model_transfer.csv", "w") as table:
        table.write("code,current_ua\n")
        table.writelines(f"{code},{value * 1e6:.6f}\n" for code, value in enumerate(transfer))
    result_spectrum = model.spectrum(transfer, noise)
    print(f"sine of {model.SINE_CYCLES} cycles in {model.RECORD} samples at {model.SAMPLE_RATE / 1e6:g} MS/s "
          f"({model.SINE_CYCLES * model.SAMPLE_RATE / model.RECORD / 1e3:.3f} kHz); harmonics "
          f"{model.EXCLUDED_HARMONICS.start} to {model.EXCLUDED_HARMONICS.stop - 1} and their aliases left out of the noise")
    print("noise: estimate from .noise at the operating point of full scale; ngspice has no periodic noise analysis")
    print(f"trim_g = {result.gain}")
    print(f"trim_u = {result.unary}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"full_scale_ua = {transfer[1023] * 1e6:.3f}")
    print(f"noise_na = {noise.rms() * 1e9:.2f}")
    print(f"snr_db = {result_spectrum.snr_db:.2f}")
    print(f"sfdr_dbc = {result_spectrum.sfdr_dbc:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, trim.TrimError, measure.MeasureError, model.ModelError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
