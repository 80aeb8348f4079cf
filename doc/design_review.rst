.. ==============================================================================
.. design_review.rst : review findings and the tests that close them
.. ==============================================================================

########################
rakcell VCO review table
########################

==============
1 Introduction
==============

1. This table holds every finding of the design reviews of the VCO and its
   bias block. Each row gives the failing case, the fix in the design, the test
   or run that must show the fix, and the row's state.
2. A row stays open until the test or run named in it exists and has passed.
   A passing run that names no test does not close a row.
3. Section 2 holds the ten findings of the first review, Design review of the
   plan, in that review's order. Section 3 holds the cases of a second review
   of the plan that hold by hand calculation. Sections 4, 5, 6 and 7 hold the
   third, fourth, fifth and sixth reviews.
4. No simulation was run for Section 3, because none of its parts is built.
   Its numbers are hand arithmetic on the design values of that time and on
   the SG13G2 Process Specification Rev. 1.2.

================
2 First review
================

Table 2.1 lists the ten findings of the first review. A row is closed once
its test exists and passes.

.. list-table:: Table 2.1 First review
   :header-rows: 1
   :widths: 4 12 6 28 24 20 6

   * - ID
     - Title
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - R1
     - Headroom. A cascoded tail does not fit above the complementary pair.
     - high
     - At 1.2 mA a side Vgs_n + Vsg_p is 1.00 V at tt 27 C, 1.06 V at ss
       85 C and 1.19 V at ss -40 C for 160/320 um, and 1.32 V at ss 85 C for
       30/75 um, above the 1.14 V supply. A wide-swing cascode tail then gives
       the core 0.5 to 1.2 mA of 2.04 mA, and tail_current, swing and alpha_g
       fail together at slow.
     - The tail is one wide PMOS, and the cascode stays in the bias mirror.
       Headroom is the first step of the sizing at slow and at ss -40 C.
       Where a directly coupled PMOS pair still starves the tail, its gates
       are coupled through MIM and biased through rppd.
     - The op bench prints the tail headroom at every corner. The schematic
       op bench runs at slow and at ss -40 C. bias_op.tail_ma is taken at the
       tail-node voltage that the core sets.
     - open. ``rakcell size`` puts headroom first and fails a design
       under 50 mV (``test_each_constraint_just_past_fails`` and
       ``test_the_direct_option_misses_headroom_at_slow`` in
       ``tests/test_sizing.py``); the schematic study in
       ``doc/vco_design.md`` (run core_study, named there) shows the
       directly coupled pair starving the tail at slow and ss -40 C.
       The op bench prints the headroom at every corner, and in
       run op_doc 2026-12-25 04:03 UTC at commit 6dac92b (``doc/vco_design.md``, section 9) it is 84 mV at slow and 73 mV at
       ss -40 C, 71 and 63 mV for the tail's own margin with the EN
       switch's drop; the tail_headroom row holds that margin to 50 mV.
       bias_op.tail_ma waits for the bias reference.
   * - R2
     - The kit's deck extracts the spiral as ``inductor`` with three
       terminals, not ``inductor2``.
     - high
     - The kit's inductor2 PCell at w 12 um, s 5 um, d 170 um and 3 turns
       extracts as ``inductor w=12u s=4.996u d=203.112u nr_r=3`` on LA, LB
       and substrate. A schematic naming ``inductor2`` fails LVS, and
       d = 170u fails the deck's 5% tolerance.
     - The schematic and the model use ``inductor`` with pins LA, LB and SUB,
       SUB on VSS. The generator writes d by the deck's definition and draws
       the crossings so that the TopMetal2 piece count equals the turns.
     - A spiral-only cell through ``signoff run --only lvs``. A unit test of
       the generator's w, s, d and nr_r against the deck's at two sizes.
       Both exist: cells spiral_vco and spiral_two_turn pass signoff's lvs,
       and ``test_kit_deck_extracts_generator_values`` in
       ``tests/test_spiral.py`` finds the deck's values equal to the
       generator's at both sizes.
     - closed
   * - R3
     - The varactor tunes only between VTUNE 0 and about 0.5 V.
     - high
     - With its gate at the output common mode (0.45 to 0.58 V), a
       10/0.5 um varactor at ss 85 C gives 43.1 fF at VTUNE 0 and 13.5 fF at
       1.2 V. VTUNE 0.6 to 1.2 V gives 2.4% of the change, and the curve moves
       with amplitude.
     - The varactor gates are coupled to the outputs through MIM and biased
       through rppd near 0.9 V. The varactor is sized from its C-V at the
       simulated common mode and swing.
     - A varactor bench at the core's common mode and the slow swing, in
       which VTUNE 0.6 to 1.2 V gives at least a third of the change. The
       seven-point tuning run.
     - closed. The varactor bench exists: in run tank_parts 2026-12-25 03:02 UTC at commit 8b6c3a7
       (``doc/tank_parts.md``) VTUNE 0.6 to 1.2 V gives 55.2% of the
       small-signal change and 50.6% at the slow swing, worst corner with
       the ss -40 C crossing, and
       ``make tank`` holds it in CI. The seven-point tuning run is
       run tune_curves 2026-12-25 03:04 UTC at commit 8b6c3a7 (``doc/vco_design.md``, section 8).
   * - R4
     - The frequency plan cannot both cover the corners and let
       msb_cap_removed fail at slow.
     - high
     - With 3 nH and a one-third overlap over 2.30 to 2.75 GHz, code 01 at
       VTUNE 0 reaches 2.47 GHz at tt, so any slow shift above 1.3% leaves
       coverage at 100% without the MSB. With 10% more capacitance at slow,
       codes 00 and 01 alone still reach 2.356 GHz.
     - The sizing solves the four constraints of the frequency plan from
       measured corner shifts, counts the core's own capacitance and fails
       when they do not close. Where the last constraint cannot be met, the
       fault's miss at slow is listed, and signoff still catches it at fast.
     - A sizing unit test with a case just past each constraint. The fault
       run shows coverage below 100% at slow, and the clean run 100% at every
       corner.
     - open. ``rakcell size`` solves the plan and fails when it cannot
       close (``tests/test_plan.py``: a case just past each edge and
       overlap, ``test_plan_that_cannot_close_fails``). The MSB constraint
       holds by 0.08% at slow (``doc/vco_design.md``, section 7); the
       fault runs wait for the VCO.
   * - R5
     - nmos_quartered is caught only below an alpha_g of about 2.44, not 2.7.
     - medium
     - With the tail current held, quartering W_n scales gm_n + gm_p by 0.76,
       0.80 and 0.82 for 40/80, 80/160 and 160/320 um at ss 85 C, since the
       devices are in moderate inversion. A design at alpha_g 2.5 passes the
       fault.
     - The sizing predicts and prints the quartered alpha_g, and the fault
       run is compared with it. A second entry holds the same patch against
       gm_ratio, which moves to about 1.47. An uncaught alpha_g entry is
       listed as a miss, and the design is not trimmed.
     - Predicted against simulated quartered alpha_g. Both fault entries in
       signoff.
     - closed. Both entries are in ``signoff/vco.toml``, and
       ``test_quartered_nmos_against_the_prediction`` holds the patched
       schematic's figures at slow within 25% of the sizing's. In
       run op_doc 2026-12-25 04:03 UTC at commit 6dac92b (``doc/vco_design.md``, section 9) the quartered alpha_g at
       slow is 2.64 against the sizing's 3.09 at the same f0, over 2, so
       nmos_quartered is a listed miss in ``signoff/pending``; the gm ratio
       reads 1.317 to 1.363 at tt, slow and fast and signoff catches
       nmos_quartered_balance.
   * - R6
     - The start-up row would not repeat.
     - medium
     - A trnoise source does not repeat between runs. Growth from about
       43 uV (kT/C on 2.7 pF) over 9.4 time constants of 0.8 ns moves the
       figure by about 1 ns a run, so a met row depends on the run.
     - A stated deterministic differential charge of sqrt(kT C) at the EN
       edge.
     - Two signoff runs give the same startup.startup_ns, and the datasheet's
       re-simulation equals it.
     - open. The plan now drives a fixed-seed noise current from a
       committed PWL file (T3). two runs of ``signoff sim signoff/vco.toml startup --schematic`` at 04:04 UTC at commit aa8a717
       gave the same figures, 6.08, 17.12 and 3.56 ns at tt, slow and
       fast, and ``test_two_runs_print_the_same_figure`` holds two runs
       equal. The datasheet's re-simulation does not exist yet.
   * - R7
     - Off bank plates float and conduct.
     - medium
     - An off bit's plates have no DC path. At tt about 0.63 V of swing
       reaches the plate, forward-biasing the n+ junction at each negative
       peak and giving the off switch a Vgs of 0.63 V against a Vth near
       0.45 V. The off capacitor is then partly in, lossy and drifting.
     - Off-bit plates get a DC path through rppd. The plan pulls them to VDD,
       and S2 moves that level.
     - Tuning bench at tt and fast, code 00, VTUNE 0, printing the lowest
       plate voltage (above 0 V) and the frequency change between two windows
       (below 0.05%).
     - open. The bank's own transient stands in until the tuning bench
       exists: in run tank_parts 2026-12-25 03:02 UTC at commit 8b6c3a7 the lowest off-bit plate is 265 mV and the
       capacitance drift between windows at most 0.0131%.
   * - R8
     - The spec step exceeds its CI budget on an extracted netlist.
     - medium
     - A schematic VCO ran 150 ns of .tran in 4.7 s, and one instance a
       finger (432) ran 33 times slower. About 2,800 ns of simulated time is
       33 to 47 CPU minutes, 16 to 23 minutes on 2 cores, against 15 minutes.
     - The extraction merges fingers that share all nodes. The ISF uses 16
       points. One extracted tuning transient is timed before the budget is
       fixed, and CI prints each step's time.
     - Step timings in the CI log. A unit test bounding the device-instance
       count of the extracted VCO.
     - open. Measured on the schematic: one 70 ns tuning transient with
       its two windows takes 5.3 to 6.4 s of one thread (run tune_curves in
       ``doc/vco_design.md``, section 8), so the CI form's 48 transients at
       three corners are about 4.7 CPU minutes, and signoff's spec step
       took 261 s on 2 cores in CI at commit 2908f4e. The extracted VCO
       does not exist, so its transient is not timed and the device-count
       test waits for it.
   * - R9
     - The Verilog-A 2% check cannot fail at the table points and cannot
       resolve Kvco at the flat end.
     - medium
     - At the table points the model is the table. Above VTUNE 0.8 V Kvco is
       1 to 3% of its peak, so 2% of it is 4 to 20 kHz over a 0.2 V step (2
       to 8 ppm), below the 0.2% to which the two frequency methods agree.
     - Compare at the midpoints against a fresh extracted run, take the Kvco
       error relative to the code's peak Kvco, and add table points below
       0.6 V.
     - pytest of the model against extracted midpoints, with a case just past
       2%.
     - open
   * - R10
     - The supply row has no budget for the bias reference.
     - medium
     - core_current measures the whole VDD current. A 2.4 mA tail leaves
       0.6 mA at tt and 0.24 mA at the tail row's top of 2.76 mA, while a 1 to
       10 mirror with two beta-multiplier branches and a cascode-bias branch
       draws 0.72 mA, giving 3.12 mA at tt.
     - The reference with its replicas draws at most 0.2 mA, a mirror ratio of
       1 to 35 or more.
     - tune.supply_max_ma at the three corners and at the crossings on the
       schematic.
     - open. ``rakcell size`` holds the 0.2 mA budget for the reference
       and its replicas as a number and prints it. In run tune_curves 2026-12-25 03:04 UTC at commit 8b6c3a7 (``doc/vco_design.md``, section 8)
       tune.supply_max_ma is at most 2.317 mA at slow, with the reference
       an ideal bench current; the crossings other than ss -40 C and the
       reference itself are not built or run.

