* thd bench: harmonic distortion of cell notch at full scale
*
* Seven copies of the block share the supply and PD, and each has its own copy of
* VOCM, load and input: a full-scale sine (0.4 V differential peak) at 1 MHz (case
* f1), the same at 3 MHz (f3), and 1 MHz with the input common mode 50 mV below (lo)
* and above (hi) VOCM, 1 MHz at 1.2 and 1.4 times full scale (x12, x14) and 3 MHz at
* 1.2 times full scale (x32), which are printed to show the margin above full scale
* and gate nothing. The transient
* starts from the PD-low operating point. THD is
* the root sum of harmonics 2 to 9 over the fundamental of v(outp) - v(outn), in dB,
* from a DFT over exactly 1 us after the settling time. A fundamental below 0.1 V
* peak is no filter output, so it voids the run.

* default supply for a run by hand; signoff's own vdd comes later and wins
.param vdd = 1.2

* supply, power-down low
Vdd vdd 0 dc {vdd}
Vpd pd 0 dc 0

* case f1: 1 MHz at the common mode of VOCM
Ecopy_f1 copy_f1 0 vocm_f1 0 1
Vinp_f1 inp_f1 copy_f1 dc 0 sin(0 0.2 1meg)
Vinn_f1 inn_f1 copy_f1 dc 0 sin(0 -0.2 1meg)
Rlp_f1 outp_f1 copy_f1 5k
Clp_f1 outp_f1 copy_f1 2p
Rln_f1 outn_f1 copy_f1 5k
Cln_f1 outn_f1 copy_f1 2p
Xdut_f1 vdd 0 pd inp_f1 inn_f1 outp_f1 outn_f1 vocm_f1 notch

* case f3: 3 MHz at the common mode of VOCM
Ecopy_f3 copy_f3 0 vocm_f3 0 1
Vinp_f3 inp_f3 copy_f3 dc 0 sin(0 0.2 3meg)
Vinn_f3 inn_f3 copy_f3 dc 0 sin(0 -0.2 3meg)
Rlp_f3 outp_f3 copy_f3 5k
Clp_f3 outp_f3 copy_f3 2p
Rln_f3 outn_f3 copy_f3 5k
Cln_f3 outn_f3 copy_f3 2p
Xdut_f3 vdd 0 pd inp_f3 inn_f3 outp_f3 outn_f3 vocm_f3 notch

* case lo: 1 MHz with the input common mode 50 mV below VOCM
Ecopy_lo copy_lo 0 vocm_lo 0 1
Vcm_lo cm_lo copy_lo dc -0.05
Vinp_lo inp_lo cm_lo dc 0 sin(0 0.2 1meg)
Vinn_lo inn_lo cm_lo dc 0 sin(0 -0.2 1meg)
Rlp_lo outp_lo copy_lo 5k
Clp_lo outp_lo copy_lo 2p
Rln_lo outn_lo copy_lo 5k
Cln_lo outn_lo copy_lo 2p
Xdut_lo vdd 0 pd inp_lo inn_lo outp_lo outn_lo vocm_lo notch

* case hi: 1 MHz with the input common mode 50 mV above VOCM
Ecopy_hi copy_hi 0 vocm_hi 0 1
Vcm_hi cm_hi copy_hi dc 0.05
Vinp_hi inp_hi cm_hi dc 0 sin(0 0.2 1meg)
Vinn_hi inn_hi cm_hi dc 0 sin(0 -0.2 1meg)
Rlp_hi outp_hi copy_hi 5k
Clp_hi outp_hi copy_hi 2p
Rln_hi outn_hi copy_hi 5k
Cln_hi outn_hi copy_hi 2p
Xdut_hi vdd 0 pd inp_hi inn_hi outp_hi outn_hi vocm_hi notch

* case x12: 1 MHz at 1.2 times full scale
Ecopy_x12 copy_x12 0 vocm_x12 0 1
Vinp_x12 inp_x12 copy_x12 dc 0 sin(0 0.24 1meg)
Vinn_x12 inn_x12 copy_x12 dc 0 sin(0 -0.24 1meg)
Rlp_x12 outp_x12 copy_x12 5k
Clp_x12 outp_x12 copy_x12 2p
Rln_x12 outn_x12 copy_x12 5k
Cln_x12 outn_x12 copy_x12 2p
Xdut_x12 vdd 0 pd inp_x12 inn_x12 outp_x12 outn_x12 vocm_x12 notch

