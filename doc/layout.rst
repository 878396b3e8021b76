=========================
kilnwatch drawn core
=========================

1. Construction
===============

kw_bjt_array and kw_mirror are drawn by ``layout/draw.py`` from the kit's
device cells, which ``layout/cells.py`` writes one PCell at a time (npn13G2
with Nx = 1 and Nx = 8, pmosHV 10/20 um, ptap1). kw_opamp, kw_trim_dac,
kw_comparator and kw_bias are drawn the same way, each by a module of its
own (sections 6 to 9). The script reads the device list of each block from
its netlist in ``spice/``, so a change of count or connection there is drawn
by ``make layout`` and then checked by LVS. No device geometry is drawn by
hand. Every device terminal is strapped up to horizontal Metal3 tracks, one
track per net over each row, and the tracks of a net are joined by one
Metal4 riser at the left edge. Each port is labelled on its riser in the top
cell. GDS and extraction output stay in ``build/``.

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

Each drawn block has its own configuration of kind analog,
``signoff/kw_<block>.toml``, with the kit's DRC deck, LVS and one row on the
block alone, listed in the table below.

=================  ========================  ===================================================
Block              Row                       Figure
=================  ========================  ===================================================
kw_bjt_array       array_dvbe                dVbe of the drawn groups at a 3:1 current density
kw_mirror          mirror_ratio              3:2 ratio of the drawn mirror units
kw_opamp           opamp_gain                DC gain, at least 70 dB
kw_trim_dac        trim_dnl                  largest step error of the trim code, 0.5 LSB
kw_comparator      comparator_decision       decision time, at most 2 us
kw_bias            bias_leaf_ratio           ΔVbe across R over nf·VT·ln 24, 0.97 to 1.03
=================  ========================  ===================================================

The front end's configuration lists every drawn block, so each bench that
holds one simulates it from its extracted netlist, and every row that holds
it is judged on the drawn layout. Three planted layout faults must fail LVS:
``tests/faults/diode_base_open.patch`` drops the base via of every
diode-connected instance of the array, ``tests/faults/comparator_pair_crossed.patch``
straps one half of the comparator's input pair to the wrong input, and
``tests/faults/bias_qa_on_qb.patch`` straps one Qa instance to Qb's net
(sections 8 and 9).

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

6. Op-amp
=========

6.1 Floorplan
-------------

kw_opamp is drawn by ``layout/opamp.py`` from kit PCells of every device
size that its netlist uses, and the script stops if a device in the netlist
changes model, size, finger count or bulk. The devices sit in five bands,
listed below from the bottom up. Each band has its own Metal3 tracks, and
one Metal4 riser a net at the left edge joins them.

=========  =====================================================================
Band       Contents
=========  =====================================================================
1          XRT and XRZ (rhigh), laid along x side by side
2          load XM3 XM4 XM4 XM3 (four 4/16 um halves), then XMB3
3          XM5, nine 4/8 um fingers with sources at both ends
4          hv cascode XM6 and its bias diode XMB2
5          pair XM1 XM2 XM2 XM1 (four 10/4 um halves), then XMT, XMB1, XM7
=========  =====================================================================

The pair is placed in common centroid in an n-well of its own. An n+ tie
runs along the bottom of that well and is strapped to the pair's common
sources, so the bulk is tail as in the schematic. The load is interleaved
the same way under it. The three hv PMOS abut so that their wells merge,
and n+ ties below the row and above XMT hold that well at vdda. p+ ties
(ptap1) run below bands 2 to 4. The Miller capacitor XCC (cmim, 39.1 um
square) sits to the right of the devices. Its bottom plate (n1) and its top
plate (nz, on TopMetal1) come down to tracks of band 1. Every net is named
on its riser, with a pin on the six ports only, so that the extracted
netlist keeps the names tail, ntail, nd, n1, nc, ncg, nb and nz that the
testbenches probe. The block measures 147 x 55 um, of which LVS counts
8,046 um².

.. image:: plots/kw_opamp.png

6.2 Extracted devices
---------------------

