* loops: DM and CM loop gain of ota by Tian's probe in the biquad network
* Written by nilnotchkit.blocks.benches from the design point design/notch.toml
* ([ota] ibias_ua, [vocm] ratio) and the whole units that the scaling engine gives
* for engine.design(1.05, 0.75), the design point's [notch] y1 and y2, with the
* unit sizes of design/primitives.toml.
*
* Element counts per side: R1 20, R2 20, R3 21, R4 27, CA 16, CB 9, C1 3
* VOCM = 0.575 x VDD, IBIAS = 10 uA into each OTA
*
* Two copies of the fully differential biquad share the supply and VOCM. Xoa1 and
* Xoa2 drive the stated load, 5 kOhm and 2 pF on each output returned to a copy of
* VOCM, and Xoa3 and Xoa4 run without it. Each OTA has a DM probe in both output
* leads and a CM probe between CMO and CMC. A probe is a series source V, + on the
* OTA side, and a current source I into the OTA side. It runs twice, V = 1 with
* I = 0 and then I = 1 with V = 0, in antiphase in the n lead for DM. From the OTA
* side's voltage and the current through V in both runs (vv, iv and vi, ii, each
* taken as (p - n)/2 for DM), Tian's loop gain is
*   T = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
* Every probe that a run does not excite is zero, so the other loops stay closed.

* default supply for a run by hand; signoff's own vdd comes later and wins
.param vdd = 1.2

* supply, power-down low, VOCM and the copy that the load returns to
Vdd vdd 0 dc {vdd}
Vpd pd 0 dc 0
Evocm vocm 0 vdd 0 0.575
Eload vload 0 vocm 0 1

