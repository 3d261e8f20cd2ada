Design review
=============

The band-notch biquad (``notch``) and its two-stage Miller OTA (``ota``) were read
against the specification twice before either block was built. The tables below take
each finding to its fix and to the row, bench or run that will show that the fix holds.
The first primitives, the scaling engine with its noise equations, and the schematics
of the notch, the OTA and the bias cell with their benches exist so far; no block has a
layout yet. A row whose test belongs to a later build step names the step in the plan
(nilnotchkit architecture, section 4) and its open key in signoff/pending, where you can
follow it until it closes.

First design review
-------------------

The first design review gives eleven findings. It grades a finding high where a binding
row or the flow would fail, and medium where a check would pass something it should
catch.

.. list-table:: Findings of the first design review
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1 Depth passes without a notch
     - With R2 crossed instead of R3 the zeros are real, and the response is only
       14.2 dB below DC at 10 MHz. The OTAs' roll-off still puts the sweep's minimum
       27.7 dB down at tt, so a plain minimum passes the depth row.
     - high
     - Depth is the DC gain over the local minimum inside a fixed 5 to 20 MHz window.
       The measure fails when the minimum sits on a window edge or is less than 6 dB
       below both edge values. The R2-crossed netlist is kept in tests/cases as an
       input that must fail.
     - Step 1: the scaling engine prints f_notch of the drawn unit counts at the seven
       corners from the kit's rppd and cap_cmim models (8.12 to 12.12 MHz in
       doc/scaling.md, from ``make doc``), and ``test_window_holds_the_corner_spread`` in
       tests/test_scaling.py holds the notch a factor 1.5 inside each edge of the
       window. The notch bench (benches/notch.sp) measures the windowed depth with the
       6 dB rule, and voids a run whose least point fails it.
       ``test_r2_crossed_notch_fails_the_depth_measure`` in tests/test_notch.py applies
       tests/cases/notch_r2_crossed.patch to a copy and the bench voids it; the rule's
       edge is run on an ideal stand-in at 6.2 and 5.8 dB. On the schematic, depth
       reads at least 35.2 dB at ff_hot over the seven corners and depth_mc at least
       37.1 dB over 30 samples at tt (``signoff run signoff/notch.toml`` of issue 9); the measured notch lies at 7.82 to
       11.80 MHz. The layout items are ``notch:spec:depth`` and
       ``notch:spec:depth_mc``.
   * - DR2 The optimiser holds only small-signal rows
     - DR and depth still hold with a 15 to 20 MHz gain-bandwidth and starved output
       stages, so the search drives the second stages to their lower bound. The kept
       point then distorts (about -44 dB for OA1 at 20 MHz), and an unstable loop still
       returns finite .ac and .noise figures.
     - high
     - Each trial also holds THD at 1 MHz and 3 MHz at ss_cold (at most -53 dB), DM
       and CM phase margins of at least 50 degrees, and a class-A floor of twice the
       peak load current that the engine computes for its y1 and y2.
     - Step 1: the engine prints each OTA's peak output current per side over DC to
       20 MHz (i_peak_oa1_ua, and i_peak_oa2_ua with the stated load).
       ``test_output_currents_at_1mhz_by_hand`` in tests/test_scaling.py holds them
       against a hand calculation at 1 MHz. Step 2, optimiser (``optimiser:search``).
       The kept point then meets row thd (``notch:spec:thd``). The loops bench is
       built (Step 2 (a)), and its phase margins hold on the schematic.
   * - DR3 The OTA input common mode is pinned at Vocm
     - C1 and CB block DC, so OA2's inputs sit at Vocm, and OA1's do too for an input
       at Vocm. At ss_cold and 1.08 V an NMOS pair needs about 0.6 V and the outputs
       allow at most 0.73 V, so a VDD/2 reference (0.54 V) collapses gain and
       gain-bandwidth.
     - high
     - The plan states the input common mode of both OTAs and chooses the pair type
       (NMOS) and the Vocm ratio from that window. The INP/INN common mode is a stated
       bench condition.
     - The ota bench holds both outputs 0.22 V from VOCM and prints the least
       Vds - Vdsat of the 14 signal-path and CMFB devices. Row sat_margin holds it on
       the schematic at all seven corners (15 mV at ss_hot, ``signoff run``); its
       layout item is ``notch:spec:sat_margin``. Rows thd and depth bind the notch
       (``notch:spec:thd``, ``notch:spec:depth``).
   * - DR4 The DR budget was split at 27 C
     - Resistor-only DR at 10 kOhm is 72.1 dB at tt but 70.4 dB at ff_hot and
       rhigh_clow_hot. Spending 3 dB on impedance scaling and 3 dB on OTA noise then
       leaves 64.4 dB at the worst corner.
     - high
     - The budget is set at the worst corner, which leaves 4.4 dB for OTA noise and a
       higher impedance level. OA1's noise budget includes 1/f noise from 1 kHz and
       its gain of about 2.1 to the filter input.
     - Step 1: ``nilnotchkit noise --json`` prints the resistor-only DR of the drawn
       design at each of the seven corners, with each corner's temperature, spreads
       and -3 dB edge. doc/noise.md (from ``make doc``) gives 71.20 dB at ff_hot, the
       worst, at y1 = y2 = 1, which leaves 5.20 dB above the 66 dB row. Table 1's
       level gives the failing case's 72.08 and 70.41 dB there.
       ``test_one_corner_dr_by_hand`` in tests/test_noise.py holds ff_hot's figure
       against a closed-form integral, and ``test_proof_eq7_eq8_against_spice`` holds
       (7)+(8) within 20 % of ngspice .noise (ratio 0.937). Step 4, noise bench on row
       dr at all corners (``notch:spec:dr``, ``bench:noise``).
   * - DR5 The kept point sits on the DR boundary of another netlist
     - The search stops at 66.0 dB on a schematic with continuous y1 and y2. Whole
       units and wiring parasitics cost some tenths of a dB, so row dr fails once the
       block is laid out.
     - high
     - The search evaluates quantised values and holds DR 1.5 dB and depth 5 dB above
       their limits until the first extracted notch measures the difference. Once a
       layout exists, the kept point is re-run on the extracted netlist at all seven
       corners before design/notch.toml changes.
     - Step 2, optimiser (``optimiser:search``). Step 5, extraction and
       re-simulation (``views:extracted``) on rows dr and depth (``notch:spec:dr``,
       ``notch:spec:depth``).
   * - DR6 THD at 1 MHz cannot catch a halved CA
     - Below f0, Vo1 written in terms of Vin and Vout does not contain CA. Halving CA moves OA1's swing at
       1 MHz from 0.774 to 0.767 of its peak and THD by 1 to 2 dB, so row thd passes
       unless the design sits within a dB of its bound.
     - medium
     - Row thd_peak in signoff/notch.toml holds THD at most -50 dB for a full-scale
       3 MHz input, where halving CA raises OA1's swing from 0.98 to 1.29 of its
       designed peak. The fault keeps its entry on spec:thd, with the expected miss
       listed, and gains a second entry on spec:thd_peak.
     - Step 1: the engine prints each OTA's swing at 1 MHz and 3 MHz as a share of its
       designed peak, with CA as designed and halved. ``test_swing_shares_against_hand``
       and ``test_swing_shares_of_the_design_review`` in tests/test_scaling.py hold the
       shares against a hand calculation and the figures of this finding. Step 4, THD
       bench (benches/thd.sp): with the class-AB output stage, row thd_peak reads at most
       -67.0 dB at ff_hot on the schematic (class_ab run of ``make compare``).
       tests/faults/ca_halved_thd.patch is planted by signoff's faults check: entry
       ca_halved_thd on thd_peak is caught at -48.9 dB (ss_hot, the faults check of the
       clean-clone CI of 0d65878), 1.1 dB past its bound where class A gave -43.5 dB,
       and entry ca_halved_thd_1mhz on thd is the expected miss (-65.5 dB at ss_hot
       against -50 dB), listed in signoff/pending as
       ``notch:faults:ca_halved_thd_1mhz``. On the study's design point thd_peak no
       longer catches it, nor does the passband entry that OS7 (below) adds.
   * - DR7 Power-down leaves the bias start-up running
     - PD high forces the bias generator off, which is the zero-current state that its
       start-up circuit detects. It then injects into a node that PD clamps, and a
       10 uA start-up branch misses the 1 uA row tenfold.
     - high
     - PD also disables the start-up sense branch and its injection device. The
       powerdown bench asserts PD from power-up and after a full enable, and prints
       both currents.
     - The bias cell's PD turns off the start-up sense load, clamps the sense node and
       the mirror gates, and leaves the injector unable to conduct. Its bench asserts
       PD from power-up and after a full enable, and rows bias_ipd and
       bias_ipd_enabled hold each at 0.1 uA on the schematic at tt (4.0 and 4.1 nA,
       ``signoff run``). The notch's powerdown bench (benches/powerdown.sp) runs three
       copies, from power-up, after a full enable and with the inputs held at the
       enabled common mode, and row ipd reads 0.035 uA at tt on the schematic
       (``signoff run signoff/notch.toml`` of issue 9); the layout item is ``notch:spec:ipd``.
   * - DR8 The enable bench passes a dead bias
     - When the bias generator fails to start, the outputs sit at a rail from t = 0
       and count as settled at once, so t_enable reads 0 us and passes.
     - high
     - The final value is taken from a PD-low operating point of the same deck (about
       -0.363 V differential at tt). The settle time is the last exit from the 1 %
       band and the 10 mV CM band after the PD edge. The measure fails when the
       transient's final value differs from that operating point or the time is not
       positive. The supply bench prints the bias generator's current.
     - The bias bench takes IBIAS's settled value from a PD-low operating point and
       fails a run whose current is still outside its 1 % band at the end of a
       window. Rows bias_start and bias_restart hold the start from a VDD ramp and
       after a PD pulse within 0.5 us at all seven corners (at most 0.22 us,
       ``signoff run``), and tests/test_bias.py fails a stand-in cell that never
       starts. The notch's supply bench prints IBIAS through a replica of each OTA's
       bias diode, and its enable bench takes each final value from a PD-low operating
       point and voids a run whose output there is more than 1 % off the input times
       the 10 Hz gain. tests/cases/supply_dead_bias.patch and
       tests/cases/enable_dead_bias.patch, applied to copies by tests/test_supply.py
       and tests/test_enable.py, void both runs. Row t_enable reads at most 0.773 us
       at ss_hot on the schematic (``signoff run signoff/notch.toml`` of issue 9); the layout item is
       ``notch:spec:t_enable``.
   * - DR9 A failed candidate stops or fools the optimiser
     - A run that does not converge returns no figure. Read as zero current it wins
       the search, and raised as an error it ends a long study. A candidate with the
       wrong sign of DC gain still shows a low current and a deep notch.
     - medium
     - Such a trial is told to Optuna as failed, logged with its reason and counted in
       the study report. Each trial also holds the DC gain within 1 dB of the linear
       model, with its sign, at all corners.
     - Step 2, optimiser and its study report (``optimiser:search``).
   * - DR10 The search and the full benches do not fit CI
     - 100 trials of 7 corners with three analyses each come to about 2,100
       transistor-level runs, about 35 minutes on 2 cores before any sign-off. The
       notch sign-off adds 86 bench runs, 14 of them transients on the extracted
       netlist.
     - high
     - The search runs outside CI as ``make optimise``, and design/notch.toml names the
       study that made it. CI re-runs the committed point once at tt in a fresh
       process and compares its figures. The THD and enable decks have fixed settling
       times and period counts.
     - Each CI run prints the minutes of each sign-off run, and the README keeps the
       minutes of the last full run on 2 cores. The search target belongs to Step 2
       (``optimiser:search``).
   * - DR11 A low-current design hides the mirror fault
     - Raising one OTA's output-stage mirror 4x adds three times that stage's current.
       A 0.5 mA design whose output stages draw 0.3 mA reaches about 1.4 mA, which is
       still under the 2 mA row.
     - medium
     - Row idd_budget in signoff/notch.toml holds the supply current at most 1.25 times
       the design point's predicted worst-corner current and not above 2 mA. The fault
       has entries on spec:idd and spec:idd_budget, and a miss on spec:idd is listed
       with its margin. The optimiser report prints the current that the fault would
       add to each kept candidate.
     - Step 1: the output-stage currents start from the engine's peak load currents,
       held against a hand calculation by ``test_output_currents_at_1mhz_by_hand``.
       The supply bench reads idd at most 1.423 mA at rlow_chigh_cold on the
       schematic (``signoff run signoff/notch.toml`` of issue 9). tests/faults/ota_mirror_4x.patch draws both OTAs' sinks four
       times as wide; signoff's faults check catches it on idd and on idd_budget at
       3.79 to 4.56 mA, so no miss is listed. The bound of idd_budget is tightened when
       the optimiser fixes the design point (``notch:spec:idd_budget``).

