.. ==============================================================================
.. compensation.rst  --  sizing of Q0's compensation units
.. ==============================================================================

Process-spread compensation of Q0
=================================

1. Operation
------------

Q0 is 32 separate npn13G2 instances (Nx = 1) in diode connection, fed by one
0.5 µA mirror unit. Each instance draws its own area mismatch (σ = 10 %), so
Q0's area spread is 10 %/√32 = 1.8 %. Compensation units share Q0's base.
Their tied collector and emitter are grounded by kw_comp_switch, which holds
them in deep saturation, so their base recombination current is taken from
Q0's unit current. The stolen current rises steeply with Vbe, which makes
Q0's Vbe stiffer against a change of Is, and its ibei part follows the HBT
corner factor (0.67 at bcs, 1.33 at wcs, against Is factors of 1.26 and
0.74), which moves Q0's current against the Is spread. Q1 and Q2 carry no
compensation.

A unit is 40 npn13G2 instances of Nx = 8, which is 10 times Q0's emitter
area. The switch grounds the units in steps of 4, 1 and 1 (en4, en5, en6).
When a step is off its tied node floats and the units conduct only leakage.
The device counts of the core are given in the table below.

=====================  =========  ====  ==========================================
Group                  Instances  Nx    Nets (c, b, e, substrate)
=====================  =========  ====  ==========================================
Q0                     32         1     q0, q0, vss, vss
G0, G1, G2             8 each     1     gN, gN, vss, vss
Units on tie4          160        8     tie4, q0, tie4, vss
Units on tie5          40         8     tie5, q0, tie5, vss
Units on tie6          40         8     tie6, q0, tie6, vss
Ring dummies           34         1     vss on every terminal
Unit row-end dummies   24         8     vss on every terminal
=====================  =========  ====  ==========================================

Q0 and the groups form a 7 × 8 block inside the ring of 34 dummies. The 240
unit instances sit in 12 rows of 20 around that block, each row with a dummy
at both ends.

2. Ranges
---------

The range settings are given below. Each count is applied over the whole
range, and the range's error is largest at its hot end.

========  ==============  =====  ====================
Range     Span (°C)       Units  Enables asserted
========  ==============  =====  ====================
cold      −40 to 35       6      en4, en5, en6
mid       25 to 95        5      en4, en5
hot       85 to 125       4      en4
========  ==============  =====  ====================

3. Sizing over crossed corners
------------------------------

The sweep simulates one Q0 instance and one unit instance against base
voltage with the full npn13G2 card, applying every parameter of the kit's
hbt_typ, hbt_bcs and hbt_wcs sections by alterparam, every 5 °C from −40 to
125 °C. Q0's Vbe with n unit instances is solved from the current balance
32·I_Q0(V) + n·I_unit(V) = I(T). The unit current I(T) is the PTAT current
with nf(T), 0.5 µA at 27 °C, divided by the resistor's corner factor (0.889
at bcs and 1.111 at wcs, an rppd body with about 7 % of rhigh).

The spread ratio is formed as the vbe_spread row forms it. For each resistor
corner of that row (typ at typical, bcs at slow_cold, wcs at fast_hot) each
total is the range over the three HBT sets of the mean ± 3σ, at 27 °C. The
mismatch σ of Q0's Vbe is the sum in quadrature of Q0's area (1.8 %), the
units' area and the unit current (σ = 2.7 %, the spread of Q0's current over
the replicas of the vbe_spread testbench), each weighted by the sensitivity
of the solved Vbe.

The crossed-corner error comes from a fit D = C1·X² + C2·X + C3 of the
temperature against X = ΔVbe/Vbe, made per range on the typical set with
that range's count and ΔVbe = nf(T)·(kT/q)·ln 3. The fit is applied to the
crossed pairs slow_cold (wcs HBTs with bcs R) and fast_hot (bcs HBTs with wcs
R), and the worst error over the range is taken. It holds no mismatch. The
column "with 3σ" adds 3σ of Vbe mismatch at each point.

The candidates are listed in the table below. The CPU column is the
vbe_spread run time a sample, scaled by HBT count from the 3.1 core-minutes
measured at 40 instances.

=========  =======  =====  =======  =========  =========  ========  ==========  ========
Instances  Area /   CPU    Icomp/I  Ratio,     Ratio,     Ratio,    Error (°C)  With 3σ
a unit     Q0       (min)  6 units  typical    slow_cold  fast_hot              (°C)
=========  =======  =====  =======  =========  =========  ========  ==========  ========
10         2.5      1.66   0.290    0.850      0.855      0.846     4.41        5.65
20         5.0      2.14   0.482    0.739      0.746      0.733     3.87        5.17
30         7.5      2.62   0.612    0.657      0.664      0.651     3.49        4.85
40         10.0     3.10   0.702    0.598      0.604      0.591     3.23        4.64
50         12.5     3.58   0.765    0.553      0.560      0.548     3.04        4.49
60         15.0     4.06   0.812    0.521      0.526      0.516     2.91        4.39
70         17.5     4.54   0.846    0.497      0.501      0.493     2.81        4.32
80         20.0     5.02   0.872    0.478      0.482      0.475     2.74        4.26
100        25.0     5.98   0.908    0.454      0.456      0.452     2.64        4.20
=========  =======  =====  =======  =========  =========  ========  ==========  ========

