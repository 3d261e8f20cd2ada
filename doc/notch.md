<!-- The tables and plots of this page are written by `make doc` (nilnotchkit.blocks.notchdoc)
from these runs: `signoff sim signoff/notch_spare.toml supply enable noise thd thd_3mhz thd_cm_low thd_cm_high thd_3p5mhz thd_1p2 thd_1p4 thd_3mhz_1p2 notch --schematic --samples 0` at the seven corners;
`signoff sim signoff/notch.toml powerdown --schematic --samples 0` at its rows' corners;
`signoff sim signoff/notch.toml notch --schematic --corner tt` over 30 mismatch samples;
and signoff's own decks of the notch and noise benches, run again with their data written out.
The prose is hand-written. -->
# Band-notch biquad

The cell `notch` is the fully differential active-RC biquad of the plan, with
H(s) = (0.1 s^2 + 1) / (s^2 + s + 1) and the notch at 10 MHz. It holds two instances of
the cell `ota` (OA1 and OA2, see the OTA page), one bias cell that feeds both, R1 to R4
of rppd unit segments, CA, CB and C1 of cap_cmim units, and two gated rppd dividers that
make the common-mode reference. The netlist build/netlists/notch.spice is written by
nilnotchkit.blocks.notch from design/notch.toml and the scaling engine's whole unit
counts, with kit devices only.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| PD | input | high powers the block down and pulls VOCM to VSS |
| INP, INN | input | the differential input, biased at VOCM by the driver |
| OUTP, OUTN | output | the differential output, 5 kOhm and 2 pF a side to VOCM |
| VOCM | output | a copy of the block's common-mode reference, 0.575 VDD |

## Circuit

Each half is the two-integrator loop of the plan: R1 from the input and R2 from the
output sum into OA1, whose feedback is CA; R3 takes OA1's output to OA2, whose feedback
is CB with R4 across it; C1 feeds the input forward into OA2's summing node. The one
crossing of the two halves is on R3 (OUTP's half takes R3 from O1N), which makes the
loop's sign. R1 is drawn in two halves, R1A and R1B, with a named middle net, so that
a short across one half can be planted for LVS later.

The DC gain is unity: G1 and C1 are raised by OA2's peak of 1.1015 (second review,
case 3), so the gain that the loop loses at DC is given back. The table below gives the
whole units of one half against the engine's values; the rounding moves no element by
more than a few percent.

<!-- notchdoc: elements -->
Element values of one half: whole rppd and cap_cmim units at tt against the scaling
engine's values at y1 = 1.05 and y2 = 0.75, the design point's [notch] factors
(nilnotchkit.blocks.benches.drawn).

| element | units a side | drawn at tt | engine | difference |
|---|---|---|---|---|
| R1 | 20 | 10.004 kOhm | 9.524 kOhm | +5.04 % |
| R2 | 20 | 10.004 kOhm | 9.524 kOhm | +5.04 % |
| R3 | 21 | 10.504 kOhm | 10.428 kOhm | +0.73 % |
| R4 | 27 | 13.506 kOhm | 13.333 kOhm | +1.29 % |
| CA | 134 | 6.7455 pF | 6.7569 pF | -0.17 % |
| CB | 75 | 3.7755 pF | 3.7747 pF | +0.02 % |
| C1 | 7 | 0.3524 pF | 0.3775 pF | -6.65 % |

<!-- notchdoc: end -->

VOCM comes from two equal dividers of 40 rppd_long units each, 17 over 23, so 0.575 VDD.
One (VREF) is the internal reference of both CMFB loops; the other is the VOCM pin, so
that a load on the pin does not move the CMFB's reference. A PMOS switch at the top of
each divider, gated by PD, cuts its current in power-down, and an NMOS pulls the tap to
VSS, so that VOCM is defined in sleep.

## Benches

Every bench loads OUTP and OUTN with 5 kOhm and 2 pF each, returned to a unity-gain copy
of VOCM (DR12), and biases INP and INN from a copy of VOCM. They are plain ngspice
decks in benches/, the same ones that signoff will run on the extracted notch.

| bench | figures | method |
|---|---|---|
| supply | idd_ma, ibias_ua | supply current with PD low; the bias current through a replica of each OTA's bias diode, held at the IBIAS net's voltage, so that no device probe is needed (DR8) |
| powerdown | ipd_ua | three copies with PD high: from power-up, after a full enable, and after an enable with the inputs held at the enabled VOCM by their own driver (DR7); the current is averaged from 8 to 10 us and ipd_ua is the largest of the three |
| enable | t_settle_us and five more | six copies: from the PD-high state, from every node at 0 V (sleep), and after a VDD ramp with PD low, each with the load and without it (DR15); a copy settles at the later of its last exits from 1 % of the final differential output and from 10 mV of the final common mode; the run fails when a PD-low output is more than 1 % off its input times the 10 Hz gain at zero input (DR17) or the supply current at the end more than 5 % off the operating point's (DR19) |
| noise | dr_db | output noise of OUTP - OUTN integrated from 1 kHz to the measured -3 dB edge, referred to the input by the DC gain, against the full-scale 0.08 V^2 |
| thd | thd_db, thd_3mhz_db, thd_cm_low_db, thd_cm_high_db | a full-scale sine (0.4 V differential peak) at 1 MHz, at 3 MHz (DR6), and at 1 MHz with the input common mode 50 mV below and above VOCM; harmonics 2 to 9 from a DFT over exactly 1 us after 1.5 us of settling; thd_1p2_db and thd_1p4_db, at 1.2 and 1.4 times full scale, and thd_3mhz_1p2_db, at 3 MHz and 1.2 times full scale, are printed and gate nothing |
| notch | dc_gain_db, depth_db, f_notch_mhz, edge_mhz, passband_err_db | AC sweep from 10 Hz to 100 MHz; depth below the DC gain at the least point of 5 to 20 MHz, refined by a linear sweep around it (DR1); passband error against the required H(s) scaled to the measured f_notch, from 10 Hz to the -3 dB edge |

