* thd_3p5mhz: harmonic distortion of cell notch for a full-scale 3.5 MHz sine
* Written by nilnotchkit.blocks.thdbench; rebuild it with `make benches`, never by hand.
*
* The transient starts from the PD-low operating point. THD is the root sum of
* harmonics 2 to 9 over the fundamental of v(outp) - v(outn), in dB, from a DFT over
* whole periods after the settling time, on a grid that puts a whole number of
* steps of at most 2 ns in each period. A fundamental below 0.1 V peak is no
* filter output, so it voids the run.
*
* The form comes from the shell variable bench_form, which signoff's [vars] entry
* bench_form sets in .spiceinit: short settles 4 us and takes 2 periods,
* long settles 8 us and takes 8 periods. Any other value voids the run.

* default supply for a run by hand; signoff's own vdd comes later and wins
.param vdd = 1.2

* supply, power-down low
Vdd vdd 0 dc {vdd}
Vpd pd 0 dc 0

* input on a copy of VOCM, and the stated load returned to it
Ecopy copy 0 vocm 0 1
Vcm cm copy dc 0
Vinp inp cm dc 0 sin(0 0.2 3.5meg)
Vinn inn cm dc 0 sin(0 -0.2 3.5meg)
Rlp outp copy 5k
Clp outp copy 2p
Rln outn copy 5k
Cln outn copy 2p

Xdut vdd 0 pd inp inn outp outn vocm notch

.control
* pick the form
strcmp short_form "$bench_form" "short"
strcmp long_form "$bench_form" "long"
if $short_form = 0
  let settle = 4e-06
  let periods = 2
else
  if $long_form = 0
    let settle = 8e-06
    let periods = 8
  else
    echo "error: bench_form is '$bench_form', not short or long"
    quit 1
  end
end

* run past the settling time on a step that divides the period
let tone = 3.5e+06
let samples = ceil(1 / (tone * 2e-09))
let step = 1 / (tone * samples)
let stop = settle + periods / tone
tran $&step $&stop $&settle $&step

* put the differential output on the uniform grid, end point dropped
let whole = v(outp) - v(outn)
linearize whole
let points = length(time) - 1
let t = time[0, points - 1]
let wave = whole[0, points - 1]

* take the DFT at harmonics 1 to 9
let omega = 2 * pi * tone
let harmonic_power = 0
let k = 1
while k <= 9
  let real_part = mean(wave * cos(k * omega * t))
  let imag_part = mean(wave * sin(k * omega * t))
  let amplitude = 2 * sqrt(real_part * real_part + imag_part * imag_part)
  if k = 1
    let h1_v = amplitude
  else
    let harmonic_power = harmonic_power + amplitude * amplitude
  end
  let k = k + 1
end

* void a dead block
if h1_v < 0.1
  echo "error: the fundamental is below 0.1 V peak, which no working filter gives"
  quit 1
end

let thd_db = 10 * log10(harmonic_power / (h1_v * h1_v))
print thd_db h1_v
.endc
.end
