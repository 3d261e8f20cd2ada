"""The ota bench deck"""

from pathlib import Path

from nilnotchkit.blocks import benches, ota, point

# output swing per side at full scale with the DC gain restored, and how far the
# saturation block may miss it
SWING_V = 0.22
SWING_TOLERANCE_V = 0.005
WAKE_US = 3.0
# the common-mode band around VOCM that ends a wake-up
WAKE_BAND_V = 0.01

TEMPLATE = """\
* ota bench: open-loop gain, saturation margins, supply current and wake-up of cell ota
*
* written by nilnotchkit.blocks.otabench from design/notch.toml, the scaling engine's
* drawn units and the device list of nilnotchkit.blocks.ota; rebuild it with
* `make benches`, never by hand

.param vcm = {{{ratio} * vdd}}

* reference and power-down, shared
Vocm vocm 0 dc {{vcm}}
Vpd pd 0 dc 0

* open loop: unity feedback at DC through 1 GH, the signal through 1 F, 2 pF a side
Vddol vddol 0 dc {{vdd}}
Ibol vddol ibol dc {ibias}u
Lfp outp inn 1G
Lfn outn inp 1G
Cip inp acp 1
Cin inn acn 1
Vacp acp vocm dc 0 ac 0.5
Vacn acn vocm dc 0 ac -0.5
Clp outp 0 2p
Cln outn 0 2p
Xol vddol 0 pd ibol inp inn outp outn vocm cmo cmo ota

* saturation: inverting gain of one, outputs held {swing} V either side of VOCM
Vddsat vddsat 0 dc {{vdd}}
Ibsat vddsat ibsat dc {ibias}u
Vsp sp vocm dc -{swing}
Vsn sn vocm dc {swing}
Rip sp sinn 10k
Rfp soutp sinn 10k
Rin sn sinp 10k
Rfn soutn sinp 10k
Xsat vddsat 0 pd ibsat sinp sinn soutp soutn vocm scmo scmo ota

* power-down with IBIAS unfed, as the bias cell leaves it: inputs held at the common
* mode by a driver that keeps its own, and inputs at 0 V
Vddpc vddpc 0 dc {{vdd}}
Xpc vddpc 0 vddpc ibpc vocm vocm pcp pcn vocm pccmo pccmo ota
Vddpz vddpz 0 dc {{vdd}}
Xpz vddpz 0 vddpz ibpz 0 0 pzp pzn vocm pzcmo pzcmo ota

* wake-up from sleep in OA2's network, with the stated load and without it (DR15):
* outputs and inputs start at 0 V and the first stage at VDD. The wl and wu copies
* start with each class-AB coupling capacitor as sleep leaves it, charged to VDD, and
* the wd and wn copies with it discharged (DR19).
Vddw vddw 0 dc {{vdd}}
Ewref wref 0 vocm 0 1
{wake}
{ics}

.control
* open-loop gain and unity-gain frequency
ac dec 50 1k 2G
let adm = v(outp) - v(outn)
let gain_db = db(adm)
let phase_deg = 180 / pi * cph(adm)
meas ac gain_at_1k find gain_db at=1k
meas ac gbw_hz when gain_db=0
meas ac phase_at_gbw find phase_deg when gain_db=0
let dc_gain_db = gain_at_1k
let gbw_mhz = gbw_hz / 1e6
let ol_pm_deg = 180 + phase_at_gbw
print dc_gain_db gbw_mhz ol_pm_deg

* one OTA's supply current with its bias, its output common mode and the power-down
* currents; the larger power-down current is the figure
op
let idd_ua = -i(Vddol) * 1e6
let cm_error_mv = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3
let cm_error_abs_mv = abs(cm_error_mv)
let sink_ua = abs(@n.xol.xm7p.nsg13_lv_nmos[ids]) * 1e6
let ipd_cm_ua = -i(Vddpc) * 1e6
let ipd_zero_ua = -i(Vddpz) * 1e6
let ipd_ua = (ipd_cm_ua + ipd_zero_ua + abs(ipd_cm_ua - ipd_zero_ua)) / 2
print idd_ua sink_ua cm_error_mv cm_error_abs_mv ipd_cm_ua ipd_zero_ua ipd_ua

* saturation margins: scale the drive once for the closed loop's gain error, so that
* the outputs reach the stated swing, and void the run if either misses it by more
* than {swing_tol_mv} mV
let sat_reached = (v(soutp) - v(soutn)) / 2
let sat_drive = {swing} * {swing} / sat_reached
let sat_drive_n = -sat_drive
print sat_drive
alter Vsp dc = $&sat_drive_n
alter Vsn dc = $&sat_drive
op
let sat_out_p_v = v(soutp) - v(vocm)
let sat_out_n_v = v(soutn) - v(vocm)
print sat_out_p_v sat_out_n_v
if abs(sat_out_p_v - {swing}) > {swing_tol} | abs(sat_out_n_v + {swing}) > {swing_tol}
  echo "error: the saturation block's outputs miss +-{swing} V by more than {swing_tol_mv} mV"
  quit 1
end
{margins}
let sat_margin_min_mv = sat_least * 1e3
print sat_margin_min_mv

* wake-up: the last crossing of a {band_mv} mV band around VOCM, which the common mode
* must end inside
tran 1n {wake_us}u uic
{wake_measures}
print t_wake_us t_wake_unloaded_us t_wake_discharged_us t_wake_discharged_unloaded_us
.endc
.end
"""


