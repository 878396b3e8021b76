kilnwatch dem_settle: dVbe settling after dem_step edges
* ==============================================================================
* dem_settle.sp  --  dVbe settling over one group rotation
* ==============================================================================

.include ../spice/kw_bias.spice
.include ../spice/kw_ptat.spice
.include ../spice/kw_mirror.spice
.include ../spice/kw_bjt_array.spice
.include ../spice/kw_comp_switch.spice
.include ../spice/kw_steer.spice
.include ../spice/kw_core.spice
.include ../spice/kw_level_up.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* Phase 0 settles from the supply ramp, then three edges step a whole
* rotation, 0 to 1, 1 to 2 and 2 to 0, each held for t_hold.
.param ramp   = 10u
.param t_step = 100u
.param t_hold = 50u
.param t_edge = 5n
.param band   = 10u
.param t1     = {t_step}
.param t2     = {t_step + t_hold}
.param t3     = {t_step + 2 * t_hold}
.param t_end  = {t_step + 3 * t_hold}

* With the sparse solver the extracted array stalled below 1 us of the supply
* ramp at 125 C (typical corner), so KLU is selected.
.options klu

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Ramp only, no dc value, so the transient starts from the unpowered circuit.
Vdda  vdda 0 pwl(0 0 {ramp} {vdd})
Vddd  vddd 0 pwl(0 0 {ramp} {vddd})

* ------------------------------------------------------------------------------
* Controller register stand-in
* ------------------------------------------------------------------------------
* These sources stand for the controller's phase and enable flops. Each goes
* through 1 kOhm with 5 ns edges into an sg13g2_buf_1 on vddd, the
* controller's own output cell, which drives the level shifter as in kw_top.
Vph0  ph0_s 0 pwl(0 0 {ramp} {vddd} {t1} {vddd} {t1 + t_edge} 0
+                 {t3} 0 {t3 + t_edge} {vddd})
Vph1  ph1_s 0 pwl(0 0 {t1} 0 {t1 + t_edge} {vddd} {t2} {vddd} {t2 + t_edge} 0)
Vph2  ph2_s 0 pwl(0 0 {t2} 0 {t2 + t_edge} {vddd} {t3} {vddd} {t3 + t_edge} 0)
Ven   en_s  0 pwl(0 0 {ramp} {vddd})

Rph0  ph0_s ph0_r 1k
Rph1  ph1_s ph1_r 1k
Rph2  ph2_s ph2_r 1k
Ren   en_s  en_r  1k

Xout_ph0  ph0_l ph0_r vddd 0 sg13g2_buf_1
Xout_ph1  ph1_l ph1_r vddd 0 sg13g2_buf_1
Xout_ph2  ph2_l ph2_r vddd 0 sg13g2_buf_1
Xout_en4  en4_l en_r  vddd 0 sg13g2_buf_1
Xout_en5  en5_l en_r  vddd 0 sg13g2_buf_1
Xout_en6  en6_l en_r  vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------
Xup_en6  en6_l en6 en6_n vddd vdda 0 kw_level_up
Xup_en5  en5_l en5 en5_n vddd vdda 0 kw_level_up
Xup_en4  en4_l en4 en4_n vddd vdda 0 kw_level_up
Xup_ph2  ph2_l ph2 ph2_n vddd vdda 0 kw_level_up
Xup_ph1  ph1_l ph1 ph1_n vddd vdda 0 kw_level_up
Xup_ph0  ph0_l ph0 ph0_n vddd vdda 0 kw_level_up

* ------------------------------------------------------------------------------
* Bias, mirror and core
* ------------------------------------------------------------------------------
* All six compensation units on
Xbias    ia ib pbias vdda 0 kw_ptat
Xmirror  pbias ia ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror
Xcore    iq0 iu0 iu1 iu2 iu3 iu4 en4 en5 en6 ph0 ph1 ph2 ph0_n ph1_n ph2_n
+        vbe vbe1 vbe2 vdda 0 kw_core

* top-level wiring as in kw_top
Cw_pbias pbias 0 150f
Cw_vbe1  vbe1  0 80f

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* 2 pF of ADC sampling capacitance on each output, and the two range
* comparators' input devices on vbe1, gate on vbe1 and bulk at source
Xadc_vbe   vbe  0 cap_cmim w=36.5u l=36.5u
Xadc_vbe1  vbe1 0 cap_cmim w=36.5u l=36.5u
Xadc_vbe2  vbe2 0 cap_cmim w=36.5u l=36.5u
Xtail1  0 vbe1 ic1 ic1 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtail2  0 vbe1 ic2 ic2 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
* edge times and levels for the control section
.csparam t_one = {t1}
.csparam t_two = {t2}
.csparam t_thr = {t3}
.csparam t_fin = {t_end}
.csparam limit = {band}
.csparam high  = {0.9 * vdd}
.csparam low   = {0.1 * vdd}

* The settled value of each phase is dVbe at the end of its hold. The time
* runs from the register edge to the last crossing of the 10 uV band before
* that end. An edge that never crosses the band, a phase whose shifters did
* not switch, or a transient that stopped short prints no figure.
.control
save vbe1 vbe2 ph0 ph1 ph2
tran 50n $&t_fin

let last = length(time) - 1
let stop = time[last]
let dvbe = v(vbe2) - v(vbe1)

* settled values and shifter states at the end of each hold
meas tran dvbe_1 find dvbe  at=$&t_two
meas tran dvbe_2 find dvbe  at=$&t_thr
meas tran dvbe_0 find dvbe  at=$&t_fin
meas tran ph0_1  find v(ph0) at=$&t_two
meas tran ph1_1  find v(ph1) at=$&t_two
meas tran ph1_2  find v(ph1) at=$&t_thr
meas tran ph2_2  find v(ph2) at=$&t_thr
meas tran ph2_0  find v(ph2) at=$&t_fin
meas tran ph0_0  find v(ph0) at=$&t_fin

* last exit from the band after each edge
let error_1 = abs(dvbe - dvbe_1)
let error_2 = abs(dvbe - dvbe_2)
let error_0 = abs(dvbe - dvbe_0)
meas tran exit_1 when error_1=$&limit cross=last from=$&t_one to=$&t_two
meas tran exit_2 when error_2=$&limit cross=last from=$&t_two to=$&t_thr
meas tran exit_0 when error_0=$&limit cross=last from=$&t_thr to=$&t_fin

let settle_01_us = (exit_1 - t_one) * 1e6
let settle_12_us = (exit_2 - t_two) * 1e6
let settle_20_us = (exit_0 - t_thr) * 1e6
let times = vector(3)
let times[0] = settle_01_us
let times[1] = settle_12_us
let times[2] = settle_20_us
let settle_us = vecmax(times)
let dvbe_phase0_mv = dvbe_0 * 1e3
let dvbe_phase1_mv = dvbe_1 * 1e3
let dvbe_phase2_mv = dvbe_2 * 1e3

let went_up   = (ph1_1 gt high) * (ph2_2 gt high) * (ph0_0 gt high)
let went_down = (ph0_1 lt low) * (ph1_2 lt low) * (ph2_0 lt low)

if stop lt t_fin - 1e-9
  echo "transient stopped at $&stop s"
else
  if went_up * went_down eq 0
    echo "a phase did not switch: $&ph0_1 $&ph1_1 $&ph1_2 $&ph2_2 $&ph2_0 $&ph0_0 V"
  else
    print settle_01_us
    print settle_12_us
    print settle_20_us
    print settle_us
    print dvbe_phase0_mv
    print dvbe_phase1_mv
    print dvbe_phase2_mv
  end
end
.endc

.end
