* noise bench: dynamic range of cell notch
*
* The output noise v(outp,outn) is integrated from 1 kHz to the -3 dB edge of the
* notch bench's sweep, referred to the input by the DC gain, and set against the
* full-scale 0.08 V^2 (dr_db). The last block writes each device's share of the output
* noise power, under names that only the schematic has.

* default supply for a run by hand; signoff's own vdd comes later and wins
.param vdd = 1.2

* supply, power-down low
Vdd vdd 0 dc {vdd}
Vpd pd 0 dc 0

* input on a copy of VOCM
Ecopy copy 0 vocm 0 1
Vinp inp copy dc 0 ac 0.5
Vinn inn copy dc 0 ac 0.5 180

* The load stands for the next stage's input, whose noise that stage counts in its own
* budget, so its resistors are noiseless. Behind OA2's output impedance they would add
* under 0.001 % at tt.
Rlp outp copy 5k noisy=0
Clp outp copy 2p
Rln outn copy 5k noisy=0
Cln outn copy 2p

Xdut vdd 0 pd inp inn outp outn vocm notch

.control
* measure the DC gain and the -3 dB edge
ac dec 100 10 100meg
set ac_plot = "$curplot"
let h = v(outp) - v(outn)
let h_db = db(h)
meas ac dc_gain_db find h_db at=10
let h_rel = h_db - dc_gain_db
let edge_hz = 0
meas ac edge_hz when h_rel=-3 fall=1
if edge_hz < 10e3
  echo "error: no -3 dB edge above 10 kHz in the sweep"
  quit 1
end

* integrate the output noise from 1 kHz to the edge
* The total spectrum is integrated here, with ngspice's power-law rule, because
* onoise_total turns nan on fine lin sweeps: it sums every source's own integral, and
* that of a CMFB device's residue overflows where it crosses ngspice's 1e-38 floor.
set edge = "$&edge_hz"
noise v(outp,outn) Vinp lin 1000 1k $edge
setplot previous
let n = length(frequency)
let f = real(frequency)
let s = onoise_spectrum^2
let f1 = f[0, n - 2]
let f2 = f[1, n - 1]
let s1 = s[0, n - 2]
let s2 = s[1, n - 1]
let width = ln(f2 / f1)
let slope = ln(s2 / s1) / width + 1
let flat = abs(slope) lt 1e-9
let part = s1 * f1 * (flat * width + (1 - flat) * (exp(slope * width) - 1) / (slope + flat))
let total_v2 = mean(part) * length(part)
set spectrum_plot = "$curplot"
setplot $ac_plot
let out_v2 = {$spectrum_plot}.total_v2
if not (out_v2 > 0 & out_v2 < 1)
  echo "error: the integrated output noise is not a finite positive power"
  quit 1
end

* refer to the input by the DC gain
let in_v2 = out_v2 / 10^(dc_gain_db / 10)
let dr_db = 10 * log10(0.08 / in_v2)
let out_noise_uv = 1e6 * sqrt(out_v2)
let in_noise_uv = 1e6 * sqrt(in_v2)
let edge_mhz = edge_hz / 1e6
print dr_db out_noise_uv in_noise_uv edge_mhz

* write every device's integrated noise, schematic only
* nilnotchkit.blocks.noiseshare reads shares.txt after the run and prints each OTA's
* share and the largest devices. Delete this block for an extracted run, which renames
* the devices.
*
* The summary sweeps 20 points a decade down from the edge, so that its last point is
* the edge and its first lies within a twentieth of a decade below 1 kHz. ngspice
* integrates each device between two points as a power law in frequency, and on a
* linear grid near the edge the steps are so narrow that a device whose density jumps
* by a third between two points overflows that law to -nan. A CMFB device of OA2,
* whose share of the differential output is only rounding, did so at ff_cold once the
* capacitors became single devices (design review DR28).
let share_start = edge_hz / 10^(ceil(20 * log10(edge_hz / 1e3)) / 20)
noise v(outp,outn) Vinp dec 20 $&share_start $edge 1
let bench_total_v2 = {$ac_plot}.out_v2
print all > shares.txt
.endc
.end
