"""Yield record: transistor dies of a transfer run against model dies drawn from their unit sigma"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ampexcite import measure, model, sequence, trim  # noqa: E402

UNARY, BINARY = 63, 4
DNL_LIMIT, INL_LIMIT = 0.5, 1.0
FIGURES = ("dnl_lsb", "inl_lsb")


class RecordError(RuntimeError):
    """A run folder that the record cannot read."""


def read_sample(folder):
    """Figures of one transfer run and the die's source currents from its block runs."""
    log = folder / "command.log"
    table = folder / "sources.csv"
    if not log.exists() or not table.exists():
        raise RecordError(f"{folder}: no command.log or sources.csv")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)$", log.read_text())
        if len(found) != 1:
            raise RecordError(f"{folder}: {len(found)} lines of {name}, not one")
        figures[name] = float(found[0])
    with open(table) as rows:
        records = list(csv.DictReader(rows))
    if len(records) != UNARY + BINARY:
        raise RecordError(f"{table}: {len(records)} sources, not {UNARY + BINARY}")
    try:
        currents = np.array([float(row["current_a"]) for row in records])
        conductances = np.array([float(row["conductance_s"]) for row in records])
        volts = float(records[0]["volts"])
    except (KeyError, ValueError) as error:
        raise RecordError(f"{table}: unreadable ({error})") from None
    return figures, currents, conductances, volts


def unit_spread(dies):
    """Relative sigma of a unary source about its die's mean, and each binary bit's mean and sigma against it."""
    unary = np.array([currents[:UNARY] for currents in dies])
    binary = np.array([currents[UNARY:] for currents in dies])
    mean = unary.mean(axis=1, keepdims=True)
    unary_error = unary / mean - 1
    weights = np.array([1 << bit for bit in range(BINARY)]) / 16
    binary_error = binary / (mean * weights) - 1
    return float(unary_error.std(ddof=1)), binary_error.mean(axis=0), binary_error.std(axis=0, ddof=1)


def design_steps():
    """Trim steps of the design, each bit its weight in steps of 0.25% (gain) and 0.5% (partition)."""
    weights = lambda width: np.array([1 << bit for bit in range(width)], dtype=float)
    return model.TrimSteps(trim.GAIN_STEP * weights(6), trim.GAIN_STEP * weights(6),
                           trim.UNARY_STEP * weights(5), np.zeros(5))


def gradient_errors(rng, count):
    """Relative unary source errors of the drawn order under the sequence's gradients, at a random angle a die."""
    grid = sequence.Grid()
    gradients = sequence.GradientModel(grid)
    chosen, _ = sequence.default_placement(grid)
    x, y, r2 = gradients.source_moments(chosen.orders)
    angles = rng.uniform(0, 2 * math.pi, count)[:, None]
    return gradients.linear * (np.cos(angles) * x + np.sin(angles) * y) + gradients.quadratic * (r2 - r2.mean())


def model_dies(rng, count, sigma, binary_mean, binary_sigma, conductance, volts, gradients=None):
    """Dies of 16 uA sources and binary bits with the run's spreads."""
    weights = np.array([1 << bit for bit in range(BINARY)]) * 1e-6
    for index in range(count):
        unary = 16e-6 * (1 + sigma * rng.standard_normal(UNARY))
        if gradients is not None:
            unary *= 1 + gradients[index]
        binary = weights * (1 + binary_mean + binary_sigma * rng.standard_normal(BINARY))
        yield model.Die(unary, binary, conductance, volts)


def linearity_after_trim(die, steps):
    result = trim.run(model.ModelTester(die, steps), log=lambda line: None)
    trimmed = die.scaled(*steps.scales(result.gain, result.unary))
    dnl, inl = measure.linearity(trimmed.transfer())
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def summary(values):
    values = np.asarray(values)
    return f"mean {values.mean():.4f}, sigma {values.std(ddof=1):.4f}, largest {values.max():.4f} LSB"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the DNL and INL of transfer runs with model dies drawn from their spread.")
    parser.add_argument("runs", type=Path, help="folder of the transfer bench's run folders (CORNER_sample_N)")
    parser.add_argument("--dies", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    folders = sorted(args.runs.glob("*_sample_*"))
    if len(folders) < 2:
        raise RecordError(f"{args.runs}: fewer than two sample folders")
    samples = [read_sample(folder) for folder in folders]
    print(f"{len(samples)} transistor dies read from {args.runs}", flush=True)
    sigma, binary_mean, binary_sigma = unit_spread([currents for _, currents, _, _ in samples])
    conductance = np.median([conductances for _, _, conductances, _ in samples], axis=0)
    volts = float(np.median([volts for _, _, _, volts in samples]))
    print(f"unary source sigma {sigma * 100:.3f}%; binary bits against 1/16 of a unary source: mean "
          + " ".join(f"{value * 100:+.2f}%" for value in binary_mean) + ", sigma "
          + " ".join(f"{value * 100:.2f}%" for value in binary_sigma), flush=True)

    rng = np.random.default_rng(args.seed)
    steps = design_steps()
    gradients = gradient_errors(rng, args.dies)
    print(f"drawing {args.dies} model dies, seed {args.seed}, with and without the sequence's gradients", flush=True)
    plain = [linearity_after_trim(die, steps) for die in model_dies(rng, args.dies, sigma, binary_mean, binary_sigma, conductance, volts)]
    graded = [linearity_after_trim(die, steps)
              for die in model_dies(rng, args.dies, sigma, binary_mean, binary_sigma, conductance, volts, gradients)]

    for index, name in enumerate(("DNL", "INL")):
        print(f"{name} transistors ({len(samples)} dies): {summary([figures[FIGURES[index]] for figures, _, _, _ in samples])}")
        print(f"{name} model ({args.dies} dies): {summary([row[index] for row in plain])}")
        print(f"{name} model with gradients ({args.dies} dies): {summary([row[index] for row in graded])}")
    for label, rows in (("model", plain), ("model with gradients", graded)):
        passed = sum(dnl <= DNL_LIMIT and inl <= INL_LIMIT for dnl, inl in rows)
        print(f"yield of the {label} against DNL {DNL_LIMIT} and INL {INL_LIMIT} LSB: {passed} of {len(rows)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, model.ModelError, trim.TrimError, measure.MeasureError, OSError) as error:
        print(f"yield record failed: {error}", file=sys.stderr)
        sys.exit(1)
