=========================
kilnwatch design failures
=========================

Each design failure met while building the front end is kept here with its
cause and its fix. Attempts on a row that is still missed are numbered under
that row.

1. Bias generator
=================

1.1 Right-half-plane pole in the broken loop
--------------------------------------------

The Tian probe at pbias showed -180 degrees of phase at DC, so the opened loop
had a right-half-plane pole. The op-amp's output stage copies its tail
current, and both come from pbias. With an undegenerated tail this cancels
the conductance of the hv PMOS load at the output, and the sign of the net
conductance was left to chance. A 100 kOhm rhigh under the tail lowers its gm,
which gives 0 degrees at DC and 31 to 50 dB of DC loop gain. A 150 kOhm
resistor on a one-unit tail cut the tail to 0.29 uA, so the tail became two
units with 100 kOhm.

1.2 Systematic offset of the loop amplifier
-------------------------------------------

The op-amp offset was 1.2 mV at 27 C and 5.5 mV at 125 C. At 125 C the first
stage output fell to 0.10 V, the load left saturation and the gain collapsed.
In weak inversion a wide lv NMOS (35 um) carries about 2.9 times the current
per square of a 4 um one, so sizing the second-stage device by W/L alone
mismatched it to the load. The second-stage device is now nine 4 um fingers at
L = 8 um, with an hv PMOS load of 11/5 um. The offset is -0.08 mV at 27 C and
-0.6 mV at 125 C (typical corner).

1.3 Loop-gain formula
---------------------

The first loop-gain formula in the opamp testbench returned 0.5 on a test loop
whose gain is 33.3. The testbench now combines the voltage and current
injections as T = (Tv·Ti - 1) / (Tv + Ti + 2), which returns 33.33 on that
loop.

1.4 Zero-current operating point
--------------------------------

The start-up kick of the first cut acted only on a supply edge, so a DC
operating point of the bias loop with its loads could land at zero current
(seen at typical, -40 C, 1.62 V and at fast_hot, -40 C, 1.98 V and 27 C,
1.62 V in scratch runs). A permanent trickle of 13 to 44 nA on pbias and a
kick-gated reset of the sense node were tried in scratch runs first. They
removed the zero-current solution, but the largest lv terminal voltage at ss,
-40 C and 1.98 V rose to 1.252 V (48 mV from the limit), so that change was
not taken. The fix is the static start-up of note 1.5.

1.5 Static start-up
-------------------

A short copy of a mirror unit is compared with a chain of long hv NMOS
devices (25 to 90 nA); while the copy carries less, an inverter holds a
pull-down on pbias, so the loop has no zero-current DC solution. A plain
operating point started from the dead state finds the PTAT current at every
corner, both temperature ends and 1.62 V (rows bias_dc and
bias_dc_low_supply, 0.3 to 2.3 % above nf·VT·ln 8 across R), the phase
margin stays at 68.1 degrees or more, and after a 20 us dip of vdda to 0 V
the current is back within 1 % in 3.5 to 4.2 us (row bias_restart).

The start-up was merged once, then taken out again, because with it the
hot-trip testbench failed in 19 of 20 typical samples: the mirror unit read
416 nA in one analysis and 433 nA in the next at -40 C. The CI run of commit
dfa90f9, without the start-up, failed the same 19 samples in the same way,
so the start-up was not the cause; note 3.9 gives the cause, which lay in
the testbench. The start-up is back in kw_bias.

1.6 dvbe_sigma on the extracted array (closed)
----------------------------------------------

dvbe_sigma on the extracted array rose to 0.0569 mV (limit 0.06) from
0.0321 mV between the CI runs of commits dfa90f9 and ddb7bd9, the same runs
that brought the static start-up into kw_bias, so the start-up was first
suspected. The cause is the extracted netlist, not the start-up. signoff's
extraction writes the emitters of a drawn npn13G2 array that share their
three nets as one device, and where their count equals an Nx that the
schematic uses elsewhere it writes one device of that Nx. Each rotated group
G0, G1 and G2 is drawn as eight Nx = 1 instances, and the compensation units
are Nx = 8, so each group comes back as one npn13G2 of Nx = 8 with one
mismatch draw of 10 % instead of eight draws that average to 10 %/√8. The
extracted netlist holds one nx = 8 device for each group against eight
Nx = 1 instances in the schematic, while Q0 keeps its 32 instances
(``grep '^X'`` of the extracted ``kw_bjt_array.spice`` in the run's
netlists folder against ``spice/kw_bjt_array.spice``). The 0.0321 mV of
dfa90f9, which a scratch copy with the first cut's kw_bias gave again, came
from the same inflated draws: a bias generator with other devices takes
other values from the seeded sequence, and with one draw for each group of
eight a figure of 20 samples moves widely between two such sets. That
sequence effect was not traced device by device.

The same 20 samples at typical, 27 C, give the figures below
(``signoff sim signoff/kilnwatch.toml core_match --corner typical --samples
20``, with ``--schematic`` for the schematic array, on commit db85097).

===================  =====================  ==================================
Array                σ(ΔVbe), 3 phases      σ of one phase (phase 0, 1, 2)
===================  =====================  ==================================
schematic            0.0176 mV              1.12, 1.23, 1.08 mV
extracted            0.0569 mV              3.59, 2.98, 3.51 mV
===================  =====================  ==================================

The extracted figure is pessimistic by about three times and is a
limitation of the extraction, not of the design. No device is re-sized to
step round it. The row is judged on the extracted array and is met, and the
schematic figure is reported beside it in the README and the datasheet.
The temperature error rows carry the same inflated ΔVbe mismatch in their
mismatch term.

2. Core
=======

2.1 Operating point of the loop with the core attached
------------------------------------------------------

A plain ``.op`` of the bias generator with the core attached failed to
converge at several corners and samples, or converged to the zero-current
state (14.7 mV or 0.03 mV of dVbe). Turning off HBT self-heating, rshunt and a
nodeset on pbias, ia and ib did not fix it at every corner, and the nodeset
broke the 27 C point. The function, vbe_spread and core_match testbenches
therefore settle the circuit from a 10 us supply ramp in a transient and read
its end, which agrees with ``.op`` to 0.01 uV where ``.op`` converges.

2.2 Values rounded between runs
-------------------------------

Values carried from one run to the next through string variables and
``meas`` lost digits (6 to 7 significant). The spread testbench now copies the
vectors between plots and prints its table with 12 digits.

2.3 Compensation switched off inside one transient
--------------------------------------------------

Switching the compensation units off in the middle of a transient left their
floating tie nodes charging slowly, so Vbe crept. The spread testbench holds
the units off from the supply ramp and only switches them in, which settles
to 1 uV within 10 us of the end of the enable edge.

2.4 Transients started from an operating point at full supply
-------------------------------------------------------------

The supply and control sources carried a dc value beside their ramp, and
ngspice solves the initial operating point of a transient with the dc value.
Every "ramp" therefore started from an operating point of the whole loop at
full supply, which took 2,181 Newton iterations of gmin stepping in the
20-replica spread deck, and then dropped the supply to 0 V at the first time
step. The sources in ``benches/core_bench.inc`` carry only the ramp, so the
initial point is the unpowered circuit.

2.5 Run time of the 20-replica spread deck
------------------------------------------

The first 20-replica deck (Q0 of 32 instances, units of 28 instances) took
5.5 core-minutes a sample with six transients, against a budget of 4. The
deck now uses KLU, a 1 us step limit and one transient per HBT set (the units
are switched in part way). With units of 40 instances the six runs of the
row took 1,090 s of CPU, about 3.0 core-minutes a sample (``signoff sim
signoff/kilnwatch.toml vbe_spread --corner typical,slow_cold,fast_hot -j 2``).

2.6 Timestep too small when the units are switched in
-----------------------------------------------------