Primitives built now
~~~~~~~~~~~~~~~~~~~~

The common-centroid nmos pair with dummies and the p-substrate guard ring are drawn
(Step 3). They belong to none of the findings above. The offset rows of the pair in
signoff/primitives.toml hold its systematic offset after extraction and its offset sigma
over 30 mismatch samples. The guard-ring spacing-cut fault is a ``[[fault]]`` entry with
``fails = "drc"``, so DRC must fail on the patched ring. Both are run by
``signoff run signoff/primitives.toml``, and this document gives no result for them.

Second review of the plan
-------------------------

A second review of the plan, filed as an issue, gives four cases. They came from reading
the plan and the specification, and no simulation has run for them yet. The review gives
no severity, so the grading below is the project's. It is high where a binding row or
the block in its receiver would fail, and medium where a check would pass something it
should catch. The rows that the fixes add are in signoff/notch.toml.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR1 The OTAs can latch with their outputs low
     - After sleep the filter nodes are at 0 V, the PMOS loads hold the first stages
       at VDD and the sinks hold the outputs at 0 V. When the inputs return to Vocm,
       OA1's input reaches only about 0.31 V, below the 0.34 V threshold at ss_cold.
       The enable bench holds the inputs at Vocm in sleep and does not ramp VDD with PD
       low, so it misses both.
     - high
     - The CMFB or a start-up clamp must recover from outputs at either rail. Rows
       t_enable_sleep and t_enable_ramp hold the 2 us settling at all corners, with
       the inputs rising from 0 V after sleep and with VDD ramping while PD is low.
     - The enable bench (benches/enable.sp) starts copies from every node at 0 V with
       the inputs rising with VOCM, and after a VDD ramp with PD low. On the schematic
       t_enable_sleep reads at most 0.655 us and t_enable_ramp 0.707 us, both at
       ss_hot (``signoff run signoff/notch.toml`` of issue 9). The VDD ramp lasts 0.2 us, not the 1 us first tried, because at
       ff_cold a 1 us ramp left the block settled before PD fell and the time was
       not positive. Layout items ``notch:spec:t_enable_sleep`` and
       ``notch:spec:t_enable_ramp``.
   * - SR2 No output load is defined
     - The load budget counts only R2, R4 and CB (42 uA peak per side). A 5 kOhm next
       stage takes about 40 uA more at 0.2 V peak, and if it doubles the output-pole
       capacitance a 50 degree margin falls to about 37 degrees.
     - high
     - signoff/notch.toml states a load of 5 kOhm and 2 pF per side to VOCM, which
       the benches put on OUTP and OUTN. The load counts in the peak load current of
       the class-A floor and in every optimiser trial. Row dm_pm holds the
       DM phase margin at least 50 degrees with that load, and row dm_pm_unloaded
       holds it without the load.
     - The loops bench carries the load on OA2's outputs in one copy of the biquad and
       none in the other. Rows dm_pm and dm_pm_unloaded hold on the schematic at all
       seven corners (at least 84.8 and 90.9 degrees, ``signoff run``); their layout
       items are ``notch:spec:dm_pm`` and ``notch:spec:dm_pm_unloaded``.
   * - SR3 No row holds the passband of the required H(s)
     - The DR rule raises OA2's feedback and outgoing admittances by its peak of
       1.1015, so H(0) = G1/G2 = 0.908 (-0.84 dB) instead of 1. With 30 MHz OTAs the
       notch is still about 31 dB deep, but 1/Q falls to about 0.79 and the response
       near f0 rises by about 2 dB. No binding row sees it, because depth, DR, THD and
       t_enable are referred to measured values.
     - medium
     - The scaling engine raises G1 and C1 by 1.1015 as well, so that the DC gain is 1
       again. Row passband holds \|H\| within 1 dB of the required H(s) up to the
       -3 dB edge, with frequency scaled to the measured f_notch.
     - Step 1: the scaling engine's design values raise G1 and C1 again, and
       ``test_design_keeps_unity_dc_gain_and_equal_peaks`` in tests/test_scaling.py
       holds H(0) at -1 with both OTAs peaking at 1.1015. The notch bench's passband
       measure is run on an ideal stand-in with gains of 1.05 and 0.95
       (``test_passband_error_of_each_sign`` in tests/test_notch.py). On the schematic
       the DC gain is -0.06 dB at tt and passband reads at most 0.436 dB at ff_hot
       (``signoff run signoff/notch.toml`` of issue 9); the layout item is ``notch:spec:passband``.
   * - SR4 The input common mode has no pin
     - INP and INN must be biased at Vocm, which had no pin, no stated value and is
       off in sleep. The window at 1.08 V is 0.60 to 0.73 V. A driver biased at VDD/2 (0.54 V) with Vocm
       at 0.61 V puts OA1's input near 0.58 V, below what the pair needs at ss_cold.
     - high
     - ``notch`` brings Vocm out on its VOCM pin for the driver to bias against. Rows
       thd_cm_low and thd_cm_high hold THD at 1 MHz with the input common mode 50 mV
       below and above VOCM. PD pulls VOCM to VSS, so it is defined in sleep, and row
       t_enable_sleep starts from that state with the inputs at 0 V.
     - The notch brings VOCM out from a second gated divider beside the CMFB's own
       reference. The THD bench's copies at VOCM - 50 mV and + 50 mV read at most
       -60.5 and -60.3 dB at ss_hot on the schematic (``signoff run signoff/notch.toml`` of issue 9); the layout items are
       ``notch:spec:thd_cm_low`` and ``notch:spec:thd_cm_high``.

Second round of the design review
---------------------------------

The second round of the design review read the plan after it gained the VOCM port, the
stated load, the shared bias cell and the wake-up rule. Its grading is the same as the
first round's.

