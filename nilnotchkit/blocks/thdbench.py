"""The thd bench decks"""

from dataclasses import dataclass
from pathlib import Path

from nilnotchkit import sim

ROOT = Path(__file__).resolve().parents[2]

FULL_SCALE_V = 0.4
FLOOR_V = 0.1
MAX_STEP_S = 2e-9

# The class-AB sinks' gate bias settles through RK and CK, about 1.3 us at ss_hot, so
# the short form settles for three of those and the long form for six. At ss_hot and
# rhigh_clow_hot the settling time moves no figure by more than 0.06 dB from 2 to 8 us.
SETTLE_S = {"short": 4e-6, "long": 8e-6}
LONG_PERIODS = 8


@dataclass(frozen=True)
class Case:
    name: str
    tone_hz: float
    scale: float
    cm_v: float
    short_periods: int
    about: str
    row: str

    @property
    def amplitude_v(self):
        return self.scale * FULL_SCALE_V / 2


# the decks that rows read, then the spare ones above full scale that make doc and
# make corners print
CASES = (
    Case("thd", 1e6, 1.0, 0.0, 1, "a full-scale 1 MHz sine", "thd"),
    Case("thd_3mhz", 3e6, 1.0, 0.0, 1, "a full-scale 3 MHz sine", "thd_peak"),
    Case("thd_cm_low", 1e6, 1.0, -0.05, 1, "a full-scale 1 MHz sine with the input common mode 50 mV below VOCM",
         "thd_cm_low"),
    Case("thd_cm_high", 1e6, 1.0, 0.05, 1, "a full-scale 1 MHz sine with the input common mode 50 mV above VOCM",
         "thd_cm_high"),
    # one period at 3.5 MHz reads 0.53 dB from the long form at ss_hot, two read 0.35 dB
    Case("thd_3p5mhz", 3.5e6, 1.0, 0.0, 2, "a full-scale 3.5 MHz sine", "thd_edge"),
    Case("thd_1p2", 1e6, 1.2, 0.0, 1, "a 1 MHz sine at 1.2 times full scale", ""),
    Case("thd_1p4", 1e6, 1.4, 0.0, 1, "a 1 MHz sine at 1.4 times full scale", ""),
    Case("thd_3mhz_1p2", 3e6, 1.2, 0.0, 1, "a 3 MHz sine at 1.2 times full scale", ""),
)
FIGURES = ("thd_db", "h1_v")


class ThdBenchError(ValueError):
    pass


def case(name):
    for entry in CASES:
        if entry.name == name:
            return entry
    raise ThdBenchError(f"no thd case is named {name!r}")


def row_cases():
    return [entry for entry in CASES if entry.row]


def spare_cases():
    return [entry for entry in CASES if not entry.row]


def deck(entry):
    """One notch, one tone and one amplitude, in its short and its long form."""
    short_us = SETTLE_S["short"] * 1e6
    long_us = SETTLE_S["long"] * 1e6
    tone = f"{entry.tone_hz / 1e6:g}meg"
    lines = [
        f"* {entry.name}: harmonic distortion of cell notch for {entry.about}",
        "* Written by nilnotchkit.blocks.thdbench; rebuild it with `make benches`, never by hand.",
        "*",
        "* The transient starts from the PD-low operating point. THD is the root sum of",
        "* harmonics 2 to 9 over the fundamental of v(outp) - v(outn), in dB, from a DFT over",
        "* whole periods after the settling time, on a grid that puts a whole number of",
        f"* steps of at most {MAX_STEP_S * 1e9:g} ns in each period. A fundamental below "
        f"{FLOOR_V:g} V peak is no",
        "* filter output, so it voids the run.",
        "*",
        "* The form comes from the shell variable bench_form, which signoff's [vars] entry",
        f"* bench_form sets in .spiceinit: short settles {short_us:g} us and takes "
        f"{entry.short_periods} period{'s' if entry.short_periods > 1 else ''},",
        f"* long settles {long_us:g} us and takes {LONG_PERIODS} periods. Any other value voids the run.",
        "",
        "* default supply for a run by hand; signoff's own vdd comes later and wins",
        ".param vdd = 1.2",
        "",
        "* supply, power-down low",
        "Vdd vdd 0 dc {vdd}",
        "Vpd pd 0 dc 0",
        "",
        "* input on a copy of VOCM, and the stated load returned to it",
        "Ecopy copy 0 vocm 0 1",
        f"Vcm cm copy dc {entry.cm_v:g}",
        f"Vinp inp cm dc 0 sin(0 {entry.amplitude_v:g} {tone})",
        f"Vinn inn cm dc 0 sin(0 {-entry.amplitude_v:g} {tone})",
        "Rlp outp copy 5k",
        "Clp outp copy 2p",
        "Rln outn copy 5k",
        "Cln outn copy 2p",
        "",
        "Xdut vdd 0 pd inp inn outp outn vocm notch",
        "",
        ".control",
        "* pick the form",
        "strcmp short_form \"$bench_form\" \"short\"",
        "strcmp long_form \"$bench_form\" \"long\"",
        "if $short_form = 0",
        f"  let settle = {SETTLE_S['short']:g}",
        f"  let periods = {entry.short_periods}",
        "else",
        "  if $long_form = 0",
        f"    let settle = {SETTLE_S['long']:g}",
        f"    let periods = {LONG_PERIODS}",
        "  else",
        "    echo \"error: bench_form is '$bench_form', not short or long\"",
        "    quit 1",
        "  end",
        "end",
        "",
        "* run past the settling time on a step that divides the period",
        f"let tone = {entry.tone_hz:.6g}",
        f"let samples = ceil(1 / (tone * {MAX_STEP_S:g}))",
        "let step = 1 / (tone * samples)",
        "let stop = settle + periods / tone",
        "tran $&step $&stop $&settle $&step",
        "",
        "* put the differential output on the uniform grid, end point dropped",
        "let whole = v(outp) - v(outn)",
        "linearize whole",
        "let points = length(time) - 1",
        "let t = time[0, points - 1]",
        "let wave = whole[0, points - 1]",
        "",
        "* take the DFT at harmonics 1 to 9",
        "let omega = 2 * pi * tone",
        "let harmonic_power = 0",
        "let k = 1",
        "while k <= 9",
        "  let real_part = mean(wave * cos(k * omega * t))",
        "  let imag_part = mean(wave * sin(k * omega * t))",
        "  let amplitude = 2 * sqrt(real_part * real_part + imag_part * imag_part)",
        "  if k = 1",
        "    let h1_v = amplitude",
        "  else",
        "    let harmonic_power = harmonic_power + amplitude * amplitude",
        "  end",
        "  let k = k + 1",
        "end",
        "",
        "* void a dead block",
        f"if h1_v < {FLOOR_V:g}",
        f"  echo \"error: the fundamental is below {FLOOR_V:g} V peak, which no working filter gives\"",
        "  quit 1",
        "end",
        "",
        "let thd_db = 10 * log10(harmonic_power / (h1_v * h1_v))",
        "print thd_db h1_v",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def path_of(entry, root=ROOT):
    return Path(root) / "benches" / f"{entry.name}.sp"


def read(log):
    return sim.read_figures(log, list(FIGURES))


def write(root=ROOT, out=None):
    """Every case's deck into benches/, or into out."""
    folder = Path(root) / "benches" if out is None else Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for entry in CASES:
        path = folder / f"{entry.name}.sp"
        path.write_text(deck(entry))
        paths.append(path)
    return paths