With a 1 us enable edge the typical run stopped at 30.24 us, and with a 5 us
edge both slow_cold runs stopped at 26.5 us, in each case with "timestep too
small" in one replica's Q0 or unit instance. The tie nodes sit near Vbe while
the units are off, and grounding them pulls Q0 down to about 0.2 V. The first
failure went unnoticed, because ngspice carried on and the deck printed a
table from the truncated run. The enable edge is now 15 us, which keeps Q0
above 0.44 V during the dip, and the deck lists each run's end time, which the
post script checks. The function and core_match testbenches print no figure
when their transient stops short.

2.7 Spurious solutions in the compensation sweep
------------------------------------------------

The sweep of a lone diode-connected instance with self-heating gave currents
that jumped sign below 0.5 V at bcs and 90 C, and stopped at 0.21 V at wcs and
125 C, and with units of several mA at the top of the range it met the same
trouble as the testbenches. The sweep now runs with self-heating off (its
currents dissipate a few uW at most) over a window that follows the
temperature.

2.8 Spread ratio of the totals above 0.667
------------------------------------------

With Q0 of 32 instances, units of 28 instances of Nx = 8 gave a spread ratio
of about 0.675 at typical (second sample), against 0.667. The totals carry
6 sigma of mismatch, and the largest part is the bias current (sigma 2.6 to
2.8 % across the 20 replicas, from Qa:Qb and the op-amp offset), which the
compensation raises by about 1.2 times. The sweep now takes that measured
sigma, and the unit was raised to 40 instances (0.575 to 0.600 on the
transistors).

3. Range comparator
===================

3.1 Trim DAC linearity
----------------------

Bit 0 of the trim DAC gave 0.83 of its nominal step and the step at the sign
change was 1.8 LSB. Widths scaled from 1 um to 16 um brought in a narrow-width
error, and 2 um² units matched poorly. The DAC now uses equal 2u×6u fingers,
2^k of them for bit k, which gives 1.006 mV a code.

3.2 Trim pins in offset binary
------------------------------

The comparator testbench first drove the trim pins in offset binary while the
controller drives two's complement. The sign bit's steering is swapped in the
DAC, the testbench drives two's complement, and a test checks every code.

3.3 Decision time
-----------------

The decision from -5 mV to +0.5 mV took 2.27 us, over the 2 us target, because
the second-stage gate (1.68u/4u) loaded the first-stage output. The gate is
0.84u/2u at the same W/L, which gives 1.30 us.

3.4 Operating point fallback in the trim search
-----------------------------------------------

After each ``reset`` in the trim search the operating point of the bias
generator fell back to a transient one, which doubles the run time. A nodeset
on pbias fixed it at the typical and fast corners, but not at slow_cold, where
one run takes about 41 s of CPU.

3.5 Control-language traps
--------------------------

``let x = a < b`` failed with "no such variable", because ngspice reads ``<``
as input redirection (``lt`` is used instead). A ``let`` counter lost its
value after the first analysis, so the search keeps its state in ``set``
variables.

3.6 Comparator runs with no value
---------------------------------

In the first cut, comparator_offset gave no value in 4 of its 60 runs. A rerun
of the first cut's bench (``signoff sim signoff/kilnwatch.toml comparator
--corner typical --samples 20 -j 2``, and the same at slow_cold and fast_hot)
gave no value in typical samples 10 and 18 and slow_cold samples 1, 18 and 19,
while slow_cold and fast_hot sample 12 passed. Every case traces to the
operating point of kw_bias after a ``reset``.

- Typical sample 10: the fine sweep after calibration started from a new
  operating point, which landed in the loop's zero-current state. The output
  stayed at 2.3 mV over the whole sweep.
- Typical sample 18: the fine sweep at code 0 started from a transient
  fallback that left the output at 1.43 V, 1 mV below the trip, so the sweep
  began high.
- Slow_cold sample 1: the sweep at the calibrated code ran on a dead loop.
- Slow_cold samples 18 and 19: the transient fallback itself failed
  ("timestep too small" at xbias.xqa1, after the HBT self-heating limiter
  received NaN), so ngspice stopped.

The testbench now makes one DC sweep per code, from 50 mV below the threshold
in 25 uV steps, so that no operating point is sought on the steep part of the
transfer. A spare mirror unit is read after every analysis. The run gives no
figure when that current is outside 0.6 to 1.6 times the PTAT value
(0.5 uA at 27 C) or moves by more than 2 % between analyses at one
temperature. With the same kw_bias, typical gave 18 of 20 values, and the two
misses are that check (sample 10, the loop collapsed in the middle of the
sweep at code 0; sample 15, dead at the first search step). Slow_cold and
fast_hot gave 20 of 20. These remaining misses need a bias loop with no
zero-current DC state.

3.7 Trim step grows with temperature
------------------------------------

With the DAC source on pbias, the step followed the PTAT current while the
pair's gm stayed flat (a PTAT tail in weak inversion). ``make trim-lsb``
(typical) gave 0.780, 1.000, 1.214 and 1.341 mV a code at -40, 27, 90 and
125 C, a ratio of 1.556 from -40 to 90 C. A code found cold then leaves 56 %
of the cold offset uncorrected at 90 C. The source is now the sum of a small
PTAT part and Vbe over an rhigh resistor, made by subtracting a diode copy
(I1 - Vbe/R) from I1 + Ip. This gives 0.971, 1.002, 1.004 and 0.995 mV a code
at the same temperatures, and a range of +14.8 to -16.2 mV. At slow_cold and
fast_hot the characterization gives 1.25 to 1.30 and 0.80 to 0.83 mV a code,
because its ideal PTAT reference does not follow the resistor corner. In the
circuit the tail follows the resistor of kw_bias, so the step moves only with
the ratio of the two resistors (about 6 % at the bcs sheet resistances). The
hot-trip testbench (``signoff sim signoff/kilnwatch.toml comparator_hot_trip
--corner typical --samples 20 -j 2``) then leaves at most 1.50 mV after a cold
calibration and 1.21 mV after a hot one. A follower that forces Vbe across R was rejected,
because the gate of its hv NMOS would sit at Vbe + Vgs, about 1.6 V at
slow_cold and -40 C, which leaves the PTAT source that feeds it no headroom
at 1.62 V.

3.8 Operating point at -40 C in the hot-trip testbench
------------------------------------------------------

A plain operating point at -40 C after each ``reset`` failed in every search
step of typical sample 1 ("timestep too small" at xbias.xqa1). The search now
reaches its temperature by a DC sweep of the temperature from 27 C in steps
of at most 10 K, each point starting from the last. With the bias
self-heating switched off in a copy of the netlist, the sweep took 18 s
against 30 s for plain operating points, which fell back to transient ones.
With the kw_bias of this branch, 2 of 20 runs still give no value: the loop
ends 10 to 16 % above its PTAT current at -40 C in some search steps
(samples 16 and 17), and the current check stops the run.

3.9 Comparator testbench read the bias at the wrong temperature
-----------------------------------------------------------------

The hot-trip testbench failed its 2 % check on the mirror unit (416 and
433 nA between search steps at -40 C) in 19 of 20 runs. Two faults in the
testbench, not in the circuit, gave this. The temperature sweep's step was
printed rounded away from zero (-9.57143 from 27 C), so ngspice left out the
end point and every "-40 C" step was read at -30.4 C. And each sweep's first
point fell back to ngspice's transient operating point, whose short ramp
left the bias loop unsettled: the same sweep gave 392.6 nA at -40 C in 1 K
steps and 419 nA at -30.4 C in 10 K steps, and at 125 C search steps read
505 to 687 nA. The step is now cut toward zero, each bias line prints the
temperature that ngspice simulated and the run fails when it is more than
0.01 K from the one asked, and the decks allow 1000 Newton iterations
(itl1, itl2), with which no analysis falls back (392 nA at -40 C and 695 nA
at 125 C, equal to a 300 us transient). Run with
``signoff sim signoff/kilnwatch.toml comparator_hot_trip --corner typical
--samples 3 -j 3``, all three samples gave a value (at most 0.91 mV), in about
40 s each against about 2 min before.

3.10 Trip sweep with no operating point at -40 C
------------------------------------------------

