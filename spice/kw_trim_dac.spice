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
* copy out of XPA's I1 + Ip through XN. The source is then Ip + Vbe/R. Vbe/R
* of rhigh falls slowly with T, since rhigh's own TC is negative, and the
* small PTAT Ip lifts it back.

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
XO1   ncol   nq vss vss npn13G2 Nx=1
XO2   ncol   nq vss vss npn13G2 Nx=1
XO3   ncol   nq vss vss npn13G2 Nx=1
XO4   ncol   nq vss vss npn13G2 Nx=1

* source sits near 1 V at -40 C, one hv PMOS source-gate voltage above the
* on switches' gates, so XO takes its collector one hv NMOS gate voltage
* lower. W/L 10 in weak inversion puts ncol at 0.29 to 0.42 V, far under
* the 1 V collector-emitter limit, with XO's base-collector junction at most
* 0.35 V forward at -40 C.
XN    source source ncol vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ring of dummies round the 2 x 4 block of XQ and XO; 16, never a count
* that equals an Nx in use, so that extraction keeps them apart
XQD1   vss    vss vss vss npn13G2 Nx=1
XQD2   vss    vss vss vss npn13G2 Nx=1
XQD3   vss    vss vss vss npn13G2 Nx=1
XQD4   vss    vss vss vss npn13G2 Nx=1
XQD5   vss    vss vss vss npn13G2 Nx=1
XQD6   vss    vss vss vss npn13G2 Nx=1
XQD7   vss    vss vss vss npn13G2 Nx=1
XQD8   vss    vss vss vss npn13G2 Nx=1
XQD9   vss    vss vss vss npn13G2 Nx=1
XQD10  vss    vss vss vss npn13G2 Nx=1
XQD11  vss    vss vss vss npn13G2 Nx=1
XQD12  vss    vss vss vss npn13G2 Nx=1
XQD13  vss    vss vss vss npn13G2 Nx=1
XQD14  vss    vss vss vss npn13G2 Nx=1
XQD15  vss    vss vss vss npn13G2 Nx=1
XQD16  vss    vss vss vss npn13G2 Nx=1

* 6.3 MOhm of rhigh, 89 nA of Vbe/R at 27 C, about 1 mV a code with Ip
XR1   nq     nr1 vss rhigh w=0.5u l=267.5u
XR2   nr1    nr2 vss rhigh w=0.5u l=267.5u
XR3   nr2    nr3 vss rhigh w=0.5u l=267.5u
XR4   nr3    nr4 vss rhigh w=0.5u l=267.5u
XR5   nr4    nr5 vss rhigh w=0.5u l=267.5u
XR6   nr5    nr6 vss rhigh w=0.5u l=267.5u
XR7   nr6    nr7 vss rhigh w=0.5u l=267.5u
XR8   nr7    vss vss rhigh w=0.5u l=267.5u
* end dummies of the side-by-side segments
XRD1  vss    vss vss rhigh w=0.5u l=267.5u
XRD2  vss    vss vss rhigh w=0.5u l=267.5u

* ------------------------------------------------------------------------------
* Steering pairs
* ------------------------------------------------------------------------------
* The on switches split the source current in the ratio of their unit counts.
* Units of 2u x 6u keep a unit within about 3 % (weak inversion). Bit k is
* 2^k separate units, so each unit draws its own mismatch and the layout
* interleaves the two halves of a weight about the array centre.
* bit 0, 1 unit a side
XU0     trim_up   t0_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD0     trim_down t0   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 1, 2 units a side
XU1_1   trim_up   t1_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU1_2   trim_up   t1_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD1_1   trim_down t1   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD1_2   trim_down t1   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 2, 4 units a side
XU2_1   trim_up   t2_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU2_2   trim_up   t2_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU2_3   trim_up   t2_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU2_4   trim_up   t2_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2_1   trim_down t2   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2_2   trim_down t2   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2_3   trim_down t2   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2_4   trim_down t2   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 3, 8 units a side
XU3_1   trim_up   t3_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_2   trim_up   t3_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_3   trim_up   t3_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_4   trim_up   t3_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_5   trim_up   t3_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_6   trim_up   t3_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_7   trim_up   t3_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_8   trim_up   t3_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3_1   trim_down t3   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3_2   trim_down t3   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3_3   trim_down t3   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3_4   trim_down t3   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3_5   trim_down t3   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3_6   trim_down t3   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3_7   trim_down t3   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3_8   trim_down t3   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 4, 16 units a side, sign bit steered the other way round
XU4_1   trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_2   trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_3   trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_4   trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_5   trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_6   trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_7   trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_8   trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_9   trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_10  trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_11  trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_12  trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_13  trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_14  trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_15  trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_16  trim_up   t4   source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_1   trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_2   trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_3   trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_4   trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_5   trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_6   trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_7   trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_8   trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_9   trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_10  trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_11  trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_12  trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_13  trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_14  trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_15  trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD4_16  trim_down t4_n source vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* end dummies of the switch array, every terminal at vdda
XDS1    vdda      vdda vdda   vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDS2    vdda      vdda vdda   vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDS3    vdda      vdda vdda   vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDS4    vdda      vdda vdda   vdda sg13_hv_pmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends kw_trim_dac