.. list-table:: Findings of the second round
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR12 The output load drags the CMFB's own reference
     - Two 5 kOhm loads returned to VOCM put 2.5 kOhm on a divider node of about
       30 kOhm, so VOCM follows the output common mode and the CM loop gain falls about
       twelvefold.
     - high
     - The bench load returns to a unity-gain copy of VOCM. The CMFB reference is an
       internal node, and the VOCM port serves high-impedance inputs only.
     - benches/loops.sp and the wake-up case of benches/ota.sp return the load to a
       controlled copy of VOCM; ``test_only_kit_devices_and_the_load`` in
       tests/test_loops.py reads the generated deck. The notch's CMFB reference (VREF)
       is its own gated divider, apart from the one behind the VOCM pin, and every
       notch bench returns its load to an E-source copy of VOCM
       (``test_gated_dividers`` in tests/test_notch.py reads the netlist).
   * - DR13 No probe can be placed inside the extracted notch
     - In the extracted notch CMO and CMC are one net, and each OTA output is one net
       with its feedback network, so a loops bench on cell notch can break neither loop.
     - high
     - The loops bench runs on cell ota with two instances in the biquad's network and
       Tian's probe at each OTA output and between CMO and CMC.
     - The loops bench and rows dm_pm and dm_pm_unloaded are on cell ota. Their
       schematic items hold at all seven corners (``signoff run``), and
       ``test_stand_in_agrees_with_the_hand_calculation`` in tests/test_loops.py holds
       Tian's figures against a nodal calculation. The layout items are
       ``notch:spec:dm_pm`` and ``notch:spec:dm_pm_unloaded``.
   * - DR14 The OTA's port list has no bias port
     - An OTA fed by the shared bias cell has an eleventh pin that the declared ports
       lack, so LVS fails on pins.
     - high
     - The ota ports gain IBIAS, and the bias cell is listed with a PD and start-up
       bench.
     - signoff/notch.toml lists IBIAS among the ota ports and lists cell bias with
       its bench; ``test_ports_match_the_configuration`` in tests/test_ota.py holds the
       writer to those ports.
   * - DR15 The OTAs cannot lift their outputs from the sleep state
     - With the outputs at 0 V both NMOS pairs are off and the PMOS drivers are off,
       and sinks can only pull down, so without the load the block stays at 0 V.
     - high
     - A pull-up under CM control that works with both pairs off, a CM sense whose
       range reaches 0 V, or a short precharge after the PD edge. The enable rows also
       run without the load.
     - A detector pulls the first stage down while the sensed common mode is below an
       NMOS threshold. The ota bench starts one OTA in OA2's network from the sleep
       state, and rows ota_wake and ota_wake_unloaded hold it within 1 us on the
       schematic at all seven corners (at most 0.100 us, ``signoff run``), with the
       time taken to a common mode within 10 mV of VOCM. The notch's three enable
       rows run without the load as well (t_enable_unloaded,
       t_enable_sleep_unloaded, t_enable_ramp_unloaded), at most 0.771, 0.651 and
       0.726 us at ss_hot on the schematic (``signoff run signoff/notch.toml`` of issue 9).
   * - DR16 THD is held only at ss_cold, but the hot 1.08 V corners are tighter
     - A driver's Vdsat grows about 1.5 times from -40 C to 125 C, so at ss_hot the top
       of the window falls to about 0.67 V and a point kept at ss_cold can put the
       driver into triode at the peak.
     - medium
     - Every trial holds the THD constraints at ss_cold, ss_hot and rhigh_clow_hot,
       and the window is recomputed at the hot corners.
     - Row sat_margin at all seven corners: a first sizing at a VOCM ratio of 0.59
       read -27 mV at ss_hot and rhigh_clow_hot, and the design point at 0.575 reads
       15 and 23 mV there (``signoff run``). The THD bench runs at all seven corners,
       and its worst is at ss_hot: thd -60.4 dB (``signoff run signoff/notch.toml`` of issue 9). The THD constraints of
       each trial wait for the search (``optimiser:search``).

Third review: the OTA's benches and tests
-----------------------------------------

A third review, filed as an issue, read the landed OTA, its benches and tests, and ran
changed copies. It gives nine items and no severity, so the grading below is the
project's, as for the second review.

.. list-table:: Items of the third review
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - TR1 A wrong output common mode and an unreached swing pass
     - With the CMFB's load diodes cut to 6/0.5 um in 2 fingers, the output common
       mode sits 122 mV below VOCM and the saturation block's outputs at +0.098 and
       -0.339 V, yet every OTA row is met at tt.
     - high
     - Row ota_cm_error holds the output common mode within 10 mV of VOCM at every
       corner. The saturation block scales its drive once for the loop's gain error and
       voids the run when an output misses 0.22 V by more than 5 mV. The wake-up time
       runs to a common mode within 10 mV of VOCM, and a run that ends outside fails.
     - tests/cases/cmfb_load_small.patch, applied to a copy by
       ``test_small_cmfb_load_fails_cm_error_and_swing`` in tests/test_ota.py (122.4 mV,
       and the swing check voids the run). ``test_swing_check_at_its_edge`` and
       ``test_wake_band_at_its_edge`` run the deck's own checks 0.1 mV inside and outside
       each band. ota_cm_error reads at most 3.15 mV (ss_hot) on the schematic
       (``signoff run``).
   * - TR2 The CM loops' sign is not checked
     - A CM loop with the wrong DC sign still reads more than 30 degrees of margin on
       the stand-in OTA.
     - medium
     - Each CM loop must have its DC sign, as each DM loop has. OA1's is positive,
       because CA blocks the DC path from its output common mode to its input. OA2's
       is negative on this OTA at every corner: R4 returns 0.44 of its output common
       mode to its input, and the OTA's common-mode gain with the CMFB cut is about
       35 dB, so the cut leaves a positive loop that the CMFB holds. The closed loop is
       stable and conditionally so (doc/ota.md, Common mode). A reversed CMFB flips both.
     - tests/test_loops.py: the stand-in now has OA2's negative sign like the OTA, and
       ``test_reversed_cmfb_voids_the_run`` (both signs flipped, an unstable closed
       loop) and ``test_positive_oa2_cm_loop_voids_the_run`` fail the run. OA2's CM loop
       gain at DC is 34 to 41 dB over the corners on the OTA of issue 16 (``signoff sim``).
   * - TR3 Tests restate the rows' bounds
     - tests/test_bias.py and tests/test_ota.py held figures to bounds that
       ``signoff run`` already judges, and the hand checks were looser than what they
       show.
     - medium
     - Each bound is replaced by a second method: the bias current against a plain
       operating point, the bias cell's own current against its branch currents
       (24.5 against 23.8 uA, held at 5 %), the power-down current from power-up against
       the one after an enable (10 %). The DC gain is held to gm/gds within 0.5 dB and
       the supply current to the mirror ratios within 8 %.
     - ``test_bench_at_tt`` in tests/test_bias.py, and
       ``test_dc_gain_against_the_operating_point`` and
       ``test_supply_current_against_the_mirror_ratios`` in tests/test_ota.py.
   * - TR4 Figures in doc/ota.md that no committed run makes
     - The gm/Id table claimed an inversion that no code did, two bias columns came
       from a script run for the page, and the corner table was typed from logs.
     - medium
     - ``make doc`` writes every table of doc/ota.md (nilnotchkit.blocks.otadoc) from
       one ``signoff sim ... --schematic`` run at the seven corners and one operating
       point at tt, and each table names its run. The two bias columns are gone, and
       the unsourced "about 1.6 mA" in signoff/notch.toml is replaced by its derivation.
     - tests/test_otadoc.py (the parser, the marker rewrite and the tables), and
       ``gm_id_at_density`` in tests/test_gmid.py.
   * - TR5 The kit reader turns an unread value into zero
     - ``tc2rc=tc2rc_rppd`` read as 0, and ``tc1=170e-6*1.1`` as 170e-6.
     - medium
     - A default stands only for a key that is absent. A value is accepted only as a
       whole number before whitespace, a bracket or the line's end, for the width
       offset as well.
     - ``test_expression_for_a_number``, ``test_expression_for_the_width_offset``,
       ``test_absent_key_takes_the_default`` and
       ``test_number_before_a_bracket_or_the_line_end`` in tests/test_passives.py.
   * - TR6 Copied figures in tests
     - An rppd unit's capacitance, the unit size, the weak-inversion slope and C1's
       count were typed into tests.
     - medium
     - Each is computed where it is used: the capacitance by a short ngspice AC run of
       one unit, the unit size from design/primitives.toml, the slope from two operating
       points of the bias diodes at the current they carry (n = 1.36), the count from
       the engine.
     - tests/test_loops.py, tests/test_bias.py and tests/test_passives.py.
   * - TR7 signoff/pending holds rows that are not true
     - A bare ``miss:*`` row named no case, check:guardring claimed the pairs' rings
       were untested, and idd_budget's reason did not say what it waits for.
     - medium
     - The bare row is gone (a ``miss:NAME`` row is added with each kept miss), the
       guard-ring row names the cap arrays, and idd_budget waits for the search's
       design point.
     - ``signoff run`` compares signoff/pending with its locked copy.
   * - TR8 Parallel ``signoff sim`` runs shared one folder
     - Two runs of one bench at once lost results.
     - medium
     - Each run gets its own ``--out`` folder, and ``make doc`` runs its corners in one
       ``signoff sim`` with ``-j``. No file of the project said that corners must run
       one after another.
     - nilnotchkit.blocks.otadoc.
   * - TR9 Power-down draws through the input pair and the CMFB
     - With the inputs at the common mode, the landed switches pulled both tails to
       VSS under drains pulled to VDD: 405 uA per OTA at tt, and 130 uA with the inputs
       at 0 V through the CMFB's reference side.
     - high
     - The tail pull-downs are removed, so both tails float behind mirrors that the
       bias line turns off. Row ota_ipd holds one OTA's power-down current, the larger
       of the inputs at 0.575 VDD and at 0 V, at 0.1 uA at tt. The notch's powerdown
       bench holds one copy's inputs at the enabled common mode on their own driver,
       beside the copies whose inputs follow VOCM to 0 V.
     - tests/cases/pd_tails_pulled_down.patch, applied to a copy by
       ``test_landed_power_down_switches_fail_ipd`` in tests/test_ota.py.
       ota_ipd reads 0.021 uA at tt on the schematic (``signoff run``), and every wake
       row still holds.

Findings while building the notch benches
-----------------------------------------

These came up while the notch schematic and its six benches were built and run (issue 9).
The severity follows the grading of the tables above.

