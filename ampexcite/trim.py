"""Production trim of partition and gain"""

import dataclasses
from typing import Protocol

import numpy as np

TARGET_FULL_SCALE = 1.023e-3
GAIN_NOMINAL, GAIN_STEP, GAIN_CODES = 32, 0.0025, 64
UNARY_NOMINAL, UNARY_STEP, UNARY_CODES = 16, 0.005, 32
BINARY_BITS, UNARY_SOURCES = 4, 63
ROUNDS = 3


class TrimError(RuntimeError):
    """The tester gave readings that no trim code can be picked from."""


class Tester(Protocol):
    """What the procedure needs of a tester: static trim pins and the DC output at a list of codes."""

    def set_trims(self, gain: int, unary: int) -> None: ...

    def measure(self, codes: list) -> dict: ...


@dataclasses.dataclass
class TrimResult:
    gain: int
    unary: int
    partition_step_lsb: float
    full_scale: float
    measurements: int


def boundary_codes():
    """Codes on both sides of every unary step, and the binary span."""
    period = 1 << BINARY_BITS
    codes = [0, period - 1]
    for source in range(1, UNARY_SOURCES + 1):
        codes += [source * period - 1, source * period]
    return sorted(set(codes))


def _read(readings, codes):
    missing = [code for code in codes if code not in readings]
    if missing:
        raise TrimError(f"the tester gave no reading at codes {missing[:5]}")
    values = np.array([readings[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise TrimError("the tester gave a reading that is not a finite number")
    return values


def unary_ratio(readings):
    """Mean unary source over sixteen binary LSBs, from the boundary codes."""
    period = 1 << BINARY_BITS
    zero, span = _read(readings, [0, period - 1])
    binary_lsb = (span - zero) / (period - 1)
    if binary_lsb <= 0:
        raise TrimError("the binary partition gives no current")
    below = _read(readings, [source * period - 1 for source in range(1, UNARY_SOURCES + 1)])
    above = _read(readings, [source * period for source in range(1, UNARY_SOURCES + 1)])
    unary = np.mean(above - below) + (period - 1) * binary_lsb
    return float(unary / (period * binary_lsb)), float(np.mean(above - below) / binary_lsb - 1)


def _clamp(code, codes):
    return int(min(max(code, 0), codes - 1))


def run(tester, log=print):
    """Pick TRIM_U so that a unary source equals sixteen binary LSBs, then TRIM_G for the full scale."""
    gain, unary, count = GAIN_NOMINAL, UNARY_NOMINAL, 0

    # measure the untrimmed partition
    tester.set_trims(gain, unary)
    readings = tester.measure(boundary_codes())
    count += 1
    ratio, untrimmed_step = unary_ratio(readings)
    log(f"untrimmed: unary/binary ratio {ratio:.5f}, partition step {untrimmed_step:+.3f} LSB")

    # pick the partition trim, then confirm it on the part
    for _ in range(ROUNDS):
        scale = 1 + (unary - UNARY_NOMINAL) * UNARY_STEP
        chosen = _clamp(round(UNARY_NOMINAL + (scale / ratio - 1) / UNARY_STEP), UNARY_CODES)
        if chosen == unary:
            break
        unary = chosen
        tester.set_trims(gain, unary)
        readings = tester.measure(boundary_codes())
        count += 1
        ratio, step = unary_ratio(readings)
        log(f"TRIM_U {unary}: ratio {ratio:.5f}, partition step {step:+.3f} LSB")

    # pick the gain trim for full scale at code 1023
    full_scale = _read(readings, [1023])[0] if 1023 in readings else _read(tester.measure([1023]), [1023])[0]
    for _ in range(ROUNDS):
        if full_scale <= 0:
            raise TrimError("no full-scale current")
        scale = 1 + (gain - GAIN_NOMINAL) * GAIN_STEP
        chosen = _clamp(round(GAIN_NOMINAL + (scale * TARGET_FULL_SCALE / full_scale - 1) / GAIN_STEP), GAIN_CODES)
        if chosen == gain:
            break
        gain = chosen
        tester.set_trims(gain, unary)
        full_scale = _read(tester.measure([1023]), [1023])[0]
        count += 1
        log(f"TRIM_G {gain}: full scale {full_scale * 1e6:.3f} uA")

    return TrimResult(gain, unary, untrimmed_step, float(full_scale), count)
