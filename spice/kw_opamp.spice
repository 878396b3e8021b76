* ==============================================================================
* kw_opamp.spice  --  two-stage Miller op-amp of the PTAT loop
* ==============================================================================

.subckt kw_opamp inp inn out pbias vdda vss

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* tail, two mirror units less the drop across RT, about 0.5 uA
* The output stage copies the tail current, so an undegenerated tail cancels
* the conductance of XM7 at out and the open loop gets a right-half-plane pole.
* RT (100 kOhm) lowers the tail gm and keeps that conductance positive with
* the mirror's real loads at every corner. With the mirror outputs held at a
* fixed 0.75 V it turned negative at ss, 125 C, so the opamp testbench gives
* no margin unless the loop gain is positive at low frequency.
XRT   vdda  ntail vss  rhigh w=0.5u l=34u
XMT   tail  pbias ntail vdda sg13_hv_pmos w=20u  l=20u as=8p    ad=8p    ps=40.8u pd=40.8u

* pair in its own n-well, bulk at the common source
* gm/ID 27, weak inversion for Vbe headroom, 80 um^2 for offset
XM1   nd    inn   tail  tail sg13_lv_pmos w=20u  l=4u  ng=2 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XM2   n1    inp   tail  tail sg13_lv_pmos w=20u  l=4u  ng=2 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u

* load, gm/ID 21. Its offset led the loop's current error (0.71 mV at the
* input at 4u/8u against 0.37 mV for the pair), so it has four times that area
* at the same W/L, which halves its share. Two 4 um fingers, the width of
* XM5's, so that XM5 copies it by W/L in weak inversion.
XM3   nd    nd    vss   vss  sg13_lv_nmos w=8u   l=16u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XM4   n1    nd    vss   vss  sg13_lv_nmos w=8u   l=16u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* nine times the load's W/L, so 2.3 uA at the balanced first-stage level.
* Fingers stay 4 um wide because narrow lv devices carry a third of the
* current per square in weak inversion, and L stays at 8 um to keep gate
* area off n1.
XM5   nc    n1    vss   vss  sg13_lv_nmos w=36u  l=8u  ng=9 as=6.8p ad=6.8p ps=45u pd=45u

* hv cascode keeps nc near the level of nb when out rails
* gm/ID 16, same density as its bias diode
XM6   out   ncg   nc    vss  sg13_hv_nmos w=5.6u l=1u  as=1.9p  ad=1.9p  ps=12u   pd=12u

* load, 4.5 mirror units in W/L at shorter L to keep gate area off pbias
XM7   out   pbias vdda  vdda sg13_hv_pmos w=11u  l=5u  as=3.7p  ad=3.7p  ps=23u   pd=23u

* ------------------------------------------------------------------------------
* Cascode bias, 0.25 uA
* ------------------------------------------------------------------------------

* half a mirror unit
XMB1  ncg   pbias vdda  vdda sg13_hv_pmos w=5u   l=20u as=2p    ad=2p    ps=10.8u pd=10.8u
* density of the cascode, so nc sits at the level of nb
XMB2  ncg   ncg   nb    vss  sg13_hv_nmos w=0.64u l=1u as=0.3p  ad=0.3p  ps=2.2u  pd=2.2u
* strong inversion, about 0.4 V of drain headroom for XM5
XMB3  nb    nb    vss   vss  sg13_lv_nmos w=0.5u l=10u as=0.2p  ad=0.2p  ps=1.8u  pd=1.8u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* Crossover near 0.2 MHz with the 8 pF pbias line. The area is 1.53 times
* the first cut's, as is the feedback factor with ln 24 across R, not ln 8.
XCC   nz    n1    cap_cmim w=39.1u l=39.1u
* zero on the output pole, (CL + Cc) / (gm2 Cc) with the larger Cc
XRZ   out   nz    vss  rhigh w=0.5u l=24u

.ends kw_opamp
