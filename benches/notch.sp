* notch bench: DC gain, windowed notch depth, f_notch and passband error of cell notch
*
* The differential input is 1 V of AC on a copy of VOCM, so the differential output
* is H(f). The notch's depth is the DC gain over the least gain inside 5 to 20 MHz,
* refined by a second, linear sweep around the first sweep's least point. A least
* point on a window edge, or one less than 6 dB below either edge, is no notch (DR1).
* Such a point voids the run, as do a DC gain that does not invert and a response
* with no -3 dB edge, whose measure fails. The passband error is the largest distance
* in dB from |(0.1s^2 + 1)/(s^2 + s + 1)|, with s scaled so that its notch falls on
* the measured f_notch, from 10 Hz to the measured -3 dB edge.
*
* The short form sweeps 50 points a decade and 101 around the least point, the long
* form 100 and 201. The shell variable bench_form, which signoff's [vars] entry
* bench_form sets in .spiceinit, picks the form; any other value voids the run.

* default supply for a run by hand; signoff's own vdd comes later and wins
.param vdd = 1.2

* supply, power-down low
Vdd vdd 0 dc {vdd}
Vpd pd 0 dc 0

* input on a copy of VOCM, and the stated load returned to it
Ecopy copy 0 vocm 0 1
Vinp inp copy dc 0 ac 0.5
Vinn inn copy dc 0 ac 0.5 180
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
  let per_decade = 50
  let fine_points = 101
else
  if $long_form = 0
    let per_decade = 100
    let fine_points = 201
  else
    echo "error: bench_form is '$bench_form', not short or long"
    quit 1
  end
end

* wide sweep
ac dec $&per_decade 10 100meg
let h = v(outp) - v(outn)
let h_db = db(h)
meas ac dc_gain_db find h_db at=10
let h_real = real(h)
meas ac dc_real find h_real at=10
let voided = 0
if dc_real >= 0
  echo "error: the DC gain is not inverting"
  let voided = 1
end
let h_rel = h_db - dc_gain_db
meas ac edge_hz when h_rel=-3 fall=1

* least gain in the window, and the window's edges
let window_low = 5e6
let window_high = 20e6
meas ac edge_low_db find h_db at=5e6
meas ac edge_high_db find h_db at=20e6
let k = 0
let k_least = -1
let least_db = 1e9
while k < length(frequency)
  if real(frequency[k]) >= window_low & real(frequency[k]) <= window_high
    if h_db[k] < least_db
      let least_db = h_db[k]
      let k_least = k
    end
  end
  let k = k + 1
end
let f_below = real(frequency[k_least - 1])
let f_above = real(frequency[k_least + 1])
if f_below < window_low | f_above > window_high
  echo "error: the least gain in 5 to 20 MHz lies on the window's edge"
  let voided = 1
end
if least_db > edge_low_db - 6 | least_db > edge_high_db - 6
  echo "error: the least gain in 5 to 20 MHz is less than 6 dB below a window edge"
  let voided = 1
end

* report every failed check before the run is voided
if voided
  quit 1
end

* fine sweep around the least point
set sweep_low = "$&f_below"
set sweep_high = "$&f_above"
set wide_plot = "$curplot"
ac lin $&fine_points $sweep_low $sweep_high
let hf_db = db(v(outp) - v(outn))
let k = 0
let notch_db = 1e9
let f_notch_hz = 0
while k < length(frequency)
  if hf_db[k] < notch_db
    let notch_db = hf_db[k]
    let f_notch_hz = real(frequency[k])
  end
  let k = k + 1
end
set f_notch = "$&f_notch_hz"
set notch_level = "$&notch_db"

* passband error against the required response, scaled to the measured f_notch
setplot $wide_plot
let w = sqrt(10) * real(frequency) / $f_notch
let required_db = db(abs(1 - 0.1 * w * w) / sqrt((1 - w * w) * (1 - w * w) + w * w))
let error_db = abs(h_db - required_db)
meas ac passband_err_db max error_db from=10 to=edge_hz
let depth_db = dc_gain_db - $notch_level
let f_notch_mhz = $f_notch / 1e6
let edge_mhz = edge_hz / 1e6
print depth_db f_notch_mhz edge_mhz passband_err_db
.endc
.end