.. list-table:: Findings of the notch benches
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - NB1 A slow VDD ramp settles the block before the time starts
     - With VDD ramping over 1 us and PD falling at its end, the ff_cold copies had
       settled before the ramp ended, so a time counted from there was not positive
       and the run was voided.
     - medium
     - The ramp lasts 0.2 us (0.8 to 1.0 us) and PD falls at its end. A ramp the
       block outruns is a weaker case, not a harder one, so the shorter ramp keeps
       the row's meaning.
     - ``test_time_not_positive_voids`` in tests/test_enable.py; t_enable_ramp reads
       at most 0.707 us at ss_hot on the schematic (``signoff run
       signoff/notch.toml`` of issue 9).
   * - NB2 ngspice's integrated total noise turns nan
     - On a linear sweep of 1000 points, onoise_total sums each source's own
       integral, and that of a CMFB device's residue overflows where it crosses
       ngspice's 1e-38 floor, so dr_db would read nan.
     - high
     - The noise bench integrates the total output spectrum itself, with a power-law
       rule between points, and voids a power that is not finite and positive.
     - ``test_integration_against_4ktr`` and
       ``test_power_check_refuses_what_is_not_a_power`` in tests/test_noisebench.py.
   * - NB3 The noise share block names schematic devices
     - The last block of benches/noise.sp sums each OTA's noise from device names
       such as xdut.xoa1.xm1, which the extracted netlist renames, so the bench
       would void an extracted run.
     - medium
     - The block must be cut or renamed when the notch is extracted; the shares are
       printed figures that no row reads.
     - Open with ``views:extracted`` in signoff/pending.
   * - NB4 The OTAs lower the notch below the drawn zeros
     - The OTAs' finite gain-bandwidth puts the notch about 3 % below the zeros of
       the drawn elements at tt (9.57 against 9.88 MHz), and the corners add the
       rest: 7.82 MHz at ss_hot, 0.32 MHz inside the f_notch stretch row.
     - medium
     - None yet: f_notch gates nothing, and the depth window of 5 to 20 MHz holds the
       notch at every corner. The optimiser's search (Step 2, part (c)) sees the
       measured notch.
     - ``test_notch_frequency_against_the_drawn_zeros`` in tests/test_notch.py
       holds the measured notch within 5 % of the drawn zeros at tt.
   * - NB5 The power-down current at the cold corners is an upper estimate
     - The powerdown bench averages from 8 to 10 us. In runs of it at ss_cold and
       ff_cold while it was built, the current was still falling from the enabled
       state there, so a cold figure reads high.
     - low
     - The row ipd is bound at tt only, where the current has settled, and the
       hot corners of ipd_hot are printed; the bench is not run at the cold corners.
     - ``test_power_down_current_against_an_operating_point`` in tests/test_supply.py
       holds the tt figures within 2 % of an operating point with PD high.
   * - NB6 The power-down figures leave out the inputs' current
     - An input held at VOCM in power-down sinks over R1 + R2 into the pulled-down
       outputs.
     - low
     - doc/notch.md says so in its ports table and power-down section.
     - None; documents only.

Third round of the design review, and the OTA's noise revision
--------------------------------------------------------------

The third round of the design review read the plan after the Budgets gained the measured
noise split, the class-AB output stage and the bias amplifier's slope. Its finding DR20 is
taken up with the OTA's noise revision (issue 16); DR17, DR18, DR19 and DR21 belong to the
class-AB stage and the search. DR17 and DR19 are taken up with the class-AB output stage
in the section of that name below; DR18 and DR21 wait for the search. The items ON1 to ON7 came up while
the OTA was resized for noise. The severity follows the grading of the tables above.

.. list-table:: DR20 and the findings of the OTA's noise revision
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR20 The noise budget mixes two bands and misses the worst corner
     - The first OTA's figures integrated to 3.69 MHz at every corner, but ff_hot's own
       edge lies near 4.2 to 4.6 MHz, so its DR read about 1 dB better than on its own
       band.
     - medium
     - Every DR figure integrates from 1 kHz to the -3 dB edge that the noise bench
       measures at its corner, and the first OTA's figures are quoted again on the noise
       bench at all seven corners.
     - The table of the first OTA in doc/ota.md, Noise: 67.52 dB at ff_hot on a 4.21 MHz
       edge. Row dr_design holds 68 dB at every corner; the design of issue 16 reads
       68.71 dB at ff_hot (``signoff sim signoff/notch.toml noise --schematic``).
   * - ON1 ngspice's total of an OSDI device is not the sum of its sources
     - In the noise summary of the first OTA at ss_hot, the per-device totals of the kit's
       PSP and r3_cmc devices add up to 1.62 times the output noise, while their sources
       add up to 100.00 %.
     - high
     - The share script sums each device's sources and counts a device total only where
       an instance lists no source. It fails a run whose devices miss the bench's own
       integral by more than 5 %.
     - ``test_devices_add_up_to_the_bench_total`` (99.99 % at tt on the schematic) and
       ``test_sources_add_up_and_device_totals_are_left_out`` in tests/test_noiseshare.py.
   * - ON2 A load of higher output resistance turns OA1's CM loop positive
     - With the CMFB cut, the OTA's output common mode follows its input common mode with
       29 to 37 dB, and about 1.6 to 1.9 % of OA1's output common mode comes back to its
       input. Loads degenerated by 4 kOhm raised that gain by about 5 dB: OA1's CM loop
       changed sign at six corners, and with L = 4 um tails a second operating point with
       both outputs near VDD appeared at ss_hot, ss_cold and rhigh_clow_hot.
     - high
     - The loads are sized for flicker noise at the first OTA's common-mode gain (at most
       36.5 dB at ss_cold, against 36.3 dB before), and the tails move to L = 4 um. The
       product stays close to one, so it is open for the class-AB revision and the search.
     - The loops bench's sign check at all seven corners (OA1's CM loop gain 57 to 69 dB,
       ``signoff sim``). The product itself is measured by the cmnet bench (issue 29):
       OA1's CM loop through the network with its CMFB cut reads T = -0.59 at ss_cold,
       4.55 dB below unity and the least over the whole corner product, not the 0.9 of
       the estimate; row cmnet_margin holds 3 dB, and a first-stage tail at L = 0.5 um
       (tests/cases/ota_tail_short.patch) fails it at ss_cold. doc/ota.md, Common mode,
       prints the seven corners and the four skewed ones.
   * - ON3 The wider input pair moves OA1's DM crossover to 444 MHz
     - With the input pair at 16 fingers a side, OA1's DM loop gain at ss_cold crossed at
       444 MHz with 43.5 degrees of margin, because gm1 times the nulling resistor lifts
       the gain above the second stage's pole.
     - high
     - The nulling resistor drops from three rppd units to two.
     - Row dm_pm: at least 70.9 degrees (ff_cold) on the schematic (``signoff sim``).
   * - ON4 A CMFB pair at another current density than the input pair offsets the common mode
     - With the input pair widened and pair_cmfb left at 8 fingers a side, the two tails
       sat at different Vds and the output common mode moved 3.9 to 7.9 mV off VOCM, past
       the saturation block's 5 mV.
     - medium
     - pair_cmfb is widened to 16 fingers a side with the input pair, and the sense
       capacitors go from two units to four for the CM margin.
     - Row ota_cm_error at most 2.18 mV (ss_cold) and cmfb_pm at least 56.0 degrees
       (ff_hot) on the schematic (``signoff sim``).
   * - ON5 The L = 4 um tails carry more than their W/L ratio
     - From the L = 2 um diode, the L = 4 um tail carries 1.176 times its W/L ratio at tt,
       so a hand value from W/L alone lies 10 % below the supply current.
     - low
     - The tails are drawn at 72/4 and 36/4 um, about 106 and 53 uA at tt.
     - ``test_supply_current_against_the_mirror_ratios`` in tests/test_ota.py reads the
       factor off the tail and holds it between 0.95 and 1.25.
   * - ON6 The DC break of OA1's CM loop drops the loads' gates
     - With the larger loads, the second method's break left CMO without 489 fF of gate
       capacitance and read 77.5 degrees against Tian's 65.2.
     - medium
     - The break puts a capacitor equal to the loads' gate capacitance at the operating
       point on CMO.
     - ``test_cm_margin_against_a_dc_break`` in tests/test_ota.py: 66.9 against 65.2
       degrees, held within 5 degrees.
   * - ON7 The thd bench's operating point needs ngspice's transient fallback
     - In the clean-clone CI of issue 16, the thd bench at tt (six copies of the notch)
       and the notch bench's sample 23 found their operating point only after gmin and
       source stepping failed, by ngspice's transient op, and signoff notes that a node
       may float or be unsettled. The first OTA and bias cell converged by gmin stepping
       in the same bench at tt.
     - low
     - None yet. Each such run still meets its rows, and a dead bias cell voids the thd
       run through its fundamental check. Which of the two cells' changes makes the
       stepping fail has not been run down. Probes during DR28, on one copy of the notch
       at ss_cold with the single-device capacitors, read: plain Newton fails and gmin
       stepping fails with or without the wake devices, with the bias cell replaced by
       ideal 10 uA sources and with every rppd replaced by an ideal resistor, and source
       stepping then converges on some copies and not on others of the same DC circuit.
       No single floating node was found. The singular-matrix warnings that name rppd
       internal nodes appear during the stepping and are not the cause. A further probe
       after the cmnet bench (ON2): with both tails drawn at L = 8 um, which lowers the
       first stage's common-mode gain, one copy at ss_cold converged by gmin stepping
       where the drawn one needed the transient op, and at L = 2 um it got worse; but
       the six-copy enable deck at L = 8 um still fell to the transient op at ss_cold
       and ff_cold, so the positive common-mode loop through the network is not shown
       to be the cause either.
     - Open (issue 29). In the clean-clone CI of a738cfa the enable deck at tt, ss_cold,
       ff_cold and rlow_chigh_cold and the noise and notch decks at ss_cold reach their
       operating point by the transient op, and the enable deck's DC-gain check holds
       that point. At tt that is since the mend of ST1, and it more than doubles the
       enable deck's time there (README, Run times). No test holds the transient op's
       absence yet.

Findings on the bias cell's offset
----------------------------------

These came up when the bias cell's error amplifier was measured against its share of the
bias current's error (issue 16). The severity follows the grading of the tables above.