* loaded copy: OA1 is Xoa1, OA2 is Xoa2
Xoa1 vdd 0 pd oa1_ibias oa1_inp oa1_inn oa1_outp oa1_outn vocm oa1_cmo oa1_cmc ota
Ibias1 vdd oa1_ibias dc 10u
Xoa2 vdd 0 pd oa2_ibias oa2_inp oa2_inn oa2_outp oa2_outn vocm oa2_cmo oa2_cmc ota
Ibias2 vdd oa2_ibias dc 10u
Vdm1p oa1_outp oa1_netp dc 0 ac 0
Idm1p 0 oa1_outp dc 0 ac 0
Vdm1n oa1_outn oa1_netn dc 0 ac 0
Idm1n 0 oa1_outn dc 0 ac 0
Vcm1 oa1_cmo oa1_cmc dc 0 ac 0
Icm1 0 oa1_cmo dc 0 ac 0
Vdm2p oa2_outp oa2_netp dc 0 ac 0
Idm2p 0 oa2_outp dc 0 ac 0
Vdm2n oa2_outn oa2_netn dc 0 ac 0
Idm2n 0 oa2_outn dc 0 ac 0
Vcm2 oa2_cmo oa2_cmc dc 0 ac 0
Icm2 0 oa2_cmo dc 0 ac 0
XR1Ap_loaded_1 vocm R1Ap_loaded_1 0 rppd w=2u l=3.6u
XR1Ap_loaded_2 R1Ap_loaded_1 R1Ap_loaded_2 0 rppd w=2u l=3.6u
XR1Ap_loaded_3 R1Ap_loaded_2 R1Ap_loaded_3 0 rppd w=2u l=3.6u
XR1Ap_loaded_4 R1Ap_loaded_3 R1Ap_loaded_4 0 rppd w=2u l=3.6u
XR1Ap_loaded_5 R1Ap_loaded_4 R1Ap_loaded_5 0 rppd w=2u l=3.6u
XR1Ap_loaded_6 R1Ap_loaded_5 R1Ap_loaded_6 0 rppd w=2u l=3.6u
XR1Ap_loaded_7 R1Ap_loaded_6 R1Ap_loaded_7 0 rppd w=2u l=3.6u
XR1Ap_loaded_8 R1Ap_loaded_7 R1Ap_loaded_8 0 rppd w=2u l=3.6u
XR1Ap_loaded_9 R1Ap_loaded_8 R1Ap_loaded_9 0 rppd w=2u l=3.6u
XR1Ap_loaded_10 R1Ap_loaded_9 R1p_loaded_MID 0 rppd w=2u l=3.6u
XR1Bp_loaded_1 R1p_loaded_MID R1Bp_loaded_1 0 rppd w=2u l=3.6u
XR1Bp_loaded_2 R1Bp_loaded_1 R1Bp_loaded_2 0 rppd w=2u l=3.6u
XR1Bp_loaded_3 R1Bp_loaded_2 R1Bp_loaded_3 0 rppd w=2u l=3.6u
XR1Bp_loaded_4 R1Bp_loaded_3 R1Bp_loaded_4 0 rppd w=2u l=3.6u
XR1Bp_loaded_5 R1Bp_loaded_4 R1Bp_loaded_5 0 rppd w=2u l=3.6u
XR1Bp_loaded_6 R1Bp_loaded_5 R1Bp_loaded_6 0 rppd w=2u l=3.6u
XR1Bp_loaded_7 R1Bp_loaded_6 R1Bp_loaded_7 0 rppd w=2u l=3.6u
XR1Bp_loaded_8 R1Bp_loaded_7 R1Bp_loaded_8 0 rppd w=2u l=3.6u
XR1Bp_loaded_9 R1Bp_loaded_8 R1Bp_loaded_9 0 rppd w=2u l=3.6u
XR1Bp_loaded_10 R1Bp_loaded_9 oa1_inn 0 rppd w=2u l=3.6u
XR2p_loaded_1 oa2_netp R2p_loaded_1 0 rppd w=2u l=3.6u
XR2p_loaded_2 R2p_loaded_1 R2p_loaded_2 0 rppd w=2u l=3.6u
XR2p_loaded_3 R2p_loaded_2 R2p_loaded_3 0 rppd w=2u l=3.6u
XR2p_loaded_4 R2p_loaded_3 R2p_loaded_4 0 rppd w=2u l=3.6u
XR2p_loaded_5 R2p_loaded_4 R2p_loaded_5 0 rppd w=2u l=3.6u
XR2p_loaded_6 R2p_loaded_5 R2p_loaded_6 0 rppd w=2u l=3.6u
XR2p_loaded_7 R2p_loaded_6 R2p_loaded_7 0 rppd w=2u l=3.6u
XR2p_loaded_8 R2p_loaded_7 R2p_loaded_8 0 rppd w=2u l=3.6u
XR2p_loaded_9 R2p_loaded_8 R2p_loaded_9 0 rppd w=2u l=3.6u
XR2p_loaded_10 R2p_loaded_9 R2p_loaded_10 0 rppd w=2u l=3.6u
XR2p_loaded_11 R2p_loaded_10 R2p_loaded_11 0 rppd w=2u l=3.6u
XR2p_loaded_12 R2p_loaded_11 R2p_loaded_12 0 rppd w=2u l=3.6u
XR2p_loaded_13 R2p_loaded_12 R2p_loaded_13 0 rppd w=2u l=3.6u
XR2p_loaded_14 R2p_loaded_13 R2p_loaded_14 0 rppd w=2u l=3.6u
XR2p_loaded_15 R2p_loaded_14 R2p_loaded_15 0 rppd w=2u l=3.6u
XR2p_loaded_16 R2p_loaded_15 R2p_loaded_16 0 rppd w=2u l=3.6u
XR2p_loaded_17 R2p_loaded_16 R2p_loaded_17 0 rppd w=2u l=3.6u
XR2p_loaded_18 R2p_loaded_17 R2p_loaded_18 0 rppd w=2u l=3.6u
XR2p_loaded_19 R2p_loaded_18 R2p_loaded_19 0 rppd w=2u l=3.6u
XR2p_loaded_20 R2p_loaded_19 oa1_inn 0 rppd w=2u l=3.6u
XCAp_loaded_1 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_2 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_3 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_4 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_5 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_6 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_7 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_8 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_9 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_10 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_11 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_12 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_13 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_14 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_15 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XCAp_loaded_16 oa1_inn oa1_netp cap_cmim w=16.7u l=16.7u
XR3p_loaded_1 oa1_netn R3p_loaded_1 0 rppd w=2u l=3.6u
XR3p_loaded_2 R3p_loaded_1 R3p_loaded_2 0 rppd w=2u l=3.6u
XR3p_loaded_3 R3p_loaded_2 R3p_loaded_3 0 rppd w=2u l=3.6u
XR3p_loaded_4 R3p_loaded_3 R3p_loaded_4 0 rppd w=2u l=3.6u
XR3p_loaded_5 R3p_loaded_4 R3p_loaded_5 0 rppd w=2u l=3.6u
XR3p_loaded_6 R3p_loaded_5 R3p_loaded_6 0 rppd w=2u l=3.6u
XR3p_loaded_7 R3p_loaded_6 R3p_loaded_7 0 rppd w=2u l=3.6u
XR3p_loaded_8 R3p_loaded_7 R3p_loaded_8 0 rppd w=2u l=3.6u
XR3p_loaded_9 R3p_loaded_8 R3p_loaded_9 0 rppd w=2u l=3.6u
XR3p_loaded_10 R3p_loaded_9 R3p_loaded_10 0 rppd w=2u l=3.6u
XR3p_loaded_11 R3p_loaded_10 R3p_loaded_11 0 rppd w=2u l=3.6u
XR3p_loaded_12 R3p_loaded_11 R3p_loaded_12 0 rppd w=2u l=3.6u
XR3p_loaded_13 R3p_loaded_12 R3p_loaded_13 0 rppd w=2u l=3.6u
XR3p_loaded_14 R3p_loaded_13 R3p_loaded_14 0 rppd w=2u l=3.6u
XR3p_loaded_15 R3p_loaded_14 R3p_loaded_15 0 rppd w=2u l=3.6u
XR3p_loaded_16 R3p_loaded_15 R3p_loaded_16 0 rppd w=2u l=3.6u
XR3p_loaded_17 R3p_loaded_16 R3p_loaded_17 0 rppd w=2u l=3.6u
XR3p_loaded_18 R3p_loaded_17 R3p_loaded_18 0 rppd w=2u l=3.6u
XR3p_loaded_19 R3p_loaded_18 R3p_loaded_19 0 rppd w=2u l=3.6u
XR3p_loaded_20 R3p_loaded_19 R3p_loaded_20 0 rppd w=2u l=3.6u
XR3p_loaded_21 R3p_loaded_20 oa2_inn 0 rppd w=2u l=3.6u
XCBp_loaded_1 oa2_inn oa2_netp cap_cmim w=16.7u l=16.7u
XCBp_loaded_2 oa2_inn oa2_netp cap_cmim w=16.7u l=16.7u
XCBp_loaded_3 oa2_inn oa2_netp cap_cmim w=16.7u l=16.7u
XCBp_loaded_4 oa2_inn oa2_netp cap_cmim w=16.7u l=16.7u
XCBp_loaded_5 oa2_inn oa2_netp cap_cmim w=16.7u l=16.7u
XCBp_loaded_6 oa2_inn oa2_netp cap_cmim w=16.7u l=16.7u
XCBp_loaded_7 oa2_inn oa2_netp cap_cmim w=16.7u l=16.7u
XCBp_loaded_8 oa2_inn oa2_netp cap_cmim w=16.7u l=16.7u
XCBp_loaded_9 oa2_inn oa2_netp cap_cmim w=16.7u l=16.7u
XR4p_loaded_1 oa2_inn R4p_loaded_1 0 rppd w=2u l=3.6u
XR4p_loaded_2 R4p_loaded_1 R4p_loaded_2 0 rppd w=2u l=3.6u
XR4p_loaded_3 R4p_loaded_2 R4p_loaded_3 0 rppd w=2u l=3.6u
XR4p_loaded_4 R4p_loaded_3 R4p_loaded_4 0 rppd w=2u l=3.6u
XR4p_loaded_5 R4p_loaded_4 R4p_loaded_5 0 rppd w=2u l=3.6u
XR4p_loaded_6 R4p_loaded_5 R4p_loaded_6 0 rppd w=2u l=3.6u
XR4p_loaded_7 R4p_loaded_6 R4p_loaded_7 0 rppd w=2u l=3.6u
XR4p_loaded_8 R4p_loaded_7 R4p_loaded_8 0 rppd w=2u l=3.6u
XR4p_loaded_9 R4p_loaded_8 R4p_loaded_9 0 rppd w=2u l=3.6u
XR4p_loaded_10 R4p_loaded_9 R4p_loaded_10 0 rppd w=2u l=3.6u
XR4p_loaded_11 R4p_loaded_10 R4p_loaded_11 0 rppd w=2u l=3.6u
XR4p_loaded_12 R4p_loaded_11 R4p_loaded_12 0 rppd w=2u l=3.6u
XR4p_loaded_13 R4p_loaded_12 R4p_loaded_13 0 rppd w=2u l=3.6u
XR4p_loaded_14 R4p_loaded_13 R4p_loaded_14 0 rppd w=2u l=3.6u
XR4p_loaded_15 R4p_loaded_14 R4p_loaded_15 0 rppd w=2u l=3.6u
XR4p_loaded_16 R4p_loaded_15 R4p_loaded_16 0 rppd w=2u l=3.6u
XR4p_loaded_17 R4p_loaded_16 R4p_loaded_17 0 rppd w=2u l=3.6u
XR4p_loaded_18 R4p_loaded_17 R4p_loaded_18 0 rppd w=2u l=3.6u
XR4p_loaded_19 R4p_loaded_18 R4p_loaded_19 0 rppd w=2u l=3.6u
XR4p_loaded_20 R4p_loaded_19 R4p_loaded_20 0 rppd w=2u l=3.6u
XR4p_loaded_21 R4p_loaded_20 R4p_loaded_21 0 rppd w=2u l=3.6u
XR4p_loaded_22 R4p_loaded_21 R4p_loaded_22 0 rppd w=2u l=3.6u
XR4p_loaded_23 R4p_loaded_22 R4p_loaded_23 0 rppd w=2u l=3.6u
XR4p_loaded_24 R4p_loaded_23 R4p_loaded_24 0 rppd w=2u l=3.6u
XR4p_loaded_25 R4p_loaded_24 R4p_loaded_25 0 rppd w=2u l=3.6u
XR4p_loaded_26 R4p_loaded_25 R4p_loaded_26 0 rppd w=2u l=3.6u
XR4p_loaded_27 R4p_loaded_26 oa2_netp 0 rppd w=2u l=3.6u
XC1p_loaded_1 oa2_inn vocm cap_cmim w=9.1u l=9.1u
XC1p_loaded_2 oa2_inn vocm cap_cmim w=9.1u l=9.1u
XC1p_loaded_3 oa2_inn vocm cap_cmim w=9.1u l=9.1u
Rloadp_loaded oa2_netp vload 5k
Cloadp_loaded oa2_netp vload 2p
XR1An_loaded_1 vocm R1An_loaded_1 0 rppd w=2u l=3.6u
XR1An_loaded_2 R1An_loaded_1 R1An_loaded_2 0 rppd w=2u l=3.6u
XR1An_loaded_3 R1An_loaded_2 R1An_loaded_3 0 rppd w=2u l=3.6u
XR1An_loaded_4 R1An_loaded_3 R1An_loaded_4 0 rppd w=2u l=3.6u
XR1An_loaded_5 R1An_loaded_4 R1An_loaded_5 0 rppd w=2u l=3.6u
XR1An_loaded_6 R1An_loaded_5 R1An_loaded_6 0 rppd w=2u l=3.6u
XR1An_loaded_7 R1An_loaded_6 R1An_loaded_7 0 rppd w=2u l=3.6u
XR1An_loaded_8 R1An_loaded_7 R1An_loaded_8 0 rppd w=2u l=3.6u
XR1An_loaded_9 R1An_loaded_8 R1An_loaded_9 0 rppd w=2u l=3.6u
XR1An_loaded_10 R1An_loaded_9 R1n_loaded_MID 0 rppd w=2u l=3.6u
XR1Bn_loaded_1 R1n_loaded_MID R1Bn_loaded_1 0 rppd w=2u l=3.6u
XR1Bn_loaded_2 R1Bn_loaded_1 R1Bn_loaded_2 0 rppd w=2u l=3.6u
XR1Bn_loaded_3 R1Bn_loaded_2 R1Bn_loaded_3 0 rppd w=2u l=3.6u
XR1Bn_loaded_4 R1Bn_loaded_3 R1Bn_loaded_4 0 rppd w=2u l=3.6u
XR1Bn_loaded_5 R1Bn_loaded_4 R1Bn_loaded_5 0 rppd w=2u l=3.6u
XR1Bn_loaded_6 R1Bn_loaded_5 R1Bn_loaded_6 0 rppd w=2u l=3.6u
XR1Bn_loaded_7 R1Bn_loaded_6 R1Bn_loaded_7 0 rppd w=2u l=3.6u
XR1Bn_loaded_8 R1Bn_loaded_7 R1Bn_loaded_8 0 rppd w=2u l=3.6u
XR1Bn_loaded_9 R1Bn_loaded_8 R1Bn_loaded_9 0 rppd w=2u l=3.6u
XR1Bn_loaded_10 R1Bn_loaded_9 oa1_inp 0 rppd w=2u l=3.6u
XR2n_loaded_1 oa2_netn R2n_loaded_1 0 rppd w=2u l=3.6u
XR2n_loaded_2 R2n_loaded_1 R2n_loaded_2 0 rppd w=2u l=3.6u
XR2n_loaded_3 R2n_loaded_2 R2n_loaded_3 0 rppd w=2u l=3.6u
XR2n_loaded_4 R2n_loaded_3 R2n_loaded_4 0 rppd w=2u l=3.6u
XR2n_loaded_5 R2n_loaded_4 R2n_loaded_5 0 rppd w=2u l=3.6u
XR2n_loaded_6 R2n_loaded_5 R2n_loaded_6 0 rppd w=2u l=3.6u
XR2n_loaded_7 R2n_loaded_6 R2n_loaded_7 0 rppd w=2u l=3.6u
XR2n_loaded_8 R2n_loaded_7 R2n_loaded_8 0 rppd w=2u l=3.6u
XR2n_loaded_9 R2n_loaded_8 R2n_loaded_9 0 rppd w=2u l=3.6u
XR2n_loaded_10 R2n_loaded_9 R2n_loaded_10 0 rppd w=2u l=3.6u
XR2n_loaded_11 R2n_loaded_10 R2n_loaded_11 0 rppd w=2u l=3.6u
XR2n_loaded_12 R2n_loaded_11 R2n_loaded_12 0 rppd w=2u l=3.6u
XR2n_loaded_13 R2n_loaded_12 R2n_loaded_13 0 rppd w=2u l=3.6u
XR2n_loaded_14 R2n_loaded_13 R2n_loaded_14 0 rppd w=2u l=3.6u
XR2n_loaded_15 R2n_loaded_14 R2n_loaded_15 0 rppd w=2u l=3.6u
XR2n_loaded_16 R2n_loaded_15 R2n_loaded_16 0 rppd w=2u l=3.6u
XR2n_loaded_17 R2n_loaded_16 R2n_loaded_17 0 rppd w=2u l=3.6u
XR2n_loaded_18 R2n_loaded_17 R2n_loaded_18 0 rppd w=2u l=3.6u
XR2n_loaded_19 R2n_loaded_18 R2n_loaded_19 0 rppd w=2u l=3.6u
XR2n_loaded_20 R2n_loaded_19 oa1_inp 0 rppd w=2u l=3.6u
XCAn_loaded_1 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_2 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_3 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_4 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_5 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_6 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_7 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_8 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_9 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_10 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_11 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_12 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_13 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_14 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_15 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XCAn_loaded_16 oa1_inp oa1_netn cap_cmim w=16.7u l=16.7u
XR3n_loaded_1 oa1_netp R3n_loaded_1 0 rppd w=2u l=3.6u
XR3n_loaded_2 R3n_loaded_1 R3n_loaded_2 0 rppd w=2u l=3.6u
XR3n_loaded_3 R3n_loaded_2 R3n_loaded_3 0 rppd w=2u l=3.6u
XR3n_loaded_4 R3n_loaded_3 R3n_loaded_4 0 rppd w=2u l=3.6u
XR3n_loaded_5 R3n_loaded_4 R3n_loaded_5 0 rppd w=2u l=3.6u
XR3n_loaded_6 R3n_loaded_5 R3n_loaded_6 0 rppd w=2u l=3.6u
XR3n_loaded_7 R3n_loaded_6 R3n_loaded_7 0 rppd w=2u l=3.6u
XR3n_loaded_8 R3n_loaded_7 R3n_loaded_8 0 rppd w=2u l=3.6u
XR3n_loaded_9 R3n_loaded_8 R3n_loaded_9 0 rppd w=2u l=3.6u
XR3n_loaded_10 R3n_loaded_9 R3n_loaded_10 0 rppd w=2u l=3.6u
XR3n_loaded_11 R3n_loaded_10 R3n_loaded_11 0 rppd w=2u l=3.6u
XR3n_loaded_12 R3n_loaded_11 R3n_loaded_12 0 rppd w=2u l=3.6u
XR3n_loaded_13 R3n_loaded_12 R3n_loaded_13 0 rppd w=2u l=3.6u
XR3n_loaded_14 R3n_loaded_13 R3n_loaded_14 0 rppd w=2u l=3.6u
XR3n_loaded_15 R3n_loaded_14 R3n_loaded_15 0 rppd w=2u l=3.6u
XR3n_loaded_16 R3n_loaded_15 R3n_loaded_16 0 rppd w=2u l=3.6u
XR3n_loaded_17 R3n_loaded_16 R3n_loaded_17 0 rppd w=2u l=3.6u
XR3n_loaded_18 R3n_loaded_17 R3n_loaded_18 0 rppd w=2u l=3.6u
XR3n_loaded_19 R3n_loaded_18 R3n_loaded_19 0 rppd w=2u l=3.6u
XR3n_loaded_20 R3n_loaded_19 R3n_loaded_20 0 rppd w=2u l=3.6u
XR3n_loaded_21 R3n_loaded_20 oa2_inp 0 rppd w=2u l=3.6u
XCBn_loaded_1 oa2_inp oa2_netn cap_cmim w=16.7u l=16.7u
XCBn_loaded_2 oa2_inp oa2_netn cap_cmim w=16.7u l=16.7u
XCBn_loaded_3 oa2_inp oa2_netn cap_cmim w=16.7u l=16.7u
XCBn_loaded_4 oa2_inp oa2_netn cap_cmim w=16.7u l=16.7u
XCBn_loaded_5 oa2_inp oa2_netn cap_cmim w=16.7u l=16.7u
XCBn_loaded_6 oa2_inp oa2_netn cap_cmim w=16.7u l=16.7u
XCBn_loaded_7 oa2_inp oa2_netn cap_cmim w=16.7u l=16.7u
XCBn_loaded_8 oa2_inp oa2_netn cap_cmim w=16.7u l=16.7u
XCBn_loaded_9 oa2_inp oa2_netn cap_cmim w=16.7u l=16.7u
XR4n_loaded_1 oa2_inp R4n_loaded_1 0 rppd w=2u l=3.6u
XR4n_loaded_2 R4n_loaded_1 R4n_loaded_2 0 rppd w=2u l=3.6u
XR4n_loaded_3 R4n_loaded_2 R4n_loaded_3 0 rppd w=2u l=3.6u
XR4n_loaded_4 R4n_loaded_3 R4n_loaded_4 0 rppd w=2u l=3.6u
XR4n_loaded_5 R4n_loaded_4 R4n_loaded_5 0 rppd w=2u l=3.6u
XR4n_loaded_6 R4n_loaded_5 R4n_loaded_6 0 rppd w=2u l=3.6u
XR4n_loaded_7 R4n_loaded_6 R4n_loaded_7 0 rppd w=2u l=3.6u
XR4n_loaded_8 R4n_loaded_7 R4n_loaded_8 0 rppd w=2u l=3.6u
XR4n_loaded_9 R4n_loaded_8 R4n_loaded_9 0 rppd w=2u l=3.6u
XR4n_loaded_10 R4n_loaded_9 R4n_loaded_10 0 rppd w=2u l=3.6u
XR4n_loaded_11 R4n_loaded_10 R4n_loaded_11 0 rppd w=2u l=3.6u
XR4n_loaded_12 R4n_loaded_11 R4n_loaded_12 0 rppd w=2u l=3.6u
XR4n_loaded_13 R4n_loaded_12 R4n_loaded_13 0 rppd w=2u l=3.6u
XR4n_loaded_14 R4n_loaded_13 R4n_loaded_14 0 rppd w=2u l=3.6u
XR4n_loaded_15 R4n_loaded_14 R4n_loaded_15 0 rppd w=2u l=3.6u
XR4n_loaded_16 R4n_loaded_15 R4n_loaded_16 0 rppd w=2u l=3.6u
XR4n_loaded_17 R4n_loaded_16 R4n_loaded_17 0 rppd w=2u l=3.6u
XR4n_loaded_18 R4n_loaded_17 R4n_loaded_18 0 rppd w=2u l=3.6u
XR4n_loaded_19 R4n_loaded_18 R4n_loaded_19 0 rppd w=2u l=3.6u
XR4n_loaded_20 R4n_loaded_19 R4n_loaded_20 0 rppd w=2u l=3.6u
XR4n_loaded_21 R4n_loaded_20 R4n_loaded_21 0 rppd w=2u l=3.6u
XR4n_loaded_22 R4n_loaded_21 R4n_loaded_22 0 rppd w=2u l=3.6u
XR4n_loaded_23 R4n_loaded_22 R4n_loaded_23 0 rppd w=2u l=3.6u
XR4n_loaded_24 R4n_loaded_23 R4n_loaded_24 0 rppd w=2u l=3.6u
XR4n_loaded_25 R4n_loaded_24 R4n_loaded_25 0 rppd w=2u l=3.6u
XR4n_loaded_26 R4n_loaded_25 R4n_loaded_26 0 rppd w=2u l=3.6u
XR4n_loaded_27 R4n_loaded_26 oa2_netn 0 rppd w=2u l=3.6u
XC1n_loaded_1 oa2_inp vocm cap_cmim w=9.1u l=9.1u
XC1n_loaded_2 oa2_inp vocm cap_cmim w=9.1u l=9.1u
XC1n_loaded_3 oa2_inp vocm cap_cmim w=9.1u l=9.1u
Rloadn_loaded oa2_netn vload 5k
Cloadn_loaded oa2_netn vload 2p