=================
3 Second review
=================

Table 3.1 lists the cases of the second review that hold for the plan as
written. Each failing case carries the hand arithmetic that decided it, and
each rule is the design choice that the part must follow when it is built.

.. list-table:: Table 3.1 Second review
   :header-rows: 1
   :widths: 4 10 32 28 20 6

   * - ID
     - Title
     - Failing case and hand calculation
     - Rule for the part
     - Test
     - State
   * - S1
     - The tank outputs carry no stated load.
     - OUTP and OUTN are the bare tank, and no port table or bench states a
       load, so coverage is signed off unloaded. A 3 nH tank needs 1.35 pF
       differential at 2.5 GHz and 1.26 pF at 2.59 GHz. A buffer with wiring
       of 100 fF a side adds 50 fF differential, 4.0% at the band top, which
       lowers f by 1.9%. A design that just meets f00,high (1 - s) = 2.59 GHz
       at slow then tops out at 2.54 GHz, and coverage falls to about 67%.
     - The port table states the capacitance each output may carry, 0 to
       100 fF a side. The frequency plan meets the band top at slow and the
       MSB constraint with the largest load, and the band bottom at fast with
       no load. Every VCO bench loads each output with a stated capacitance,
       and the tuning bench reports the smaller coverage of the two loads.
     - Tuning runs at both loads at every corner, each at 100% coverage. A
       sizing unit test with a load just past the stated maximum fails the
       band-top constraint.
     - closed on the schematic. The tuning bench runs both loads at tt,
       slow, fast and the ss -40 C crossing and covers 100% at each (run
       tune_curves, ``doc/vco_design.md`` Table 8.1); signoff's
       coverage/schematic item holds it at the three corners, and
       ``test_load_just_past_the_stated_maximum_fails_the_band_top`` holds
       the plan's load.
   * - S2
     - Off-bit plates at VDD overstress the bank switches.
     - An off switch has its gate at 0 V and its plates at VDD, and the
       plates follow the outputs through the MIM capacitors. At fast a 1.1 V
       peak differential swing takes a plate to 1.26 + 0.55 = 1.81 V, and at
       tt the 0.63 V of R7 takes it to 1.83 V. Both exceed the 1.65 V gate
       limit of the low-voltage MOS (SG13G2 Process Specification, section
       2.1), which the gate-to-drain voltage of an off switch meets in full.
       At the 0.6 V minimum swing the plate peaks at 1.56 V, inside the limit,
       so the overstress starts above 0.78 V of differential swing at 1.26 V.
       No row, bench or check looks at device voltages.
     - Off-bit plates sit inside a window set by the largest single-ended
       plate amplitude A of any corner. The lowest plate voltage stays at or
       above 0.1 V, and the highest at or below 1.55 V, 0.1 V inside the
       rating. With A = 0.63 V the window is 0.73 to 0.92 V, and the design
       takes two thirds of VDD from an rppd divider (0.76 to 0.84 V). The
       varactor gates near 0.9 V are held to the same rating.
     - The tuning bench prints the largest voltage between any two
       terminals of every device, the body included, at every corner, code
       and VTUNE end. A project test holds each at or below 1.65 V, with a
       case just past it.
     - closed on the schematic. The tuning bench prints max_pair_v, held
       at 1.65 V by the project's device_voltage row. With the body pairs
       counted, signoff run at commit f0ec296 gives 1.528 V at fast on the
       varactor's gate to body at VTUNE 1.2 V (1.372 V gate to drain before
       they were counted); ``tests/test_voltage.py`` holds a case just past
       1.65 V on every pair.
   * - S3
     - The extracted tank leaves out the inductance of the spiral's leads.
     - The project's extraction removes the shapes inside the inductor marker
       and gives the leads outside it R and C but no inductance. Leads 100 um
       long, 10 um wide and 3 um thick, 50 um apart centre to centre, have a
       loop inductance 2 (Ls - M) of 97.5 pH by Grover's partial self
       inductance of a rectangular bar (65.2 pH) and mutual inductance of
       two parallel filaments (16.5 pH). That is 3.3% of 3 nH and lowers f by
       1.6%, 40 MHz at 2.5 GHz. The two-wire line formula (mu0 l / pi)
       ln(d / r) with r = 0.2235 (w + t) gives 0.114 nH, near the 0.12 nH put
       in the case, but ignores the ends of leads only twice as long as their
       spacing.
     - The leads are short and counted. The tank capacitors and varactors sit
       at the marker edge, so that each lead outside the marker is at most
       30 um long (22 pH by the same expression, 0.7% of L). The sizing adds
       the drawn leads' loop inductance to the model's L, and the frequency
       plan keeps a 2% tolerance on L for the leads and the model.
     - A unit test computes the leads' loop inductance from the built GDS,
       checks the expression against the 100 um case above, and fails a
       layout whose leads exceed the tolerance. The sizing unit test solves
       the frequency plan at L and at L plus the tolerance.
     - open. ``plan.lead_loop`` gives 97.4 pH for the 100 um case
       (``test_lead_loop_by_hand``), and the plan adds two 30 um leads,
       14.97 pH, with L held at plus and minus 2%. The check of the drawn
       leads waits for the VCO layout.
   * - S4
     - The bias rows do not measure the tail that the VCO uses.
     - The plan puts the mirror's last device, the tail PMOS, in the VCO
       layout, so the bias cell's extraction holds neither the tail nor its
       VDD wiring. A wiring resistance of 3 ohm drops 3 x 2.4 mA = 7.2 mV.
       The drop acts as source degeneration, so with gm = 36 mS the current
       falls by the factor 1 + gm R = 1.11, from 2.4 to 2.17 mA. A bias row
       of 2.2 mA then leaves the VCO 1.99 mA, below the row's 2.04 mA minimum.
     - The tail PMOS and its EN switch sit in the bias cell beside the mirror
       device they copy, with one VDD connection shared by both, and the VCO
       instantiates that cell. Every resistance that sets the tail's source
       voltage then lies in the cell that the tail_current row measures, and
       wiring outside the cell is common to reference and tail.
     - The VCO op bench on the extracted block prints the tail current. A
       test holds it within 2% of bias_op.tail_ma at the same corner and
       tail-node voltage.
     - open, part not built
   * - S5
     - The phase-noise figure omits bias noise that modulates the frequency.
     - The figure takes only the tank's noise current at the carrier. A
       10 kohm rppd at each varactor gate has sqrt(4 k T R) = 12.9 nV/rtHz at
       300 K, and with about 1.5 pF on the gate node its pole lies near
       10 MHz, so the full density acts at 1 MHz. The two gates are
       independent and each moves half of Kvco, so together they act as
       12.9 / sqrt(2) = 9.1 nV/rtHz on VTUNE. At a peak Kvco of 300 MHz/V
       this is 2.73 Hz/rtHz of frequency noise, and S_f / (2 f_m^2) gives
       -114.3 dBc/Hz at 1 MHz. Added to about -125 dBc/Hz from the tank alone
       the sum is -113.9 dBc/Hz, so the planned figure is about 11 dB
       optimistic.
     - The figure adds the FM sideband of every node whose low-frequency noise
       moves the frequency, which is each varactor gate bias, the off-plate
       bias and the tail current. Each sensitivity comes from two tuning runs
       with a small DC step on the node, each density from .noise at 1 MHz,
       and the sidebands add in power to the tank term. The sizing chooses the
       varactor bias resistance for this sideband and its tank loading
       together.
     - The pn bench prints each sideband and their sum. A unit test checks
       the combination against the hand case above.
     - open. ``plan.sideband`` gives -114.3 dBc/Hz for the hand case
       (``test_sideband_by_hand``); the plan's gate resistor is 10 kohm at
       -113.0 dBc/Hz with Kvco 351 MHz/V. The pn bench waits for the VCO.

