* ==============================================================================
* kw_comp_switch.spice  --  ground switches of the compensation units
* ==============================================================================

.subckt kw_comp_switch tie4 tie5 tie6 en4 en5 en6 vss

* ------------------------------------------------------------------------------
* One switch a unit
* ------------------------------------------------------------------------------
* W 2u L 0.45u is about 3 kOhm at 1.62 V. A unit of 40 instances carries
* 60 nA at 27 C and 120 nA at 125 C (4 units on), so the tie stays within
* 0.4 mV of ground and the units stay in deep saturation.
* The en4 step repeats the unit switch four times to keep that drop equal.
XS4_1  tie4 en4 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4_2  tie4 en4 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4_3  tie4 en4 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4_4  tie4 en4 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS5    tie5 en5 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS6    tie6 en6 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
Cw_en4  en4  vss  10f
Cw_en5  en5  vss  5f
Cw_en6  en6  vss  5f

.ends kw_comp_switch
