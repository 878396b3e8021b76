Temperature error, attempt 2: larger compensation units
=======================================================

The change
----------

The compensation units were made 1.5 and 2 times their built area, with the
built counts of 6, 5 and 4 units. More area cancels more of the HBT corner's
Is spread in Q0's Vbe, and it also raises Q0's sensitivity to its own bias
current, so to the resistor corner. The change is applied to the model's
parameters of every sample, the read-out coefficients are fitted again on the
typical samples, and the row's figure is taken as mean ± 3σ of the samples'
signed worst error over −40 to 125 °C.

Figures
-------

The figures for each unit area are given below in °C.

=====================  ==================  ==================  ===============
Unit area              slow_cold            fast_hot            typical
=====================  ==================  ==================  ===============
built, 1 times         −4.44 to −1.95       +1.42 to +3.88      −1.76 to +1.86
1.5 times              −4.22 to −1.60       +1.18 to +3.61      −1.88 to +1.91
2 times                −4.11 to −1.47       +1.04 to +3.47      −1.95 to +1.98
=====================  ==================  ==================  ===============

At twice the area the slow_cold mean is −2.79 °C, and the 3σ figure still
misses ±3 °C at both crossed corners. The unit sizing sweep of the
compensation note already showed that more area trades the HBT term for a
larger resistor term. The change was not built.

Run
---

Model bench runs at typical, slow_cold and fast_hot with 20 samples each
(``signoff sim signoff/kilnwatch.toml model --corner typical,slow_cold,fast_hot
--samples 20``), then ``make error-attempts`` on their folder
(``characterization/error_attempts.py``). The figures are those of the model
run of commit 7d74171, and a run of commit db85097 with the same circuits gave
the same figures to the last digit. Failure note 7.4 holds the whole attempt.
