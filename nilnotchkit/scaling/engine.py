"""Element values, DR scaling and impedance factors"""

import math

from nilnotchkit.scaling.network import Network, ScalingError, band, peak, responses

R_LEVEL_OHM = 10e3
F_NOTCH_HZ = 10e6

# H(s) = (0.1 s^2 + 1)/(s^2 + s + 1): R = 1, C = 1 and C1 = 0.1
NORMALISED = Network(R1=1.0, R2=1.0, R3=1.0, R4=1.0, CA=1.0, CB=1.0, C1=0.1)

# At 0.25 in both factors the resistors' noise rises 6 dB, more than the 5.2 dB of DR
# that they leave at the worst corner at 1 and 1 (doc/noise.md). At 4 in both, the
# class-A floor of the four output stages alone comes to 1.5 mA of the 2 mA row.
FACTOR_RANGE = (0.25, 4.0)

# each OTA's feedback admittances and the admittances that carry its output onward
FEEDBACK = {"OA1": ("CA",), "OA2": ("CB", "R4")}
OUTGOING = {"OA1": ("R3",), "OA2": ("R2",)}

# the elements at each OTA's inverting input
INTEGRATOR = {"y1": ("R1", "R2", "CA"), "y2": ("R3", "R4", "CB", "C1")}


def check_factor(name, value):
    """Refuse an impedance factor that is not a number inside FACTOR_RANGE."""
    low, high = FACTOR_RANGE
    if isinstance(value, bool):
        raise ScalingError(f"{name} = {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ScalingError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ScalingError(f"{name} = {value!r} is not a finite number")
    if number <= 0:
        raise ScalingError(f"{name} = {number:g} must be above zero")
    if not low <= number <= high:
        raise ScalingError(f"{name} = {number:g} lies outside {low:g} to {high:g}")
    return number


def capacitor(r_level=R_LEVEL_OHM, f_notch=F_NOTCH_HZ):
    """C from the scaling review's equation (6), with C_N = R_N = 1."""
    return math.sqrt(10) / (2 * math.pi * f_notch) / r_level


def unscaled(r_level=R_LEVEL_OHM, f_notch=F_NOTCH_HZ):
    """Table 1's values before scaling: every R at the level, every C in proportion."""
    c = capacitor(r_level, f_notch)
    n = NORMALISED
    return Network(R1=n.R1 * r_level, R2=n.R2 * r_level, R3=n.R3 * r_level, R4=n.R4 * r_level,
                   CA=n.CA * c, CB=n.CB * c, C1=n.C1 * c)


def swings(net, freqs=None):
    """Peak |Vout| and |Vo1| for a unit input, with their frequencies."""
    freqs = band() if freqs is None else freqs
    vout, vo1 = responses(net, freqs)
    peak_vout, f_vout = peak(freqs, vout)
    peak_vo1, f_vo1 = peak(freqs, vo1)
    return {"peak_vout": peak_vout, "f_peak_vout_hz": f_vout,
            "peak_vo1": peak_vo1, "f_peak_vo1_hz": f_vo1}


def dr_scale(net, opamp, x):
    """The DR rule: an OTA's feedback and outgoing admittances times x."""
    names = FEEDBACK[opamp] + OUTGOING[opamp]
    return net.admittances_times(**{name: x for name in names})


def gain_scale(net, factor):
    """Multiply H(s) by a constant through the k0 and k2 paths, G1 and C1."""
    return net.admittances_times(R1=factor, C1=factor)


def impedance_scale(net, y1, y2):
    """Multiply every admittance at OA1's input by y1 and at OA2's by y2."""
    y1 = check_factor("y1", y1)
    y2 = check_factor("y2", y2)
    factors = {name: y1 for name in INTEGRATOR["y1"]}
    factors.update({name: y2 for name in INTEGRATOR["y2"]})
    return net.admittances_times(**factors)


def review_rule(net=None):
    """Table 1's route: the output's peak to full scale, then OA1's peak to the same.

    Scaling H(s) divides both swings alike, so one sweep gives x = peak_vo1 / peak_vout.
    Returns the scaled network and the factor x applied to OA1.
    """
    net = unscaled() if net is None else net
    peaks = swings(net)
    x = peaks["peak_vo1"] / peaks["peak_vout"]
    return dr_scale(gain_scale(net, 1 / peaks["peak_vout"]), "OA1", x), x


def design(y1=1.0, y2=1.0, net=None):
    """The project's values: the review's rule with the DC gain restored to unity.

    Raising G1 and C1 again by OA2's peak (second review, case 3) undoes the review's
    gain step, so only OA1's DR step remains: H(s) is the required one and both OTAs
    peak at 1.1015 times the input. Then y1 and y2 scale impedance.
    """
    net = unscaled() if net is None else net
    peaks = swings(net)
    x = peaks["peak_vo1"] / peaks["peak_vout"]
    return impedance_scale(dr_scale(net, "OA1", x), y1, y2), x
