<!-- The tables of this page are written by `make doc` (nilnotchkit.blocks.otadoc) from
`signoff sim signoff/notch.toml ota loops bias noise --schematic` at the seven corners
and one ngspice operating point of the ota bench at tt, and those of Output stage by
`make compare` (nilnotchkit.blocks.variants). The prose is hand-written. -->
# OTA and bias

The cell `ota` is the fully differential two-stage Miller OTA that the notch uses twice,
as OA1 and OA2. Its first stage is an NMOS pair (the primitive pair_ota, 16 fingers of
5/1 um a side) with PMOS current loads sized for flicker noise, and its second stage is a PMOS common-source driver on each side with an NMOS sink, class AB in the design point
(Output stage, below).
Each side is compensated by a Miller capacitor in series with a nulling resistor. Every
NMOS current source mirrors a one-finger diode at the IBIAS pin, into which the bias cell
drives 10 uA. The netlist build/netlists/ota.spice is written from design/notch.toml by
nilnotchkit.blocks.ota, with kit devices only.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| PD | input | high powers the OTA down |
| IBIAS | input | 10 uA from the bias cell, into a diode-connected NMOS |
| INP, INN | input | OUTP - OUTN = A (INP - INN); the input common mode sits at VOCM |
| OUTP, OUTN | output | the outputs, around VOCM |
| VOCM | input | the CMFB's reference, a gate input |
| CMO | output | the CMFB amplifier's output |
| CMC | input | the common-mode control of the first-stage loads; the notch straps it to CMO |

## Common mode

Two resistors of 103 kOhm (ten narrow rppd units each, with 0.2 pF across) sense the
output common mode. The CMFB amplifier is the primitive pair_cmfb (16 fingers of 2.5/1 um
a side) with 1 kOhm of source degeneration and a PMOS diode on each side. The first-stage loads mirror the diode on the
sense side at twice its current, so CMO rises when the output common mode falls, the loads
turn down, the first stage falls and the drivers lift the outputs. The common-mode loop
thus runs through both stages and the Miller capacitors, like the differential one.

The two CM loops differ in sign at DC. OA1's loop gain is positive, because CA blocks
the only DC path from OA1's output common mode back to its input. OA2's is negative:
R4 returns R3/(R3 + R4), about 0.44, of OA2's output common mode to its input, and with
the CMFB cut the OTA's own gain from input to output common mode is about 35 dB at tt,
because the first-stage loads are current sources and the tail's output conductance is
comparable to theirs. The cut therefore leaves a positive loop of about 30 around OA2,
which the CMFB holds. The closed loop is stable, and the margin that the loops bench
reads from -180 degrees is the distance from -1 on the Nyquist plot. Note that such a
loop is conditionally stable: OA2's CMFB must keep its DC loop gain above 0 dB (it has
34 to 41 dB over the corners, printed as cm_gain_oa2_db). The loops bench voids a run
whose CM loop gain at DC has another sign than these, as it does for the DM loops, so a
reversed CMFB cannot pass. An OTA with better common-mode rejection would turn OA2's sign
positive, and the expected signs in nilnotchkit.blocks.benches must then change with it.

OA1's output common mode does reach its input at DC, though not through CA: R3 and R4
divide it onto OA2's input, OA2's CMFB holds all but a few percent of it off OA2's
output, and R2 and R1 divide the rest onto OA1's input, where OA1's own common-mode gain
closes the loop. With OA1's CMFB cut, that loop is positive, and where it reached unity
the CMFB loop above would change sign and the common mode would latch (design review
ON2). The cmnet bench (benches/cmnet.sp) measures it by Tian's probe in both output leads
of OA1, driven in phase, with OA1's CMFB closed at DC and cut from 1 Hz up, and row
cmnet_margin keeps its largest magnitude 3 dB below unity. The figures below are from
`signoff sim signoff/notch.toml cmnet --schematic --samples 0` at the seven corners and
`signoff sim signoff/skewed.toml cmnet --schematic --samples 0` at the four skewed ones
(slow NMOS with fast PMOS and the reverse, hot at 1.08 V and cold at 1.32 V), on the
commit that added the bench; loaded and unloaded read within 0.03 dB of each other. The
largest magnitude lies at DC at every corner, so the loop has no crossover and no phase
margin to read.

| corner | T at DC | margin (dB) |
|---|---|---|
| tt | -0.324 | 9.79 |
| ss_hot | -0.352 | 9.08 |
| ss_cold | -0.592 | 4.55 |
| ff_hot | -0.118 | 17.02 |
| ff_cold | -0.273 | 11.28 |
| rhigh_clow_hot | -0.245 | 12.21 |
| rlow_chigh_cold | -0.329 | 9.66 |
| sf_hot (1.08 V, 125 C) | -0.235 | 12.57 |
| fs_hot (1.08 V, 125 C) | -0.224 | 12.99 |
| sf_cold (1.32 V, -40 C) | -0.354 | 9.02 |
| fs_cold (1.32 V, -40 C) | -0.357 | 8.94 |

Over the whole corner product (`signoff sim build/corners.toml cmnet`, 243 corners) the
least margin is ss_cold's. tests/test_loops.py holds the deck against a nodal analysis of
the behavioural stand-in in the same network (within 2 % at DC), and a copy whose
first-stage tail is drawn at L = 0.5 um reads T = -1.10 at ss_cold and fails the row.

With the outputs near 0 V after sleep, both input pairs are off and the loads are turned
down, so nothing would pull the first stage low (DR15). A detector then takes over: an
NMOS with its gate at the sensed common mode holds a node (WK) at VSS against a PMOS of
about 1 uA, and when the common mode falls below the NMOS threshold WK rises, and two
NMOS from the first-stage outputs to the tail steer the tail current into both of them.
The drivers then lift the outputs until the detector lets go and the CMFB takes over.
The wake sinks draw from the tail and not from VSS, because each coupling capacitor of
the output stage carries the fall of its first-stage output onto its sink gate and,
while the hold switches are closed, onto the IBIAS line, which only the bias cell's
10 uA lifts. From the tail the first-stage outputs fall no faster than the IBIAS line
can follow. Sinks to VSS pulled the line 0.36 V below VSS at tt (Device voltages at
wake-up, in doc/notch.md). The ota bench starts one OTA from that state in OA2's network
(outputs and inputs at 0 V, first stage at VDD) and prints the time to a common mode that
stays within 10 mV of VOCM. A run whose common mode ends outside that band fails.

