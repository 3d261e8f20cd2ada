# nilnotchkit

nilnotchkit is a library of IHP SG13G2 layout primitives and the analog blocks built from
them. Its central block, `notch`, is a fully differential active-RC band-notch biquad,
H(s) = (0.1s^2 + 1)/(s^2 + s + 1) with the notch at 10 MHz, that removes a blocker in a
baseband receiver and sleeps between bursts. Its neighbour, `ota`, is the fully differential
two-stage Miller OTA with common-mode feedback that the biquad uses twice.

The primitives are drawn from the kit's SG13_dev PCells with klayout.db, and each one's
schematic netlist is written by a separate writer from the same parameter set in
design/primitives.toml. The scaling engine turns the required H(s) into the notch's element
values and works out their resistor noise. The notch, the OTA and the bias cell exist as
schematics, written from the design point design/notch.toml and the engine's whole unit
counts; none of the three has a layout yet. The design point is the one that the Optuna
study of `make optimise` kept, from the hand-sized point design/hand.toml.

## Set-up and use

On a fresh machine, from the checkout:

| command | what it does |
|---|---|
| `make` | creates the Python environment in .venv, draws every layout and writes every netlist, runs the arrays', rings' and rules' own layout checks, then runs `signoff run` on signoff/primitives.toml and signoff/notch.toml |
| `make test` | creates the same environment and runs the tests, one pytest-xdist worker for each core that the process may run on (its CPU affinity, so `taskset -c 0,1 make test` runs two) |