def _wake(prefix, net, loaded, ibias):
    """One OTA as OA2: R3 and C1 from the input at VOCM, R4 and CB across it."""
    out_p, out_n, in_p, in_n = (f"{prefix}{node}" for node in ("p", "n", "ip", "in"))
    lines = [
        f"Ib{prefix} vddw ib{prefix} dc {ibias}u",
        f"R3{prefix}p vocm {in_n} {net.R3:.6g}",
        f"R3{prefix}n vocm {in_p} {net.R3:.6g}",
        f"C1{prefix}p vocm {in_n} {net.C1:.6g}",
        f"C1{prefix}n vocm {in_p} {net.C1:.6g}",
        f"R4{prefix}p {out_p} {in_n} {net.R4:.6g}",
        f"R4{prefix}n {out_n} {in_p} {net.R4:.6g}",
        f"CB{prefix}p {out_p} {in_n} {net.CB:.6g}",
        f"CB{prefix}n {out_n} {in_p} {net.CB:.6g}",
        f"X{prefix} vddw 0 pd ib{prefix} {in_p} {in_n} {out_p} {out_n} vocm {prefix}cmo {prefix}cmo ota",
    ]
    if loaded:
        lines += [f"RL{prefix}p {out_p} wref 5k", f"CL{prefix}p {out_p} wref 2p",
                  f"RL{prefix}n {out_n} wref 5k", f"CL{prefix}n {out_n} wref 2p"]
    return lines


def margins():
    """Vds - Vdsat of every signal-path device of the saturation dut, and the least."""
    lines, names = [], []
    for device, model in ota.SIGNAL_PATH.items():
        name = f"sat_{device.lower()}"
        probe = f"@n.xsat.x{device.lower()}.n{model}"
        lines.append(f"let {name} = abs({probe}[vds]) - abs({probe}[vdss])")
        names.append(name)
    lines.append(f"let sat_least = {names[0]}")
    lines += [f"let sat_least = (sat_least + {n} - abs(sat_least - {n})) / 2" for n in names[1:]]
    return "\n".join(lines)


# each wake copy: its prefix, its figure's name, whether it is loaded and whether its
# coupling capacitors start discharged
WAKE_COPIES = (("wl", "t_wake_us", True, False), ("wu", "t_wake_unloaded_us", False, False),
               ("wd", "t_wake_discharged_us", True, True),
               ("wn", "t_wake_discharged_unloaded_us", False, True))


