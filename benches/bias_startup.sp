kilnwatch bias start-up from a supply ramp
* ==============================================================================
* bias_startup.sp  --  PTAT current settling after power-up
* ==============================================================================

.include ../spice/kw_opamp.spice
.include ../spice/kw_bias.spice
.include ../spice/kw_mirror.spice

* ------------------------------------------------------------------------------
* Supply ramp through the pad and package resistance
* ------------------------------------------------------------------------------

vsup  vsrc 0 pwl(0 0 10u {vdd})
rsup  vsrc vdda 10

* ------------------------------------------------------------------------------
* Blocks, generator branch current through vsense
* ------------------------------------------------------------------------------

xbias ia ibb pbias vdda 0 kw_bias
xmir  pbias ia ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror
vsense ib ibb 0

* ------------------------------------------------------------------------------
* Next stage: eight npn13G2 a unit, lv PMOS pairs on the comparator tails
* ------------------------------------------------------------------------------

XLiq0_1    iq0  iq0  0 0 npn13G2 Nx=1
XLiq0_2    iq0  iq0  0 0 npn13G2 Nx=1
XLiq0_3    iq0  iq0  0 0 npn13G2 Nx=1
XLiq0_4    iq0  iq0  0 0 npn13G2 Nx=1
XLiq0_5    iq0  iq0  0 0 npn13G2 Nx=1
XLiq0_6    iq0  iq0  0 0 npn13G2 Nx=1
XLiq0_7    iq0  iq0  0 0 npn13G2 Nx=1
XLiq0_8    iq0  iq0  0 0 npn13G2 Nx=1
XLiu0_1    iu0  iu0  0 0 npn13G2 Nx=1
XLiu0_2    iu0  iu0  0 0 npn13G2 Nx=1
XLiu0_3    iu0  iu0  0 0 npn13G2 Nx=1
XLiu0_4    iu0  iu0  0 0 npn13G2 Nx=1
XLiu0_5    iu0  iu0  0 0 npn13G2 Nx=1
XLiu0_6    iu0  iu0  0 0 npn13G2 Nx=1
XLiu0_7    iu0  iu0  0 0 npn13G2 Nx=1
XLiu0_8    iu0  iu0  0 0 npn13G2 Nx=1
XLiu1_1    iu1  iu1  0 0 npn13G2 Nx=1
XLiu1_2    iu1  iu1  0 0 npn13G2 Nx=1
XLiu1_3    iu1  iu1  0 0 npn13G2 Nx=1
XLiu1_4    iu1  iu1  0 0 npn13G2 Nx=1
XLiu1_5    iu1  iu1  0 0 npn13G2 Nx=1
XLiu1_6    iu1  iu1  0 0 npn13G2 Nx=1
XLiu1_7    iu1  iu1  0 0 npn13G2 Nx=1
XLiu1_8    iu1  iu1  0 0 npn13G2 Nx=1
XLiu2_1    iu2  iu2  0 0 npn13G2 Nx=1
XLiu2_2    iu2  iu2  0 0 npn13G2 Nx=1
XLiu2_3    iu2  iu2  0 0 npn13G2 Nx=1
XLiu2_4    iu2  iu2  0 0 npn13G2 Nx=1
XLiu2_5    iu2  iu2  0 0 npn13G2 Nx=1
XLiu2_6    iu2  iu2  0 0 npn13G2 Nx=1
XLiu2_7    iu2  iu2  0 0 npn13G2 Nx=1
XLiu2_8    iu2  iu2  0 0 npn13G2 Nx=1
XLiu3_1    iu3  iu3  0 0 npn13G2 Nx=1
XLiu3_2    iu3  iu3  0 0 npn13G2 Nx=1
XLiu3_3    iu3  iu3  0 0 npn13G2 Nx=1
XLiu3_4    iu3  iu3  0 0 npn13G2 Nx=1
XLiu3_5    iu3  iu3  0 0 npn13G2 Nx=1
XLiu3_6    iu3  iu3  0 0 npn13G2 Nx=1
XLiu3_7    iu3  iu3  0 0 npn13G2 Nx=1
XLiu3_8    iu3  iu3  0 0 npn13G2 Nx=1
XLiu4_1    iu4  iu4  0 0 npn13G2 Nx=1
XLiu4_2    iu4  iu4  0 0 npn13G2 Nx=1
XLiu4_3    iu4  iu4  0 0 npn13G2 Nx=1
XLiu4_4    iu4  iu4  0 0 npn13G2 Nx=1
XLiu4_5    iu4  iu4  0 0 npn13G2 Nx=1
XLiu4_6    iu4  iu4  0 0 npn13G2 Nx=1
XLiu4_7    iu4  iu4  0 0 npn13G2 Nx=1
XLiu4_8    iu4  iu4  0 0 npn13G2 Nx=1

XPic1_1    0 0 ic1  ic1  sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XPic1_2    0 0 ic1  ic1  sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XPic2_1    0 0 ic2  ic2  sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XPic2_2    0 0 ic2  ic2  sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u

.control
save vsense#branch vdda pbias
tran 20n 200u 0 100n

* settled once the current stays within 1 % of its value at the end
let iptat = vsense#branch
let ifinal = iptat[length(iptat) - 1]
let error = abs(iptat / ifinal - 1) - 0.01
meas tran settle_s when error=0 cross=last
let ifinal_ua = ifinal * 1e6
let settle_us = settle_s * 1e6
print ifinal_ua
print settle_us
.endc
.end