No case was found wrong, so every case of the second review has a row. Three
numbers differ from those the cases were put with. In S2 the minimum swing
stays inside the rating, and the overstress comes from the larger swings at tt
and fast. In S3 the finite leads give 0.10 nH rather than 0.12 nH. In S4 the
degenerated tail gives 1.99 mA rather than 1.95 mA.

================
4 Third review
================

Table 4.1 lists the four findings of the third review of the plan, made after
the second review's rules were written and after the PMOS gates were found to
need AC coupling. The numbers are the reviewer's, from the kit's models and
hand arithmetic. A row closes when its test exists and passes.

.. list-table:: Table 4.1 Third review
   :header-rows: 1
   :widths: 4 10 6 26 24 20 6

   * - ID
     - Title
     - Severity
     - Failing case
     - Fix
     - Test
     - State
   * - T1
     - A bank bit never turns on.
     - serious
     - With one differential switch a bit and a divider that always holds
       the plates at two thirds of VDD, an on switch has a Vgs of VDD/3 plus
       body effect. A 20/0.13 um sg13_lv_nmos measures 134 kohm at slow with
       its plates at 0.76 V, against 42 ohm with its plates at 0 V, so codes
       01, 10 and 11 tune like 00.
     - On-bit plates are pulled to VSS. The plate resistors return to a level
       that the bit switches between about two thirds of VDD and 0 V.
     - A bank bench at slow prints each on-bit plate voltage, below 50 mV,
       and the on-resistance. The tuning bench shows the designed step
       between codes.
     - closed. In run tank_parts 2026-12-25 03:02 UTC at commit 8b6c3a7 each on-bit plate
       sits at 6.1 mV or less at slow, and the on switches measure 22.8 ohm
       (LSB) and 11.4 ohm (MSB) at slow by both 1/gds and AC. In
       run tune_curves 2026-12-25 03:04 UTC at commit 8b6c3a7 (``doc/vco_design.md``, section 8) the four codes tune
       over distinct sub-bands at every corner, at slow with no load 2.611,
       2.520, 2.436 and 2.361 GHz at VTUNE 0 for codes 00 to 11.
   * - T2
     - The op bench finds no AC-coupled PMOS and overstates gm_p.
     - serious
     - A finder that wants the gate on the opposite output finds no PMOS when
       each gate sits behind a MIM on an internal node, so gm_ratio reads 0
       and alpha_g half. Counted without the coupling ratio k (0.84 in the
       case), raw gm_p overstates alpha_g by about 9%, 2.15 reported against
       1.98.
     - The PMOS is found by one channel terminal on an output and the other
       on the tail, with its gate traced through the coupling capacitor. k is
       measured by .ac at f0, and k gm_p counts in alpha_g. The effective and
       device gm ratios are both held to 0.8 to 1.25.
     - Two-pair netlists, directly and AC-coupled, with known gm and k. The
       sizing's k against the measured one.
     - closed. ``tests/test_operating.py`` finds and sums the directly and
       AC-coupled two-pair netlists with known gm and k
       (``test_direct_pairs_found``, ``test_coupled_pairs_found_with_exchanged_channel``,
       ``test_coupled_sum_weights_k_by_gm``), and
       ``test_predicted_coupling_ratio`` holds the op bench's k within 5%
       of the sizing's at tt. In run op_doc 2026-12-25 04:03 UTC at commit 6dac92b (``doc/vco_design.md``, section 9)
       k is 0.831 to 0.870 and both ratios hold at every corner.
   * - T3
     - The start-up kick decays before the core has gain.
     - medium
     - The tail needs 10 to 15 ns after EN to turn on and the tank decays in
       about 0.8 ns. At slow, start-up read 35.0 ns with the kick and 37.0 ns
       without it, so the figure is set by roundoff, not by the stated
       charge.
     - A differential noise current from a fixed-seed PWL file, with the
       tank's .noise density, is injected from the EN edge on.
     - Two runs give equal figures, and a run without the source differs.
     - closed. ``test_two_runs_print_the_same_figure`` and
       ``test_a_run_without_noise_differs`` in ``tests/test_startup.py``;
       at tt the bench reads 6.08 ns with the source and 8.96 ns without.
   * - T4
     - The L tolerance is applied only at the band top.
     - medium
     - Code 11 placed at exactly 2.44 GHz at fast, with the real L 2% below
       the model, lands at 2.464 GHz. Coverage is then 84% in silicon while
       100% is signed off.
     - The band-bottom constraint uses L minus 2% plus the drawn leads.
     - A sizing case just past the lower L.
     - closed. ``test_band_bottom_closes_at_nominal_l_and_fails_at_l_minus_two_percent``
       in ``tests/test_plan.py``.

