Temperature error, attempt 1: unit counts per range
===================================================

The change
----------

Every one of the 27 assignments of 4, 5 or 6 compensation units to the cold,
mid and hot ranges was tried in place of the built 6, 5 and 4. Each
assignment takes the block simulations of every sample, applies the new
counts to the model's parameters, fits the read-out coefficients again on the
typical samples and takes the row's figure (mean ± 3σ of the samples' signed
worst error over −40 to 125 °C).

Figures
-------

The best assignment is cold 4, mid 6, hot 5. Its figures and those of the
built counts are given below in °C.

=====================  ==================  ==================  ===============
Counts                 slow_cold            fast_hot            typical
=====================  ==================  ==================  ===============
built 6, 5, 4          −4.44 to −1.95       +1.42 to +3.88      −1.76 to +1.86
best 4, 6, 5           −4.37 to −1.78       +1.28 to +3.81      −1.89 to +1.90
=====================  ==================  ==================  ===============

The slow_cold mean moves from −3.19 to −3.08 °C, so no assignment closes the
±3 °C row. The change was not built.

Run
---

Model bench runs at typical, slow_cold and fast_hot with 20 samples each
(``signoff sim signoff/kilnwatch.toml model --corner typical,slow_cold,fast_hot
--samples 20``), then ``make error-attempts`` on their folder
(``characterization/error_attempts.py``). The figures are those of the model
run of commit 7d74171, and a run of commit db85097 with the same circuits gave
the same figures to the last digit. Failure note 7.4 holds the whole attempt.