PD drives the bias line and both outputs to VSS, and the first-stage outputs, CMO, CMC
and the CMFB's reference-side diode to VDD, through switches and an inverter inside the
cell. The tails of the input pair and the CMFB pair are left to float behind their
mirrors, which the bias line turns off. A tail pulled to VSS under drains pulled to VDD
would let a pair conduct whenever its gates sit at the common mode, and the first
switches did exactly that: 405 uA per OTA at tt with the inputs and VOCM held at
0.575 VDD, and 130 uA with the inputs at 0 V, through the CMFB's reference side
(tests/test_ota.py keeps that case). The wake-up detector's PMOS draws nothing in
power-down. The first-stage outputs at VDD and the outputs at 0 V are the state from
which the enable rows start.

Two more parts keep the devices within their ratings at the PD edge (Device voltages at
wake-up, in doc/notch.md, which gives the runs). The pull-ups to VDD let go only once the
IBIAS line is up: a 2/2 um mirror of the IBIAS diode against a 0.15/10 um PMOS, and an
inverter, make the signal ALIVE. The stated load pulls the outputs toward VOCM before the
bias cell has started, and through the Miller capacitors that step lifted the undriven
first-stage outputs 0.33 V above VDD at tt. The wake-up detector's PMOS and WK's
pull-down switch take PD through one rppd of 50 segments (PDS), so that at a fast PD edge
the PMOS's channel charge comes through the switch, which is still on, and not from WK,
which it pulled 0.29 V below VSS at tt.

The ota bench measures the power-down current of one OTA with IBIAS unfed, as the bias
cell leaves it, once with the inputs and VOCM held at 0.575 VDD by a driver that keeps
its own common mode and once with the inputs at 0 V. Row ota_ipd holds the larger of the
two at 0.1 uA at tt, a tenth of the notch's ipd row. At the hot corners leakage takes it
to 0.3 to 2.4 uA (the PD current column below, 2.4 uA at ff_hot), which the stretch row
ipd_hot will print for the notch.

## Headroom and VOCM

VOCM is 0.575 times VDD (0.621 V at 1.08 V). The window is narrowest at the hot 1.08 V
corners, where the drivers' Vdsat is largest (DR16) and the tails sit lowest. The ota bench
holds both outputs 0.22 V from VOCM, the full-scale peak per side, and prints the least
Vds - Vdsat over the 14 devices of the signal path and the CMFB. It scales its drive once
for the closed loop's gain error and fails the run when either output then misses its
0.22 V by more than 5 mV, so the margin is read at the stated swing. The output common
mode's own error counts in that miss, and row ota_cm_error holds it within 10 mV of VOCM. A first sizing at 0.59
times VDD put the drivers 27 mV into triode at ss_hot and rhigh_clow_hot. Twice the driver
and load width and the lower ratio give 15 mV at ss_hot, where the CMFB tail and the driver
are the tightest devices.

## Sizing by gm/Id

The devices were sized from the lookup tables in design/gmid/, which
`python -m nilnotchkit.blocks.gmid` sweeps from the kit's models (W = 10 um, |Vds| = 0.6 V,
L from 0.13 to 4 um, at tt 27 C and at ss and ff, -40 C and 125 C). The table below puts
each drawn device's current density at tt into the table (gmid.gm_id_at_density, which
interpolates gm/Id linearly in ln(Id/W) over the rows above the gm/Id peak, the inverse
of gmid.lookup) and compares the gm/Id that the table gives with the operating point of
the ota bench's open-loop OTA at tt.

<!-- otadoc: gmid -->
Operating point of the ota bench's open-loop OTA (Xol) from one ngspice run at tt (run
folder build/runs/doc/op_tt), against the tables design/gmid/sg13_lv_nmos_tt_27.tsv and
design/gmid/sg13_lv_pmos_tt_27.tsv.

| device | role | W/L (um) | Id (uA) | Id/W (uA/um) | gm/Id, table | gm/Id, operating point |
|---|---|---|---|---|---|---|
| MT | tail | 72/4 | 105.9 | 1.47 | 9.9 | 9.8 |
| M1 | input pair | 80/1 | 53.0 | 0.66 | 20.6 | 20.3 |
| M3 | first-stage load | 48/0.75 | 53.0 | 1.10 | 12.1 | 12.1 |
| M5P | driver | 128/0.5 | 115.2 | 0.90 | 15.0 | 15.1 |
| M7P | sink | 42/2 | 115.2 | 2.74 | 10.1 | 10.0 |
| MCT | CMFB tail | 28/4 | 40.9 | 1.46 | 9.9 | 9.8 |
| MC1 | CMFB pair | 40/1 | 20.8 | 0.52 | 21.9 | 21.5 |
| MC3 | CMFB diode | 18.67/0.75 | 20.8 | 1.11 | 12.0 | 12.1 |

<!-- otadoc: end -->

The input pair sits near weak inversion (gm/Id of about 20) for noise and gain, and the
current sources at gm/Id of about 10 with L = 2 um for output resistance, because the NMOS
gm/gds of the kit is only about 33 at L = 1 um. The two tails are drawn at L = 4 um for the
first stage's common-mode rejection (see Noise below). The class-AB sinks idle at 115 uA per
side at tt, 1.54 times OA2's full-scale DC current of 74.8 uA at the design point's y1 and
y2 (80 uA at y1 = y2 = 1; Output stage, below). Their mirror
ratio is 10.5 by W/L, and the 9.7 % above 105 uA is the sinks' higher Vds.

## Figures at each corner

