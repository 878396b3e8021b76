kilnwatch bias loop phase margin, Tian probe at pbias
* ==============================================================================
* opamp.sp  --  PTAT loop gain broken at pbias
* ==============================================================================

.include ../spice/kw_opamp.spice
.include ../spice/kw_bias.spice
.include ../spice/kw_mirror.spice

* ------------------------------------------------------------------------------
* Supply and blocks
* ------------------------------------------------------------------------------

vd    vdda 0 {vdd}
xbias ia ib pbias vdda 0 kw_bias
xmir  pmir ia ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror

* ------------------------------------------------------------------------------
* Tian probe between the op-amp output and the mirror gate line
* ------------------------------------------------------------------------------

vprobe pbias pmir dc 0 ac 0
iprobe 0     pmir dc 0 ac 0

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

* the zero-current state is also a solution, so steer the operating point
.nodeset v(pbias)={vdd-0.95} v(ia)=0.7 v(ib)=0.7

.control
save vprobe#branch pmir pbias

* voltage injection, then current injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 100meg

* Middlebrook combination of the two runs
let vb    = ac1.v(pmir)
let ia1   = ac2.i(vprobe)
let tv    = -(1 + vb) / vb
let ti    = -ia1 / (1 + ia1)
let tloop = (tv * ti - 1) / (tv + ti + 2)
let gain_db  = db(tloop)
let phase_dg = 180 / pi * cph(tloop)
let margin   = 180 + phase_dg
meas ac dc_gain_db find gain_db at=10
meas ac fc_hz when gain_db=0 fall=1
meas ac pm_deg find margin when gain_db=0 fall=1
.endc
.end
