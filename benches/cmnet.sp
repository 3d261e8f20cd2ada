* cmnet: OA1's common-mode loop through the biquad network, CMFB cut
* Written by nilnotchkit.blocks.benches from the design point design/notch.toml
* and the scaling engine's whole units for engine.design(1.05, 0.75), as the
* loops deck.
*
* The same two copies as the loops deck, each with OA1's CMFB closed at DC and cut
* from 1 Hz up. OA1's output common mode returns to its input only through OA2: R3
* and R4 divide it onto OA2's input, OA2's CMFB holds most of it off OA2's output,
* and R2 and R1 divide what is left onto OA1's input, where OA1's own common-mode
* gain, with its CMFB cut, closes the loop. The loop is positive, so Tian's loop
* gain T reads negative at DC, and at T = -1 the common mode latches: with the CMFB
* closed, its loop then changes sign. The probe is the loops deck's DM probe in both
* output leads, driven in phase, with vv, iv, vi and ii taken as (p + n)/2.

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
Lcut1 oa1_cmo oa1_cmc 1e+12
Ccut1 oa1_cmc 0 1000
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
Lcut3 oa3_cmo oa3_cmc 1e+12
Ccut3 oa3_cmc 0 1000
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
* CM probes of OA1 in both copies, in phase
alter @Vdm1p[acmag] = 1
alter @Vdm1n[acmag] = 1
alter @Vdm3p[acmag] = 1
alter @Vdm3n[acmag] = 1
ac dec 50 1 20g
set p_net_v = $curplot
let net1_vv = (v(oa1_outp) + v(oa1_outn))/2
let net1_iv = (i(Vdm1p) + i(Vdm1n))/2
let net3_vv = (v(oa3_outp) + v(oa3_outn))/2
let net3_iv = (i(Vdm3p) + i(Vdm3n))/2
alter @Vdm1p[acmag] = 0
alter @Vdm1n[acmag] = 0
alter @Vdm3p[acmag] = 0
alter @Vdm3n[acmag] = 0
alter @Idm1p[acmag] = 1
alter @Idm1n[acmag] = 1
alter @Idm3p[acmag] = 1
alter @Idm3n[acmag] = 1
ac dec 50 1 20g
set p_net_i = $curplot
let net1_vi = (v(oa1_outp) + v(oa1_outn))/2
let net1_ii = (i(Vdm1p) + i(Vdm1n))/2
let net3_vi = (v(oa3_outp) + v(oa3_outn))/2
let net3_ii = (i(Vdm3p) + i(Vdm3n))/2
alter @Idm1p[acmag] = 0
alter @Idm1n[acmag] = 0
alter @Idm3p[acmag] = 0
alter @Idm3n[acmag] = 0
* Tian's loop gain; its value at 1 Hz, and its largest magnitude over the sweep
let net1_t = -1/(1 - 1/(2*({$p_net_v}.net1_iv*{$p_net_i}.net1_vi - {$p_net_v}.net1_vv*{$p_net_i}.net1_ii) + {$p_net_v}.net1_vv + {$p_net_i}.net1_ii))
let cmnet_t_dc = real(net1_t[0])
let cmnet_peak_db = db(maximum(abs(net1_t)))
let cmnet_margin_db = -cmnet_peak_db
let net3_t = -1/(1 - 1/(2*({$p_net_v}.net3_iv*{$p_net_i}.net3_vi - {$p_net_v}.net3_vv*{$p_net_i}.net3_ii) + {$p_net_v}.net3_vv + {$p_net_i}.net3_ii))
let cmnet_t_dc_unloaded = real(net3_t[0])
let cmnet_peak_unloaded_db = db(maximum(abs(net3_t)))
let cmnet_margin_unloaded_db = -cmnet_peak_unloaded_db
print cmnet_t_dc
print cmnet_peak_db
print cmnet_margin_db
print cmnet_t_dc_unloaded
print cmnet_peak_unloaded_db
print cmnet_margin_unloaded_db
.endc
.end