Four choices in the benches go beyond what the plan's bench table states:

- The enable bench ramps VDD in 0.2 us, from 0.8 to 1.0 us, and PD falls at 1 us, where
  the ramp ends. With a 1 us ramp the ff_cold copies were settled before the ramp ended,
  so a time from the ramp's end was not positive, and the bench voids such a run.
- The noise bench integrates the output spectrum itself, with a power-law rule between
  points, because ngspice's onoise_total turns nan on fine linear sweeps: it sums each
  source's own integral, and that of a CMFB device's residue overflows where it crosses
  ngspice's floor. Its last block prints each OTA's share of the noise from device names
  that only the schematic has, and must be cut for an extracted run.
- The depth's 6 dB rule (DR1) is read as: the least point must lie at least 6 dB below
  the gain at each edge of the window, and not on an edge. A point that fails voids the
  run.
- The passband error is taken up to the measured -3 dB edge, where the required H(s)
  still falls slowly; above it the notch's own shape dominates and is judged by the
  depth.

## Figures at each corner

<!-- notchdoc: corners -->
Figures of the notch benches on the schematic from `signoff sim signoff/notch_spare.toml
supply enable noise thd thd_3mhz thd_cm_low thd_cm_high thd_3p5mhz thd_1p2 thd_1p4
thd_3mhz_1p2 notch --schematic --samples 0` (run folder build/runs/doc/notch/corners).

