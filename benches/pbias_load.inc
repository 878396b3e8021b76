* ==============================================================================
* pbias_load.inc  --  next stages of the mirror outputs in the bias benches
* ==============================================================================

.subckt pbias_load pbias iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda

* ------------------------------------------------------------------------------
* Q0 and the groups, eight npn13G2 a unit
* ------------------------------------------------------------------------------

XLiq0_1  iq0  iq0 0 0 npn13G2 Nx=1
XLiq0_2  iq0  iq0 0 0 npn13G2 Nx=1
XLiq0_3  iq0  iq0 0 0 npn13G2 Nx=1
XLiq0_4  iq0  iq0 0 0 npn13G2 Nx=1
XLiq0_5  iq0  iq0 0 0 npn13G2 Nx=1
XLiq0_6  iq0  iq0 0 0 npn13G2 Nx=1
XLiq0_7  iq0  iq0 0 0 npn13G2 Nx=1
XLiq0_8  iq0  iq0 0 0 npn13G2 Nx=1

XLiu0_1  iu0  iu0 0 0 npn13G2 Nx=1
XLiu0_2  iu0  iu0 0 0 npn13G2 Nx=1
XLiu0_3  iu0  iu0 0 0 npn13G2 Nx=1
XLiu0_4  iu0  iu0 0 0 npn13G2 Nx=1
XLiu0_5  iu0  iu0 0 0 npn13G2 Nx=1
XLiu0_6  iu0  iu0 0 0 npn13G2 Nx=1
XLiu0_7  iu0  iu0 0 0 npn13G2 Nx=1
XLiu0_8  iu0  iu0 0 0 npn13G2 Nx=1

XLiu1_1  iu1  iu1 0 0 npn13G2 Nx=1
XLiu1_2  iu1  iu1 0 0 npn13G2 Nx=1
XLiu1_3  iu1  iu1 0 0 npn13G2 Nx=1
XLiu1_4  iu1  iu1 0 0 npn13G2 Nx=1
XLiu1_5  iu1  iu1 0 0 npn13G2 Nx=1
XLiu1_6  iu1  iu1 0 0 npn13G2 Nx=1
XLiu1_7  iu1  iu1 0 0 npn13G2 Nx=1
XLiu1_8  iu1  iu1 0 0 npn13G2 Nx=1

XLiu2_1  iu2  iu2 0 0 npn13G2 Nx=1
XLiu2_2  iu2  iu2 0 0 npn13G2 Nx=1
XLiu2_3  iu2  iu2 0 0 npn13G2 Nx=1
XLiu2_4  iu2  iu2 0 0 npn13G2 Nx=1
XLiu2_5  iu2  iu2 0 0 npn13G2 Nx=1
XLiu2_6  iu2  iu2 0 0 npn13G2 Nx=1
XLiu2_7  iu2  iu2 0 0 npn13G2 Nx=1
XLiu2_8  iu2  iu2 0 0 npn13G2 Nx=1

XLiu3_1  iu3  iu3 0 0 npn13G2 Nx=1
XLiu3_2  iu3  iu3 0 0 npn13G2 Nx=1
XLiu3_3  iu3  iu3 0 0 npn13G2 Nx=1
XLiu3_4  iu3  iu3 0 0 npn13G2 Nx=1
XLiu3_5  iu3  iu3 0 0 npn13G2 Nx=1
XLiu3_6  iu3  iu3 0 0 npn13G2 Nx=1
XLiu3_7  iu3  iu3 0 0 npn13G2 Nx=1
XLiu3_8  iu3  iu3 0 0 npn13G2 Nx=1

XLiu4_1  iu4  iu4 0 0 npn13G2 Nx=1
XLiu4_2  iu4  iu4 0 0 npn13G2 Nx=1
XLiu4_3  iu4  iu4 0 0 npn13G2 Nx=1
XLiu4_4  iu4  iu4 0 0 npn13G2 Nx=1
XLiu4_5  iu4  iu4 0 0 npn13G2 Nx=1
XLiu4_6  iu4  iu4 0 0 npn13G2 Nx=1
XLiu4_7  iu4  iu4 0 0 npn13G2 Nx=1
XLiu4_8  iu4  iu4 0 0 npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Comparator tails, lv PMOS pairs
* ------------------------------------------------------------------------------

XPic1_1  0 0 ic1 ic1 sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XPic1_2  0 0 ic1 ic1 sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XPic2_1  0 0 ic2 ic2 sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XPic2_2  0 0 ic2 ic2 sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* ------------------------------------------------------------------------------
* Spare units
* ------------------------------------------------------------------------------

* Three more units may join pbias (a second Q0 unit, a comparator bias unit).
* The loop is sized and checked with all three; delete lines here to drop them.
XSQ0  iq0  pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u
XSC1  isc1 pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u
XSC2  isc2 pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u
XPisc1_1  0 0 isc1 isc1 sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XPisc1_2  0 0 isc1 isc1 sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XPisc2_1  0 0 isc2 isc2 sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XPisc2_2  0 0 isc2 isc2 sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
Cw_spare pbias vdda 15f
.ends pbias_load
