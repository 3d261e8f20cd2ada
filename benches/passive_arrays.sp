* passive arrays: values and ratios of the rppd segment arrays and the cap_cmim arrays
*
* Each resistor of an rppd array is held between VOCM + 50 mV and VOCM - 50 mV, about the
* common mode at which the notch's and the bias cell's resistors sit, with the ring on
* VSS, and its value is 0.1 V over its current. A value error is the resistor against
* its count of segments times one kit rppd segment at the same bias (units ru).
*
* Each capacitor of a cap_cmim array is the current into its bottom plate at 1 MHz with
* 1 V on its top plate and every other port at AC ground, so the top plate's wiring to
* the substrate and to the other capacitor is not counted. Each array runs twice, once
* a capacitor. A value error is the capacitor against its count of units times one kit
* cap_cmim of its unit (units cu), and the ratio C1/CB against the ratio of the two
* units, which the kit's model puts 0.53 % above the ratio of their drawn areas.

* default supply for a run by hand; signoff's own vdd comes later and wins
.param vdd = 1.2

* the common mode, 0.575 VDD as the notch's VOCM
Vdd vdd 0 dc {vdd}
Ecm vocm 0 vdd 0 0.575

* R1 in two halves of 10 segments
Xr1 r1a1 r1a2 r1b1 r1b2 0 resarray_r1
Vr1a1 r1a1 vocm dc 0.05
Vr1a2 r1a2 vocm dc -0.05
Vr1b1 r1b1 vocm dc 0.05
Vr1b2 r1b2 vocm dc -0.05

* R3 of 21 segments and R4 of 27
Xr34 r31 r32 r41 r42 0 resarray_r34
Vr31 r31 vocm dc 0.05
Vr32 r32 vocm dc -0.05
Vr41 r41 vocm dc 0.05
Vr42 r42 vocm dc -0.05

* the bias cell's R2 of 35 segments and R3L and R3R of 115
Xrb r21 r22 r3l1 r3l2 r3r1 r3r2 0 resarray_bias
Vr21 r21 vocm dc 0.05
Vr22 r22 vocm dc -0.05
Vr3l1 r3l1 vocm dc 0.05
Vr3l2 r3l2 vocm dc -0.05
Vr3r1 r3r1 vocm dc 0.05
Vr3r2 r3r2 vocm dc -0.05

* one kit segment at 10 mV about VOCM
Xru ru1 ru2 0 rppd w=2u l=3.6u
Vru1 ru1 vocm dc 0.005
Vru2 ru2 vocm dc -0.005

* CA and CB, each driven in its own copy
Xaba aba_at aba_ab aba_bt aba_bb 0 caparray_ab
Vaba_at aba_at 0 dc 0 ac 1
Vaba_ab aba_ab 0 dc 0
Vaba_bt aba_bt 0 dc 0
Vaba_bb aba_bb 0 dc 0
Xabb abb_at abb_ab abb_bt abb_bb 0 caparray_ab
Vabb_at abb_at 0 dc 0
Vabb_ab abb_ab 0 dc 0
Vabb_bt abb_bt 0 dc 0 ac 1
Vabb_bb abb_bb 0 dc 0

* C1P and C1N
Xc1a c1a_pt c1a_pb c1a_nt c1a_nb 0 caparray_c1
Vc1a_pt c1a_pt 0 dc 0 ac 1
Vc1a_pb c1a_pb 0 dc 0
Vc1a_nt c1a_nt 0 dc 0
Vc1a_nb c1a_nb 0 dc 0
Xc1b c1b_pt c1b_pb c1b_nt c1b_nb 0 caparray_c1
Vc1b_pt c1b_pt 0 dc 0
Vc1b_pb c1b_pb 0 dc 0
Vc1b_nt c1b_nt 0 dc 0 ac 1
Vc1b_nb c1b_nb 0 dc 0

* the OTA's Miller capacitors CCP and CCN
Xcca cca_pt cca_pb cca_nt cca_nb 0 caparray_miller
Vcca_pt cca_pt 0 dc 0 ac 1
Vcca_pb cca_pb 0 dc 0
Vcca_nt cca_nt 0 dc 0
Vcca_nb cca_nb 0 dc 0
Xccb ccb_pt ccb_pb ccb_nt ccb_nb 0 caparray_miller
Vccb_pt ccb_pt 0 dc 0
Vccb_pb ccb_pb 0 dc 0
Vccb_nt ccb_nt 0 dc 0 ac 1
Vccb_nb ccb_nb 0 dc 0

* one kit unit of each size
Xcu1 cu1t cu1b cap_cmim w=16.7u l=16.7u
Vcu1t cu1t 0 dc 0 ac 1
Vcu1b cu1b 0 dc 0
Xcu2 cu2t cu2b cap_cmim w=9.1u l=9.1u
Vcu2t cu2t 0 dc 0 ac 1
Vcu2b cu2b 0 dc 0
Xcu3 cu3t cu3b cap_cmim w=22.4u l=22.4u
Vcu3t cu3t 0 dc 0 ac 1
Vcu3b cu3b 0 dc 0

