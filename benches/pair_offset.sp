* pair offset: input offset of the three common-centroid nmos pairs
*
* Each pair runs from its own ideal tail source with both drains held at the same
* voltage, a PMOS load's Vsg below the supply. The input offset is the gate voltage
* difference G1 - G2 at which the two drain currents are equal, found on one DC sweep
* of G1 shared by the three pairs.

.param vcm = 0.65
.param vload = 0.45

* supply and gates, shared
Vdd vdd 0 dc {vdd}
Vg1 g1 0 dc {vcm}
Vg2 g2 0 dc {vcm}

* pair_bias, 10 uA tail
Vd1b vdd db1 dc {vload}
Vd2b vdd db2 dc {vload}
Itailb sb 0 dc 10u
Xbias db1 db2 g1 g2 sb 0 pair_bias

* pair_cmfb, 10 uA tail
Vd1c vdd dc1 dc {vload}
Vd2c vdd dc2 dc {vload}
Itailc sc 0 dc 10u
Xcmfb dc1 dc2 g1 g2 sc 0 pair_cmfb

* pair_ota, 40 uA tail
Vd1o vdd do1 dc {vload}
Vd2o vdd do2 dc {vload}
Itailo so 0 dc 40u
Xota do1 do2 g1 g2 so 0 pair_ota

.control
dc Vg1 0.61 0.69 0.05m
let dib = i(Vd1b) - i(Vd2b)
let dic = i(Vd1c) - i(Vd2c)
let dio = i(Vd1o) - i(Vd2o)
meas dc gate_bias when dib=0
meas dc gate_cmfb when dic=0
meas dc gate_ota when dio=0
let pair_bias_vos_mv = (gate_bias - 0.65) * 1e3
let pair_cmfb_vos_mv = (gate_cmfb - 0.65) * 1e3
let pair_ota_vos_mv = (gate_ota - 0.65) * 1e3
let pair_bias_vos_abs_uv = abs(pair_bias_vos_mv) * 1e3
let pair_cmfb_vos_abs_uv = abs(pair_cmfb_vos_mv) * 1e3
let pair_ota_vos_abs_uv = abs(pair_ota_vos_mv) * 1e3
print pair_bias_vos_mv pair_cmfb_vos_mv pair_ota_vos_mv
print pair_bias_vos_abs_uv pair_cmfb_vos_abs_uv pair_ota_vos_abs_uv
.endc
.end
