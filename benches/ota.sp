* ota bench: open-loop gain, saturation margins, supply current and wake-up of cell ota
*
* written by nilnotchkit.blocks.otabench from design/notch.toml, the scaling engine's
* drawn units and the device list of nilnotchkit.blocks.ota; rebuild it with
* `make benches`, never by hand

.param vcm = {0.575 * vdd}

* reference and power-down, shared
Vocm vocm 0 dc {vcm}
Vpd pd 0 dc 0

* open loop: unity feedback at DC through 1 GH, the signal through 1 F, 2 pF a side
Vddol vddol 0 dc {vdd}
Ibol vddol ibol dc 10u
Lfp outp inn 1G
Lfn outn inp 1G
Cip inp acp 1
Cin inn acn 1
Vacp acp vocm dc 0 ac 0.5
Vacn acn vocm dc 0 ac -0.5
Clp outp 0 2p
Cln outn 0 2p
Xol vddol 0 pd ibol inp inn outp outn vocm cmo cmo ota

* saturation: inverting gain of one, outputs held 0.22 V either side of VOCM
Vddsat vddsat 0 dc {vdd}
Ibsat vddsat ibsat dc 10u
Vsp sp vocm dc -0.22
Vsn sn vocm dc 0.22
Rip sp sinn 10k
Rfp soutp sinn 10k
Rin sn sinp 10k
Rfn soutn sinp 10k
Xsat vddsat 0 pd ibsat sinp sinn soutp soutn vocm scmo scmo ota

* power-down with IBIAS unfed, as the bias cell leaves it: inputs held at the common
* mode by a driver that keeps its own, and inputs at 0 V
Vddpc vddpc 0 dc {vdd}
Xpc vddpc 0 vddpc ibpc vocm vocm pcp pcn vocm pccmo pccmo ota
Vddpz vddpz 0 dc {vdd}
Xpz vddpz 0 vddpz ibpz 0 0 pzp pzn vocm pzcmo pzcmo ota

