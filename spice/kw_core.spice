* ==============================================================================
* kw_core.spice  --  npn13G2 core with compensation and steering
* ==============================================================================

.subckt kw_core iq0 iu0 iu1 iu2 iu3 iu4 en4 en5 en6 ph0 ph1 ph2 ph0_n ph1_n ph2_n
+ vbe vbe1 vbe2 vdda vss

Xarray   iq0 g0 g1 g2 tie4 tie5 tie6 vss kw_bjt_array
Xswitch  tie4 tie5 tie6 en4 en5 en6 vss kw_comp_switch
Xsteer   iu0 iu1 iu2 iu3 iu4 g0 g1 g2 iq0 vbe vbe1 vbe2
+        ph0 ph1 ph2 ph0_n ph1_n ph2_n vdda vss kw_steer

.ends kw_core