.. list-table:: Findings on the bias cell's offset
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - BC1 The pair_bias bound assumed the wrong slope
     - The derivation beside pair_bias's offset rows took the offset to appear across
       about 0.2 V, that is 0.5 % of IBIAS per mV. A source in series with MA1's gate
       in a copy of the netlist measured 1.34 % per mV at tt and 1.55 % per mV at
       ff_hot, because the offset adds to the PTAT drop across R2, so the 3.3 mV bound
       allowed a 3-sigma error of about 15 %.
     - medium
     - The derivation uses the measured slope of the resized cell (1.39 % per mV at
       ff_hot) and gives the pair 1.2 % of the 1.67 % sigma budget. The bounds are
       0.86 mV for the sigma and 86 uV for the systematic offset.
     - Rows bias_offset_sigma and bias_offset_sys of signoff/primitives.toml.
       ``signoff run signoff/primitives.toml`` ends SIGNOFF PASS with 0.63 mV over 30
       samples and 1.9 uV on the extracted pair.
   * - BC2 IBIAS spreads 3.4 % over mismatch
     - Over 30 samples sigma/mean of IBIAS was 3.43 % at tt and 3.87 % at ff_hot. The
       pair gave 2.45 % of it at tt, and the load, the core diodes and the core mirror
       about 0.8 to 1.0 % each. No row held the spread.
     - medium
     - Diode ratio 16, pair_bias at 8 fingers of 5.0/2.0 um, a larger load, mirrors at
       L = 4 um and larger diodes. Row bias_current_spread holds sigma/mean within
       1.67 % at tt and ff_hot.
     - Row bias_current_spread reads 1.24 % at tt and 1.53 % at ff_hot (``signoff sim
       signoff/notch.toml bias --schematic``). The planted fault bias_amp_quarter
       (tests/faults/bias_amp_quarter.patch) raises it to 2.02 and 2.64 %, and the
       faults check must catch it.
   * - BC3 The amplifier leaves up to 2 mV of offset
     - Without mismatch LEFT - RIGHT reached -2.07 mV at ff_hot and 1.93 mV at ss_cold.
       The injector MU4 leaked into GATE at ff_hot (1.6 mV of it), and the pair's
       drain-induced barrier lowering in weak inversion turned the difference between
       GATE and MIRROR into offset at the other corners.
     - medium
     - A cascode on each pair half with its gate on MIRROR, a load sized so that
       GATE and MIRROR lie close, and two stacked injectors of 0.5/1.0 um. The bias
       bench prints the offset, and row bias_amp_offset holds it within 0.5 mV.
     - Row bias_amp_offset reads at most 0.26 mV (ff_hot) at the seven corners.
       ``test_bench_offset_on_either_side_of_the_row`` and
       ``test_bench_without_branch_nodes`` in tests/test_bias.py check the printed
       figure on a stand-in cell.

Class-AB output stage
---------------------

DR17 and DR19 of the third round belong to the class-AB output stage, which the design
point now names. The items CA1 to CA4 came up while it was built and measured beside the
class-A stage. The severity follows the grading of the tables above.

