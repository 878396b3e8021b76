kilnwatch vbe_spread: Q0 Vbe of 20 replicas over the HBT corner sets
* ==============================================================================
* vbe_spread.sp  --  compensated against uncompensated Vbe totals
* ==============================================================================

.include ../spice/kw_bias.spice
.include ../spice/kw_ptat.spice
.include ../spice/kw_mirror.spice
.include ../spice/kw_bjt_array.spice
.include ../spice/kw_comp_switch.spice
.include core_bench.inc

* KLU halves the run time of this deck of about 8,500 HBTs
.options klu

* ------------------------------------------------------------------------------
* Replicas of bias, mirror, Q0 and its compensation units
* ------------------------------------------------------------------------------
* Every replica draws its own mismatch. The mirror's other outputs sink to
* ground so that pbias carries its full saturated load. vq senses Q0's current.
Xbias1     ia1   ib1   pbias1   vdda 0 kw_ptat
Xmirror1   pbias1   ia1   ib1   iq1   0 0 0 0 0 0 0 vdda kw_mirror
vq1        iq1   q1   0
Xarray1    q1   0 0 0 t4_1   t5_1   t6_1   0 kw_bjt_array
Xswitch1   t4_1   t5_1   t6_1   en4 en5 en6 0 kw_comp_switch

Xbias2     ia2   ib2   pbias2   vdda 0 kw_ptat
Xmirror2   pbias2   ia2   ib2   iq2   0 0 0 0 0 0 0 vdda kw_mirror
vq2        iq2   q2   0
Xarray2    q2   0 0 0 t4_2   t5_2   t6_2   0 kw_bjt_array
Xswitch2   t4_2   t5_2   t6_2   en4 en5 en6 0 kw_comp_switch

Xbias3     ia3   ib3   pbias3   vdda 0 kw_ptat
Xmirror3   pbias3   ia3   ib3   iq3   0 0 0 0 0 0 0 vdda kw_mirror
vq3        iq3   q3   0
Xarray3    q3   0 0 0 t4_3   t5_3   t6_3   0 kw_bjt_array
Xswitch3   t4_3   t5_3   t6_3   en4 en5 en6 0 kw_comp_switch

Xbias4     ia4   ib4   pbias4   vdda 0 kw_ptat
Xmirror4   pbias4   ia4   ib4   iq4   0 0 0 0 0 0 0 vdda kw_mirror
vq4        iq4   q4   0
Xarray4    q4   0 0 0 t4_4   t5_4   t6_4   0 kw_bjt_array
Xswitch4   t4_4   t5_4   t6_4   en4 en5 en6 0 kw_comp_switch

Xbias5     ia5   ib5   pbias5   vdda 0 kw_ptat
Xmirror5   pbias5   ia5   ib5   iq5   0 0 0 0 0 0 0 vdda kw_mirror
vq5        iq5   q5   0
Xarray5    q5   0 0 0 t4_5   t5_5   t6_5   0 kw_bjt_array
Xswitch5   t4_5   t5_5   t6_5   en4 en5 en6 0 kw_comp_switch

Xbias6     ia6   ib6   pbias6   vdda 0 kw_ptat
Xmirror6   pbias6   ia6   ib6   iq6   0 0 0 0 0 0 0 vdda kw_mirror
vq6        iq6   q6   0
Xarray6    q6   0 0 0 t4_6   t5_6   t6_6   0 kw_bjt_array
Xswitch6   t4_6   t5_6   t6_6   en4 en5 en6 0 kw_comp_switch

Xbias7     ia7   ib7   pbias7   vdda 0 kw_ptat
Xmirror7   pbias7   ia7   ib7   iq7   0 0 0 0 0 0 0 vdda kw_mirror
vq7        iq7   q7   0
Xarray7    q7   0 0 0 t4_7   t5_7   t6_7   0 kw_bjt_array
Xswitch7   t4_7   t5_7   t6_7   en4 en5 en6 0 kw_comp_switch

