=======================
kilnwatch crossing runs
=======================

2. Core
=======

The function testbench (bias generator, mirror, core with its six units on,
rotation phase 0, 2 pF loads) was run once at each corner of
``characterization/crossings.toml``, on the schematic, with Q0 of 32
instances and units of 40 instances of Nx = 8. The command for each corner
was::

    signoff sim characterization/crossings.toml function --corner CORNER -j 2

The figures are listed in the table below. Every case meets the windows of
the function rows (28.64 to 29.22 mV at 27 C, 94.45 to 96.36 uV/K at -40 C,
96.81 to 98.77 uV/K at 125 C), and no case needed a mend.

============  ======  =========  ============  =======  ========
Corner        T (C)   dVbe (mV)  dVbe/T        Vbe      Vbe1
                                 (uV/K)        (mV)     (mV)
============  ======  =========  ============  =======  ========
weak_start    -40     22.338     95.809        649.61   697.19
weak_start    27      29.083     96.896        518.74   594.98
weak_start    125     39.240     98.556        317.72   437.96
fast_same     -40     22.335     95.799        654.99   695.18
fast_same     27      29.080     96.884        529.20   591.84
fast_same     125     39.226     98.520        334.54   433.18
fast_hot_low  -40     22.335     95.796        643.80   686.39
fast_hot_low  27      29.079     96.881        513.93   580.94
fast_hot_low  125     39.233     98.538        314.36   419.51
============  ======  =========  ============  =======  ========

Vbe is Q0's output with all six units on at every temperature, so it is not
the value that the hot range (four units) would give at 125 C. The kw_bias
used here is still the rsil and rhigh resistor of the first cut, whose bcs
corner is about 0.80 of typical.

3. Comparator
=============

The comparator testbench (trim search and trip sweeps of one kw_range with
its bias generator and level shifters) was run once, outside CI, at the three
crossing corners of ``characterization/crossings.toml`` with three mismatch
samples each. The command for each corner was::

    signoff sim characterization/crossings.toml comparator --corner CORNER --samples 3 -j 2

The results are given in the table below. All figures are on the schematic
and come from the branch's kw_bias, which still has a zero-current DC state.

.. list-table::
   :header-rows: 1
   :widths: 16 30 12 14 14 14

   * - Corner
     - Conditions
     - Values
     - Before, worst
     - After, worst
     - Wall time
   * - weak_start
     - ss, 1.62 V, -40 C, wcs R and HBT
     - 1 of 3
     - 0.21 mV
     - 0.21 mV
     - 143 s
   * - fast_same
     - ff, 1.98 V, 125 C, bcs R and HBT
     - 3 of 3
     - 4.23 mV
     - 1.09 mV
     - 32 s
   * - fast_hot_low
     - ff, 1.62 V, 125 C, wcs R, bcs HBT
     - 3 of 3
     - 4.44 mV
     - 0.21 mV
     - 33 s

Every value meets the 2.5 mV limit. At weak_start two runs gave no value, and
both stopped in the bias generator rather than the comparator. In sample 1
the current check found the loop dead (0 nA in the spare mirror unit) at the
third search step. In sample 2 the transient fallback of the operating point
failed with "timestep too small" at xbias.xqa1. The case is listed in
``signoff/pending`` until kw_bias has no zero-current DC state, and it is to
be run again then.
