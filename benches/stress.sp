* stress bench: voltages across the sg13_lv devices of cell notch at a wake-up after a long sleep
*
* Four copies of notch start from the PD-high operating point. PD falls from VDD to 0 V
* through 500 Ohm at 0.1 us, in 0.2 ns (tfall) on the fast copies and in 1 us on the
* slow ones. On one copy of each pair the inputs follow the copy's own VOCM with 0.4 V
* differential, so that they sit at VSS in sleep; on the other a driver holds them at
* 0.575 VDD with 0.4 V differential throughout. Each output drives 5 kOhm and 2 pF to a
* copy of VOCM.
*
* The figures come from the nets that set the largest device voltages. Each net of the
* first list holds a drain or source of a device whose other end is on VDD, or near
* VSS, so its distance from either rail is read as a drain-source voltage, and so is
* the distance between a sink gate and its IBIAS line, across a hold switch. The sink
* gates and the slowed PD lines (PDS) meet the rails only at gates, sources and bulks,
* so their distance from either rail is read against the 1.6 V that the kit allows for
* any pair of terminals, and the first list against its 1.5 V from drain to source.

* default supply for a run by hand; signoff's own vdd comes later and wins. tfall is the
* fast edge's fall time, which `signoff sim --at tfall=...` sweeps
.param vdd = 1.2
.param tfall = 0.2n

Vdd vdd 0 dc {vdd}

* PD, high at the operating point
Vpdf pdf_drive 0 dc {vdd} pulse({vdd} 0 0.1u {tfall} {tfall} 10u 20u)
Rpdf pdf_drive pd_fast 500
Vpds pds_drive 0 dc {vdd} pulse({vdd} 0 0.1u 1u 1u 10u 20u)
Rpds pds_drive pd_slow 500

* fast edge, inputs following VOCM
Ecopy_fast_follow copy_fast_follow 0 vocm_fast_follow 0 1
Bdp_fast_follow inp_fast_follow copy_fast_follow v = 0.2 * v(vocm_fast_follow) / (0.575 * {vdd})
Bdn_fast_follow inn_fast_follow copy_fast_follow v = -0.2 * v(vocm_fast_follow) / (0.575 * {vdd})
Rlp_fast_follow outp_fast_follow copy_fast_follow 5k
Clp_fast_follow outp_fast_follow copy_fast_follow 2p
Rln_fast_follow outn_fast_follow copy_fast_follow 5k
Cln_fast_follow outn_fast_follow copy_fast_follow 2p
Xfast_follow vdd 0 pd_fast inp_fast_follow inn_fast_follow outp_fast_follow outn_fast_follow vocm_fast_follow notch

* fast edge, inputs held
Ecopy_fast_held copy_fast_held 0 vocm_fast_held 0 1
Vinp_fast_held inp_fast_held 0 dc {0.575 * vdd + 0.2}
Vinn_fast_held inn_fast_held 0 dc {0.575 * vdd - 0.2}
Rlp_fast_held outp_fast_held copy_fast_held 5k
Clp_fast_held outp_fast_held copy_fast_held 2p
Rln_fast_held outn_fast_held copy_fast_held 5k
Cln_fast_held outn_fast_held copy_fast_held 2p
Xfast_held vdd 0 pd_fast inp_fast_held inn_fast_held outp_fast_held outn_fast_held vocm_fast_held notch

* slow edge, inputs following VOCM
Ecopy_slow_follow copy_slow_follow 0 vocm_slow_follow 0 1
Bdp_slow_follow inp_slow_follow copy_slow_follow v = 0.2 * v(vocm_slow_follow) / (0.575 * {vdd})
Bdn_slow_follow inn_slow_follow copy_slow_follow v = -0.2 * v(vocm_slow_follow) / (0.575 * {vdd})
Rlp_slow_follow outp_slow_follow copy_slow_follow 5k
Clp_slow_follow outp_slow_follow copy_slow_follow 2p
Rln_slow_follow outn_slow_follow copy_slow_follow 5k
Cln_slow_follow outn_slow_follow copy_slow_follow 2p
Xslow_follow vdd 0 pd_slow inp_slow_follow inn_slow_follow outp_slow_follow outn_slow_follow vocm_slow_follow notch

