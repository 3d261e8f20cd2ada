* powerdown bench: supply current of cell notch with PD high
*
* Three copies of the cell, each with its own supply, run in one transient. The first
* powers up with PD high from VDD at 0 V. The second is enabled from its operating
* point until PD rises at 4 us. The third is enabled and powered down the same way,
* while its inputs stay at 0.575 VDD on a driver of their own, which keeps its common
* mode when the cell's VOCM falls to 0 V. Every current is averaged from 8 to 10 us,
* and ipd_ua is the largest of the three.

* default supply for a run by hand; signoff's own vdd comes later and wins
.param vdd = 1.2

* power-up with PD high; the ramped sources have no dc value, because ngspice would
* take it for the operating point at 0 s in place of the ramp's 0 V
Vddpu vddpu 0 pwl(0 0 1u {vdd})
Vpdpu pdpu 0 pwl(0 0 1u {vdd})
Ecopypu copypu 0 vocmpu 0 1
Rlppu outppu copypu 5k
Clppu outppu copypu 2p
Rlnpu outnpu copypu 5k
Clnpu outnpu copypu 2p
Xpowerup vddpu 0 pdpu copypu copypu outppu outnpu vocmpu notch

* enabled, then PD high
Vdden vdden 0 dc {vdd}
Vpden pden 0 pwl(0 0 4u 0 4.01u {vdd})
Ecopyen copyen 0 vocmen 0 1
Rlpen outpen copyen 5k
Clpen outpen copyen 2p
Rlnen outnen copyen 5k
Clnen outnen copyen 2p
Xenabled vdden 0 pden copyen copyen outpen outnen vocmen notch

* enabled, then PD high with the inputs held at 0.575 VDD
Vddhd vddhd 0 dc {vdd}
Vpdhd pdhd 0 pwl(0 0 4u 0 4.01u {vdd})
Vhold hold 0 dc {0.575 * vdd}
Ecopyhd copyhd 0 vocmhd 0 1
Rlphd outphd copyhd 5k
Clphd outphd copyhd 2p
Rlnhd outnhd copyhd 5k
Clnhd outnhd copyhd 2p
Xheld vddhd 0 pdhd hold hold outphd outnhd vocmhd notch

.control
tran 50n 10u

* check the state of each copy before and after the PD edge
meas tran vocm_on_en find v(vocmen) at=3.9u
meas tran vocm_on_hd find v(vocmhd) at=3.9u
meas tran vocm_pd_pu find v(vocmpu) at=10u
meas tran vocm_pd_en find v(vocmen) at=10u
meas tran vocm_pd_hd find v(vocmhd) at=10u
let supply = v(vdden)[0]
let vocm_on_ratio = vocm_on_en / supply
let vocm_on_held_ratio = vocm_on_hd / supply
print vocm_on_ratio vocm_on_held_ratio
if abs(vocm_on_ratio - 0.575) > 0.01 | abs(vocm_on_held_ratio - 0.575) > 0.01
  echo "error: a copy's VOCM is not at 0.575 VDD before the PD edge, so it was never enabled"
  quit 1
end
if abs(vocm_pd_pu) > 0.01 | abs(vocm_pd_en) > 0.01 | abs(vocm_pd_hd) > 0.01
  echo "error: a copy's VOCM is more than 10 mV from VSS with PD high"
  quit 1
end

* average each supply current late after power-up and after the PD edge
meas tran avg_powerup avg i(Vddpu) from=8u to=10u
meas tran avg_enabled avg i(Vdden) from=8u to=10u
meas tran avg_held avg i(Vddhd) from=8u to=10u
let ipd_powerup_ua = -avg_powerup * 1e6
let ipd_enabled_ua = -avg_enabled * 1e6
let ipd_held_ua = -avg_held * 1e6

* take the largest of the three, pairwise
let ipd_ua = (ipd_powerup_ua + ipd_enabled_ua + abs(ipd_powerup_ua - ipd_enabled_ua)) / 2
let ipd_ua = (ipd_ua + ipd_held_ua + abs(ipd_ua - ipd_held_ua)) / 2
print ipd_powerup_ua ipd_enabled_ua ipd_held_ua ipd_ua
.endc
.end
