* ==============================================================================
* kw_bjt_array.spice  --  Q0, rotated groups, compensation units, dummies
* ==============================================================================

.subckt kw_bjt_array q0 g0 g1 g2 tie4 tie5 tie6 vss

* ------------------------------------------------------------------------------
* Q0, diode connected
* ------------------------------------------------------------------------------
* 8 separate instances so each draws its own area mismatch
XQ0_1  q0  q0  vss vss npn13G2 Nx=1
XQ0_2  q0  q0  vss vss npn13G2 Nx=1
XQ0_3  q0  q0  vss vss npn13G2 Nx=1
XQ0_4  q0  q0  vss vss npn13G2 Nx=1
XQ0_5  q0  q0  vss vss npn13G2 Nx=1
XQ0_6  q0  q0  vss vss npn13G2 Nx=1
XQ0_7  q0  q0  vss vss npn13G2 Nx=1
XQ0_8  q0  q0  vss vss npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Rotated groups, diode connected
* ------------------------------------------------------------------------------
* G0
XG0_1  g0  g0  vss vss npn13G2 Nx=1
XG0_2  g0  g0  vss vss npn13G2 Nx=1
XG0_3  g0  g0  vss vss npn13G2 Nx=1
XG0_4  g0  g0  vss vss npn13G2 Nx=1
XG0_5  g0  g0  vss vss npn13G2 Nx=1
XG0_6  g0  g0  vss vss npn13G2 Nx=1
XG0_7  g0  g0  vss vss npn13G2 Nx=1
XG0_8  g0  g0  vss vss npn13G2 Nx=1

* G1
XG1_1  g1  g1  vss vss npn13G2 Nx=1
XG1_2  g1  g1  vss vss npn13G2 Nx=1
XG1_3  g1  g1  vss vss npn13G2 Nx=1
XG1_4  g1  g1  vss vss npn13G2 Nx=1
XG1_5  g1  g1  vss vss npn13G2 Nx=1
XG1_6  g1  g1  vss vss npn13G2 Nx=1
XG1_7  g1  g1  vss vss npn13G2 Nx=1
XG1_8  g1  g1  vss vss npn13G2 Nx=1

* G2
XG2_1  g2  g2  vss vss npn13G2 Nx=1
XG2_2  g2  g2  vss vss npn13G2 Nx=1
XG2_3  g2  g2  vss vss npn13G2 Nx=1
XG2_4  g2  g2  vss vss npn13G2 Nx=1
XG2_5  g2  g2  vss vss npn13G2 Nx=1
XG2_6  g2  g2  vss vss npn13G2 Nx=1
XG2_7  g2  g2  vss vss npn13G2 Nx=1
XG2_8  g2  g2  vss vss npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Compensation units on Q0's base
* ------------------------------------------------------------------------------
* A unit is 8 instances of Nx = 8 (64 times the area of one Q0 instance),
* sized by the three-corner sweep for a spread ratio of 0.60 at 27 C with 6 units.
* Collector and emitter are tied and grounded by kw_comp_switch, so every unit is
* in deep saturation and only its base current loads q0.
* tie4, 4 units
XC4_1  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_2  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_3  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_4  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_5  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_6  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_7  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_8  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_9  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_10  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_11  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_12  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_13  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_14  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_15  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_16  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_17  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_18  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_19  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_20  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_21  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_22  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_23  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_24  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_25  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_26  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_27  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_28  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_29  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_30  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_31  tie4  q0  tie4  vss npn13G2 Nx=8
XC4_32  tie4  q0  tie4  vss npn13G2 Nx=8

* tie5, 1 unit
XC5_1  tie5  q0  tie5  vss npn13G2 Nx=8
XC5_2  tie5  q0  tie5  vss npn13G2 Nx=8
XC5_3  tie5  q0  tie5  vss npn13G2 Nx=8
XC5_4  tie5  q0  tie5  vss npn13G2 Nx=8
XC5_5  tie5  q0  tie5  vss npn13G2 Nx=8
XC5_6  tie5  q0  tie5  vss npn13G2 Nx=8
XC5_7  tie5  q0  tie5  vss npn13G2 Nx=8
XC5_8  tie5  q0  tie5  vss npn13G2 Nx=8

* tie6, 1 unit
XC6_1  tie6  q0  tie6  vss npn13G2 Nx=8
XC6_2  tie6  q0  tie6  vss npn13G2 Nx=8
XC6_3  tie6  q0  tie6  vss npn13G2 Nx=8
XC6_4  tie6  q0  tie6  vss npn13G2 Nx=8
XC6_5  tie6  q0  tie6  vss npn13G2 Nx=8
XC6_6  tie6  q0  tie6  vss npn13G2 Nx=8
XC6_7  tie6  q0  tie6  vss npn13G2 Nx=8
XC6_8  tie6  q0  tie6  vss npn13G2 Nx=8

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------
* ring around the 4 x 8 block of Q0 and the groups
XD_1  vss vss vss vss npn13G2 Nx=1
XD_2  vss vss vss vss npn13G2 Nx=1
XD_3  vss vss vss vss npn13G2 Nx=1
XD_4  vss vss vss vss npn13G2 Nx=1
XD_5  vss vss vss vss npn13G2 Nx=1
XD_6  vss vss vss vss npn13G2 Nx=1
XD_7  vss vss vss vss npn13G2 Nx=1
XD_8  vss vss vss vss npn13G2 Nx=1
XD_9  vss vss vss vss npn13G2 Nx=1
XD_10  vss vss vss vss npn13G2 Nx=1
XD_11  vss vss vss vss npn13G2 Nx=1
XD_12  vss vss vss vss npn13G2 Nx=1
XD_13  vss vss vss vss npn13G2 Nx=1
XD_14  vss vss vss vss npn13G2 Nx=1
XD_15  vss vss vss vss npn13G2 Nx=1
XD_16  vss vss vss vss npn13G2 Nx=1
XD_17  vss vss vss vss npn13G2 Nx=1
XD_18  vss vss vss vss npn13G2 Nx=1
XD_19  vss vss vss vss npn13G2 Nx=1
XD_20  vss vss vss vss npn13G2 Nx=1
XD_21  vss vss vss vss npn13G2 Nx=1
XD_22  vss vss vss vss npn13G2 Nx=1
XD_23  vss vss vss vss npn13G2 Nx=1
XD_24  vss vss vss vss npn13G2 Nx=1
XD_25  vss vss vss vss npn13G2 Nx=1
XD_26  vss vss vss vss npn13G2 Nx=1
XD_27  vss vss vss vss npn13G2 Nx=1
XD_28  vss vss vss vss npn13G2 Nx=1

* row ends of the 6 x 8 block of compensation units
XDC_1  vss vss vss vss npn13G2 Nx=8
XDC_2  vss vss vss vss npn13G2 Nx=8
XDC_3  vss vss vss vss npn13G2 Nx=8
XDC_4  vss vss vss vss npn13G2 Nx=8
XDC_5  vss vss vss vss npn13G2 Nx=8
XDC_6  vss vss vss vss npn13G2 Nx=8
XDC_7  vss vss vss vss npn13G2 Nx=8
XDC_8  vss vss vss vss npn13G2 Nx=8
XDC_9  vss vss vss vss npn13G2 Nx=8
XDC_10  vss vss vss vss npn13G2 Nx=8
XDC_11  vss vss vss vss npn13G2 Nx=8
XDC_12  vss vss vss vss npn13G2 Nx=8


.ends kw_bjt_array