================
5 Fourth review
================

Table 5.1 lists the five findings of the fourth review, made on the work
items for the tank parts, the sizing and the schematic benches. As in
section 4 the numbers are the reviewer's, and a row closes when its test exists
and passes.

.. list-table:: Table 5.1 Fourth review
   :header-rows: 1
   :widths: 4 10 6 26 24 20 6

   * - ID
     - Title
     - Severity
     - Failing case
     - Fix
     - Test
     - State
   * - U1
     - Each band edge is held at one corner only.
     - serious
     - The band bottom was solved at fast and the band top at slow, which
       assumes that fast raises the frequency and slow lowers it. In a
       schematic of this topology the full fast corner put the band top
       about 2% below tt. A plan that just closes code 00 at slow with
       100 fF and L plus 2% then tops out near 2.56 GHz at fast, about 81%
       coverage.
     - Every edge is held at tt, slow, fast and the ss -40 C crossing, each
       with that corner's own measured shift, whichever way it moves.
     - A sizing case in which fast lowers the frequency.
     - closed. ``test_fast_lowering_or_raising_the_frequency`` holds both
       edges at every corner with fast lowering and with fast raising the
       frequency.
   * - U2
     - The spiral-loss margin is stated on the wrong quantity.
     - medium
     - Q 35% lower needs the series resistance raised 54%, but the public
       field-solver study found a current-sheet model's Q 17 to 35% above
       the field solution, which is the resistance raised 17 to 35%. On a
       design at alpha_g 2.8 whose tank loss is nearly all the spiral, the
       two wordings give 2.07 and 1.82.
     - The margin is the spiral's series resistance raised 35%.
     - The sizing prints alpha_g and the slow swing at that resistance.
     - closed. ``rakcell size`` prints alpha_g and the slow swing with the
       series resistance raised 35%, and
       ``test_raised_series_resistance_lowers_alpha_and_swing`` holds the
       printed figures. The swing falls to 0.598 V, a shortfall printed.
   * - U3
     - A device gm ratio aimed at 1 leaves the effective ratio near its floor
       and the balance fault uncaught.
     - serious
     - With AC-coupled PMOS gates and k = 0.84, a device ratio of 1 gives
       k gm_p/gm_n = 0.84, 5% above 0.8 at tt, and quartering the NMOS moves
       it to about 1.23, inside 1.25.
     - The widths put both ratios equally far inside 0.8 to 1.25, with the
       device ratio near 1/sqrt(k).
     - The sizing prints both ratios with the NMOS quartered, and the fault
       run is compared with it.
     - closed. ``rakcell size`` prints both ratios with the NMOS quartered,
       and run op_doc 2026-12-25 04:03 UTC at commit 6dac92b (``doc/vco_design.md``, section 9)
       compares them with the patched schematic at every corner (Table
       9.2): at slow the gm ratio is 1.363 against 1.678 predicted, the
       device ratio 1.593 against 1.956, both outside 0.8 to 1.25.
       ``test_quartered_nmos_against_the_prediction`` holds them within
       25%.
   * - U4
     - The device finder reads source and drain by position.
     - serious
     - Extraction writes source and drain either way round, so a finder that
       wants the source on ground misses reversed fingers. Missing half of
       them lowers alpha_g by about 27% and doubles gm_ratio. A test device
       with drain and gate swapped is the partner device, which the finder
       must count.
     - Source and drain are taken as an unordered pair.
     - A diode-connected device and a device whose gate is on neither output
       are not counted. A cross-coupled device with source and drain
       exchanged is counted.
     - closed. ``tests/test_operating.py``:
       ``test_diode_and_stray_devices_not_counted``,
       ``test_coupled_pairs_found_with_exchanged_channel`` and
       ``test_pieces_joined_by_parasitic_resistors``, with a missing device
       and a garbled line refused (``test_wrong_netlists_fail``).
   * - U5
     - The frequency plan needs shifts before the schematic that measures
       them exists.
     - medium
     - The sizing is written before the VCO schematic and its tuning bench.
       0.5 pF or more of the tank is core and varactor capacitance that moves
       with amplitude and temperature against the MIM, so a shift estimated
       from the part benches can be 1% off, most of an edge margin, and
       nothing sends the measured shifts back.
     - First shifts come from the tank-part benches and the core's
       capacitance. The tuning bench's measured shifts then go back into
       ``rakcell size``, and the re-solved design is committed before the
       coverage row is judged.
     - The design's edge margins at each corner before and after the
       feedback, from named runs.
     - closed. ``benches/tune_shifts.py`` turns the tuning runs into each
       corner's extra capacitance, which ``rakcell size`` adds; the
       committed design's least edge margins before and after the feedback
       are in ``doc/vco_design.md`` Table 8.2 (run tune_curves), with the
       shifts the plan first predicted and the measured ones.

