kilnwatch core_match: dVbe averaged over the three rotation phases
* ==============================================================================
* core_match.sp  --  phase-averaged dVbe for the mismatch row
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
* All compensation units on, the phase stepped from the control block
Xbias    ia ib pbias vdda 0 kw_ptat
Xmirror  pbias ia ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror
Xcore    iq0 iu0 iu1 iu2 iu3 iu4 en4 en5 en6 ph0 ph1 ph2 ph0_n ph1_n ph2_n
+        vbe vbe1 vbe2 vdda 0 kw_core
Xloads   vbe vbe1 vbe2 ic1 ic2 core_loads

* ------------------------------------------------------------------------------
* Operating point in each phase
* ------------------------------------------------------------------------------
* Each phase is settled from its own supply ramp, within one mismatch sample,
* because a plain .op of the self-biased loop with the core is unreliable.
.control
setplot new
set store = $curplot
foreach phase 0 1 2
  alterparam phase = $phase
  reset
  save vbe1 vbe2
  tran 0.5u 80u
  let last = length(time) - 1
  let dvbe = v(vbe2)[last] - v(vbe1)[last]
  let stop = time[last]
  set result = $curplot
  setplot $store
  let dvbe_$phase = {$result}.dvbe
  let stop_$phase = {$result}.stop
end

* a transient that stopped short prints no figure
let dvbe_mv = (dvbe_0 + dvbe_1 + dvbe_2) / 3 * 1e3
let dvbe_phase0_mv = dvbe_0 * 1e3
let dvbe_phase1_mv = dvbe_1 * 1e3
let dvbe_phase2_mv = dvbe_2 * 1e3
if stop_0 lt 79.99u
  echo "phase 0 transient stopped at $&stop_0 s"
else
  if stop_1 lt 79.99u
    echo "phase 1 transient stopped at $&stop_1 s"
  else
    if stop_2 lt 79.99u
      echo "phase 2 transient stopped at $&stop_2 s"
    else
      print dvbe_mv
      print dvbe_phase0_mv
      print dvbe_phase1_mv
      print dvbe_phase2_mv
    end
  end
end
.endc

.end