The crossed-corner error falls as the unit grows, because the HBT term that
the compensation removes is larger than the resistor term that it amplifies,
and the fall flattens beyond about 60 instances. The error has no minimum
inside the spread rows, so the unit is the largest whose vbe_spread sample
stays within 85 % of its 4 core-minute budget, which is 40 instances. Units
are drawn in rows of 20, so a unit is a multiple of 10 instances. At 40
instances the worst error is −3.23 °C, at slow_cold and 125 °C, before
mismatch. The stretch ratio of 0.5 would need 80 instances a unit, 5 core-
minutes a sample and twice the area.

The errors of the chosen unit by range are given below (slow_cold / fast_hot,
°C).

========  =================  =================
Range     Worst over span    At the hot end
========  =================  =================
cold      −2.11 / +1.75      −2.11 / +1.41
mid       −2.81 / +2.45      −2.81 / +1.93
hot       −3.23 / +2.83      −3.23 / +2.73
========  =================  =================

At each range's hot end the count was compared as well. Six units give the
smallest crossed-corner error in every range, by 0.2 to 0.3 °C over four at
the hot end of each range (hot range at 125 °C: −3.23 with 4 units, −3.04
with 5, −2.91 with 6). The counts of 6, 5 and 4 are kept, as the switch and
the controller implement them.

The ratio against temperature for the chosen unit, at the typical corner, is
given below.

=======  ========  =========  =======  =======  =======  =========  =========  =========
T (°C)   Vbe off   Total off  Ratio 4  Ratio 5  Ratio 6  Icomp/I 4  Icomp/I 5  Icomp/I 6
         (mV)      (mV)
=======  ========  =========  =======  =======  =======  =========  =========  =========
−40      667.0     14.73      0.794    0.754    0.719    0.400      0.468      0.526
25       558.6     19.02      0.685    0.638    0.600    0.570      0.642      0.698
27       555.2     19.15      0.682    0.635    0.598    0.574      0.645      0.702
35       541.6     19.68      0.671    0.625    0.587    0.589      0.660      0.716
85       455.1     23.05      0.617    0.572    0.538    0.663      0.729      0.778
95       437.5     23.73      0.609    0.564    0.530    0.674      0.739      0.787
125      384.1     25.81      0.587    0.544    0.512    0.698      0.760      0.805
=======  ========  =========  =======  =======  =======  =========  =========  =========

4. Q0's unit current
--------------------

At a quarter of the first cut's current density the units need about twice
the area for the same share of Q0's current. Feeding Q0 from two mirror units
was swept as well (``--q0-units 2``). At 40 instances a unit it gives a
worst ratio of 0.643 and an error of 3.37 °C, against 0.604 and 3.23 °C with
one unit, and it needs 50 instances to match one unit at 40. The bias
current's mismatch is common to every mirror unit, so the second unit does
not lower σ. Q0 therefore keeps one unit, which leaves the supply current at
the first cut's 9.25 µA and the mirror at its 12 units.

5. Check on the transistors
---------------------------

The vbe_spread testbench holds 20 replicas of bias, mirror, Q0 and its units
in one deck, applies the three HBT sets by alterparam, and forms the totals
and their ratio in ``benches/vbe_spread.py``. Its results on the schematic
are given below, from::

    signoff sim signoff/kilnwatch.toml vbe_spread --corner typical,slow_cold,fast_hot -j 2

===========  ======  ==============  ===============  ============  ================
Corner       Sample  Total on (mV)   Total off (mV)   Ratio         σ of Q0 current
===========  ======  ==============  ===============  ============  ================
typical      1       10.73           18.39            0.584         2.55 %
typical      2       11.51           19.56            0.589         2.60 %
slow_cold    1       10.92           18.34            0.595         2.51 %
slow_cold    2       11.69           19.49            0.600         2.54 %
fast_hot     1       10.59           18.43            0.575         2.59 %
fast_hot     2       11.38           19.62            0.580         2.64 %
===========  ======  ==============  ===============  ============  ================

The worst ratio is 0.600 against 0.667, and the stretch ratio of 0.5 is
missed. The sweep's estimate of 0.604 agrees with the worst sample.

6. Method
---------

The tables of sections 3 and 4 were made with::

    python3 characterization/compensation.py
    python3 characterization/compensation.py --q0-units 2

(``make compensation`` runs the first), which write
build/compensation/candidates_q0_N.csv and temperature_q0_N.csv. The sweep
runs with self-heating off, because its diode currents dissipate a few µW at
most and a lone diode with self-heating found spurious solutions at bcs and
90 °C. The testbenches keep the kit's default self-heating.