With note 3.9 in place, 59 of the 60 comparator_offset runs gave a value
(``signoff sim signoff/kilnwatch.toml comparator --corner
typical,slow_cold,fast_hot --samples 20 -j 5``, worst 1.31 mV after
calibration), and the weak_start crossing 2 of 3. In slow_cold sample 17 and
weak_start sample 3 the search ran on a live loop and ended on a code, but
the operating point at the start of the trip sweep at that code, with cal
open and vin 50 mV below the threshold, was not found: gmin and source
stepping failed, and the transient fallback stopped with "timestep too
small" at xbias.xqa1. On copies of those decks, a temperature sweep from
27 C before the trip sweep, a 1 TOhm shunt on every node, and a transient
fallback of 100 us with a 10 us supply ramp each stopped at the same point.
Leaving out the nodeset on pbias let slow_cold sample 17 through, but at
weak_start sample 3 two search steps then found no operating point.

The search's operating points, with cal driven, were found in every run. The
trip sweep now starts there: the analysis sweeps vin twice, and its outer
step takes a source in series with the cal drive from 0 to -vddd, so the
second pass, which opens cal, starts from a solved point. The trip finder
reads only that second pass and fails unless it is exactly the second half
of the rows with the cal drive at 0. Both cases then gave a value
(0.44 mV and 0.66 mV after calibration). The whole row then gave 60 values of
60, at most 1.31 mV after calibration (``signoff sim signoff/kilnwatch.toml
comparator --corner typical,slow_cold,fast_hot --samples 20 -j 8``, 952 s of
wall time). The cost is at -40 C: a slow_cold run takes 150 s on average
against 46 s at typical, and sample 11 took 729 s. Reaching -40 C in the
search by a temperature sweep from 27 C, as the hot-trip testbench does, did
not shorten sample 11 (823 s in a scratch run), so it was not taken.

4. Controller
=============

4.1 Clock counted twice
-----------------------

In the first whole-circuit start-up, ready rose 81 us after the supply ramp
instead of about 142 us, with every wait half as long as designed. The input
adc_bridge had a band between in_low and in_high in which it reads unknown, so
each rising clock edge went 0 to x to 1, which Icarus counts as two positive
edges. The bridge now has one threshold at half of vddd.

4.2 Range code and ready on the same clock edge
-----------------------------------------------

The threshold-ramp testbench counted two range changes after ready where one
was expected. The range register left its reset value (mid) on the same clock
edge on which ready rose, so the output buffers moved range and ready
together, and the change to the real range could land a few nanoseconds after
ready. Ready now follows one clock after the first range decision, so a
reader that waits for ready never sees the reset code.

5. Testbenches
==============

5.1 Range-change counter read < and > as redirection
----------------------------------------------------

The first threshold-ramp run counted 18,922 range changes. The counting loop
compared vectors with < and <>, which ngspice's control language reads as
redirection. The loop was moved into ``benches/range_changes.inc`` with gt and
ne, and it has known-answer tests.

5.2 Calibration check rerun the controller in a DC analysis
-----------------------------------------------------------

The first calibration testbench ran the whole circuit with the controller in
a transient and then swept replica comparators in DC analyses in the same
ngspice run. The d_cosim controller cannot start again, and ngspice warned of
mismatched co-simulator port counts at each DC analysis, so the run was void.
The trip sweep is now a second ngspice run started by
``benches/calibration.py`` with the codes that the first run found.

5.3 Trim nodes alone miss a slip after the level shifters
---------------------------------------------------------

Reading the controller's code from the level-shifted trim nodes cannot see a
bus wired wrongly between the level shifters and the comparator. With the bit
order of one bus reversed, the code read there (9) gave 3.9 mV on a correctly
wired replica while the real comparator was 16 mV off. The code used for the
replica is now read from which switch of every steering pair in the trim DAC
carries the current.

5.4 Threshold kick at the end of the calibration short
------------------------------------------------------

Reading vth1 exactly at the falling edge of cal caught a 14 mV kick from the
input switches (0.5733 V against 0.5872 V). The calibration testbench reads
the pins and pbias 1 us before that edge.

5.5 Servo of the bias leaf testbench
------------------------------------

The first bias_block testbench set the unit current as 1 nA plus 0.1 A/V
times V(ia) - V(ib). Its operating point settled with a current of -2e-19 A
and a PTAT ratio of 0 at every corner. A servo that may reverse the current
has a second solution just below zero, where gmin sets both nodes and
V(ia) - V(ib) is -10 nV. With the current held at 1 nA or more by max(),
the Newton steps drove milliamperes into the HBTs, whose self-heating then
returned NaN, and gmin and source stepping failed at typical and fast_hot.
The servo now follows a tanh between 1 nA and 2 uA with a 10 uV scale, and
every corner converges by dynamic gmin stepping, V(ia) - V(ib) within 6 uV.

6. Drawn core
=============

6.1 pSD rings of neighbouring npn13G2 cells
-------------------------------------------

The first array placed npn13G2 cells at a pitch of 7.0 x 7.4 um. The pSD rings
of neighbouring cells were 0.30 and 0.29 um apart, under the 0.31 um of
pSD.b, and DRC reported 168 places. The pitch is now 7.1 x 7.5 um.

6.2 Dummy emitters left open
----------------------------

LVS found 40 npn13G2 with an unconnected emitter. Every terminal of a dummy is
vss, and the script joined collector and base on the strap but took the
emitter to its track only when it differed from the base. A dummy's collector
is now also strapped to its emitter on Metal2.

6.3 Metal2 end enclosure on a narrow collector
----------------------------------------------

The collector strip of an Nx = 1 cell is 0.24 um high. The Metal2 tie from
emitter to collector ended below the top of its Via1 there (M2.c1, 28
places). The tie now ends 0.05 um beyond the via on every cell.

6.4 Separate wells in the mirror row
------------------------------------

hv PMOS cells placed 0.7 um apart left their NWell and ThickGateOx regions
separate (TGO.e, NW.b1), and the kit's ntap1 cell brought nBuLay that broke
NBL.c and NBL.d. The PMOS cells now abut so that their wells merge, and an n+
tie drawn along the bottom of the row inside the merged well holds every P+
region within the 20 um of LU.a.

6.5 Off-grid shapes in the op-amp
---------------------------------

The first DRC run of kw_opamp reported 3.1 Offgrid on nine layers (1,344
shapes). The ptap1 cells were spread evenly along each row and the Via1
stacks evenly along each source and drain strip, and both spacings were
divisions that fall off the 5 nm grid. Both positions are now rounded to
the grid.

6.6 Extracted op-amp offset against the schematic's
---------------------------------------------------

With the pair and the load drawn as halves for the common centroid, the
extracted op-amp gave -129 uV of offset at typical in the opamp_block
testbench and the schematic -369 uV, with the same gain. The load was one
8 um device in the schematic and two 4 um devices in the layout. In weak
inversion the model carries a different current per square at the two
widths, and only the drawn halves have the width of XM5's fingers, which
the sizing of XM5 assumes. The schematic now gives the pair and the load as
two fingers (ng = 2) at the same W and L, and both netlists give -129 uV
and 104.29 dB.

6.7 Loop figures moved by the op-amp's two-finger form
------------------------------------------------------

With the bias generator split into its leaf and the drawn op-amp, the
bias_dc and opamp testbenches were run at the typical corner
(``signoff sim signoff/kilnwatch.toml BENCH --corner typical``, 2026-12-24).
The PTAT ratio at 125 C rose from 1.0064 to 1.013 and at -40 C from 0.9989
to 1.002, both inside the row's 0.96 to 1.04. The phase margin at 125 C fell
from 58.8 to 57.6 degrees. The loop gain at 10 Hz and 125 C fell from 80.4 to
44.8 dB, with -40 C unchanged at 54.5 dB.