* case x14: 1 MHz at 1.4 times full scale
Ecopy_x14 copy_x14 0 vocm_x14 0 1
Vinp_x14 inp_x14 copy_x14 dc 0 sin(0 0.28 1meg)
Vinn_x14 inn_x14 copy_x14 dc 0 sin(0 -0.28 1meg)
Rlp_x14 outp_x14 copy_x14 5k
Clp_x14 outp_x14 copy_x14 2p
Rln_x14 outn_x14 copy_x14 5k
Cln_x14 outn_x14 copy_x14 2p
Xdut_x14 vdd 0 pd inp_x14 inn_x14 outp_x14 outn_x14 vocm_x14 notch

* case x32: 3 MHz at 1.2 times full scale
Ecopy_x32 copy_x32 0 vocm_x32 0 1
Vinp_x32 inp_x32 copy_x32 dc 0 sin(0 0.24 3meg)
Vinn_x32 inn_x32 copy_x32 dc 0 sin(0 -0.24 3meg)
Rlp_x32 outp_x32 copy_x32 5k
Clp_x32 outp_x32 copy_x32 2p
Rln_x32 outn_x32 copy_x32 5k
Cln_x32 outn_x32 copy_x32 2p
Xdut_x32 vdd 0 pd inp_x32 inn_x32 outp_x32 outn_x32 vocm_x32 notch

.control
* run past the settling time on a fixed step
* The Q = 1 pole pair decays with about 130 ns at the slowest corner (ss_hot), so
* 1.5 us leaves the start-up transient far below the harmonics. At ss_hot and
* rhigh_clow_hot, doubling the settling time moves no figure by more than 0.02 dB and
* halving the step none by more than 0.06 dB.
let settle = 1.5e-6
let window = 1e-6
let step = 2e-9
let stop = settle + window
tran $&step $&stop $&settle $&step

* put the differential outputs on the uniform grid, end point dropped
let out_f1 = v(outp_f1) - v(outn_f1)
let out_f3 = v(outp_f3) - v(outn_f3)
let out_lo = v(outp_lo) - v(outn_lo)
let out_hi = v(outp_hi) - v(outn_hi)
let out_x12 = v(outp_x12) - v(outn_x12)
let out_x14 = v(outp_x14) - v(outn_x14)
let out_x32 = v(outp_x32) - v(outn_x32)
linearize out_f1 out_f3 out_lo out_hi out_x12 out_x14 out_x32
let points = length(time) - 1
let t = time[0, points - 1]

* take the DFT at harmonics 1 to 9 of each case, whole periods only
let tone_f1 = 1e6
let tone_f3 = 3e6
let tone_lo = 1e6
let tone_hi = 1e6
let tone_x12 = 1e6
let tone_x14 = 1e6
let tone_x32 = 3e6
foreach case f1 f3 lo hi x12 x14 x32
  let whole = out_$case
  let wave = whole[0, points - 1]
  let omega = 2 * pi * tone_$case
  let harmonic_power = 0
  let k = 1
  while k <= 9
    let real_part = mean(wave * cos(k * omega * t))
    let imag_part = mean(wave * sin(k * omega * t))
    let amplitude = 2 * sqrt(real_part * real_part + imag_part * imag_part)
    if k = 1
      let h1_$case = amplitude
    else
      let harmonic_power = harmonic_power + amplitude * amplitude
    end
    let k = k + 1
  end

  * void a dead block
  if h1_$case < 0.1
    echo "error: the fundamental of case $case is below 0.1 V peak, which no working filter gives"
    quit 1
  end

  * express THD in dB
  let thd_$case = 10 * log10(harmonic_power / (h1_$case * h1_$case))
end

* name and print the figures
let thd_db = thd_f1
let thd_3mhz_db = thd_f3
let thd_cm_low_db = thd_lo
let thd_cm_high_db = thd_hi
let h1_v = h1_f1
let h1_3mhz_v = h1_f3
let h1_cm_low_v = h1_lo
let h1_cm_high_v = h1_hi
let thd_1p2_db = thd_x12
let thd_1p4_db = thd_x14
let thd_3mhz_1p2_db = thd_x32
print thd_db thd_3mhz_db thd_cm_low_db thd_cm_high_db thd_1p2_db thd_1p4_db thd_3mhz_1p2_db
print h1_v h1_3mhz_v h1_cm_low_v h1_cm_high_v
.endc
.end