The bias current of the ota bench is its ideal 10 uA, and the supply current counts it.
The ota bench's open loop has 2 pF on each output and unity feedback at DC through 1 GH,
so its unity-gain frequency is not the loop's crossover in the notch.
The loops bench puts two OTAs in the biquad's network with the engine's whole units and
the stated load, and measures each loop by Tian's probe.

<!-- otadoc: corners -->
Figures of the ota and loops benches from `signoff sim signoff/notch.toml ota loops bias
noise --schematic` (run folder build/runs/doc/corners).

| corner | DC gain (dB) | GBW, 2 pF (MHz) | supply (uA) | CM error (mV) | least sat. margin (mV) | PD current (uA) | wake, loaded / unloaded (us) | DM PM, loaded / unloaded (deg) | CM PM, loaded / unloaded (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 56.4 | 96 | 389 | 2.2 | 137 | 0.024 | 0.350 / 0.420 | 67.9 / 84.0 | 54.7 / 59.9 |
| ss_hot | 53.6 | 64 | 376 | 2.7 | 50 | 0.36 | 0.398 / 0.438 | 72.4 / 84.7 | 57.9 / 61.8 |
| ss_cold | 57.0 | 134 | 387 | 2.4 | 52 | 0.00025 | 0.449 / 0.500 | 70.2 / 87.1 | 59.6 / 65.1 |
| ff_hot | 55.2 | 72 | 390 | 2.7 | 117 | 2.1 | 0.240 / 0.300 | 66.2 / 78.5 | 50.4 / 54.9 |
| ff_cold | 58.9 | 134 | 404 | 1.9 | 212 | 0.0064 | 0.375 / 0.394 | 62.2 / 80.6 | 50.5 / 56.8 |
| rhigh_clow_hot | 53.7 | 72 | 378 | 2.7 | 50 | 0.84 | 0.288 / 0.339 | 67.3 / 80.7 | 52.7 / 57.2 |
| rlow_chigh_cold | 58.7 | 125 | 403 | 1.9 | 212 | 0.0018 | 0.480 / 0.494 | 68.8 / 86.4 | 56.7 / 62.2 |

<!-- otadoc: end -->

Every schematic item of rows ota_gain, cmfb_pm, dm_pm, dm_pm_unloaded, sat_margin,
ota_cm_error, ota_wake, ota_wake_unloaded, ota_wake_discharged and
ota_wake_discharged_unloaded is met at all seven corners, and ota_ipd at tt. The wake
columns above start with the class-AB coupling capacitors charged as sleep leaves them. The layout items wait for
Step 4 and are listed in signoff/pending.

The first common-mode loop of this design drove PMOS sources beside the drivers from a
high-gain CMFB amplifier. Its margin was 20 degrees at tt, because the drivers' own Miller
loop makes the output common mode a low impedance above a few MHz, so the CMFB acted on a
stage without gain. Moving the CMFB onto the first-stage loads and adding the wake-up
detector gave the margins above.

## Output stage

The second stage has two forms, which the same writer draws from design/notch.toml:
`output_stage = "class_a"` makes each sink a mirror of the IBIAS diode (88/2 um, 22 fingers
to one), and `"class_ab"` couples each sink's gate to its driver's gate. The design point
names class_ab.

In the class-AB stage, each sink (42/2 um, 10 fingers) has its gate SGP (SGN) on a coupling
capacitor CK of 40 cap_cmim units to the driver's gate D1 (D2), and RK, one narrow rppd of
50 segments drawn with 49 bends (526 kOhm at tt), from the IBIAS diode holds the gate's DC. The capacitor carries
no DC, so the sink idles at its mirror ratio, 10.5 times IBIAS by W/L, and above about
0.16 MHz (RK times CK is about 1 us) it swings with the driver in the opposite sense, so that the
side that sinks pulls more than its idle. Other class-AB schemes were set aside for the 1.08
V window: a translinear loop or a floating class-AB control stacks a second Vgs beside the
driver's and takes headroom that ss_cold does not leave, and an adaptive bias adds a DC path.
The coupled gate costs area and one hazard, the capacitor's charge in sleep (DR19).

At DC the sink carries only its idle, so at the enable row's full-scale DC input the
sinking side of OA2 takes the load's 40 uA and 20 uA each into R2 and R4 from its driver's
current (DR17). Each sink idles at least 1.25 times that current at every corner; the
supply table below gives both. In the notch at tt, the sink on the sinking side drops from
114.6 to 108.9 uA at the lower Vds and the driver from 115.2 to 28.1 uA, and the net
sinking current grows by 81.5 uA against the 80.0 uA of the hand sum
(`test_sink_current_in_the_notch_at_a_full_scale_dc_input` in tests/test_ota.py). The
enable run takes each copy's 10 Hz gain with its input at zero and fails when a PD-low
output is more than 1 % off the input times that gain; with the sinks cut to a quarter
(about 27 uA) it fails (`test_quarter_sinks_void_the_dc_gain_check` in tests/test_enable.py).

Power-down holds the driver gates at VDD and the IBIAS diode at VSS, so each CK sleeps
charged to about VDD, and a VDD ramp with PD low leaves the same. At the PD edge that
charge would push the sink gate below VSS and hold the sink off for about RK times CK. A
transmission gate (MKN, MKP) across each RK therefore holds the sink gate at the IBIAS
diode while HOLD is high: in power-down, through a ramp, and for about 0.9 us at tt after
the PD edge or the end of a ramp. The timer node HT is pulled to VDD in power-down (MHU)
and follows VDD through CH (20 cap_cmim units) on a ramp; a 0.5/4 um mirror of IBIAS (MHD)
then discharges CH, and two inverters square the edge into HOLDB and HOLD. The switches
draw no current once HOLD falls, and the timer none once HT is at VSS.

Three attempts led to this stage, each run with `signoff sim signoff/notch.toml ota loops
enable --schematic --corner tt` or over the corners:

1. Sinks at 40/2 um, with a HOLD edge that no inverters squared: t_enable read 1.93 us at
   tt against 2 us. The gates let go of the sink gates while OA2's first stage
   was still settling, left them 27 mV low, and the sinks stayed cut off until RK and CK
   recovered (design review CA2).
2. The same with two inverters squaring the edge and CH at 20 units: t_enable 0.86 us at
   tt and at most 1.24 us (ss_hot) over the corners. The supply, enable, thd, noise and
   notch rows were met at the seven corners, and the ota and loops rows at the corners that
   ran before the run was stopped for the third attempt; but the sinks' idle in the notch
   at ss_cold, where IBIAS is lowest (8.91 uA), came to 1.23 times the full-scale
   DC current (design review CA3).
3. Sinks at 42/2 um, RK as 50 segments in series: every row that class A meets was met,
   and the notch drew 0.747 to 0.889 mA over the corners against class A's 1.178 to
   1.408 mA.

RK was then redrawn as one rppd of 50 segments with 49 bends, which the kit's model counts
at 1.022 times the segments in series (`test_serpentine_against_its_segments_in_series`),
because the 100 rppd devices of each OTA's two strings made the class-AB benches slow: at
ss_hot, enable, ota and loops ran 31, 39 and 47 % faster (`signoff sim signoff/notch.toml
enable thd ota loops --schematic --corner ss_hot` before and after), and CI has 60 minutes
on 2 cores. The tables below are of that drawing.

The ota bench starts two wake copies with the capacitors charged as sleep leaves them and
two with them discharged. The kit's cap_cmim hides its capacitor behind 55 mOhm from its
PLUS pin, and under uic the inner node, not the pin, sets the charge, so the discharged
copies set the inner node of every CK unit (design review CA1). The enable bench needs no
such copies: its starts pass through power-down or a ramp, where the hold gates give CK its
sleep charge within nanoseconds, whatever charge it began with. It ends each run with the
supply current within 5 % of the PD-low operating point's: 3.336 against 3.328 mA for its
four copies on Vdd at tt, and at most 0.89 % apart (ss_cold) over the corners, in the
class_ab run of `make compare`.

Cases kept in tests/test_ota.py on class AB: without the hold gates the unloaded wake
takes 2.01 us at tt on the study's design point (1.90 us on the hand-sized point) against
row ota_wake_unloaded's 1 us; without CK the sinks are class A
at their idle, and on the study's design point THD at ss_hot reads -50.1 dB at 1 MHz and
-49.4 dB with the input common mode 50 mV high, past row thd_cm_high by 0.6 dB (the test's
first form ran this corner at 1.2 V; design review OS5).

Hand checks on class AB at tt (tests/test_ota.py): the sink idles at 115.2 uA in the ota
bench against 105.0 uA from IBIAS times W/L, 9.7 % above (the test holds 10 %), and 113.1
uA once the sink's gds carries its 306 mV higher Vds (held within 3 %). OA2's peak output
current in the notch for a full-scale sine, through a 0 V source at each output, is 92.5 uA
a side against the load's demand of 90.5 uA at 2.155 MHz from the scaling engine on the
hand-sized point, and 86.2 against 85.4 uA at 2.131 MHz on the study's design point, whose
y2 of 0.75 raises R4 (held within 10 %).

The design target for the notch was at most 0.75 mA at the worst corner (nilnotchkit
architecture, Budgets). Class AB reaches 0.889 mA at rlow_chigh_cold and 0.834 mA at tt, so
the target is not met. The stretch row idd_target of signoff/notch.toml prints the supply
bench's figure against it, and signoff/pending lists the miss (miss:idd_target). At tt each OTA draws 400 uA: 106 uA in the first stage's tail, 2 x 115
uA in the sinks, 53 uA in the CMFB and its 10 uA IBIAS. The sinks' idle is set by OA2's
full-scale DC current, and OA1's sinks, which take about 20 uA at full scale, idle at the
same 115 uA because one cell serves both OTAs. These figures and the comparison tables
above are of the hand-sized point, design/hand.toml. The Optuna study of Step 2, part (c)
(doc/optimise.md) then searched y1, y2 and the three bias currents and kept 0.864 mA at
rlow_chigh_cold: the CMFB tail at 7 fingers of 9 and y2 at 0.75, with the tail and the
sinks as they were. The tables that `make doc` writes (Figures at each corner, Noise, Bias)
are of that point.

<!-- variants: rows -->
Each row's worst figure over the seven corners (and the samples of its mismatch rows) on
the schematic, from `signoff sim signoff/notch.toml supply powerdown enable noise thd
notch ota bias loops --schematic` on each stage's copy of the design point (class_a in
build/variants/class_a/runs, class_ab in build/variants/class_ab/runs); the design point
names class_ab.

