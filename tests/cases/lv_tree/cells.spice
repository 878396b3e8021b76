* two-level tree for the lv terminal check
.subckt leaf a b vdda vss
XM1 a b vss vss sg13_lv_nmos w=1u l=1u
XM2 a b inner vdda sg13_lv_pmos w=1u l=1u
XM3 inner b vdda vdda sg13_hv_pmos w=1u l=1u
.ends leaf

.subckt kw_top vdda vss in out
Xleaf out in vdda vss leaf
Xcell out in vdda vss sg13g2_inv_1
.ends kw_top