Before any figure was read from the extracted block, its devices were
compared with the schematic's in the netlist that ``signoff extract
signoff/kw_opamp.toml kw_opamp`` writes. Magic gives one device a drawn
half or finger, and LVS merges them. The comparison is given below.

==========  =========================  ====================================
Device      Schematic                  Extracted
==========  =========================  ====================================
XM1, XM2    20/4 um, ng = 2            2 x 10/4 um each, bulk tail
XM3, XM4    8/16 um, ng = 2            2 x 4/16 um each
XM5         36/8 um, ng = 9            9 x 4/8 um
XM6         hv 5.6/1 um                hv 5.6/1 um
XM7         hv 11/5 um                 hv 11/5 um
XMT         hv 20/20 um                hv 20/20 um
XMB1        hv 5/20 um                 hv 5/20 um
XMB2        hv 0.64/1 um               hv 0.64/1 um
XMB3        0.5/10 um                  0.5/10 um
XRT, XRZ    rhigh 0.5/34, 0.5/24 um    rhigh 0.5/34, 0.5/24 um, bulk vss
XCC         cmim 39.1 x 39.1 um        cmim 39.1 x 39.1 um, top plate nz
==========  =========================  ====================================

The 14 schematic devices give 26 extracted ones with the same nets and the
same total widths. The schematic gives the pair and the load as two fingers
(ng = 2) because the model treats two 4 um fingers differently from one
8 um device in weak inversion (failure note 6.6). Besides the devices, the
extracted netlist holds two floating nodes, Magic's resistor layer under
the bodies of XRT and XRZ, which carry only capacitance (4.4 and 3.1 fF to
vss).
Magic extracts 370 fF of wiring capacitance.

6.3 Checks
----------

The op-amp has its own configuration of kind analog
(``signoff/kw_opamp.toml``) with the kit's DRC deck, LVS and one row on the
op-amp alone, the opamp_gain row on the opamp_block testbench. That
testbench biases pbias from one diode-connected mirror unit at 0.5 uA, holds
the inputs at 0.6 V and servos inn until out sits at pbias, 0.1 V below it
and 0.1 V above it. ``signoff run signoff/kw_opamp.toml`` on 2026-12-24, on
the sources of the commit that brings this section, ended SIGNOFF PASS with
zero DRC errors and LVS matched. Its figures from the extracted layout are
listed below, each at the corner's own temperature.

===========  ==========  ===========  ========
Corner       Gain        Offset       pbias
===========  ==========  ===========  ========
typical      104.29 dB   −129 µV      0.876 V
slow_cold    101.79 dB   −180 µV      0.600 V
fast_hot     83.63 dB    750 µV       1.190 V
===========  ==========  ===========  ========

The row asks for at least 70 dB. At typical the same testbench on the
schematic (``signoff sim signoff/kw_opamp.toml opamp_block --corner typical
--schematic``, same date) gives 104.29 dB and −129 µV, so the drawn wiring
moves neither figure. The front end's configuration lists the drawn
op-amp, but it is simulated from its layout only once kw_bias, which
instantiates it, no longer holds it.

7. Trim DAC
===========

7.1 Floorplan
-------------

kw_trim_dac is drawn by ``layout/trim_dac.py`` from kit PCells (pmosHV
2/6 um, 3.36/20 um and 3.64/20 um, nmosHV 10/1 um, rhigh 0.5/267.5 um and the npn13G2
Nx = 1 cell of the BJT array), and its npn13G2 are placed and strapped by
the BJT array's own helper. The script stops if a device in the netlist
changes model, size or bulk, or if the counts leave no symmetric placement.
The devices sit in three bands, listed below from the bottom up.

=====  =========================================================================
Band   Contents
=====  =========================================================================
1      XR1 to XR8 side by side along x at a 2 um pitch, a dummy segment below
       and above them, joined end to end on Metal1
2      XQ and XO in a 2 x 4 block inside a ring of 16 dummies, a ptap1 at each
       row end, XP1 and XPA abutted to the right of the ring, and XN 5 um to
       the right of XPA with two ptap1 below it