.. list-table:: DR17, DR19 and the findings of the class-AB output stage
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR17 A class-AB sink carries no DC, so a full-scale DC input clips unseen
     - With the class-AB sinks cut to a quarter (about 27 uA each), OA2's PD-low output
       at the enable bench's full-scale DC input reads -0.320 V against -0.393 V from
       the input times the 10 Hz gain at zero input, and the settling measure takes
       the clipped value as final.
     - high
     - Each class-AB sink idles at least 1.25 times its full-scale DC current at every
       corner (sink 42/2 um, 10.5 times the IBIAS diode). The enable run takes each
       copy's 10 Hz gain with its input at zero, as the notch bench does, and fails
       when a PD-low output is more than 1 % off the input times that gain.
     - ``test_quarter_sinks_void_the_dc_gain_check`` in tests/test_enable.py (the patch
       tests/cases/classab_sink_quarter.patch); ``test_settled_output_against_the_dc_gain``
       on a stand-in. The idle against the full-scale DC current at each corner is the
       supply table of doc/ota.md, Output stage (``make compare``).
   * - DR19 The coupling capacitors sleep charged, and a discharged start passes
     - Without the hold switches, the ota bench's unloaded wake from the sleep state
       takes 1.90 us at tt (2.01 us on the study's design point) against the 1 us of row
       ota_wake_unloaded, while the same start with the capacitors discharged takes
       0.11 us.
     - high
     - A transmission gate across each bias rppd (RK) holds the sink gate at the IBIAS
       diode in power-down, through a VDD ramp and for about 0.9 us after the PD edge,
       timed by a capacitor (CH) that a small mirror of IBIAS discharges. The ota bench
       starts two copies with the capacitors charged as sleep leaves them and two with
       them discharged (rows ota_wake_discharged and ota_wake_discharged_unloaded). The
       enable bench ends with the supply current within 5 % of the PD-low operating
       point's.
     - ``test_coupling_capacitor_left_charged_fails_a_wake_row`` in tests/test_ota.py (the
       patch tests/cases/classab_no_hold.patch);
       ``test_end_current_against_the_operating_point`` in tests/test_enable.py.
   * - CA1 Under uic a cap_cmim takes its charge from an inner node
     - The kit's cap_cmim puts 55 mOhm between its PLUS pin and the capacitor, and
       under uic the inner node starts at 0 V whatever the pin's .ic says. The ota
       bench's discharged wake copies first read the same times as the charged ones to
       seven digits.
     - high
     - The discharged copies set the inner node of every coupling capacitor unit, by its
       schematic instance name, as well as the sink gates. An extracted netlist renames
       those nodes, so the extracted bench of Step 4 needs another form of the start.
     - ``test_sleep_state_sets_the_coupling_capacitors`` in tests/test_ota.py; the
       discharged copies read 0.075 us against the charged ones' 0.36 us at tt with the
       hold switches (class_ab run of ``make compare``), and 0.11 against 1.90 us
       without them.
   * - CA2 A slow HOLD edge lets go of the sink gates too early
     - In the first hold circuit, HOLD fell with the timer capacitor's slow ramp, so the
       switches opened while OA2's first stage was still settling; the sink gate was
       left 27 mV low and the sinks cut off until RK and CK recovered. t_enable read
       1.93 us at tt against 2 us.
     - high
     - Two inverters square the timer's edge, and CH is 20 cap_cmim units, which holds
       the gates for about 0.9 us at tt. t_enable reads 0.86 us at tt.
     - Rows t_enable, t_enable_sleep and t_enable_ramp with and without the load at the
       seven corners (doc/ota.md, Output stage, from ``make compare``).
   * - CA3 The sinks' idle fell short of 1.25 times the full-scale DC current at ss_cold
     - With the sinks at 40/2 um the idle in the notch at ss_cold, where IBIAS is lowest
       (8.91 uA), came to 1.23 times the full-scale DC current of 76.8 uA.
     - medium
     - The sinks are drawn at 42/2 um. Row bias_current's lower bound, derived from the
       sinks' idle, is 8.7 uA.
     - The supply table of doc/ota.md, Output stage, and row bias_current at the seven
       corners (``make compare``).
   * - CA4 Without its coupling capacitor the stage is class A at half the floor
     - With CK left out, each sink idles at its mirror current, below twice OA2's peak
       load current. On the study's design point at ss_hot (1.08 V) THD at 1 MHz
       reads -50.1 dB, and -49.4 dB with the input common mode 50 mV high, against the
       -50 dB of rows thd and thd_cm_high. No ota, loops or enable row at tt shows it,
       and only row thd_cm_high misses, by 0.6 dB.
     - medium
     - None needed in the design; the case is kept so that the THD rows stay the ones
       that hold the coupling.
     - ``test_coupling_capacitor_left_out_fails_the_thd_row`` in tests/test_ota.py (the
       patch tests/cases/classab_no_couple.patch).
   * - ST1 Wake-up overstresses lv devices
     - PD falling after sleep: 1.74 V drain-source at rlow_chigh_cold.
     - high
     - Tail-fed wake sinks; pull-ups released once IBIAS is up; rppd-slowed PD at WK and
       SENSE.
     - Rows stress_ds, stress_gate and _hv forms.

The search of Step 2, part (c)
------------------------------

The Optuna study of issue 18 (nilnotchkit/optimise.py, ``make optimise``) takes up the
findings of the first and third rounds that belong to the search. Its figures come from
the study of ``make optimise JOBS=8`` on this machine, whose record doc/optimise.md is
written from: 40 trials in 76 minutes, 11 of them meeting every constraint, 4 failed
runs, and kept trial 32 at 0.8637 mA at the worst corner against the hand-sized point's
0.8886 mA. signoff sim of every notch, ota, loops and bias bench on the kept point, the
runs of ``make doc`` in build/runs/doc, is the second simulation of the study's figures:
it gives the same numbers to the printed digits, among them idd 0.8637298 mA at
rlow_chigh_cold, DR 68.31344 dB at ff_hot, passband 0.6770462 dB at rhigh_clow_hot,
cmfb_pm 50.5858 degrees at ff_cold, and THD -66.2649 (thd) and -66.1109 dB (thd_cm_high)
at rhigh_clow_hot from the study's cut thd deck against -66.26485 and -66.11092 dB from
the whole one. Every binding row's schematic item is met at the seven corners there. The
items OS1 to OS7 came up while the study was built and run. The severity
follows the grading of the tables above.

.. list-table:: The search's findings
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR2 The optimiser holds only small-signal rows
     - A search that holds DR and depth alone drives the second stages to their lower
       bound, and the kept point distorts.
     - high
     - Every trial holds THD at 1 MHz, 3 MHz and at 1 MHz with the input common mode
       50 mV either side of VOCM (at most -53 dB), the DM and CM phase margins with the
       load and without it (at least 50 degrees), and the output stage's idle rule.
     - ``test_each_constraint_just_past_its_bound`` in tests/test_optimise.py, a case
       either side of each bound. In the study, 25 trials miss a constraint; the kept
       trial's THD reads -66.1 dB at worst, its least phase margin 50.6 degrees (CM, at
       ff_cold).
   * - DR5 The kept point sits on the DR boundary of another netlist
     - Continuous y1 and y2 on a schematic lose some tenths of a dB once drawn in whole
       units and laid out.
     - high
     - Each trial writes its design point and draws whole rppd and cap_cmim units with
       the writers of ``make gds``, and holds DR at 67.5 dB and depth at 30 dB. The
       extracted re-run of the kept point waits for the layouts (``views:extracted``).
     - ``test_the_point_s_impedance_factors_reach_the_drawn_values`` in
       tests/test_loops.py; ``test_a_trial_point_changes_only_what_the_knobs_set`` in
       tests/test_optimise.py. The kept trial reads DR 68.31 dB and depth 35.5 dB at
       ff_hot.
   * - DR9 A failed candidate stops or fools the optimiser
     - A run that does not converge, or a loop with the wrong sign, still gives figures
       that could be read as a cheap point.
     - medium
     - A trial with a failed run is told to Optuna as failed with its reason, counted
       and listed in doc/optimise.md, and never scored or kept. The notch bench voids a
       DC gain that does not invert, the loops bench a loop gain of the wrong DC sign,
       and every trial holds the DC gain within 1 dB of 20 log10(R2/R1) of its drawn
       values.
     - ``test_a_failed_run_is_told_as_failed_and_never_kept`` and
       ``test_a_missing_or_garbled_figure_is_an_error`` in tests/test_optimise.py. In the
       study, 4 trials failed, each in the loops run at ff_hot, where OA2's CM loop gain
       read the wrong DC sign; all four have sinks of 5 or 6 fingers.
   * - DR10 The search and the full benches do not fit CI
     - 40 trials of about 38 runs each take 76 minutes on 8 cores, outside CI's budget.
     - high
     - ``make optimise`` runs outside CI; design/notch.toml names the study in its first
       lines and closes with the kept trial's figures at tt. CI runs the committed
       point's loops, notch, noise, supply and sink decks at tt once in a fresh process
       and compares every figure within 0.01 %.
     - ``test_the_committed_point_at_tt_gives_the_study_s_figures`` and
       ``test_the_committed_point_is_the_hand_point_with_the_kept_values`` in
       tests/test_optimise.py; the study's minutes are in doc/optimise.md.
   * - DR11 A low-current design hides the mirror fault
     - The mirror fault adds three times the sinks' idle, which a low design point can
       keep under 2 mA.
     - medium
     - Row idd_budget is 1.25 times the kept point's worst corner, 1.080 mA. The study
       runs the fault (each sink four times as wide, as tests/faults/ota_mirror_4x.patch
       plants it) on the kept point's supply bench and prints what it adds.
     - doc/optimise.md: the fault adds 1.21 to 1.45 mA, to 1.94 to 2.32 mA; past 2 mA at
       six corners (ss_cold reads 1.935 mA) and past 1.080 mA at all seven. The faults
       ota_mirror_4x and ota_mirror_4x_budget of ``signoff run``.
   * - DR16 THD is held only at ss_cold
     - The hot 1.08 V corners have the narrower window.
     - medium
     - Every trial holds the THD constraints at ss_cold, ss_hot and rhigh_clow_hot.
     - ``test_thd_is_held_only_at_the_three_slow_corners`` in tests/test_optimise.py.
   * - DR18 The class-A floor rejects every class-AB trial
     - Twice the peak load current lifts a class-AB idle back to class-A values.
     - high
     - The idle rule reads the stage that the design point names: class AB, the least of
       the four sinks' idle at each corner at least 1.25 times the full-scale DC current
       of OA2 (0.2 V over the load and the corner's R2 and R4); class A, twice the peak
       load current.
     - ``test_the_idle_rule_just_past_its_bound`` in tests/test_optimise.py. The kept
       trial's least share is 1.40 at ss_cold.
   * - DR20 The noise budget mixes two bands
     - A DR figure on a fixed band misses the ff corners by about 1 dB.
     - medium
     - The study's DR is the noise bench's, integrated to each corner's own -3 dB edge.
     - doc/optimise.md, DR at one point by hand: the kept trial's 68.31 dB at ff_hot
       against 68.34 dB from the engine's resistor-only noise of the kept values and the
       OTAs' noise of the hand-sized trial.
   * - DR21 The search does not hold row passband
     - A cut first-stage tail keeps depth and DC gain but loses the passband.
     - medium
     - Every trial holds the passband at most 0.7 dB at every corner.
     - ``test_each_constraint_just_past_its_bound`` (passband). Passband is the
       constraint that the most trials miss (19 of 36 complete trials), and the kept
       trial reads 0.677 dB at rhigh_clow_hot.
   * - OS1 The CMFB loads did not follow the CMFB tail
     - A CMFB tail searched alone leaves the CMFB load diodes at the hand-sized width,
       so the first-stage loads carry another current density than the diodes, and
       the output common mode moves off VOCM.
     - medium
     - The CMFB load diode is drawn at the first-stage load times cmfb_tail / tail, in
       about 4 um fingers, so the mirror stays balanced.
     - ``test_a_trial_point_changes_only_what_the_knobs_set`` in tests/test_optimise.py
       (18.46 um for 5 of 13 fingers). The kept point's row ota_cm_error at seven corners
       (``make doc``).
   * - OS2 Two workers of a shared study with one seed draw the same trials
     - TPE draws its start-up trials from the seed alone, so two processes that join one
       study with the same seed ask the same points.
     - low
     - Each worker of a shared study takes its own ``--seed``; the journal study of
       ``make optimise`` runs in one process, which asks in batches.
     - ``test_two_workers_share_one_study_through_postgresql`` (seeds 11 and 12).
   * - OS3 The thd bench's spare cases cost the study three sevenths of its THD time
     - The thd bench runs seven copies of the block; the constraints read four.
     - low
     - The study runs the bench without the copies at 1.2 and 1.4 times full scale, cut
       by nilnotchkit.optimise.thd_cases, which refuses a deck whose spare cases it
       cannot find.
     - ``test_the_thd_deck_loses_only_its_spare_cases``; at ss_hot on the hand-sized
       point the cut deck's four figures equal the whole deck's within 0.0001 dB.
   * - OS5 A test's ss_hot deck ran at 1.2 V
     - The CA4 case put the corner's ``.param vdd=1.08`` before the thd bench, whose own
       default ``.param vdd = 1.2`` came after it, and ngspice takes the last: the case
       ran ss_hot's models and temperature at 1.2 V, and its figures (-49.3 and -48.6 dB
       on the hand-sized point) were not ss_hot's.
     - medium
     - The case builds its deck with nilnotchkit.optimise.deck, which puts the corner's
       supply last, as signoff does, and asserts it. The study's decks are built the
       same way.
     - ``test_coupling_capacitor_left_out_fails_the_thd_row`` and
       ``test_a_bench_deck_takes_the_corner_s_supply_last`` in tests/test_optimise.py.
   * - OS6 y1 moves CA alone near 1, and C1 is drawn 6.65 % short
     - R1 and R2 are drawn in an even count of 500 Ohm units (two halves), a step of
       1 kOhm or 10 % at 10 kOhm. At y1 = 1.05 both stay at 20 units, 5.04 % above the
       engine's 9.524 kOhm, while CA follows y1 to 134 units; at y2 = 0.75, C1 is 7 units
       of about 50 fF, 6.65 % below the engine's 0.3775 pF. The DC gain stays exact, but
       the response moves: the kept trial's passband reads 0.677 dB at rhigh_clow_hot
       against 0.415 dB on the hand-sized point.
     - medium
     - None in the design yet: every trial is judged on its drawn values, so the
       constraints hold them (DR5). A finer unit for R1, R2 and C1, or a grid of y1 and y2
       that follows the units, belongs to the primitives of Step 3 (the rppd segment
       array, ``cells:resarray``) and a later study.
     - The element table of doc/notch.md (``make doc``); ``test_the_point_s_impedance_factors_reach_the_drawn_values``
       in tests/test_loops.py holds each count within one unit of the engine's.
   * - OS7 On the study's design point, row thd_peak no longer catches a halved CA
     - The study's y2 of 0.75 raises R4 and lowers OA2's load, so with CA halved the
       3 MHz THD reads -50.56 dB at ss_hot, its worst corner, 0.56 dB inside the -50 dB of
       row thd_peak (-48.9 dB on the hand-sized point), and the 1 MHz rows read -66.2 dB.
       The fault entries ca_halved_thd and ca_halved_thd_1mhz are not caught.
     - medium
     - The design is not made to distort more. The fault gains an entry on row passband,
       ca_halved_passband: with CA halved f0 and Q rise by the square root of two and
       the response lies 3.2 to 3.6 dB from the required H(s) against the row's 1 dB at
       six corners. At ff_hot the notch leaves the window and the bench voids the run
       (DR1), which signoff counts as an error and not as a fail, so that entry is not
       caught either. The entries were listed as misses in signoff/pending, and a test
       stands in for the passband entry. The CI budget repair (DR22, below) keeps one
       entry for each planted fault and a second only where DR6 or DR11 asks for it, so
       ca_halved_passband is no longer run; ``notch:faults:ca_halved_thd`` and
       ``notch:faults:ca_halved_thd_1mhz`` stay listed.
     - ``test_halved_ca_fails_the_passband_row`` in tests/test_notch.py (3.39 dB at tt).
       Runs of the notch and thd benches at the seven corners on a copy with
       tests/faults/ca_halved_thd.patch applied, with the study's decks
       (nilnotchkit.optimise.deck); the faults check of the clean-clone CI of 07294a9
       (``signoff run signoff/notch.toml``), where all three entries failed.
   * - OS4 The kept point sits on two bounds
     - The kept trial reads passband 0.677 dB against 0.7 and a CM phase margin of
       50.6 degrees against 50 on the schematic; the layout's parasitics may take
       either past its row.
     - medium
     - None yet: the margins are the study's, and the extracted re-run of the kept
       point waits for the layouts, as DR5 asks.
     - Open with ``views:extracted`` in signoff/pending.

The CI budget before the layouts
-------------------------------

The fourth and fifth rounds of the design review read the plan's CI time table against
the machine's own spread, and the THD rows against the fault of a halved CA, before any
block is laid out. Their findings DR22 and DR27 to DR31 are taken up here. A figure in
this table names the run that made it.

