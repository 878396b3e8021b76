=======================
kilnwatch crossing runs
=======================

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