Cause: the op-amp's pair and load became two fingers each (note 6.6), which
moves its systematic offset. At 125 C the operating point of the loop gives
V(ia) - V(ib) = -0.11 mV against +0.64 mV before, and 0.75 mV across about
113 mV on R is the 0.7 % change of the ratio. The earlier 80 dB came from a
pole below 10 Hz that the new form does not show: from 1 kHz up both forms
give 42 to 46 dB at 1 kHz and the same crossover, so the earlier figure was not a
margin that the loop relied on. The same run with ``--schematic`` gives the
same loop gain (44.8 dB) and 59.1 degrees, so the gain and offset changes
come from the schematic's form, and the extracted wiring of the op-amp costs
1.5 degrees of margin.

Fix: none needed. The figures stand as the new results of the rows that
hold the loop.

6.8 rhigh length off the drawing grid
-------------------------------------

The first DRC run of kw_bias reported 3.1 Offgrid on eleven layers at the
three rhigh segments. The schematic gave them 5.614 um, and the PCell draws
the body from 0 to l, so one end lies off the 5 nm grid wherever the cell is
placed. The schematic now gives 5.615 um, which moves R by 0.001 %.

6.9 Metal1 notch at the start-up PMOS well tie
----------------------------------------------

The Metal1 link from the n+ tie to the source strip of XS1 ended 0.05 um
below the strip's own Metal1, a notch under the 0.18 um of M1.b (2 places).
The link now reaches into the strip.

6.10 Phase margin of the loop with the drawn leaf
-------------------------------------------------

With the extracted leaf in the loop, the opamp testbench at the typical
corner (``signoff sim signoff/kilnwatch.toml opamp --corner typical``,
2026-12-24) gave a phase margin of 57.01 degrees at 125 C and 64.99 at -40 C,
against 57.60 and 65.59 with the schematic leaf of the parent commit. The
loop gain and the crossover did not move.

Cause: the capacitance that the layout puts along R and on nqb. The segment
nodes carry about 8 fF each, the floating body nodes under the segments
7 fF each, and nqb 270 fF from its tracks through the npn block, against the
40 fF estimated. With 167 kOhm of R this delays the feedback through R. On
the schematic, the extracted totals of nqb, ia, sense and kick alone cost
0.24 degrees at 125 C (57.40), and the 42 fF from ia to nqb nothing; the rest
comes from the capacitance along R.

Fix: none needed. At slow_cold, the corner of the lowest margin on the
schematic, the drawn leaf gives 57.09 degrees at 125 C and 65.48 at -40 C
(same command with ``--corner slow_cold``, same date), 7 degrees above the
row's 50. The figures stand as results of the drawn leaf.

6.11 Largest lv terminal voltage in the start-up run (open)
-----------------------------------------------------------

The row lv_stress, the largest voltage across any terminal pair of an lv
device during the whole-circuit start-up, gave 1.262 V at typical, -40 C in
the CI run of commit e2ac698, against 1.104 V (slow_cold,
-40 C) in the CI run of 01829ae, when the op-amp and the comparators were
schematics with estimated wire loads. The row asks for at most 1.3 V, so it
is met with 38 mV to spare instead of 196 mV. A copy of that run that prints every
checked pair gave the largest across the input pair of comparator 1, from
its tail (ic1) to its first-stage output trim_down, 1.262 V, and the same
pair of comparator 2 1.170 V; every op-amp pair stays at 1.01 V or less.
Both comparators and the DAC that loads trim_down are now simulated from
their extracted netlists. The moment in the run at which that pair peaks,
and so the cause, was not traced in this session: the run keeps only the
figures, not the waveforms. It is the next step, with a copy of the run
saving ic1 and trim_down.

7. Error model
==============

7.1 Operating points of the core with units switched out
--------------------------------------------------------

The model testbench first took its points from plain ``.op`` runs of bias,
mirror and core. With a unit group switched out, its tie node floats, and
every run met a singular matrix on the units' internal nodes and fell back to
ngspice's transient operating point, four times in six. The testbench now
runs one transient from the supply ramp at each temperature, switches the
groups in one after the other and steps the rotation, and reads each setting
after its own settling time. A reading whose output still moves by more than
20 uV in the last 5 us gives no figure.

7.2 Substrate share of the unit current
---------------------------------------

Q0's current taken as the mirror unit less the tie ammeters was 4 % high at
27 C, so Q0's size came out as 28.8 instances instead of 32. The parasitic
pnp of a saturated unit carries part of its base current into the substrate,
past the tie. The model now counts that share (the card's isp) apart, and
Q0 and the unit groups come out at 32.0, 1280 and 320 instances of Nx = 1.

7.3 Q0 at 125 C
---------------

With the ideal diode law the model missed the transistors by +3.2 mV with
four units at 125 C and by 0.9 mV with six. Three terms of the card were
missing. The forward Early factor of the transfer current follows the
base-emitter depletion charge, whose built-in potential falls with
temperature. The collector-substrate junctions of Q0 and of every unit group
switched out leak 3.5 nA an Nx = 8 instance at 125 C, and the floating tie of
an off group passes that current from Q0's base. The -1 of the n = 2 diodes
is 0.75 % of their current at 0.33 V and 125 C. With all three the largest
difference is 0.24 mV (fast_hot, 125 C).

7.4 Temperature error at the crossed corners (open)
---------------------------------------------------

temperature_error is missed at both crossed corners. In the model run of
commit 7d74171 (``signoff sim signoff/kilnwatch.toml model --corner
typical,slow_cold,fast_hot --samples 20``, the same bench and coefficients
as CI) the row's figure is -4.44 C at slow_cold (mean -3.19 C, sigma
0.42 C over 20 samples) and +3.88 C at fast_hot (mean +2.65 C); typical gives
-1.76 to +1.86 C. The worst point is 125 C in the hot range. The mean alone
misses at slow_cold, where wcs HBTs and bcs resistors (R x 0.89) both raise
Q0's Vbe, so no change to matching can close the row. The budget of the
architecture put this corner at about 4.7 C at the floor of the kit.

Three changes to the design were tried with the model. Each takes the block
simulations of every sample of that run, applies the change to the model's
parameters, fits the read-out again on the typical samples and takes the
row's figure (``make error-attempts``). None was built, because none closes
the row.

1. Unit counts per range. Every one of the 27 assignments of 4, 5 or 6 units
   to the three ranges was tried. The best (cold 4, mid 6, hot 5) gives
   -4.37 C at slow_cold against -4.44 C for the built 6, 5, 4.
2. Larger compensation units. Units of 1.5 and 2 times their area give
   -4.22 and -4.11 C (slow_cold mean -2.79 C at twice the area). The unit
   sizing sweep of the compensation note already showed that more area
   trades the HBT term for a larger resistor term.
3. Q0 and Q1 at half or twice their unit current give -4.31 and -4.62 C.

The best figure of the built design stays -4.44 C, and the row stands in
``signoff/pending`` with that figure.

8. Continuous integration
=========================

8.1 Start-up run over its time-out
----------------------------------

In the CI run of commit 2a00d7c the start-up testbench at slow_cold and
110 C had not finished after the bench's 20 minutes, so startup, lv_stress
and range_hold had no value there and the run failed. The same run took 18
minutes in the CI run of commit b1d9dd3, with fewer benches beside it. The
circuit and deck are unchanged, and the time-out is now 40 minutes.

8.2 CPU time of the whole-circuit transients
--------------------------------------------

The start-up testbench took 7 to 15 CPU minutes a run, about 160 of the
340 core-minutes of CI. ngspice logged "Reducing trtol to 1 for xspice 'A'
devices": with the controller in d_cosim it tightens the truncation error
control of the whole circuit sevenfold, which gave about 100 time points a
clock period. ``set xtrtol=7`` before the transient restores the default,
and KLU replaces the sparse solver. A 40 us piece of the run took 83 s as it
was, 54 s with xtrtol, 76 s with KLU and 46 s with both. The start-up run
now ends at 165 us with the ADC sample at 150 us, 7 us after ready, and the
supply current is averaged from 155 to 165 us. At typical, 27 C the run
took 210 s against 549 s, with the same ready time and supply current and
lv_max_v 0.5 mV lower. The calibration and threshold-ramp testbenches got
the same two settings (184 s and 225 s a run, same figures).