================
6 Fifth review
================

Table 6.1 lists the five findings of the fifth review, made on the design's
latest changes and on the work items for layout, extraction, the crossings,
the bias block, the project's own checks, hand-over and phase noise. As in
sections 4 and 5 the numbers are the reviewer's, and a row closes when its
test exists and passes.

.. list-table:: Table 6.1 Fifth review
   :header-rows: 1
   :widths: 4 10 6 26 24 20 6

   * - ID
     - Title
     - Severity
     - Failing case
     - Fix
     - Test
     - State
   * - V1
     - The settled, extracted rows do not fit the CI budget.
     - serious
     - The tuning bench's CI form runs 16 transients a corner, 48 in all,
       where the budget assumed 24. With 20 mismatch and 3 start-up
       transients the spec step simulates about 3,900 ns, 13 to 29 minutes
       on 2 cores at the extracted cost, and msb_cap_removed repeats the
       tuning. With a 12 uA reference finger for a 2,000 um tail, the tail
       gate settles with a time constant of about 85 ns. A settled
       measurement then needs about 280 ns a transient, and one corner's
       tuning deck runs past signoff's 30 minutes a run. A second window
       only 10 ns after the first still lets a 0.45% frequency error pass.
     - The tail gate settles within 10 ns, with about 100 uA into about 8
       tail fingers, before the layout is drawn. The second window starts at
       least one time constant after the first. Settling is shown once per
       corner outside CI over 300 ns. The CI forms keep only the points that
       decide each row, 7 tuning transients a corner, with a case showing
       that the cut is sound. The budget is rebuilt from a timed transient
       of the whole extracted VCO.
     - Every bench prints the drift between its windows. CI prints each
       step's time on 2 cores.
     - open. The settling half is closed. The mirror's reference is eight
       tail fingers at 96 uA and the PMOS gate resistors are about 4 kohm.
       In run settling (``doc/vco_design.md``, section 11) the tail gate's
       time constant falls from 76.6 to 10.8 ns at tt and the PMOS gates'
       from 48.8 to 9.8 ns at slow, and the CI form lies within 0.009% of
       the frequency settled at 300 ns at every corner. The tuning, start-up
       and osc benches each check the drift between two windows 20 ns apart
       (``tests/test_settle.py``). The CI budget half stays open. One
       osc transient of 70 ns on the VCO's own extraction took 243 CPU s
       with KLU on a quiet machine, 3.5 CPU s a simulated ns, four to nine
       times the figure assumed above (VCO layout datasheet, section 9). CI
       therefore leaves the extraction out of its sign-off run until the CI
       forms are cut.
   * - V2
     - A temperature-compensated reference fails the tail row at slow and
       fast.
     - serious
     - The plain beta multiplier holds slow and fast within a few percent
       only because its temperature slope offsets the MOS and rppd corners,
       which reach -34% and +45% at the crossings. Without the slope, slow
       and fast differ by a factor of 1.45 to 1.52, outside the tail row's
       2.76/2.04 = 1.35. The tail then carries about 1.97 mA at slow and
       2.92 mA at fast, and the fast supply nears 3 mA. No temperature term
       closes the crossings either. A later measurement of a plain K = 4
       reference on rppd puts tt, slow and fast within -5% and +2% of tt and
       the crossings at -37% to +42%. With its temperature slope taken out,
       fast over slow is 1.48.
     - The reference keeps its plain slope, and its tail current is shown at
       all seven corners. At the crossings the VCO's own rows with this bias
       decide what is mended and what stays listed with its analysis. A
       plain supply ramp starts the same reference through its gate
       capacitances even without its start-up branch. The start-up bench
       therefore also starts from the zero-current state, with the NMOS
       gates at 0 V and the PMOS gates at VDD, where only the start-up
       branch can start it.
     - bias_op at tt, slow and fast, and once at the four crossings. The
       start-up bench from the zero-current state.
     - open. It closes when the bias block's reference exists and its tail
       current is shown at all seven corners.
   * - V3
     - The quartered-NMOS patch would stop the layout's build.
     - serious
     - The patch sets the NMOS finger width to 1.25 um, but the pair
       primitive accepts 2 to 20 um. Once the VCO's layout places the
       primitive, the patched build raises a range error and both quartered
       entries fail to run. nmos_quartered_balance, which signoff catches on
       the schematic, then fails CI.
     - The pair primitive accepts every finger width that the kit's device
       accepts, with a case just past that floor. Both quartered entries run
       on the extracted VCO.
     - CI's faults step after the layout lands.
     - open. The pair primitive now takes the kit's floor of 0.15 um, and
       0.14 um is refused (``tests/test_primitives.py``). The VCO's layout
       places the pairs at the core's sizes, and the patched design builds
       at 1.25 um with no DRC error (VCO layout datasheet, section 5). The
       quartered entries ran on the VCO's own extraction in the faults run
       of 2026-12-25 15:50 UTC at commit fe8dd1d, but the unchanged
       design's tuning at slow took longer than signoff's 60 minutes a
       fault, so they ended with no verdict. Measured on the extraction,
       the patch leaves alpha_g at 2.13 at slow, over 2, and gm_ratio at
       1.14, inside its range, while the device ratio reaches 1.41 and the
       VCO stops oscillating at slow (VCO layout datasheet, Table 10.2).
       The entry nmos_quartered_device_ratio therefore joins the three. In
       CI's schematic run of 2026-12-25 16:08 UTC on branch wt-pex at
       commit a36b084, balance and device_ratio were caught, and the swing
       entry was not, since the patched schematic's amplitude at slow had
       not settled. It closes when a faults run on the extraction gives
       each entry its verdict.
   * - V4
     - The VCO never runs at the crossings with its own bias.
     - serious
     - The crossing decks feed IREF, VBIAS and VGATE from ideal sources, so
       the tail stays near 2.3 mA. The plain reference gives about 3.5 mA
       at 85 C with bcs, which is about 3.6 mA of supply against 3 mA, and
       about 1.6 mA at -40 C with wcs. At ff_rc_wcs the start-up already
       reads 1.712 V against the 1.65 V limit. No work item ran the
       crossings again after the bias went in.
     - The bias is built and placed before the crossing study. The study
       then runs on the extracted VCO with its own bias and keeps the
       coverage, supply, swing, start-up and both device-voltage rows. The
       EN-edge overstress at ff_rc_wcs is mended in the bias block.
     - ``signoff/vco-crossings.toml`` on the extracted VCO with its bias.
     - open. It closes when the crossings run on the extracted VCO with its
       own bias.
   * - V5
     - A rule against benches driving inner nets would stop the phase-noise
       sensitivities.
     - medium
     - Once the bias is inside the VCO, the varactor gate bias, the PMOS
       gate bias, the off-plate bias and the tail current are inner nets.
       The phase-noise bench steps each of them to measure its FM
       sensitivity.
     - The bench names each inner net that it drives with a small current
       step and drives no other. The varactor gates' sensitivity can be
       taken from Kvco.
     - A bench that drives an unlisted inner net is refused.
     - open. It closes with the phase-noise bench that names each inner net
       it drives.