3      the steering units, two rows of 31 with a dummy at each row end
=====  =========================================================================

In the npn block XQ and XO alternate along each row, and the second row is
the first turned about the block centre (Q O Q O over O Q O Q), so both sets
have their centroid at the centre. XO is the only instance whose collector
differs from its base and emitter, and the helper takes its collector up a
Metal2 strap of its own on the left of the cell. The dummy segments have
both ends and the body at vss. The kit's rhigh PCell draws the nSD and
EXTBlock layers itself, and LVS reads each dummy as an rhigh of its own on
vss, so the kit allows the dummy segments cleanly.

The units of each weight are split in two halves, placed point-symmetric
about the centre of the two rows, so that the up and down halves of every
bit have their centroid at the centre. Bit 0 has one unit a side, so XU0 and
XD0 take the two centre places. The order is given below, upper row first,
with x for a dummy, U and D for the up and down sides and the bit number.

::

    x D4 U4 D3 U3 D4 U4 D2 U2 D4 U4 D3 U3 D4 U4 D1 D0 U1 D4 U4 D3 U3 D4 U4 D2 D4 U4 U2 D3 U3 D4 U4 x
    x U4 D4 U3 D3 U2 U4 D4 D2 U4 D4 U3 D3 U4 D4 U1 U0 D1 U4 D4 U3 D3 U4 D4 U2 D2 U4 D4 U3 D3 U4 D4 x

The units abut, so their wells and thick-oxide regions merge, and an n+ tie
along the bottom of each row, joined to the dummies' sources, holds the well
at vdda. Each row has 14 tracks above it (vdda, source, trim_up, trim_down
and the ten gate lines). Every net with a riser is named on it, with a pin
on the 15 ports only, so nq, source and ncol keep their names in the extracted
netlist. No testbench probes nr1 to nr7, so they carry no label and the
extraction names them by position. The block measures 297 x 85 um, of which
LVS counts 25,382 um². The resistors set the width, and the npn block, the
source pair and XN fill only the left 101 um of band 2.

.. image:: plots/kw_trim_dac.png

7.2 Extracted devices
---------------------

Before any figure was read from the extracted block, its devices were
compared with the schematic's in the netlist that ``signoff run
signoff/kw_trim_dac.toml`` writes (``build/signoff/kw_trim_dac/netlists``).
The comparison is given below.

==============  ===============================  ===================================
Devices         Schematic                        Extracted
==============  ===============================  ===================================
XU0 to XU4_16   31 hv 2/6 um units on trim_up    31 hv 2/6 um, 1, 2, 4, 8, 16 a bit
XD0 to XD4_16   31 hv 2/6 um units on trim_down  31 hv 2/6 um, 1, 2, 4, 8, 16 a bit
XDS1 to XDS4    hv 2/6 um, all at vdda           4 hv 2/6 um, all at vdda
XP1, XPA        hv 3.36/20 um, 3.64/20 um        hv 3.36/20 um, 3.64/20 um
XQ1 to XQ4      npn13G2 Nx = 1 on nq, nq, vss    4 npn13G2 Nx = 1 on nq, nq, vss
XO1 to XO4      npn13G2 Nx = 1 on ncol, nq       4 npn13G2 Nx = 1 on ncol, nq, vss
XN              hv NMOS 10/1 um, source to ncol  1 hv NMOS 10/1 um, source to ncol
XQD1 to XQD16   npn13G2 Nx = 1 on vss            16 npn13G2 Nx = 1 on vss
XR1 to XR8      rhigh 0.5/267.5 um, nq to vss    8 rhigh 0.5/267.5 um, nq to vss
XRD1, XRD2      rhigh 0.5/267.5 um on vss        2 rhigh 0.5/267.5 um on vss
==============  ===============================  ===================================