.. list-table:: The CI budget's findings
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR22 The CI time table does not hold once the notch is extracted
     - The measured column summed to 38.7 minutes against a stated 34.6, six fault
       entries were planned where the specification needs more, and each fault entry
       that patches the design point reran the thd deck of seven notches at seven
       corners (7.3 minutes on the schematic).
     - high
     - One notch, one tone and one amplitude a thd deck (nilnotchkit.blocks.thdbench),
       so that a fault entry runs only the case its row reads. Short forms of the thd,
       enable and notch decks, chosen by signoff's [vars] entry bench_form, whose
       default CI runs. One fault entry for each planted fault, and a second only where
       DR6 or DR11 asks for it. The extraction minutes of each planted copy are measured
       with the OTA's layout.
     - ``test_thd_short_form_against_the_long_form`` (thd and thd_3mhz),
       ``test_enable_short_form_against_the_long_form``,
       ``test_notch_short_form_against_the_long_form`` and the three planted cases
       ``test_thd_with_no_settling_fails_the_comparison``,
       ``test_enable_window_ending_too_early_fails_the_comparison``,
       ``test_notch_sweep_too_sparse_fails_the_comparison`` in tests/test_forms.py. The
       run times in the README. The extraction part stays open with ``blocks:ota`` and
       ``views:extracted``.
   * - DR27 The swing-ratio rule picks a tone that the designed notch filters away
     - Toward the notch the halved-over-designed output ratio grows without bound, so a
       tone chosen by that ratio has a designed fundamental of 4 to 58 mV, below the thd
       decks' 0.1 V floor, and both the designed notch's row and the fault's void.
     - high
     - Row thd_edge is set by the band, not by the fault: THD at most -50 dB for a
       full-scale 3.5 MHz sine, the upper end at tt of the band that row dr integrates
       (the notch bench reads its -3 dB edge at 3.53 MHz), in its own deck, thd_3p5mhz.
       No amplitude above full scale is used. Fault entry ca_halved_thd names it; the
       entries on thd_peak and thd stay as listed misses.
     - ``signoff sim signoff/notch.toml thd_3p5mhz --schematic`` at the seven corners:
       -71.57 dB at ff_hot, the worst, with fundamentals of 0.18 to 0.39 V; on a copy with
       tests/faults/ca_halved_thd.patch applied, -48.44 dB at rhigh_clow_hot (short form;
       -48.42 dB long), the only corner past the limit, and -55.99 dB at ss_hot.
       ``test_halved_ca_is_caught_by_thd_edge_on_both_forms`` in tests/test_forms.py, and
       the faults check of ``signoff run signoff/notch.toml``.
   * - DR28 The notch holds 772 MIM units, and the faults budget no extraction
     - The built netlist held 432 cap_cmim units in the biquad (CA 134, CB 75, C1 7 a
       side), 168 in each OTA and 4 in the bias cell. At signoff's 2 to 3 minutes for
       256 units one extraction of the notch takes 6 to 9 minutes, and each fault entry
       that patches the design point extracts it again.
     - high
     - The OTA's and the bias cell's capacitors are each one cap_cmim device of the
       value that the design point's count of small units gives. CA and CB share the
       largest square unit that keeps both within the engine's quantisation tolerance of
       0.5 % (16.7 um, 16 and 9 units a side), and C1 takes its own (9.1 um, 3 units),
       which also draws C1 within 0.5 % where OS6 found it 6.65 % short. The notch holds
       71 cap_cmim devices. The committed point's [study] figures at tt were requoted
       from a fresh run, and the design point's header names that edit. The change adds
       no DC path but moves ngspice's solver: the enable deck's operating point at
       ss_cold, ff_cold and rlow_chigh_cold is then found only by ngspice's transient op,
       which starts from the sources' values at 0 s. The deck's PD and ramp waves now hold
       their dc values until the control block sets the transient's waves just before
       tran, so that operating point is the PD-low state, and the deck's DC-gain check
       (DR17) holds it at all seven corners. The noise bench's device summary at ff_cold
       read -nan for a CMFB device of OA2, whose differential share is only rounding:
       ngspice's power-law integral overflows on the narrow top steps of a linear grid.
       The summary now sweeps 20 points a decade ending at the edge. C1 at its engine
       value lowers f_notch at tt from 9.90 to 9.57 MHz, the 3.4 % that its shortfall
       had raised it, and the stretch row f_notch reads 7.83 to 11.79 MHz.
     - doc/scaling.md (``make doc``) prints the units, the counts, the quantised values
       and the notch's cap_cmim count. In tests/test_passives.py,
       ``test_capacitor_tolerance_at_its_edge``,
       ``test_a_unit_too_large_for_ca_is_refused_by_name`` (22.4 um leaves CA 0.73 %
       long), ``test_the_committed_units_are_the_engine_s_largest_at_the_design_point``
       and ``test_a_lumped_capacitor_holds_its_count_of_small_units``. Every row on the
       schematic at the seven corners and depth_mc over 30 samples, before and after, in
       doc/notch.md, Fewer MIM units: all 36 schematic items met in both runs.
       ``test_waves_hold_the_operating_point_until_the_transient`` and
       ``test_altered_waves_drive_the_transient`` in tests/test_enable.py;
       ``test_share_summary_integrates_rn_to_the_edge`` in tests/test_noisebench.py
       (the summary against 4kTR on the RC stand-in, within 0.2 %; ngspice's decade grid
       from 1 kHz reads 0.8 % short there and fails it). ON7 stays open: three enable
       runs still reach their operating point by the transient op.
   * - DR29 A 10 % margin is smaller than the machine's own spread
     - The same work took 53.2 minutes pinned on an idle machine and 62.8 on a busy one,
       and ``make test`` 7.7 against 12.0 minutes, so a run planned at 54 minutes
       reaches 64 to 67.
     - high
     - The pinned 2-core run with extraction is planned at 48 minutes, and the
       schematic-only run at about 32. The tests run on every core that the process
       may use, one pytest-xdist worker a core of its CPU affinity.
     - tests/test_workers.py (one core gives one worker, two give two, by
       ``taskset``). The clean-clone ``.ci/run`` held to 2 cores in the README's run
       times.
   * - DR30 The short form's tolerance can decide a THD fault catch
     - A short form may read 0.5 dB from the long one, but was compared only on the
       designed notch, and the halved CA drives the class-AB sinks far past their idle,
       whose gate bias recovers through RK and CK in about 1.3 us at ss_hot, close to
       the 1.5 us of settling.
     - medium
     - The short form settles 4 us, three times RK CK at ss_hot, and the long form 8 us.
       A THD catch counts only where the long form on the patched copy lies past the
       limit by more than twice the short form's tolerance, 1.0 dB. On the copy with CA
       halved, the short form read within 0.05 dB of the long form at ss_hot and
       rhigh_clow_hot at 1, 3 and 3.5 MHz, and 2 us of settling moved no figure by more
       than 0.06 dB from 4 us (a probe run for this repair with a one-notch deck of its
       own, not committed). The entry on thd_peak reads -50.5 dB, inside the limit on
       both forms, so it is no catch and stays listed.
     - ``test_thd_short_form_against_the_long_form`` at ss_hot: 0.01 dB apart at 1 MHz,
       0.23 dB at 3 MHz and 0.35 dB at 3.5 MHz, where the short form takes two periods
       because one read 0.53 dB apart. ``test_halved_ca_is_caught_by_thd_edge_on_both_forms``
       runs the copy with CA halved at rhigh_clow_hot: -48.44 dB on the short form and
       -48.42 dB on the long, 1.58 dB past the limit against the 1.0 dB asked.
   * - DR31 An enable window shorter than the 2 us limit turns legal settling into errors
     - A window ending about 1.1 us after the PD edge leaves the ss_hot copies, which
       settle at 1.26 us, outside their band at its end, so the enable rows void.
     - high
     - The PD edge lies at 1 us at every corner, and the short form's window ends at
       3.2 us, 2 us after it plus the 0.2 us over which the end checks now read each
       band (a band left anywhere in that span voids the run, where the check read one
       point before). The deck voids a window that ends earlier. The long form ends at
       6 us.
     - ``test_enable_short_form_against_the_long_form`` at ss_hot (every settling time
       the same to 0.1 ns), ``test_a_window_shorter_than_the_limit_and_the_span_voids``
       and ``test_an_exit_inside_the_end_span_voids_though_the_end_is_in_band`` in
       tests/test_enable.py. The comparison on the extracted notch stays open with
       ``views:extracted``.

The mirrors and the n-well ring of Step 3
-----------------------------------------

Issue 19 drew the interdigitated mirrors and the n-well guard ring (design/primitives.toml,
nilnotchkit/primitives/mirror.py). The sets are the blocks' mirrors in whole units of one
finger size, and the bench (benches/mirror_ratio.sp) runs them at the current densities
and drain voltages of an operating point of the notch at tt (build/netlists/notch.spice of
commit 80efbed, written in the deck). Building them turned up the items MR1 to MR7. The
extracted figures are those of ``signoff run signoff/primitives.toml`` on the commit that
drew the mirrors (README, Mirror ratio); the sensitivities are from ``signoff sim`` of the
ota and loops benches on copies of design/notch.toml with one device widened, named in the
comments of signoff/primitives.toml.