In the comparator's trim search the operating point after every ``reset``
started from pbias at vdd - 0.9 V, and at slow_cold, -40 C, most of them
went through failed gmin and source stepping to the transient fallback
(29 s each). Starting from the pbias of the last operating point at the
same temperature, the same point converged by gmin stepping in 3 s. The
slow_cold runs took 111 s on average against about 155 s. A trip sweep of
+-20 mV in place of +-50 mV gave the same trip points and no visible saving.

8.3 Comparator trip sweeps at slow_cold
---------------------------------------

In the CI run of commit 4381bd7 three comparator runs at slow_cold took
1534, 861 and 289 s, against 80 s for most others, and cost about 44
core-minutes between them. In the CI run of the next commit, d71f1e3, with
other work on the machine, the first of them passed signoff's 30-minute
time-out, so comparator_offset had no value there and CI failed. The search
was fast in all three. The time went into the trip sweeps, which started
from the operating point with cal closed and opened cal at the first point
of a second pass, 20 mV below the threshold. Points there and near the trip
used up to the deck's 1000 Newton iterations before the transient fallback.

A limit of 100 iterations for the trip sweeps brought the three runs to
about a minute, but in a run of all 60 (``signoff sim
signoff/kilnwatch.toml comparator -j 7``) two slow_cold samples then ended
with "Transient op failed, timestep too small", and a limit on the sweep
iterations alone (itl2 = 100) failed one of five. That limit was not kept.

The two passes were there because an operating point with cal open, 50 mV
below the threshold, was once not found at -40 C from the first guess of
pbias. Started from the search's pbias it converges, so each trip sweep of
the comparator bench is now one pass from an operating point with cal open.
In a run of all 60 the slowest samples took 82 and 69 s, the runs took
about 60 core-minutes against 103, and every trip point was within 0.4 uV of
the two-pass sweep's. One slow_cold sample printed "Pivot for step = 2234
not found" while gmin stepping recovered a singular matrix between two
internal nodes of kw_bias's resistor, which the bench's log check read as a
failure. The log check now drops that warning as it already ignored the
singular matrix warning itself, and with it all 60 runs of that sim give a
value. The hot-trip testbench, whose sweeps run at another temperature than
its search, keeps the two passes.

8.4 Largest time step of the start-up transient
-----------------------------------------------

The start-up transient's largest step was its print step of 20 ns, as
ngspice takes the smaller of the print step and a fiftieth of the run. With
a largest step of 100 ns, the slow_cold run at 110 C took 138 s of CPU
against 196 s, with 6,400 accepted steps in place of 12,100 and the same
ready time, supply current and ADC dip (lv_max 0.7 mV higher). But at
typical, -40 and -5 C, the transient stopped with "Timestep too small" at
151.2 us, as the ADC's sample switch opened, in an npn13G2 of the array, so
startup, lv_stress and range_hold had no value there. With 50 ns, all 16
runs of the bench (``signoff sim signoff/kilnwatch.toml startup -j 4`` on
commit 1b2389f) give a value and meet their rows, with the same
ready time (143 us) and lv_max 1.104 V; typical, -40 C took 152 s of CPU
against 189 s, and slow_cold, 110 C 159 s against 196 s. The deck uses
50 ns.

Three other ways to cut CI's CPU time were tried and not kept:

- The Vbe spread testbench as two operating points per HBT corner set (units
  off, then on through ``alter``) in place of its transient: the operating
  point of the 20 replicas from the dead state failed gmin and source
  stepping and the transient fallback, and with 1000 iterations, gmin steps
  of 10 and a 1 TOhm shunt it had not finished after 15 minutes, against
  3 minutes for one corner set's transient. A third of that transient's
  time is ngspice's subcircuit and parameter expansion (45 s after each
  ``reset``), which the deck needs for each HBT corner set.
- The comparator's trip sweep in steps of 50 or 12.5 uV in place of 25 uV: at
  slow_cold, sample 1, the run took 95 s with either against 71 s, with
  about three times the Newton iterations. The search's five operating
  points take 28 s of the 71; KLU made them fail.
- The hot-trip testbench's sweeps as one pass from an operating point with
  cal open, its pbias from a temperature sweep to the trip temperature: at
  typical the two samples tried took 57 and 50 s against 58 and 54 s, with
  the same residuals to 0.1 uV, since the searches' temperature sweeps take
  most of the run. A slow_cold sample then ended on the loop off its PTAT
  current in the next search, which started from the carried-over pbias.

8.5 The bias loop solved again in every comparator analysis
-----------------------------------------------------------

