* ==============================================================================
* kw_steer.spice  --  unit current steering and sense switches
* ==============================================================================

.subckt kw_steer iu0 iu1 iu2 iu3 iu4 g0 g1 g2 q0 vbe vbe1 vbe2
+ ph0 ph1 ph2 ph0_n ph1_n ph2_n vdda vss

* ------------------------------------------------------------------------------
* Unit current steering
* ------------------------------------------------------------------------------
* Group Gp takes three units in phase p. Each unit serves Q2 in two phases
* (iu4 in one), which is the most even share of 9 slots over 5 units, so the
* mirror's 3:2 ratio error averages out over a rotation.
*
*   unit   phase 0   phase 1   phase 2
*   iu0    G0        G1        G1
*   iu1    G0        G2        G2
*   iu2    G0        G0        G2
*   iu3    G1        G1        G2
*   iu4    G2        G1        G0
*
* A gate on a true phase conducts in the other two phases.
* W 4u L 1u runs a unit at gm/ID 15 (Vsg 0.69 V), so the mirror drain stays
* near one Vbe and far from the unit's saturation limit.
XU0_0  g0  ph0_n  iu0  vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU0_1  g1  ph0    iu0  vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU1_0  g0  ph0_n  iu1  vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU1_2  g2  ph0    iu1  vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU2_0  g0  ph2    iu2  vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU2_2  g2  ph2_n  iu2  vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_1  g1  ph2    iu3  vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU3_2  g2  ph2_n  iu3  vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_0  g0  ph2_n  iu4  vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_1  g1  ph1_n  iu4  vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU4_2  g2  ph0_n  iu4  vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Q1 tie
* ------------------------------------------------------------------------------
* The two Q1 groups are joined here, so the sense switches below carry no
* group current. Minimum-size devices, the tie passes only the groups' mismatch.
XT12_n  g1  ph0    g2  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT12_p  g1  ph0_n  g2  vdda sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT02_n  g0  ph1    g2  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT02_p  g0  ph1_n  g2  vdda sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT01_n  g0  ph2    g1  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT01_p  g0  ph2_n  g1  vdda sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Sense switches
* ------------------------------------------------------------------------------
* Minimum-size transmission gates to keep hot leakage off the sense lines,
* about 2 pF x 100 kOhm to settle.
* vbe2 from Q2
XS2_0n  vbe2 ph0    g0  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_0p  vbe2 ph0_n  g0  vdda sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_1n  vbe2 ph1    g1  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_1p  vbe2 ph1_n  g1  vdda sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_2n  vbe2 ph2    g2  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_2p  vbe2 ph2_n  g2  vdda sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbe1 from both Q1 groups
XS1_0n  vbe1 ph0_n  g0  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_0p  vbe1 ph0    g0  vdda sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_1n  vbe1 ph1_n  g1  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_1p  vbe1 ph1    g1  vdda sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_2n  vbe1 ph2_n  g2  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_2p  vbe1 ph2    g2  vdda sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbe from Q0, always on so the three outputs see the same source impedance
XS0_n   vbe  vdda   q0  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_p   vbe  vss    q0  vdda sg13_hv_pmos w=1u l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
Cw_iu0   iu0   vss  20f
Cw_iu1   iu1   vss  20f
Cw_iu2   iu2   vss  20f
Cw_iu3   iu3   vss  20f
Cw_iu4   iu4   vss  20f
Cw_vbe   vbe   vss  30f
Cw_vbe1  vbe1  vss  30f
Cw_vbe2  vbe2  vss  30f
Cw_ph0   ph0   vss  15f
Cw_ph1   ph1   vss  15f
Cw_ph2   ph2   vss  15f
Cw_ph0n  ph0_n vss  15f
Cw_ph1n  ph1_n vss  15f
Cw_ph2n  ph2_n vss  15f

.ends kw_steer
