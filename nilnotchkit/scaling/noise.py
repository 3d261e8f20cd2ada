"""Resistor noise of the notch: equations (7) and (8), the exact closed loop and the DR"""

import functools
import math
import warnings
from pathlib import Path

import numpy as np

from nilnotchkit import sim
from nilnotchkit.scaling import passives, studynet
from nilnotchkit.scaling.network import FULL_SCALE_V, ScalingError, f3db

BOLTZMANN = 1.380649e-23
ZERO_C_K = 273.15
TEMP_C = 27.0
F_LOW_HZ = 1e3
# a full-scale sine of 0.4 V peak differential carries 0.08 V^2
FULL_SCALE_POWER_V2 = FULL_SCALE_V ** 2 / 2
# (7)+(8) and ngspice .noise must agree within this share, as a power ratio
PROOF_BOUND = 0.2
# the scaling review, section Design Examples: "around -84 dB" at the -3 dB edge
REVIEW_DB = -84.0
# a lin sweep ends exactly on the edge; dec steps would stop short of it
SPICE_POINTS = 10000
SPECTRUM_FILE = "spectrum.txt"
SPECTRUM_COLUMNS = ("frequency", "inoise_spectrum")
ELEMENTS = ("R1", "R2", "R3", "R4", "CA", "CB", "C1")
PARTS = ("eq7", "eq8", "exact_r1r2", "exact_r3r4")

# One half of the biquad for lcapy, with ideal OTAs (gain A, taken to infinity). The
# crossed R3 of the differential circuit is an ideal inverter here.
_HALF = """
R1 in a
R2 out a
CA a o1
E1 o1 0 opamp 0 a A
Ei o1i 0 o1 0 -1
R3 o1i b
C1 in b
CB b out
R4 b out
E2 out 0 opamp 0 b A
"""


def _numpy(expression, names):
    """An lcapy expression as a numpy function of the named symbols."""
    import sympy

    body = expression.sympy
    by_name = {symbol.name: symbol for symbol in body.free_symbols}
    unknown = set(by_name) - set(names)
    if unknown:
        raise ScalingError(f"the expression {expression} holds unknown symbols {sorted(unknown)}")
    return sympy.lambdify([by_name.get(name, sympy.Symbol(name)) for name in names], body, "numpy")


@functools.cache
def expressions():
    """Equations (7) and (8) and the closed loop, written in lcapy, as numpy functions.

    h, z1 and z2 take (s, R1 ... C1): the output for a unit input, and for a unit
    current into OA1's and OA2's inverting inputs. The noise currents take
    (R1 ... C1, kB, T) in A^2/Hz; eq7 is in V^2/Hz.
    """
    import lcapy

    def output(source):
        circuit = lcapy.Circuit(_HALF + source)
        return circuit.out.V(lcapy.s).limit("A", lcapy.oo)

    args = ("s",) + ELEMENTS
    constants = ELEMENTS + ("kB", "T")
    return {
        "h": _numpy(output("Vin in 0 s 1\n"), args),
        "z1": _numpy(output("Vin in 0 s 0\nI1 0 a s 1\n"), args),
        "z2": _numpy(output("Vin in 0 s 0\nI2 0 b s 1\n"), args),
        # equation (7): R1's and R2's noise currents, referred to the input through R1
        "eq7": _numpy(lcapy.expr("4 * kB * T * (1/R1 + 1/R2) * R1**2"), constants),
        # equation (8) is R3's and R4's noise current times |z8|^2, over |H|^2
        "i_r3r4": _numpy(lcapy.expr("4 * kB * T * (1/R3 + 1/R4)"), constants),
        "z8": _numpy(lcapy.expr("R4 / (1 + s * CB * R4)"), args),
        # the exact loop takes R1's and R2's noise current through z1
        "i_r1r2": _numpy(lcapy.expr("4 * kB * T * (1/R1 + 1/R2)"), constants),
    }


def _kelvin(temp_c):
    kelvin = float(temp_c) + ZERO_C_K
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ScalingError(f"a temperature of {temp_c!r} C is not above absolute zero")
    return kelvin


def densities(net, freqs, temp_c=TEMP_C):
    """Input-referred noise density of one half in V^2/Hz, by part, at each frequency.

    eq7 and eq8 are the review's equations; exact_r1r2 and exact_r3r4 are the same noise
    currents through the whole closed loop, referred to the input by the same H(s).
    """
    f = expressions()
    freqs = np.asarray(freqs, dtype=float)
    s = 2j * np.pi * freqs
    values = [getattr(net, name) for name in ELEMENTS]
    constants = values + [BOLTZMANN, _kelvin(temp_c)]
    gain = np.abs(f["h"](s, *values)) ** 2
    if np.any(gain == 0):
        raise ScalingError("H(s) is zero at a frequency of the band, so no noise can be referred to the input")
    i12, i34 = f["i_r1r2"](*constants), f["i_r3r4"](*constants)
    result = {
        "eq7": np.full_like(freqs, f["eq7"](*constants)),
        "eq8": i34 * np.abs(f["z8"](s, *values)) ** 2 / gain,
        "exact_r1r2": i12 * np.abs(f["z1"](s, *values)) ** 2 / gain,
        "exact_r3r4": i34 * np.abs(f["z2"](s, *values)) ** 2 / gain,
    }
    for name, value in result.items():
        if not np.all(np.isfinite(value)):
            raise ScalingError(f"the {name} density is not finite in the band")
    return result


