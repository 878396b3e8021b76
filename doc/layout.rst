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

6. Range comparator
===================

6.1 Floorplan
-------------

kw_comparator is drawn by its own module, ``layout/comparator.py``, from
kit PCells of the sizes in its netlist (pmos 3/2 um, nmos 0.5/4 and 0.84/2
um, nmosHV 2/1 and 1/0.45 um, pmosHV 1/0.4 and 10/20 um, ntap1 and ptap1).
The devices sit in three rows, listed below from the top row down.

::

    ntap  XSP1 XSP2  XM7                              ntap   n-well on vdda
    ntap  XM1 XM2 XM2 XM1                             ntap   n-well on itail
    ptap  XSN1 XSN2  XM3 XM4 XM4 XM3  XM5 XM6         ptap

The input pair is drawn as four halves of 3/2 um in ABBA order. Its n-well
holds nothing else, and its ntap1 ties sit on itail, the pair's source, as
in the schematic. The load XM3/XM4 is drawn as four halves of 0.5/4 um in
the same order, centred under the pair. Each row is mirrored about the
centre of its pair, so source and drain swap on the right-hand halves. The
input switches, the second stage and the output load fill the row ends.

Every diffusion is strapped down, and every gate up, to horizontal Metal3
tracks in the bands between the rows, one track for each net and band. One
Metal4 riser for each net at the left edge joins its tracks. The
first-stage outputs run next to supplies or static nets, and out runs far
from trim_down, because coupling from out into trim_down is multiplied by
the second stage's gain. Every net is labelled on its riser, the inner nets
inp and drain5 too, so the extracted netlist keeps the names that the
testbenches probe. The block measures about 62 x 40 um (2,520 um² in
signoff's area figure).

.. image:: plots/kw_comparator.png

6.2 Extracted devices
---------------------

Before any figure of the extracted block was read, the device list of
``build/signoff/kw_comparator/netlists/kw_comparator.spice`` was compared
with the schematic's. The table below gives both, with W/L in um.

==============  =================  ==================  ======================
Device          Model              Schematic           Extracted
==============  =================  ==================  ======================
XM1 (vth)       sg13_lv_pmos       1 of 6/2            2 of 3/2
XM2 (inp)       sg13_lv_pmos       1 of 6/2            2 of 3/2
XM3 (diode)     sg13_lv_nmos       1 of 1/4            2 of 0.5/4
XM4             sg13_lv_nmos       1 of 1/4            2 of 0.5/4
XM5             sg13_lv_nmos       1 of 0.84/2         1 of 0.84/2
XM6             sg13_hv_nmos       1 of 2/1            1 of 2/1
XM7             sg13_hv_pmos       1 of 10/20          1 of 10/20
XSN1, XSN2      sg13_hv_nmos       2 of 1/0.45         2 of 1/0.45
XSP1, XSP2      sg13_hv_pmos       2 of 1/0.4          2 of 1/0.4
Total                              11                  15
==============  =================  ==================  ======================

Every extracted device has the nets of its schematic device, and the halves
add up to the schematic width at the same length. LVS merges the parallel
halves and matches 11 devices, so the schematic keeps one instance each.
The halves have their own source and drain, so their perimeters add up to
0.68 um more than the schematic's. Each half draws its own mismatch. A deck
of 300 comparators, each on its own ideal 0.5 uA tail, whose trip points
were found by one DC sweep of vin at the typical corner (seed 1, run on
2026-12-24 with the netlists of the comparator testbench below), gives an
input offset of σ = 2.08 mV on the schematic and 2.11 mV on the extracted
netlist, with means of −0.51 and −0.67 mV.

The extracted wiring adds 131 fF in all. The table below gives the total
capacitance of each inner net to every other net, against the estimated
loads that the schematic carried before the block was drawn.

==========  ============  ==========
Net         Extracted     Estimated
==========  ============  ==========
inp         21.1 fF       5 fF
itail       21.2 fF       5 fF
trim_up     27.9 fF       4 fF
trim_down   15.5 fF       4 fF
drain5      9.3 fF        1 fF
out         16.9 fF       5 fF
==========  ============  ==========

6.3 Checks and figures
----------------------

The configuration ``signoff/kw_comparator.toml`` (kind analog, the three
corners of the front end's limits) holds the kit's DRC deck, LVS and one
row on the block alone: the decision from 5 mV below the trip point to
0.5 mV above it (``benches/comparator_block.sp``, ideal tail and bias). The
table below compares the block testbench on the schematic with its
estimated loads (``signoff sim signoff/kw_comparator.toml comparator_block
--schematic`` on the sources of commit 832dcc3) with the extracted block
(``signoff run signoff/kw_comparator.toml``), both run on 2026-12-24.

==========  ================  ================  ===============  ===============
Corner      Decision, sch.    Decision, ext.    Offset, sch.     Offset, ext.
==========  ================  ================  ===============  ===============
typical     0.754 µs          1.041 µs          −0.587 mV        −0.566 mV
slow_cold   0.702 µs          0.977 µs          −0.605 mV        −0.446 mV
fast_hot    0.821 µs          1.125 µs          −0.743 mV        −1.142 mV
==========  ================  ================  ===============  ===============

The row allows 2 µs. The gain is 95.2 to 96.2 dB on both netlists. The
longer decision comes from the extracted wiring on trim_down and out.

The front end simulates the extracted comparator in every testbench that
holds it. The table below compares the comparator and calibration
testbenches at the typical corner (``signoff sim signoff/kilnwatch.toml
BENCH --corner typical``, 20 mismatch samples for the comparator), run on
2026-12-24 on the schematic of commit 832dcc3 and on the extracted block.

=================================  ==================  ==================
Figure                             Schematic           Extracted
=================================  ==================  ==================
comparator: offset before trim     0.607 to 4.113 mV   0.288 to 8.013 mV
comparator: offset after trim      0.087 to 0.911 mV   0.019 to 0.937 mV
calibration: codes                 5, −11              5, −11
calibration: residual 1            0.0899 mV           0.122 mV
calibration: residual 2            0.987 mV            0.931 mV
=================================  ==================  ==================

The calibration figures on the extracted block are those of the testbench
that finds the input pieces with source and drain in either order (kilnwatch
design failures, section 12.3). The residuals move by 0.03 and 0.06 mV with
the block's own offset, well inside the 2.5 mV row. The offsets before trim
differ by the draw. The extracted netlist has 15 devices in another order,
so each sample draws other numbers, while the comparator alone gives the
same σ on both netlists (section 6.2).

A planted layout fault, ``tests/faults/comparator_pair_crossed.patch``,
straps the gate of one half of XM1 to inp in place of vth and must fail LVS.
The same run of the block's configuration reports it caught by LVS, which
finds three input devices where the schematic has two. That run ends SIGNOFF
PASS with zero DRC errors and 11 devices matched.
