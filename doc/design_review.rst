=============================
kilnwatch design review table
=============================

1. Plan review
==============

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. Each finding below was
shown with a failing case worked by arithmetic on the kit's model cards. The
table gives the case, its severity, the fix carried into the design, and the
test or run that covers it now. Where the covering part does not exist yet,
the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Compensation placed on Q1 and Q2 moves dVbe to 30.5 to 31.4 mV at
       27 C (ratio 100 to 106 uV/K), because a saturated unit's current is
       mostly the n = 1.96 component and does not follow Ic.
     - blocks the function rows
     - Compensation sits on its own Vbe transistor Q0 with its own unit
       current. The rotated pair Q1, Q2 carries none. A vbe pin is added.
     - function_typical, function_cold, function_hot; the planted fault
       ``comp_on_q1``, which attaches the units to Q1 and must fail
       function_typical
   * - 2
     - Units of four times a group's area give a spread ratio of 0.78 to
       0.85 at 27 C, because only ibei carries the HBT corner factor.
     - blocks vbe_spread
     - Unit size and the 6/5/4 assignment come from a three-corner sweep
       with the full card (``make compensation``, recorded in the
       compensation note).
     - vbe_spread; the sweep in the compensation note
   * - 3
     - nf rises with temperature (tnf = 1.5e-4 /K), so dVbe/T is 95.41 uV/K
       at -40 C and 97.79 uV/K at 125 C, outside one common window.
     - blocks the function rows and the model match
     - Separate cold and hot windows around nf(T)·(k/q)·ln 3. The model
       uses nf(T).
     - function_cold, function_hot; model_vbe_match (the model uses nf(T)
       and matches the transistors within 0.24 mV at -40, 27 and 125 C)
   * - 4
     - About 8 pF of gate on pbias puts the second pole at 0.55 MHz with
       gm2 = 25 uS, leaving 47 degrees at a 0.5 MHz crossover.
     - blocks the phase-margin rows
     - Second stage at 2.2 uA or more, crossover at or below 0.2 MHz,
       nulling zero on the second pole.
     - opamp_phase_margin, opamp_phase_margin_low_supply
   * - 5
     - The bias pair's mismatch was missing and the error sensitivities were
       taken at 27 C, so the Vbe term at 125 C is 1.25 C against 0.5 C.
     - costs margin
     - Qa:Qb is 8:64 and the budget is taken at 125 C.
     - temperature_error (model, 3 sigma of 20 samples at each of the three
       corners, with the bias pair's and Q0's mismatch in every sample)
   * - 6
     - lv_max_v over every lv device includes the vddd cells, which see
       1.32 V at the fast corner.
     - blocks lv_stress
     - The row covers the lv devices on vdda only (op-amp and comparators).
       The vddd cells are left out, because they run at their own supply.
     - lv_stress (the start-up bench lists the devices it checks, generated
       from the netlists)
   * - 7
     - A sample calibrated at -40 C trips 3.5 mV off at 90 C, because the
       trim LSB follows the PTAT tail.
     - costs margin
     - Kept, then mended by a temperature-flat trim step (finding 16).
     - comparator_hot_trip
   * - 8
     - The CPU budget of the first plan did not close on two cores.
     - could stop CI
     - DC trim search for the comparator bench, Nx = 8 compensation
       instances, faults on short benches.
     - CI wall time, recorded in the README. The whole-circuit start-up is the
       longest testbench (about 7 CPU minutes a run, 16 runs).
   * - 9
     - With the comparators on the compensated Vbe, a change from 5 to 4
       units moves their input by up to 4 mV and the range chatters.
     - blocks start-up and range function
     - The comparators read vbe1, which compensation does not touch. The
       controller adds hysteresis to the trim code.
     - startup at -40, -5, 60, 110 and 125 C; the threshold-ramp testbench,
       held by the project row range_single_change (exactly one range change
       while vth1 ramps 40 mV through vbe1 after ready)

2. Second review of the plan
============================