def integrate(net, temp_c=TEMP_C, edge_hz=None, f_low=F_LOW_HZ):
    """Each part's density integrated from f_low to the -3 dB edge, in V^2, one half."""
    from scipy import integrate as quadrature

    edge = f3db(net) if edge_hz is None else float(edge_hz)
    if not f_low < edge:
        raise ScalingError(f"the band from {f_low:g} Hz to {edge:g} Hz is empty")
    result = {}
    for part in PARTS:
        def density(freq, part=part):
            return float(densities(net, [freq], temp_c)[part][0])
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            try:
                value, error = quadrature.quad(density, f_low, edge, epsrel=1e-10, limit=400)
            except Warning as warning:
                raise ScalingError(f"the integral of {part} did not converge: {warning}") from None
        if not value > 0 or error > 1e-6 * value:
            raise ScalingError(f"the integral of {part} is {value:g} V^2 within {error:g}, not settled")
        result[part] = value
    result["eq7_eq8"] = result["eq7"] + result["eq8"]
    result["exact"] = result["exact_r1r2"] + result["exact_r3r4"]
    result["edge_hz"] = edge
    return result


def db(power_v2):
    if not isinstance(power_v2, (int, float)) or not math.isfinite(power_v2) or power_v2 <= 0:
        raise ScalingError(f"a noise power of {power_v2!r} V^2 has no level in dB")
    return 10 * math.log10(power_v2)


def dr_db(half_v2):
    """Differential DR: full-scale power over the noise of both halves."""
    return db(FULL_SCALE_POWER_V2) - db(2 * half_v2)


def proof_holds(ratio, bound=PROOF_BOUND):
    """ngspice over (7)+(8), as a power ratio, within the bound either side of 1."""
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 0:
        raise ScalingError(f"the proof's ratio {ratio!r} is not a positive number")
    return abs(ratio - 1) <= bound


def worst(values):
    """The corner with the least DR, from a name-to-dB dict."""
    return passives.extremes(values)[0]


# ---- the second simulation: ngspice .noise ---------------------------------

def spice_netlist(net, edge_hz, temp_c=TEMP_C, points=SPICE_POINTS, differential=False):
    """The study netlist with noisy resistors and ideal OTAs, for .noise to the edge."""
    if differential:
        # E sources split the one input source, since .noise takes a single source
        body = ("vd d 0 dc 0 ac 1\neinp inp 0 d 0 0.5\neinn inn 0 d 0 -0.5\n\n"
                + studynet.differential(net))
        output = "v(outp,outn) vd"
        title = "both halves, input vd split by ideal sources into inp and inn"
    else:
        body = "vin in 0 dc 0 ac 1\n\n" + studynet.half(net)
        output = "v(out) vin"
        title = "one half"
    return f"""* ideal-OTA notch biquad for .noise, {title}
* written by nilnotchkit.scaling.noise; the OTAs are ideal controlled sources and
* only the resistors are noisy
.temp {temp_c:g}
{body}
.control
set wr_singlescale
set wr_vecnames
noise {output} lin {points} {F_LOW_HZ:g} {edge_hz:.9g}
setplot noise1
let points = length(frequency)
print points
wrdata {SPECTRUM_FILE} inoise_spectrum
setplot noise2
print inoise_total
.endc
.end
"""


def read_spectrum(folder, edge_hz, points=SPICE_POINTS):
    """The input-referred total and spectrum that a .noise run left in its folder.

    ngspice prints inoise_total in V rms and writes the spectrum in V/sqrt(Hz); both come
    back squared, as V^2 and V^2/Hz.
    """
    folder = Path(folder)
    figures = sim.read_figures(folder / "run.log", ["points", "inoise_total"])
    data = sim.read_table(folder / SPECTRUM_FILE, SPECTRUM_COLUMNS)
    if int(figures["points"]) != points or len(data) != points:
        raise sim.SimError(f"{folder}: .noise gave {int(figures['points'])} points and the spectrum "
                           f"{len(data)} rows, not {points}")
    freqs = data[:, 0]
    if np.any(np.diff(freqs) <= 0):
        raise sim.SimError(f"{folder / SPECTRUM_FILE}: the frequencies do not rise")
    if not (math.isclose(freqs[0], F_LOW_HZ, rel_tol=1e-6) and math.isclose(freqs[-1], edge_hz, rel_tol=1e-6)):
        raise sim.SimError(f"{folder / SPECTRUM_FILE}: the sweep runs from {freqs[0]:g} to {freqs[-1]:g} Hz, "
                           f"not from {F_LOW_HZ:g} to {edge_hz:g} Hz")
    if figures["inoise_total"] <= 0:
        raise sim.SimError(f"{folder}: inoise_total is {figures['inoise_total']:g}")
    return {"total_v2": figures["inoise_total"] ** 2, "freqs": freqs, "density_v2": data[:, 1] ** 2}


def run_spice(net, folder, temp_c=TEMP_C, edge_hz=None, differential=False, points=SPICE_POINTS):
    """Input-referred resistor noise from ngspice .noise, to the -3 dB edge."""
    edge = f3db(net) if edge_hz is None else float(edge_hz)
    sim.run(spice_netlist(net, edge, temp_c, points, differential), folder)
    return read_spectrum(folder, edge, points)