* unloaded copy: OA1 is Xoa3, OA2 is Xoa4
Xoa3 vdd 0 pd oa3_ibias oa3_inp oa3_inn oa3_outp oa3_outn vocm oa3_cmo oa3_cmc ota
Ibias3 vdd oa3_ibias dc 10u
Xoa4 vdd 0 pd oa4_ibias oa4_inp oa4_inn oa4_outp oa4_outn vocm oa4_cmo oa4_cmc ota
Ibias4 vdd oa4_ibias dc 10u
Vdm3p oa3_outp oa3_netp dc 0 ac 0
Idm3p 0 oa3_outp dc 0 ac 0
Vdm3n oa3_outn oa3_netn dc 0 ac 0
Idm3n 0 oa3_outn dc 0 ac 0
Vcm3 oa3_cmo oa3_cmc dc 0 ac 0
Icm3 0 oa3_cmo dc 0 ac 0
Vdm4p oa4_outp oa4_netp dc 0 ac 0
Idm4p 0 oa4_outp dc 0 ac 0
Vdm4n oa4_outn oa4_netn dc 0 ac 0
Idm4n 0 oa4_outn dc 0 ac 0
Vcm4 oa4_cmo oa4_cmc dc 0 ac 0
Icm4 0 oa4_cmo dc 0 ac 0
XR1Ap_unloaded_1 vocm R1Ap_unloaded_1 0 rppd w=2u l=3.6u
XR1Ap_unloaded_2 R1Ap_unloaded_1 R1Ap_unloaded_2 0 rppd w=2u l=3.6u
XR1Ap_unloaded_3 R1Ap_unloaded_2 R1Ap_unloaded_3 0 rppd w=2u l=3.6u
XR1Ap_unloaded_4 R1Ap_unloaded_3 R1Ap_unloaded_4 0 rppd w=2u l=3.6u
XR1Ap_unloaded_5 R1Ap_unloaded_4 R1Ap_unloaded_5 0 rppd w=2u l=3.6u
XR1Ap_unloaded_6 R1Ap_unloaded_5 R1Ap_unloaded_6 0 rppd w=2u l=3.6u
XR1Ap_unloaded_7 R1Ap_unloaded_6 R1Ap_unloaded_7 0 rppd w=2u l=3.6u
XR1Ap_unloaded_8 R1Ap_unloaded_7 R1Ap_unloaded_8 0 rppd w=2u l=3.6u
XR1Ap_unloaded_9 R1Ap_unloaded_8 R1Ap_unloaded_9 0 rppd w=2u l=3.6u
XR1Ap_unloaded_10 R1Ap_unloaded_9 R1p_unloaded_MID 0 rppd w=2u l=3.6u
XR1Bp_unloaded_1 R1p_unloaded_MID R1Bp_unloaded_1 0 rppd w=2u l=3.6u
XR1Bp_unloaded_2 R1Bp_unloaded_1 R1Bp_unloaded_2 0 rppd w=2u l=3.6u
XR1Bp_unloaded_3 R1Bp_unloaded_2 R1Bp_unloaded_3 0 rppd w=2u l=3.6u
XR1Bp_unloaded_4 R1Bp_unloaded_3 R1Bp_unloaded_4 0 rppd w=2u l=3.6u
XR1Bp_unloaded_5 R1Bp_unloaded_4 R1Bp_unloaded_5 0 rppd w=2u l=3.6u
XR1Bp_unloaded_6 R1Bp_unloaded_5 R1Bp_unloaded_6 0 rppd w=2u l=3.6u
XR1Bp_unloaded_7 R1Bp_unloaded_6 R1Bp_unloaded_7 0 rppd w=2u l=3.6u
XR1Bp_unloaded_8 R1Bp_unloaded_7 R1Bp_unloaded_8 0 rppd w=2u l=3.6u
XR1Bp_unloaded_9 R1Bp_unloaded_8 R1Bp_unloaded_9 0 rppd w=2u l=3.6u
XR1Bp_unloaded_10 R1Bp_unloaded_9 oa3_inn 0 rppd w=2u l=3.6u
XR2p_unloaded_1 oa4_netp R2p_unloaded_1 0 rppd w=2u l=3.6u
XR2p_unloaded_2 R2p_unloaded_1 R2p_unloaded_2 0 rppd w=2u l=3.6u
XR2p_unloaded_3 R2p_unloaded_2 R2p_unloaded_3 0 rppd w=2u l=3.6u
XR2p_unloaded_4 R2p_unloaded_3 R2p_unloaded_4 0 rppd w=2u l=3.6u
XR2p_unloaded_5 R2p_unloaded_4 R2p_unloaded_5 0 rppd w=2u l=3.6u
XR2p_unloaded_6 R2p_unloaded_5 R2p_unloaded_6 0 rppd w=2u l=3.6u
XR2p_unloaded_7 R2p_unloaded_6 R2p_unloaded_7 0 rppd w=2u l=3.6u
XR2p_unloaded_8 R2p_unloaded_7 R2p_unloaded_8 0 rppd w=2u l=3.6u
XR2p_unloaded_9 R2p_unloaded_8 R2p_unloaded_9 0 rppd w=2u l=3.6u
XR2p_unloaded_10 R2p_unloaded_9 R2p_unloaded_10 0 rppd w=2u l=3.6u
XR2p_unloaded_11 R2p_unloaded_10 R2p_unloaded_11 0 rppd w=2u l=3.6u
XR2p_unloaded_12 R2p_unloaded_11 R2p_unloaded_12 0 rppd w=2u l=3.6u
XR2p_unloaded_13 R2p_unloaded_12 R2p_unloaded_13 0 rppd w=2u l=3.6u
XR2p_unloaded_14 R2p_unloaded_13 R2p_unloaded_14 0 rppd w=2u l=3.6u
XR2p_unloaded_15 R2p_unloaded_14 R2p_unloaded_15 0 rppd w=2u l=3.6u
XR2p_unloaded_16 R2p_unloaded_15 R2p_unloaded_16 0 rppd w=2u l=3.6u
XR2p_unloaded_17 R2p_unloaded_16 R2p_unloaded_17 0 rppd w=2u l=3.6u
XR2p_unloaded_18 R2p_unloaded_17 R2p_unloaded_18 0 rppd w=2u l=3.6u
XR2p_unloaded_19 R2p_unloaded_18 R2p_unloaded_19 0 rppd w=2u l=3.6u
XR2p_unloaded_20 R2p_unloaded_19 oa3_inn 0 rppd w=2u l=3.6u
XCAp_unloaded_1 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_2 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_3 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_4 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_5 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_6 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_7 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_8 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_9 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_10 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_11 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_12 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_13 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_14 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_15 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XCAp_unloaded_16 oa3_inn oa3_netp cap_cmim w=16.7u l=16.7u
XR3p_unloaded_1 oa3_netn R3p_unloaded_1 0 rppd w=2u l=3.6u
XR3p_unloaded_2 R3p_unloaded_1 R3p_unloaded_2 0 rppd w=2u l=3.6u
XR3p_unloaded_3 R3p_unloaded_2 R3p_unloaded_3 0 rppd w=2u l=3.6u
XR3p_unloaded_4 R3p_unloaded_3 R3p_unloaded_4 0 rppd w=2u l=3.6u
XR3p_unloaded_5 R3p_unloaded_4 R3p_unloaded_5 0 rppd w=2u l=3.6u
XR3p_unloaded_6 R3p_unloaded_5 R3p_unloaded_6 0 rppd w=2u l=3.6u
XR3p_unloaded_7 R3p_unloaded_6 R3p_unloaded_7 0 rppd w=2u l=3.6u
XR3p_unloaded_8 R3p_unloaded_7 R3p_unloaded_8 0 rppd w=2u l=3.6u
XR3p_unloaded_9 R3p_unloaded_8 R3p_unloaded_9 0 rppd w=2u l=3.6u
XR3p_unloaded_10 R3p_unloaded_9 R3p_unloaded_10 0 rppd w=2u l=3.6u
XR3p_unloaded_11 R3p_unloaded_10 R3p_unloaded_11 0 rppd w=2u l=3.6u
XR3p_unloaded_12 R3p_unloaded_11 R3p_unloaded_12 0 rppd w=2u l=3.6u
XR3p_unloaded_13 R3p_unloaded_12 R3p_unloaded_13 0 rppd w=2u l=3.6u
XR3p_unloaded_14 R3p_unloaded_13 R3p_unloaded_14 0 rppd w=2u l=3.6u
XR3p_unloaded_15 R3p_unloaded_14 R3p_unloaded_15 0 rppd w=2u l=3.6u
XR3p_unloaded_16 R3p_unloaded_15 R3p_unloaded_16 0 rppd w=2u l=3.6u
XR3p_unloaded_17 R3p_unloaded_16 R3p_unloaded_17 0 rppd w=2u l=3.6u
XR3p_unloaded_18 R3p_unloaded_17 R3p_unloaded_18 0 rppd w=2u l=3.6u
XR3p_unloaded_19 R3p_unloaded_18 R3p_unloaded_19 0 rppd w=2u l=3.6u
XR3p_unloaded_20 R3p_unloaded_19 R3p_unloaded_20 0 rppd w=2u l=3.6u
XR3p_unloaded_21 R3p_unloaded_20 oa4_inn 0 rppd w=2u l=3.6u
XCBp_unloaded_1 oa4_inn oa4_netp cap_cmim w=16.7u l=16.7u
XCBp_unloaded_2 oa4_inn oa4_netp cap_cmim w=16.7u l=16.7u
XCBp_unloaded_3 oa4_inn oa4_netp cap_cmim w=16.7u l=16.7u
XCBp_unloaded_4 oa4_inn oa4_netp cap_cmim w=16.7u l=16.7u
XCBp_unloaded_5 oa4_inn oa4_netp cap_cmim w=16.7u l=16.7u
XCBp_unloaded_6 oa4_inn oa4_netp cap_cmim w=16.7u l=16.7u
XCBp_unloaded_7 oa4_inn oa4_netp cap_cmim w=16.7u l=16.7u
XCBp_unloaded_8 oa4_inn oa4_netp cap_cmim w=16.7u l=16.7u
XCBp_unloaded_9 oa4_inn oa4_netp cap_cmim w=16.7u l=16.7u
XR4p_unloaded_1 oa4_inn R4p_unloaded_1 0 rppd w=2u l=3.6u
XR4p_unloaded_2 R4p_unloaded_1 R4p_unloaded_2 0 rppd w=2u l=3.6u
XR4p_unloaded_3 R4p_unloaded_2 R4p_unloaded_3 0 rppd w=2u l=3.6u
XR4p_unloaded_4 R4p_unloaded_3 R4p_unloaded_4 0 rppd w=2u l=3.6u
XR4p_unloaded_5 R4p_unloaded_4 R4p_unloaded_5 0 rppd w=2u l=3.6u
XR4p_unloaded_6 R4p_unloaded_5 R4p_unloaded_6 0 rppd w=2u l=3.6u
XR4p_unloaded_7 R4p_unloaded_6 R4p_unloaded_7 0 rppd w=2u l=3.6u
XR4p_unloaded_8 R4p_unloaded_7 R4p_unloaded_8 0 rppd w=2u l=3.6u
XR4p_unloaded_9 R4p_unloaded_8 R4p_unloaded_9 0 rppd w=2u l=3.6u
XR4p_unloaded_10 R4p_unloaded_9 R4p_unloaded_10 0 rppd w=2u l=3.6u
XR4p_unloaded_11 R4p_unloaded_10 R4p_unloaded_11 0 rppd w=2u l=3.6u
XR4p_unloaded_12 R4p_unloaded_11 R4p_unloaded_12 0 rppd w=2u l=3.6u
XR4p_unloaded_13 R4p_unloaded_12 R4p_unloaded_13 0 rppd w=2u l=3.6u
XR4p_unloaded_14 R4p_unloaded_13 R4p_unloaded_14 0 rppd w=2u l=3.6u
XR4p_unloaded_15 R4p_unloaded_14 R4p_unloaded_15 0 rppd w=2u l=3.6u
XR4p_unloaded_16 R4p_unloaded_15 R4p_unloaded_16 0 rppd w=2u l=3.6u
XR4p_unloaded_17 R4p_unloaded_16 R4p_unloaded_17 0 rppd w=2u l=3.6u
XR4p_unloaded_18 R4p_unloaded_17 R4p_unloaded_18 0 rppd w=2u l=3.6u
XR4p_unloaded_19 R4p_unloaded_18 R4p_unloaded_19 0 rppd w=2u l=3.6u
XR4p_unloaded_20 R4p_unloaded_19 R4p_unloaded_20 0 rppd w=2u l=3.6u
XR4p_unloaded_21 R4p_unloaded_20 R4p_unloaded_21 0 rppd w=2u l=3.6u
XR4p_unloaded_22 R4p_unloaded_21 R4p_unloaded_22 0 rppd w=2u l=3.6u
XR4p_unloaded_23 R4p_unloaded_22 R4p_unloaded_23 0 rppd w=2u l=3.6u
XR4p_unloaded_24 R4p_unloaded_23 R4p_unloaded_24 0 rppd w=2u l=3.6u
XR4p_unloaded_25 R4p_unloaded_24 R4p_unloaded_25 0 rppd w=2u l=3.6u
XR4p_unloaded_26 R4p_unloaded_25 R4p_unloaded_26 0 rppd w=2u l=3.6u
XR4p_unloaded_27 R4p_unloaded_26 oa4_netp 0 rppd w=2u l=3.6u
XC1p_unloaded_1 oa4_inn vocm cap_cmim w=9.1u l=9.1u
XC1p_unloaded_2 oa4_inn vocm cap_cmim w=9.1u l=9.1u
XC1p_unloaded_3 oa4_inn vocm cap_cmim w=9.1u l=9.1u
XR1An_unloaded_1 vocm R1An_unloaded_1 0 rppd w=2u l=3.6u
XR1An_unloaded_2 R1An_unloaded_1 R1An_unloaded_2 0 rppd w=2u l=3.6u
XR1An_unloaded_3 R1An_unloaded_2 R1An_unloaded_3 0 rppd w=2u l=3.6u
XR1An_unloaded_4 R1An_unloaded_3 R1An_unloaded_4 0 rppd w=2u l=3.6u
XR1An_unloaded_5 R1An_unloaded_4 R1An_unloaded_5 0 rppd w=2u l=3.6u
XR1An_unloaded_6 R1An_unloaded_5 R1An_unloaded_6 0 rppd w=2u l=3.6u
XR1An_unloaded_7 R1An_unloaded_6 R1An_unloaded_7 0 rppd w=2u l=3.6u
XR1An_unloaded_8 R1An_unloaded_7 R1An_unloaded_8 0 rppd w=2u l=3.6u
XR1An_unloaded_9 R1An_unloaded_8 R1An_unloaded_9 0 rppd w=2u l=3.6u
XR1An_unloaded_10 R1An_unloaded_9 R1n_unloaded_MID 0 rppd w=2u l=3.6u
XR1Bn_unloaded_1 R1n_unloaded_MID R1Bn_unloaded_1 0 rppd w=2u l=3.6u
XR1Bn_unloaded_2 R1Bn_unloaded_1 R1Bn_unloaded_2 0 rppd w=2u l=3.6u
XR1Bn_unloaded_3 R1Bn_unloaded_2 R1Bn_unloaded_3 0 rppd w=2u l=3.6u
XR1Bn_unloaded_4 R1Bn_unloaded_3 R1Bn_unloaded_4 0 rppd w=2u l=3.6u
XR1Bn_unloaded_5 R1Bn_unloaded_4 R1Bn_unloaded_5 0 rppd w=2u l=3.6u
XR1Bn_unloaded_6 R1Bn_unloaded_5 R1Bn_unloaded_6 0 rppd w=2u l=3.6u
XR1Bn_unloaded_7 R1Bn_unloaded_6 R1Bn_unloaded_7 0 rppd w=2u l=3.6u
XR1Bn_unloaded_8 R1Bn_unloaded_7 R1Bn_unloaded_8 0 rppd w=2u l=3.6u
XR1Bn_unloaded_9 R1Bn_unloaded_8 R1Bn_unloaded_9 0 rppd w=2u l=3.6u
XR1Bn_unloaded_10 R1Bn_unloaded_9 oa3_inp 0 rppd w=2u l=3.6u
XR2n_unloaded_1 oa4_netn R2n_unloaded_1 0 rppd w=2u l=3.6u
XR2n_unloaded_2 R2n_unloaded_1 R2n_unloaded_2 0 rppd w=2u l=3.6u
XR2n_unloaded_3 R2n_unloaded_2 R2n_unloaded_3 0 rppd w=2u l=3.6u
XR2n_unloaded_4 R2n_unloaded_3 R2n_unloaded_4 0 rppd w=2u l=3.6u
XR2n_unloaded_5 R2n_unloaded_4 R2n_unloaded_5 0 rppd w=2u l=3.6u
XR2n_unloaded_6 R2n_unloaded_5 R2n_unloaded_6 0 rppd w=2u l=3.6u
XR2n_unloaded_7 R2n_unloaded_6 R2n_unloaded_7 0 rppd w=2u l=3.6u
XR2n_unloaded_8 R2n_unloaded_7 R2n_unloaded_8 0 rppd w=2u l=3.6u
XR2n_unloaded_9 R2n_unloaded_8 R2n_unloaded_9 0 rppd w=2u l=3.6u
XR2n_unloaded_10 R2n_unloaded_9 R2n_unloaded_10 0 rppd w=2u l=3.6u
XR2n_unloaded_11 R2n_unloaded_10 R2n_unloaded_11 0 rppd w=2u l=3.6u
XR2n_unloaded_12 R2n_unloaded_11 R2n_unloaded_12 0 rppd w=2u l=3.6u
XR2n_unloaded_13 R2n_unloaded_12 R2n_unloaded_13 0 rppd w=2u l=3.6u
XR2n_unloaded_14 R2n_unloaded_13 R2n_unloaded_14 0 rppd w=2u l=3.6u
XR2n_unloaded_15 R2n_unloaded_14 R2n_unloaded_15 0 rppd w=2u l=3.6u
XR2n_unloaded_16 R2n_unloaded_15 R2n_unloaded_16 0 rppd w=2u l=3.6u
XR2n_unloaded_17 R2n_unloaded_16 R2n_unloaded_17 0 rppd w=2u l=3.6u
XR2n_unloaded_18 R2n_unloaded_17 R2n_unloaded_18 0 rppd w=2u l=3.6u
XR2n_unloaded_19 R2n_unloaded_18 R2n_unloaded_19 0 rppd w=2u l=3.6u
XR2n_unloaded_20 R2n_unloaded_19 oa3_inp 0 rppd w=2u l=3.6u
XCAn_unloaded_1 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_2 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_3 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_4 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_5 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_6 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_7 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_8 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_9 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_10 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_11 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_12 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_13 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_14 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_15 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XCAn_unloaded_16 oa3_inp oa3_netn cap_cmim w=16.7u l=16.7u
XR3n_unloaded_1 oa3_netp R3n_unloaded_1 0 rppd w=2u l=3.6u
XR3n_unloaded_2 R3n_unloaded_1 R3n_unloaded_2 0 rppd w=2u l=3.6u
XR3n_unloaded_3 R3n_unloaded_2 R3n_unloaded_3 0 rppd w=2u l=3.6u
XR3n_unloaded_4 R3n_unloaded_3 R3n_unloaded_4 0 rppd w=2u l=3.6u
XR3n_unloaded_5 R3n_unloaded_4 R3n_unloaded_5 0 rppd w=2u l=3.6u
XR3n_unloaded_6 R3n_unloaded_5 R3n_unloaded_6 0 rppd w=2u l=3.6u
XR3n_unloaded_7 R3n_unloaded_6 R3n_unloaded_7 0 rppd w=2u l=3.6u
XR3n_unloaded_8 R3n_unloaded_7 R3n_unloaded_8 0 rppd w=2u l=3.6u
XR3n_unloaded_9 R3n_unloaded_8 R3n_unloaded_9 0 rppd w=2u l=3.6u
XR3n_unloaded_10 R3n_unloaded_9 R3n_unloaded_10 0 rppd w=2u l=3.6u
XR3n_unloaded_11 R3n_unloaded_10 R3n_unloaded_11 0 rppd w=2u l=3.6u
XR3n_unloaded_12 R3n_unloaded_11 R3n_unloaded_12 0 rppd w=2u l=3.6u
XR3n_unloaded_13 R3n_unloaded_12 R3n_unloaded_13 0 rppd w=2u l=3.6u
XR3n_unloaded_14 R3n_unloaded_13 R3n_unloaded_14 0 rppd w=2u l=3.6u
XR3n_unloaded_15 R3n_unloaded_14 R3n_unloaded_15 0 rppd w=2u l=3.6u
XR3n_unloaded_16 R3n_unloaded_15 R3n_unloaded_16 0 rppd w=2u l=3.6u
XR3n_unloaded_17 R3n_unloaded_16 R3n_unloaded_17 0 rppd w=2u l=3.6u
XR3n_unloaded_18 R3n_unloaded_17 R3n_unloaded_18 0 rppd w=2u l=3.6u
XR3n_unloaded_19 R3n_unloaded_18 R3n_unloaded_19 0 rppd w=2u l=3.6u
XR3n_unloaded_20 R3n_unloaded_19 R3n_unloaded_20 0 rppd w=2u l=3.6u
XR3n_unloaded_21 R3n_unloaded_20 oa4_inp 0 rppd w=2u l=3.6u
XCBn_unloaded_1 oa4_inp oa4_netn cap_cmim w=16.7u l=16.7u
XCBn_unloaded_2 oa4_inp oa4_netn cap_cmim w=16.7u l=16.7u
XCBn_unloaded_3 oa4_inp oa4_netn cap_cmim w=16.7u l=16.7u
XCBn_unloaded_4 oa4_inp oa4_netn cap_cmim w=16.7u l=16.7u
XCBn_unloaded_5 oa4_inp oa4_netn cap_cmim w=16.7u l=16.7u
XCBn_unloaded_6 oa4_inp oa4_netn cap_cmim w=16.7u l=16.7u
XCBn_unloaded_7 oa4_inp oa4_netn cap_cmim w=16.7u l=16.7u
XCBn_unloaded_8 oa4_inp oa4_netn cap_cmim w=16.7u l=16.7u
XCBn_unloaded_9 oa4_inp oa4_netn cap_cmim w=16.7u l=16.7u
XR4n_unloaded_1 oa4_inp R4n_unloaded_1 0 rppd w=2u l=3.6u
XR4n_unloaded_2 R4n_unloaded_1 R4n_unloaded_2 0 rppd w=2u l=3.6u
XR4n_unloaded_3 R4n_unloaded_2 R4n_unloaded_3 0 rppd w=2u l=3.6u
XR4n_unloaded_4 R4n_unloaded_3 R4n_unloaded_4 0 rppd w=2u l=3.6u
XR4n_unloaded_5 R4n_unloaded_4 R4n_unloaded_5 0 rppd w=2u l=3.6u
XR4n_unloaded_6 R4n_unloaded_5 R4n_unloaded_6 0 rppd w=2u l=3.6u
XR4n_unloaded_7 R4n_unloaded_6 R4n_unloaded_7 0 rppd w=2u l=3.6u
XR4n_unloaded_8 R4n_unloaded_7 R4n_unloaded_8 0 rppd w=2u l=3.6u
XR4n_unloaded_9 R4n_unloaded_8 R4n_unloaded_9 0 rppd w=2u l=3.6u
XR4n_unloaded_10 R4n_unloaded_9 R4n_unloaded_10 0 rppd w=2u l=3.6u
XR4n_unloaded_11 R4n_unloaded_10 R4n_unloaded_11 0 rppd w=2u l=3.6u
XR4n_unloaded_12 R4n_unloaded_11 R4n_unloaded_12 0 rppd w=2u l=3.6u
XR4n_unloaded_13 R4n_unloaded_12 R4n_unloaded_13 0 rppd w=2u l=3.6u
XR4n_unloaded_14 R4n_unloaded_13 R4n_unloaded_14 0 rppd w=2u l=3.6u
XR4n_unloaded_15 R4n_unloaded_14 R4n_unloaded_15 0 rppd w=2u l=3.6u
XR4n_unloaded_16 R4n_unloaded_15 R4n_unloaded_16 0 rppd w=2u l=3.6u
XR4n_unloaded_17 R4n_unloaded_16 R4n_unloaded_17 0 rppd w=2u l=3.6u
XR4n_unloaded_18 R4n_unloaded_17 R4n_unloaded_18 0 rppd w=2u l=3.6u
XR4n_unloaded_19 R4n_unloaded_18 R4n_unloaded_19 0 rppd w=2u l=3.6u
XR4n_unloaded_20 R4n_unloaded_19 R4n_unloaded_20 0 rppd w=2u l=3.6u
XR4n_unloaded_21 R4n_unloaded_20 R4n_unloaded_21 0 rppd w=2u l=3.6u
XR4n_unloaded_22 R4n_unloaded_21 R4n_unloaded_22 0 rppd w=2u l=3.6u
XR4n_unloaded_23 R4n_unloaded_22 R4n_unloaded_23 0 rppd w=2u l=3.6u
XR4n_unloaded_24 R4n_unloaded_23 R4n_unloaded_24 0 rppd w=2u l=3.6u
XR4n_unloaded_25 R4n_unloaded_24 R4n_unloaded_25 0 rppd w=2u l=3.6u
XR4n_unloaded_26 R4n_unloaded_25 R4n_unloaded_26 0 rppd w=2u l=3.6u
XR4n_unloaded_27 R4n_unloaded_26 oa4_netn 0 rppd w=2u l=3.6u
XC1n_unloaded_1 oa4_inp vocm cap_cmim w=9.1u l=9.1u
XC1n_unloaded_2 oa4_inp vocm cap_cmim w=9.1u l=9.1u
XC1n_unloaded_3 oa4_inp vocm cap_cmim w=9.1u l=9.1u

