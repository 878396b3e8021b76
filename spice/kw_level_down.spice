* ==============================================================================
* kw_level_down.spice  --  vdda to vddd level shifter, inverting
* ==============================================================================
* out is the complement of in. The hv inverter on vddd takes a vdda-level gate.

.subckt kw_level_down in out vddd vss

* PMOS twice the NMOS width for a threshold near vddd / 2
XN    out  in  vss  vss  sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP    out  in  vddd vddd sg13_hv_pmos w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wiring
Cw_out     out  vss 2f
.ends kw_level_down