Xbias8     ia8   ib8   pbias8   vdda 0 kw_ptat
Xmirror8   pbias8   ia8   ib8   iq8   0 0 0 0 0 0 0 vdda kw_mirror
vq8        iq8   q8   0
Xarray8    q8   0 0 0 t4_8   t5_8   t6_8   0 kw_bjt_array
Xswitch8   t4_8   t5_8   t6_8   en4 en5 en6 0 kw_comp_switch

Xbias9     ia9   ib9   pbias9   vdda 0 kw_ptat
Xmirror9   pbias9   ia9   ib9   iq9   0 0 0 0 0 0 0 vdda kw_mirror
vq9        iq9   q9   0
Xarray9    q9   0 0 0 t4_9   t5_9   t6_9   0 kw_bjt_array
Xswitch9   t4_9   t5_9   t6_9   en4 en5 en6 0 kw_comp_switch

Xbias10    ia10  ib10  pbias10  vdda 0 kw_ptat
Xmirror10  pbias10  ia10  ib10  iq10  0 0 0 0 0 0 0 vdda kw_mirror
vq10       iq10  q10  0
Xarray10   q10  0 0 0 t4_10  t5_10  t6_10  0 kw_bjt_array
Xswitch10  t4_10  t5_10  t6_10  en4 en5 en6 0 kw_comp_switch

Xbias11    ia11  ib11  pbias11  vdda 0 kw_ptat
Xmirror11  pbias11  ia11  ib11  iq11  0 0 0 0 0 0 0 vdda kw_mirror
vq11       iq11  q11  0
Xarray11   q11  0 0 0 t4_11  t5_11  t6_11  0 kw_bjt_array
Xswitch11  t4_11  t5_11  t6_11  en4 en5 en6 0 kw_comp_switch

Xbias12    ia12  ib12  pbias12  vdda 0 kw_ptat
Xmirror12  pbias12  ia12  ib12  iq12  0 0 0 0 0 0 0 vdda kw_mirror
vq12       iq12  q12  0
Xarray12   q12  0 0 0 t4_12  t5_12  t6_12  0 kw_bjt_array
Xswitch12  t4_12  t5_12  t6_12  en4 en5 en6 0 kw_comp_switch

Xbias13    ia13  ib13  pbias13  vdda 0 kw_ptat
Xmirror13  pbias13  ia13  ib13  iq13  0 0 0 0 0 0 0 vdda kw_mirror
vq13       iq13  q13  0
Xarray13   q13  0 0 0 t4_13  t5_13  t6_13  0 kw_bjt_array
Xswitch13  t4_13  t5_13  t6_13  en4 en5 en6 0 kw_comp_switch

Xbias14    ia14  ib14  pbias14  vdda 0 kw_ptat
Xmirror14  pbias14  ia14  ib14  iq14  0 0 0 0 0 0 0 vdda kw_mirror
vq14       iq14  q14  0
Xarray14   q14  0 0 0 t4_14  t5_14  t6_14  0 kw_bjt_array
Xswitch14  t4_14  t5_14  t6_14  en4 en5 en6 0 kw_comp_switch

Xbias15    ia15  ib15  pbias15  vdda 0 kw_ptat
Xmirror15  pbias15  ia15  ib15  iq15  0 0 0 0 0 0 0 vdda kw_mirror
vq15       iq15  q15  0
Xarray15   q15  0 0 0 t4_15  t5_15  t6_15  0 kw_bjt_array
Xswitch15  t4_15  t5_15  t6_15  en4 en5 en6 0 kw_comp_switch

Xbias16    ia16  ib16  pbias16  vdda 0 kw_ptat
Xmirror16  pbias16  ia16  ib16  iq16  0 0 0 0 0 0 0 vdda kw_mirror
vq16       iq16  q16  0
Xarray16   q16  0 0 0 t4_16  t5_16  t6_16  0 kw_bjt_array
Xswitch16  t4_16  t5_16  t6_16  en4 en5 en6 0 kw_comp_switch

