=======================
kilnwatch crossing runs
=======================

1. Bias generator
=================

kw_bias with its mirror and the mirror's loads, with the static start-up,
was run once, outside CI, at the three crossing corners of
``characterization/crossings.toml`` on the schematic. The rows of the bias
benches set their own temperatures (-40 and 125 C), so each crossing corner
runs at both ends with its own process, resistor and HBT sets. The commands
were::

    signoff sim characterization/crossings.toml BENCH --corner weak_start,fast_same,fast_hot_low -j 3

for BENCH in bias_dc, bias_restart, bias_startup and opamp. Every value
meets its row, and no case needed a mend.

============  ======  ==========  ==========  ===========  ==========
Corner        T (C)   bias_dc     restart     start-up     phase
                      ratio       (us)        (us)         margin (deg)
============  ======  ==========  ==========  ===========  ==========
weak_start    -40     1.0035      4.27        13.74        78.9
weak_start    125     1.0127      4.01        12.21        72.2
fast_same     -40     1.0054      4.26        12.51        67.1
fast_same     125     1.0292      3.49        12.60        65.8
fast_hot_low  -40     1.0029      4.19        12.05        72.5
fast_hot_low  125     1.0225      4.02        11.80        70.4
============  ======  ==========  ==========  ===========  ==========

The bias_dc ratio is dVbe across R over nf·VT·ln 8 from a plain operating
point started dead (row window 0.96 to 1.04); its figure at 1.62 V is the same
to 0.0002 at each corner. The phase margins in the table are at 1.62 V.

After the bias generator was re-sized to a 16:128 pair with Qa at three
times Qb's current, the same four benches were run again at the crossing
corners (the same command with ``-j 1``, on commit 1c01af2). The results
are given below. The bias_dc ratio is now taken against nf·VT·ln 24.

============  ======  ==========  ==========  ===========  ==========
Corner        T (C)   bias_dc     restart     start-up     phase
                      ratio       (us)        (us)         margin (deg)
============  ======  ==========  ==========  ===========  ==========
weak_start    -40     0.9975      4.26        12.88        73.2
weak_start    125     1.0070      4.62        13.33        63.9
fast_same     -40     1.0005      4.99        12.64        58.5
fast_same     125     1.0113      5.29        12.84        54.8
fast_hot_low  -40     0.9993      4.29        12.97        65.2
fast_hot_low  125     1.0017      4.59        13.37        60.6
============  ======  ==========  ==========  ===========  ==========

At weak_start, 125 C, the plain operating point from the dead state gave no
figure on 1c01af2, at its own supply and at 1.62 V: the transient fallback
stopped with a timestep too small after singular matrices at internal nodes
of Qa and Qb (failure note 10.3). With gmin steps of 10 in place of 3, the
bias_dc testbench was run again on commit 0af0017, at the locked corners
(``signoff sim signoff/kilnwatch.toml bias_dc -j 2``, 12 runs, 0.9987 to
1.0093, the same figures as before) and at the crossings (the command above
with ``bias_dc`` and ``-j 2``, 12 runs, 0.9975 to 1.0113). weak_start, 125 C
now gives 1.0070 at its own supply and at 1.62 V; the other crossing figures
are those of the table. Every value meets its row. The slow supply sweep was
not run again.

The slow supply sweep (``benches/bias_vdd_sweep.sp``, a bench of
``characterization/crossings.toml`` only) takes vdda from 0 to 1.98 V in
20 ms, holds it 2 ms and brings it back to 0 V in 20 ms. The command was::

    signoff sim characterization/crossings.toml bias_vdd_sweep --corner weak_start,fast_same,fast_hot_low,typical -j 4

============  ======  ==========  ==========  ===========  ==========
Corner        T (C)   up, 1.62 V  down,       largest gap  live from
                      (uA)        1.62 V      1.4 to 1.8   (V, up)
                                  (uA)        V (%)
============  ======  ==========  ==========  ===========  ==========
weak_start    -40     0.69282     0.69185     0.141        1.007
fast_same     125     1.5456      1.5449      0.042        1.022
fast_hot_low  125     1.2361      1.2354      0.058        0.977
typical       27      1.0071      1.0063      0.080        1.015
============  ======  ==========  ==========  ===========  ==========

The two ways agree within 0.15 % from 1.4 to 1.98 V at every corner, and the
gap falls tenfold when the ramp is ten times slower (0.80 % at 1 V/ms at
typical), so it is the gate charge of the mirror following the ramp, not a
second solution. "Live from" is the lowest supply on the way up at which the
current is within 1 % of its value at 1.8 V.

2. Core
=======

The function testbench (bias generator, mirror, core with its six units on,
rotation phase 0, 2 pF loads) was run once at each corner of
``characterization/crossings.toml``, with kw_bjt_array and kw_mirror from
their extracted layouts and the other blocks (kw_bias with the rppd-bodied
resistor and the static start-up) from their schematics. The command was::

    signoff sim characterization/crossings.toml function --corner weak_start,fast_same,fast_hot_low -j 3

It took 25 s of wall time. The figures are listed in the table below. Every
case meets the windows of the function rows (28.64 to 29.22 mV at 27 C,
94.45 to 96.36 uV/K at -40 C, 96.81 to 98.77 uV/K at 125 C), and no case
needed a mend.

============  ======  =========  ============  =======  ========
Corner        T (C)   dVbe (mV)  dVbe/T        Vbe      Vbe1
                                 (uV/K)        (mV)     (mV)
============  ======  =========  ============  =======  ========
weak_start    -40     22.337     95.807        652.25   699.13
weak_start    27      29.083     96.895        522.11   597.24
weak_start    125     39.226     98.520        322.34   440.95
fast_same     -40     22.335     95.795        652.20   692.95
fast_same     27      29.079     96.880        525.46   589.13
fast_same     125     39.217     98.497        330.48   430.41
fast_hot_low  -40     22.334     95.793        646.31   688.33
fast_hot_low  27      29.078     96.879        517.15   583.19
fast_hot_low  125     39.219     98.503        318.69   422.42
============  ======  =========  ============  =======  ========

Vbe is Q0's output with all six units on at every temperature, so it is not
the value that the hot range (four units) would give at 125 C.

3. Comparator
=============

The comparator testbench (trim search and trip sweeps of one kw_range with
its bias generator and level shifters) was run outside CI at the three
crossing corners with three mismatch samples each, on commit 4cb4022, whose
testbench solves the generator once and holds its pbias in the later
analyses (failure note 8.5). The command was::

    signoff sim characterization/crossings.toml comparator --corner weak_start,fast_same,fast_hot_low --samples 3 -j 4

It took 48 s of wall time (2.7 core-minutes), and all nine runs gave a value.

============  ==================================  ===========  ===========
Corner        Conditions                          Before,      After,
                                                  worst (mV)   worst (mV)
============  ==================================  ===========  ===========
weak_start    ss, 1.62 V, -40 C, wcs R and HBT    1.66         0.76
fast_same     ff, 1.98 V, 125 C, bcs R and HBT    1.27         1.16
fast_hot_low  ff, 1.62 V, 125 C, wcs R, bcs HBT   1.35         0.54
============  ==================================  ===========  ===========

Every value after calibration meets the 2.5 mV limit. The testbench of the
commit before it, db69842, run the same way on the same circuit (13.7
core-minutes), gave the same figures to 0.1 uV in eight runs and no value at
weak_start sample 2, where the transient fallback of the trip sweep's
operating point stopped with "timestep too small".
