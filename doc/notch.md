<!-- The tables and plots of this page are written by `make doc` (nilnotchkit.blocks.notchdoc)
from these runs: `signoff sim signoff/notch_spare.toml supply enable stress noise thd thd_3mhz thd_cm_low thd_cm_high thd_3p5mhz thd_1p2 thd_1p4 thd_3mhz_1p2 notch --schematic --samples 0` at the seven corners;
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
| INP, INN | input | the differential input, biased at VOCM by the driver. In power-down an input held above VSS sinks its voltage over R1 + R2 (20.0 kOhm at tt), so the driver should follow VOCM to VSS. |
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
| CA | 16 | 6.7361 pF | 6.7569 pF | -0.31 % |
| CB | 9 | 3.7891 pF | 3.7747 pF | +0.38 % |
| C1 | 3 | 0.3770 pF | 0.3775 pF | -0.12 % |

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
| enable | t_settle_us and five more | six copies: from the PD-high state, from every node at 0 V (sleep), and after a VDD ramp with PD low, each with the load and without it (DR15); a copy settles at the later of its last exits from 1 % of the final differential output and from 10 mV of the final common mode; the run fails when the 10 Hz gain at zero input lies more than 1 dB from -1, when a PD-low output is more than 1 % off its input times that gain (DR17) or the supply current at the end more than 5 % off the operating point's (DR19) |
| noise | dr_db | output noise of OUTP - OUTN integrated from 1 kHz to the measured -3 dB edge, referred to the input by the DC gain, against the full-scale 0.08 V^2 |
| thd | thd_db, thd_3mhz_db, thd_cm_low_db, thd_cm_high_db | a full-scale sine (0.4 V differential peak) at 1 MHz, at 3 MHz (DR6), and at 1 MHz with the input common mode 50 mV below and above VOCM; harmonics 2 to 9 from a DFT over exactly 1 us after 1.5 us of settling; thd_1p2_db and thd_1p4_db, at 1.2 and 1.4 times full scale, and thd_3mhz_1p2_db, at 3 MHz and 1.2 times full scale, are printed and gate nothing |
| notch | dc_gain_db, depth_db, f_notch_mhz, edge_mhz, passband_err_db | AC sweep from 10 Hz to 100 MHz; depth below the DC gain at the least point of 5 to 20 MHz, refined by a linear sweep around it (DR1); passband error against the required H(s) scaled to the measured f_notch, from 10 Hz to the -3 dB edge |
| stress | stress_ds_v, stress_gate_v | four copies from the PD-high operating point, PD falling through 500 Ohm in 0.2 ns and in 1 us, the inputs following VOCM or held at 0.575 VDD; the largest distance from either rail over the transient of the nets that set the largest device voltages, and of each sink gate from its IBIAS line (Device voltages at wake-up, below) |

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
supply enable stress noise thd thd_3mhz thd_cm_low thd_cm_high thd_3p5mhz thd_1p2 thd_1p4
thd_3mhz_1p2 notch --schematic --samples 0` (run folder build/runs/doc/notch/corners).

| corner | supply (mA) | IBIAS (uA) | DC gain (dB) | depth (dB) | f_notch (MHz) | -3 dB edge (MHz) | passband error (dB) | DR (dB) | THD 1 / 3 / 3.5 MHz (dB) | THD 1 MHz, CM -50 / +50 mV (dB) | THD 1 MHz, 1.2 / 1.4 x full scale (dB) | enable, loaded / unloaded (us) | from sleep (us) | after a ramp (us) | wake-up, drain-source / gate (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.812 | 9.94 | -0.057 | 38.3 | 9.57 | 3.509 | 0.25 | 70.62 | -74.2 / -79.2 / -85.5 | -74.3 / -74.0 | -70.5 / -67.1 | 0.966 / 0.877 | 0.979 / 0.881 | 0.499 / 0.512 | 1.280 / 1.261 |
| ss_hot | 0.826 | 10.48 | -0.080 | 37.1 | 7.83 | 2.859 | 0.27 | 69.40 | -67.8 / -80.5 / -88.4 | -67.9 / -67.7 | -63.1 / -57.5 | 1.262 / 1.133 | 1.264 / 1.132 | 0.715 / 0.669 | 1.165 / 1.117 |
| ss_cold | 0.727 | 8.91 | -0.047 | 40.5 | 8.02 | 2.943 | 0.16 | 72.42 | -74.9 / -88.4 / -98.6 | -75.0 / -74.8 | -71.0 / -67.3 | 0.953 / 0.966 | 0.939 / 0.968 | 0.554 / 0.681 | 1.184 / 1.139 |
| ff_hot | 0.847 | 10.30 | -0.079 | 35.2 | 11.55 | 4.220 | 0.43 | 68.33 | -69.9 / -68.6 / -71.6 | -70.1 / -69.6 | -66.2 / -62.9 | 0.893 / 0.798 | 0.893 / 0.796 | 0.407 / 0.394 | 1.391 / 1.347 |
| ff_cold | 0.812 | 9.53 | -0.043 | 39.2 | 11.79 | 4.334 | 0.24 | 71.53 | -79.0 / -78.0 / -81.6 | -79.2 / -78.8 | -75.5 / -72.3 | 0.669 / 0.757 | 0.754 / 0.763 | 0.366 / 0.385 | 1.391 / 1.395 |
| rhigh_clow_hot | 0.751 | 9.41 | -0.083 | 36.1 | 9.57 | 3.492 | 0.34 | 68.51 | -66.3 / -69.9 / -75.4 | -66.5 / -66.2 | -61.9 / -57.1 | 1.085 / 0.966 | 1.087 / 0.964 | 0.452 / 0.530 | 1.151 / 1.109 |
| rlow_chigh_cold | 0.866 | 10.27 | -0.043 | 40.0 | 9.66 | 3.547 | 0.20 | 72.37 | -79.3 / -85.8 / -94.2 | -79.5 / -79.2 | -75.8 / -72.7 | 0.800 / 0.938 | 0.930 / 0.940 | 0.484 / 0.508 | 1.406 / 1.393 |

With ss devices at -40 C and VDD at 1.32 V (the run of rows stress_ds_hv and
stress_gate_hv), the wake-up figures read 1.400 / 1.406 V.

<!-- notchdoc: end -->

The power-down current runs only at the corners of its rows. The figures count VDD alone.
With the inputs held at the enabled VOCM, each input also sinks its voltage over R1 + R2
into the outputs, which power-down pulls to VSS.

<!-- notchdoc: powerdown -->
Power-down current from VDD at the corners of the ipd and ipd_hot rows from `signoff sim
signoff/notch.toml powerdown --schematic --samples 0` (run folder
build/runs/doc/notch/powerdown); the first column is the greatest of the other three.

| corner | PD high, worst (uA) | from power-up (uA) | after an enable (uA) | inputs held at the enabled VOCM (uA) |
|---|---|---|---|---|
| tt | 0.067 | 0.063 | 0.063 | 0.067 |
| ss_hot | 0.94 | 0.88 | 0.88 | 0.94 |
| ff_hot | 5.6 | 5.4 | 5.4 | 5.6 |
| rhigh_clow_hot | 2.3 | 2.2 | 2.2 | 2.3 |

<!-- notchdoc: end -->

Over mismatch, the notch's depth at tt:

<!-- notchdoc: mc -->
Notch depth at tt over 30 fixed-seed mismatch samples from `signoff sim signoff/notch.toml
notch --schematic --corner tt` (run folder build/runs/doc/notch/mc).

| samples | least depth (dB) | mean (dB) | greatest (dB) | sigma (dB) |
|---|---|---|---|---|
| 30 | 38.14 | 38.33 | 38.54 | 0.097 |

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

## Fewer MIM units

CA and CB are drawn in one square cap_cmim unit of 16.7 um, 16 and 9 units a side, and C1
in a unit of its own of 9.1 um, 3 units a side. These are the largest units that keep
each element within the scaling engine's quantisation tolerance of 0.5 % (the scaling
page gives the units, the counts and the shift of f_notch and of the DC gain). The OTA's
and the bias cell's capacitors set no ratio with the biquad's, so each is one cap_cmim
device of the value that its count of 5.74 um units gave before. The notch holds 71
cap_cmim devices instead of 772. By signoff's note of 2 to 3 minutes of RC extraction for
256 units, an extraction of the notch, and of each fault entry's patched copy, then takes
under a minute instead of 6 to 9 (design review DR28). The layouts will measure it.

The table gives each row's schematic item of `signoff run signoff/notch.toml`, in the
short forms, before and after the change. Before is the run in the CI of 480408e on a
clean clone, held to 2 cores. After is a run held to 6 cores of this commit's design and
benches, with the enable deck's waves and the noise summary's grid that the change needed
(design review DR28). Each cell gives the worst figure, where signoff found it, and the
item's verdict. Every item is met in both runs. The largest shift is the passband error,
which falls from 0.68 to 0.43 dB because C1 is now drawn within 0.5 % of the engine's
value, where it was 6.65 % short. The depth loses 0.3 dB at ff_hot and keeps more than
10 dB to its limit. For the same reason the notch moves down by 3.4 % (9.90 to 9.57 MHz
at tt): C1's shortfall had raised it by that much. The stretch row f_notch reads 7.83 to
11.79 MHz over the seven corners after the change, against 8.11 to 12.18 MHz before,
inside its 7.5 to 12.5 MHz either way.

<!-- The table is written by `python -m nilnotchkit.blocks.rowcompare BEFORE AFTER --doc doc/notch.md`
from the build/signoff/notch/report.json of the two runs. -->
<!-- rowcompare: begin -->
| row | limit | unit | before | after | change |
|---|---|---|---|---|---|
| idd | at most 2 | mA | 0.8637 at rlow_chigh_cold (pass) | 0.8637 at rlow_chigh_cold (pass) | +1e-07 |
| ipd | at most 1 | uA | 0.07176 at tt (pass) | 0.07177 at tt (pass) | +3.09e-06 |
| t_enable | at most 2 | us | 1.256 at ss_hot (pass) | 1.259 at ss_hot (pass) | +0.00262 |
| dr | at least 66 | dB | 68.31 at ff_hot (pass) | 68.32 at ff_hot (pass) | +0.00796 |
| thd | at most -50 | dB | -66.31 at rhigh_clow_hot (pass) | -66.3 at rhigh_clow_hot (pass) | +0.00895 |
| depth | at least 25 | dB | 35.49 at ff_hot (pass) | 35.2 at ff_hot (pass) | -0.296 |
| depth_mc | at least 25 | dB | 38.3 at tt sample 17 (pass) | 38.08 at tt sample 11 (pass) | -0.224 |
| thd_peak | at most -50 | dB | -68.65 at ff_hot (pass) | -68.64 at ff_hot (pass) | +0.00199 |
| thd_edge | at most -50 | dB | -71.57 at ff_hot (pass) | -71.59 at ff_hot (pass) | -0.0182 |
| idd_budget | at most 1.08 | mA | 0.8637 at rlow_chigh_cold (pass) | 0.8637 at rlow_chigh_cold (pass) | +1e-07 |
| t_enable_sleep | at most 2 | us | 1.258 at ss_hot (pass) | 1.261 at ss_hot (pass) | +0.00265 |
| t_enable_ramp | at most 2 | us | 0.709 at ss_hot (pass) | 0.7112 at ss_hot (pass) | +0.00218 |
| t_enable_unloaded | at most 2 | us | 1.11 at ss_hot (pass) | 1.112 at ss_hot (pass) | +0.00197 |
| t_enable_sleep_unloaded | at most 2 | us | 1.111 at ss_hot (pass) | 1.113 at ss_hot (pass) | +0.00203 |
| t_enable_ramp_unloaded | at most 2 | us | 0.6667 at ss_hot (pass) | 0.6684 at ss_hot (pass) | +0.00164 |
| dm_pm | at least 50 | deg | 62.31 at ff_cold (pass) | 62.24 at ff_cold (pass) | -0.0632 |
| dm_pm_unloaded | at least 50 | deg | 78.71 at ff_hot (pass) | 78.52 at ff_hot (pass) | -0.189 |
| sat_margin | at least 0 | mV | 49.77 at ss_hot (pass) | 49.77 at ss_hot (pass) | +0 |
| ota_cm_error | at most 10 | mV | 3.499 at ff_hot (pass) | 3.499 at ff_hot (pass) | -1e-06 |
| ota_ipd | at most 0.1 | uA | 0.02685 at tt (pass) | 0.02685 at tt (pass) | -4.1e-07 |
| ota_wake | at most 1 | us | 0.4516 at ss_cold (pass) | 0.4522 at ss_cold (pass) | +0.000668 |
| ota_wake_unloaded | at most 1 | us | 0.4512 at ss_cold (pass) | 0.4518 at ss_cold (pass) | +0.000602 |
| ota_wake_discharged | at most 1 | us | 0.08592 at ss_cold (pass) | 0.08595 at ss_cold (pass) | +2.56e-05 |
| ota_wake_discharged_unloaded | at most 1 | us | 0.08793 at ss_cold (pass) | 0.08792 at ss_cold (pass) | -8.83e-06 |
| bias_current | at least 8.7, at most 12 | uA | 8.915 at ss_cold (pass) | 8.915 at ss_cold (pass) | +0 |
| bias_start | at most 0.5 | us | 0.17 at ff_hot (pass) | 0.17 at ff_hot (pass) | -6.1e-05 |
| bias_restart | at most 0.5 | us | 0.3898 at ss_cold (pass) | 0.3906 at ss_cold (pass) | +0.00079 |
| bias_ipd | at most 0.1 | uA | 0.03047 at tt (pass) | 0.03047 at tt (pass) | +3e-08 |
| bias_ipd_enabled | at most 0.1 | uA | 0.03051 at tt (pass) | 0.03051 at tt (pass) | +3.3e-07 |
| bias_current_spread | at most 0.0167 | sigma/mean | 0.01535 at ff_hot (pass) | 0.01547 at ff_hot (pass) | +0.00012 |
| bias_amp_offset | at most 0.5 | mV | 0.263 at ff_hot (pass) | 0.263 at ff_hot (pass) | -1e-07 |
| passband | at most 1 | dB | 0.682 at rhigh_clow_hot (pass) | 0.4306 at ff_hot (pass) | -0.251 |
| thd_cm_low | at most -50 | dB | -66.46 at rhigh_clow_hot (pass) | -66.45 at rhigh_clow_hot (pass) | +0.0088 |
| thd_cm_high | at most -50 | dB | -66.15 at rhigh_clow_hot (pass) | -66.14 at rhigh_clow_hot (pass) | +0.0091 |
| dr_design | at least 68 | dB | 68.31 at ff_hot (pass) | 68.32 at ff_hot (pass) | +0.00796 |
<!-- rowcompare: end -->

## Device voltages at wake-up

The kit rates the sg13_lv devices at 1.5 V from drain to source, and its safe operating
area check flags 1.6 V across any other pair of terminals. A wake-up after a long sleep
moves many nodes at once, before the bias cell has started, so the stress bench starts
four copies from the PD-high operating point with PD falling in 0.2 ns and in 1 us, the
inputs following VOCM or held at 0.575 VDD. It reads, over the transient, the nets that
set the largest device voltages: the IBIAS lines, the first-stage outputs, WK, the CMFB
nodes, the bias cell's sense node and the dividers' switch nodes against both rails,
each sink gate against its IBIAS line (all held to 1.5 V), and the sink gates and the
slowed PD lines against both rails (held to 1.6 V). Rows stress_ds and stress_gate hold
them at the seven corners, and stress_ds_hv and stress_gate_hv with ss devices at -40 C
and 1.32 V, where the devices switch hardest at the largest supply.

Three paths took devices past their ratings before the OTA and the bias cell were mended
(doc/ota.md). The figures are from the stress bench at tt on the commit that added it.

| path | at tt | mend |
|---|---|---|
| With the inputs held, the wake sinks pulled the first-stage outputs down within nanoseconds, and each coupling capacitor carried the step onto its sink gate and, through the hold switches, onto the IBIAS line, which only the bias cell's 10 uA lifts. | IBIAS line and sink gates 0.36 V below VSS | The wake sinks draw from the tail, so the first-stage outputs fall no faster than the IBIAS line can follow. |
| The load pulled the outputs toward VOCM before the bias cell had started, and the Miller capacitors lifted the undriven first-stage outputs. | first-stage outputs 0.33 V above VDD | The pull-ups of the first stage and the CMFB let go only once the IBIAS line is up (ALIVE). |
| At a fast PD edge the PD-gated loads of WK and of the bias cell's sense node drew their channel charge from those nodes. | WK 0.29 V and the sense node 0.17 V below VSS | The loads and their nodes' pull-downs take PD through a long rppd, so that the pull-down, still on, supplies the charge. |

On the mended schematic the drain-source figure reaches 1.406 V at rlow_chigh_cold and
the gate figure 1.395 V at ff_cold, and 1.400 and 1.406 V with ss devices at -40 C and
1.32 V (`signoff run signoff/notch.toml`, rows stress_ds to stress_gate_hv; the corner
table above gives each corner). Before the mend the same rows read 1.738 and 1.738 V at
rlow_chigh_cold and 1.770 and 1.771 V at ss, -40 C and 1.32 V. PD edges of 1, 3 and 10 ns
move the figures by less than 7 mV at ss with -40 C and 1.32 V, rlow_chigh_cold and
ff_cold (`signoff sim signoff/notch.toml stress --schematic --at tfall=1n,3n,10n` at those
corners), and `make corners` runs the bench over the whole corner product.

The bench reads nets, not devices, so a test checks its lists against every device once:
at tt a scan of the terminals of every sg13_lv device in the same run
(`test_bench_nets_hold_the_largest_device_voltages_at_tt` in tests/test_stress.py) finds
the largest drain-source voltage, 1.270 V on the VOCM divider's PMOS switch, below the
bench's 1.280 V, and the largest voltage across any other pair, 1.280 V from the gate to
the drain of a first-stage pull-up, no higher than the bench's drain-source figure.

## Response and noise

![|H| at three corners against the required H(s)](notch.svg)

The OTAs' finite gain-bandwidth lowers the notch by about 2 % at tt against the notch of
the drawn elements alone, 9.57 MHz in the corner table above against 9.74 MHz from
sqrt(1 / (R1 R3 C1 CA)) / 2 pi with the element table's values (the case
test_notch_frequency_against_the_drawn_zeros in tests/test_notch.py makes the same
comparison), and the resistor and capacitor corners move it from 7.83 MHz at ss_hot to
11.79 MHz at ff_cold. The f_notch row (7.5 to 12.5 MHz) is printed and gates nothing; the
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