A second set of cases was found by reading the plan and the requirements.
Each is entered below with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Resistor and HBT corners vary independently. wcs HBTs with bcs
       resistors give about 5.9 C at 125 C, against the 3 C limit, and the
       locked corners pair them so that they cancel.
     - blocks temperature_error
     - The locked corners now cross them (slow_cold: wcs HBTs with bcs
       resistors, fast_hot: bcs HBTs with wcs resistors), R has an rppd
       body, and the compensation unit is sized on the crossed pairs
       (finding 10 below).
     - every transistor row at the crossed corners; temperature_error at
       slow_cold and fast_hot, the crossed pairs, missed and listed in
       ``signoff/pending`` (failure note 7.4)
   * - 2
     - No row checks the trim codes that the real controller finds with the
       real comparators. A polarity slip between kw_ctrl and kw_range ends
       the search at a rail code and leaves about 15 mV of offset while
       every row passes.
     - blocks comparator_offset in silicon
     - The calibration testbench gives the two comparators known unequal
       offsets (+6 mV and -9 mV through delvto of one input transistor),
       runs the whole circuit with the controller, reads the code that each
       trim DAC really applies, and measures in a second run the offset that
       code leaves on a replica of the comparator with the same offset. A
       bit-order slip on one trim bus, tried on a scratch copy of kw_top,
       left 19.2 mV.
     - calibration_residual_1, calibration_residual_2 (project rows, typical
       corner)
   * - 3
     - A sample by the shared ADC pulls vbe1 down for about a clock period,
       and the two-flop synchroniser passes the false decision to the range
       code.
     - blocks range function
     - The controller changes a decision only after 8 equal synchronised
       samples. The start-up bench switches a discharged 2 pF onto vbe1
       after ready.
     - startup (the project's own goal ``startup.wrong_range_us`` at 0)
   * - 4
     - The spread bench takes the range over three HBT corners within one
       mismatch sample, so the sample's own shift drops out of both ranges
       and a design with a true ratio of 0.68 passes.
     - blocks vbe_spread
     - One run holds 20 replicas of bias, mirror, Q0 and its units, so
       each total is formed over 20 mismatch draws inside the run (finding
       12 below).
     - vbe_spread, vbe_spread_stretch (two samples a corner)

3. Review of the first cut
==========================

The first cut was run again at corners that the locked limits did not hold,
and the changed plan was reviewed by reading and arithmetic. The findings and
what covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Resistor and HBT corners cancel in the first locked pairs. Q0's Vbe
       at 125 C moves +13.9 mV with wcs HBTs and bcs resistors and
       -11.6 mV with the opposite pair.
     - blocks temperature_error
     - Crossed locked corners. R on an rppd body with an rsil and rhigh
       pair that cancels the first-order TC. Compensation unit sized on the
       crossed pairs.
     - function rows and every whole-circuit row at the crossed corners;
       the sizing sweep in the compensation note; temperature_error, run at
       both crossed corners and missed (failure note 7.4)
   * - 11
     - kw_bias keeps a zero-current DC solution, so comparator_offset loses
       four runs after a reset and the opamp bench reaches its operating
       point only by the transient fallback.
     - blocks comparator_offset
     - A start-up with no zero-current DC solution. HBT self-heating off in
       kw_bias, which stays schematic.
     - bias_dc (plain operating point from the dead state), bias_restart,
       comparator_offset with a value in every run
   * - 12
     - The spread ratio is taken inside one mismatch sample.
     - blocks vbe_spread
     - 20 replicas a run, totals of mean plus and minus 3 sigma over the HBT
       sets, two samples a corner.
     - vbe_spread, vbe_spread_stretch
   * - 13
     - No run calibrates cold and trips hot.
     - costs margin
     - A project row that calibrates at -40 C and trips at 90 C, and
       calibrates at 125 C and trips at 30 C.
     - comparator_hot_trip
   * - 14
     - The error budget was priced at 27 C. At 125 C the crossed corner
       comes to about 7 C on the first cut and about 4.7 C at the floor of
       this kit.
     - blocks temperature_error
     - The design goes to the floor (rppd-bodied R, Q0 of 32 instances,
       unit count set at each range's hot end).
     - temperature_error with its three attempts in failure note 7.4; the
       row is missed and listed in ``signoff/pending``
   * - 15
     - The spread totals carry mismatch that compensation does not remove,
       and one dead replica in a run without compensation makes the ratio
       nearly zero.
     - blocks vbe_spread; a wrong pass
     - Q0 of 32 instances. A replica whose Q0 current is more than 20 %
       off the median voids the run.
     - vbe_spread; the spread script's tests, one of which plants a dead
       replica
   * - 16
     - With PTAT DAC and tail currents the trim LSB grows 1.56 times from
       -40 to 90 C.
     - blocks comparator offset in use
     - The trim DAC source is a small PTAT part plus Vbe over an rhigh
       resistor, so the step stays between 0.97 and 1.00 mV a code from
       -40 to 125 C (``make trim-lsb``, typical, no mismatch).
     - comparator_hot_trip; comparator_offset
   * - 17
     - The start-up proofs began inside the operating basin, and the
       weakest start-up corner left the locked set.
     - a wrong pass
     - bias_dc starts from the dead state. The same-direction pairs and a
       slow supply sweep are crossing runs.
     - bias_dc; the crossing runs
   * - 18
     - Self-heating switched off in the schematic returns in the extracted
       array, with the NaN that stopped the slow_cold, -40 C point.
     - voided runs on the extracted core
     - The drawn array keeps the kit's default self-heating, and every
       bench that holds it converges at slow_cold, -40 C.
     - function, core_match and startup on the extracted array


4. Review of the corners, drawn core and model
==============================================

The landed design was run again from a clean clone, its extracted netlists
were compared with the schematics device by device, and the plan's new
section on work beyond the specification was reviewed by one reviewer who
had no part in it and was given only the specification and that plan. The
findings and what covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The extracted array holds each rotated group as one npn13G2 of
       Nx = 8 (one mismatch draw of 10 %) where the layout draws eight
       Nx = 1 instances. σ(ΔVbe) is 0.057 mV extracted against 0.0176 mV on
       the schematic, and one phase 3.0 to 3.6 mV against 1.1 to 1.2 mV.
     - a pessimistic figure; no design defect
     - Recorded as a limitation of the extraction (failure note 1.6). The
       schematic figure is reported beside the extracted one, and the
       temperature error's pending reason names it. No device is re-sized.
     - dvbe_sigma on the extracted array; core_match on the schematic
       array, recorded in failure note 1.6
   * - 20
     - One phase of ΔVbe is about 12 °C of reading, and nothing told the
       reader to average the phases or how long to wait after dem_step.
     - blocks correct use
     - The datasheet's read-out section gives the phase averaging, the
       single-phase σ and the settling time. The settling time is a row.
     - dem_settle (every corner, −40 and 125 °C)
   * - 21
     - temperature_error cannot close at the crossed corners (slow_cold
       mean −3.19 °C), and a user who needs ±3 °C has no trimmed figure.
     - leaves users without a usable accuracy
     - out_of_reach in the specification's limits with three recorded
       attempts. A one-point trim in the model at T0 = 50 °C with its own
       coefficients.
     - temperature_error (out of reach), temperature_error_trimmed
   * - 22
     - The bias current's σ of 2.6 to 2.8 % is the largest mismatch term of
       the spread totals and of the temperature error.
     - costs margin
     - Qa:Qb of 16:128, Qa at three times Qb's current (ln 24 across R),
       and an op-amp load of four times the area, from the measured split
       (failure note 10.1).
     - bias_current_sigma; vbe_spread_stretch
   * - 23
     - Drawing the bias leaf or the trim DAC brings back HBT self-heating
       that stalled the dead-state operating point at slow_cold, −40 °C.
     - blocks rows
     - The blocks without HBTs are drawn first. The bias leaf and the DAC
       are drawn only after bias_dc, opamp and comparator converge there
       with self-heating on.
     - bias_dc, opamp and comparator converge at slow_cold, −40 °C with
       self-heating on in both blocks, figures unchanged (kilnwatch drawn core, section 5)
   * - 24
     - The op-amp's offset comes mostly from its 4/8 µm NMOS load, so a
       larger input pair alone does little, and the bias current's σ is
       largest at −40 °C.
     - blocks bias_current_sigma
     - The load is 8/16 µm. The row is held at both temperature ends.
     - bias_current_sigma at −40 and 125 °C
   * - 25
     - A trim from one read freezes that read's noise, about 1.5 °C (3σ) at
       125 °C, which a noiseless model never shows.
     - a wrong pass
     - The trim averages 36 reads. The row adds the frozen noise (from
       .noise) and a ±0.1 °C error of T0, both labelled estimates.
     - temperature_error_trimmed
   * - 26
     - A ratio error of the rotated pair is a gain error that the trim
       leaves whole at the hot end, so ±1.0 °C does not close.
     - blocks the trimmed row
     - ±1.5 °C binding and ±1.0 °C as stretch. The model bench prints the
       ratio term from the extracted array and the schematic figure.
     - temperature_error_trimmed and its stretch row; ratio_term_c
   * - 27
     - A larger ΔVbe across R raises the loop's feedback factor, so the
       crossover moves up and the margin at slow_cold, 1.62 V falls. The
       trimmed figure with compensation off needs its own coefficients.
     - costs margin; a misleading figure
     - The Miller capacitor is scaled by ln 24 / ln 8 and the nulling
       resistor follows the moved pole (phase margin at least 58.7°). The
       compensation-off trimmed figure uses coefficients fitted at typical
       with the compensation off.
     - opamp_phase_margin rows; temp_error_trimmed_off_c

5. Review of the split bias generator
=====================================

The bias generator was split into a leaf (Qa, Qb, R and the start-up,
kw_bias) and the op-amp beside it under a parent that only connects
(kw_ptat), so that both can be drawn and simulated from their extracted
netlists. One reviewer who had no part in the change was given only the
specification, the changed plan and the four block netlists, and ran
schematic decks of its own at seven corners. The flat netlist is the same
as before the split, so every case found is a property of the circuit or
of the decks, not of the split. The findings and their state are listed
below. The state column names the runs of ``signoff sim`` made on
2026-12-24 with the split and the drawn op-amp.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Affects
     - Fix
     - State
   * - 37
     - A plain ``op`` of the loop with the mirror at −40 °C and 1.98 V
       fails at ss (every stepping method) and completes at ff only
       through ngspice's transient fallback, with branch currents that
       differ from a settled supply ramp (ia:ib = 2.68 against 3.00,
       31.6 µA against 7.95 µA of supply current).
     - every bench that takes a current from an operating point
     - The testbenches start from the dead state with their own gmin steps
       (``gminfactor=10``) and read a figure only when a 1 s RC charged by
       a true DC solution is high, so a transient fallback gives no figure
       and fails the row.
     - closed: bias_dc and opamp at slow_cold and fast_hot, −40 °C,
       1.98 V converge by DC (PTAT ratio 1.0021 at both, margin 66.0° and
       63.9°)
   * - 38
     - The leaf's comment said the dead-state point at slow_cold, −40 °C
       converges with self-heating on. With ngspice's default steps it
       does not, with self-heating on or off.
     - a wrong comment
     - The comment now names the bias_dc testbench's gmin steps, with
       which it converges (drawn-core notes, section 5).
     - closed: comment corrected; bias_dc at slow_cold, −40 °C in CI
   * - 39
     - With the mirror's other outputs held at a fixed 0.75 V, the loop
       gain at ss, 125 °C, 1.62 V is −925 at 10 Hz: the op-amp's output
       conductance is negative, the open loop has a right-half-plane pole,
       and a margin read as 180° plus the phase at crossover means nothing
       there (the closed loop was stable, one counter-clockwise
       encirclement). Doubling RT left it negative.
     - the phase-margin rows; the op-amp's comment on RT
     - With the mirror's real loads (the opamp testbench's load network)
       the loop gain at 10 Hz stays positive: +477 at slow_cold, 125 °C
       with the drawn op-amp (+1738 with the earlier one-finger pair and
       load), +56 at fast_hot, 125 °C. The testbench now prints the real
       part of the loop gain at 10 Hz and gives no margin unless it is
       positive; the op-amp's comment says when it turns negative.
     - closed for the locked corners: opamp_phase_margin rows; the
       output stage's copy of the tail current stays as it is
   * - 40
     - The plan labels the op-amp's inner nets but not the leaf's. Once
       the leaf is extracted, probes of nqb, sense and kick find no net,
       and the start-up testbenches fail.
     - bias_startup, bias_restart, bias_dc, bias_sigma, model
     - Every leaf net that a testbench probes is labelled in the layout
       (nqb, sense, kick, and nr1 to ns3 for the noise testbench).
     - closed with the drawn leaf (drawn-core notes, section 9)

The reviewer also worked the following cases, which hold. The loop's sign
is negative feedback (loop gain +532 at typical, 27 °C). The phase margin
with the parent's wire loads is 57.6° to 77.7° over seven corners, and
reaches 50° only with about 0.4 pF more on ib, far above any wire between
the two blocks. The estimated wire loads of the three files add up to
those of the single block, with none counted twice. Start-up from a supply
ramp and restart after dips to 0.9 V and 0 V settle at every corner run,
with an overshoot of about 3.4 times the final current after a dip. The
largest lv terminal pair is 0.87 V. The op-amp's systematic offset is at
most 0.66 mV, a 0.6 % current error. Qa and Qb stay separate devices under
the extraction's emitter-joining rule while no block uses Nx = 16 or 128
(reasoned), and self-heating raises a Qa emitter by about 0.6 mK
(reasoned). Whether the drawn leaf needs a substrate port was left to LVS.

6. Findings on the built circuit
================================

The findings below were met on the built circuit after the reviews above.
Each names the row or document that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Affects
     - Fix
     - State
   * - 41
     - XO1 to XO4 take their collector from the DAC's node source, 1.008 V
       at −40 °C, over the 1 V HBT limit.
     - misses a limit
     - An hv NMOS diode puts their collector at ncol, 0.29 to 0.42 V
       settled.
     - hbt_vce (failure note 13.1)
   * - 42
     - The datasheet gave no vdda rise time. A 1 µs rise at ff, 1.98 V,
       −40 °C takes the op-amp's lv input to 1.35 V.
     - undocumented limit
     - The datasheet asks for 10 µs or longer (section 4.1).
     - lv_stress, 10 µs ramp
