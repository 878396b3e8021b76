* ==============================================================================
* core_bench.inc  --  supplies, controls and loads of the core testbenches
* ==============================================================================

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* KLU runs the extracted array's transients in about 0.8 times the CPU time
* of the default solver, with dVbe equal to 1 nV.
.options klu

* comp_start = 0 holds the units off until t_comp, then switches them in
* over t_edge. The slow edge limits the dip that the charged tie nodes pull on
* Q0; with a 5 us edge one slow_cold transient stopped with a timestep too
* small. Switching the units out inside a run is avoided, because the
* released tie nodes recharge slowly and Vbe creeps.
.param phase      = 0
.param comp       = 1
.param comp_start = {comp}
.param t_comp     = 30u
.param t_edge     = 15u
.param en_level   = {comp * vdd}
.param en_early   = {comp_start * vdd}
.param ph0_level  = {(phase == 0) * vdd}
.param ph1_level  = {(phase == 1) * vdd}
.param ph2_level  = {(phase == 2) * vdd}

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
* Everything rises with the supply in 10 us. Controls come through the
* 1 kOhm output resistance of a level shifter. The sources carry no dc value,
* so a transient starts from the unpowered circuit and not from an operating
* point solved at full supply.
vdda   vdda    0 pwl(0 0 10u {vdd})
ven4   en4_d   0 pwl(0 0 10u {en_early} {t_comp} {en_early} {t_comp + t_edge} {en_level})
ven5   en5_d   0 pwl(0 0 10u {en_early} {t_comp} {en_early} {t_comp + t_edge} {en_level})
ven6   en6_d   0 pwl(0 0 10u {en_early} {t_comp} {en_early} {t_comp + t_edge} {en_level})
vph0   ph0_d   0 pwl(0 0 10u {ph0_level})
vph1   ph1_d   0 pwl(0 0 10u {ph1_level})
vph2   ph2_d   0 pwl(0 0 10u {ph2_level})
vph0n  ph0_n_d 0 pwl(0 0 10u {vdd - ph0_level})
vph1n  ph1_n_d 0 pwl(0 0 10u {vdd - ph1_level})
vph2n  ph2_n_d 0 pwl(0 0 10u {vdd - ph2_level})

Ren4   en4_d   en4   1k
Ren5   en5_d   en5   1k
Ren6   en6_d   en6   1k
Rph0   ph0_d   ph0   1k
Rph1   ph1_d   ph1   1k
Rph2   ph2_d   ph2   1k
Rph0n  ph0_n_d ph0_n 1k
Rph1n  ph1_n_d ph1_n 1k
Rph2n  ph2_n_d ph2_n 1k

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* 2 pF of ADC sampling capacitance on each output. The comparator input
* pairs stand in for the range comparators' tails, gates on vbe1 and bulk at
* source as in kw_comparator.
.subckt core_loads vbe vbe1 vbe2 ic1 ic2
Xload0  vbe  0 cap_cmim w=36.5u l=36.5u
Xload1  vbe1 0 cap_cmim w=36.5u l=36.5u
Xload2  vbe2 0 cap_cmim w=36.5u l=36.5u
Xtail1  0 vbe1 ic1 ic1 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtail2  0 vbe1 ic2 ic2 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends core_loads
