.. ==============================================================================
.. compensation.rst  --  sizing of Q0's compensation units
.. ==============================================================================

Process-spread compensation of Q0
=================================

1. Operation
------------

Q0 is eight npn13G2 instances (Nx = 1) in diode connection, fed by one 0.5 µA
mirror unit. Compensation units share Q0's base. Their tied collector and
emitter are grounded by kw_comp_switch, which holds them in deep saturation,
so their base recombination current is taken from Q0's unit current. Because
the stolen current rises steeply with Vbe, Q0's Vbe becomes stiffer against a
change of Is, and because the ibei part of it follows the PDK's HBT corner
factor (0.67 at bcs, 1.33 at wcs, against Is factors of 1.26 and 0.74), it
moves Q0's current against the Is spread. Q1 and Q2 carry no compensation.

A unit is 8 npn13G2 instances of Nx = 8, which is 8 times Q0's emitter area.
The switch grounds the units in steps of 4, 1 and 1 (en4, en5, en6). When a
step is off its tied node floats and the units conduct only leakage.

2. Range settings
-----------------

The compensation current grows faster with temperature than Q0's own current,
so the count falls as the temperature rises. The settings below keep the
spread ratio flattest over the ends of the three overlapping ranges.

========  ==============  =====  ====================
Range     Span (°C)       Units  Enables asserted
========  ==============  =====  ====================
cold      −40 to 35       6      en4, en5, en6
mid       25 to 95        5      en4, en5
hot       85 to 125       4      en4
========  ==============  =====  ====================

3. Sweep result
---------------

The table below gives, for a PTAT unit current of 0.5 µA at 27 °C, the Vbe of
Q0 at the typical set with compensation off, the Vbe range over the three HBT
corner sets with compensation off, and the spread ratio (compensated range over
uncompensated range) and compensation current fraction for 4, 5 and 6 units.
No mismatch is applied.

=======  ========  ==========  =======  =======  =======  =========  =========  =========
T (°C)   Vbe off   Range off   Ratio 4  Ratio 5  Ratio 6  Icomp/I 4  Icomp/I 5  Icomp/I 6
         (mV)      (mV)
=======  ========  ==========  =======  =======  =======  =========  =========  =========
−40      695.4     10.80       0.824    0.785    0.748    0.210      0.253      0.294
25       595.1     13.93       0.701    0.643    0.589    0.338      0.399      0.452
27       591.9     14.03       0.698    0.639    0.585    0.342      0.402      0.456
35       579.3     14.42       0.684    0.623    0.568    0.356      0.417      0.471
85       499.0     16.89       0.607    0.539    0.479    0.430      0.496      0.552
95       482.7     17.38       0.594    0.525    0.465    0.442      0.509      0.565
125      433.2     18.88       0.559    0.488    0.427    0.474      0.542      0.597
=======  ========  ==========  =======  =======  =======  =========  =========  =========

The unit size was taken as the smallest that gives a ratio of at most 0.60 at
27 °C with 6 units, which leaves margin to the specification's 0.667 for
mismatch and switch resistance. The ratio at 27 °C with 6 units is listed below
for each candidate size.

==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====
Instances a unit            4      5      6      7      8      9      10     11     12
==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====
Ratio at 27 °C, 6 units     0.763  0.713  0.667  0.625  0.585  0.548  0.513  0.481  0.451
==========================  =====  =====  =====  =====  =====  =====  =====  =====  =====

The stretch ratio of 0.5 would need 11 instances a unit. The cold range keeps
a ratio of 0.75 at −40 °C, where the compensation current is smallest.

4. Method
---------

The sweep simulates one Q0 instance and one compensation instance against base
voltage with the full npn13G2 card, applying every parameter of the PDK's
hbt_typ, hbt_bcs and hbt_wcs sections by alterparam in one ngspice run, at
27 °C and at the ends of each range. Q0's Vbe for a given number of
compensation instances is then solved from the current balance of the unit
current. The result was made with::

    python3 characterization/compensation.py

which writes build/compensation/compensation.csv. The transistor bench
vbe_spread checks the chosen setting with the bias generator, the mirror and
the whole core, and gives 0.585 at the typical corner without mismatch.
