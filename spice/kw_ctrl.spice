* ==============================================================================
* kw_ctrl.spice  --  controller in d_cosim with sg13g2 port buffers
* ==============================================================================
* The RTL runs under Icarus in d_cosim. Every bridge drives or reads an
* sg13g2 buffer on vddd, never a level shifter, so the analog side only sees
* transistor-level edges. Build build/kw_ctrl_cosim first (make rtl).

.subckt kw_ctrl clk rst_n cmp1_n cmp2_n dem_step comp_off
+ cal t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0 en6 en5 en4 ph2 ph1 ph0
+ range1 range0 dem_phase1 dem_phase0 ready vddd vss

* input buffers
Xin_clk   clk_b   clk      vddd vss sg13g2_buf_1
Xin_rst   rst_b   rst_n    vddd vss sg13g2_buf_1
Xin_cmp1  cmp1_b  cmp1_n   vddd vss sg13g2_inv_1
Xin_cmp2  cmp2_b  cmp2_n   vddd vss sg13g2_inv_1
Xin_step  step_b  dem_step vddd vss sg13g2_buf_1
Xin_off   off_b   comp_off vddd vss sg13g2_buf_1

* One threshold at half the supply. An adc_bridge band between in_low and
* in_high reads as unknown, and Icarus counts 0-x and x-1 as two rising edges.
Aread [clk_b rst_b cmp1_b cmp2_b step_b off_b] [d_clk d_rst d_cmp1 d_cmp2 d_step d_off] kw_ctrl_read
.model kw_ctrl_read adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}

* logic
Alogic [d_clk d_rst d_cmp1 d_cmp2 d_step d_off]
+ [d_cal d_t1_4 d_t1_3 d_t1_2 d_t1_1 d_t1_0 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0
+ d_en6 d_en5 d_en4 d_ph2 d_ph1 d_ph0 d_range1 d_range0 d_dem1 d_dem0 d_ready] kw_ctrl_logic
.model kw_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/kw_ctrl_cosim"]

Adrive [d_cal d_t1_4 d_t1_3 d_t1_2 d_t1_1 d_t1_0 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0
+ d_en6 d_en5 d_en4 d_ph2 d_ph1 d_ph0 d_range1 d_range0 d_dem1 d_dem0 d_ready]
+ [a_cal a_t1_4 a_t1_3 a_t1_2 a_t1_1 a_t1_0 a_t2_4 a_t2_3 a_t2_2 a_t2_1 a_t2_0
+ a_en6 a_en5 a_en4 a_ph2 a_ph1 a_ph0 a_range1 a_range0 a_dem1 a_dem0 a_ready] kw_ctrl_drive
.model kw_ctrl_drive dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n

* output buffers
Xout_cal   cal        a_cal    vddd vss sg13g2_buf_1
Xout_t14   t1_4       a_t1_4   vddd vss sg13g2_buf_1
Xout_t13   t1_3       a_t1_3   vddd vss sg13g2_buf_1
Xout_t12   t1_2       a_t1_2   vddd vss sg13g2_buf_1
Xout_t11   t1_1       a_t1_1   vddd vss sg13g2_buf_1
Xout_t10   t1_0       a_t1_0   vddd vss sg13g2_buf_1
Xout_t24   t2_4       a_t2_4   vddd vss sg13g2_buf_1
Xout_t23   t2_3       a_t2_3   vddd vss sg13g2_buf_1
Xout_t22   t2_2       a_t2_2   vddd vss sg13g2_buf_1
Xout_t21   t2_1       a_t2_1   vddd vss sg13g2_buf_1
Xout_t20   t2_0       a_t2_0   vddd vss sg13g2_buf_1
Xout_en6   en6        a_en6    vddd vss sg13g2_buf_1
Xout_en5   en5        a_en5    vddd vss sg13g2_buf_1
Xout_en4   en4        a_en4    vddd vss sg13g2_buf_1
Xout_ph2   ph2        a_ph2    vddd vss sg13g2_buf_1
Xout_ph1   ph1        a_ph1    vddd vss sg13g2_buf_1
Xout_ph0   ph0        a_ph0    vddd vss sg13g2_buf_1
Xout_rng1  range1     a_range1 vddd vss sg13g2_buf_1
Xout_rng0  range0     a_range0 vddd vss sg13g2_buf_1
Xout_dem1  dem_phase1 a_dem1   vddd vss sg13g2_buf_1
Xout_dem0  dem_phase0 a_dem0   vddd vss sg13g2_buf_1
Xout_rdy   ready      a_ready  vddd vss sg13g2_buf_1
.ends kw_ctrl
