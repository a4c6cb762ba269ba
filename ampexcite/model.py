"""Model of mismatch, trim and noise"""

import dataclasses

import numpy as np

from ampexcite import elements, measure, trim

UNARY_SOURCES, BINARY_BITS = elements.UNARY_SOURCES, elements.BINARY_BITS
LOAD_OHMS, LOAD_FARADS = 500.0, 10e-12
GAIN_BITS, UNARY_BITS = 6, 5

SAMPLE_RATE = 3.2e6
RECORD = 1 << 18
SINE_CYCLES = 821
BAND = (20.0, 20e3)
EXCLUDED_HARMONICS = range(2, 11)


class ModelError(ValueError):
    """Parameters that no die can be built from."""


def _currents(values, count, name):
    array = np.asarray(values, dtype=float)
    if array.shape != (count,) or not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: expected {count} finite values")
    return array


def _bits(code, width):
    return np.array([code >> bit & 1 for bit in range(width)], dtype=float)


@dataclasses.dataclass
class TrimSteps:
    """Relative change of the unary and binary partitions for each trim bit set, against the nominal codes."""

    gain_unary: np.ndarray
    gain_binary: np.ndarray
    unary_unary: np.ndarray
    unary_binary: np.ndarray

    def __post_init__(self):
        for name, width in (("gain_unary", GAIN_BITS), ("gain_binary", GAIN_BITS),
                            ("unary_unary", UNARY_BITS), ("unary_binary", UNARY_BITS)):
            setattr(self, name, _currents(getattr(self, name), width, name))

    def scales(self, gain, unary):
        """Scale of the unary and of the binary partition at trim codes (gain, unary), against nominal."""
        if not 0 <= gain < 1 << GAIN_BITS or not 0 <= unary < 1 << UNARY_BITS:
            raise ModelError(f"trim codes {gain}, {unary} out of range")
        gain_bits = _bits(gain, GAIN_BITS) - _bits(trim.GAIN_NOMINAL, GAIN_BITS)
        unary_bits = _bits(unary, UNARY_BITS) - _bits(trim.UNARY_NOMINAL, UNARY_BITS)
        scale_unary = (1 + gain_bits @ self.gain_unary) * (1 + unary_bits @ self.unary_unary)
        scale_binary = (1 + gain_bits @ self.gain_binary) * (1 + unary_bits @ self.unary_binary)
        return float(scale_unary), float(scale_binary)


@dataclasses.dataclass
class Die:
    """Source currents of one die at output voltage `volts`, with each channel's output conductance.

    A channel steered to IOUTP delivers I(V) = current + conductance * (volts - V), so at a code
    whose channels are on, the output into the load R is

        I_out = sum(current + conductance * volts) / (1 + R * sum(conductance))
    """

    unary: np.ndarray
    binary: np.ndarray
    conductance: np.ndarray
    volts: float
    load: float = LOAD_OHMS

    def __post_init__(self):
        self.unary = _currents(self.unary, UNARY_SOURCES, "unary currents")
        self.binary = _currents(self.binary, BINARY_BITS, "binary currents")
        self.conductance = _currents(self.conductance, UNARY_SOURCES + BINARY_BITS, "conductances")
        if np.any(self.unary <= 0) or np.any(self.binary <= 0):
            raise ModelError("every source must deliver current")

    def scaled(self, unary_scale, binary_scale):
        """The same die with each partition's currents and conductances scaled."""
        scale = np.r_[np.full(UNARY_SOURCES, unary_scale), np.full(BINARY_BITS, binary_scale)]
        return Die(self.unary * unary_scale, self.binary * binary_scale, self.conductance * scale, self.volts, self.load)

    def source(self, index, volts):
        """Current of one source (unary 0 to 62, then binary bits) into an output at volts."""
        return float(np.r_[self.unary, self.binary][index] + self.conductance[index] * (self.volts - volts))

    def transfer(self, codes=range(1024)):
        """Output current into the load at each code."""
        sources = np.r_[self.unary, self.binary] + self.conductance * self.volts
        result = []
        for code in codes:
            on = np.array(elements.switched_on(int(code)))
            result.append(sources[on].sum() / (1 + self.load * self.conductance[on].sum()))
        return np.array(result)


class ModelTester:
    """The production tester of trim.run on a model die: trim codes set the partitions' scales."""

    def __init__(self, die, steps):
        self.die, self.steps = die, steps
        self.trims = (trim.GAIN_NOMINAL, trim.UNARY_NOMINAL)

    def set_trims(self, gain, unary):
        self.steps.scales(gain, unary)
        self.trims = (gain, unary)

    def measure(self, codes):
        codes = sorted(set(int(code) for code in codes))
        return dict(zip(codes, self.die.scaled(*self.steps.scales(*self.trims)).transfer(codes)))


