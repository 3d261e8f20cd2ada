"""Short and long forms of the slow decks"""

import math
from dataclasses import dataclass

# how far each figure of a short form may lie from the long form's, in the figure's unit
TOLERANCES = {
    "thd": {"thd_db": 0.5},
    "enable": {name: 0.01 for name in (
        "t_settle_us", "t_settle_unloaded_us", "t_settle_sleep_us", "t_settle_sleep_unloaded_us",
        "t_settle_ramp_us", "t_settle_ramp_unloaded_us")},
    "notch": {"depth_db": 0.2, "passband_err_db": 0.1, "f_notch_mhz": 0.02, "dc_gain_db": 0.01},
}


class FormError(ValueError):
    pass


@dataclass(frozen=True)
class Difference:
    figure: str
    short: float
    long: float
    tolerance: float

    @property
    def apart(self):
        return abs(self.short - self.long)

    @property
    def held(self):
        return self.apart <= self.tolerance


def tolerances(kind):
    try:
        return TOLERANCES[kind]
    except KeyError:
        raise FormError(f"no short form is defined for {kind!r}") from None


def _value(figures, name, form):
    if name not in figures:
        raise FormError(f"the {form} form printed no {name}")
    value = figures[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FormError(f"the {form} form's {name} is {value!r}, not a number")
    return float(value)


def compare(kind, short, long):
    """Each figure of the kind's short form against the long form's, in the tolerance's order."""
    return [Difference(name, _value(short, name, "short"), _value(long, name, "long"), tolerance)
            for name, tolerance in tolerances(kind).items()]


def misses(kind, short, long):
    """The figures whose short form lies outside its tolerance of the long form."""
    return [difference for difference in compare(kind, short, long) if not difference.held]
