* enable bench: settling of cell notch after the PD edge and after a VDD ramp
*
* Six copies of notch share one transient, each on a full-scale DC input of 0.4 V
* differential around a copy of its own VOCM, so that each output settles near -0.4 V.
* The pd copies leave the PD-high operating point. The sleep copies start with the
* inputs and every filter node at 0 V, and scale their input with VOCM as it wakes.
* The ramp copies see VDD rise from 0 V with PD low. Each start runs with the stated
* load and without it. PD falls through half VDD at 1 us, where the ramp ends, and
* every time counts from there. The settled values are each copy's PD-low operating
* point, and a copy settles at the later of its last exits from 1 % of the final
* differential output and from 10 mV of the final common mode (DR8). The run is voided
* when an end lies outside a band, when a time is not positive, when the 10 Hz gain at
* zero input, which the notch bench measures, lies more than 1 dB from -1 (a dead stage
* settles too, to its own operating point), when an operating point's output is more
* than 1 % off its input times that gain (DR17), or when the supply current at the end
* of the transient is more than 5 % off the operating point's, so that an output stage
* still recovering from its enable cannot pass (DR19).
*
* The transient ends 2 us after the PD edge plus the 0.2 us span over which the end
* checks read each band, at 3.2 us, in the short form, and at 6 us in the long form.
* The shell variable bench_form, which signoff's [vars] entry bench_form sets in
* .spiceinit, picks the form; any other value voids the run, and so does a window
* that ends earlier than the 2 us limit and the span allow (DR31).
*
* Every start holds the class-AB coupling capacitors as power-down leaves them: the
* hold switches close in power-down and through a VDD ramp, so a capacitor that starts
* discharged at 0 us is charged to its sleep value within nanoseconds, long before the
* PD edge. The ota bench's wake copies start at the edge itself, with the capacitors
* charged and discharged.

* default supply for a run by hand; signoff's own vdd comes later and wins
.param vdd = 1.2

* Supplies and power-down. op reads the dc values. The waves hold the same values
* until the control block sets the transient's waves just before tran, so that an
* operating point that ngspice finds only by its transient op, which starts from the
* values at 0 s, is still the PD-low state and not power-down (design review DR28).
Vdd vdd 0 dc {vdd}

* The ramp takes 0.2 us, because at ff_cold the outputs settle before the end of a
* 1 us ramp, which leaves no time to count. The bias bench keeps the 1 us ramp.
Vramp vramp 0 dc {vdd} pwl(0 {vdd} 0.8u {vdd} 1u {vdd})
Vpd pd 0 dc 0 pulse(0 0 0.995u 10n 10n 1 2)

* pd copies: 0.4 V on a copy of VOCM
Ecopy_pd copy_pd 0 vocm_pd 0 1
Vinp_pd inp_pd copy_pd dc 0.2 ac 0.5
Vinn_pd inn_pd copy_pd dc -0.2 ac 0.5 180
Rlp_pd outp_pd copy_pd 5k
Clp_pd outp_pd copy_pd 2p
Rln_pd outn_pd copy_pd 5k
Cln_pd outn_pd copy_pd 2p
Xpd vdd 0 pd inp_pd inn_pd outp_pd outn_pd vocm_pd notch

Ecopy_pd_unloaded copy_pd_unloaded 0 vocm_pd_unloaded 0 1
Vinp_pd_unloaded inp_pd_unloaded copy_pd_unloaded dc 0.2 ac 0.5
Vinn_pd_unloaded inn_pd_unloaded copy_pd_unloaded dc -0.2 ac 0.5 180
Xpd_unloaded vdd 0 pd inp_pd_unloaded inn_pd_unloaded outp_pd_unloaded outn_pd_unloaded vocm_pd_unloaded notch

* sleep copies: the input scales with VOCM, so both inputs sit at 0 V while PD is high,
* and with v(fs), which the control block sets to 0 for the gain at zero input
Vfs fs 0 dc 1
Ecopy_sleep copy_sleep 0 vocm_sleep 0 1
Bdp_sleep dp_sleep copy_sleep v = 0.2 * v(fs) * v(vocm_sleep) / (0.575 * {vdd})
Bdn_sleep dn_sleep copy_sleep v = -0.2 * v(fs) * v(vocm_sleep) / (0.575 * {vdd})
Vinp_sleep inp_sleep dp_sleep dc 0 ac 0.5
Vinn_sleep inn_sleep dn_sleep dc 0 ac 0.5 180
Rlp_sleep outp_sleep copy_sleep 5k
Clp_sleep outp_sleep copy_sleep 2p
Rln_sleep outn_sleep copy_sleep 5k
Cln_sleep outn_sleep copy_sleep 2p
Xsleep vdd 0 pd inp_sleep inn_sleep outp_sleep outn_sleep vocm_sleep notch

