kilnwatch calibration search: trim codes of the whole circuit with known offsets
* ==============================================================================
* calibration_search.sp  --  trim codes found with known offsets
* ==============================================================================

.include ../spice/kw_top.spice

* Default tolerance for the long transient, as in the start-up bench. The trip
* sweeps switch back to 1e-4.
.option reltol=1e-3
.options klu

.param vddd=1.2
.param ramp=10u
.param release=20u

* Q1's Vbe at 30 and 90 C on the typical corner, from the function bench
.param vth_cold_mid=0.5872
.param vth_mid_hot=0.4911

* ------------------------------------------------------------------------------
* Whole circuit from a supply ramp
* ------------------------------------------------------------------------------

* threshold pins
Vth1  vth1_s 0 {vth_cold_mid}
Rth1  vth1_s vth1 10k
Vth2  vth2_s 0 {vth_mid_hot}
Rth2  vth2_s vth2 10k

.include top_pins.inc

.control
save v(ready) v(vdda) v(vddd) v(vth1) v(vth2) v(xdut.cal) v(xdut.pbias) v(xdut.cmp1) v(xdut.cmp2)
save v(xdut.t1_4) v(xdut.t1_3) v(xdut.t1_2) v(xdut.t1_1) v(xdut.t1_0)
save v(xdut.t2_4) v(xdut.t2_3) v(xdut.t2_2) v(xdut.t2_1) v(xdut.t2_0)
* steering-switch currents, found by their nets in the netlist simulated
.include trim_dac_saves.inc

* ------------------------------------------------------------------------------
* Injected input offsets
* ------------------------------------------------------------------------------
* delvto on the input devices at the threshold side moves the trip point
* V(vin) - V(vth) by about the same amount and sign (+6.08 mV for +6 mV).
let offset1 = 6m
let offset2 = -9m
.include offset_injection.inc

* ------------------------------------------------------------------------------
* Start-up and calibration
* ------------------------------------------------------------------------------
* trtol back to its default, as in the start-up bench
set xtrtol=7
tran 20n 156u

meas tran vdda_end find v(vdda) at=100u
meas tran vddd_end find v(vddd) at=100u
let half = 0.5 * vdda_end
let logic_half = 0.5 * vddd_end
meas tran cal_rise_s when v(xdut.cal)=$&half rise=1
meas tran cal_fall_s when v(xdut.cal)=$&half fall=1
meas tran ready_s when v(ready)=$&logic_half rise=1

* The code is read in the 8 clocks between the end of the search and the
* hysteresis step, and again after ready, when it carries the hysteresis.
* The decision is read 6 us after the search, where the synchroniser samples
* it for the controller.
let open_s = cal_fall_s + 4u
let decide_s = cal_fall_s + 6u
let run_s = ready_s + 5u
meas tran t1_4_open find v(xdut.t1_4) at=$&open_s
meas tran t1_3_open find v(xdut.t1_3) at=$&open_s
meas tran t1_2_open find v(xdut.t1_2) at=$&open_s
meas tran t1_1_open find v(xdut.t1_1) at=$&open_s
meas tran t1_0_open find v(xdut.t1_0) at=$&open_s
meas tran t2_4_open find v(xdut.t2_4) at=$&open_s
meas tran t2_3_open find v(xdut.t2_3) at=$&open_s
meas tran t2_2_open find v(xdut.t2_2) at=$&open_s
meas tran t2_1_open find v(xdut.t2_1) at=$&open_s
meas tran t2_0_open find v(xdut.t2_0) at=$&open_s
meas tran t1_4_run find v(xdut.t1_4) at=$&run_s
meas tran t1_3_run find v(xdut.t1_3) at=$&run_s
meas tran t1_2_run find v(xdut.t1_2) at=$&run_s
meas tran t1_1_run find v(xdut.t1_1) at=$&run_s
meas tran t1_0_run find v(xdut.t1_0) at=$&run_s
meas tran t2_4_run find v(xdut.t2_4) at=$&run_s
meas tran t2_3_run find v(xdut.t2_3) at=$&run_s
meas tran t2_2_run find v(xdut.t2_2) at=$&run_s
meas tran t2_1_run find v(xdut.t2_1) at=$&run_s
meas tran t2_0_run find v(xdut.t2_0) at=$&run_s
.include trim_dac_currents.inc
meas tran cmp1_open find v(xdut.cmp1) at=$&decide_s
meas tran cmp2_open find v(xdut.cmp2) at=$&decide_s