================
7 Sixth review
================

Table 7.1 lists the five findings of the sixth review, a measurement of the
first repair's landing and a review of the next repair's text. As in
sections 4 to 6 the failing cases are the reviewer's, and a row closes when
its test or run exists and passes.

.. list-table:: Table 7.1 Sixth review
   :header-rows: 1
   :widths: 4 10 6 26 24 20 6

   * - ID
     - Title
     - Severity
     - Failing case
     - Fix
     - Test
     - State
   * - W1
     - The EN edge overstresses devices where the start-up bench never runs.
     - serious
     - The bench starts only at code 11, VTUNE 0 V and 100 fF, where both
       bits are on. The same deck at code 00, VTUNE 1.2 V and no load reads
       1.810, 1.701 and 1.859 V at tt, slow and fast on a varactor's gate
       to body. At code 00, VTUNE 0 V and 100 fF an off bank switch reads
       1.838 V at fast, over 1.65 V for 47 ns. The outputs' 0.47 V
       common-mode step at EN reaches every MIM-coupled node held through
       rppd.
     - A sweep of codes, VTUNE ends and loads outside CI, one second start
       at its worst point in CI, the device-voltage row over both starts,
       and a mend in the block.
     - The start-up post with two starts in both orders, and the sweep
       before and after the mend.
     - closed on the schematic. Runs startup_sweep before and after the
       mend (``doc/startup_sweep.md``) give 1.841 and 1.585 V at fast. The
       varactor gates are held at VBIAS until RELEASE, about 10 ns after
       EN, and the off plates sit at VDD/2. CI's second start runs at
       code 00, VTUNE 0 V and no load. ``tests/test_startup.py`` holds the
       two starts in both orders, a missing or garbled second start, and the
       30 ns second start against 160 ns at tt, slow and fast. Extraction
       judges the 65 mV margin again (issue 24).
   * - W2
     - The plan's tuning gain is taken at the swing floor.
     - medium
     - The varactor's large-signal C-V is taken at 0.6 V at every corner,
       so the plan reads 350.6 MHz/V at tt against the tuning bench's
       219.7. At tt's own 1.04 V swing the gain comes to about 233 MHz/V,
       and the gate resistor's sideband moves by about 4 dB.
     - C-V at each corner's own swing.
     - The plan's gain against the tuning bench at tt within 25%.
     - closed. ``tests/test_plan.py`` holds the plan's gain against the
       tuning bench at tt within 25% as a plain test, and takes each
       corner's own swing in a case where two corners' swings differ, in
       both orders. In run core_study (``doc/vco_design.md``, Table 7.4) the
       plan reads 225.7 MHz/V at code 00 against the bench's 201.8, and the
       gate resistor's sideband is -116.8 dBc/Hz at 1 MHz, 3.3 dB below the
       -113.5 of the swing floor. The numbers of the failing case above are
       the reviewer's, on an earlier core.
   * - W3
     - The capacitance check reads an extraction of another layout.
     - medium
     - With a 0.5 um Metal1 square added to a spiral cell's GDS after its
       extraction, the check passes, 0.8683 fF of Magic's 0.8632 fF. File
       times would decide wrongly after a copy or a rebuild.
     - The extraction records the SHA-256 of the GDS that it read, and the
       check compares it.
     - An extraction of another GDS fails; one of the current GDS passes.
     - closed. ``tests/test_check_capacitance.py`` fails the spiral's
       extraction once a Metal1 square is added to its GDS, naming both
       files and both hashes, and passes the current one and a copied build
       folder. A header without the lines, or with a garbled hash, fails.
   * - W4
     - A ring whose sides touch only at a corner point reads as closed.
     - medium
     - KLayout's merge joins polygons that touch at a corner, and 24 random
       cuts of a corner square up to the hole's edges all passed the ring
       check. Cut 0.2 um further they failed, but as "no guard ring" with no
       place.
     - Corner-point contact counts as a gap, and a corner gap is located.
     - A drawn ring of that shape fails with its place.
     - closed. ``tests/test_check_ring.py`` fails rings whose sides meet at
       one corner point, at each corner, and corner cuts up to the hole's
       edges and 0.2 um past them, each with its place inside the cut. The
       built rings of all eight drawn cells still pass.
   * - W5
     - The second start has no budget.
     - medium
     - A start is 160 ns, the longest transient of the spec step. A sweep
       of 4 codes, 2 VTUNE ends and 2 loads in CI would add 3,840 ns a
       pass, 13 to 29 minutes on 2 cores at the extracted cost.
     - The sweep runs outside CI. CI runs one second start, shortened only
       with a case that reads the same pair within 5 mV, and prints the
       simulated time that it adds.
     - The CI step times.
     - closed. The second start stops at 30 ns, held by the case in
       ``tests/test_startup.py``, and the start-up post prints that it adds
       30 ns a corner, 27 CPU s at 0.9 CPU s a ns. CI prints each step's
       time. The whole extracted budget stays with V1.