| row | limit | unit | class_a | class_ab |
|---|---|---|---|---|
| idd | at most 2 | mA | 1.408 at rlow_chigh_cold | 0.8886 at rlow_chigh_cold |
| ipd | at most 1 | uA | 0.07247 at tt | 0.07358 at tt |
| t_enable | at most 2 | us | 0.7315 at rhigh_clow_hot | 1.255 at ss_hot |
| dr | at least 66 | dB | 68.71 at ff_hot | 68.62 at ff_hot |
| thd | at most -50 | dB | -61.4 at ss_hot | -65.38 at rhigh_clow_hot |
| depth | at least 25 | dB | 35.67 at ff_hot | 34.96 at ff_hot |
| depth_mc | at least 25 | dB | 38.29 at tt sample 17 | 37.82 at tt sample 17 |
| f_notch | at least 7.5, at most 12.5 | MHz | 7.894 at ss_hot | 7.927 at ss_hot |
| ipd_hot | no limit | uA | 1.019 at ss_hot | 1.025 at ss_hot |
| ota_gain | at least 50 | dB | 51.71 at ss_hot | 53.6 at ss_hot |
| cmfb_pm | at least 50 | deg | 56 at ff_hot | 55.11 at ff_hot |
| thd_peak | at most -50 | dB | -64.26 at rhigh_clow_hot | -66.98 at ff_hot |
| idd_budget | at most 2 | mA | 1.408 at rlow_chigh_cold | 0.8886 at rlow_chigh_cold |
| t_enable_sleep | at most 2 | us | 0.7406 at ss_hot | 1.257 at ss_hot |
| t_enable_ramp | at most 2 | us | 0.7788 at ss_hot | 0.7119 at ss_hot |
| t_enable_unloaded | at most 2 | us | 0.8674 at ss_hot | 1.13 at ss_hot |
| t_enable_sleep_unloaded | at most 2 | us | 0.8507 at ss_hot | 1.129 at ss_hot |
| t_enable_ramp_unloaded | at most 2 | us | 0.808 at ss_hot | 0.6622 at ss_hot |
| dm_pm | at least 50 | deg | 70.88 at ff_cold | 61.35 at ff_cold |
| dm_pm_unloaded | at least 50 | deg | 86.15 at ff_hot | 77.27 at ff_hot |
| sat_margin | at least 0 | mV | 20.31 at ss_hot | 37.35 at ss_cold |
| ota_cm_error | at most 10 | mV | 2.184 at ss_cold | 3.607 at ff_hot |
| ota_ipd | at most 0.1 | uA | 0.02799 at tt | 0.02854 at tt |
| ota_wake | at most 1 | us | 0.1538 at ss_hot | 0.4611 at ss_cold |
| ota_wake_unloaded | at most 1 | us | 0.1475 at ss_cold | 0.4918 at ss_cold |
| ota_wake_discharged | at most 1 | us | 0.1538 at ss_hot | 0.08803 at ss_hot |
| ota_wake_discharged_unloaded | at most 1 | us | 0.1475 at ss_cold | 0.087 at ss_hot |
| bias_current | at least 8.7, at most 12 | uA | 8.915 at ss_cold | 8.915 at ss_cold |
| bias_start | at most 0.5 | us | 0.17 at ff_hot | 0.17 at ff_hot |
| bias_restart | at most 0.5 | us | 0.3898 at ss_cold | 0.3898 at ss_cold |
| bias_ipd | at most 0.1 | uA | 0.03047 at tt | 0.03047 at tt |
| bias_ipd_enabled | at most 0.1 | uA | 0.03051 at tt | 0.03051 at tt |
| bias_current_spread | at most 0.0167 | sigma/mean | 0.01535 at ff_hot, sigma/mean of 30 samples | 0.01535 at ff_hot, sigma/mean of 30 samples |
| bias_amp_offset | at most 0.5 | mV | 0.263 at ff_hot | 0.263 at ff_hot |
| passband | at most 1 | dB | 0.3593 at ff_hot | 0.415 at ff_hot |
| thd_cm_low | at most -50 | dB | -61.48 at ss_hot | -65.54 at rhigh_clow_hot |
| thd_cm_high | at most -50 | dB | -61.3 at ss_hot | -65.21 at rhigh_clow_hot |
| dr_design | at least 68 | dB | 68.71 at ff_hot | 68.62 at ff_hot |
| ota_noise_third | at most 0.333 | ratio | 0.7128 at ff_hot, missed | 0.7159 at ff_hot, missed |
| idd_target | at most 0.75 | mA | 1.408 at rlow_chigh_cold, missed | 0.8886 at rlow_chigh_cold, missed |

