* mirror ratio: current ratio error of the six interdigitated mirrors
*
* Each mirror's reference A is a diode fed from an ideal source at the current density
* that its devices carry in the block, and each output's drain is held by a source at
* the voltage that it sees there. The error of an output is its current over the
* reference current, against the drawn ratio, in percent.
*
* Reference currents and drain voltages, from an operating point of build/netlists/
* notch.spice of commit 80efbed at tt (the kit's device current, ids, and node voltages):
* - the IBIAS diode MB0 (4/2 um) carries 9.94 uA, so a reference of 8/2 um carries 20 uA;
* - the first-stage tail MT carries 105.3 uA in 72/4 um and the CMFB tail 40.7 uA in
*   28/4 um, 1.46 uA/um, so a reference of 16/4 um carries 23.4 uA;
* - the loads M3 and M4 carry 52.7 uA in 48/0.75 um, 1.10 uA/um, so a reference of
*   16/0.75 um carries 17.6 uA;
* - the bias mirror's devices carry 9.94 uA each, the amplifier's loads 4.92 uA each.
* The sinks' drains sit at VOCM, 0.575 VDD; the tail at 0.38 V and the CMFB tail at
* 0.358 V, which follow VOCM less a pair's Vgs (0.575 VDD - 0.31 V and - 0.33 V); the
* loads' drains at VDD - 0.44 V; the bias mirror's core branch MS2 at 0.24 V and its
* outputs at the OTA's IBIAS node, 0.39 V; the amplifier's MA4 at VDD - 0.58 V.

* default supply for a run by hand; signoff's own vdd comes later and wins
.param vdd = 1.2

Vdd vdd 0 dc {vdd}

* mirror_n_sink, ratio 10, outputs B and C at VOCM
Isink vdd gsink dc 20u
Vsinkb dsinkb 0 dc {0.575 * vdd}
Vsinkc dsinkc 0 dc {0.575 * vdd}
Xsink gsink dsinkb dsinkc gsink 0 0 mirror_n_sink

* mirror_n_tail, ratio 9, output B at the tail
Itail vdd gtail dc 23.4u
Vtailb dtailb 0 dc {0.575 * vdd - 0.31}
Xtail gtail dtailb gtail 0 0 mirror_n_tail

* mirror_n_cmfb, ratio 3, output B at the CMFB tail
Icmfb vdd gcmfb dc 23.4u
Vcmfbb dcmfbb 0 dc {0.575 * vdd - 0.33}
Xcmfb gcmfb dcmfbb gcmfb 0 0 mirror_n_cmfb

* mirror_p_load, ratio 3, outputs B and C at the first stage's drains
Iload gload 0 dc 17.6u
Vloadb dloadb 0 dc {vdd - 0.44}
Vloadc dloadc 0 dc {vdd - 0.44}
Xload gload dloadb dloadc gload vdd vdd mirror_p_load

* mirror_p_bias, ratio 1, core branch B and outputs C and D
Ibias gbias 0 dc 9.94u
Vbiasb dbiasb 0 dc 0.24
Vbiasc dbiasc 0 dc 0.39
Vbiasd dbiasd 0 dc 0.39
Xbias gbias dbiasb dbiasc dbiasd gbias vdd vdd mirror_p_bias

* mirror_p_amp, ratio 1, output B on GATE
Iamp gamp 0 dc 4.92u
Vampb dampb 0 dc {vdd - 0.58}
Xamp gamp dampb gamp vdd vdd mirror_p_amp

.control
op
* an nmos output draws its current out of its source's positive node, a pmos output
* pushes it in
let mirror_n_sink_b_err_pct = (-i(Vsinkb) / (10 * 20u) - 1) * 100
let mirror_n_sink_c_err_pct = (-i(Vsinkc) / (10 * 20u) - 1) * 100
let mirror_n_tail_b_err_pct = (-i(Vtailb) / (9 * 23.4u) - 1) * 100
let mirror_n_cmfb_b_err_pct = (-i(Vcmfbb) / (3 * 23.4u) - 1) * 100
let mirror_p_load_b_err_pct = (i(Vloadb) / (3 * 17.6u) - 1) * 100
let mirror_p_load_c_err_pct = (i(Vloadc) / (3 * 17.6u) - 1) * 100
let mirror_p_bias_b_err_pct = (i(Vbiasb) / 9.94u - 1) * 100
let mirror_p_bias_c_err_pct = (i(Vbiasc) / 9.94u - 1) * 100
let mirror_p_bias_d_err_pct = (i(Vbiasd) / 9.94u - 1) * 100
let mirror_p_amp_b_err_pct = (i(Vampb) / 4.92u - 1) * 100
* the two loads against each other, and the bias outputs against the core branch MS2,
* which sits where MS1 sits in the bias cell
let mirror_p_load_bc_err_pct = (i(Vloadb) / i(Vloadc) - 1) * 100
let mirror_p_bias_cb_err_pct = (i(Vbiasc) / i(Vbiasb) - 1) * 100
let mirror_p_bias_db_err_pct = (i(Vbiasd) / i(Vbiasb) - 1) * 100
print mirror_n_sink_b_err_pct mirror_n_sink_c_err_pct mirror_n_tail_b_err_pct mirror_n_cmfb_b_err_pct
print mirror_p_load_b_err_pct mirror_p_load_c_err_pct
print mirror_p_bias_b_err_pct mirror_p_bias_c_err_pct mirror_p_bias_d_err_pct mirror_p_amp_b_err_pct
print mirror_p_load_bc_err_pct mirror_p_bias_cb_err_pct mirror_p_bias_db_err_pct

.endc
.end
