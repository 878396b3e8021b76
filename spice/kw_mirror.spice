* ==============================================================================
* kw_mirror.spice  --  hv PMOS unit current bank on pbias
* ==============================================================================
* Unit: 0.5 uA at 27 C, W*L = 200 um^2 for matching, Vsg about 0.93 V (gm/ID 6.7)
* At 1.62 V, -40 C and ss the core drains sit at 1.05 V, leaving 0.57 V of Vsd.

.subckt kw_mirror pbias ia ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda

* generator branches, Qa at three times Qb's current (ln 24 across R)
XA1   ia   pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u
XA2   ia   pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u
XA3   ia   pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u
XB1   ib   pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u

* Q0, one unit: two would need units of 50 instead of 40 for the same spread
XQ0   iq0  pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u

* rotated groups
XU0   iu0  pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u
XU1   iu1  pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u
XU2   iu2  pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u
XU3   iu3  pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u
XU4   iu4  pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u

* comparator tails
XC1   ic1  pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u
XC2   ic2  pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u

* end dummies
XD1   vdda vdda  vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u
XD2   vdda vdda  vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u

.ends kw_mirror
