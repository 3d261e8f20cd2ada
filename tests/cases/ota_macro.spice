* ota stand-in for the loops tests
*
* Behavioural, with ideal controlled sources, so it is a test case and never a cell.
* Each output is an ideal source around VOCM behind ro. The CMFB amplifier senses the
* mean of OUTP and OUTN at the pins and drives CMO, and CMC sets the output common mode.

.subckt ota VDD VSS PD IBIAS INP INN OUTP OUTN VOCM CMO CMC

* DM gain a_dm1 x a_dm2 with poles at f_dm1 and f_dm2
.param a_dm1 = 100 f_dm1 = 100k gm_dm1 = 100u
.param a_dm2 = 10 f_dm2 = 200meg gm_dm2 = 1m
.param ro = 200
* CM gain a_cms x a_cmc, with the pole f_cms counting the CMC pin's own c_cmc
.param a_cms = 20 f_cms = 1meg gm_cms = 200u c_cmc = 0.5p
.param a_cmc = 5 f_cmc = 100meg gm_cmc = 500u
* gain from the input common mode to the output common mode with the CMFB cut; like
* the OTA's own, it is above (R3 + R4)/R3, so OA2's CM loop gain is negative at DC
.param a_icm = 10 f_icm = 1meg r_icm = 10k

* give the bias, supply and PD pins a DC path
Rbias IBIAS VSS 50k
Rsupply VDD VSS 1meg
Rpd PD VSS 1meg

* first DM stage
Gdm1 VSS dm1 INP INN {gm_dm1}
Rdm1 dm1 VSS {a_dm1/gm_dm1}
Cdm1 dm1 VSS {gm_dm1/(6.283185307179586*a_dm1*f_dm1)}

* second DM stage
Gdm2 VSS dm2 dm1 VSS {gm_dm2}
Rdm2 dm2 VSS {a_dm2/gm_dm2}
Cdm2 dm2 VSS {gm_dm2/(6.283185307179586*a_dm2*f_dm2)}

* sense the output common mode against VOCM
Gcmsp CMO VSS OUTP VOCM {gm_cms/2}
Gcmsn CMO VSS OUTN VOCM {gm_cms/2}
Rcms CMO VOCM {a_cms/gm_cms}
Ccms CMO VSS {gm_cms/(6.283185307179586*a_cms*f_cms) - c_cmc}

* take the common-mode control from CMC
Ccmc CMC VSS {c_cmc}
Gcmc VSS cm CMC VOCM {gm_cmc}
Rcmc cm VSS {a_cmc/gm_cmc}
Ccm cm VSS {gm_cmc/(6.283185307179586*a_cmc*f_cmc)}

* let the input common mode through to the output common mode
Gicmp VSS icm INP VOCM {a_icm/r_icm/2}
Gicmn VSS icm INN VOCM {a_icm/r_icm/2}
Ricm icm VSS {r_icm}
Cicm icm VSS {1/(6.283185307179586*r_icm*f_icm)}

* drive the outputs around VOCM
Bp outp_ideal VSS v = v(VOCM, VSS) + v(cm, VSS) + v(icm, VSS) + 0.5*v(dm2, VSS)
Bn outn_ideal VSS v = v(VOCM, VSS) + v(cm, VSS) + v(icm, VSS) - 0.5*v(dm2, VSS)
Rop outp_ideal OUTP {ro}
Ron outn_ideal OUTN {ro}

.ends ota