def wake_measures():
    """The end of each copy's common mode inside its band, and its last crossing."""
    lines = []
    for prefix, figure, _, _ in WAKE_COPIES:
        band = f"band_{prefix}"
        lines += [
            f"let {band} = abs((v({prefix}p) + v({prefix}n)) / 2 - v(vocm))",
            f"meas tran {band}_end find {band} at={WAKE_US:g}u",
            f"let wake_cm_error_{prefix}_mv = {band}_end * 1e3",
            f"print wake_cm_error_{prefix}_mv",
            f"if {band}_end >= {WAKE_BAND_V:g}",
            f'  echo "error: the woken common mode of {prefix} ends outside its {WAKE_BAND_V * 1e3:g} mV band around VOCM"',
            "  quit 1",
            "end",
            f"meas tran t_{prefix}_s when {band}={WAKE_BAND_V:g} cross=last",
            f"let {figure} = t_{prefix}_s * 1e6",
        ]
    return "\n".join(lines)


def sleep_state(design, copies):
    """The .ic of each wake copy: the sleep state, with CK charged or discharged.

    copies maps a copy's prefix to True where its coupling capacitors start discharged.
    Nodes without an .ic start at 0 V under uic. The kit's cap_cmim puts 55 mOhm between
    its PLUS pin and an inner node, and under uic the capacitor's charge is set by that
    node, not by the pin: CK's PLUS pin is the sink gate, so each unit's inner node
    starts at 0 V (charged to VDD against the driver gate) unless its copy sets it to VDD.
    Each CK is one cap_cmim device.
    """
    stage, own = ota.stage(design)
    lines = []
    for prefix, discharged in copies.items():
        ics = [f"v({prefix}{node})=0" for node in ("p", "n", "ip", "in")]
        ics += [f"v(x{prefix}.d{k})={{vdd}}" for k in (1, 2)]
        if stage == "class_ab":
            ics.append(f"v(x{prefix}.ht)={{vdd}}")
            if discharged:
                ics += [f"v(x{prefix}.sg{side})={{vdd}}" for side in ("p", "n")]
                point.count(own, "couple_units", f"ota.{stage}")
                ics += [f"v(x{prefix}.xck{side}.1)={{vdd}}" for side in ("p", "n")]
        rows = [" ".join(ics[i:i + 6]) for i in range(0, len(ics), 6)]
        lines += [".ic " + rows[0], *("+ " + row for row in rows[1:])]
    return "\n".join(lines)


def deck(design, net):
    entry = point.table(design, "ota")
    ibias = point.number(entry, "ibias_ua", "ota")
    ratio = point.number(point.table(design, "vocm"), "ratio", "vocm", high=1.0)
    copies = {prefix: discharged for prefix, _, _, discharged in WAKE_COPIES}
    wake = []
    for prefix, _, loaded, _ in WAKE_COPIES:
        wake += _wake(prefix, net, loaded, f"{ibias:g}")
    ics = sleep_state(design, copies)
    text = TEMPLATE.format(ratio=f"{ratio:g}", ibias=f"{ibias:g}", swing=f"{SWING_V:g}",
                           wake="\n".join(wake), ics=ics, wake_measures=wake_measures(),
                           margins=margins(), wake_us=f"{WAKE_US:g}",
                           swing_tol=f"{SWING_TOLERANCE_V:g}", swing_tol_mv=f"{SWING_TOLERANCE_V * 1e3:g}",
                           band_mv=f"{WAKE_BAND_V * 1e3:g}")
    return text


def write(root, out=None):
    root = Path(root)
    design = point.load(root / "design" / "notch.toml")
    path = Path(out) if out else root / "benches" / "ota.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(design, benches.drawn(root).typical))
    return path
