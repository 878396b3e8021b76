* comparator and trim DAC written as an extraction writes them
.subckt kw_comparator vin vth cal cal_n itail pbias trim_up trim_down out vdda vss
X0 trim_down inp itail itail sg13_lv_pmos w=3u l=2u
X1 trim_up vth itail itail sg13_lv_pmos w=3u l=2u
X2 trim_up vth itail itail sg13_lv_pmos w=3u l=2u
X3 trim_down inp itail itail sg13_lv_pmos w=3u l=2u
X4 trim_up trim_up vss vss sg13_lv_nmos w=1u l=4u
.ends

.subckt kw_trim_dac t0 t1 t2 t3 t4 t0_n t1_n t2_n t3_n t4_n pbias trim_up trim_down vdda vss
X0 trim_up t0_n a_5_7# vdda sg13_hv_pmos w=2u l=6u
X1 trim_down t0 a_5_7# vdda
+ sg13_hv_pmos w=2u l=6u
X2 trim_up t1_n a_5_7# vdda sg13_hv_pmos w=2u l=6u
X3 trim_up t1_n a_5_7# vdda sg13_hv_pmos w=2u l=6u
X4 trim_down t1 a_5_7# vdda sg13_hv_pmos w=4u l=6u
X5 trim_up t2_n a_5_7# vdda sg13_hv_pmos w=8u l=6u
X6 trim_down t2 a_5_7# vdda sg13_hv_pmos w=8u l=6u
X7 trim_up t3_n a_5_7# vdda sg13_hv_pmos w=16u l=6u
X8 trim_down t3 a_5_7# vdda sg13_hv_pmos w=16u l=6u
X9 trim_up t4 a_5_7# vdda sg13_hv_pmos w=32u l=6u
X10 trim_down t4_n a_5_7# vdda sg13_hv_pmos w=32u l=6u
X11 vdda vdda vdda vdda sg13_hv_pmos w=2u l=6u
.ends
