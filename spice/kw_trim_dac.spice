* ==============================================================================
* kw_trim_dac.spice  --  signed 5-bit offset trim, current steering
* ==============================================================================
* t4..t0 is the code in two's complement. A set bit steers its share of the
* source current into trim_up, a clear bit into trim_down, and the sign bit t4
* the other way round, so the differential current is (2*code + 1) units.

.subckt kw_trim_dac t0 t1 t2 t3 t4 t0_n t1_n t2_n t3_n t4_n pbias trim_up trim_down vdda vss

* ------------------------------------------------------------------------------
* Source, flat in temperature
* ------------------------------------------------------------------------------
* The pair's gm follows its PTAT tail over VT, so the source must not follow
* T. Q1-Q4 with XR take I1 and leave I1 - Vbe/R in the diodes, which XO1-XO4
* copy out of XPA's I1 + Ip. The source is then Ip + Vbe/R. Vbe/R of rhigh
* falls slowly with T, since rhigh's own TC is negative, and the small PTAT Ip
* lifts it back.

* I1, 0.17 uA at 27 C: 1.4 times Vbe/R at -40 C, where the margin is least
XP1   nq     pbias vdda vdda sg13_hv_pmos w=3.36u l=20u as=1.14p ad=1.14p ps=7.4u  pd=7.4u
* I1 + Ip, Ip 14 nA sets the flat point, same L as XP1 for matching
XPA   source pbias vdda vdda sg13_hv_pmos w=3.64u l=20u as=1.24p ad=1.24p ps=7.96u pd=7.96u

* four instances a side, since each npn13G2 draws its own 10 % area error;
* the kit's self-heating kept, as in the drawn and extracted form
XQ1   nq     nq vss vss npn13G2 Nx=1
XQ2   nq     nq vss vss npn13G2 Nx=1
XQ3   nq     nq vss vss npn13G2 Nx=1
XQ4   nq     nq vss vss npn13G2 Nx=1
XO1   source nq vss vss npn13G2 Nx=1
XO2   source nq vss vss npn13G2 Nx=1
XO3   source nq vss vss npn13G2 Nx=1
XO4   source nq vss vss npn13G2 Nx=1

* 6.3 MOhm of rhigh, 89 nA of Vbe/R at 27 C, about 1 mV a code with Ip
XR1   nq     nr1 vss rhigh w=0.5u l=267.5u
XR2   nr1    nr2 vss rhigh w=0.5u l=267.5u
XR3   nr2    nr3 vss rhigh w=0.5u l=267.5u
XR4   nr3    nr4 vss rhigh w=0.5u l=267.5u
XR5   nr4    nr5 vss rhigh w=0.5u l=267.5u
XR6   nr5    nr6 vss rhigh w=0.5u l=267.5u
XR7   nr6    nr7 vss rhigh w=0.5u l=267.5u
XR8   nr7    vss vss rhigh w=0.5u l=267.5u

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
Cw_nq      nq        vss 10f
Cw_up      trim_up   vss 6f
Cw_down    trim_down vss 6f
.ends kw_trim_dac