Xbias17    ia17  ib17  pbias17  vdda 0 kw_ptat
Xmirror17  pbias17  ia17  ib17  iq17  0 0 0 0 0 0 0 vdda kw_mirror
vq17       iq17  q17  0
Xarray17   q17  0 0 0 t4_17  t5_17  t6_17  0 kw_bjt_array
Xswitch17  t4_17  t5_17  t6_17  en4 en5 en6 0 kw_comp_switch

Xbias18    ia18  ib18  pbias18  vdda 0 kw_ptat
Xmirror18  pbias18  ia18  ib18  iq18  0 0 0 0 0 0 0 vdda kw_mirror
vq18       iq18  q18  0
Xarray18   q18  0 0 0 t4_18  t5_18  t6_18  0 kw_bjt_array
Xswitch18  t4_18  t5_18  t6_18  en4 en5 en6 0 kw_comp_switch

Xbias19    ia19  ib19  pbias19  vdda 0 kw_ptat
Xmirror19  pbias19  ia19  ib19  iq19  0 0 0 0 0 0 0 vdda kw_mirror
vq19       iq19  q19  0
Xarray19   q19  0 0 0 t4_19  t5_19  t6_19  0 kw_bjt_array
Xswitch19  t4_19  t5_19  t6_19  en4 en5 en6 0 kw_comp_switch

Xbias20    ia20  ib20  pbias20  vdda 0 kw_ptat
Xmirror20  pbias20  ia20  ib20  iq20  0 0 0 0 0 0 0 vdda kw_mirror
vq20       iq20  q20  0
Xarray20   q20  0 0 0 t4_20  t5_20  t6_20  0 kw_bjt_array
Xswitch20  t4_20  t5_20  t6_20  en4 en5 en6 0 kw_comp_switch

* ------------------------------------------------------------------------------
* Three HBT corner sets, each from its own supply ramp
* ------------------------------------------------------------------------------
* The units are held off through the ramp and switched in from 25 to 40 us.
* Q0 is read off at 24 us and on at 55 us, 10 us after it has settled to
* 1 uV. The table lists each run's end time, so that a transient that
* stopped short is caught.
* The netlist starts at the first HBT corner set and the units' timing,
* so the first transient needs no reset: every reset sets the 20 replicas
* up again, about 30 s of CPU (failure note 8.9).
.param comp_start  = 0
.param t_comp      = 25u
.param vbic_cje    = 1.0
.param vbic_cjc    = 1.0
.param vbic_cjcp   = 1.0
.param vbic_is     = 1.0
.param vbic_ibei   = 1.0
.param vbic_re     = 1.0
.param vbic_rcx    = 1.0
.param vbic_rbx    = 1.0
.param vbic_tf     = 1.0
.param sgp_mpa_cje = 1.0
.param sgp_mpa_cjc = 1.0
.param sgp_mpa_is  = 1.0
.param sgp_mpa_bf  = 1.0
.param sgp_mpa_re  = 1.0
.param sgp_mpa_rb  = 1.0
.param sgp_mpa_rc  = 1.0

.control
setplot new
set store = $curplot
set numdgt = 12
set width = 400
set height = 100
* HBT corner set typ, every parameter of the kit's section, set above
save q1 vq1#branch q2 vq2#branch q3 vq3#branch q4 vq4#branch q5 vq5#branch q6 vq6#branch q7 vq7#branch q8 vq8#branch q9 vq9#branch q10 vq10#branch q11 vq11#branch q12 vq12#branch q13 vq13#branch q14 vq14#branch q15 vq15#branch q16 vq16#branch q17 vq17#branch q18 vq18#branch q19 vq19#branch q20 vq20#branch
tran 1u 55u
linearize
let n_off = 24
let n_on  = 55
let vbe_off = vector(20)
let iq0_off = vector(20)
let vbe_on = vector(20)
let iq0_on = vector(20)
let k = 0
foreach replica 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let vbe_off[k] = v(q$replica)[n_off]
  let iq0_off[k] = i(vq$replica)[n_off]
  let vbe_on[k] = v(q$replica)[n_on]
  let iq0_on[k] = i(vq$replica)[n_on]
  let k = k + 1
