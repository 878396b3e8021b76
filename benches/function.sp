kilnwatch function: dVbe of the core at its operating point
* ==============================================================================
* function.sp  --  core dVbe and dVbe/T at one temperature
* ==============================================================================

.include ../spice/kw_bias.spice
.include ../spice/kw_mirror.spice
.include ../spice/kw_bjt_array.spice
.include ../spice/kw_comp_switch.spice
.include ../spice/kw_steer.spice
.include ../spice/kw_core.spice

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
* Phase 0 with all compensation units on. Controls rise with the supply and
* come through the 1 kOhm output resistance of a level shifter.
.param phase     = 0
.param comp      = 1
.param en_level  = {comp * vdd}
.param ph0_level = {(phase == 0) * vdd}
.param ph1_level = {(phase == 1) * vdd}
.param ph2_level = {(phase == 2) * vdd}

vdda   vdda    0 dc {vdd}             pwl(0 0 10u {vdd})
ven4   en4_d   0 dc {en_level}        pwl(0 0 10u {en_level})
ven5   en5_d   0 dc {en_level}        pwl(0 0 10u {en_level})
ven6   en6_d   0 dc {en_level}        pwl(0 0 10u {en_level})
vph0   ph0_d   0 dc {ph0_level}       pwl(0 0 10u {ph0_level})
vph1   ph1_d   0 dc {ph1_level}       pwl(0 0 10u {ph1_level})
vph2   ph2_d   0 dc {ph2_level}       pwl(0 0 10u {ph2_level})
vph0n  ph0_n_d 0 dc {vdd - ph0_level} pwl(0 0 10u {vdd - ph0_level})
vph1n  ph1_n_d 0 dc {vdd - ph1_level} pwl(0 0 10u {vdd - ph1_level})
vph2n  ph2_n_d 0 dc {vdd - ph2_level} pwl(0 0 10u {vdd - ph2_level})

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
* Bias, mirror and core
* ------------------------------------------------------------------------------
Xbias    ia ib pbias vdda 0 kw_bias
Xmirror  pbias ia ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror
Xcore    iq0 iu0 iu1 iu2 iu3 iu4 en4 en5 en6 ph0 ph1 ph2 ph0_n ph1_n ph2_n
+        vbe vbe1 vbe2 vdda 0 kw_core

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* ADC sampling capacitance on each output
Xload0  vbe  0 cap_cmim w=36.5u l=36.5u
Xload1  vbe1 0 cap_cmim w=36.5u l=36.5u
Xload2  vbe2 0 cap_cmim w=36.5u l=36.5u

* Comparator input pairs stand in for the range comparator tails. Their gates
* sit on vbe1 as in the comparator, with bulk at source.
Xtail1  0 vbe1 ic1 ic1 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtail2  0 vbe1 ic2 ic2 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* absolute temperature of the run
Bkelvin kelvin 0 v = temper + 273.15

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The operating point is taken at the end of a supply ramp. A plain .op of the
* self-biased loop with the core attached either fails to converge or lands in
* the zero-current state.
.control
save vbe vbe1 vbe2 kelvin
tran 0.5u 80u
let last            = length(time) - 1
let dvbe            = v(vbe2)[last] - v(vbe1)[last]
let dvbe_mv         = dvbe * 1e3
let dvbe_slope_uv_k = dvbe / v(kelvin)[last] * 1e6
let vbe_mv          = v(vbe)[last] * 1e3
let vbe1_mv         = v(vbe1)[last] * 1e3
print dvbe_mv
print dvbe_slope_uv_k
print vbe_mv
print vbe1_mv
.endc

.end