Ecopy_sleep_unloaded copy_sleep_unloaded 0 vocm_sleep_unloaded 0 1
Bdp_sleep_unloaded dp_sleep_unloaded copy_sleep_unloaded v = 0.2 * v(fs) * v(vocm_sleep_unloaded) / (0.575 * {vdd})
Bdn_sleep_unloaded dn_sleep_unloaded copy_sleep_unloaded v = -0.2 * v(fs) * v(vocm_sleep_unloaded) / (0.575 * {vdd})
Vinp_sleep_unloaded inp_sleep_unloaded dp_sleep_unloaded dc 0 ac 0.5
Vinn_sleep_unloaded inn_sleep_unloaded dn_sleep_unloaded dc 0 ac 0.5 180
Xsleep_unloaded vdd 0 pd inp_sleep_unloaded inn_sleep_unloaded outp_sleep_unloaded outn_sleep_unloaded vocm_sleep_unloaded notch

* ramp copies: PD low throughout
Ecopy_ramp copy_ramp 0 vocm_ramp 0 1
Vinp_ramp inp_ramp copy_ramp dc 0.2 ac 0.5
Vinn_ramp inn_ramp copy_ramp dc -0.2 ac 0.5 180
Rlp_ramp outp_ramp copy_ramp 5k
Clp_ramp outp_ramp copy_ramp 2p
Rln_ramp outn_ramp copy_ramp 5k
Cln_ramp outn_ramp copy_ramp 2p
Xramp vramp 0 0 inp_ramp inn_ramp outp_ramp outn_ramp vocm_ramp notch

Ecopy_ramp_unloaded copy_ramp_unloaded 0 vocm_ramp_unloaded 0 1
Vinp_ramp_unloaded inp_ramp_unloaded copy_ramp_unloaded dc 0.2 ac 0.5
Vinn_ramp_unloaded inn_ramp_unloaded copy_ramp_unloaded dc -0.2 ac 0.5 180
Xramp_unloaded vramp 0 0 inp_ramp_unloaded inn_ramp_unloaded outp_ramp_unloaded outn_ramp_unloaded vocm_ramp_unloaded notch

* Hold the sleep copies' filter nodes at 0 V by .ic, and run the transient without uic.
* An extracted netlist splits these nets into pieces that .ic reaches only through the
* operating point. The first-stage outputs are left where PD puts them (VDD).
.ic v(xsleep.s1p)=0 v(xsleep.s1n)=0 v(xsleep.o1p)=0 v(xsleep.o1n)=0 v(xsleep.s2p)=0 v(xsleep.s2n)=0
+ v(xsleep.r1p_mid)=0 v(xsleep.r1n_mid)=0 v(outp_sleep)=0 v(outn_sleep)=0
.ic v(xsleep_unloaded.s1p)=0 v(xsleep_unloaded.s1n)=0 v(xsleep_unloaded.o1p)=0 v(xsleep_unloaded.o1n)=0
+ v(xsleep_unloaded.s2p)=0 v(xsleep_unloaded.s2n)=0 v(xsleep_unloaded.r1p_mid)=0 v(xsleep_unloaded.r1n_mid)=0
+ v(outp_sleep_unloaded)=0 v(outn_sleep_unloaded)=0

* Leave the initial transient solution, some 10,000 lines, out of the log. Skip the
* plain Newton start of each operating point, because on six copies it fails after
* 100 iterations before gmin stepping converges, which costs about 8 s a run.
.option noinit noopiter

.control
* pick the form, and hold its window to the limit
strcmp short_form "$bench_form" "short"
strcmp long_form "$bench_form" "long"
if $short_form = 0
  let stop = 3.2e-6
else
  if $long_form = 0
    let stop = 6e-6
  else
    echo "error: bench_form is '$bench_form', not short or long"
    quit 1
  end
end
let edge = 1e-6
let span = 0.2e-6
let span_start = stop - span
if stop < edge + 2e-6 + span
  echo "error: the window ends before 2 us after the PD edge plus the span of its end checks"
  quit 1
end

* settled values, PD low; op is the first analysis, so its plot is op1
op
foreach case pd pd_unloaded sleep sleep_unloaded ramp ramp_unloaded
  let dm_$case = v(outp_$case) - v(outn_$case)
  let cm_$case = (v(outp_$case) + v(outn_$case)) / 2
  let in_$case = v(inp_$case) - v(inn_$case)
  print dm_$case cm_$case
end

* the supply currents of the PD-low operating point: Vdd feeds the pd and sleep
* copies, Vramp the ramp copies
let idd_op_ma = -i(vdd) * 1e3
let iramp_op_ma = -i(vramp) * 1e3