.control
set norefvalue
* DM probes of OA1
alter @Vdm1p[acmag] = 1
alter @Vdm1n[acmag] = 1
alter @Vdm1n[acphase] = 180
alter @Vdm3p[acmag] = 1
alter @Vdm3n[acmag] = 1
alter @Vdm3n[acphase] = 180
ac dec 50 1 20g
set p_dm_oa1_v = $curplot
let dm1_vv = (v(oa1_outp) - v(oa1_outn))/2
let dm1_iv = (i(Vdm1p) - i(Vdm1n))/2
let dm3_vv = (v(oa3_outp) - v(oa3_outn))/2
let dm3_iv = (i(Vdm3p) - i(Vdm3n))/2
alter @Vdm1p[acmag] = 0
alter @Vdm1n[acmag] = 0
alter @Vdm3p[acmag] = 0
alter @Vdm3n[acmag] = 0
alter @Idm1p[acmag] = 1
alter @Idm1n[acmag] = 1
alter @Idm1n[acphase] = 180
alter @Idm3p[acmag] = 1
alter @Idm3n[acmag] = 1
alter @Idm3n[acphase] = 180
ac dec 50 1 20g
set p_dm_oa1_i = $curplot
let dm1_vi = (v(oa1_outp) - v(oa1_outn))/2
let dm1_ii = (i(Vdm1p) - i(Vdm1n))/2
let dm3_vi = (v(oa3_outp) - v(oa3_outn))/2
let dm3_ii = (i(Vdm3p) - i(Vdm3n))/2
alter @Idm1p[acmag] = 0
alter @Idm1n[acmag] = 0
alter @Idm3p[acmag] = 0
alter @Idm3n[acmag] = 0
* DM probes of OA2
alter @Vdm2p[acmag] = 1
alter @Vdm2n[acmag] = 1
alter @Vdm2n[acphase] = 180
alter @Vdm4p[acmag] = 1
alter @Vdm4n[acmag] = 1
alter @Vdm4n[acphase] = 180
ac dec 50 1 20g
set p_dm_oa2_v = $curplot
let dm2_vv = (v(oa2_outp) - v(oa2_outn))/2
let dm2_iv = (i(Vdm2p) - i(Vdm2n))/2
let dm4_vv = (v(oa4_outp) - v(oa4_outn))/2
let dm4_iv = (i(Vdm4p) - i(Vdm4n))/2
alter @Vdm2p[acmag] = 0
alter @Vdm2n[acmag] = 0
alter @Vdm4p[acmag] = 0
alter @Vdm4n[acmag] = 0
alter @Idm2p[acmag] = 1
alter @Idm2n[acmag] = 1
alter @Idm2n[acphase] = 180
alter @Idm4p[acmag] = 1
alter @Idm4n[acmag] = 1
alter @Idm4n[acphase] = 180
ac dec 50 1 20g
set p_dm_oa2_i = $curplot
let dm2_vi = (v(oa2_outp) - v(oa2_outn))/2
let dm2_ii = (i(Vdm2p) - i(Vdm2n))/2
let dm4_vi = (v(oa4_outp) - v(oa4_outn))/2
let dm4_ii = (i(Vdm4p) - i(Vdm4n))/2
alter @Idm2p[acmag] = 0
alter @Idm2n[acmag] = 0
alter @Idm4p[acmag] = 0
alter @Idm4n[acmag] = 0
* CM probes of OA1
alter @Vcm1[acmag] = 1
alter @Vcm3[acmag] = 1
ac dec 50 1 20g
set p_cm_oa1_v = $curplot
let cm1_vv = v(oa1_cmo)
let cm1_iv = i(Vcm1)
let cm3_vv = v(oa3_cmo)
let cm3_iv = i(Vcm3)
alter @Vcm1[acmag] = 0
alter @Vcm3[acmag] = 0
alter @Icm1[acmag] = 1
alter @Icm3[acmag] = 1
ac dec 50 1 20g
set p_cm_oa1_i = $curplot
let cm1_vi = v(oa1_cmo)
let cm1_ii = i(Vcm1)
let cm3_vi = v(oa3_cmo)
let cm3_ii = i(Vcm3)
alter @Icm1[acmag] = 0
alter @Icm3[acmag] = 0
* CM probes of OA2
alter @Vcm2[acmag] = 1
alter @Vcm4[acmag] = 1
ac dec 50 1 20g
set p_cm_oa2_v = $curplot
let cm2_vv = v(oa2_cmo)
let cm2_iv = i(Vcm2)
let cm4_vv = v(oa4_cmo)
let cm4_iv = i(Vcm4)
alter @Vcm2[acmag] = 0
alter @Vcm4[acmag] = 0
alter @Icm2[acmag] = 1
alter @Icm4[acmag] = 1
ac dec 50 1 20g
set p_cm_oa2_i = $curplot
let cm2_vi = v(oa2_cmo)
let cm2_ii = i(Vcm2)
let cm4_vi = v(oa4_cmo)
let cm4_ii = i(Vcm4)
alter @Icm2[acmag] = 0
alter @Icm4[acmag] = 0
* loop gains by Tian's formula
* Each loop gain must have its DC sign, and a wrong one moves the frequency of the
* _dc measure below the sweep, so that the measure fails. OA2's DM loop gain is
* negative because, with OA2's outputs cut, OA1 closes a positive loop through the
* crossed R3, R4 and R2. OA1's CM loop gain is positive, because CA blocks the only
* DC path from OA1's output common mode to its input. OA2's is negative, because R4
* returns R3/(R3 + R4) of its output common mode to its input, and with the CMFB cut
* the OTA's own common-mode gain through its tail is well above (R3 + R4)/R3, so the
* cut leaves a positive loop that the CMFB holds. A negative loop gain's phase starts
* at -180 degrees, and the margin read from there is the distance from -1 on the
* Nyquist plot. A reversed CMFB flips both CM signs.
let dm1_t = -1/(1 - 1/(2*({$p_dm_oa1_v}.dm1_iv*{$p_dm_oa1_i}.dm1_vi - {$p_dm_oa1_v}.dm1_vv*{$p_dm_oa1_i}.dm1_ii) + {$p_dm_oa1_v}.dm1_vv + {$p_dm_oa1_i}.dm1_ii))
let dm1_t_db = db(dm1_t)
let dm1_t_deg = 180/pi*cph(dm1_t)
let dm1_t_at = real(frequency[0])*10^(-2*(real(dm1_t[0]) le 0))
meas ac dm_oa1_dc find dm1_t_db at=$&dm1_t_at
meas ac dm_oa1_fc when dm1_t_db=0 fall=1
meas ac dm_oa1_phase find dm1_t_deg at=dm_oa1_fc
let dm3_t = -1/(1 - 1/(2*({$p_dm_oa1_v}.dm3_iv*{$p_dm_oa1_i}.dm3_vi - {$p_dm_oa1_v}.dm3_vv*{$p_dm_oa1_i}.dm3_ii) + {$p_dm_oa1_v}.dm3_vv + {$p_dm_oa1_i}.dm3_ii))
let dm3_t_db = db(dm3_t)
let dm3_t_deg = 180/pi*cph(dm3_t)
let dm3_t_at = real(frequency[0])*10^(-2*(real(dm3_t[0]) le 0))
meas ac dm_oa1_unloaded_dc find dm3_t_db at=$&dm3_t_at
meas ac dm_oa1_unloaded_fc when dm3_t_db=0 fall=1
meas ac dm_oa1_unloaded_phase find dm3_t_deg at=dm_oa1_unloaded_fc
let dm2_t = -1/(1 - 1/(2*({$p_dm_oa2_v}.dm2_iv*{$p_dm_oa2_i}.dm2_vi - {$p_dm_oa2_v}.dm2_vv*{$p_dm_oa2_i}.dm2_ii) + {$p_dm_oa2_v}.dm2_vv + {$p_dm_oa2_i}.dm2_ii))
let dm2_t_db = db(dm2_t)
let dm2_t_deg = 180/pi*cph(dm2_t)
let dm2_t_at = real(frequency[0])*10^(-2*(real(dm2_t[0]) ge 0))
meas ac dm_oa2_dc find dm2_t_db at=$&dm2_t_at
meas ac dm_oa2_fc when dm2_t_db=0 fall=1
meas ac dm_oa2_phase find dm2_t_deg at=dm_oa2_fc
let dm4_t = -1/(1 - 1/(2*({$p_dm_oa2_v}.dm4_iv*{$p_dm_oa2_i}.dm4_vi - {$p_dm_oa2_v}.dm4_vv*{$p_dm_oa2_i}.dm4_ii) + {$p_dm_oa2_v}.dm4_vv + {$p_dm_oa2_i}.dm4_ii))
let dm4_t_db = db(dm4_t)
let dm4_t_deg = 180/pi*cph(dm4_t)
let dm4_t_at = real(frequency[0])*10^(-2*(real(dm4_t[0]) ge 0))
meas ac dm_oa2_unloaded_dc find dm4_t_db at=$&dm4_t_at
meas ac dm_oa2_unloaded_fc when dm4_t_db=0 fall=1
meas ac dm_oa2_unloaded_phase find dm4_t_deg at=dm_oa2_unloaded_fc
let cm1_t = -1/(1 - 1/(2*({$p_cm_oa1_v}.cm1_iv*{$p_cm_oa1_i}.cm1_vi - {$p_cm_oa1_v}.cm1_vv*{$p_cm_oa1_i}.cm1_ii) + {$p_cm_oa1_v}.cm1_vv + {$p_cm_oa1_i}.cm1_ii))
let cm1_t_db = db(cm1_t)
let cm1_t_deg = 180/pi*cph(cm1_t)
let cm1_t_at = real(frequency[0])*10^(-2*(real(cm1_t[0]) le 0))
meas ac cm_oa1_dc find cm1_t_db at=$&cm1_t_at
meas ac cm_oa1_fc when cm1_t_db=0 fall=1
meas ac cm_oa1_phase find cm1_t_deg at=cm_oa1_fc
let cm3_t = -1/(1 - 1/(2*({$p_cm_oa1_v}.cm3_iv*{$p_cm_oa1_i}.cm3_vi - {$p_cm_oa1_v}.cm3_vv*{$p_cm_oa1_i}.cm3_ii) + {$p_cm_oa1_v}.cm3_vv + {$p_cm_oa1_i}.cm3_ii))
let cm3_t_db = db(cm3_t)
let cm3_t_deg = 180/pi*cph(cm3_t)
let cm3_t_at = real(frequency[0])*10^(-2*(real(cm3_t[0]) le 0))
meas ac cm_oa1_unloaded_dc find cm3_t_db at=$&cm3_t_at
meas ac cm_oa1_unloaded_fc when cm3_t_db=0 fall=1
meas ac cm_oa1_unloaded_phase find cm3_t_deg at=cm_oa1_unloaded_fc
let cm2_t = -1/(1 - 1/(2*({$p_cm_oa2_v}.cm2_iv*{$p_cm_oa2_i}.cm2_vi - {$p_cm_oa2_v}.cm2_vv*{$p_cm_oa2_i}.cm2_ii) + {$p_cm_oa2_v}.cm2_vv + {$p_cm_oa2_i}.cm2_ii))
let cm2_t_db = db(cm2_t)
let cm2_t_deg = 180/pi*cph(cm2_t)
let cm2_t_at = real(frequency[0])*10^(-2*(real(cm2_t[0]) ge 0))
meas ac cm_oa2_dc find cm2_t_db at=$&cm2_t_at
meas ac cm_oa2_fc when cm2_t_db=0 fall=1
meas ac cm_oa2_phase find cm2_t_deg at=cm_oa2_fc
let cm4_t = -1/(1 - 1/(2*({$p_cm_oa2_v}.cm4_iv*{$p_cm_oa2_i}.cm4_vi - {$p_cm_oa2_v}.cm4_vv*{$p_cm_oa2_i}.cm4_ii) + {$p_cm_oa2_v}.cm4_vv + {$p_cm_oa2_i}.cm4_ii))
let cm4_t_db = db(cm4_t)
let cm4_t_deg = 180/pi*cph(cm4_t)
let cm4_t_at = real(frequency[0])*10^(-2*(real(cm4_t[0]) ge 0))
meas ac cm_oa2_unloaded_dc find cm4_t_db at=$&cm4_t_at
meas ac cm_oa2_unloaded_fc when cm4_t_db=0 fall=1
meas ac cm_oa2_unloaded_phase find cm4_t_deg at=cm_oa2_unloaded_fc
* figures: DC gains at the bottom of the sweep, phase margins folded into -180
* to 180 degrees, and the worst of the two OTAs
let dm_gain_oa1_db = dm_oa1_dc
let dm_fc_oa1_mhz = dm_oa1_fc/1e6
let dm_pm_oa1_deg = 180 + dm_oa1_phase - 360*floor((360 + dm_oa1_phase)/360)
let dm_gain_oa2_db = dm_oa2_dc
let dm_fc_oa2_mhz = dm_oa2_fc/1e6
let dm_pm_oa2_deg = 180 + dm_oa2_phase - 360*floor((360 + dm_oa2_phase)/360)
let dm_pm_deg = (dm_pm_oa1_deg + dm_pm_oa2_deg - abs(dm_pm_oa1_deg - dm_pm_oa2_deg))/2
let dm_gain_oa1_unloaded_db = dm_oa1_unloaded_dc
let dm_fc_oa1_unloaded_mhz = dm_oa1_unloaded_fc/1e6
let dm_pm_oa1_unloaded_deg = 180 + dm_oa1_unloaded_phase - 360*floor((360 + dm_oa1_unloaded_phase)/360)
let dm_gain_oa2_unloaded_db = dm_oa2_unloaded_dc
let dm_fc_oa2_unloaded_mhz = dm_oa2_unloaded_fc/1e6
let dm_pm_oa2_unloaded_deg = 180 + dm_oa2_unloaded_phase - 360*floor((360 + dm_oa2_unloaded_phase)/360)
let dm_pm_unloaded_deg = (dm_pm_oa1_unloaded_deg + dm_pm_oa2_unloaded_deg - abs(dm_pm_oa1_unloaded_deg - dm_pm_oa2_unloaded_deg))/2
let cm_gain_oa1_db = cm_oa1_dc
let cm_fc_oa1_mhz = cm_oa1_fc/1e6
let cm_pm_oa1_deg = 180 + cm_oa1_phase - 360*floor((360 + cm_oa1_phase)/360)
let cm_gain_oa2_db = cm_oa2_dc
let cm_fc_oa2_mhz = cm_oa2_fc/1e6
let cm_pm_oa2_deg = 180 + cm_oa2_phase - 360*floor((360 + cm_oa2_phase)/360)
let cm_pm_deg = (cm_pm_oa1_deg + cm_pm_oa2_deg - abs(cm_pm_oa1_deg - cm_pm_oa2_deg))/2
let cm_gain_oa1_unloaded_db = cm_oa1_unloaded_dc
let cm_fc_oa1_unloaded_mhz = cm_oa1_unloaded_fc/1e6
let cm_pm_oa1_unloaded_deg = 180 + cm_oa1_unloaded_phase - 360*floor((360 + cm_oa1_unloaded_phase)/360)
let cm_gain_oa2_unloaded_db = cm_oa2_unloaded_dc
let cm_fc_oa2_unloaded_mhz = cm_oa2_unloaded_fc/1e6
let cm_pm_oa2_unloaded_deg = 180 + cm_oa2_unloaded_phase - 360*floor((360 + cm_oa2_unloaded_phase)/360)
let cm_pm_unloaded_deg = (cm_pm_oa1_unloaded_deg + cm_pm_oa2_unloaded_deg - abs(cm_pm_oa1_unloaded_deg - cm_pm_oa2_unloaded_deg))/2
print dm_gain_oa1_db
print dm_fc_oa1_mhz
print dm_pm_oa1_deg
print dm_gain_oa2_db
print dm_fc_oa2_mhz
print dm_pm_oa2_deg
print dm_pm_deg
print dm_gain_oa1_unloaded_db
print dm_fc_oa1_unloaded_mhz
print dm_pm_oa1_unloaded_deg
print dm_gain_oa2_unloaded_db
print dm_fc_oa2_unloaded_mhz
print dm_pm_oa2_unloaded_deg
print dm_pm_unloaded_deg
print cm_gain_oa1_db
print cm_fc_oa1_mhz
print cm_pm_oa1_deg
print cm_gain_oa2_db
print cm_fc_oa2_mhz
print cm_pm_oa2_deg
print cm_pm_deg
print cm_gain_oa1_unloaded_db
print cm_fc_oa1_unloaded_mhz
print cm_pm_oa1_unloaded_deg
print cm_gain_oa2_unloaded_db
print cm_fc_oa2_unloaded_mhz
print cm_pm_oa2_unloaded_deg
print cm_pm_unloaded_deg
.endc
.end
