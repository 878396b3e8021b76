kilnwatch function: dVbe of the core at its operating point
* ==============================================================================
* function.sp  --  core dVbe and dVbe/T at one temperature
* ==============================================================================

.include ../spice/kw_bias.spice
.include ../spice/kw_ptat.spice
.include ../spice/kw_mirror.spice
.include ../spice/kw_bjt_array.spice
.include ../spice/kw_comp_switch.spice
.include ../spice/kw_steer.spice
.include ../spice/kw_core.spice
.include core_bench.inc

* ------------------------------------------------------------------------------
* Bias, mirror, core and loads
* ------------------------------------------------------------------------------
* Phase 0, all six compensation units on
Xbias    ia ib pbias vdda 0 kw_ptat
Xmirror  pbias ia ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror
Xcore    iq0 iu0 iu1 iu2 iu3 iu4 en4 en5 en6 ph0 ph1 ph2 ph0_n ph1_n ph2_n
+        vbe vbe1 vbe2 vdda 0 kw_core
Xloads   vbe vbe1 vbe2 ic1 ic2 core_loads

* absolute temperature of the run
Bkelvin kelvin 0 v = temper + 273.15

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The operating point is the end of a supply ramp. A plain .op of the
* self-biased loop with the core attached failed to converge in the first cut,
* when the loop still had a zero-current state; the ramp was kept.
.control
save vbe vbe1 vbe2 kelvin
tran 0.5u 80u
let last            = length(time) - 1
let stop            = time[last]
let dvbe            = v(vbe2)[last] - v(vbe1)[last]
let dvbe_mv         = dvbe * 1e3
let dvbe_slope_uv_k = dvbe / v(kelvin)[last] * 1e6
let vbe_mv          = v(vbe)[last] * 1e3
let vbe1_mv         = v(vbe1)[last] * 1e3
* a transient that stopped short prints no figure
if stop lt 79.99u
  echo "transient stopped at $&stop s"
else
  print dvbe_mv
  print dvbe_slope_uv_k
  print vbe_mv
  print vbe1_mv
end
.endc

.end
