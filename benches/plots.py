"""Datasheet curves from the run folders of one signoff run"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ampexcite import model  # noqa: E402
from benches import die_blocks, generate, post  # noqa: E402

SIZE = (6.0, 3.2)


def read_columns(path, names):
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"{path}: empty")
    return [np.array([float(row[name]) for row in rows]) for name in names]


def worst_sample(folder, figure):
    """The run folder whose command.log prints the largest figure."""
    found = []
    for log in folder.glob("*_sample_*/command.log"):
        for line in log.read_text().splitlines():
            if line.startswith(f"{figure} = "):
                found.append((float(line.split("=")[1]), log.parent))
    if not found:
        raise SystemExit(f"{folder}: no sample printed {figure}")
    return max(found)


def linearity(runs, out):
    value, folder = worst_sample(runs / "transfer", "inl_lsb")
    code, dnl, inl = read_columns(folder / "transfer.csv", ["code", "dnl_lsb", "inl_lsb"])
    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    axes[0].plot(code, dnl, linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(code, inl, linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"{folder.name}: largest |INL| {value:.3f} LSB, after trim")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "linearity.png", dpi=110)
    print(f"linearity.png from {folder}")


def spectrum(runs, out, sample):
    folder = runs / "model" / sample
    _, current = read_columns(folder / "model_transfer.csv", ["code", "current_ua"])
    noise = die_blocks.read_noise((folder / "noise.txt").read_text())
    transfer = current * 1e-6
    output = transfer[model.sine_codes()]
    bins = np.fft.rfft(output - output.mean()) / model.RECORD
    frequency = np.arange(bins.size) * model.SAMPLE_RATE / model.RECORD
    power = 2 * np.abs(bins) ** 2 * np.sinc(frequency / model.SAMPLE_RATE) ** 2
    band = (frequency >= model.BAND[0]) & (frequency <= model.BAND[1])
    power[band] += noise.at(frequency[band]) * model.SAMPLE_RATE / model.RECORD
    result = model.spectrum(transfer, noise)
    level = 10 * np.log10(np.maximum(power[1:], 1e-30) / power[model.SINE_CYCLES])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency[1:], level, linewidth=0.5)
    axis.axvspan(*model.BAND, alpha=0.1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBc, per bin of 12.2 Hz")
    axis.set_ylim(-160, 5)
    axis.set_title(f"model, {sample}: SNR {result.snr_db:.1f} dB (20 Hz to 20 kHz), SFDR {result.sfdr_dbc:.1f} dBc", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png", dpi=110)
    print(f"spectrum.png from {folder}")


def step(runs, out, corner):
    folder = runs / "step" / corner
    waves = post.read_waveforms(folder / "step_output.txt")
    time = post.column(waves, "time", folder / "step_output.txt")
    current = post.column(waves, "v(ioutp)", folder / "step_output.txt") / generate.LOAD_OHMS
    carry = post.read_waveforms(folder / "step_carry.txt")
    carry_time = post.column(carry, "time", folder / "step_carry.txt")
    carry_current = post.column(carry, "v(ioutp)", folder / "step_carry.txt") / generate.LOAD_OHMS
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]))
    start, end = post.step_window("rise")
    start -= 20e-9
    shown = (time >= start) & (time <= start + 200e-9)
    axes[0].plot((time[shown] - start) * 1e9, current[shown] * 1e6, linewidth=0.8)
    axes[0].set_title("0 to 1023")
    axes[0].set_ylabel("IOUTP (uA)")
    start, end = post.step_window("carry")
    start -= 20e-9
    shown = (carry_time >= start) & (carry_time <= start + 200e-9)
    axes[1].plot((carry_time[shown] - start) * 1e9, carry_current[shown] * 1e6, linewidth=0.8)
    axes[1].set_title("511 to 512")
    for axis in axes:
        axis.set_xlabel("time from 20 ns before the latches open (ns)")
        axis.grid(alpha=0.3)
    figure.suptitle(f"step bench at {corner}, extracted unit array and switch array")
    figure.tight_layout()
    figure.savefig(out / "step.png", dpi=110)
    print(f"step.png from {folder}")


def sine_record(folder, out):
    """The 320-sample record on the transistors beside the same codes held ideally."""
    table = folder / "sine_record_spectrum.csv"
    bins, transistors, ideal = read_columns(table, ["bin", "transistors_dbfs", "ideal_dbfs"])
    shown = (bins >= 1) & (bins <= 40)
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]), sharey=True)
    for axis, level, title in ((axes[0], transistors, "transistors, both drawn blocks extracted"), (axes[1], ideal, "the same codes held ideally")):
        axis.vlines(bins[shown] * 10, -160, level[shown], linewidth=1.2)
        axis.set_xlabel("frequency (kHz)")
        axis.set_title(title, fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dBc")
    axes[0].set_ylim(-140, 5)
    figure.suptitle("one period of a full-scale 10 kHz sine, 320 samples at tt")
    figure.tight_layout()
    figure.savefig(out / "sine_record.png", dpi=110)
    print(f"sine_record.png from {table}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a signoff run's folders.")
    parser.add_argument("runs", type=Path, help="the run's spec folder, for example build/signoff/ampexcite/spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--model-sample", default="tt_sample_1")
    parser.add_argument("--step-corner", default="tt")
    parser.add_argument("--sine-record", type=Path, help="the sine record's run folder, for example build/sine_record/spec/sine_record/tt")
    args = parser.parse_args(argv)
    if args.sine_record:
        sine_record(args.sine_record, args.out)
    linearity(args.runs, args.out)
    spectrum(args.runs, args.out, args.model_sample)
    step(args.runs, args.out, args.step_corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
