* ==============================================================================
* kw_trim_dac.spice  --  signed 5-bit offset trim, current steering
* ==============================================================================
* t4..t0 is the code in two's complement. A set bit steers its share of the
* source current into trim_up, a clear bit into trim_down, and the sign bit t4
* the other way round, so the differential current is (2*code + 1) units.

.subckt kw_trim_dac t0 t1 t2 t3 t4 t0_n t1_n t2_n t3_n t4_n pbias trim_up trim_down vdda vss

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* 0.092 uA (W/L of a mirror unit times 0.184) sets 1 mV a code with the pair's gm
XS    source pbias vdda vdda sg13_hv_pmos w=1.84u l=20u as=0.63p ad=0.63p ps=4.36u pd=4.36u

* ------------------------------------------------------------------------------
* Steering pairs
* ------------------------------------------------------------------------------
* The on switches split the source current in the ratio of their finger
* counts. Fingers of 2u x 6u keep a unit within about 3 % (weak inversion).
* Equal fingers avoid the narrow-width error of scaled W.
XU0   trim_up   t0_n source vdda sg13_hv_pmos w=2u  l=6u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XD0   trim_down t0   source vdda sg13_hv_pmos w=2u  l=6u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XU1   trim_up   t1_n source vdda sg13_hv_pmos w=4u  l=6u ng=2  as=1.36p  ad=1.36p  ps=9.36u  pd=9.36u
XD1   trim_down t1   source vdda sg13_hv_pmos w=4u  l=6u ng=2  as=1.36p  ad=1.36p  ps=9.36u  pd=9.36u
XU2   trim_up   t2_n source vdda sg13_hv_pmos w=8u  l=6u ng=4  as=2.72p  ad=2.72p  ps=18.72u pd=18.72u
XD2   trim_down t2   source vdda sg13_hv_pmos w=8u  l=6u ng=4  as=2.72p  ad=2.72p  ps=18.72u pd=18.72u
XU3   trim_up   t3_n source vdda sg13_hv_pmos w=16u l=6u ng=8  as=5.44p  ad=5.44p  ps=37.44u pd=37.44u
XD3   trim_down t3   source vdda sg13_hv_pmos w=16u l=6u ng=8  as=5.44p  ad=5.44p  ps=37.44u pd=37.44u
XU4   trim_up   t4   source vdda sg13_hv_pmos w=32u l=6u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u
XD4   trim_down t4_n source vdda sg13_hv_pmos w=32u l=6u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
Cw_source  source    vss 8f
Cw_up      trim_up   vss 6f
Cw_down    trim_down vss 6f
.ends kw_trim_dac
