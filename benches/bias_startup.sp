kilnwatch bias start-up from a supply ramp
* ==============================================================================
* bias_startup.sp  --  PTAT current settling after power-up
* ==============================================================================

.include ../spice/kw_opamp.spice
.include ../spice/kw_bias.spice
.include ../spice/kw_ptat.spice
.include ../spice/kw_mirror.spice
.include pbias_load.inc

* ------------------------------------------------------------------------------
* Supply ramp through the pad and package resistance
* ------------------------------------------------------------------------------

vsup   vsrc 0 pwl(0 0 10u {vdd})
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
save vsense#branch vdda pbias ia ibb tcel xbias.xleaf.nqb xbias.xamp.tail xbias.xamp.nd xbias.xamp.n1 xbias.xamp.nc xbias.xamp.nb
tran 20n 200u 0 100n

* settled once the current stays within 1 % of its value at the end
let iptat = vsense#branch
let last = length(iptat) - 1
let ifinal = iptat[last]
let error = abs(iptat / ifinal - 1) - 0.01
meas tran settle_s when error=0 cross=last

* final dVbe across R against nf(T)*VT*ln 24
.include bias_ptat_end.inc
.include bias_lv.inc

let ifinal_ua = ifinal * 1e6
let settle_us = settle_s * 1e6
print ifinal_ua
print ptat_ratio
print lv_max_v

* a loop that ends dead or away from its PTAT point gives no settling time
if ptat_ratio gt 0.96 and ptat_ratio lt 1.04
  print settle_us
end
.endc
.end
