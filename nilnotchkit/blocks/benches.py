"""The loops and cmnet bench decks"""

from pathlib import Path

from nilnotchkit import sim
from nilnotchkit.blocks import notch, point
from nilnotchkit.scaling import engine, passives

ROOT = Path(__file__).resolve().parents[2]

PORTS = ("VDD", "VSS", "PD", "IBIAS", "INP", "INN", "OUTP", "OUTN", "VOCM", "CMO", "CMC")
LOAD_OHM = "5k"
LOAD_F = "2p"
SWEEP = "ac dec 50 1 20g"

# the DC sign of each loop gain: DM from the network, CM from the network and the OTA
# (see the deck's comment), and a run that reads another sign is voided
SIGNS = {"dm": {"oa1": 1, "oa2": -1}, "cm": {"oa1": 1, "oa2": -1}}

# the CMFB cut of the cmnet deck: a DC short and, from 1 Hz up, an open with CMC at AC
# ground (6e12 ohm against 1.6e-4 ohm at 1 Hz)
CUT_HENRY = 1e12
CUT_FARAD = 1e3

# each copy of the biquad: its name, its OA1 and OA2 instances and whether it is loaded
COPIES = (("loaded", 1, 2, True), ("unloaded", 3, 4, False))
ROLES = ("oa1", "oa2")


def design_values(root):
    """Whole units of each element, the unit sizes, the IBIAS current and the VOCM ratio."""
    root = Path(root)
    design_point = point.load(root / "design" / "notch.toml")
    ibias_ua = point.number(point.table(design_point, "ota"), "ibias_ua", "ota")
    ratio = point.number(point.table(design_point, "vocm"), "ratio", "vocm", high=1.0)
    units = passives.load_units(root / "design" / "primitives.toml")
    return drawn(root).counts, units, ibias_ua, ratio


def factors(design):
    """The impedance factors y1 and y2 that the design point's [notch] table names."""
    entry = point.table(design, "notch")
    values = []
    for name in ("y1", "y2"):
        value = point.number(entry, name, "notch")
        try:
            values.append(engine.check_factor(name, value))
        except engine.ScalingError as error:
            raise point.PointError(f"[notch] {error}") from error
    return tuple(values)


def drawn(root):
    """The engine's design at the design point's y1 and y2 in whole units of the primitives.

    The capacitor units are those of design/primitives.toml, and the engine refuses any
    that leaves a capacitor outside its quantisation tolerance.
    """
    root = Path(root)
    y1, y2 = factors(point.load(root / "design" / "notch.toml"))
    net, _ = engine.design(y1, y2)
    return passives.drawn(net, units_path=root / "design" / "primitives.toml",
                          limits_path=root / "signoff" / "notch.limits.toml", given=True)


def fit_units(root):
    """Set the capacitor units of root's design/primitives.toml to the engine's choice at its
    design point's y1 and y2, for a copy of the project at another point (a study trial)."""
    root = Path(root)
    y1, y2 = factors(point.load(root / "design" / "notch.toml"))
    net, _ = engine.design(y1, y2)
    path = root / "design" / "primitives.toml"
    units = passives.engine_units(net, passives.capacitor_model(), passives.load_units(path))
    return passives.write_units(path, units)


def _ota(k):
    shared = {"VDD": "vdd", "VSS": "0", "PD": "pd", "VOCM": "vocm"}
    nodes = [shared.get(port, f"oa{k}_{port.lower()}") for port in PORTS]
    return f"Xoa{k} " + " ".join(nodes) + " ota"