`make gds` draws the layouts into build/gds and writes the netlists of the primitives, the
OTA, the bias cell and the notch into build/netlists without signing off. `make benches`
writes the generated bench decks benches/ota.sp, benches/loops.sp and benches/cmnet.sp from the design point
and the scaling engine, and `make study` writes the same decks into build/benches, where
signoff compares them with the committed ones. `make doc` writes the scaling study,
doc/scaling.md, the noise study, doc/noise.md with its plot doc/noise.svg, the tables of
doc/ota.md from one `signoff sim` run of the ota, loops and bias benches at the seven
corners (about 20 s on 8 cores), and the tables and plots of doc/notch.md from `signoff
sim` runs of the notch benches (below; 8 min 55 s on 8 cores for the tables now
committed), with the thd decks above full scale from signoff/notch_spare.toml. `make study`
writes the first two pages into build/doc, where `signoff run signoff/notch.toml` compares
each page with the committed one. The plots are not compared, because their bytes follow
matplotlib's version.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every row of the specification over corners and mismatch. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending. |
| PDK_ROOT with ihp-sg13g2 | the kit: SG13_dev PCells, ngspice models and the mismatch parameters |
| KLayout's Python module (klayout.db) | drawing, from the environment that `make` installs |
| ngspice | the benches, the project's own Monte Carlo in the tests, and the scaling engine's study netlists |
| lcapy, with SymPy, SciPy and matplotlib (from PyPI, installed by `make`) | the noise equations and the closed-loop transfer functions, their integrals, and the noise plot |
| Optuna, with psycopg2 (from PyPI, installed by `make`) | the study of the design point, `make optimise`, in a journal file or a PostgreSQL database |
| PostgreSQL (Debian's postgresql, installed by .ci/run) | the test of a study shared by two worker processes, which starts its own server |
| Magic and Netgen | called by `signoff` for extraction and LVS |

No other kit is accepted. A kit name other than ihp-sg13g2, a missing PDK_ROOT or a missing
kit folder stops the build with a message that names what is missing.

## Primitives

| cell | contents | ports |
|---|---|---|
| pair_bias, pair_cmfb, pair_ota | common-centroid nmos pair (ABBA two-finger units, a dummy unit at each end) inside a p-substrate ring | D1 D2 G1 G2 S B |
| ring_psub_s, ring_psub_m, ring_psub_l | closed ptap ring around one small nmos | D G S B |
| ring_nwell_s, ring_nwell_m, ring_nwell_l | closed ntap ring in one n-well around one small pmos | D G S W |
| mirror_n_sink, mirror_n_tail, mirror_n_cmfb | interdigitated nmos mirror (two-finger units in the parameter set's pattern, a dummy unit at each end) inside a p-substrate ring | DA, a drain an output (DB, DC), G S B |
| mirror_p_load, mirror_p_bias, mirror_p_amp | interdigitated pmos mirror, drawn the same way, inside an n-well ring | DA, a drain an output (DB to DD), G S W |
| resarray_r1, resarray_r34 | interleaved rppd segment array (2 by 3.6 um segments in one row in the parameter set's pattern, a dummy segment at each end) inside a p-substrate ring; R1A and R1B of 10 segments each, R3 of 21 beside R4 of 27 | NAME_1 and NAME_2 of each resistor, B |
| resarray_bias | the same as a block of five rows, with a row of dummies below and above: the bias cell's R2 of 35 segments, R3L and R3R of 115 | R2_1 R2_2 R3L_1 R3L_2 R3R_1 R3R_2 B |
| caparray_ab, caparray_c1, caparray_miller | common-centroid cap_cmim array of two capacitors inside a ring of dummy units and a p-substrate ring: CA (16 units) and CB (9) of one notch half in the 16.7 um unit, C1P and C1N (3 each) in the 9.1 um unit, the OTA's Miller capacitors CCP and CCN (2 each) in a 22.4 um unit | NAME_T (top plate) and NAME_B (bottom plate) of each capacitor, B |

The pairs' gates, drains and sources are routed identically for both halves: Metal2 stubs
from every unit to Metal3 buses, gates above the row and drains and sources below it. Port
labels sit on the buses, and B on the ring. The mirrors are routed the same way, with one
gate bus, a 3 um source bus and a drain bus a letter; the dummies' terminals are tied to
the ring (B, or W for the n-well).

Each resistor of an rppd array runs as a serpentine through its own segments, joined top
to top and bottom to bottom by Metal3 tracks, with four Via1 and four Via2 on every pad. In
a block each resistor leaves a row at its top, so every row holds an odd count of it. The
patterns put every resistor of a set on the middle of the array, except where two odd
counts make that impossible: R3 and R4 lie 0.024 and 0.019 of a pitch off it, and the
bias block's R3L and R3R 0.13 either side. The dummy segments' pads are tied to the ring.

Each capacitor of a cap_cmim array has a TopMetal2 line over every row for its top plates
and a Metal4 line under it for its bottom plates, with a TopVia2 or a row of Via4 on each
of its units. The first capacitor's lines run from its trunks on the left across the
whole row and the second's from the right, so that both are as long and cross the same
units. The dummies' bottom plates form one Metal5 frame, each dummy's top plate is joined
to it by a TopVia1 outside its MIM, and the frame is tied to the ring.

`make check-arrays`, which `make` and CI run after the build, reads each array's GDS
(nilnotchkit.checks.arrays): every row of segments must start and end with a
dummy, every unit on a cap array's border must be a dummy, and each capacitor's centroid
must lie within 0.2 of a pitch of the middle. tests/test_arraycheck.py runs it on a copy
that draws a cap array's rows in letter order and on one that drops a row's dummies; both
fail.

The arrays bench (benches/passive_arrays.sp) prints each resistor and capacitor against its
count of units times one kit unit, and the ratios that set the response, on the extracted
arrays. The notch's depth does not bound these ratios: its zeros follow the mean of the two
halves at first order, and a ratio error inside a half moves f_notch but keeps the zeros
on the jw axis (tests/test_zeros.py, on the ideal-OTA study netlist). The limits come from
the passband row's margin and from the bias current's, as derived beside each row in
signoff/primitives.toml. The kit models mismatch for both rppd and cap_cmim, so every
ratio has a sigma row; C1/CB is taken against the ratio of two lone kit units in the same
run, whose own mismatch adds to its sigma. Figures from `signoff run
signoff/primitives.toml` on the commit that added the layout checks and drew the arrays'
tracks 0.6 um wide, extracted, worst of tt, ss_hot and ff_cold, and sigma over 30 samples
at tt:

| row | figure | limit | extracted |
|---|---|---|---|
| r34_ratio_sys, r34_ratio_sigma | R4/R3 against 27/21 | 0.2 %, sigma 0.3 % | -0.034 %, sigma 0.20 % |
| cab_ratio_sys, cab_ratio_sigma | CA/CB against 16/9 | 0.2 %, sigma 0.2 % | +0.014 %, sigma 0.029 % |
| c1_cb_ratio_sys, c1_cb_ratio_sigma | C1/CB against 3 over 9 kit units | 0.5 %, sigma 0.3 % | +0.344 %, sigma 0.145 % |
| bias_ratio_sys, bias_ratio_sigma | R3 over R2 against 115/35 | 2.2 %, sigma 1.05 % | -0.69 %, sigma 0.10 % |
| r1a_value to ccp_value (stretch) | each element against its units | 4.3 % | resistors +2.0 to +3.2 %, capacitors +0.17 to +0.71 % |

The resistors' wiring adds 2.0 to 3.2 % (R2 the most, whose segments lie seven apart),
although every pad carries four vias of each kind; with a single via of each, R1A read 7.8 % over its units at tt.
For the bias cell, whose IBIAS falls about 1.1 % for each 1 % on all its resistors, that is
more than row bias_current's margin at ss_cold (design review PA1): the string counts are
re-centred on the extracted array when the bias cell is laid out.

Two more checks read every cell of signoff/primitives.toml from its GDS; `make` and CI run
them after the build, and neither repeats signoff's DRC or LVS. `make check-rings`
(nilnotchkit.checks.guardring) fails unless every nmos, cap_cmim and rppd device lies in
the hole of a closed ptap ring, and every pmos in that of a closed ntap ring in n-well,
with the device's own diffusion, MIM or poly resistor wholly inside the hole. The fault
ring_deleted of signoff/primitives.toml draws pair_ota without its ring, and signoff sees
the check fail on it. `make check-rules` (nilnotchkit.checks.rules) prints each cell's
margins to two of the kit's rules, with their values read from the kit's rule file
(sg13g2_tech_default.json, which its DRC deck reads): LU.b, the 20 um that N+ diffusion
outside n-well may lie from a substrate tie, taken at every point of the diffusion
(stricter than the kit's deck, which flags only diffusion wholly beyond it), and the
spacing beside wide lines of Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f and
TM2.bR). A negative margin fails. Margins in um from the printed output of `make
check-rings check-rules` on the commit that added the checks ("none": no wide line with a
neighbour within 10 um; "no N+": no N+ diffusion outside n-well):

| cell | devices in rings | LU.b margin | least wide-spacing margin (layer, rule) | least margin |
|---|---|---|---|---|
| pair_bias | 10 | 14.64 | 0.060 (Metal3, Mn.e) | 0.060 |
| pair_cmfb | 18 | 15.89 | 0.060 (Metal3, Mn.e) | 0.060 |
| pair_ota | 18 | 14.45 | 0.060 (Metal3, Mn.e) | 0.060 |
| ring_psub_s | 1 | 19.09 | none | 19.09 |
| ring_psub_m | 1 | 18.70 | 0.650 (Metal1, M1.e) | 0.650 |
| ring_psub_l | 1 | 18.05 | 1.050 (Metal1, M1.e) | 1.050 |
| ring_nwell_s | 1 | no N+ | none | none |
| ring_nwell_m | 1 | no N+ | 0.960 (Metal1, M1.e) | 0.960 |
| ring_nwell_l | 1 | no N+ | 1.360 (Metal1, M1.e) | 1.360 |
| mirror_n_sink | 23 | 13.91 | 0.060 (Metal3, Mn.e) | 0.060 |
| mirror_n_tail | 22 | 13.91 | 0.060 (Metal3, Mn.e) | 0.060 |
| mirror_n_cmfb | 10 | 13.91 | 0.060 (Metal3, Mn.e) | 0.060 |
| mirror_p_load | 16 | no N+ | 0.060 (Metal3, Mn.e) | 0.060 |
| mirror_p_bias | 10 | no N+ | 0.060 (Metal3, Mn.e) | 0.060 |
| mirror_p_amp | 6 | no N+ | 0.060 (Metal3, Mn.e) | 0.060 |
| resarray_r1 | 22 | no N+ | 0.060 (Metal3, Mn.e) | 0.060 |
| resarray_r34 | 50 | no N+ | 0.060 (Metal3, Mn.e) | 0.060 |
| resarray_bias | 385 | no N+ | 0.060 (Metal3, Mn.e) | 0.060 |
| caparray_ab | 49 | no N+ | 0.400 (Metal5, Mn.f) | 0.400 |
| caparray_c1 | 20 | no N+ | 0.400 (Metal5, Mn.f) | 0.400 |
| caparray_miller | 16 | no N+ | 0.400 (Metal5, Mn.f) | 0.400 |

The 0.06 um of the pairs, mirrors and resistor arrays is the space between 0.4 um Metal3
buses (or a 0.6 um track) drawn 0.3 um apart, where Mn.e asks 0.24 um beside a line wider
than 0.39 um.

The offset bench (benches/pair_offset.sp) prints each pair's systematic input offset on the
extracted netlist and its offset sigma over 30 fixed-seed mismatch samples. The limit of
each row and its derivation from the notch's error budget are written beside the row in
signoff/primitives.toml.

### Offset

| pair | half (fingers x W/L) | Pelgrom sigma | sigma, 30 samples, extracted | sigma limit | systematic, extracted | systematic limit |
|---|---|---|---|---|---|---|
| pair_bias | 8 x 5.0/2.0 um | 0.62 mV | 0.63 mV | 0.86 mV | 1.9 uV | 86 uV |
| pair_cmfb | 16 x 2.5/1.0 um | 0.87 mV | 0.79 mV | 4.3 mV | 0.6 uV | 430 uV |
| pair_ota | 16 x 5.0/1.0 um | 0.62 mV | 0.68 mV | 1.2 mV | 2.5 uV | 120 uV |

The Pelgrom column uses A_VT = 3.9 mV um and A_beta = 0.5 % um from the kit's
sg13g2_moslv_mismatch.lib. The extracted columns come from `signoff run
signoff/primitives.toml` after the merge of issue 16, with pair_bias at 8 fingers of
5.0/2.0 um and pair_cmfb and pair_ota at 16 fingers a side. The systematic figure is the
largest of the three corners. tests/test_pelgrom.py runs its own 30-sample Monte Carlo
of the schematics (seeds 1 to 30) and holds pair_ota's sigma within 0.6 to 1.45 times the
Pelgrom figure. That run gives 0.73 mV, a ratio of 1.19.

### Mirror ratio

The mirror bench (benches/mirror_ratio.sp) feeds each mirror's reference A, a diode, at
the current density of its devices in the OTA or the bias cell, and holds each output at
the drain voltage that it sees there. It prints each output's current over the
reference's, against the drawn ratio, in percent; for mirror_p_load also output B against
output C (the OTA's offset), and for mirror_p_bias each output against the core branch B.
Each row's limit and its derivation from the notch's error budget are written beside it
in signoff/primitives.toml, and each set's role, with what differs from design/notch.toml,
beside it in design/primitives.toml.

| mirror | pattern | unit (2 fingers) | ratio | figure | Pelgrom sigma | sigma, 30 samples, extracted | sigma limit | systematic, extracted | systematic limits |
|---|---|---|---|---|---|---|---|---|---|
| mirror_n_sink | BCBCBCBCBCACBCBCBCBCB | 8/2 um | 10, 10 | B against A | 1.07 % | 1.12 % | 3.0 % | 5.05 to 12.83 % | 4.9 to 13.42 % |
| mirror_n_tail | BBBBBBBBBAABBBBBBBBB | 8/4 um | 9 | B against A | 0.51 % | 0.42 % | 2.4 % | -2.37 to 2.44 % | -2.5 to 2.87 % |
| mirror_n_cmfb | BBABBABB | 8/4 um | 3 | B against A | 0.56 % | 0.59 % | 1.65 % | -2.84 to 2.05 % | -3.0 to 2.23 % |
| mirror_p_load | BCBCBCAACBCBCB | 8/0.75 um | 3, 3 | B against A | 0.90 % | 0.81 % | 3.1 % | -0.55 to -0.23 % | -0.84 to 0.1 % |
| | | | | B against C | 0.64 % | 0.71 % | 1.14 % | -0.004 to -0.003 % | -0.114 to 0.114 % |
| mirror_p_bias | ABCDDCBA | 8/4 um | 1, 1, 1 | C against B | 0.31 % | 0.30 % | 0.71 % | -0.26 to -0.24 % | -0.33 to -0.17 % |
| mirror_p_amp | ABBA | 8/6 um | 1 | B against A | 0.28 % | 0.22 % | 0.45 % | 0.03 to 0.20 % | -0.02 to 0.25 % |

The Pelgrom column takes gm/Id from an operating point of the reference's first unit in
the bench at tt (10.4 /V for mirror_n_sink, 12.2 /V for mirror_p_load) and A_VT and
A_beta of sg13_lv_nmos (3.9 mV um, 0.5 % um) and sg13_lv_pmos (2.2 mV um, 0.33 % um) from
the kit's sg13g2_moslv_mismatch.lib. The extracted columns come from `signoff run
signoff/primitives.toml` on af1bb36, the commit that drew the mirrors; the systematic figure spans
the three corners. The systematic figure holds the schematic's own error at the block's
drain voltage (the sinks' +5.2 to +13.1 % is the DIBL of L = 2 um between the diode's
0.39 V and VOCM), which the study simulated too, so each systematic row holds the
extracted cell to the schematic's range widened by a tenth of the sigma bound.
tests/test_mirror.py runs its own 30-sample Monte Carlo of the schematics and holds
mirror_n_sink's and mirror_p_load's sigma within 0.6 to 1.45 times the Pelgrom figure.
That run gives 1.09 % (a ratio of 1.02) and 0.78 % (0.86).

## Scaling engine

`nilnotchkit scaling --json [--y1 Y1 --y2 Y2]` prints the notch's element values as one JSON
object. `make` installs the command into .venv. The engine takes the normalised biquad of
"Scaling for Optimum Dynamic Range and Noise-Power Tradeoff" (the scaling review), section
Design Examples, to R = 10 kOhm with C from its equation (6), sweeps a
full-scale sine from DC to 20 MHz with ideal OTAs, and scales OA1's swing by the DR rule
(CA times x, R3 over x). The project keeps the required H(s), so G1 and C1 stay at their
unscaled values and the DC gain is unity. The impedance factors then multiply every
admittance at OA1's input (R1, R2, CA) by y1 and at OA2's (R3, R4, CB, C1) by y2.

| key | meaning |
|---|---|
| C_pF, f0_hz, f3db_hz, f_notch_hz, q | the unit capacitor at 10 kOhm, the pole, the -3 dB edge and the notch |
| peak_vout, peak_vo1, f_peak_vout_hz, f_peak_vo1_hz | peak swings for a unit input before scaling, and where they lie |
| x | the DR factor applied to OA1 |
| R1_ohm to R4_ohm, CA_pF, CB_pF, C1_pF | the design values at y1 and y2 |
| i_peak_oa1_ua, i_peak_oa2_ua | the largest output current per side for a full-scale sine from DC to 20 MHz; OA2's includes the stated load of 5 kOhm and 2 pF |
| i_peak_oa2_network_ua | OA2's current into R2, R4 and CB alone |
| review_rule | the values by Table 1's own rule, with the DC gain at 1/1.1015 |
| quantised | whole rppd and cap_cmim units, the capacitor units that the engine picks (largest_units) and the design point's (design_point, with the notch's cap_cmim count), the drawn values, and the shift of f_notch and of the DC gain |
| f_notch_corners_mhz, window_room | f_notch of the drawn units at each corner, and how far it lies inside the notch bench's 5 to 20 MHz window |
| swing_share | each OTA's swing at 1 MHz and 3 MHz over its designed peak, with CA as designed and halved |

y1 and y2 must lie from 0.25 to 4, and any other value is refused, as are zero, a negative
number and one that is not a number. At 0.25 in both factors the resistors' noise rises 6 dB,
more than the 5.2 dB of dynamic range that they leave at the worst corner at y1 = y2 = 1
(`nilnotchkit noise --json`, below). At 4 in both, the
class-A floor of the four output stages alone (twice each peak current) comes to 1.5 mA of
the 2 mA row (four times the sum of i_peak_oa1_ua and i_peak_oa2_ua from
`nilnotchkit scaling --json --y1 4 --y2 4`). The unit
rppd (2 by 3.6 um) is set in design/primitives.toml, and its value and corner spreads are
read from the kit's model files: 500.2 Ohm at the typical corner. R1 and R2 are drawn in
two equal halves, so their counts are even.

CA and CB share one square cap_cmim unit and C1 takes one of its own. For each, the engine
picks the largest side on a 0.1 um grid that keeps every capacitor it draws within 0.5 % of
the engine's value, and it refuses a given unit that leaves a capacitor outside that
tolerance, naming the capacitor. design/primitives.toml holds the engine's choice at the
design point ([cmim_array_unit], 16.7 um, 421.0 fF, for CA 16 and CB 9 units a side, and
[cmim_c1_unit], 9.1 um, 125.7 fF, for C1 3 units a side), and the build draws from it. The
OTA's and the bias cell's capacitors set no ratio with the biquad's, so each is one
cap_cmim device, sized to the value of the design point's count of the small 5.74 um
[cmim_unit] cells. The notch then holds 71 cap_cmim devices, against 772 before (design
review DR28). A study trial at other y1 and y2 draws its capacitors in the engine's units
for its own point.

doc/scaling.md compares every value with Table 1 and says where each difference comes from.
It also checks the peak of the sweep against the review's second method, a histogram of an
ngspice transient of the biquad with ideal OTAs, which lives only in that study netlist.

## Resistor noise

`nilnotchkit noise --json [--y1 Y1 --y2 Y2]` prints the resistor noise of the notch as one
JSON object. `nilnotchkit.scaling.noise` writes the scaling review's equations (7) and (8)
in lcapy, and lcapy also solves a netlist of one half with ideal OTAs for the exact
closed-loop noise of the same resistors. SciPy integrates each density from 1 kHz to the
-3 dB edge. The engine also writes a study netlist with noisy resistors and ideal OTAs, and
ngspice .noise on it is the second simulation.

| key | meaning |
|---|---|
| eq7_eq8_db, exact_db, spice_db | one half's input-referred noise, dB re 1 V^2, from 1 kHz to the -3 dB edge, at Table 1's scaled values and 27 C: by (7)+(8), by the exact closed loop and by ngspice |
| eq7_db, eq8_db, exact_r1r2_db, exact_r3r4_db, and their differences | each equation beside its exact counterpart |
| proof_ratio, proof_holds | ngspice over (7)+(8) as a power ratio, and whether it lies within 20 % of 1 |
| differential | the same three figures for both halves, the third from a netlist of both halves |
| review_db | the review's "around -84 dB" (section Design Examples) |
| design | the figures of the design at y1 and y2, before rounding to whole units |
| dr_resistor_db, dr_corners | the differential DR (0.08 V^2 over twice one half's exact noise) of the drawn design at each corner, with that corner's temperature, spreads and -3 dB edge |
| dr_worst_corner, dr_worst_db, dr_limit_db, dr_budget_db | the worst corner, the dr row's 66 dB, and what is left above it |
| dr_table1_db | the same DR at Table 1's scaled values, not rounded, beside the plan's figures |

At y1 = y2 = 1 the proof's ratio is 0.937, and ngspice lies within 1e-4 of the exact
figure. The worst corner is ff_hot at 71.20 dB, 5.20 dB above the row. (7)+(8) give
-85.78 dB for one half, 1.78 dB below the review's -84 dB. The review states neither its
temperature nor its lower limit, so that difference is recorded and not explained. These
figures come from `make doc`, and doc/noise.md has them all, with the plot.

## OTA and bias

The OTA is a fully differential two-stage Miller OTA with an NMOS input pair, a CMFB that
sets the first-stage loads, a wake-up detector for the sleep state and PD. Its output stage
is class_a (each sink a mirror of IBIAS) or class_ab (each sink's gate coupled to its
driver's by a capacitor, with its DC held at the IBIAS diode), as `output_stage` in
design/notch.toml names; the same writer draws both, and the design point names class_ab.
doc/ota.md describes it, with its sizing by gm/Id, its figures at each corner and the two
output stages side by side.
`python -m nilnotchkit.blocks.gmid` sweeps sg13_lv_nmos and sg13_lv_pmos from the kit's
models and writes the lookup tables in design/gmid/. The design point design/notch.toml
holds every size, bias current, Miller capacitor and nulling resistor, in whole cap_cmim and
rppd units, and nilnotchkit.blocks writes build/netlists/ota.spice and bias.spice from it,
each capacitor as one cap_cmim device of its count of units.

| bench | cell | prints |
|---|---|---|
| benches/ota.sp | ota | DC gain, unity-gain frequency with 2 pF a side, supply current, output common-mode error, the power-down current with the inputs at 0.575 VDD and at 0 V, the least saturation margin with the outputs 0.22 V from VOCM (the run fails if either output misses it by more than 5 mV), and the wake-up time from the sleep state to a common mode within 10 mV of VOCM, with the stated load and without it, each with the class-AB coupling capacitors charged as sleep leaves them and discharged |
| benches/loops.sp | ota | DM and CM phase margins and crossovers of both OTAs in the biquad's network by Tian's probe, with the stated load and without it; a loop gain whose DC sign differs from the expected one fails the run |
| benches/cmnet.sp | ota | OA1's common-mode loop through the biquad's network with its CMFB cut, by Tian's probe in both output leads in phase: its value at DC and how far its largest magnitude stays below unity, with the stated load and without it |
| benches/bias.sp | bias | the bias current at each output, the cell's own current, its current in power-down, its start-up after a VDD ramp and after a PD pulse, and the offset that the error amplifier leaves between the core branches (LEFT - RIGHT) |

Both ota decks are generated, so edit their generators (nilnotchkit/blocks/otabench.py and
benches.py) and run `make benches`, never the decks. The saturation margins read the
devices' operating points (Vds and Vdsat), which signoff gives only on the schematic, so
the extracted OTA of Step 4 will need another form of that measure.

## Notch

`notch` (ports VDD VSS PD INP INN OUTP OUTN VOCM) holds OA1, OA2, one bias cell, R1 to R4
of rppd units (R1 in two halves), CA, CB and C1 of cap_cmim units (the array unit and
C1's own), the one crossing on R3,
and two gated rppd dividers at 0.575 VDD: one for the CMFB reference and one for the VOCM
pin, which PD pulls to VSS. nilnotchkit.blocks.notch writes build/netlists/notch.spice.
doc/notch.md describes it, with its element values against the engine's, its response and
noise density at three corners, and its figures at each corner and over 30 mismatch
samples.

Every notch bench loads OUTP and OUTN with 5 kOhm and 2 pF a side, returned to a copy of
VOCM, and biases INP and INN from a copy of VOCM.

| bench | prints |
|---|---|
| benches/supply.sp | the supply current with PD low, and each OTA's bias current through a replica of its bias diode |
| benches/powerdown.sp | the supply current with PD high from power-up, after a full enable and with the inputs held at the enabled common mode, and the largest of the three |
| benches/enable.sp | the settling time to 1 % and a common mode within 10 mV after the PD edge, from every node at 0 V after sleep, and after a VDD ramp with PD low, each with the stated load and without it; the run fails when the 10 Hz gain at zero input lies more than 1 dB from -1, when a PD-low operating point is more than 1 % off its input times that gain (DR17), when an output leaves its band in the last 0.2 us of the window, or when the supply current at the end of the transient is more than 5 % off the operating point's (DR19) |
| benches/noise.sp | the output noise integrated from 1 kHz to the measured -3 dB edge, referred to the input by the DC gain, and the dynamic range against 0.08 V^2; its share script (nilnotchkit.blocks.noiseshare) prints each OTA's and each resistor's share, the OTAs' flicker part and the largest elements (schematic only) |
| benches/thd.sp, thd_3mhz.sp, thd_cm_low.sp, thd_cm_high.sp, thd_3p5mhz.sp | THD of harmonics 2 to 9 and the fundamental of one notch for one tone and amplitude each: a full-scale sine at 1 MHz (row thd), at 3 MHz (thd_peak), at 1 MHz with the input common mode 50 mV below and above VOCM (thd_cm_low, thd_cm_high), and at 3.5 MHz, the upper end at tt of the band that row dr integrates (thd_edge); a fundamental below 0.1 V peak voids the run |
| benches/notch.sp | the DC gain, the depth in the 5 to 20 MHz window with the 6 dB rule, f_notch, the -3 dB edge and the passband error against the required H(s) |
| benches/stress.sp | the largest voltage across the sg13_lv devices at a PD falling edge after a long sleep, PD falling in 0.2 ns and in 1 us, the inputs following VOCM or held at 0.575 VDD: the distance from either rail of the nets that set it, and of each sink gate from its IBIAS line, against the kit's 1.5 V from drain to source (stress_ds) and 1.6 V for the sink gates and the slowed PD lines (stress_gate); tests/test_stress.py checks its nets against a scan of every device's terminals at tt |

nilnotchkit.blocks.thdbench writes the thd decks (`make benches`), and also
thd_1p2.sp, thd_1p4.sp and thd_3mhz_1p2.sp, 1 MHz at 1.2 and 1.4 times full scale and
3 MHz at 1.2 times, which no row reads. signoff/notch_spare.toml adds those three to
signoff/notch.toml for `make doc`, `make compare` and `make corners`.

The thd, enable and notch decks are slow, and each has a short and a long form. The
shell variable bench_form picks one; signoff/notch.toml sets it in .spiceinit from its
[vars] entry bench_form, whose default `short` is what CI runs, and `make corners` passes
`-D bench_form=long`. Any other value voids the run.

| deck | short form | long form | short against long, at ss_hot |
|---|---|---|---|
| thd decks | 4 us of settling, three times the class-AB sink bias's R C at ss_hot (DR30), then one period (two at 3.5 MHz) | 8 us, then 8 periods | THD within 0.5 dB |
| enable | the window ends at 3.2 us, 2 us after the PD edge plus the 0.2 us over which the end checks read each band (DR31) | 6 us | each settling time within 0.01 us |
| notch | 50 points a decade, 101 around the least point | 100 and 201 | depth within 0.2 dB, passband error within 0.1 dB, f_notch within 0.02 MHz, DC gain within 0.01 dB |

Each period of a thd deck holds a whole number of time steps of at most 2 ns, so that the
DFT sees no leakage at 3 MHz. tests/test_forms.py runs both forms at ss_hot and holds
them to these tolerances (nilnotchkit.blocks.forms); a copy that takes its one period with
no settling (tests/cases/thd_no_settle.patch), an enable window that ends 1.5 us after the
edge (enable_window_short.patch) and a sweep of 10 points a decade
(notch_sweep_sparse.patch) must each fail. The study of `make optimise` runs the long
forms.

Three targets run longer studies, outside CI, besides `make optimise` (below): `make compare` copies the design point into
build/variants once for each output stage of the OTA (class_a and class_ab), writes each
copy's netlists and generated decks, runs every notch bench there at the seven corners, and
writes the comparison tables of doc/ota.md, Output stage; `make mc` runs 300 mismatch samples of the notch
bench at tt (`signoff sim ... notch --samples 300`), and `make corners` writes
build/corners.toml, which includes signoff/notch.toml and adds the 236 corners of the full
product of mos tt/ff/ss, res and cap typ/bcs/wcs, -40/27/125 C and 1.08/1.20/1.32 V beyond
the seven, and runs the notch and noise benches over them in their long forms, with the
three thd decks above full scale at the seven corners. All three take `JOBS=N` (default:
all cores) and write into build/runs, or build/variants for `make compare`.

## Design point and its study

design/hand.toml is the hand-sized design point. `make optimise` (outside CI) runs the
Optuna study of Step 2, part (c), nilnotchkit/optimise.py, from an empty journal: TPE with
a fixed seed searches y1, y2 and the whole fingers of the OTA's first-stage tail, CMFB tail
and output-stage sinks, for the least supply current at the worst of the seven corners.
Each trial draws its netlists in its own folder under build/optimise with the writers of
`make gds` and runs the notch, noise, loops and supply benches, the four thd decks that
rows read, and an operating point of the sinks with the project's batch ngspice, one
thread a run, `JOBS` runs at once, each deck in its long form. The study that wrote
design/notch.toml ran at 07294a9 with the thd bench of that commit, which held all its
cases in one deck (1.5 us of settling and a 1 us window). It must hold, at the corners each one names:

| constraint | bound | corners |
|---|---|---|
| DR, to each corner's own -3 dB edge | at least 67.5 dB | all seven |
| windowed depth | at least 30 dB | all seven |
| DC gain | within 1 dB of 20 log10(R2/R1), and inverting | all seven |
| passband | at most 0.7 dB | all seven |
| THD at 1 MHz, 3 MHz, and 1 MHz with the input CM 50 mV either side of VOCM | at most -53 dB | ss_cold, ss_hot, rhigh_clow_hot |
| DM and CM phase margins, with the load and without it | at least 50 degrees | all seven |
| f_notch | within 25 % of 10 MHz | all seven |
| output-stage idle | class AB: each sink at least 1.25 times OA2's full-scale DC current; class A: twice the peak load current | all seven |

A trial whose run fails is told to Optuna as failed, with its reason, and never scored.
Trials are asked in batches of 8 and told in ask order, so `JOBS` does not change the
study. The kept trial is run again in fresh ngspice processes and must give every figure
again; the study then writes design/notch.toml (design/hand.toml with the kept values, the
study's name in its first lines and its figures at tt at the end), build/optimise/study.json,
and, with `python -m nilnotchkit.optimise report`, doc/optimise.md and its plot. The journal
is build/optimise/study.journal; `--storage URL` takes an Optuna RDB URL instead, and
`python -m nilnotchkit.optimise join --storage URL --worker NAME --seed N` adds a worker's
trials to a shared study (each worker with its own seed). The tests start a PostgreSQL
server and run two such workers, with a stand-in evaluator, on one study. CI runs the
committed point's benches once at tt in a fresh process and compares every figure with the
study's (tests/test_optimise.py). After the capacitors were redrawn in fewer MIM units
(DR28), `python -m nilnotchkit.optimise requote` ran the kept point's benches at tt again
and set those figures in design/notch.toml, whose header names that edit; the kept values
are the study's. At tt the passband error fell from 0.563 to 0.252 dB and f_notch from 9.90
to 9.57 MHz, because C1 is now drawn within 0.5 % of the engine's value where it was 6.65 %
short (design review OS6). The requote ran again after the wake-up mend of design review
ST1 added the OTA's IBIAS detector and the slowed PD lines, and moved the supply current at
tt from 0.8106 to 0.8117 mA and the CM phase margin from 54.76 to 54.74 degrees.

The study of `make optimise JOBS=8` on this machine ran 40 trials in 76 minutes and kept trial
32: y1 = 1.05, y2 = 0.75, the first-stage tail and the sinks as hand-sized (18 and 10 fingers)
and the CMFB tail at 7 fingers of 9. The worst-corner supply current falls from 0.8886 mA
(hand-sized) to 0.8637 mA, both at rlow_chigh_cold, and row idd_budget is 1.25 times that,
1.080 mA (DR11). doc/optimise.md has the search space, the constraints, every trial, the
plot of the trials' history, the kept point against the hand-sized one and the DR of one
point by hand. A second `make optimise JOBS=6` from scratch, on a clean clone of 07294a9,
ran the same 40 trials with the same figures and wrote a design/notch.toml identical to the
committed one, byte for byte (82.8 minutes for the study).

## Open items

signoff/pending lists every row, cell, bench, view and fault of the specification that is
not met or not built yet. CI prints it after both sign-off runs. doc/design_review.rst takes
each design review finding to the test or run that covers it.

## Run times

Measured by one run of `.ci/run` on a clean clone of a738cfa with an empty HOME, held to 2
cores with `taskset -c 0,1`, nothing else running on those two cores. .ci/run prints each
step's time.

| step | runs | time |
|---|---|---|
| `make test` | 1002 tests on two pytest-xdist workers, among them the short forms against the long forms at ss_hot and the planted short forms, the 30-sample Monte Carlos of the pairs and the mirrors, the OTA, bias and notch cells at tt, the committed design point's benches at tt against the study's figures, the stress bench's device scan at tt, the PCell race case and two study workers on a PostgreSQL server | 10 min 43 s, of which pytest 9 min 51 s |
| `make gds check-arrays check-rings check-rules study` | every layout and netlist, and the project's own layout checks | 19 s |
| `signoff run signoff/primitives.toml` | 21 cells, the offset, mirror and arrays benches at 3 corners and 30 samples, 2 faults | 3 min 44 s |
| `signoff run signoff/notch.toml`, spec | the ota, loops, cmnet and bias benches and the notch benches on the schematics at seven corners (the powerdown bench at four, the stress bench also at ss_cold with 1.32 V), the notch bench over 30 samples at tt and the bias bench over 30 samples at tt and ff_hot, in their short forms | 23 min 47 s |
| `signoff run signoff/notch.toml`, faults | 6 entries: the supply bench twice, one thd deck each for three entries, the bias bench over its samples | 5 min 2 s |
| `signoff run signoff/notch.toml`, whole | with the rebuilt pages and decks and the lock | 28 min 49 s |
| the whole of `.ci/run` | including the Python environment with lcapy, SciPy, matplotlib and Optuna | 43 min 35 s |

That is inside the 48 minutes planned for CI, but over the 32 minutes that design review
DR29 planned for the schematic-only run, so the layouts' steps have about 4 minutes left
on this machine. The CI that landed 6d1d218, with the same benches, reported 1779 s
(29 min 39 s) on its own machine. Since the run of 05067c0 below, the notch's spec step
grew from 11 min 14 s to 23 min 47 s; the table at the end gives each bench against the
run of a769052, the last one timed by bench:

- the stress bench of design review ST1, new: 4.7 minutes on 2 cores;
- the enable bench, 7.9 minutes against 4.0: since the wake-up mend of ST1 its operating
  point at tt, as at ss_cold, ff_cold and rlow_chigh_cold before (design review ON7),
  converges only by ngspice's transient fallback after gmin and source stepping fail.
  With ngspice's rusage, one run of the enable deck at tt on one core spent about 105 of
  its 137 s on the operating point at a738cfa, against about 32 of 57 s at 9f983ab,
  before the mend;
- the other benches took 1.0 (thd_3mhz) to 1.8 (loops) times their minutes, and the
  faults step 1.8 times its 2 min 44 s. This run does not tell how much of that is the
  machine and how much the mended OTA and bias cell. At ss_hot, where both converge
  without the fallback, the enable deck took 104 s at 9f983ab and 111 s at a738cfa, in
  one `signoff sim` run each, side by side on one core each.

The run of 05067c0 took 24 min 34 s, with `make test` at 7 min 47 s, the primitives at
2 min 35 s and the notch's spec step at 11 min 14 s. The run of a769052, before the unit
change, the arrays and the layout checks, took 22 min 55 s, with `make test` at 7 min 7 s
and the primitives at 1 min 11 s. Before the CI budget repair, at 46134a1, `make test` ran
its 791 tests in one worker in 7 min 41 s and the whole run took 53 min 9 s. The form
comparisons of tests/test_forms.py take about 6 of the tests' core-minutes.

The spec step's time by bench, in the runs of a769052 and a738cfa: each run's time is
taken from the times of its deck and its log in build/signoff/notch/spec, summed over its
corners and samples, and halved for the two cores. The stress and cmnet benches did not
exist at a769052.

| bench | runs | a769052, minutes on 2 cores | a738cfa, minutes on 2 cores |
|---|---|---|---|
| enable | 7 corners | 4.0 | 7.9 |
| stress | 7 corners and ss_cold with 1.32 V | - | 4.7 |
| notch | 7 corners and 30 samples | 1.2 | 2.0 |
| ota | 7 corners | 1.2 | 1.6 |
| loops | 7 corners | 0.6 | 1.1 |
| thd_cm_high | 7 corners | 0.6 | 1.0 |
| bias | 7 corners and 30 samples at 2 of them | 0.6 | 0.9 |
| thd_cm_low | 7 corners | 0.5 | 0.9 |
| thd_3p5mhz | 7 corners | 0.7 | 0.8 |
| thd_3mhz | 7 corners | 0.8 | 0.8 |
| thd | 7 corners | 0.5 | 0.7 |
| powerdown | 4 corners | 0.4 | 0.4 |
| noise | 7 corners, with its share script | 0.3 | 0.4 |
| cmnet | 7 corners | - | 0.4 |
| supply | 7 corners | 0.1 | 0.1 |
