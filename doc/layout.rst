=========================
kilnwatch drawn core
=========================

1. Construction
===============

kw_bjt_array and kw_mirror are drawn by ``layout/draw.py`` from the kit's
device cells, which ``layout/cells.py`` writes one PCell at a time (npn13G2
with Nx = 1 and Nx = 8, pmosHV 10/20 um, ptap1). The script reads the device
list of each block from its netlist in ``spice/``, so a change of count or
connection there is drawn by ``make layout`` and then checked by LVS. No
device geometry is drawn by hand. Every device terminal is strapped up to
horizontal Metal3 tracks, one track per net over each row, and the tracks of
a net are joined by one Metal4 riser at the left edge. Each port is labelled
on its riser in the top cell. GDS and extraction output stay in ``build/``.

2. BJT array
============

Q0 (32 instances) and the groups G0 to G2 (8 instances each) fill a block of
7 rows by 8 columns that is point-symmetric about its centre, so each net
has its centroid at the block centre. The block is listed below, with Q0 as
Q and the groups by number.

::

    Q 0 Q 1 Q 2 Q Q
    0 Q 1 Q 2 Q Q 0
    Q 1 Q 2 Q Q 0 Q
    1 Q 2 Q Q 2 Q 1
    Q 0 Q Q 2 Q 1 Q
    0 Q Q 2 Q 1 Q 0
    Q Q 2 Q 1 Q 0 Q

A ring of 34 dummy instances surrounds the block. The 240 compensation
instances (Nx = 8) sit in 12 rows of 20, six rows above the block and six
below, placed point-symmetric about the same centre, with one dummy at each
row end (24 in all). Substrate ties (ptap1) sit at the left end of every row.
The block measures 453 x 157 um (71,210 um²).

.. image:: plots/kw_bjt_array.png

3. Mirror bank
==============

The 14 hv PMOS units abut in one row, so their wells and thick-oxide regions
merge, and an n+ tie along the bottom of the row holds the well at vdda. The
units are placed in symmetric pairs from the centre outward, with one dummy
at each end. The order from left to right is given below.

::

    dummy ic1 ib iu4 ia iu2 iu0 iu1 iu3 ia ia iq0 ic2 dummy

The gates are joined by one Metal1 line over the gate contacts. The row
measures 325 x 13 um.

.. image:: plots/kw_mirror.png

4. Checks
=========

Each block has its own configuration of kind analog
(``signoff/kw_bjt_array.toml``, ``signoff/kw_mirror.toml``) with the kit's DRC
deck, LVS and one row on the block alone: the dVbe of the drawn groups at a
3:1 current density, and the 3:2 ratio of the drawn mirror units. The front
end's configuration simulates both blocks from their extracted netlists, so
dvbe_sigma and every other row that holds them is judged on the extracted
layout. A planted layout fault, ``tests/faults/diode_base_open.patch``, drops
the base via of every diode-connected instance and must fail LVS.

5. Self-heating in the HBT blocks
=================================

An extracted npn13G2 carries the kit's self-heating (selft = 1), because the
layout holds geometry only. The schematics of the bias leaf and the trim DAC
had it switched off, since it had stalled the dead-state operating point at
slow_cold, −40 °C. Before either block was drawn, the three benches that
start from that state were run at slow_cold, −40 °C on the schematic with
self-heating on in every HBT of both blocks. The table below compares them
with the same runs with self-heating off (``signoff sim
signoff/kilnwatch.toml BENCH --corner slow_cold --at temp=-40``; the
comparator bench at its corner temperature, 20 mismatch samples), run on
2026-12-24 on the schematics of the commit that brings this section, with
``selft=0`` put back for the right-hand column.

=============================  ==================  ==================
Figure                         self-heating on     self-heating off
=============================  ==================  ==================
bias_dc: loop current          0.43143 µA          0.43144 µA
bias_dc: PTAT ratio            0.99871             0.99872
opamp: phase margin            67.078°             67.077°
opamp: DC loop gain            56.252 dB           56.252 dB
comparator: offset after trim  1.195 mV (worst)    1.195 mV (worst)
comparator: offset before      0.674 to 4.443 mV   0.674 to 4.443 mV
=============================  ==================  ==================

Every operating point converged by ngspice's dynamic gmin stepping, with no
transient fallback. Each run prints "The temperature limiting function
received NaN" once at its first iteration, also with self-heating off in
both blocks, where it comes from the extracted BJT array. Both blocks are
therefore drawn, and their schematics carry the kit's default self-heating.