def _biquad(name, first, second, loaded, counts, units, ibias_ua, cmfb_open=()):
    """One fully differential biquad: two OTAs, each element once per side, R3 crossed.

    The OTAs named in cmfb_open have their CMFB closed at DC and cut at AC, CMO to CMC
    through a huge inductor and CMC held by a huge capacitor, in place of the CM probe.
    """
    sizes = {element: units.size(element) for element in counts}
    lines = [f"* {name} copy: OA1 is Xoa{first}, OA2 is Xoa{second}"]

    # place the OTAs and feed their bias pins
    for k in (first, second):
        lines.append(_ota(k))
        lines.append(f"Ibias{k} vdd oa{k}_ibias dc {ibias_ua:g}u")

    # add the probes, all zero until the control block excites one pair
    for k in (first, second):
        for side in ("p", "n"):
            lines.append(f"Vdm{k}{side} oa{k}_out{side} oa{k}_net{side} dc 0 ac 0")
            lines.append(f"Idm{k}{side} 0 oa{k}_out{side} dc 0 ac 0")
        if k in cmfb_open:
            lines.append(f"Lcut{k} oa{k}_cmo oa{k}_cmc {CUT_HENRY:g}")
            lines.append(f"Ccut{k} oa{k}_cmc 0 {CUT_FARAD:g}")
        else:
            lines.append(f"Vcm{k} oa{k}_cmo oa{k}_cmc dc 0 ac 0")
            lines.append(f"Icm{k} 0 oa{k}_cmo dc 0 ac 0")

    # draw the passives of each half; the half of OUTP feeds back to INN
    other = {"p": "n", "n": "p"}
    for side in ("p", "n"):
        sum1 = f"oa{first}_in{other[side]}"
        sum2 = f"oa{second}_in{other[side]}"
        vo1 = f"oa{first}_net{side}"
        vo1_crossed = f"oa{first}_net{other[side]}"
        vout = f"oa{second}_net{side}"
        tag = f"{side}_{name}"
        nodes = {"vin": "vocm", "sum1": sum1, "vo1": vo1, "vo1_crossed": vo1_crossed,
                 "sum2": sum2, "vout": vout}
        lines += notch.biquad(tag, nodes, counts, sizes, "0")
        if loaded:
            lines.append(f"Rload{tag} {vout} vload {LOAD_OHM}")
            lines.append(f"Cload{tag} {vout} vload {LOAD_F}")
    return lines


def _excite(kind, role, value):
    """alter lines that set one probe pair of both copies, in antiphase for DM."""
    lines = []
    for _, first, second, _ in COPIES:
        k = first if role == "oa1" else second
        if kind.startswith("dm"):
            source = "Vdm" if kind == "dm_v" else "Idm"
            lines.append(f"alter @{source}{k}p[acmag] = {value}")
            lines.append(f"alter @{source}{k}n[acmag] = {value}")
            if value:
                lines.append(f"alter @{source}{k}n[acphase] = 180")
        else:
            source = "Vcm" if kind == "cm_v" else "Icm"
            lines.append(f"alter @{source}{k}[acmag] = {value}")
    return lines


def _probe_vectors(loop, k, run):
    """Node voltage and probe current of one run, DM ones halved over the antiphase pair."""
    if loop == "dm":
        volts = f"(v(oa{k}_outp) - v(oa{k}_outn))/2"
        amps = f"(i(Vdm{k}p) - i(Vdm{k}n))/2"
    else:
        volts = f"v(oa{k}_cmo)"
        amps = f"i(Vcm{k})"
    return [f"let {loop}{k}_v{run} = {volts}", f"let {loop}{k}_i{run} = {amps}"]


def _tian(name, vv, iv, vi, ii):
    """Tian's loop gain from the probe's voltage run (vv, iv) and current run (vi, ii)."""
    return f"let {name} = -1/(1 - 1/(2*({iv}*{vi} - {vv}*{ii}) + {vv} + {ii}))"


def _loop_gain(loop, k, label, plots, sign):
    """Tian's loop gain of one probe from its two runs, and its DC gain, crossover and phase.

    sign is the DC sign of +1 or -1 that the loop must have, and any other voids the run.
    """
    by_voltage, by_current = (f"{{${plot}}}." for plot in plots)
    vv, iv = f"{by_voltage}{loop}{k}_vv", f"{by_voltage}{loop}{k}_iv"
    vi, ii = f"{by_current}{loop}{k}_vi", f"{by_current}{loop}{k}_ii"
    t = f"{loop}{k}_t"
    wrong = "le" if sign > 0 else "ge"
    lines = [
        _tian(t, vv, iv, vi, ii),
        f"let {t}_db = db({t})",
        f"let {t}_deg = 180/pi*cph({t})",
        f"let {t}_at = real(frequency[0])*10^(-2*(real({t}[0]) {wrong} 0))",
    ]
    return lines + [
        f"meas ac {label}_dc find {t}_db at=$&{t}_at",
        f"meas ac {label}_fc when {t}_db=0 fall=1",
        f"meas ac {label}_phase find {t}_deg at={label}_fc",
    ]