* Bias and pins are read 1 us before the input short opens, because its edge
* kicks the threshold pins by more than 10 mV.
let settled_s = cal_fall_s - 1u
meas tran pbias_cal find v(xdut.pbias) at=$&settled_s
meas tran vdda_cal find v(vdda) at=$&settled_s
meas tran vth1_cal find v(vth1) at=$&settled_s
meas tran vth2_cal find v(vth2) at=$&settled_s

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* Every level read must lie within 20 % of the supply from a rail.
let levels = vector(22)
let levels[0] = t1_4_open
let levels[1] = t1_3_open
let levels[2] = t1_2_open
let levels[3] = t1_1_open
let levels[4] = t1_0_open
let levels[5] = t2_4_open
let levels[6] = t2_3_open
let levels[7] = t2_2_open
let levels[8] = t2_1_open
let levels[9] = t2_0_open
let levels[10] = t1_4_run
let levels[11] = t1_3_run
let levels[12] = t1_2_run
let levels[13] = t1_1_run
let levels[14] = t1_0_run
let levels[15] = t2_4_run
let levels[16] = t2_3_run
let levels[17] = t2_2_run
let levels[18] = t2_1_run
let levels[19] = t2_0_run
let levels[20] = cmp1_open
let levels[21] = cmp2_open
let bits = levels gt half
let level_margin = vecmin(abs(levels - half)) / vdda_end

let code1 = -16*bits[0] + 8*bits[1] + 4*bits[2] + 2*bits[3] + bits[4]
let code2 = -16*bits[5] + 8*bits[6] + 4*bits[7] + 2*bits[8] + bits[9]
let held1 = -16*bits[10] + 8*bits[11] + 4*bits[12] + 2*bits[13] + bits[14]
let held2 = -16*bits[15] + 8*bits[16] + 4*bits[17] + 2*bits[18] + bits[19]
let decision1 = bits[20]
let decision2 = bits[21]

* The controller moves the code one LSB up while its decision is high and
* one down while it is low, held within -16 to +15.
let expect1 = code1 + 2*decision1 - 1
let expect2 = code2 + 2*decision2 - 1
if expect1 > 15
  let expect1 = 15
end
if expect1 < -16
  let expect1 = -16
end
if expect2 > 15
  let expect2 = 15
end
if expect2 < -16
  let expect2 = -16
end
let hysteresis_error = abs(held1 - expect1) + abs(held2 - expect2)

* The code that each trim DAC applies, from which switch of every steering
* pair carries the current. It catches a bus that is wired wrongly between
* the level shifters and the comparator, which the trim nodes cannot show.
let up = vector(10)
let down = vector(10)
let up[0] = i1_u0
let up[1] = i1_u1
let up[2] = i1_u2
let up[3] = i1_u3
let up[4] = i1_u4
let up[5] = i2_u0
let up[6] = i2_u1
let up[7] = i2_u2
let up[8] = i2_u3
let up[9] = i2_u4
let down[0] = i1_d0
let down[1] = i1_d1
let down[2] = i1_d2
let down[3] = i1_d3
let down[4] = i1_d4
let down[5] = i2_d0
let down[6] = i2_d1
let down[7] = i2_d2
let down[8] = i2_d3
let down[9] = i2_d4
let steer = up gt down
let steer_margin = vecmin(abs(up - down) / (up + down))
let dac_code1 = -16*(1 - steer[4]) + 8*steer[3] + 4*steer[2] + 2*steer[1] + steer[0]
let dac_code2 = -16*(1 - steer[9]) + 8*steer[8] + 4*steer[7] + 2*steer[6] + steer[5]
echo "calibration: codes $&code1 $&code2, held $&held1 $&held2, decisions $&decision1 $&decision2, applied by the DACs $&dac_code1 $&dac_code2"

* values handed to the trip sweep
print code1 code2 dac_code1 dac_code2 vdda_cal pbias_cal vth1_cal vth2_cal offset1 offset2
print level_margin steer_margin hysteresis_error injection_error
.endc
.end