.control
op

* resistors in kOhm, each from its own source's current
let r1a_kohm = 0.1 / abs(i(Vr1a1)) / 1e3
let r1b_kohm = 0.1 / abs(i(Vr1b1)) / 1e3
let r3_kohm = 0.1 / abs(i(Vr31)) / 1e3
let r4_kohm = 0.1 / abs(i(Vr41)) / 1e3
let r2_kohm = 0.1 / abs(i(Vr21)) / 1e3
let r3l_kohm = 0.1 / abs(i(Vr3l1)) / 1e3
let r3r_kohm = 0.1 / abs(i(Vr3r1)) / 1e3
let ru_kohm = 0.01 / abs(i(Vru1)) / 1e3

* each end's current against the other's: a leak to the ring voids the run
let leak = abs(i(Vr1a1) + i(Vr1a2)) + abs(i(Vr1b1) + i(Vr1b2)) + abs(i(Vr31) + i(Vr32)) + abs(i(Vr41) + i(Vr42))
let leak = leak + abs(i(Vr21) + i(Vr22)) + abs(i(Vr3l1) + i(Vr3l2)) + abs(i(Vr3r1) + i(Vr3r2))
if leak > 1e-9
  echo "error: a resistor's two ends carry currents more than 1 nA apart"
  quit 1
end

let r1a_err_pct = (r1a_kohm / (10 * ru_kohm) - 1) * 100
let r1b_err_pct = (r1b_kohm / (10 * ru_kohm) - 1) * 100
let r3_err_pct = (r3_kohm / (21 * ru_kohm) - 1) * 100
let r4_err_pct = (r4_kohm / (27 * ru_kohm) - 1) * 100
let r2_err_pct = (r2_kohm / (35 * ru_kohm) - 1) * 100
let r3l_err_pct = (r3l_kohm / (115 * ru_kohm) - 1) * 100
let r3r_err_pct = (r3r_kohm / (115 * ru_kohm) - 1) * 100
let r1_ratio_err_pct = (r1a_kohm / r1b_kohm - 1) * 100
let r34_ratio_err_pct = ((r4_kohm / r3_kohm) / (27 / 21) - 1) * 100
let bias_ratio_err_pct = (((r3l_kohm + r3r_kohm) / 2 / r2_kohm) / (115 / 35) - 1) * 100
let bias_lr_err_pct = (r3l_kohm / r3r_kohm - 1) * 100
print r1a_kohm r1b_kohm r3_kohm r4_kohm r2_kohm r3l_kohm r3r_kohm ru_kohm
print r1a_err_pct r1b_err_pct r3_err_pct r4_err_pct r2_err_pct r3l_err_pct r3r_err_pct
print r1_ratio_err_pct r34_ratio_err_pct bias_ratio_err_pct bias_lr_err_pct

* capacitors in pF, from the bottom plate's current at 1 MHz
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let ca_pf = abs(imag(i(Vaba_ab))) / w * 1e12
let cb_pf = abs(imag(i(Vabb_bb))) / w * 1e12
let c1p_pf = abs(imag(i(Vc1a_pb))) / w * 1e12
let c1n_pf = abs(imag(i(Vc1b_nb))) / w * 1e12
let ccp_pf = abs(imag(i(Vcca_pb))) / w * 1e12
let ccn_pf = abs(imag(i(Vccb_nb))) / w * 1e12
let cu_array_pf = abs(imag(i(Vcu1b))) / w * 1e12
let cu_c1_pf = abs(imag(i(Vcu2b))) / w * 1e12
let cu_miller_pf = abs(imag(i(Vcu3b))) / w * 1e12

let ca_err_pct = (ca_pf / (16 * cu_array_pf) - 1) * 100
let cb_err_pct = (cb_pf / (9 * cu_array_pf) - 1) * 100
let c1p_err_pct = (c1p_pf / (3 * cu_c1_pf) - 1) * 100
let c1n_err_pct = (c1n_pf / (3 * cu_c1_pf) - 1) * 100
let ccp_err_pct = (ccp_pf / (2 * cu_miller_pf) - 1) * 100
let ccn_err_pct = (ccn_pf / (2 * cu_miller_pf) - 1) * 100
let cab_ratio_err_pct = ((ca_pf / cb_pf) / (16 / 9) - 1) * 100
let c1_cb_ratio_err_pct = ((c1p_pf / cb_pf) / ((3 * cu_c1_pf) / (9 * cu_array_pf)) - 1) * 100
let c1_pn_err_pct = (c1p_pf / c1n_pf - 1) * 100
let miller_ratio_err_pct = (ccp_pf / ccn_pf - 1) * 100
print ca_pf cb_pf c1p_pf c1n_pf ccp_pf ccn_pf cu_array_pf cu_c1_pf cu_miller_pf
print ca_err_pct cb_err_pct c1p_err_pct c1n_err_pct ccp_err_pct ccn_err_pct
print cab_ratio_err_pct c1_cb_ratio_err_pct c1_pn_err_pct miller_ratio_err_pct
.endc
.end
