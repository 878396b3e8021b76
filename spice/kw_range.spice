* ==============================================================================
* kw_range.spice  --  range comparator with its offset trim
* ==============================================================================
* out is high when V(vin) - V(vth) plus offset and trim is positive. A higher
* trim code lowers the trip point by about 1 mV a code.

.subckt kw_range vin vth cal cal_n t0 t1 t2 t3 t4 t0_n t1_n t2_n t3_n t4_n itail pbias out vdda vss
Xcomparator  vin vth cal cal_n itail pbias trim_up trim_down out vdda vss kw_comparator
Xtrim        t0 t1 t2 t3 t4 t0_n t1_n t2_n t3_n t4_n pbias trim_up trim_down vdda vss kw_trim_dac
.ends kw_range