def _control():
    # ngspice writes the reference value without a newline, so a message could follow it unseen
    lines = [".control", "set norefvalue"]

    # run each probe twice, both copies at once
    loops = []
    for loop in ("dm", "cm"):
        for role in ROLES:
            ks = [first if role == "oa1" else second for _, first, second, _ in COPIES]
            plots = []
            lines.append(f"* {loop.upper()} probes of {role.upper()}")
            for run in ("v", "i"):
                lines += _excite(f"{loop}_{run}", role, 1)
                plots.append(f"p_{loop}_{role}_{run}")
                lines += [SWEEP, f"set {plots[-1]} = $curplot"]
                for k in ks:
                    lines += _probe_vectors(loop, k, run)
                lines += _excite(f"{loop}_{run}", role, 0)
            loops += [(loop, role, k, name, plots) for (name, _, _, _), k in zip(COPIES, ks)]

    # work out the loop gains in the last plot
    lines += [
        "* loop gains by Tian's formula",
        "* Each loop gain must have its DC sign, and a wrong one moves the frequency of the",
        "* _dc measure below the sweep, so that the measure fails. OA2's DM loop gain is",
        "* negative because, with OA2's outputs cut, OA1 closes a positive loop through the",
        "* crossed R3, R4 and R2. OA1's CM loop gain is positive, because CA blocks the only",
        "* DC path from OA1's output common mode to its input. OA2's is negative, because R4",
        "* returns R3/(R3 + R4) of its output common mode to its input, and with the CMFB cut",
        "* the OTA's own common-mode gain through its tail is well above (R3 + R4)/R3, so the",
        "* cut leaves a positive loop that the CMFB holds. A negative loop gain's phase starts",
        "* at -180 degrees, and the margin read from there is the distance from -1 on the",
        "* Nyquist plot. A reversed CMFB flips both CM signs.",
    ]
    for loop, role, k, name, plots in loops:
        label = f"{loop}_{role}" + ("" if name == "loaded" else "_unloaded")
        lines += _loop_gain(loop, k, label, plots, SIGNS[loop][role])

    # print the figures, the worst of the two OTAs last
    lines += ["* figures: DC gains at the bottom of the sweep, phase margins folded into -180",
              "* to 180 degrees, and the worst of the two OTAs"]
    names = []
    for loop in ("dm", "cm"):
        for name, _, _, _ in COPIES:
            suffix = "" if name == "loaded" else "_unloaded"
            for role in ROLES:
                label = f"{loop}_{role}{suffix}"
                lines += [f"let {loop}_gain_{role}{suffix}_db = {label}_dc",
                          f"let {loop}_fc_{role}{suffix}_mhz = {label}_fc/1e6",
                          f"let {loop}_pm_{role}{suffix}_deg = 180 + {label}_phase"
                          f" - 360*floor((360 + {label}_phase)/360)"]
                names += [f"{loop}_gain_{role}{suffix}_db", f"{loop}_fc_{role}{suffix}_mhz", f"{loop}_pm_{role}{suffix}_deg"]
            first, second = (f"{loop}_pm_{role}{suffix}_deg" for role in ROLES)
            lines.append(f"let {loop}_pm{suffix}_deg = ({first} + {second} - abs({first} - {second}))/2")
            names.append(f"{loop}_pm{suffix}_deg")
    lines += [f"print {name}" for name in names]
    lines += [".endc"]
    return lines, names


def figure_names():
    return _control()[1]


def _deck(root, title, cmfb_open, control):
    """A deck of the two copies: its title lines, the shared supply and VOCM, the copies
    with the CMFB of each copy's OA1 cut at AC where cmfb_open, and the control block."""
    counts, units, ibias_ua, ratio = design_values(root)
    y1, y2 = factors(point.load(Path(root) / "design" / "notch.toml"))
    lines = [line.format(y1=f"{y1:g}", y2=f"{y2:g}") for line in title]
    lines += [
        "",
        "* default supply for a run by hand; signoff's own vdd comes later and wins",
        ".param vdd = 1.2",
        "",
        "* supply, power-down low, VOCM and the copy that the load returns to",
        "Vdd vdd 0 dc {vdd}",
        "Vpd pd 0 dc 0",
        f"Evocm vocm 0 vdd 0 {ratio:g}",
        "Eload vload 0 vocm 0 1",
        "",
    ]
    for name, first, second, loaded in COPIES:
        lines += _biquad(name, first, second, loaded, counts, units, ibias_ua,
                         cmfb_open=(first,) if cmfb_open else ())
        lines.append("")
    lines += control
    lines.append(".end")
    return "\n".join(lines) + "\n"


