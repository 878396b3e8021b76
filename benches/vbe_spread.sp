kilnwatch vbe_spread: Q0 Vbe over the HBT corner sets, compensation on and off
* ==============================================================================
* vbe_spread.sp  --  compensated against uncompensated Vbe spread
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
* Phase 0. comp = 1 switches in the 6 units of the cold range, which covers
* 27 C, and comp = 0 leaves them floating. Controls rise with the supply and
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
Xload0  vbe  0 cap_cmim w=36.5u l=36.5u
Xload1  vbe1 0 cap_cmim w=36.5u l=36.5u
Xload2  vbe2 0 cap_cmim w=36.5u l=36.5u
Xtail1  0 vbe1 ic1 ic1 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtail2  0 vbe1 ic2 ic2 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Three HBT corner sets, compensation on and off
* ------------------------------------------------------------------------------
* Each point is settled from its own supply ramp, within one mismatch sample,
* because a plain .op of the self-biased loop with the core is unreliable.
.control
setplot new
set store = $curplot

* HBT corner set typ of the PDK, every parameter of the section
alterparam vbic_cje    = 1.0
alterparam vbic_cjc    = 1.0
alterparam vbic_cjcp   = 1.0
alterparam vbic_is     = 1.0
alterparam vbic_ibei   = 1.0
alterparam vbic_re     = 1.0
alterparam vbic_rcx    = 1.0
alterparam vbic_rbx    = 1.0
alterparam vbic_tf     = 1.0
alterparam sgp_mpa_cje = 1.0
alterparam sgp_mpa_cjc = 1.0
alterparam sgp_mpa_is  = 1.0
alterparam sgp_mpa_bf  = 1.0
alterparam sgp_mpa_re  = 1.0
alterparam sgp_mpa_rb  = 1.0
alterparam sgp_mpa_rc  = 1.0

alterparam comp = 1
reset
save vbe
tran 0.5u 80u
let vbe_q0 = v(vbe)[length(time) - 1]
set result = $curplot
setplot $store
let typ_on = {$result}.vbe_q0

alterparam comp = 0
reset
save vbe
tran 0.5u 80u
let vbe_q0 = v(vbe)[length(time) - 1]
set result = $curplot
setplot $store
let typ_off = {$result}.vbe_q0

* HBT corner set bcs of the PDK, every parameter of the section
alterparam vbic_cje    = 0.83
alterparam vbic_cjc    = 0.87
alterparam vbic_cjcp   = 0.89
alterparam vbic_is     = 1.26
alterparam vbic_ibei   = 0.67
alterparam vbic_re     = 0.73
alterparam vbic_rcx    = 0.79
alterparam vbic_rbx    = 0.88
alterparam vbic_tf     = 0.89
alterparam sgp_mpa_cje = 0.955
alterparam sgp_mpa_cjc = 0.98
alterparam sgp_mpa_is  = 1.13
alterparam sgp_mpa_bf  = 1.24
alterparam sgp_mpa_re  = 0.952
alterparam sgp_mpa_rb  = 0.975
alterparam sgp_mpa_rc  = 0.95

alterparam comp = 1
reset
save vbe
tran 0.5u 80u
let vbe_q0 = v(vbe)[length(time) - 1]
set result = $curplot
setplot $store
let bcs_on = {$result}.vbe_q0

alterparam comp = 0
reset
save vbe
tran 0.5u 80u
let vbe_q0 = v(vbe)[length(time) - 1]
set result = $curplot
setplot $store
let bcs_off = {$result}.vbe_q0

* HBT corner set wcs of the PDK, every parameter of the section
alterparam vbic_cje    = 1.17
alterparam vbic_cjc    = 1.13
alterparam vbic_cjcp   = 1.11
alterparam vbic_is     = 0.74
alterparam vbic_ibei   = 1.33
alterparam vbic_re     = 1.27
alterparam vbic_rcx    = 1.21
alterparam vbic_rbx    = 1.12
alterparam vbic_tf     = 1.11
alterparam sgp_mpa_cje = 1.045
alterparam sgp_mpa_cjc = 1.02
alterparam sgp_mpa_is  = 0.87
alterparam sgp_mpa_bf  = 0.76
alterparam sgp_mpa_re  = 1.048
alterparam sgp_mpa_rb  = 1.025
alterparam sgp_mpa_rc  = 1.05

alterparam comp = 1
reset
save vbe
tran 0.5u 80u
let vbe_q0 = v(vbe)[length(time) - 1]
set result = $curplot
setplot $store
let wcs_on = {$result}.vbe_q0

alterparam comp = 0
reset
save vbe
tran 0.5u 80u
let vbe_q0 = v(vbe)[length(time) - 1]
set result = $curplot
setplot $store
let wcs_off = {$result}.vbe_q0

* spread over the three sets
let compensated   = vector(3)
let uncompensated = vector(3)
let compensated[0]   = typ_on
let compensated[1]   = bcs_on
let compensated[2]   = wcs_on
let uncompensated[0] = typ_off
let uncompensated[1] = bcs_off
let uncompensated[2] = wcs_off
let spread_ratio = (vecmax(compensated) - vecmin(compensated)) / (vecmax(uncompensated) - vecmin(uncompensated))
print spread_ratio
.endc

.end
