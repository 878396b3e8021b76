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