* wake-up from sleep in OA2's network, with the stated load and without it (DR15):
* outputs and inputs start at 0 V and the first stage at VDD. The wl and wu copies
* start with each class-AB coupling capacitor as sleep leaves it, charged to VDD, and
* the wd and wn copies with it discharged (DR19).
Vddw vddw 0 dc {vdd}
Ewref wref 0 vocm 0 1
Ibwl vddw ibwl dc 10u
R3wlp vocm wlin 10504.4
R3wln vocm wlip 10504.4
C1wlp vocm wlin 3.77013e-13
C1wln vocm wlip 3.77013e-13
R4wlp wlp wlin 13505.6
R4wln wln wlip 13505.6
CBwlp wlp wlin 3.78906e-12
CBwln wln wlip 3.78906e-12
Xwl vddw 0 pd ibwl wlip wlin wlp wln vocm wlcmo wlcmo ota
RLwlp wlp wref 5k
CLwlp wlp wref 2p
RLwln wln wref 5k
CLwln wln wref 2p
Ibwu vddw ibwu dc 10u
R3wup vocm wuin 10504.4
R3wun vocm wuip 10504.4
C1wup vocm wuin 3.77013e-13
C1wun vocm wuip 3.77013e-13
R4wup wup wuin 13505.6
R4wun wun wuip 13505.6
CBwup wup wuin 3.78906e-12
CBwun wun wuip 3.78906e-12
Xwu vddw 0 pd ibwu wuip wuin wup wun vocm wucmo wucmo ota
Ibwd vddw ibwd dc 10u
R3wdp vocm wdin 10504.4
R3wdn vocm wdip 10504.4
C1wdp vocm wdin 3.77013e-13
C1wdn vocm wdip 3.77013e-13
R4wdp wdp wdin 13505.6
R4wdn wdn wdip 13505.6
CBwdp wdp wdin 3.78906e-12
CBwdn wdn wdip 3.78906e-12
Xwd vddw 0 pd ibwd wdip wdin wdp wdn vocm wdcmo wdcmo ota
RLwdp wdp wref 5k
CLwdp wdp wref 2p
RLwdn wdn wref 5k
CLwdn wdn wref 2p
Ibwn vddw ibwn dc 10u
R3wnp vocm wnin 10504.4
R3wnn vocm wnip 10504.4
C1wnp vocm wnin 3.77013e-13
C1wnn vocm wnip 3.77013e-13
R4wnp wnp wnin 13505.6
R4wnn wnn wnip 13505.6
CBwnp wnp wnin 3.78906e-12
CBwnn wnn wnip 3.78906e-12
Xwn vddw 0 pd ibwn wnip wnin wnp wnn vocm wncmo wncmo ota
.ic v(wlp)=0 v(wln)=0 v(wlip)=0 v(wlin)=0 v(xwl.d1)={vdd} v(xwl.d2)={vdd}
+ v(xwl.ht)={vdd}
.ic v(wup)=0 v(wun)=0 v(wuip)=0 v(wuin)=0 v(xwu.d1)={vdd} v(xwu.d2)={vdd}
+ v(xwu.ht)={vdd}
.ic v(wdp)=0 v(wdn)=0 v(wdip)=0 v(wdin)=0 v(xwd.d1)={vdd} v(xwd.d2)={vdd}
+ v(xwd.ht)={vdd} v(xwd.sgp)={vdd} v(xwd.sgn)={vdd} v(xwd.xckp.1)={vdd} v(xwd.xckn.1)={vdd}
.ic v(wnp)=0 v(wnn)=0 v(wnip)=0 v(wnin)=0 v(xwn.d1)={vdd} v(xwn.d2)={vdd}
+ v(xwn.ht)={vdd} v(xwn.sgp)={vdd} v(xwn.sgn)={vdd} v(xwn.xckp.1)={vdd} v(xwn.xckn.1)={vdd}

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
* than 5 mV
let sat_reached = (v(soutp) - v(soutn)) / 2
let sat_drive = 0.22 * 0.22 / sat_reached
let sat_drive_n = -sat_drive
print sat_drive
alter Vsp dc = $&sat_drive_n
alter Vsn dc = $&sat_drive
op
let sat_out_p_v = v(soutp) - v(vocm)
let sat_out_n_v = v(soutn) - v(vocm)
print sat_out_p_v sat_out_n_v
if abs(sat_out_p_v - 0.22) > 0.005 | abs(sat_out_n_v + 0.22) > 0.005
  echo "error: the saturation block's outputs miss +-0.22 V by more than 5 mV"
  quit 1
