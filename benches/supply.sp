* supply bench: active supply current and bias currents of cell notch
*
* PD is low, both inputs sit on a copy of VOCM and each output carries the stated load
* returned to it. IBIAS is read without device probes, because the extracted netlist
* renames the devices. A replica of each OTA's bias diode (MB0, 4/2 um in one finger)
* has its gate and drain held by an E source at the voltage of the IBIAS net, so it
* carries the diode's current. In a Monte Carlo sample the replica carries its own
* mismatch, not MB0's, so ibias_ua then differs from MB0's current by that amount.

* default supply for a run by hand; signoff's own vdd comes later and wins
.param vdd = 1.2

* supply, power-down low
Vdd vdd 0 dc {vdd}
Vpd pd 0 dc 0

* inputs on a copy of VOCM, and the stated load returned to it
Ecopy copy 0 vocm 0 1
Vinp inp copy dc 0
Vinn inn copy dc 0
Rlp outp copy 5k
Clp outp copy 2p
Rln outn copy 5k
Cln outn copy 2p

Xdut vdd 0 pd inp inn outp outn vocm notch

* replicas of the bias diodes of OA1 (net IB1) and OA2 (net IB2)
Erep1 rep1 0 xdut.ib1 0 1
Vrep1 rep1 diode1 dc 0
Xrep1 diode1 diode1 0 0 sg13_lv_nmos w=4u l=2u ng=1
Erep2 rep2 0 xdut.ib2 0 1
Vrep2 rep2 diode2 dc 0
Xrep2 diode2 diode2 0 0 sg13_lv_nmos w=4u l=2u ng=1

.control
op
let idd_ma = -i(Vdd) * 1e3
let ibias_ua = i(Vrep1) * 1e6
let ibias2_ua = i(Vrep2) * 1e6
let vocm_ratio = v(vocm) / v(vdd)
let out_cm_mv = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3
print idd_ma ibias_ua ibias2_ua vocm_ratio out_cm_mv

* void a dead bias, a sleeping block and an output common mode far off VOCM
if ibias_ua < 1 | ibias2_ua < 1
  echo "error: an OTA's bias current is below 1 uA, a tenth of its design value"
  quit 1
end
if abs(vocm_ratio - 0.575) > 0.01
  echo "error: VOCM is not at 0.575 VDD, so the block is not enabled"
  quit 1
end
if abs(out_cm_mv) > 50
  echo "error: the output common mode is more than 50 mV off VOCM"
  quit 1
end
.endc
.end