.. list-table:: The mirrors' findings
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - MR1 The OTA's tails mirror a diode of another length
     - The IBIAS diode MB0 is 4/2 um and the tails MT and MCT are drawn at L = 4 um, so
       no interdigitated row holds them: at tt MT carries 105.3 uA and MCT 40.7 uA
       against 89.5 and 34.8 uA by W/L (9 and 3.5 times the diode's 9.94 uA), 18 % more.
       The sink (42/2 um in 10 fingers of 4.2 um) and the CMFB loads (18.67/0.75 um in 5
       fingers of 3.73 um) are off the diode's and the loads' finger as well.
     - medium
     - The mirror sets draw each reference at its outputs' length and finger
       (mirror_n_tail and mirror_n_cmfb at 4/4 um fingers) and whole ratios (10, 9, 3
       and 3 against 10.5, 9, 3.5 and 2.57). The design point keeps its values until
       the OTA's layout (issue 26) brings each mirror to whole units of one of these
       sets, which moves the currents and is re-run then.
     - ``test_design_file_holds_six_mirrors`` in tests/test_mirror.py; each set's role
       in design/primitives.toml names what differs. The OTA's rows on the extracted
       netlist (issue 26).
   * - MR2 The sinks run 5 to 13 % over their drawn ratio
     - At L = 2 um the sinks sit at VOCM (0.69 V at tt) against the diode's 0.39 V, and
       DIBL lifts them 8.7 % at tt, 5.2 % at ss_hot and 13.1 % at ff_cold on the
       schematic of mirror_n_sink.
     - low
     - None: the study simulated the same devices at the same voltages, so the sinks'
       idle and idd figures hold it. The systematic rows hold the extracted cell to the
       schematic's range.
     - Rows mirror_sink_sys and mirror_sink_c_sys (5.05 to 12.83 % extracted).
   * - MR3 The CMFB phase margin leaves no room for the bias error
     - cmfb_pm, a stretch row that the study held as a constraint, reads 50.59 degrees
       at ff_cold against 50, and 5 % more CMFB tail current takes 0.56 degrees of it. The mirror's own sigma bound takes the whole margin, and
       IBIAS's 3-sigma error of 5 %, which moves every current of the OTA, has no share.
     - medium
     - None yet: the row is read on the schematic without mismatch. The OTA's extracted
       re-run (issue 26) is where the margin is looked at again, with the bias error's
       effect on cmfb_pm measured.
     - Row mirror_cmfb_sigma (0.59 % against 1.65 %); cmfb_pm is printed by ``signoff
       run signoff/notch.toml`` and gates nothing.
   * - MR4 The bias amplifier's load is too small for its share
     - MA3 and MA4 at 8/3 um give a ratio sigma of 0.58 % by Pelgrom and 0.49 % over 30
       samples of the mirror bench, and a 1 % error of MA4 moves IBIAS by 1.50 % at
       ff_hot, so the load takes 0.73 % of IBIAS against its 0.67 % share of pair_bias's
       budget.
     - medium
     - mirror_p_amp is drawn at 16/6 um a side, the same W/L at four times the area
       (0.22 % extracted). The bias cell takes it when it is laid out (issue 27), and
       its rows are run again then.
     - Row mirror_amp_sigma; the role of mirror_p_amp in design/primitives.toml.
   * - MR5 The ota bench voids a run whose output common mode the row allows
     - The saturation block holds each output within 5 mV of VOCM +- 0.22 V, so an
       output common mode 5 to 10 mV off VOCM voids every ota figure, though row
       ota_cm_error allows 10 mV. A copy of design/notch.toml with the tail 3 % wider
       (cm_error 7.56 mV at tt) voids the ota bench.
     - low
     - None yet: a voided run is an error in signoff, not a pass, so nothing is hidden.
       The check may hold the differential swing alone when the OTA is laid out (issue
       26), where extraction can move the common mode.
     - ``test_swing_check_at_its_edge`` in tests/test_ota.py holds the present check;
       the case is a run of ``signoff sim signoff/notch.toml ota --schematic --corner
       tt`` on that copy, not a test.
   * - MR6 The tail against the loads moves the output common mode 1.8 mV a percent
     - The tail 3 % wider or narrower moved ota.cm_error_mv at tt from +2.17 to +7.56
       and -3.17 mV, and the loads 3 % wider to -2.06 mV; the CMFB's loop gain leaves
       this much of the first stage's current balance at the output.
     - low
     - The tail and load mirrors' sigma bounds each take a tenth of the output
       common-mode window at ss_cold (13 mV at 3 sigma), as pair_cmfb's offset does.
     - Rows mirror_tail_sigma (0.42 % against 2.4 %) and mirror_load_sigma (0.81 %
       against 3.1 %).
   * - MR7 A narrow source bus spoils the mirror's ratio
     - With the pairs' 0.4 um Metal3 source bus, mirror_n_sink read 4.31 % at ss_hot
       after RC extraction against 5.20 % on the schematic: the bus drop to the S label
       in the middle of the row is larger for the outer outputs than for the central
       reference, and a common centroid does not cancel a drop that is even about it.
     - medium
     - The mirrors' source bus is 3 um wide (5.05 % at ss_hot extracted).
     - Rows mirror_sink_sys and mirror_tail_sys in ``signoff run
       signoff/primitives.toml``.

Read ahead of the rppd and cap_cmim arrays
------------------------------------------

Issue 20 asks for row limits on the arrays' ratio errors (R3/R4, CA/CB, C1/CB) taken
from the notch's depth. The network of nilnotchkit.scaling.network, with ideal OTAs, has
Vout/Vin = -(G1 G3 + s^2 C1 CA) / (s^2 CA CB + s CA G4 + G2 G3): the numerator has no
term in s, and neither R4 nor CB is in it. With ideal OTAs a ratio error therefore moves
f_notch (R1 R3 C1 CA) and f0 and Q (R2 R3 CA CB and CB R4) but costs no depth; the depth
that the notch bench reads (38.6 dB at tt for the kept trial, doc/optimise.md) comes
from the OTAs and, in a mismatch run, from the differences between the two halves. This
was read from the formula; no run was made for it.

.. list-table:: Read ahead of the arrays
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - AR1 The arrays' ratio errors do not set the depth
     - R3/R4 and CA/CB are not in the zeros of the ideal network, so a depth budget gives
       them no bound, and a hand formula of depth against a ratio error at ideal OTAs
       reads an infinite depth.
     - medium
     - The arrays' ratio rows take their bounds from half of the passband row's margin
       (0.57 dB after DR28), shared by R4/R3, CA/CB and C1/CB by their slopes in the
       ideal network, and the bias block's from row bias_current's margin and the bias
       pair's sigma budget; the values are stretch rows held to the f_notch window's
       4.3 % of room at ss_hot. The derivation stands beside the rows in
       signoff/primitives.toml. A run of the notch bench with a ratio error against
       one without, on the real OTAs, was not made.
     - tests/test_zeros.py on the ideal-OTA study netlist: C1 or R3 4 % high in both
       halves moves the notch to 0.98058 of its frequency as the hand formula does and
       leaves more than 80 dB of depth; R3 of one half 2.5 % and 5 % high reads 107.7
       and 96.0 dB, 11.7 dB for the doubling against 12.04 dB for a residual of second
       order. The rows in ``signoff run signoff/primitives.toml`` (README, Primitives).

The rppd and cap_cmim arrays
----------------------------

These came up when the arrays of issue 20 were drawn and extracted. The figures are from
``signoff sim signoff/primitives.toml arrays`` and ``signoff run signoff/primitives.toml``
on the arrays' commits, extracted, at tt, ss_hot and ff_cold.

.. list-table:: Findings on the passive arrays
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - PA1 The arrays' wiring adds 2 to 3 % to every resistor
     - With one Via1 and one Via2 on each pad, R1A read 7.8 % above ten kit segments at
       tt; with two of each 4.0 %; with four of each 2.2 %, and 2.1 % once the Metal3
       tracks were drawn 0.6 um wide, as their writer meant, and not 0.4 um. The bias
       block's R2, whose segments lie seven apart, reads 3.0 % (3.2 % at ff_cold). The
       bias cell's IBIAS falls about 1.1 % for each 1 % on all its resistors (its
       schematic at ss_cold with every string's segments 1 % longer), so drawn from this
       array at its present counts it would read about 3 % low, past the 2.46 % that row
       bias_current leaves at ss_cold.
     - high
     - Four vias of each kind on every pad. The rest is a common error, which the
       ratios do not see (R3 over R2 -0.69 % at worst) and which the string counts take
       up: when the bias cell is laid out, its counts are re-centred on the extracted
       array. Open until then.
     - Stretch rows r1a_value to ccp_value print it at each corner; the pending row
       ``notch:spec:bias_current`` names it.
   * - PA2 C1's own unit carries more fringe for its size than CB's
     - The extraction adds each unit's plate fringe, which the kit's model leaves out:
       0.64 % on C1's 9.1 um units against 0.33 % on CB's 16.7 um units at tt, so C1/CB
       reads 0.31 % high (0.34 % at ff_cold), where CA/CB, in one unit, reads 0.013 %.
       The kit's model itself puts the 9.1 um unit 0.53 % above its share of the area.
     - low
     - Kept: it is the price of DR28's units, and row c1_cb_ratio_sys takes the largest
       systematic share of the passband budget (0.5 %). The bench takes C1/CB against
       the kit units' own ratio, not the drawn areas'.
     - Row c1_cb_ratio_sys.
   * - PA3 Floating plates of the dummy capacitors
     - The first cap arrays left each dummy's top plate on a net of its own, and the
       arrays bench then reached its operating point only by ngspice's transient op
       (singular matrix at the dummies' plates).
     - medium
     - Each dummy's top plate is joined by a TopVia1 outside its MIM to the frame of the
       dummies' bottom plates, which is tied to the ring; the schematic puts both plates
       of every dummy on B.
     - The arrays bench's operating point without the transient op at every corner;
       LVS matches the dummies on B.
   * - PA4 R3 and R4 at the design point's counts
     - Issue 20 names R3 of 16 segments beside R4 of 20; the design point draws 21 and
       27 (design/notch.toml through the engine's counts), and two odd counts cannot
       both sit exactly on the middle of a row.
     - low
     - resarray_r34 draws 21 and 27 with the last segment of each in the two middle
       places: R3's centroid lies 0.024 of a pitch left of the middle, R4's 0.019 right.
     - ``test_every_resistor_of_a_set_shares_the_centroid`` in tests/test_resarray.py.

Repairs before the OTA's layout
-------------------------------

Issue 29 gathers weaknesses that the notch schematic's issues named but that no bench or
test held. The table grows as each is repaired. ON2 above names the cmnet bench that now measures it; ON7 stays open.

.. list-table:: Repairs before the OTA's layout
   :header-rows: 1
   :widths: 14 24 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - KR1 The PCell folder race had no test
     - The kit's PCell loader writes each preprocessed module to the temp folder as
       NAME_pre.py and deletes it after the import, so builds side by side in one temp
       folder delete each other's modules. nilnotchkit/kit.py registers the library in a
       temp folder of its own, but the crash had not been reproduced on demand.
     - medium
     - The case: four registrations side by side in one shared temp folder, each
       waiting at a start file so that they reach the registration together. With the
       fix, eight rounds, and none of 32 may fail. With the fix reverted in a patched
       copy of kit.py (tests/cases/kit_shared_temp.patch), up to 40 rounds until one
       fails, which must fail in the kit's loader. Started without the start file, the
       reverted copy failed 8 of 32 held to two cores but none of 32 in a CI run under
       eight busy test workers, so the start file and the count up to a failure came in.
     - ``test_builds_side_by_side_register_the_library`` and
       ``test_the_reverted_fix_loses_modules_side_by_side`` in tests/test_kit_race.py.

