"""Notch depth of the ideal-OTA study netlist with element errors"""

import math
import re
import subprocess
from pathlib import Path

from nilnotchkit.scaling import network, studynet

SEARCH_POINTS = 401
SEARCH_PASSES = 4
TIMEOUT_S = 120


class ZeroError(RuntimeError):
    pass


def edited(net, errors):
    """The differential study netlist with each named element scaled by (1 + error)."""
    text = studynet.differential(net)
    for name, error in errors.items():
        pattern = re.compile(rf"^({re.escape(name)} \S+ \S+ )(\S+)$", re.M)
        if not pattern.search(text):
            raise ZeroError(f"the study netlist has no element {name}")
        text = pattern.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * (1 + error):.12g}", text)
    return text


def _deck(text, low, high):
    return f"""* notch zeros of the ideal-OTA study netlist
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
{text}
.control
ac lin 1 10 10
let h0 = abs(v(outp) - v(outn))
ac lin {SEARCH_POINTS} {low:.12g} {high:.12g}
let h = abs(v(outp) - v(outn))
let k = 0
let least = 1e30
let f_least = 0
while k < length(h)
  if h[k] < least
    let least = h[k]
    let f_least = real(frequency[k])
  end
  let k = k + 1
end
let h0 = ac1.h0
print h0 least f_least
.endc
.end
"""


def _read(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.M)
    if not match:
        raise ZeroError(f"ngspice printed no {name}")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise ZeroError(f"ngspice printed {name} = {value}")
    return value


def notch(net, errors, folder):
    """Frequency and depth of the response's minimum, found by narrowing sweeps.

    Returns (f_hz, depth_db): depth is the 10 Hz gain over the least gain.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = edited(net, errors)
    centre = network.f_notch(net)
    low, high = 0.7 * centre, 1.3 * centre
    for _ in range(SEARCH_PASSES):
        deck = folder / "zeros.sp"
        deck.write_text(_deck(text, low, high))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                cwd=folder, timeout=TIMEOUT_S)
        if result.returncode != 0:
            raise ZeroError(f"ngspice exited with {result.returncode} on {deck}")
        h0, least, f_least = (_read(result.stdout, name) for name in ("h0", "least", "f_least"))
        step = (high - low) / (SEARCH_POINTS - 1)
        if f_least <= low + step / 2 or f_least >= high - step / 2:
            raise ZeroError(f"the least gain lies on the sweep's edge at {f_least:g} Hz")
        low, high = f_least - 2 * step, f_least + 2 * step
    if least <= 0:
        raise ZeroError("the least gain is not positive")
    return f_least, 20 * math.log10(h0 / least)


def hand_shift(net, errors):
    """f_notch of the hand formula 1 / (2 pi sqrt(R1 R3 C1 CA)) with the same errors on
    both halves, as a ratio to the unerred f_notch."""
    factor = 1.0
    for name in ("R1", "R3", "C1", "CA"):
        both = {errors.get(f"{name.lower()}p", 0.0), errors.get(f"{name.lower()}n", 0.0)}
        if len(both) != 1:
            raise ZeroError(f"{name} differs between the halves; the hand formula takes one value")
        factor *= 1 + both.pop()
    return factor ** -0.5


def second_order_step_db(ratio):
    """Depth lost when a mismatch between the halves grows by ratio, if the residual at
    the zeros grows with its square."""
    return 40 * math.log10(ratio)
