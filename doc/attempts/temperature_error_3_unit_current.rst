Temperature error, attempt 3: unit current of Q0 and Q1
=======================================================

The change
----------

Q0 and Q1 were run at half and at twice their unit current of 0.5 µA, with
the built compensation units and counts. The current density of Q0 sets how
large the saturated units' base current is against Q0's collector current, so
it moves the share of the HBT corner that the compensation cancels. The
change is applied to the model's parameters of every sample, the read-out
coefficients are fitted again on the typical samples, and the row's figure is
taken as mean ± 3σ of the samples' signed worst error over −40 to 125 °C.

Figures
-------

The figures for each unit current are given below in °C.

=====================  ==================  ==================  ===============
Unit current           slow_cold            fast_hot            typical
=====================  ==================  ==================  ===============
built, 0.5 µA          −4.44 to −1.95       +1.42 to +3.88      −1.76 to +1.86
half, 0.25 µA          −4.31 to −1.75       +1.32 to +3.70      −1.91 to +2.02
twice, 1 µA            −4.62 to −2.12       +1.52 to +4.05      −1.67 to +1.75
=====================  ==================  ==================  ===============

Half the current gains 0.13 °C at slow_cold and twice the current loses
0.18 °C. Neither closes ±3 °C at the crossed corners, and the change was not
built.

Run
---

Model bench runs at typical, slow_cold and fast_hot with 20 samples each
(``signoff sim signoff/kilnwatch.toml model --corner typical,slow_cold,fast_hot
--samples 20``), then ``make error-attempts`` on their folder
(``characterization/error_attempts.py``). The figures are those of the model
run of commit 7d74171, and a run of commit db85097 with the same circuits gave
the same figures to the last digit. Failure note 7.4 holds the whole attempt.
