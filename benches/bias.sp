* bias: output currents, own and power-down supply current, start-up and restart
*
* Each output drives the diode-connected NMOS of an OTA's IBIAS pin. VDD ramps from
* 0 V to the supply in 1 us with PD low, and PD is high from 4 us to 7 us. The settled
* value of IBIAS1 is the PD-low operating point, and each settling time runs to the
* last exit from its 1 % band. The amplifier's offset is LEFT - RIGHT at that point.

* supply, power-down and the two OTA bias diodes
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vpd pd 0 dc 0 pulse(0 {vdd} 4u 10n 10n 3u 100u)
Xdut vdd 0 pd ib1 ib2 bias
Vo1 ib1 d1 dc 0
Vo2 ib2 d2 dc 0
Xd1 d1 d1 0 0 sg13_lv_nmos w=4u l=2u ng=1
Xd2 d2 d2 0 0 sg13_lv_nmos w=4u l=2u ng=1

* gear integration, because the trapezoidal rule leaves a ringing error of about 2 %
* on the load current after the PD edge
.option method=gear

.control
* operating point, PD low
op
let ibias_ua = i(Vo1) * 1e6
let ibias2_ua = i(Vo2) * 1e6
let idd_ua = -i(Vdd) * 1e6 - ibias_ua - ibias2_ua
let settled = i(Vo1)
let supply = v(vdd)
set settled_a = "$&settled"
set supply_v = "$&supply"
print ibias_ua ibias2_ua idd_ua

* offset that the error amplifier leaves between the core branches
let amp_offset_mv = (v(xdut.left) - v(xdut.right)) * 1e3
let amp_offset_abs_mv = abs(amp_offset_mv)
print amp_offset_mv amp_offset_abs_mv

* operating point, PD high
alter Vpd dc = $supply_v
op
let ipd_ua = -i(Vdd) * 1e6
print ipd_ua

* ramp from 0 V and PD pulse
tran 2n 10u 0 10n uic
let band = abs(i(Vo1) - $settled_a) / $settled_a - 0.01
let pd_half = v(pd) - 0.5 * v(vdd)
meas tran last_ramp when band=0 cross=last from=0 to=3.9u
meas tran end_ramp find band at=3.9u
meas tran pd_fall when pd_half=0 fall=1 from=6u
meas tran last_pd when band=0 cross=last from=4.5u to=9.9u
meas tran end_pd find band at=9.9u
meas tran ipd_enabled avg i(Vdd) from=6u to=6.9u

* a window that ends outside the band has no settling time
if end_ramp >= 0
  echo "error: IBIAS1 is outside its 1 % band at the end of the ramp window"
  quit 1
end
if end_pd >= 0
  echo "error: IBIAS1 is outside its 1 % band at the end of the restart window"
  quit 1
end

* a start inside the band before the ramp ends counts as no delay
let t_start_us = (last_ramp - 1u) * 1e6
if t_start_us < 0
  let t_start_us = 0
end
let t_restart_us = (last_pd - pd_fall) * 1e6
let ipd_enabled_ua = -ipd_enabled * 1e6
print t_start_us t_restart_us ipd_enabled_ua
.endc
.end
