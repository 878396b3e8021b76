* ==============================================================================
* kw_comparator.spice  --  continuous-time range comparator, two stages
* ==============================================================================
* trim_up and trim_down are the first-stage load nodes. Current sourced into
* trim_up moves the trip point V(vin) - V(vth) down (output toward high).

.subckt kw_comparator vin vth cal cal_n itail pbias trim_up trim_down out vdda vss

* ------------------------------------------------------------------------------
* Calibration input switch
* ------------------------------------------------------------------------------
* vin to the plus input while cal is low, vth while cal is high. Small hv
* transmission gates, since they carry no DC current.
XSN1  inp  cal_n vin  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XSP1  inp  cal   vin  vdda sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XSN2  inp  cal   vth  vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XSP2  inp  cal_n vth  vdda sg13_hv_pmos w=1u   l=0.4u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* input pair in its own n-well, bulk on the tail node
* gm/ID 24 at 0.25 uA, W*L 12 um^2 for matching
XM1   trim_up   vth  itail itail sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM2   trim_down inp  itail itail sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* mirror load, gm/ID 16 at 0.3 uA, long L to keep its mismatch small at the input
XM3   trim_up   trim_up vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4   trim_down trim_up vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* W/L scaled from the load by 0.5 / 0.3 uA to sit at its gate level, short L
* to keep the gate load on trim_down small for speed
XM5   drain5 trim_down vss vss sg13_lv_nmos w=0.84u l=2u as=0.29p ad=0.29p ps=2.36u pd=2.36u

* The cascode gate sits on the tail node, about 1 V, so drain5 stays below
* 1.3 V when the output rails at the highest supply.
XM6   out  itail drain5 vss  sg13_hv_nmos w=2u  l=1u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* one mirror unit from pbias, 0.5 uA
XM7   out  pbias vdda   vdda sg13_hv_pmos w=10u l=20u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

.ends kw_comparator