end
let end = vector(20) * 0 + time[length(time) - 1]
set result = $curplot
setplot $store
let vbe_typ_off = {$result}.vbe_off
let iq0_typ_off = {$result}.iq0_off
let vbe_typ_on = {$result}.vbe_on
let iq0_typ_on = {$result}.iq0_on
let end_typ = {$result}.end

* HBT corner set bcs, every parameter of the kit's section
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
reset
save q1 vq1#branch q2 vq2#branch q3 vq3#branch q4 vq4#branch q5 vq5#branch q6 vq6#branch q7 vq7#branch q8 vq8#branch q9 vq9#branch q10 vq10#branch q11 vq11#branch q12 vq12#branch q13 vq13#branch q14 vq14#branch q15 vq15#branch q16 vq16#branch q17 vq17#branch q18 vq18#branch q19 vq19#branch q20 vq20#branch
tran 1u 55u
linearize
let n_off = 24
let n_on  = 55
let vbe_off = vector(20)
let iq0_off = vector(20)
let vbe_on = vector(20)
let iq0_on = vector(20)
let k = 0
foreach replica 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let vbe_off[k] = v(q$replica)[n_off]
  let iq0_off[k] = i(vq$replica)[n_off]
  let vbe_on[k] = v(q$replica)[n_on]
  let iq0_on[k] = i(vq$replica)[n_on]
  let k = k + 1
end
let end = vector(20) * 0 + time[length(time) - 1]
set result = $curplot
setplot $store
let vbe_bcs_off = {$result}.vbe_off
let iq0_bcs_off = {$result}.iq0_off
let vbe_bcs_on = {$result}.vbe_on
let iq0_bcs_on = {$result}.iq0_on
let end_bcs = {$result}.end

* HBT corner set wcs, every parameter of the kit's section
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
reset
save q1 vq1#branch q2 vq2#branch q3 vq3#branch q4 vq4#branch q5 vq5#branch q6 vq6#branch q7 vq7#branch q8 vq8#branch q9 vq9#branch q10 vq10#branch q11 vq11#branch q12 vq12#branch q13 vq13#branch q14 vq14#branch q15 vq15#branch q16 vq16#branch q17 vq17#branch q18 vq18#branch q19 vq19#branch q20 vq20#branch
tran 1u 55u
linearize
let n_off = 24
let n_on  = 55
let vbe_off = vector(20)
let iq0_off = vector(20)
let vbe_on = vector(20)
let iq0_on = vector(20)
let k = 0
foreach replica 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let vbe_off[k] = v(q$replica)[n_off]
  let iq0_off[k] = i(vq$replica)[n_off]
  let vbe_on[k] = v(q$replica)[n_on]
  let iq0_on[k] = i(vq$replica)[n_on]
  let k = k + 1
end
let end = vector(20) * 0 + time[length(time) - 1]
set result = $curplot
setplot $store
let vbe_wcs_off = {$result}.vbe_off
let iq0_wcs_off = {$result}.iq0_off
let vbe_wcs_on = {$result}.vbe_on
let iq0_wcs_on = {$result}.iq0_on
let end_wcs = {$result}.end

* replica table for the post script
print vbe_typ_off vbe_typ_on vbe_bcs_off vbe_bcs_on vbe_wcs_off vbe_wcs_on iq0_typ_off iq0_typ_on iq0_bcs_off iq0_bcs_on iq0_wcs_off iq0_wcs_on end_typ end_bcs end_wcs > vbe_spread.txt
.endc

.end