def deck(root=ROOT):
    counts, _, ibias_ua, ratio = design_values(root)
    title = [
        "* loops: DM and CM loop gain of ota by Tian's probe in the biquad network",
        "* Written by nilnotchkit.blocks.benches from the design point design/notch.toml",
        "* ([ota] ibias_ua, [vocm] ratio) and the whole units that the scaling engine gives",
        "* for engine.design({y1}, {y2}), the design point's [notch] y1 and y2, with the",
        "* unit sizes of design/primitives.toml.",
        "*",
        "* Element counts per side: " + ", ".join(f"{name} {counts[name]}" for name in counts),
        f"* VOCM = {ratio:g} x VDD, IBIAS = {ibias_ua:g} uA into each OTA",
        "*",
        "* Two copies of the fully differential biquad share the supply and VOCM. Xoa1 and",
        "* Xoa2 drive the stated load, 5 kOhm and 2 pF on each output returned to a copy of",
        "* VOCM, and Xoa3 and Xoa4 run without it. Each OTA has a DM probe in both output",
        "* leads and a CM probe between CMO and CMC. A probe is a series source V, + on the",
        "* OTA side, and a current source I into the OTA side. It runs twice, V = 1 with",
        "* I = 0 and then I = 1 with V = 0, in antiphase in the n lead for DM. From the OTA",
        "* side's voltage and the current through V in both runs (vv, iv and vi, ii, each",
        "* taken as (p - n)/2 for DM), Tian's loop gain is",
        "*   T = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))",
        "* Every probe that a run does not excite is zero, so the other loops stay closed.",
    ]
    return _deck(root, title, False, _control()[0])


def read(log):
    """Every figure of a loops log, strictly."""
    return sim.read_figures(log, figure_names())


def _cmnet_control():
    """OA1's CM loop through the network, CMFB cut, by Tian's probe in phase in both leads."""
    lines = [".control", "set norefvalue", "* CM probes of OA1 in both copies, in phase"]
    firsts = [first for _, first, _, _ in COPIES]
    plots = []
    for run, source in (("v", "Vdm"), ("i", "Idm")):
        lines += [f"alter @{source}{k}{side}[acmag] = 1" for k in firsts for side in ("p", "n")]
        plots.append(f"p_net_{run}")
        lines += [SWEEP, f"set {plots[-1]} = $curplot"]
        for k in firsts:
            lines += [f"let net{k}_v{run} = (v(oa{k}_outp) + v(oa{k}_outn))/2",
                      f"let net{k}_i{run} = (i(Vdm{k}p) + i(Vdm{k}n))/2"]
        lines += [f"alter @{source}{k}{side}[acmag] = 0" for k in firsts for side in ("p", "n")]
    lines += ["* Tian's loop gain; its value at 1 Hz, and its largest magnitude over the sweep"]
    names = []
    by_voltage, by_current = (f"{{${plot}}}." for plot in plots)
    for (name, k, _, _) in COPIES:
        suffix = "" if name == "loaded" else "_unloaded"
        vv, iv = f"{by_voltage}net{k}_vv", f"{by_voltage}net{k}_iv"
        vi, ii = f"{by_current}net{k}_vi", f"{by_current}net{k}_ii"
        lines += [_tian(f"net{k}_t", vv, iv, vi, ii),
                  f"let cmnet_t_dc{suffix} = real(net{k}_t[0])",
                  f"let cmnet_peak{suffix}_db = db(maximum(abs(net{k}_t)))",
                  f"let cmnet_margin{suffix}_db = -cmnet_peak{suffix}_db"]
        names += [f"cmnet_t_dc{suffix}", f"cmnet_peak{suffix}_db", f"cmnet_margin{suffix}_db"]
    lines += [f"print {name}" for name in names]
    lines += [".endc"]
    return lines, names


def cmnet_figure_names():
    return _cmnet_control()[1]


def cmnet_deck(root=ROOT):
    title = [
        "* cmnet: OA1's common-mode loop through the biquad network, CMFB cut",
        "* Written by nilnotchkit.blocks.benches from the design point design/notch.toml",
        "* and the scaling engine's whole units for engine.design({y1}, {y2}), as the",
        "* loops deck.",
        "*",
        "* The same two copies as the loops deck, each with OA1's CMFB closed at DC and cut",
        "* from 1 Hz up. OA1's output common mode returns to its input only through OA2: R3",
        "* and R4 divide it onto OA2's input, OA2's CMFB holds most of it off OA2's output,",
        "* and R2 and R1 divide what is left onto OA1's input, where OA1's own common-mode",
        "* gain, with its CMFB cut, closes the loop. The loop is positive, so Tian's loop",
        "* gain T reads negative at DC, and at T = -1 the common mode latches: with the CMFB",
        "* closed, its loop then changes sign. The probe is the loops deck's DM probe in both",
        "* output leads, driven in phase, with vv, iv, vi and ii taken as (p + n)/2.",
    ]
    return _deck(root, title, True, _cmnet_control()[0])


def write_cmnet(root=ROOT, out=None):
    return _write(Path(root), out, "cmnet.sp", cmnet_deck)


def write(root=ROOT, out=None):
    return _write(Path(root), out, "loops.sp", deck)


def _write(root, out, name, make):
    out = root / "benches" / name if out is None else Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(make(root))
    return out