In the CI run of fde5b20 the comparator and hot-trip testbenches took 58 and
26 of the run's 243 core-minutes. A copy of slow_cold sample 3 of the
comparator run (184 s there) took 158 s of CPU alone, with ``rusage`` after
each analysis: each of the search's five operating points started kw_bias's
loop of 144 HBTs again from its nodeset on pbias and needed dynamic gmin
stepping (20 s for the five), the trip sweep at code 0 took 18 s, and the
trip sweep at the searched code 118 s, 98 s of it in matrix factoring: the
matrix was reordered in that sweep and its fill-in grew from 1,594 to
67,261 non-zeros (the log holds a pivot not found between two internal
nodes of the loop's resistor). Without the loop, an operating point of the comparator took
0.4 to 0.8 s.

pbias drives only gates, so the generator's operating point does not depend
on the comparator's, the level shifters' or the code. Both testbenches now
solve the generator once at each temperature (an operating point, or the
temperature sweep from the corner's in the hot-trip testbench), and every
later analysis at that temperature replaces kw_bias by a source that holds
pbias at its value, to 0.1 nV (``.if`` on a parameter, then ``reset``). The
mirror, level shifters, comparator and DAC are simulated as before, and the
check on the mirror unit now asks every analysis at one temperature to
repeat the generator's current to 1e-4. The hot-trip testbench's trip
sweeps are one pass from an operating point with cal open, as the
comparator's already were.

Run with ``signoff sim signoff/kilnwatch.toml comparator comparator_hot_trip
-j 4`` on the changed testbenches: the 60 comparator runs took 13.6
core-minutes against 57.7 in the CI run of fde5b20, and the 20 hot-trip runs
9.8 against 25.8. Every trim code is the same, every offset before and after
calibration is within 0.4 uV of that run's, and every hot-trip residual
within 0.1 uV. Two of the 60 comparator runs fell back to ngspice's
transient operating point once, each in the generator's operating point,
against ten fallbacks in eight runs before. In the CI run of commit 01829ae
the two testbenches took 16.3 and 10.6 core-minutes, and the whole of
``.ci/run`` 168 against 243 in the run of fde5b20.

8.6 A clock source with no breakpoints (not kept)
-------------------------------------------------

A copy of the start-up run at typical, -40 C, from the CI run of fde5b20
took 158 s of CPU, with 7,863 accepted and 702 rejected steps. The 1 MHz
clock is a pulse source with 5 ns edges, whose four corners a period are
breakpoints: ngspice cuts the step at each one and grows it again towards
the 50 ns largest step. A clock of the same period with no breakpoints, a
B-source (vddd/2)(1 + tanh(sin(2 pi t/T)/(pi t_edge/T))) that crosses
mid-level on the pulse's crossings with the slope of a t_edge linear edge,
took 100 s with 4,043 accepted steps and gave the same supply current, ADC
dip within 0.01 mV and ready time within one 50 ns step. Run over the start-up,
vth_ramp and calibration testbenches (``signoff sim signoff/kilnwatch.toml
startup vth_ramp calibration -j 7``), the 16 start-up runs took 19.5
core-minutes against 48.3 in that CI run, but slow_cold at -5 C stopped at
70.0 us with "timestep too small" (its time is in the 19.5). With edges of 10 ns, that run passed in
74 s against 120 s for the pulse clock, but typical at -5 and 60 C stopped
the same way, each at a clock edge's mid-level (160.505 and 66.005 us). A largest step of 20 ns with the 5 ns edge saved only 4 % on
the failing run, and the trapezoidal rule moved the ADC dip by 1.7 mV. The
pulse clock stays.

8.7 Generator operating point with the drawn blocks
---------------------------------------------------

With the extracted comparator, DAC, op-amp and bias leaf, ``signoff sim
signoff/kilnwatch.toml comparator_hot_trip --corner typical --samples 6 -j
4`` (2026-12-24, on the sources of the commit that brings this note) gave
no value in four of six runs: the generator's first operating point at
27 C, after ``reset``, failed dynamic and true gmin stepping and source
stepping, and its transient fallback stopped with "timestep too small" at a
Qb instance. The comparator testbench failed the same way in one of four
typical runs. A copy of a failing run passed when the extracted leaf's dummy
HBTs or its parasitic capacitors were taken out, or the leaf's schematic
put in, so the fault lay in a generator operating point that converged
only just, and whose outcome followed the matrix's order and the mismatch
draw. A copy of a passing comparator run, with ``rusage`` after each
analysis, spent 34 s and 11,664 Newton iterations in that operating point,
of 53 s in all. The same operating point of kw_ptat and the mirror alone
took 3 s and 2,256 iterations.

Two bench changes mend it. The generator's analysis now starts from a
nodeset of ia, ib and nqb at their typical-corner values, moved to the
corner's temperature by their slopes, as well as pbias. And it leaves out
the comparator, its DAC and the level shifters, which pbias, a node of
gates only, does not see; the mirror's tail unit goes to ground in that
analysis. With both, the same six hot-trip runs and four comparator runs
(same commands) all gave values, every trim code and residual equal to
the runs that passed before to four digits, at 67 and 28 s a run.

Each operating point at a held pbias still spent about 1,000 of its 1,100
to 3,200 iterations in a first Newton pass that did not converge, before
dynamic gmin stepping solved it. ngspice's noopiter, which skips that pass,
cut the operating points at -40 C to 126 to 205 iterations but raised those
at 125 C to 2,146 to 4,161, and the run's time by 7 % only, so it is not
used. The held analyses now give that first pass ngspice's default of 100
iterations, and the generator's analysis keeps 1,000. The same runs then
gave the same codes, offsets and residuals, at 48 s a hot-trip run and 22 s
a comparator run, against 10.6 and 16.3 core-minutes for 20 and 60 runs in
the CI run of 01829ae, when every block but the array and the mirror was a
schematic.

The CI run of commit ddd0737 with these changes still lost comparator run
typical sample 20 in the generator's operating point. A deck of one
npn13G2 with all terminals at 0 V and a resistor divider
(``.temp 27``, the run's own header) prints "The temperature limiting
function received NaN" in the first Newton pass and needs dynamic gmin
stepping; the same device with its base at 1 V converges in 19 iterations.
Every dummy HBT of the drawn array, leaf and DAC has all terminals at vss,
so an operating point that starts from zero can meet the same NaN in its
first pass.
Without the leaf's dummies that generator operating point converged in 44
iterations; with them it failed, and with noopiter it converged by gmin
stepping in 2,438. Over the generator operating points of all 60
comparator runs of that CI run (the decks cut after the generator), noopiter
gave no failure against one, in 167,562 iterations against 154,115, so the
generator's analysis now skips the first pass. The opamp and bias_sigma
testbenches, whose slowest runs in that CI run fell to source stepping,
skip it too: on copies of their run folders, the 40 bias_sigma runs took
262 s of CPU against 584 s, and the opamp runs at fast_hot, -40 C 91 and
26 s against 114 and 90 s, every current, gain and margin the same to 1e-7.
It gave nothing on the model, core_match, dem_settle and vbe_spread runs,
whose time lies in their transients.

8.8 Two kit cell writers at once
--------------------------------

In the same CI run the planted fault comp_on_q1 gave no catch: its build,
``make layout`` in a copy, failed in ``layout/cells.py`` with "No such file or
directory: '/tmp/via_stack_code_pre.py'". The kit's PCell library writes a
preprocessed module of that fixed name into the temporary folder when it is
loaded and removes it again. Since the cells now follow every resistor size
in ``spice/``, both fault builds wrote the cells at once, and one removed the
other's file. ``layout/cells.py`` now loads the library with a temporary
folder of its own. Two runs of it at once (``layout/cells.py`` into two
folders, started together) then wrote all 36 cells each.

8.9 CPU time with the drawn blocks
----------------------------------

``.ci/run`` on a clean clone of commit ddd0737, the first with the bias
leaf, op-amp, comparator and DAC drawn, took 34 minutes of wall time and
13,538 s (226 core-minutes) of user time, over the 200 that CI may use.
Against the CI run of 01829ae (168), startup took 62 core-minutes against
42.5, model 30 against 20, bias_sigma 11 (its slowest run 4.6 minutes in
source stepping), comparator 20 against 16 and comparator_hot_trip 15
against 11 (each figure read from the start and end times of the bench's
run folders). A copy of one start-up run took 191 s of CPU without its 310
dummy HBTs (226 of them the array's, in the schematic of 01829ae too)
against 238 s with them, and the same with any one drawn block swapped for
its schematic or without the extracted coupling capacitors, within 5 %:
each dummy HBT, all terminals at vss, costs as much as an active one, and
no single drawn block carries the growth.

The benches changed, each with its figures equal to those of that CI run:
the comparator testbenches as in failure note 8.7, noopiter in opamp and
bias_sigma, and the first HBT corner set of vbe_spread set in the netlist
rather than by a ``reset`` that sets its 20 replicas up again (406 s of CPU
a run against 436 s, the same ratio to six digits).

In the CI run of commit e2ac698, after both were taken back, every
comparator run gave a value, and hot-trip run typical sample 20 gave none:
the generator's first operating point at 27 C, where its temperature sweep
starts, failed gmin and source stepping with noopiter and the loop's
nodeset, and its transient fallback stopped at a Qb instance. The row stands
in signoff/pending with the other 19 runs' figures. That run took 34 minutes
and 13,621 s (227 core-minutes) of user time. The CI run of commit 5c68ce4,
with that row pending, ended SIGNOFF OPEN with the same figures in every
row, in 31 minutes and 12,183 s (203 core-minutes): still over the 200 that
CI may use, an open item.

Two changes went through the CI run of commit 7871986 and were taken back.
KLU in the comparator testbenches, which had given the same trip points to
10 nV on two runs at 25 % less CPU, left 4 of the 60 comparator runs and 3
of the 20 hot-trip runs without a value: an operating point at a held
pbias, or the first point of a trip sweep, fell to the transient fallback
and stopped at a DAC HBT. The four failing comparator decks passed with the
default solver, with itl1 at 100 or at 1,000. The model testbench's windows
after the supply and each unit step, cut from 40 and 45 us to 30 us where
the outputs of the real circuit had settled within 20.2 us (all 63 runs the
same rows to seven digits, about 7 % less CPU), left the planted fault
r_rsil_only without a catch: its fast_hot run stopped on the settling
check, vbe1 still moving 25.8 uV over the last 5 us at 125 C, and a bench
that stops is no catch. That run took 211 core-minutes and 30.5 minutes.
Tried and not kept before it: the model testbench's largest step at 1 us
(no gain), reltol of 1e-3 in vbe_spread (8 % less CPU), and ngspice's
noopiter in the model, core_match, dem_settle and vbe_spread testbenches
(no gain). The CPU times of this
machine vary by up to half between two runs of the same deck at different
hours, so each comparison above ran both decks at the same time.

9. One-point trim
=================

The figures below come from the model run of commit db85097 (``signoff sim
signoff/kilnwatch.toml model --corner typical,slow_cold,fast_hot --samples
20``), read by ``python3 -m model.summary RUNS [T_0]``, which rebuilds each
sample's record from its parameters. They include the frozen noise of 36
trim reads and a T_0 known to 0.1 C, both estimates.

9.1 Trimmed fit with no fixed point
-----------------------------------

Refitting the read-out to typical samples trimmed with the read-out's own
coefficients did not settle in 30 rounds. A PTAT offset common to every
sample moves the trims and the fit together, so nothing holds it. Each
typical sample is now trimmed to the samples' mean X at T_0, and the
quadratics are fitted once to those trimmed samples.

9.2 Trim at 27 C
----------------

Trimmed at 27 C, the row gave -1.26 to -0.41 C at typical, -1.44 to -0.49 C
at slow_cold and -1.59 to -0.42 C at fast_hot, so fast_hot missed +-1.5 C.
The error that is not PTAT grows with the distance from T_0, and from 27 C
the 125 C end is 98 C away. Moving T_0 from 25 to 35 C moved the mean error
at 125 C from -0.33 to +0.11 C, more than the 0.2 C first estimated, and at
27 C, 3 C under vth1, several samples could trim in either the cold or the
mid range. T_0 is now 50 C, near the middle of the range and 20 C inside
the mid range, which gives +0.70 to +1.07 C, +0.79 to +1.11 C and +0.70 to
+1.25 C. 144 reads at 27 C would also have met the row (-1.44 C at
fast_hot), with less margin.

9.3 Noise and T_0 bounds added read by read
-------------------------------------------

Adding the two bounds to every read with that read's own sign let a
sample's worst error change sign wherever its high and low extremes were
close. The row's sigma then grew with no physical cause, and slow_cold gave
-2.29 to +0.79 C at T_0 = 27 C. The largest shift that the two bounds cause
anywhere is now added to the sample's worst error with that error's sign,
which still bounds every read.

9.4 Trimmed fit held through T_0
--------------------------------

The least-squares fit leaves about 0.3 C of residual at T_0, which the trim
turns into a PTAT error of the same sign over the range. Holding the ranges
that contain T_0 to read T_0 exactly at the mean X removed it, but left
error curves of both signs, and slow_cold at T_0 = 50 C gave -3.07 to
+2.55 C. The plain least-squares fit is kept.

9.5 Trimmed error of two signs at slow_cold (open)
--------------------------------------------------

In the CI run of commit ddd0737, the first with the bias leaf, op-amp,
comparator and DAC drawn, temperature_error_trimmed gave 2.47 C at
slow_cold (mean + 3 sigma of 20 samples) against its 1.5 C limit; typical
and fast_hot stayed within it. No sample's error passed 1.03 C. The row takes
each sample's largest error over the grid with its sign, and the trimmed
slow_cold curve has two peaks of opposite sign and near-equal size: the
corner's run without mismatch gives +0.67 C near 83 C, and samples 5 and 7
give -0.67 and -0.59 C near 103 C, before the 0.31 C of the noise and T_0
terms is added in the direction of the peak. So 18 samples gave +0.80 to
+1.03 C and two gave -0.97 and -0.89 C, and the sigma of a figure that takes
one of two signs is about half their distance. In the CI run of 01829ae the
mean - 3 sigma to mean + 3 sigma band of the row lay within +0.73 to
+1.16 C at all three corners. The drawn blocks
draw their mismatch under new device names, so every sample of this run is
a new draw, and sample 7 carries the largest dVbe term of the set (-0.39 C,
from the extracted array's one draw a group, failure note 1.6).

The row stands in signoff/pending with this figure. The figure is the
bench's own, and a figure that judges the band at each temperature, rather
than the signed worst point of each sample, is the open fix; the limit and
the 3 sigma statistic stay as they are.

10. Bias current mismatch
=========================

10.1 PTAT current sigma above 1.4 %
-----------------------------------

The PTAT branch current of the first cut (Qa:Qb = 8:64, both branches at
1 uA, op-amp load 4u/8u) had a sigma over mean of 2.45 % at -40 C, 2.23 % at
27 C and 2.05 % at 125 C, against the 1.4 % of the bias_current_sigma row
(``signoff sim signoff/kilnwatch.toml bias_sigma --corner typical --at
temp=-40,27,125 --samples 20``, extracted mirror). The contributions below
were split with the kit's mm_ok instance parameter in copies of the
netlists. Switching a group off also changes the draws of every
device after it in the netlist: with the input pair off the sigma rose to
3.31 %. Each figure is therefore the sigma of the per-sample difference
between two runs whose earlier devices keep their draws (the op-amp and Qa:Qb
off against Qa:Qb alone off for the load, the mirror off against all on with
the schematic mirror for the units).

The split is given in the following table, as sigma over mean of the current.

=========================================  ========  ========  ========
Mismatch of                                 -40 C     27 C      125 C
=========================================  ========  ========  ========
every device (the whole sample)             2.45 %    2.23 %    2.05 %
Qa:Qb, 8:64                                 2.05 %    2.05 %    2.01 %
op-amp load, 4u/8u                          1.68 %    1.26 %    0.87 %
op-amp input pair, with R and the rest      0.88 %    0.69 %    0.52 %
mirror units, ia and ib                     0.12 %    0.10 %    0.07 %
=========================================  ========  ========  ========

At -40 C the load is 0.71 mV at the input and the pair 0.37 mV, against a
loop voltage of 42.5 mV. Three changes act together. Qa and Qb are 16 and
128 instances. Qa runs at three times Qb's current, from three mirror units
against one, so the supply current is unchanged, and the loop holds
nf·VT·ln 24 across R, 1.53 times more than before. R is three of the former
chains in series (167.4 kOhm for one 0.5 uA unit). The load has four times
its area at the same W/L (8u/16u). The feedback factor is 1.53 times larger,
so the Miller capacitor grew by that factor and the nulling resistor followed
the moved pole. That gave a lowest phase margin of 66.7° before the load was
changed (``signoff sim signoff/kilnwatch.toml opamp --corner CORNER`` at
typical, slow_cold and fast_hot, both temperature ends, own supply and
1.62 V). The larger load lowers its mirror pole, and the lowest margin is
now 58.7° (slow_cold, 125 C). The sigma is now 1.13 % at -40 C, 1.02 % at
27 C and 0.94 % at 125 C (the same bias_sigma command). The 27 C figure
comes from a run that started each sample from the dead state. At -40 C that
start and the start of note 10.2 give the same currents.

With the smaller bias term the spread ratio of the totals is 0.428 to 0.495
over the six samples of the vbe_spread row (``signoff sim
signoff/kilnwatch.toml vbe_spread --corner CORNER`` at typical, slow_cold and
fast_hot), against 0.537 to 0.614 before, so vbe_spread_stretch is now met.
dvbe_sigma reads 0.0409 mV (``signoff sim signoff/kilnwatch.toml core_match
--corner typical --samples 20``) against 0.0569 mV before (note 1.6).
Qa:Qb of 144 instances makes each run of the comparator testbench about
20 % longer (four samples at typical: 202 s of CPU against 169 s).

10.2 Dead-state operating point of a mismatch sample
----------------------------------------------------

Started from the dead state, as in the bias_dc testbench, sample 19 at
125 C met a singular matrix among Qa's parallel instances, and ngspice's
transient fallback failed after 11 minutes. The bias_sigma testbench now
starts pbias one unit's Vsg below vdda and leaves the start-up to bias_dc.
Any run that still falls back to a transient prints no current, so the row
has no value.

10.3 Dead-state operating point at the weak_start crossing, 125 C
------------------------------------------------------------------

The bias_dc testbench was run again at the crossing corners after the
re-sizing (``signoff sim characterization/crossings.toml bias_dc --corner
weak_start,fast_same,fast_hot_low -j 1``). Ten of twelve runs met the row
(0.9975 to 1.0113). At weak_start, 125 C, at its own supply and at 1.62 V,
the plain operating point from the dead state met singular matrices at the
internal collector and base nodes of Qa and Qb instances, gmin and source
stepping failed, and ngspice's transient fallback stopped with a timestep
too small, so no figure was given. It is the same kind of failure as note
10.2, among the 144 parallel instances of the 16:128 pair, where the 8:64
pair gave 1.0127.

Cause: the gmin steps of 3 that the testbench set for the op-amp's dead
inner nodes at -40 C were too fine for the many parallel HBTs, whose
conductances at zero current leave the matrix near singular at each step.
KLU solved the case in one pass but then failed fast_same, -40 C, at 1.98 V
(singular matrix at a load transistor's internal node), so it was not kept.

Fix: gmin steps of 10 (``gminfactor=10``) in ``benches/bias_dc.sp``, the
circuit unchanged. On commit 0af0017 all 12 locked runs give the figures of
before (0.9987 to 1.0093) and all 12 crossing runs meet the row (0.9975 to
1.0113; weak_start, 125 C gives 1.0070 at both supplies).

11. Settling after a rotation step
==================================

11.1 Sparse solver stalled at the start of the supply ramp
----------------------------------------------------------

The settling testbench (``benches/dem_settle.sp``) with the extracted array
ran at -40 C in one minute, but at 125 C (typical corner) it had not reached
1 us of the supply ramp after 15 minutes of CPU. Its initial point needed gmin
stepping with a missing pivot in the sparse solver, which the core testbenches
without level shifters and buffers do not show. The same deck on the
schematic array, and the deck with KLU selected, reach the end of the run in
under a minute, so the deck selects KLU.

12. Drawn comparator
====================

12.1 Decision slower on the extracted block
-------------------------------------------

The block testbench (``benches/comparator_block.sp``) gave a decision of
1.041 us at the typical corner on the extracted comparator, against 0.754 us
on the schematic with its estimated wire loads (0.977 against 0.702 us at
slow_cold, 1.125 against 0.821 us at fast_hot). The row allows 2 us and is
met at every corner.

Cause: the estimated loads were low. Magic extracts 15.5 fF on trim_down
and 16.9 fF on out, against 4 and 5 fF, because every net runs on a Metal3
track across the block to its riser. The load's halves also add junction
perimeter on trim_up and trim_down.

Fix: none to the circuit. The estimated loads are removed and the row is
judged on the extracted block.

12.2 Wider offset spread before trim in the comparator testbench
----------------------------------------------------------------

With the extracted comparator, the comparator testbench at the typical
corner gave offsets before trim of 0.288 to 8.013 mV over 20 samples,
against 0.607 to 4.113 mV on the schematic. The offsets after trim stayed
within 0.94 mV (0.911 mV before).

Cause: the extracted netlist holds 15 devices in another order, so the same
seeds draw other mismatch numbers for each device, and 20 samples leave the
spread to chance. The comparator alone with an ideal tail, 300 samples each,
gives an input offset of σ = 2.08 mV on the schematic and 2.11 mV on the
extracted netlist.

Fix: none. The split devices keep the schematic's mismatch.

12.3 Half of the injected offset in the calibration testbench
-------------------------------------------------------------

With the extracted comparator, the calibration testbench at the typical
corner found codes 1 and −6 and left residuals of 0.995 and 0.247 mV,
against codes 5 and −11 and residuals of 0.090 and 0.987 mV on the
schematic. The injected offsets are +6 and −9 mV, so the codes had moved by
about half the injection.

Cause: Magic writes one half of XM1 with source and drain swapped
(``itail vth trim_up``). The testbench found the pieces on the threshold
side by their drain first, so only one of the two halves got the injected
offset. Its injection check compared only the pieces found, so it passed.

Fix: the testbench finds the input pieces, and the trim DAC's switch
pieces, with source and drain in either order, and a test case holds a
swapped piece. The rerun finds codes 5 and −11 again, with residuals of
0.122 and 0.931 mV.

12.4 Load far from a substrate tie
----------------------------------

A latch-up check of the kit's rule LU.b that measures every part of the N+
Activ outside an n-well, rather than each whole shape, flagged the
comparator's n-type row at (21.73, 6.35) um: the middle of the load XM3/XM4
lay more than 20 um from both ptap1 ties, which sat only at the row's ends.
The kit's own deck, which tests each shape as a whole, passed it.

Cause: the row's only ties were at its two ends, 41 um apart.

Fix: a ptap1 tie on each side of the load, so the row reads ptap, XSN1,
XSN2, ptap, XM3 XM4 XM4 XM3, ptap, XM5, XM6, ptap, and both outer halves
of the load have the same neighbour. The block grows by 3 um in width.

13. Trim DAC
============

13.1 Copy transistors above 1 V from collector to emitter
---------------------------------------------------------

The row hbt_vce, the largest collector-emitter voltage of any npn13G2 in
the whole-circuit start-up, gave 1.0079 V at typical, −40 C (``signoff sim
signoff/kilnwatch.toml startup --corner typical --at temp=-40`` on commit
3bf2b88), against at most 1.0 V. The largest was the trim DAC's node
source, the collector of XO1 to XO4.

Cause: an on steering switch has its gate at vss, so source sits one hv
PMOS source-gate voltage above ground, at a unit current of a few nA. The
switches' n-well is on vdda, so body effect adds to that voltage, and the
hv PMOS threshold rises as it gets colder. The DAC alone with one
comparator (schematic, code 0, both inputs equal) put source at 1.003 V at
tt and ss, −40 C, at 1.000 V at ff and 1.98 V, and at 1.102 V at ss and
1.98 V. Where trim_down rails high, source follows it, up to 1.05 V.

Attempt not kept: the switches in an n-well of their own on source. In
the DAC alone source fell by 0.27 to 0.49 V, and in the start-up run above
hbt_vce fell to 0.740 V, but lv_stress rose from 1.262 to 1.588 V. At the
end of the calibration search all five trim bits of comparator 1 flip at
once. A level shifter pulls its falling output down through a wide NMOS
and its rising output up through a 0.5/1 um PMOS, so the falling gate
lines lead. With the well on source, the gate-to-well capacitance of the
62 units coupled those edges into source, which fell to −0.31 V, and
through the on switches into trim_down, which fell to −0.69 V while ic1
stayed at 0.85 V (a copy of that run that saved the DAC's nodes).

Fix: XO1 to XO4 take their collector from a node of their own, ncol, one
diode-connected hv NMOS (XN, 10/1 um) below source, and the switches keep
their well on vdda. The same start-up run gives hbt_vce 0.737 V, the
Vce = Vbe of the diode-connected HBTs at −40 C, lv_stress 1.262 V and
ready at 143.0 us as before. In a copy of that run ncol peaks at 0.541 V
during the supply ramp and settles at 0.342 V. In the DAC alone ncol
stays at 0.29 to 0.42 V at the three corners and with ss at 1.98 V or ff
at 1.62 V, so XO's base-collector junction is at most 0.35 V forward, and
the DAC's source current moves by less than 1 %. The start-up run takes
3 % more CPU (318 s against 310 s, one run of each beside the other).

trim_dnl gives 0.310, 0.370 and 0.248 LSB at typical, slow_cold and
fast_hot on the extracted block, against 0.316, 0.375 and 0.254 LSB before.
The new device changes the mismatch draw of every device after it. On the
schematic the worst steps moved from 0.305, 0.369 and 0.238 to 0.364,
0.440 and 0.285 LSB, and the schematic with XN moved to the end of the
netlist gives 0.305, 0.369 and 0.237 LSB again.

comparator_hot_trip, a listed miss, gave 0.163 to 1.411 mV in its 19 runs
with a value in the CI run of commit 8180023, against 0.187 to 1.136 mV in
the CI run of e2ac698, and sample 20 still gives none. XN is the 17th
device of the extracted DAC, so the devices after it draw other mismatch
numbers, and the residual of each sample moved by −0.58 to +0.70 mV. With
the same draws (``signoff sim signoff/kilnwatch.toml comparator_hot_trip
--corner typical --schematic`` on 3bf2b88, and on 8180023 with XN moved to
the end of the netlist), samples 1 to 19 agree within 0.03 mV, sample 20
ends one code apart (1.129 mV before, 0.137 mV with XN), and the worst is
1.086 mV against 1.129 mV.