end
let sat_mt = abs(@n.xsat.xmt.nsg13_lv_nmos[vds]) - abs(@n.xsat.xmt.nsg13_lv_nmos[vdss])
let sat_m1 = abs(@n.xsat.xm1.nsg13_lv_nmos[vds]) - abs(@n.xsat.xm1.nsg13_lv_nmos[vdss])
let sat_m2 = abs(@n.xsat.xm2.nsg13_lv_nmos[vds]) - abs(@n.xsat.xm2.nsg13_lv_nmos[vdss])
let sat_m3 = abs(@n.xsat.xm3.nsg13_lv_pmos[vds]) - abs(@n.xsat.xm3.nsg13_lv_pmos[vdss])
let sat_m4 = abs(@n.xsat.xm4.nsg13_lv_pmos[vds]) - abs(@n.xsat.xm4.nsg13_lv_pmos[vdss])
let sat_m5p = abs(@n.xsat.xm5p.nsg13_lv_pmos[vds]) - abs(@n.xsat.xm5p.nsg13_lv_pmos[vdss])
let sat_m5n = abs(@n.xsat.xm5n.nsg13_lv_pmos[vds]) - abs(@n.xsat.xm5n.nsg13_lv_pmos[vdss])
let sat_m7p = abs(@n.xsat.xm7p.nsg13_lv_nmos[vds]) - abs(@n.xsat.xm7p.nsg13_lv_nmos[vdss])
let sat_m7n = abs(@n.xsat.xm7n.nsg13_lv_nmos[vds]) - abs(@n.xsat.xm7n.nsg13_lv_nmos[vdss])
let sat_mct = abs(@n.xsat.xmct.nsg13_lv_nmos[vds]) - abs(@n.xsat.xmct.nsg13_lv_nmos[vdss])
let sat_mc1 = abs(@n.xsat.xmc1.nsg13_lv_nmos[vds]) - abs(@n.xsat.xmc1.nsg13_lv_nmos[vdss])
let sat_mc2 = abs(@n.xsat.xmc2.nsg13_lv_nmos[vds]) - abs(@n.xsat.xmc2.nsg13_lv_nmos[vdss])
let sat_mc3 = abs(@n.xsat.xmc3.nsg13_lv_pmos[vds]) - abs(@n.xsat.xmc3.nsg13_lv_pmos[vdss])
let sat_mc4 = abs(@n.xsat.xmc4.nsg13_lv_pmos[vds]) - abs(@n.xsat.xmc4.nsg13_lv_pmos[vdss])
let sat_least = sat_mt
let sat_least = (sat_least + sat_m1 - abs(sat_least - sat_m1)) / 2
let sat_least = (sat_least + sat_m2 - abs(sat_least - sat_m2)) / 2
let sat_least = (sat_least + sat_m3 - abs(sat_least - sat_m3)) / 2
let sat_least = (sat_least + sat_m4 - abs(sat_least - sat_m4)) / 2
let sat_least = (sat_least + sat_m5p - abs(sat_least - sat_m5p)) / 2
let sat_least = (sat_least + sat_m5n - abs(sat_least - sat_m5n)) / 2
let sat_least = (sat_least + sat_m7p - abs(sat_least - sat_m7p)) / 2
let sat_least = (sat_least + sat_m7n - abs(sat_least - sat_m7n)) / 2
let sat_least = (sat_least + sat_mct - abs(sat_least - sat_mct)) / 2
let sat_least = (sat_least + sat_mc1 - abs(sat_least - sat_mc1)) / 2
let sat_least = (sat_least + sat_mc2 - abs(sat_least - sat_mc2)) / 2
let sat_least = (sat_least + sat_mc3 - abs(sat_least - sat_mc3)) / 2
let sat_least = (sat_least + sat_mc4 - abs(sat_least - sat_mc4)) / 2
let sat_margin_min_mv = sat_least * 1e3
print sat_margin_min_mv

* wake-up: the last crossing of a 10 mV band around VOCM, which the common mode
* must end inside
tran 1n 3u uic
let band_wl = abs((v(wlp) + v(wln)) / 2 - v(vocm))
meas tran band_wl_end find band_wl at=3u
let wake_cm_error_wl_mv = band_wl_end * 1e3
print wake_cm_error_wl_mv
if band_wl_end >= 0.01
  echo "error: the woken common mode of wl ends outside its 10 mV band around VOCM"
  quit 1
end
meas tran t_wl_s when band_wl=0.01 cross=last
let t_wake_us = t_wl_s * 1e6
let band_wu = abs((v(wup) + v(wun)) / 2 - v(vocm))
meas tran band_wu_end find band_wu at=3u
let wake_cm_error_wu_mv = band_wu_end * 1e3
print wake_cm_error_wu_mv
if band_wu_end >= 0.01
  echo "error: the woken common mode of wu ends outside its 10 mV band around VOCM"
  quit 1
end
meas tran t_wu_s when band_wu=0.01 cross=last
let t_wake_unloaded_us = t_wu_s * 1e6
let band_wd = abs((v(wdp) + v(wdn)) / 2 - v(vocm))
meas tran band_wd_end find band_wd at=3u
let wake_cm_error_wd_mv = band_wd_end * 1e3
print wake_cm_error_wd_mv
if band_wd_end >= 0.01
  echo "error: the woken common mode of wd ends outside its 10 mV band around VOCM"
  quit 1
end
meas tran t_wd_s when band_wd=0.01 cross=last
let t_wake_discharged_us = t_wd_s * 1e6
let band_wn = abs((v(wnp) + v(wnn)) / 2 - v(vocm))
meas tran band_wn_end find band_wn at=3u
let wake_cm_error_wn_mv = band_wn_end * 1e3
print wake_cm_error_wn_mv
if band_wn_end >= 0.01
  echo "error: the woken common mode of wn ends outside its 10 mV band around VOCM"
  quit 1
end
meas tran t_wn_s when band_wn=0.01 cross=last
let t_wake_discharged_unloaded_us = t_wn_s * 1e6
print t_wake_us t_wake_unloaded_us t_wake_discharged_us t_wake_discharged_unloaded_us
.endc
.end