The 103 schematic devices give 103 extracted ones with the same nets and
sizes. No npn13G2 are joined. XQ and XO are four emitters each on three nets
of their own and the dummies are sixteen, and none of these counts equals an
Nx in use (1 and 8), so every instance keeps its own mismatch draw. Magic
gives the diffusion of the n+ ties and of the dummies' sources, all on vdda,
to one dummy as its source area (292 um²), a junction at zero bias, and none
to the other three. Besides the devices, the extracted
netlist holds ten floating nodes, Magic's resistor layer under the segment
bodies, which carry only capacitance (30 fF each to vss). Magic extracts
1,316 fF of wiring capacitance.

7.3 Checks
----------

The trim DAC has its own configuration of kind analog
(``signoff/kw_trim_dac.toml``) with the kit's DRC deck, LVS and one row,
trim_dnl, on the trim_dac_block testbench. That testbench biases pbias from
one diode-connected mirror unit at 0.5 uA, holds trim_up and trim_down at
0.3 V, the gate level of the comparator's load, and sweeps the code from
−16 to 15 in one DC sweep. The LSB is the mean step of the differential
current over the 31 steps, and the row takes the worst step's departure from
it, in LSB, over 20 mismatch samples at each corner. The SAR search ends
within one code of the offset only while every step stays within half an
LSB of the mean, so the row asks for at most 0.5 LSB.

``signoff run signoff/kw_trim_dac.toml`` on 2026-12-25, on the sources of the
commit that adds XN, ended SIGNOFF PASS with zero DRC errors and
LVS matched (103 devices and 15 ports). Its figures from the extracted
layout are listed below, each at the corner's own temperature, with the
worst step of the schematic beside them (``signoff sim
signoff/kw_trim_dac.toml trim_dac_block --corner typical,slow_cold,fast_hot
--schematic``, same date).

===========  ==============  ==============  ====================
Corner       Worst DNL       Schematic       LSB, 20 samples
===========  ==============  ==============  ====================
typical      0.310 LSB       0.364 LSB       5.35 to 6.68 nA
slow_cold    0.370 LSB       0.440 LSB       7.57 to 8.48 nA
fast_hot     0.248 LSB       0.285 LSB       3.54 to 5.19 nA
===========  ==============  ==============  ====================

The LSB in current follows the rhigh corner. In the comparator the pair's
gm follows the resistor of kw_bias, so the step in voltage moves only with
the ratio of the two (failure note 3.7).

7.4 Comparator testbench with the drawn DAC
-------------------------------------------

The front end's configuration lists the drawn DAC, so the comparator
testbench now simulates its extracted netlist. The table below compares
``signoff sim signoff/kilnwatch.toml comparator --corner typical -j 1`` (20
mismatch samples) on 2026-12-24 on the sources of the commit that brings
this section with the same command on its parent commit (e401f6d), where the DAC was
still simulated from its schematic with one multi-finger device a weight.

=================================  ==================  ==================
Figure, typical, 20 samples        Schematic DAC       Drawn DAC
=================================  ==================  ==================
offset after trim, worst           0.911 mV            1.037 mV
offset after trim, mean, σ         0.467, 0.256 mV     0.552, 0.314 mV
offset before trim, range          0.606 to 4.113 mV   0.588 to 4.038 mV
offset before trim, mean, σ        2.050, 1.011 mV     2.078, 1.003 mV
=================================  ==================  ==================

Every run converged with no operating point by transient fallback. The
drawn DAC draws a mismatch for each of its 62 units and for its source
devices under their extracted names, so each sample's offset before trim
moves by −0.18 to +0.28 mV, through the one-unit imbalance that the DAC
carries at code 0. The worst sample after trim is the same sample in both
runs (sample 10). Its search ends at code 0 in both, so its residual is its
offset before trim, which moved from 0.911 to 1.037 mV. The residual after
a SAR search is spread over about one LSB by where each offset falls on the
code grid, and the mean moved by about 1.5 standard errors of a 20-sample mean,
so no figure moved beyond the spread of a new mismatch draw. The row
comparator_offset asks for at most 2.5 mV.

8. Range comparator
===================

8.1 Floorplan
-------------

kw_comparator is drawn by its own module, ``layout/comparator.py``, from
kit PCells of the sizes in its netlist (pmos 3/2 um, nmos 0.5/4 and 0.84/2
um, nmosHV 2/1 and 1/0.45 um, pmosHV 1/0.4 and 10/20 um, ntap1 and ptap1).
The devices sit in three rows, listed below from the top row down.

