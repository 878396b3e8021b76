===================
kilnwatch datasheet
===================

1. Description
==============

kilnwatch is a temperature-sensing front end in IHP SG13G2. Vertical npn13G2
transistors biased by a PTAT current give Vbe and ΔVbe to the processor's
sensor ADC, each output loaded by the ADC's 2 pF sampling capacitance.

Vbe is taken from Q0 alone. Q0's saturation-current spread is cancelled in
part by compensation transistors whose collector and emitter are grounded, so
they sit in deep saturation and draw base recombination current from Q0's
unit current. Six, five or four units are switched in for the cold, mid and
hot ranges. ΔVbe is taken from an uncompensated pair Q1 and Q2 at a 2:1
emitter ratio and a 1.5 current ratio, built from three groups that rotate on
dem_step. Two comparators compare Q1's Vbe with the threshold pins vth1 and
vth2 and choose the range. A controller on sg13g2_stdcell calibrates their
offset after reset and then drives the range code.

2. Pins
=======

The pins are listed in the table below. Digital pins are on the vddd domain.

============  =========  ==============  =====================================================
Pin           Direction  Domain          Function
============  =========  ==============  =====================================================
vdda          supply     1.62 to 1.98 V  analog supply
vddd          supply     1.08 to 1.32 V  controller and level shifters
vss           ground                     common ground and substrate
clk           input      vddd            1 MHz clock
rst_n         input      vddd            reset, active low; calibration starts at its release
vth1, vth2    input      0.4 to 0.8 V    Q1's Vbe at the cold/mid and mid/hot boundaries
comp_off      input      vddd            holds every compensation unit off
dem_step      input      vddd            a rising edge advances the group rotation
vbe           output     analog          compensated Vbe of Q0
vbe1, vbe2    output     analog          Vbe of Q1 and Q2; ΔVbe = vbe2 − vbe1
range[1:0]    output     vddd            0 cold, 1 mid, 2 hot
dem_phase     output     vddd            rotation phase
ready         output     vddd            calibration finished and range valid
============  =========  ==============  =====================================================

3. Operation
============

3.1 Start-up and calibration
----------------------------

After rst_n rises the controller waits 64 clocks for the bias, then shorts
each comparator's inputs to its threshold pin and runs a five-step successive
approximation on both signed trim codes in parallel, 10 clocks a step. It then
opens the short and waits 8 clocks. The range code is loaded on the next
clock and ready one clock later, 123 clocks after the release of rst_n.

3.2 Range decision
------------------

Each comparator output passes a two-flop synchroniser. A decision changes only
after 8 equal samples in a row, so a short disturbance of vbe1 (an ADC sample,
for example) cannot move the range. After calibration the controller adds one
LSB to the trim code on the side of the present decision, which gives a
hysteresis of two LSB (about 2 mV) around each threshold.

=======  ==================  =================
Range    Units switched in   Span
=======  ==================  =================
cold     6                   below vth1 crossing (about 30 °C)
mid      5                   between the two
hot      4                   above vth2 crossing (about 90 °C)
=======  ==================  =================

4. Characteristics
==================

The figures below are the worst values of ``signoff run`` in CI on commit
79ef894, over the typical, slow_cold (ss, 1.62 V, -40 C, wcs passives and
HBTs) and fast_hot (ff, 1.98 V, 125 C, bcs) corners. All come from
transistor-level schematic netlists with estimated wire loads.

=============================================  =============  ===========  =======================================
Characteristic                                 Worst          Limit        Conditions
=============================================  =============  ===========  =======================================
ΔVbe                                           29.081 mV      28.64-29.22  typical, 27 C
ΔVbe / T at -40 C                              95.81 uV/K     94.45-96.36  every corner
ΔVbe / T at 125 C                              98.56 uV/K     96.81-98.77  every corner
Vbe spread ratio, compensated / uncompensated  0.632          0.667        27 C, 3σ of 20 samples, every corner
σ(ΔVbe), three phases averaged                 0.019 mV       0.06         typical, 27 C, 20 samples
Comparator offset after calibration            1.41 mV        2.5          56 of 60 runs, 4 give no value
Comparator offset before calibration           5.71 mV        reported     56 of 60 runs
Ready after the supply ramp                    143 us         300          five temperatures, every corner
Largest lv terminal voltage on vdda            1.097 V        1.3          whole circuit, slow_cold, -40 C
Supply current                                 9.25 uA        16           typical, 1.8 V, 27 C
Bias loop phase margin                         68.1 deg       50           every corner, 1.62 V too, -40/125 C
Bias start-up, within 1 % of final             13.1 us        100          every corner, -40 and 125 C
=============================================  =============  ===========  =======================================

The supply current grows with the PTAT bias, to 17.2 uA at the fast_hot
corner and 125 C (start-up testbench, scratch run on commit 4369fc0), where
no limit applies.

5. Curves
=========

The curves below come from the function testbench at eight temperatures and
the three corners, with all six compensation units on and rotation phase 0.
They are generated by ``make plots`` (``doc/plots.py``), here from the runs
on commit 4369fc0.

.. image:: plots/vbe.png

.. image:: plots/dvbe.png

.. image:: plots/dvbe_slope.png
