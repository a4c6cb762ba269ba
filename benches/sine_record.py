"""One period of a 10 kHz sine on the transistors, played in segments and stitched"""

import concurrent.futures
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ampexcite import measure  # noqa: E402
from benches import generate, post, transfer  # noqa: E402
from benches.session import FAILURES  # noqa: E402

SAMPLES = 320
SEGMENTS = 8
LEAD = 4
HARMONICS = range(2, 11)
SPECTRUM_FILE = "sine_record_spectrum.csv"


class RecordError(RuntimeError):
    """A segment that did not run, or a record that cannot be read."""


def codes(samples=SAMPLES):
    """A full-scale sine of one period, a code a sample."""
    return [round(511.5 + 511.5 * math.sin(2 * math.pi * index / samples)) for index in range(samples)]


def segment_indices(segment, samples=SAMPLES, segments=SEGMENTS, lead=LEAD):
    """Sample indices that a segment plays: its own share, after lead samples of the share before it."""
    share = samples // segments
    return [(segment * share - lead + index) % samples for index in range(share + lead)]


def segment_deck(path, header, netlist, levels, played):
    """A whole-circuit deck that plays the codes from the first rising edge."""
    harness = [line.replace("$ROOT", str(ROOT)) for line in generate.harness() if not line.startswith(".include")]
    stop = generate.falling(len(played)) + 10e-9
    lines = ["* ampexcite sine record segment", header.rstrip(), f".include {netlist}",
             *(f".include {ROOT / level}" for level in levels), *harness,
             *generate.supplies(), *generate.clock_source(), *generate.reset_source(release=generate.FIRST_EDGE / 2),
             *generate.data_sources(played, first=0), "",
             ".options klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 2n {generate.seconds(stop)} 0 40n", "wrdata segment_output.txt v(ioutp)", "quit", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def held_samples(folder, count):
    """Output current at the end of each cycle's settled window."""
    time, current = post.output_current(folder, "segment_output.txt")
    early, late = post.SAMPLE_WINDOW
    ends = [generate.falling(index + 1) for index in range(count)]
    return [measure.window_mean(time, current, end - early, end - late) for end in ends]


def stitch(segments, samples=SAMPLES, lead=LEAD):
    """The record from each segment's samples after its lead."""
    record = [None] * samples
    for segment, values in enumerate(segments):
        for index, value in zip(segment_indices(segment, samples, len(segments), lead)[lead:], values[lead:]):
            record[index] = value
    if any(value is None for value in record):
        raise RecordError("the segments do not cover every sample of the record")
    return np.array(record)


def harmonics_dbc(record, harmonics=HARMONICS):
    """Each harmonic of a one-period record in dB below the fundamental."""
    spectrum = np.abs(np.fft.rfft(record - np.mean(record)))
    if spectrum[1] <= 0:
        raise RecordError("the record holds no fundamental")
    return {order: 20 * math.log10(max(spectrum[order], 1e-30) / spectrum[1]) for order in harmonics}


def run_segment(folder, header, netlist, levels, segment):
    work = folder / f"segment{segment}"
    work.mkdir(exist_ok=True)
    played = [codes()[index] for index in segment_indices(segment)]
    deck = segment_deck(work / "segment.sp", header, netlist, levels, played)
    print(f"segment {segment}: samples {segment_indices(segment)[LEAD]} to {segment_indices(segment)[-1]}", flush=True)
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    failures = [line for line in (work / "run.log").read_text().splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or failures:
        raise RecordError(f"segment {segment} failed ({failures[0] if failures else 'exit ' + str(result.returncode)}), "
                          f"see {work / 'run.log'}")
    return held_samples(work, len(played))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    levels = transfer.use_netlist(netlist)
    workers = int(os.environ.get("SINE_RECORD_CORES", SEGMENTS))
    print(f"sine record: {SAMPLES} samples in {SEGMENTS} segments on {workers} cores", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        segments = list(pool.map(lambda segment: run_segment(folder, header, netlist, levels, segment), range(SEGMENTS)))
    record = stitch(segments)

    # Compare with the same codes held ideally, scaled to the record's full scale
    ideal_codes = np.array(codes(), dtype=float)
    gain = np.polyfit(ideal_codes, record, 1)[0]
    ideal = ideal_codes * gain
    measured, held = harmonics_dbc(record), harmonics_dbc(ideal)
    residue = np.abs(np.fft.rfft(record - ideal - np.mean(record - ideal)))
    fundamental = np.abs(np.fft.rfft(record - np.mean(record)))[1]
    with open(folder / SPECTRUM_FILE, "w") as table:
        table.write("bin,transistors_dbfs,ideal_dbfs\n")
        full = np.abs(np.fft.rfft(ideal - np.mean(ideal)))[1]
        for index, (value, reference) in enumerate(zip(np.abs(np.fft.rfft(record - np.mean(record))),
                                                       np.abs(np.fft.rfft(ideal - np.mean(ideal))))):
            table.write(f"{index},{20 * math.log10(max(value, 1e-30) / full):.3f},"
                        f"{20 * math.log10(max(reference, 1e-30) / full):.3f}\n")
    for order in HARMONICS:
        print(f"h{order}_dbc = {measured[order]:.2f}")
        print(f"h{order}_ideal_dbc = {held[order]:.2f}")
    print(f"harmonic_difference_db = {max(abs(measured[order] - held[order]) for order in HARMONICS):.2f}")
    for order in (2, 3):
        print(f"error_h{order}_dbc = {20 * math.log10(max(residue[order], 1e-30) / fundamental):.2f}")
    print(f"record_high_ua = {record.max() * 1e6:.3f}")
    print(f"record_low_ua = {record.min() * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, post.PostError, measure.MeasureError, transfer.BenchError, OSError) as failure:
        print(f"sine record failed: {failure}", file=sys.stderr)
        sys.exit(1)
