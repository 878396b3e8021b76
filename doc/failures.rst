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

2. Core
=======

2.1 Operating point of the loop with the core attached
------------------------------------------------------

A plain ``.op`` of the bias generator with the core attached failed to
converge at several corners and samples, or converged to the zero-current
state (14.7 mV or 0.03 mV of dVbe). Turning off HBT self-heating, rshunt and a
nodeset on pbias, ia and ib did not fix it at every corner, and the nodeset
broke the 27 C point. The function, vbe_spread and core_match testbenches
therefore settle the circuit from a 10 us supply ramp in an 80 us transient
and read the last point, which agrees with ``.op`` to 0.01 uV where ``.op``
converges.

2.2 Values rounded between runs
-------------------------------

Values carried from one run to the next through string variables and
``meas`` lost digits (6 to 7 significant). The spread testbench now copies the
vectors between plots.

2.3 Compensation switched off inside one transient
--------------------------------------------------

Switching the compensation units off in the middle of a transient left their
floating tie nodes charging slowly, so Vbe crept. Each on and off point is now
its own run from the supply ramp.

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

4. Controller
=============

4.1 Clock counted twice
-----------------------

In the first whole-circuit start-up, ready rose 81 us after the supply ramp
instead of about 142 us, with every wait half as long as designed. The input
adc_bridge had a band between in_low and in_high in which it reads unknown, so
each rising clock edge went 0 to x to 1, which Icarus counts as two positive
edges. The bridge now has one threshold at half of vddd.
