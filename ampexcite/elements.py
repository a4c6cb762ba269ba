"""DAC transfer from the currents of its channels"""

import dataclasses

import numpy as np

UNARY_SOURCES, BINARY_BITS = 63, 4
LOAD = 500.0
FIXED_POINT_ROUNDS = 8


class ElementError(ValueError):
    """Channel readings that no transfer can be built from."""


@dataclasses.dataclass
class Channel:
    """Current that one channel delivers, linear in the voltage of the output that it is steered into."""

    current: float
    conductance: float = 0.0
    volts: float = 0.0

    def at(self, volts):
        return self.current + self.conductance * (volts - self.volts)

    @classmethod
    def fit(cls, points):
        """A channel through (volts, amps) readings; one voltage alone gives no conductance."""
        data = np.asarray(points, dtype=float)
        if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
            raise ElementError("a channel needs readings of volts and amps")
        volts, amps = data[:, 0], data[:, 1]
        if np.ptp(volts) < 1e-3:
            return cls(float(np.mean(amps)), 0.0, float(np.mean(volts)))
        slope, offset = np.polyfit(volts, amps, 1)
        centre = float(np.mean(volts))
        return cls(float(offset + slope * centre), float(slope), centre)


def switched_on(code):
    """Unary sources and binary bits that a code steers to IOUTP."""
    if not 0 <= code < 1 << 10:
        raise ElementError(f"code {code} is outside 0 to 1023")
    unary = code >> BINARY_BITS
    return [source < unary for source in range(UNARY_SOURCES)] + [bool(code >> bit & 1) for bit in range(BINARY_BITS)]


def transfer(channels, leakage=0.0, load=LOAD, codes=range(1024)):
    """Output current at each code into a resistive load, each channel taken at the output voltage it sets."""
    if len(channels) != UNARY_SOURCES + BINARY_BITS:
        raise ElementError(f"expected {UNARY_SOURCES + BINARY_BITS} channels, got {len(channels)}")
    result = []
    for code in codes:
        on = [channel for channel, state in zip(channels, switched_on(code)) if state]
        current = leakage + sum(channel.current for channel in on)
        for _ in range(FIXED_POINT_ROUNDS):
            current = leakage + sum(channel.at(load * current) for channel in on)
        result.append(current)
    return np.array(result)