| corner | supply (mA) | IBIAS (uA) | DC gain (dB) | depth (dB) | f_notch (MHz) | -3 dB edge (MHz) | passband error (dB) | DR (dB) | THD 1 / 3 / 3.5 MHz (dB) | THD 1 MHz, CM -50 / +50 mV (dB) | THD 1 MHz, 1.2 / 1.4 x full scale (dB) | enable, loaded / unloaded (us) | from sleep (us) | after a ramp (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.811 | 9.94 | -0.057 | 38.6 | 9.90 | 3.525 | 0.57 | 70.61 | -74.2 / -79.1 / -85.3 | -74.3 / -74.0 | -70.5 / -67.1 | 0.992 / 0.858 | 1.004 / 0.859 | 0.496 / 0.511 |
| ss_hot | 0.826 | 10.48 | -0.080 | 37.3 | 8.11 | 2.876 | 0.58 | 69.38 | -67.8 / -80.3 / -88.0 | -67.9 / -67.7 | -63.1 / -57.5 | 1.256 / 1.110 | 1.258 / 1.111 | 0.709 / 0.667 |
| ss_cold | 0.726 | 8.91 | -0.047 | 40.8 | 8.30 | 2.960 | 0.53 | 72.40 | -74.9 / -88.1 / -98.1 | -75.0 / -74.8 | -71.0 / -67.3 | 0.989 / 0.906 | 0.982 / 0.904 | 0.500 / 0.653 |
| ff_hot | 0.847 | 10.30 | -0.080 | 35.5 | 11.95 | 4.233 | 0.65 | 68.31 | -69.9 / -68.6 / -71.6 | -70.1 / -69.6 | -66.2 / -62.9 | 0.881 / 0.778 | 0.881 / 0.779 | 0.406 / 0.394 |
| ff_cold | 0.810 | 9.53 | -0.043 | 39.5 | 12.18 | 4.350 | 0.46 | 71.52 | -79.0 / -78.0 / -81.6 | -79.2 / -78.8 | -75.5 / -72.4 | 0.796 / 0.681 | 0.819 / 0.682 | 0.366 / 0.386 |
| rhigh_clow_hot | 0.751 | 9.41 | -0.083 | 36.4 | 9.89 | 3.503 | 0.68 | 68.50 | -66.3 / -69.9 / -75.3 | -66.5 / -66.2 | -61.9 / -57.1 | 1.081 / 0.946 | 1.082 / 0.948 | 0.563 / 0.529 |
| rlow_chigh_cold | 0.864 | 10.27 | -0.043 | 40.2 | 9.99 | 3.567 | 0.49 | 72.35 | -79.4 / -85.7 / -93.9 | -79.5 / -79.2 | -75.8 / -72.7 | 0.961 / 0.835 | 0.987 / 0.836 | 0.462 / 0.497 |

<!-- notchdoc: end -->

The power-down current runs only at the corners of its rows.

<!-- notchdoc: powerdown -->
Power-down current from VDD at the corners of the ipd and ipd_hot rows from `signoff sim
signoff/notch.toml powerdown --schematic --samples 0` (run folder
build/runs/doc/notch/powerdown); the first column is the greatest of the other three.

| corner | PD high, worst (uA) | from power-up (uA) | after an enable (uA) | inputs held at the enabled VOCM (uA) |
|---|---|---|---|---|
| tt | 0.072 | 0.068 | 0.068 | 0.072 |
| ss_hot | 1.0 | 0.94 | 0.94 | 1.0 |
| ff_hot | 6.4 | 6.1 | 6.1 | 6.4 |
| rhigh_clow_hot | 2.5 | 2.4 | 2.4 | 2.5 |

<!-- notchdoc: end -->

Over mismatch, the notch's depth at tt:

<!-- notchdoc: mc -->
Notch depth at tt over 30 fixed-seed mismatch samples from `signoff sim signoff/notch.toml
notch --schematic --corner tt` (run folder build/runs/doc/notch/mc).

| samples | least depth (dB) | mean (dB) | greatest (dB) | sigma (dB) |
|---|---|---|---|---|
| 30 | 38.30 | 38.62 | 38.84 | 0.110 |

<!-- notchdoc: end -->

`make mc` runs 300 samples of the notch bench at tt, and `make corners` runs the notch
and noise benches over the 236 further corners of the full product of process, resistor
and capacitor corners, supply and temperature (nilnotchkit.blocks.corners). Neither runs
in CI. One run of each with JOBS=6, on the schematics of the hand-sized point's netlists
(design/hand.toml, before the study of doc/optimise.md), gave:

- `make mc`: depth 38.29 to 38.81 dB over 300 samples at tt, mean 38.57 dB, sigma
  0.097 dB, the least at sample 17 (9 min 19 s);
- `make corners`: over all 243 corners, depth at least 35.42 dB (ff, res and cap bcs,
  125 C, 1.08 V), dr at least 68.70 dB (the same corner), f_notch from 7.87 to 11.90 MHz,
  passband at most 0.359 dB (ff_hot), and the OTAs at 0.41 to 0.75 of the resistors'
  noise power (10 min 27 s).

These figures are copied here from the runs' output, which is not committed.

## Response and noise

![|H| at three corners against the required H(s)](notch.svg)

The OTAs' finite gain-bandwidth lowers the notch by about 2 % at tt against the notch of
the drawn elements alone, 9.90 against 10.07 MHz (the case
test_notch_frequency_against_the_drawn_zeros in tests/test_notch.py), and the resistor
and capacitor corners move it from 8.11 MHz at ss_hot to 12.18 MHz at ff_cold, in the
corner table above. The f_notch row (7.5 to 12.5 MHz) is printed and gates nothing; the
study of doc/optimise.md holds it as a constraint.

![Output noise density at three corners](notch_noise.svg)

The two OTAs give 28 to 39 % of the integrated output noise over the seven corners, OA1
alone 19 to 27 %, and R1 to R4 the rest, as the noise bench's share script prints it in the
corner run above (post.log of each corner's noise run). doc/ota.md, Noise, has the split at
each corner and its largest elements. Below about 100 kHz the density falls as 1/sqrt(f),
so flicker noise still takes part of the band from 1 kHz. The worst dynamic range is at
ff_hot, in the corner table above.

## Checks by hand

Each kind of figure that the benches report was run once on a case whose answer is
known, in the tests:

- notch: an ideal stand-in of the required H(s) (tests/cases/notch_ideal.spice) gives
  unity DC gain, the notch at 10 MHz and the -3 dB edge of the required H(s); a gain error of each sign gives its passband error; a
  leak across the zeros moves the least point across the 6 dB rule; and the R2-crossed
  netlist (tests/cases/notch_r2_crossed.patch) has no notch in the window, so the depth
  measure voids it (DR1).
- thd: a controlled source with a known cubic term gives the HD3 worked by hand
  (tests/test_thd.py, test_cubic_term), and even terms, single harmonics and the tenth
  are counted or left out as they should be.
- noise: an RC low-pass of 10 kOhm gives 4kTR integrated through its pole within 1 %,
  and a stand-in with half the gain moves the dynamic range by 6 dB
  (tests/test_noisebench.py).
- supply and powerdown: idd against the sum of the currents of every PMOS on VDD, IBIAS
  against the bias diode's own current at tt, and the power-down current against an operating point
  with PD high (tests/test_supply.py).
- enable: each band at its edge, the later exit in both orders, and the end current
  5 % either side of the operating point's, on stand-ins (tests/test_enable.py), and the
  class-AB sinks cut to a quarter, which the DC-gain check voids.

A dead bias cell (tests/cases/supply_dead_bias.patch, tests/cases/enable_dead_bias.patch)
voids the supply and enable runs instead of passing them.