* slow edge, inputs held
Ecopy_slow_held copy_slow_held 0 vocm_slow_held 0 1
Vinp_slow_held inp_slow_held 0 dc {0.575 * vdd + 0.2}
Vinn_slow_held inn_slow_held 0 dc {0.575 * vdd - 0.2}
Rlp_slow_held outp_slow_held copy_slow_held 5k
Clp_slow_held outp_slow_held copy_slow_held 2p
Rln_slow_held outn_slow_held copy_slow_held 5k
Cln_slow_held outn_slow_held copy_slow_held 2p
Xslow_held vdd 0 pd_slow inp_slow_held inn_slow_held outp_slow_held outn_slow_held vocm_slow_held notch

* leave the initial transient solution out of the log
.option noinit

.control
tran 2n 3u
let supply = v(vdd)[0]

* check that each copy slept and woke
foreach copy fast_follow fast_held slow_follow slow_held
  meas tran vocm_sleep_$copy find v(vocm_$copy) at=0.05u
  meas tran vocm_wake_$copy find v(vocm_$copy) at=3u
  if abs(vocm_sleep_$copy) > 0.01
    echo "error: VOCM of $copy is more than 10 mV from VSS before the PD edge, so it did not sleep"
    quit 1
  end
  if abs(vocm_wake_$copy / supply - 0.575) > 0.01
    echo "error: VOCM of $copy is not at 0.575 VDD at the end, so it did not wake"
    quit 1
  end
end

* each net's distance from VSS (its largest value) and from VDD (VDD less its least),
* and each sink gate's distance from its IBIAS line
foreach copy fast_follow fast_held slow_follow slow_held
  let ds_$copy = 0
  let gate_$copy = 0
  foreach net ib1 ib2 tvocm tvref cm1 cm2 xbias.sense xoa1.d1 xoa1.d2 xoa1.wk xoa1.cd2 xoa2.d1 xoa2.d2 xoa2.wk xoa2.cd2
    let top = vecmax(v(x{$copy}.$net))
    let bottom = vecmin(v(x{$copy}.$net))
    let far = (top + supply - bottom + abs(top - supply + bottom)) / 2
    let ds_$copy = (ds_$copy + far + abs(ds_$copy - far)) / 2
  end
  foreach net xoa1.sgp xoa1.sgn xoa2.sgp xoa2.sgn xoa1.pds xoa2.pds xbias.pds
    let top = vecmax(v(x{$copy}.$net))
    let bottom = vecmin(v(x{$copy}.$net))
    let far = (top + supply - bottom + abs(top - supply + bottom)) / 2
    let gate_$copy = (gate_$copy + far + abs(gate_$copy - far)) / 2
  end
  foreach ota 1 2
    foreach side p n
      let across = vecmax(abs(v(x{$copy}.xoa{$ota}.sg$side) - v(x{$copy}.ib$ota)))
      let ds_$copy = (ds_$copy + across + abs(ds_$copy - across)) / 2
    end
  end
end

* the worst of both input cases at each edge, and of both edges
let stress_ds_fast_v = (ds_fast_follow + ds_fast_held + abs(ds_fast_follow - ds_fast_held)) / 2
let stress_ds_slow_v = (ds_slow_follow + ds_slow_held + abs(ds_slow_follow - ds_slow_held)) / 2
let stress_gate_fast_v = (gate_fast_follow + gate_fast_held + abs(gate_fast_follow - gate_fast_held)) / 2
let stress_gate_slow_v = (gate_slow_follow + gate_slow_held + abs(gate_slow_follow - gate_slow_held)) / 2
let stress_ds_v = (stress_ds_fast_v + stress_ds_slow_v + abs(stress_ds_fast_v - stress_ds_slow_v)) / 2
let stress_gate_v = (stress_gate_fast_v + stress_gate_slow_v + abs(stress_gate_fast_v - stress_gate_slow_v)) / 2
print stress_ds_fast_v stress_ds_slow_v stress_gate_fast_v stress_gate_slow_v
print stress_ds_v stress_gate_v
.endc
.end