<!-- variants: end -->

<!-- variants: supply -->
The whole notch's supply current at each corner from the supply bench of the same runs;
the ota bench's sink idle scaled from its 10 uA IBIAS source to the bias cell's current at
that corner; and the DC current that one OA2 output sinks at full scale, 0.2 V over the 5
kOhm load and the corner's R2 and R4.

| corner | notch supply, class_a / class_ab (mA) | sink idle in the notch, class_a / class_ab (uA) | full-scale DC current (uA) | idle over it, class_a / class_ab |
|---|---|---|---|---|
| tt | 1.326 / 0.834 | 237.9 / 114.6 | 80.0 | 2.97 / 1.43 |
| ss_hot | 1.350 / 0.849 | 242.7 / 116.9 | 76.1 | 3.19 / 1.54 |
| ss_cold | 1.178 / 0.747 | 207.7 / 100.4 | 76.8 | 2.71 / 1.31 |
| ff_hot | 1.388 / 0.870 | 250.5 / 120.5 | 83.6 | 3.00 / 1.44 |
| ff_cold | 1.325 / 0.833 | 237.3 / 114.4 | 84.3 | 2.82 / 1.36 |
| rhigh_clow_hot | 1.230 / 0.772 | 220.4 / 106.1 | 76.1 | 2.90 / 1.39 |
| rlow_chigh_cold | 1.408 / 0.889 | 251.8 / 121.6 | 84.3 | 2.99 / 1.44 |

<!-- variants: end -->

<!-- variants: thd -->
THD at full scale and at 1.2 times full scale at the three slow 1.08 V corners, from the
same runs.

| corner | 1 MHz, class_a / class_ab (dB) | 3 MHz, class_a / class_ab (dB) | 1 MHz, 1.2 x FS, class_a / class_ab (dB) | 3 MHz, 1.2 x FS, class_a / class_ab (dB) |
|---|---|---|---|---|
| ss_cold | -68.1 / -74.0 | -77.4 / -85.9 | -63.9 / -70.2 | -73.6 / -82.2 |
| ss_hot | -61.4 / -66.9 | -72.6 / -78.2 | -55.9 / -62.2 | -68.4 / -74.3 |
| rhigh_clow_hot | -61.5 / -65.4 | -64.3 / -68.2 | -56.4 / -61.1 | -59.2 / -63.8 |

<!-- variants: end -->

## Noise

