"""Biquad network with ideal OTAs"""

import math
from dataclasses import dataclass, fields, replace

import numpy as np

# full scale at the input: 0.8 Vpp differential
FULL_SCALE_V = 0.4
LOAD_OHM = 5e3
LOAD_F = 2e-12
BAND_HZ = 20e6
STEP_HZ = 100.0

RESISTORS = ("R1", "R2", "R3", "R4")
CAPACITORS = ("CA", "CB", "C1")


class ScalingError(ValueError):
    pass


@dataclass(frozen=True)
class Network:
    """Element values of one half, in ohm and farad, named as in Table 1."""

    R1: float
    R2: float
    R3: float
    R4: float
    CA: float
    CB: float
    C1: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ScalingError(f"{item.name} = {value!r} must be a positive number")

    def admittances_times(self, **factors):
        """Multiply the named elements' admittances: R is divided, C multiplied."""
        values = {}
        for name, factor in factors.items():
            value = getattr(self, name)
            values[name] = value / factor if name in RESISTORS else value * factor
        return replace(self, **values)


def band(step=STEP_HZ, top=BAND_HZ):
    """Frequencies from DC to the top of the band, evenly spaced."""
    return np.arange(0.0, top + step / 2, step)


def responses(net, freqs):
    """Vout/Vin and Vo1/Vin, both differential, at each frequency."""
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    g1, g2, g3, g4 = (1 / net.R1, 1 / net.R2, 1 / net.R3, 1 / net.R4)
    denominator = s * s * net.CA * net.CB + s * net.CA * g4 + g2 * g3
    vout = -(g1 * g3 + s * s * net.C1 * net.CA) / denominator
    vo1 = -(s * (g1 * net.CB - g2 * net.C1) + g1 * g4) / denominator
    return vout, vo1


def dc_gain(net):
    """H(0) with its sign: the one crossing on R3 makes the biquad inverting."""
    return -net.R2 / net.R1


def f_notch(net):
    return math.sqrt(1 / (net.R1 * net.R3 * net.C1 * net.CA)) / (2 * math.pi)


def f0(net):
    return math.sqrt(1 / (net.R2 * net.R3 * net.CA * net.CB)) / (2 * math.pi)


def q(net):
    return 2 * math.pi * f0(net) * net.CB * net.R4


def peak(freqs, values):
    """The largest magnitude and the frequency where it lies."""
    freqs = np.asarray(freqs, dtype=float)
    magnitudes = np.abs(np.asarray(values))
    if magnitudes.size == 0 or magnitudes.shape != freqs.shape:
        raise ScalingError("a peak needs as many values as frequencies, and at least one")
    if not np.all(np.isfinite(magnitudes)):
        raise ScalingError("a response holds a value that is not finite")
    index = int(np.argmax(magnitudes))
    return float(magnitudes[index]), float(freqs[index])


def f3db(net, freqs=None):
    """First frequency where |H| falls 3 dB below its DC value."""
    freqs = band() if freqs is None else np.asarray(freqs, dtype=float)
    vout, _ = responses(net, freqs)
    relative = np.abs(vout) / abs(dc_gain(net))
    below = np.nonzero(relative < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ScalingError("the response does not cross 3 dB below DC inside the sweep")
    k = below[0]

    # interpolate between the two points either side of the crossing
    level = 1 / math.sqrt(2)
    fraction = (relative[k - 1] - level) / (relative[k - 1] - relative[k])
    return float(freqs[k - 1] + fraction * (freqs[k] - freqs[k - 1]))


def output_currents(net, freqs, amplitude=FULL_SCALE_V):
    """Current per side out of OA1, OA2's network and OA2 with the stated load.

    Each OTA drives elements whose far ends sit at a virtual ground (or, for the load,
    at a copy of VOCM), so the current is the side's voltage times their admittance.
    """
    freqs = np.asarray(freqs, dtype=float)
    s = 2j * np.pi * freqs
    vout, vo1 = responses(net, freqs)
    side = amplitude / 2
    oa1 = side * vo1 * (1 / net.R3 + s * net.CA)
    oa2_network = side * vout * (1 / net.R2 + 1 / net.R4 + s * net.CB)
    oa2 = oa2_network + side * vout * (1 / LOAD_OHM + s * LOAD_F)
    return np.abs(oa1), np.abs(oa2_network), np.abs(oa2)