* the 10 Hz gain of each copy with its input at zero, as the notch bench measures it
alter vinp_pd dc = 0
alter vinn_pd dc = 0
alter vinp_pd_unloaded dc = 0
alter vinn_pd_unloaded dc = 0
alter vinp_ramp dc = 0
alter vinn_ramp dc = 0
alter vinp_ramp_unloaded dc = 0
alter vinn_ramp_unloaded dc = 0
alter vfs dc = 0
ac lin 1 10 10
foreach case pd pd_unloaded sleep sleep_unloaded ramp ramp_unloaded
  let dc_gain_$case = real((v(outp_$case) - v(outn_$case)) / (v(inp_$case) - v(inn_$case)))
  let dm_linear = dc_gain_$case * op1.in_$case
  print dc_gain_$case
  if dc_gain_$case > -0.891 | dc_gain_$case < -1.122
    echo "error: the 10 Hz gain of $case lies more than 1 dB from the notch's -1, so a stage is dead"
    quit 1
  end
  if abs(op1.dm_$case - dm_linear) > 0.01 * abs(dm_linear)
    echo "error: the settled output of $case is more than 1 % off its input times the DC gain"
    quit 1
  end
end
alter vinp_pd dc = 0.2
alter vinn_pd dc = -0.2
alter vinp_pd_unloaded dc = 0.2
alter vinn_pd_unloaded dc = -0.2
alter vinp_ramp dc = 0.2
alter vinn_ramp dc = -0.2
alter vinp_ramp_unloaded dc = 0.2
alter vinn_ramp_unloaded dc = -0.2
alter vfs dc = 1

* the transient's waves: PD high until it falls through half VDD at 1 us, and VDD of
* the ramp copies from 0 V at 0.8 us to full at 1 us
let vdd_dc = @vdd[dc]
alter @vpd[pulse] = [ $&vdd_dc 0 0.995u 10n 10n 1 2 ]
alter @vramp[pwl] = [ 0 0 0.8u 0 1u $&vdd_dc ]

* last exits from both bands, counted from 1 us
tran 10n $&stop
foreach case pd pd_unloaded sleep sleep_unloaded ramp ramp_unloaded
  let dm = v(outp_$case) - v(outn_$case)
  let cm = (v(outp_$case) + v(outn_$case)) / 2
  let dm_band = abs(dm - op1.dm_$case) - 0.01 * abs(op1.dm_$case)
  let cm_band = abs(cm - op1.cm_$case) - 0.01
  meas tran dm_end_$case max dm_band from=$&span_start to=$&stop
  meas tran cm_end_$case max cm_band from=$&span_start to=$&stop
  if dm_end_$case > 0 | cm_end_$case > 0
    echo "error: the output of $case lies outside its band around the operating point in the end span"
    quit 1
  end

  * A band left only before 1 us loses the pick. Both exits start at 0, so that a
  * measure that finds nothing leaves a time that is not positive.
  let dm_last_$case = 0
  let cm_last_$case = 0
  meas tran dm_last_$case when dm_band=0 cross=last
  meas tran cm_last_$case when cm_band=0 cross=last
  let last = (dm_last_$case + cm_last_$case + abs(dm_last_$case - cm_last_$case)) / 2
  let settle_$case = (last - 1u) * 1e6
  if settle_$case <= 0
    echo "error: the settling time of $case is not positive"
    quit 1
  end
end

* the supply currents at the end against the operating point's
meas tran idd_end find i(vdd) at=$&stop
meas tran iramp_end find i(vramp) at=$&stop
let idd_end_ma = -idd_end * 1e3
let iramp_end_ma = -iramp_end * 1e3
let idd_op_ma = op1.idd_op_ma
let iramp_op_ma = op1.iramp_op_ma
print idd_op_ma idd_end_ma iramp_op_ma iramp_end_ma
if abs(idd_end_ma - idd_op_ma) > 0.05 * idd_op_ma | abs(iramp_end_ma - iramp_op_ma) > 0.05 * iramp_op_ma
  echo "error: a supply current at the end is more than 5 % off the operating point's"
  quit 1
end

let t_settle_us = settle_pd
let t_settle_unloaded_us = settle_pd_unloaded
let t_settle_sleep_us = settle_sleep
let t_settle_sleep_unloaded_us = settle_sleep_unloaded
let t_settle_ramp_us = settle_ramp
let t_settle_ramp_unloaded_us = settle_ramp_unloaded
print t_settle_us t_settle_unloaded_us t_settle_sleep_us t_settle_sleep_unloaded_us
print t_settle_ramp_us t_settle_ramp_unloaded_us
.endc
.end