The notch's noise bench writes the integrated noise of every source in the notch to
shares.txt, and its share script (nilnotchkit.blocks.noiseshare) prints each OTA's share of
the output noise power, the share of R1 to R4, the OTAs' flicker part and the six largest
elements (a transistor, or a resistor or capacitor with all its units). A device's noise is
the sum of its sources, because ngspice's own total of an OSDI device is not: at ss_hot on
the first OTA the device totals added up to 1.62 times the output noise, and the sources to
100.00 %. tests/test_noiseshare.py holds the sources of every device within 1 % of the
bench's own integral at tt (99.99 %), and the script fails a run whose devices miss it by
more than 5 %. The split is read on the schematic only, because the extracted netlist
renames the devices (design review NB3).

The plan's budget lets the two OTAs add at most a third of the resistors' noise power, which
keeps DR at 68 dB or more at every corner (row dr_design, 2 dB above row dr). Every figure
integrates from 1 kHz to the -3 dB edge that the bench measures at its corner (design review
DR20). The first OTA, as landed before this revision, gave the figures below, from the
same bench and share script on its netlists (`signoff sim signoff/notch.toml noise
--schematic`; the run's output is not committed). OA1's first-stage loads (32/0.5 um) were
the largest elements at every corner, and about two thirds of their noise was flicker noise.

| corner | DR (dB) | edge (MHz) | OA1 / OA2 (%) | OA1 flicker (%) | R1 to R4 (%) | OTAs / resistors | largest elements (%) |
|---|---|---|---|---|---|---|---|
| tt | 69.77 | 3.52 | 37.4 / 12.9 | 21.5 | 49.7 | 1.01 | OA1.M3 13.1, OA1.M4 13.1, R2P 8.0 |
| ss_hot | 68.26 | 2.86 | 43.1 / 14.5 | 25.9 | 42.3 | 1.36 | OA1.M3 15.7, OA1.M4 15.7, R2N 6.8 |
| ss_cold | 71.52 | 2.96 | 36.6 / 11.4 | 23.1 | 52.0 | 0.92 | OA1.M3 12.8, OA1.M4 12.8, R2N 8.5 |
| ff_hot | 67.52 | 4.21 | 40.0 / 15.6 | 20.1 | 44.4 | 1.25 | OA1.M3 14.2, OA1.M4 14.2, R2P 7.1 |
| ff_cold | 70.91 | 4.35 | 32.7 / 11.6 | 17.6 | 55.7 | 0.80 | OA1.M3 11.1, OA1.M4 11.1, R2P 9.0 |
| rhigh_clow_hot | 67.62 | 3.49 | 40.2 / 14.9 | 21.3 | 44.9 | 1.23 | OA1.M3 14.4, OA1.M4 14.4, R2N 7.2 |
| rlow_chigh_cold | 71.54 | 3.57 | 35.8 / 11.6 | 21.8 | 52.6 | 0.90 | OA1.M3 12.4, OA1.M4 12.4, R2N 8.5 |

The OTA of this page, at the study's design point, gives the figures below. DR is at
least 68.3 dB at every corner, and the OTAs add 0.39 to 0.64 of the resistors' noise power
(0.43 to 0.71 on the hand-sized point), not the third that the budget asks for. The stretch row ota_noise_third prints that ratio, and the miss stays listed in
signoff/pending (miss:ota_noise_third).

<!-- otadoc: noise -->
Figures of the notch's noise bench and its share script from the same run, `signoff sim
signoff/notch.toml ota loops bias noise --schematic` (run folder build/runs/doc/corners),
with the largest elements from each corner's post.log.

| corner | DR (dB) | edge (MHz) | OA1 / OA2 (%) | OA1 flicker (%) | R1 to R4 (%) | OTAs / resistors | largest elements (%) |
|---|---|---|---|---|---|---|---|
| tt | 70.62 | 3.51 | 22.5 / 9.7 | 8.8 | 67.4 | 0.48 | R2P 9.7, R2N 9.7, R3P 8.0 |
| ss_hot | 69.40 | 2.86 | 26.9 / 11.3 | 11.4 | 61.5 | 0.62 | R2N 8.8, R2P 8.8, OA1.M3 8.5 |
| ss_cold | 72.42 | 2.94 | 20.8 / 8.0 | 9.8 | 70.9 | 0.41 | R2P 10.3, R2N 10.3, R3P 8.3 |
| ff_hot | 68.33 | 4.22 | 26.1 / 12.9 | 8.0 | 60.6 | 0.64 | R2N 8.5, R2P 8.5, OA1.M3 8.1 |
| ff_cold | 71.53 | 4.33 | 19.2 / 8.6 | 6.9 | 71.8 | 0.39 | R2N 10.3, R2P 10.3, R3P 8.5 |
| rhigh_clow_hot | 68.51 | 3.49 | 25.6 / 11.9 | 8.8 | 62.1 | 0.60 | R2N 8.8, R2P 8.8, OA1.M3 8.0 |
| rlow_chigh_cold | 72.37 | 3.55 | 20.5 / 8.4 | 8.8 | 70.7 | 0.41 | R2P 10.2, R2N 10.2, R3N 8.3 |

<!-- otadoc: end -->

Four sizings were run at the seven corners with the ota, loops and noise benches
(`signoff sim ... --schematic` on changed copies of the design point; the runs are not
committed):

1. A plain L = 2 um load, run before this revision, raised DR at ss_hot only to 69.0 dB on
   a fixed 3.69 MHz band, while the CM phase margin fell from 67.8 to 41.2 degrees and the
   least saturation margin to -18.9 mV.
2. Source degeneration of each load with 8 rppd units (4 kOhm, 0.2 V) and of each CMFB
   diode with 16 gave DR of at least 69.2 dB and OTAs at 0.34 to 0.54 of the resistors.
   It failed the OTA, though. The output common mode sat 6 to 36 mV off VOCM, because the
   loads' Vds no longer matched the CMFB diodes', and OA1's CM loop gain changed sign at six
   of the seven corners, so the loops bench voided those runs.
3. The same with both tails at L = 4 um added a second operating point: at ss_hot, ss_cold
   and rhigh_clow_hot both OTAs settled with their outputs near VDD, and DR read 47.5 dB.
4. The point kept here widens the input pair to 16 fingers a side, so that gm1 rises and
   its own flicker noise halves, and widens the CMFB pair with it, so that both tails sit
   at the same Vds (CM error 2.2 mV at most, against up to 7.9 mV with the old CMFB pair).
   The loads grow to 48/0.75 um, 2.25 times the area at the same W/L, and both tails move
   to L = 4 um. The wider pair moved OA1's DM crossover through the nulling resistor to
   444 MHz at ss_cold with 43.5 degrees of margin, so the nulling resistor drops from three
   units to two. Four sense-capacitor units in place of two bring the CM margin at ff_hot
   back from 50.4 to 56.0 degrees.

The second and third sizings show why a third is not reached by the loads alone. With its
CMFB cut, the OTA's output common mode follows its input common mode with a gain of 29 to
37 dB over the corners (the first-stage load's output resistance over the tail's), and in
the biquad about 1.6 to 1.9 % of OA1's output common mode comes back to its input through
OA2, R2 and R1. Their product is close to one on this OTA, so any load of higher output
resistance (longer, or degenerated) turns OA1's common-mode loop positive and can latch it
once the CMFB runs out of range. Lowering the loads' noise a further four times first needs
a tail with more output resistance than the headroom allows today, or a CMFB that acts on
the tails; the class-AB revision and the search take that up (Step 2, parts (b2) and (c)).

## Checks by hand

tests/test_ota.py runs the ota bench at tt with operating-point probes; the figures here are
of the class-AB design point, from `make test` on this revision. The DC gain agrees
with gm1/(gds1 + gds3) times gm5/(gds5 + gds7 + 1/Rsense) within 0.01 dB (the test holds
0.5 dB), the open-loop unity-gain frequency of 96.3 MHz is 0.85 times gm1/(2 pi Cc) (the test
holds 0.7 to 1.3, the ratio being the nulling resistor's zero and the 2 pF load), and the
supply current of 388.4 uA lies 5.8 % above the mirror ratios' 367.1 uA (the test holds 8 %).
The L = 4 um tails carry 1.177 times their W/L ratio from the L = 2 um diode, a factor that
the test reads off the tail's own current and applies to both tails.
tests/test_loops.py compares the loops bench's Tian figures on a behavioural stand-in OTA
with a nodal calculation of the same network, within 0.06 degrees and 0.12 % of the
crossover. On this OTA at tt, tests/test_ota.py breaks OA1's CM loop a second way, closed
at DC through 1 GH between CMO and CMC and driven at CMC through 1 F, with a capacitor at
CMO equal to the loads' gate capacitance at the operating point (489 fF), which the break
takes away. That gives 63.0 degrees at 22.01 MHz against Tian's 60.9 degrees at 21.63 MHz
(the test holds 5 degrees and 0.8 to 1.25 in the crossover). The DM loops have no second
method on this OTA.

## Bias

The cell `bias` feeds both OTAs. Each of its two core branches carries
I = dVgs/R2 + Vgs(MD1)/R3, where dVgs comes from two NMOS diodes in weak inversion with a
width ratio of 16, and an error amplifier holds the branch nodes LEFT and RIGHT equal. The
amplifier is a pair of pair_bias halves (8 fingers of 5.0/2.0 um each), degenerated by
rppd, each half cascoded by an NMOS whose gate sits on the diode node MIRROR of the PMOS
mirror load. The first term of I rises with temperature and the second falls, so the
current stays within 0.897 to 1.054 of its tt value of 9.94 uA over the seven corners
(8.91 uA at ss_cold to 10.48 uA at ss_hot, `signoff sim signoff/notch.toml bias
--schematic -j 3`).
Because both terms are a voltage over rppd, the MOS and resistor spreads partly cancel at
the ss and ff corners. A PMOS mirror copies the branch current one to one into IBIAS1 and
IBIAS2. The netlist build/netlists/bias.spice is written from the [bias] table of
design/notch.toml by nilnotchkit.blocks.bias.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| PD | input | high powers the cell down |
| IBIAS1, IBIAS2 | output | 10 uA at tt, sourced into each OTA's IBIAS pin |

A start-up sense compares a copy of the diode current with a copy of the total current,
and two stacked injectors (MU4 and MU5) pull the mirror gate line down while the resistors
carry almost all of the current. PD turns off the sense load, clamps the sense node, the
mirror gates and the amplifier's mirror, and leaves the injectors unable to conduct, so
nothing injects in power-down (DR7). The sense load and the sense node's clamp take PD
through one rppd of 25 segments, for the same reason as WK's in the OTA: the load's
channel charge then comes through the clamp, where a fast PD edge pulled the sense node
0.24 V below VSS at ss, -40 C and 1.32 V. The rppd delays the restart by 15 ns at
ss_cold (the table below).

The bias bench loads each output with the OTA's IBIAS diode, ramps VDD from 0 V in 1 us
with PD low, and pulses PD high for 3 us. Each time runs from the ramp's end or the PD
falling edge to the last exit from a 1 % band around the PD-low operating point (DR8). The
bench also prints the amplifier's offset, LEFT - RIGHT at the PD-low operating point, as
amp_offset_mv and its magnitude as amp_offset_abs_mv.

### Offset and mismatch

The amplifier's offset adds to the PTAT drop across R2, which is only 76 to 135 mV over
the corners, so every millivolt of it moves IBIAS by about a percent. The slope was
measured with a source of +-1 mV in series with MA1's gate in a copy of
build/netlists/bias.spice, one operating point per corner. The cell before this sizing
(commit 5aa8983, diode ratio 8 and pair_bias at 4 fingers of 1.5/1.0 um) gave 1.34 % per
mV at tt and 1.55 % per mV at ff_hot. The present cell gives 1.06 % per mV at tt and
1.39 % per mV at ff_hot, the steepest of its seven corners (0.96 % per mV at ss_hot is the
least). The larger diode ratio lowers the slope, because the PTAT drop is larger for the
same current.

Row bias_current_spread holds sigma/mean of IBIAS within 1.67 % over 30 mismatch samples
at tt and ff_hot, so that 3 sigma stays within 5 %. The table gives the figure of each
group of devices, found by running the samples with the kit's mismatch switched off
(mm_ok = 0) on every other device. The old cell's column comes from 30 samples (seeds 1 to
30) and the present cell's from 100 samples (seeds 1 to 100), both on copies of the bias
bench's operating point.

| devices | old cell, tt | old cell, ff_hot | present cell, tt | present cell, ff_hot |
|---|---|---|---|---|
| amplifier pair MA1, MA2 | 2.45 % | 2.86 % | 0.61 % | 0.81 % |
| amplifier load MA3, MA4 | 0.90 % | 1.10 % | 0.48 % | 0.66 % |
| core diodes MD1, MD2 | 0.98 % | 1.08 % | 0.55 % | 0.69 % |
| core mirror MS1, MS2 | 0.81 % | 0.74 % | 0.41 % | 0.43 % |
| outputs MO1, MO2 | 0.45 % | 0.38 % | 0.23 % | 0.19 % |
| rppd resistors | 0.10 % | 0.14 % | 0.13 % | 0.23 % |
| start-up and power-down devices | 0.00 % | 0.30 % | 0.00 % | 0.03 % |
| all devices | 3.43 % | 3.87 % | 1.16 % | 1.45 % |

On the 30 samples of `signoff sim signoff/notch.toml bias --schematic --corner tt
--samples 30 -j 3` (and the same at ff_hot), sigma/mean reads 1.24 % at tt and 1.53 % at
ff_hot, against 3.43 % and 3.87 % for the old cell. Over 200 samples (seeds 1 to 200) of
the same operating point it is 1.10 % at tt and 1.39 % at ff_hot. The row is met, but its
margin at ff_hot is small. Note that a larger pair or load lowers the spread but slows the
loop: with the pair at 12 fingers of 5.0/2.0 um and a 12/3 um load, sigma/mean over 200
samples fell to 1.00 % and 1.25 %, while the restart at ss_cold grew to 0.57 us against the
0.5 us of bias_restart. The second pole of the loop lies at MIRROR, so every increase of
the load's area costs phase margin.

Row bias_amp_offset holds the offset without mismatch within 0.5 mV at every corner. In
the old cell it reached -2.07 mV at ff_hot and 1.93 mV at ss_cold, for two reasons. The
pair runs in weak inversion, where its drain-induced barrier lowering turns the difference
between GATE and MIRROR (up to 74 mV) into about 27 uV of offset per mV. The cascodes now hold both pair
drains one Vgs below MIRROR. The single injector (1/0.5 um) also leaked into GATE at
ff_hot with SENSE at 20 mV, and removing it from the cell moved the offset there from
-2.07 to -0.46 mV. The stacked injectors of 0.5/1.0 um leave 0.19 mV of it (-0.26 against
-0.08 mV without them). The figures are the bench's amp_offset_mv from `signoff sim
signoff/notch.toml bias --schematic -j 3`.

| corner | old cell (mV) | present cell (mV) |
|---|---|---|
| tt | 1.04 | 0.15 |
| ss_hot | 1.24 | 0.15 |
| ss_cold | 1.93 | 0.21 |
| ff_hot | -2.07 | -0.26 |
| ff_cold | 0.67 | 0.13 |
| rhigh_clow_hot | -0.01 | 0.01 |
| rlow_chigh_cold | 1.06 | 0.16 |

The sizes that changed are listed below. The pair takes 1.2 % of the 1.67 % budget, which
sets the sigma bound of pair_bias's own offset row in signoff/primitives.toml.

| device | old cell | present cell |
|---|---|---|
| pair_bias half (MA1, MA2) | 4 x 1.5/1.0 um | 8 x 5.0/2.0 um |
| cascode (MC1, MC2) | none | 10/1.0 um, 2 fingers |
| load (MA3, MA4) | 4/2.0 um | 8/3.0 um, 2 fingers |
| degeneration units | 10 | 14 |
| MD1, ratio | 15/1.0 um, 8 | 20/2.0 um, 16 |
| R2, R3 units | 28, 98 | 35, 115 |
| mirror (MS1, MS2, MO1, MO2) | 16/2.0 um | 16/4.0 um |
| sense MU1, sense mirror MU2 | 9/1.0, 1/2.0 um | 12/2.0, 1/4.0 um |
| injector | MU4 1/0.5 um | MU4 and MU5 stacked, 0.5/1.0 um each |

<!-- otadoc: bias -->
Figures of the bias bench from the same run, `signoff sim signoff/notch.toml ota loops
bias noise --schematic` (run folder build/runs/doc/corners).

| corner | IBIAS (uA) | ratio to tt | own current (uA) | PD current (uA) | start (us) | restart (us) |
|---|---|---|---|---|---|---|
| tt | 9.94 | 1.000 | 31.1 | 0.030 | 0.000 | 0.277 |
| ss_hot | 10.48 | 1.054 | 33.5 | 0.38 | 0.000 | 0.299 |
| ss_cold | 8.91 | 0.897 | 25.0 | 0.00014 | 0.101 | 0.406 |
| ff_hot | 10.31 | 1.037 | 37.1 | 2.2 | 0.173 | 0.238 |
| ff_cold | 9.54 | 0.959 | 29.9 | 0.0038 | 0.000 | 0.255 |
| rhigh_clow_hot | 9.41 | 0.946 | 31.5 | 0.93 | 0.108 | 0.295 |
| rlow_chigh_cold | 10.27 | 1.033 | 30.9 | 0.00085 | 0.000 | 0.270 |

<!-- otadoc: end -->

A start of 0 us means that IBIAS is inside its band before the ramp ends. The VOCM
divider and the notch's other parts come with the notch. The bias rows (bias_current,
bias_start, bias_restart, bias_ipd, bias_ipd_enabled, bias_current_spread and
bias_amp_offset) are met on the schematic, and their layout items are listed in
signoff/pending. The larger pair and diodes raise the power-down current at tt from 0.004
to 0.030 uA, a third of the cell's 0.1 uA share.
