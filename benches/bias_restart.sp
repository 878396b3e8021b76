kilnwatch bias restart after a supply dip
* ==============================================================================
* bias_restart.sp  --  PTAT current back after vdda falls to 0 V for 20 us
* ==============================================================================

.include ../spice/kw_opamp.spice
.include ../spice/kw_bias.spice
.include ../spice/kw_ptat.spice
.include ../spice/kw_mirror.spice
.include pbias_load.inc

* ------------------------------------------------------------------------------
* Supply: ramp up, settle, dip to 0 V for 20 us with 1 us edges, return
* ------------------------------------------------------------------------------

.param t_dip = 200u
* the reference point 1 us before the dip, and the supply's return
.csparam t_ref = {t_dip-1u}
.csparam t_back = {t_dip+22u}
vsup   vsrc 0 pwl(0 0 10u {vdd} {t_dip} {vdd} {t_dip+1u} 0 {t_dip+21u} 0 {t_dip+22u} {vdd})
rsup   vsrc vdda 10

* ------------------------------------------------------------------------------
* Blocks, generator branch current through vsense
* ------------------------------------------------------------------------------

xbias  ia ibb pbias vdda 0 kw_ptat
xmir   pbias ia ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror
xload  pbias iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda pbias_load
vsense ib ibb 0
btemp  tcel 0 v=temper

.control
save vsense#branch vdda tcel ibb xbias.xleaf.nqb
tran 20n 400u 0 100n

* The current before the dip is the reference; the supply is back at t_back.
meas tran ibefore find vsense#branch at=$&t_ref

* last time the current is more than 1 % from its value before the dip
let iptat = vsense#branch
let error = abs(iptat / ibefore - 1) - 0.01
let last = length(iptat) - 1
meas tran away_s when error=0 cross=last

* the loop must end where it was, on its PTAT point
let ifinal = iptat[last]
.include bias_ptat_end.inc
let final_shift = abs(ifinal / ibefore - 1)

let ibefore_ua = ibefore * 1e6
let ifinal_ua = ifinal * 1e6
print ibefore_ua
print ifinal_ua
print ptat_ratio

* A loop that ends dead, away from its PTAT point or away from the current
* before the dip gives no restart time.
if ptat_ratio gt 0.96 and ptat_ratio lt 1.04 and final_shift lt 0.01
  let restart_us = (away_s - t_back) * 1e6
  print restart_us
end
.endc
.end
