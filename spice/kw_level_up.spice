* ==============================================================================
* kw_level_up.spice  --  vddd to vdda level shifter
* ==============================================================================

.subckt kw_level_up in out out_n vddd vdda vss

* ------------------------------------------------------------------------------
* Complement on vddd
* ------------------------------------------------------------------------------
* PMOS twice the NMOS width for a threshold near vddd / 2
XNI   in_n  in    vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI   in_n  in    vddd vddd sg13_hv_pmos w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Latch on vdda
* ------------------------------------------------------------------------------
* Wide pull-downs against narrow long PMOS, so 1.08 V of gate drive wins
* against a 1.98 V latch.
XN1   out_n in    vss  vss  sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2   out   in_n  vss  vss  sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1   out_n out   vdda vdda sg13_hv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2   out   out_n vdda vdda sg13_hv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
Cw_in_n    in_n  vss 2f
Cw_out     out   vss 5f
Cw_out_n   out_n vss 5f
.ends kw_level_up