::

    ntap  XSP1 XSP2  XM7                              ntap   n-well on vdda
    ntap  XM1 XM2 XM2 XM1                             ntap   n-well on itail
    ptap  XSN1 XSN2  ptap  XM3 XM4 XM4 XM3  ptap  XM5 XM6  ptap

The input pair is drawn as four halves of 3/2 um in ABBA order. Its n-well
holds nothing else, and its ntap1 ties sit on itail, the pair's source, as
in the schematic. The load XM3/XM4 is drawn as four halves of 0.5/4 um in
the same order, centred under the pair. Each row is mirrored about the
centre of its pair, so source and drain swap on the right-hand halves. The
input switches, the second stage and the output load fill the row ends.
The n-type row has a ptap1 tie on each side of the load as well as at its
ends, so every part of its N+ Activ lies within 20 um of a substrate tie
(the kit's latch-up rule LU.b), and both outer halves of the load have the
same neighbour.

Every diffusion is strapped down, and every gate up, to horizontal Metal3
tracks in the bands between the rows, one track for each net and band. One
Metal4 riser for each net at the left edge joins its tracks. The
first-stage outputs run next to supplies or static nets, and out runs far
from trim_down, because coupling from out into trim_down is multiplied by
the second stage's gain. Every net is labelled on its riser, the inner nets
inp and drain5 too, so the extracted netlist keeps the names that the
testbenches probe. The block measures about 65 x 40 um (2,641 um² in
signoff's area figure).

.. image:: plots/kw_comparator.png

8.2 Extracted devices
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
are found by one DC sweep of vin at the typical corner, gives an input
offset of σ = 2.18 mV on the schematic and 2.22 mV on the extracted
netlist, with means of −0.54 and −0.73 mV (``make comparator-sigma``,
seed 1, run on 2026-12-26 on the block drawn as in section 8.1).

The extracted wiring adds 133 fF in all (``signoff run
signoff/kw_comparator.toml``, run on 2026-12-26). The table below gives the
total capacitance of each inner net to every other net, against the
estimated loads that the schematic carried before the block was drawn.

==========  ============  ==========
Net         Extracted     Estimated
==========  ============  ==========
inp         21.3 fF       5 fF
itail       21.8 fF       5 fF
trim_up     28.7 fF       4 fF
trim_down   16.1 fF       4 fF
drain5      9.7 fF        1 fF
out         17.2 fF       5 fF
==========  ============  ==========

8.3 Checks and figures
----------------------

The configuration ``signoff/kw_comparator.toml`` (kind analog, the three
corners of the front end's limits) holds the kit's DRC deck, LVS and one
row on the block alone: the decision from 5 mV below the trip point to
0.5 mV above it (``benches/comparator_block.sp``, ideal tail and bias). The
table below compares the block testbench on the schematic with its
estimated loads (``signoff sim signoff/kw_comparator.toml comparator_block
--schematic`` on the sources of commit 832dcc3, run on 2026-12-24) with the
extracted block (``signoff run signoff/kw_comparator.toml``, run on
2026-12-26).

==========  ================  ================  ===============  ===============
Corner      Decision, sch.    Decision, ext.    Offset, sch.     Offset, ext.
==========  ================  ================  ===============  ===============
typical     0.754 µs          1.056 µs          −0.587 mV        −0.566 mV
slow_cold   0.702 µs          0.992 µs          −0.605 mV        −0.446 mV
fast_hot    0.821 µs          1.142 µs          −0.743 mV        −1.142 mV
==========  ================  ================  ===============  ===============

The row allows 2 µs. The gain is 95.2 to 96.2 dB on both netlists. The
longer decision comes from the extracted wiring on trim_down and out.

The front end simulates the extracted comparator in every testbench that
holds it. The table below compares the comparator and calibration
testbenches at the typical corner, 20 mismatch samples for the comparator.
The schematic figures come from ``signoff sim signoff/kilnwatch.toml BENCH
--corner typical`` on commit 832dcc3, run on 2026-12-24, and the extracted
ones from the typical runs of the CI run of commit ea3a351, in which every
other drawn block that each testbench holds is extracted too.

=================================  ==================  ==================
Figure                             Schematic           Extracted
=================================  ==================  ==================
comparator: offset before trim     0.607 to 4.113 mV   0.085 to 4.037 mV
comparator: offset after trim      0.087 to 0.911 mV   0.010 to 1.087 mV
calibration: codes                 5, −11              5, −11
calibration: residual 1            0.0899 mV           0.116 mV
calibration: residual 2            0.987 mV            0.944 mV
=================================  ==================  ==================

The calibration figures on the extracted block are those of the testbench
that finds the input pieces with source and drain in either order (kilnwatch
design failures, section 12.3). The residuals move by 0.03 and 0.04 mV with
the block's own offset, well inside the 2.5 mV row. The offsets before trim
differ by the draw. The extracted netlist has 15 devices in another order,
so each sample draws other numbers, while the comparator alone gives
about the same σ on both netlists (section 8.2).

A planted layout fault, ``tests/faults/comparator_pair_crossed.patch``,
straps the gate of one half of XM1 to inp in place of vth and must fail LVS.
The same run of the block's configuration reports it caught by LVS, which
finds three input devices where the schematic has two. That run ends SIGNOFF
PASS with zero DRC errors and 11 devices matched.

9. Bias leaf
============

9.1 Floorplan
-------------

kw_bias is drawn by ``layout/bias.py`` from kit PCells (npn13G2 Nx = 1,
rppd 1/49.77 um, rsil 0.5/20.38 um, rhigh 2/5.615 um, hv NMOS and PMOS of
each start-up size and cmim 10 um square). Qa, Qb and the dummies are placed
and strapped by the BJT array's own helper. The script stops if a device in
the netlist changes model, size or bulk, if R no longer runs from ib to nqb
in one chain, or if the counts leave no symmetric placement. The devices sit
in four bands, listed below from the bottom up.

=====  =========================================================================
Band   Contents
=====  =========================================================================
1      XS2A to XS2D, one 0.45/150 um hv NMOS a row, a ptap1 row under each
2      XS4 and XS5, then XS3 and XS1 abutted in one well over an n+ tie at
       vdda, then XCS
3      XRP1 to XRP12 laid along x, side by side at a 3 um pitch, with a dummy
       segment below and above them, then three rows of one rsil and its rhigh
4      Qa and Qb in a 12 x 12 block inside a ring of 52 dummies, a ptap1 at
       each row end
=====  =========================================================================

Qa takes every third place of every third row, starting from the second,
so its 16 instances form a regular 4 x 4 sub-grid that is symmetric about
both axes of the block and each Qa instance has Qb on every side. The block
is listed below, with A for Qa and b for Qb.

::

    b b b b b b b b b b b b
    b A b b A b b A b b A b
    b b b b b b b b b b b b
    b b b b b b b b b b b b
    b A b b A b b A b b A b
    b b b b b b b b b b b b
    b b b b b b b b b b b b
    b A b b A b b A b b A b
    b b b b b b b b b b b b
    b b b b b b b b b b b b
    b A b b A b b A b b A b
    b b b b b b b b b b b b

Every dummy npn13G2 and both dummy segments have all terminals at vss.
Each end of a resistor segment goes up to a Metal3 track of its own net
above its row, so every node of R has a riser. Every net is named on its
riser, with a pin on the five ports only, so that the extracted netlist
keeps the names that the testbenches probe or set (nqb, sense, kick, ns1 to
ns3 and every node of R, nr1 to nrh3). The schematic's rhigh length is
5.615 um, since a 5.614 um body puts one end off the 5 nm drawing grid. The
block measures 194 x 203 um, of which LVS counts 39,355 um². The XS2 chain
sets the width and the npn block the height.

.. image:: plots/kw_bias.png

9.2 Extracted devices
---------------------

Before any figure was read from the extracted block, its devices were
compared with the schematic's in the netlist that ``signoff extract
signoff/kw_bias.toml kw_bias`` writes. The schematic carries the dummies of
the layout (XQD1 to XQD52 and XRPD1, XRPD2). The comparison is given below.

==============  ===============================  ===================================
Devices         Schematic                        Extracted
==============  ===============================  ===================================
XQA1 to XQA16   npn13G2 Nx = 1 on ia, ia, vss    16 npn13G2 Nx = 1 on ia, ia, vss
XQB1 to XQB128  npn13G2 Nx = 1 on nqb, nqb, vss  128 npn13G2 Nx = 1 on nqb, nqb, vss
XQD1 to XQD52   npn13G2 Nx = 1 on vss            52 npn13G2 Nx = 1 on vss
XRP1 to XRP12   rppd 1/49.77 um, ib to nrs3      12 rppd 1/49.77 um, same nets
XRPD1, XRPD2    rppd 1/49.77 um on vss           2 rppd 1/49.77 um on vss
XRS1 to XRS3    rsil 0.5/20.38 um                3 rsil 0.5/20.38 um, same nets
XRH1 to XRH3    rhigh 2/5.615 um                 3 rhigh 2/5.615 um, same nets
XS1, XS3        hv PMOS 2/4 um, 0.45/2 um        hv PMOS 2/4 um, 0.45/2 um
XS2A to XS2D    hv NMOS 0.45/150 um              4 hv NMOS 0.45/150 um, sense to vss
XS4, XS5        hv NMOS 0.45/2 um, 1/2 um        hv NMOS 0.45/2 um, 1/2 um
XCS             cmim 10 x 10 um                  cmim 10 x 10 um, top plate sense
==============  ===============================  ===================================

The 225 schematic devices give 225 extracted ones with the same nets and
sizes. No npn13G2 are joined. Qa, Qb and the dummies are 16, 128 and 52
emitters on three nets of their own, and none of these counts equals an Nx
in use (1 and 8), so every Qa and Qb instance keeps its own mismatch draw.
Besides the devices, the extracted netlist holds 20 floating nodes, Magic's
resistor layer under the segment bodies, which carry only capacitance
(7 fF each on average). Magic extracts 784 fF of wiring capacitance. The
schematic's estimated loads, which the extraction replaces, are compared
below with the extracted capacitance of each net.

=======  ===========  ===========
Net      Estimate     Extracted
=======  ===========  ===========
nqb      40 fF        270 fF
sense    2 fF         31 fF
kick     2 fF         6.5 fF
ia       none         85 fF
=======  ===========  ===========

nqb carries a Metal3 track through each of the twelve block rows, and sense
runs the length of the XS2 chain. The wires between the leaf and the op-amp
keep their estimates in kw_ptat.

9.3 Checks
----------

The leaf has its own configuration of kind analog
(``signoff/kw_bias.toml``) with the kit's DRC deck, LVS and one row,
bias_leaf_ratio, on the bias_block testbench. That testbench drives the
leaf without the op-amp. An ideal servo sets the unit current I so that
V(ia) = V(ib), with 3 I into Qa and I into ib as the mirror gives them, and
one diode-connected mirror unit carrying I sets pbias, so the start-up sees
the loop's own gate level. The row takes V(ib) − V(nqb) over
nf(T)·VT·ln 24. The loop's row bias_dc holds the same ratio within 0.96 to
1.04 with the op-amp in place, and the op-amp's systematic offset reaches
0.66 mV (design review, section 5), 1 % of nf·VT·ln 24 at −40 °C, so the
leaf alone is held within 0.97 to 1.03.

``signoff run signoff/kw_bias.toml`` on 2026-12-24, on the sources of the
commit that brings this section, ended SIGNOFF PASS with zero DRC errors,
LVS matched and the planted fault caught. Its figures from the extracted
layout are listed below, each at the corner's own temperature. The same
testbench on the schematic (``signoff sim signoff/kw_bias.toml bias_block
--corner typical,slow_cold,fast_hot --schematic``, same date) gives the same
figures to five digits.

===========  ===========  ========  ==========  ========
Corner       PTAT ratio   I         R           sense
===========  ===========  ========  ==========  ========
typical      1.0055       0.503 µA  167.33 kΩ   1.79 V
slow_cold    1.0044       0.434 µA  148.96 kΩ   1.61 V
fast_hot     1.0125       0.612 µA  186.35 kΩ   1.97 V
===========  ===========  ========  ==========  ========

The servo leaves V(ia) − V(ib) at −4 to −6 µV. At every corner sense is
high and kick within 0.3 µV of vss, so the start-up is idle at the
operating point. The planted fault ``tests/faults/bias_qa_on_qb.patch``
straps the corner Qa instance to nqb, and LVS reports 15 Qa emitters
against 16.

9.4 Loop testbenches with the drawn leaf
----------------------------------------

The front end's configuration lists the drawn leaf, so every testbench of
the loop now simulates the extracted kw_bias beside the extracted op-amp.
The table below compares ``signoff sim signoff/kilnwatch.toml BENCH
--corner typical`` (bias_sigma with 20 mismatch samples and ``-j 2``) on
2026-12-24 on the sources of the commit that brings this section with the
same commands on its parent commit (0cb1ba9), where the leaf was still
simulated from its schematic with its estimated wire loads. Each pair of
figures is at −40 °C and 125 °C.

===============================  ======================  ======================
Figure, typical                  Schematic leaf          Drawn leaf
===============================  ======================  ======================
bias_dc: PTAT ratio              1.0020, 1.0130          1.0020, 1.0130
bias_dc: loop current            0.3845, 0.6785 µA       0.3845, 0.6785 µA
opamp: phase margin              65.59°, 57.60°          64.99°, 57.01°
opamp: loop gain at 10 Hz        54.56, 44.82 dB         54.56, 44.82 dB
bias_startup: settling           12.94, 13.19 µs         12.98, 13.20 µs
bias_startup: largest lv pair    0.998, 0.632 V          1.009, 0.636 V
bias_restart: restart            4.20, 5.70 µs           4.22, 5.76 µs
bias_sigma: σ/mean of current    1.261 %, 0.997 %        1.060 %, 0.894 %
===============================  ======================  ======================

Every operating point converged by DC, with no transient fallback. Four of
the 40 bias_sigma samples at −40 °C needed source stepping after gmin
stepping failed, against three on the schematic leaf. The DC figures do not
move. The phase margin falls by 0.6° at both temperatures through the
capacitance along R (failure note 6.10), and the transient figures move by
at most 1.1 %. The extracted devices draw their mismatch under new names, so
bias_sigma is a new draw. Its change lies within the spread of a σ over 20
samples (about 16 %), and the row asks for at most 1.4 %. bias_dc at
slow_cold (``--corner slow_cold``, same date) converges with the extracted
Qa and Qb and their self-heating, at 1.0021 at −40 °C and 1.0126 at 125 °C,
at the corner's own supply and at 1.62 V.

9.5 Front-end testbenches and faults with the drawn leaf
--------------------------------------------------------

With the leaf drawn, the comparator and hot-trip testbenches lost values at
the generator's operating point. Their generator analysis now starts from
a nodeset of the loop's main nodes and leaves out the comparator, its DAC
and the level shifters (failure note 8.7).

The front end's circuit fault ``tests/faults/r_rsil_only.patch`` builds R of
rsil alone in ``spice/kw_bias.spice``. With the leaf simulated from its
layout, that edit reaches the model testbench only through a new drawing,
so the fault's entry runs ``make layout`` after the patch. ``layout/cells.py``
writes a kit cell for every resistor size in ``spice/``, and
``layout/bias.py`` draws each segment of R at its own size, so the patched
leaf of 1,016 um rsil segments is drawn and extracted like the real one. In
a copy with the patch and ``make layout``, ``signoff sim
signoff/kilnwatch.toml model --corner typical`` (2026-12-24) gave
model_vbe_match 14.18 mV against its 0.5 mV limit, the figure the fault
gave on the schematic leaf in the CI run of 01829ae (14.2 mV).