def sine_codes(samples=RECORD, cycles=SINE_CYCLES):
    """Codes of a full-scale sine of a whole number of cycles in the record."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.clip(np.round(511.5 + 511.5 * np.sin(phase)), 0, 1023).astype(int)


def harmonic_bins(samples=RECORD, cycles=SINE_CYCLES, harmonics=EXCLUDED_HARMONICS):
    """Bins of the harmonics, folded into the first Nyquist zone with their aliases."""
    bins = set()
    for order in harmonics:
        alias = order * cycles % samples
        bins.add(min(alias, samples - alias))
    return sorted(bins)


@dataclasses.dataclass
class NoiseDensity:
    """Output current noise density in A^2/Hz at a list of frequencies.

    It is an estimate from .noise at the DC operating point of full scale, because ngspice has no
    periodic noise analysis for the clocked circuit."""

    frequencies: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        self.frequencies = np.asarray(self.frequencies, dtype=float)
        self.density = np.asarray(self.density, dtype=float)
        if (self.frequencies.ndim != 1 or self.frequencies.size < 2 or self.density.shape != self.frequencies.shape
                or np.any(np.diff(self.frequencies) <= 0) or self.frequencies[0] <= 0
                or not np.all(np.isfinite(self.density)) or np.any(self.density < 0)):
            raise ModelError("noise density: needs rising positive frequencies and finite densities of zero or more")

    def at(self, frequencies):
        """Density between the simulated points, interpolated on log scales."""
        frequencies = np.asarray(frequencies, dtype=float)
        if np.any(frequencies < self.frequencies[0] * (1 - 1e-9)) or np.any(frequencies > self.frequencies[-1] * (1 + 1e-9)):
            raise ModelError("noise density: asked outside the simulated frequencies")
        floor = np.maximum(self.density, 1e-300)
        return np.exp(np.interp(np.log(frequencies), np.log(self.frequencies), np.log(floor)))

    def rms(self, low=BAND[0], high=BAND[1], points=2000):
        """RMS current in the band, in A."""
        grid = np.geomspace(low, high, points)
        return float(np.sqrt(np.trapezoid(self.at(grid), grid)))


@dataclasses.dataclass
class Spectrum:
    snr_db: float
    sfdr_dbc: float
    signal_rms: float
    noise_rms: float
    analog_noise_rms: float


def spectrum(transfer, noise=None, samples=RECORD, cycles=SINE_CYCLES, rate=SAMPLE_RATE):
    """SNR in the band and SFDR to half the sample rate of a coherently sampled full-scale sine.

    The held output's spectrum is the sampled one times sinc(f / rate). Bins hold mean-square current.
    The analog noise adds its density times the bin width to each bin in the band. The harmonics of
    EXCLUDED_HARMONICS and their aliases are left out of the SNR's noise."""
    transfer = np.asarray(transfer, dtype=float)
    if transfer.shape != (1024,) or not np.all(np.isfinite(transfer)):
        raise ModelError("spectrum: needs the output at all 1024 codes")
    if np.gcd(cycles, samples) != 1:
        raise ModelError("spectrum: the sine must have a number of cycles prime to the record")
    output = transfer[sine_codes(samples, cycles)]
    bins = np.fft.rfft(output - output.mean()) / samples
    power = 2 * np.abs(bins) ** 2
    frequency = np.arange(power.size) * rate / samples
    power *= np.sinc(frequency / rate) ** 2
    power[0] = 0.0

    width = rate / samples
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    analog = np.zeros_like(power)
    if noise is not None:
        analog[band] = noise.at(frequency[band]) * width

    signal = power[cycles]
    excluded = np.zeros(power.size, dtype=bool)
    excluded[[cycles, *harmonic_bins(samples, cycles)]] = True
    noise_power = (power + analog)[band & ~excluded].sum()
    spurs = power.copy()
    spurs[cycles] = 0.0
    return Spectrum(snr_db=float(10 * np.log10(signal / noise_power)),
                    sfdr_dbc=float(10 * np.log10(signal / spurs.max())),
                    signal_rms=float(np.sqrt(signal)), noise_rms=float(np.sqrt(noise_power)),
                    analog_noise_rms=float(np.sqrt(analog[band & ~excluded].sum())))


def inl(die):
    """Largest |end-point INL| of a die, and the INL at every code."""
    _, values = measure.linearity(die.transfer())
    return float(np.max(np.abs(values))), values
