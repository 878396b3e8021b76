* ==============================================================================
* kw_top.spice  --  kilnwatch front end, analog blocks and controller
* ==============================================================================

.include kw_bias.spice
.include kw_opamp.spice
.include kw_ptat.spice
.include kw_mirror.spice
.include kw_core.spice
.include kw_range.spice
.include kw_level_up.spice
.include kw_level_down.spice
.include kw_ctrl.spice

.subckt kw_top vdda vddd vss clk rst_n dem_step comp_off vth1 vth2 vbe vbe1 vbe2
+ range1 range0 dem_phase1 dem_phase0 ready

* bias and mirror
Xbias   ia ib pbias vdda vss kw_ptat
Xmirror pbias ia ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror

* core
Xcore iq0 iu0 iu1 iu2 iu3 iu4 en4 en5 en6 ph0 ph1 ph2 ph0_n ph1_n ph2_n
+ vbe vbe1 vbe2 vdda vss kw_core

* range comparators
Xrange1 vbe1 vth1 cal cal_n t1_0 t1_1 t1_2 t1_3 t1_4 t1_0_n t1_1_n t1_2_n t1_3_n t1_4_n
+ ic1 pbias cmp1 vdda vss kw_range
Xrange2 vbe1 vth2 cal cal_n t2_0 t2_1 t2_2 t2_3 t2_4 t2_0_n t2_1_n t2_2_n t2_3_n t2_4_n
+ ic2 pbias cmp2 vdda vss kw_range
Xdown1 cmp1 cmp1_n vddd vss kw_level_down
Xdown2 cmp2 cmp2_n vddd vss kw_level_down

* controller
Xctrl clk rst_n cmp1_n cmp2_n dem_step comp_off
+ cal_l t1_4_l t1_3_l t1_2_l t1_1_l t1_0_l t2_4_l t2_3_l t2_2_l t2_1_l t2_0_l
+ en6_l en5_l en4_l ph2_l ph1_l ph0_l range1 range0 dem_phase1 dem_phase0 ready vddd vss kw_ctrl

* level shifters to vdda
Xup_cal  cal_l  cal  cal_n  vddd vdda vss kw_level_up
Xup_t14  t1_4_l t1_4 t1_4_n vddd vdda vss kw_level_up
Xup_t13  t1_3_l t1_3 t1_3_n vddd vdda vss kw_level_up
Xup_t12  t1_2_l t1_2 t1_2_n vddd vdda vss kw_level_up
Xup_t11  t1_1_l t1_1 t1_1_n vddd vdda vss kw_level_up
Xup_t10  t1_0_l t1_0 t1_0_n vddd vdda vss kw_level_up
Xup_t24  t2_4_l t2_4 t2_4_n vddd vdda vss kw_level_up
Xup_t23  t2_3_l t2_3 t2_3_n vddd vdda vss kw_level_up
Xup_t22  t2_2_l t2_2 t2_2_n vddd vdda vss kw_level_up
Xup_t21  t2_1_l t2_1 t2_1_n vddd vdda vss kw_level_up
Xup_t20  t2_0_l t2_0 t2_0_n vddd vdda vss kw_level_up
Xup_en6  en6_l  en6  en6_n  vddd vdda vss kw_level_up
Xup_en5  en5_l  en5  en5_n  vddd vdda vss kw_level_up
Xup_en4  en4_l  en4  en4_n  vddd vdda vss kw_level_up
Xup_ph2  ph2_l  ph2  ph2_n  vddd vdda vss kw_level_up
Xup_ph1  ph1_l  ph1  ph1_n  vddd vdda vss kw_level_up
Xup_ph0  ph0_l  ph0  ph0_n  vddd vdda vss kw_level_up

* estimated wiring
Cw_pbias pbias vss  150f
Cw_vbe1  vbe1  vss  80f
Cw_vth1  vth1  vss  40f
Cw_vth2  vth2  vss  40f
Cw_cmp1  cmp1  vss  20f
Cw_cmp2  cmp2  vss  20f
.ends kw_top
