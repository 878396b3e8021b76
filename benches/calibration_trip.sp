kilnwatch calibration trip: offset left by the codes of the search
* ==============================================================================
* calibration_trip.sp  --  replica trip points at the found codes
* ==============================================================================

.param vddd=1.2
.param vth_cold_mid=0.5872
.param vth_mid_hot=0.4911

* ------------------------------------------------------------------------------
* Replica comparators for the trip sweep
* ------------------------------------------------------------------------------
* Each replica is a kw_range on its own mirror unit, with the same injected
* offset as its comparator in the whole circuit. Its supply, pbias and
* threshold are the values that the whole circuit had when it calibrated, and
* its trim code is the code that the trim DAC there applied at the end of the
* search. calibration.py writes them into calibration_values.inc.

.func twos(code) {code + 32 - 32*floor((code + 32.5)/32)}
.func trimbit(code, weight) {floor((twos(code) + 0.5)/weight) - 2*floor((twos(code) + 0.5)/(2*weight))}

Vrep_dda   rep_vdda  0 {vdd}
Vrep_ddd   rep_vddd  0 {vddd}
Vrep_bias  rep_pbias 0 {vdd-0.92}
Xrep_bank  rep_pbias 0 0 0 0 0 0 0 0 rep_tail1 rep_tail2 rep_vdda kw_mirror

Vrep_code1 rep_code1 0 0
Vrep_th1   rep_th1   0 {vth_cold_mid}
Vrep_in1   rep_in1   0 {vth_cold_mid}
Brep1_0    rep1_0_l  0 v = {vddd} * trimbit(v(rep_code1), 1)
Brep1_1    rep1_1_l  0 v = {vddd} * trimbit(v(rep_code1), 2)
Brep1_2    rep1_2_l  0 v = {vddd} * trimbit(v(rep_code1), 4)
Brep1_3    rep1_3_l  0 v = {vddd} * trimbit(v(rep_code1), 8)
Brep1_4    rep1_4_l  0 v = {vddd} * trimbit(v(rep_code1), 16)
Xrep_up1_0 rep1_0_l rep1_0 rep1_0_n rep_vddd rep_vdda 0 kw_level_up
Xrep_up1_1 rep1_1_l rep1_1 rep1_1_n rep_vddd rep_vdda 0 kw_level_up
Xrep_up1_2 rep1_2_l rep1_2 rep1_2_n rep_vddd rep_vdda 0 kw_level_up
Xrep_up1_3 rep1_3_l rep1_3 rep1_3_n rep_vddd rep_vdda 0 kw_level_up
Xrep_up1_4 rep1_4_l rep1_4 rep1_4_n rep_vddd rep_vdda 0 kw_level_up
Xrep1 rep_in1 rep_th1 0 rep_vdda rep1_0 rep1_1 rep1_2 rep1_3 rep1_4
+ rep1_0_n rep1_1_n rep1_2_n rep1_3_n rep1_4_n rep_tail1 rep_pbias rep_out1 rep_vdda 0 kw_range
Xrep_down1 rep_out1 rep_out1_n rep_vddd 0 kw_level_down

Vrep_code2 rep_code2 0 0
Vrep_th2   rep_th2   0 {vth_mid_hot}
Vrep_in2   rep_in2   0 {vth_mid_hot}
Brep2_0    rep2_0_l  0 v = {vddd} * trimbit(v(rep_code2), 1)
Brep2_1    rep2_1_l  0 v = {vddd} * trimbit(v(rep_code2), 2)
Brep2_2    rep2_2_l  0 v = {vddd} * trimbit(v(rep_code2), 4)
Brep2_3    rep2_3_l  0 v = {vddd} * trimbit(v(rep_code2), 8)
Brep2_4    rep2_4_l  0 v = {vddd} * trimbit(v(rep_code2), 16)
Xrep_up2_0 rep2_0_l rep2_0 rep2_0_n rep_vddd rep_vdda 0 kw_level_up
Xrep_up2_1 rep2_1_l rep2_1 rep2_1_n rep_vddd rep_vdda 0 kw_level_up
Xrep_up2_2 rep2_2_l rep2_2 rep2_2_n rep_vddd rep_vdda 0 kw_level_up
Xrep_up2_3 rep2_3_l rep2_3 rep2_3_n rep_vddd rep_vdda 0 kw_level_up
Xrep_up2_4 rep2_4_l rep2_4 rep2_4_n rep_vddd rep_vdda 0 kw_level_up
Xrep2 rep_in2 rep_th2 0 rep_vdda rep2_0 rep2_1 rep2_2 rep2_3 rep2_4
+ rep2_0_n rep2_1_n rep2_2_n rep2_3_n rep2_4_n rep_tail2 rep_pbias rep_out2 rep_vdda 0 kw_range
Xrep_down2 rep_out2 rep_out2_n rep_vddd 0 kw_level_down


.control
option reltol=1e-4
* ------------------------------------------------------------------------------
* Trip points of the replicas at the calibration codes
* ------------------------------------------------------------------------------
.include calibration_values.inc
.include offset_injection.inc
alter vrep_dda dc = $&vdda_cal
alter vrep_bias dc = $&pbias_cal
alter vrep_th1 dc = $&vth1_cal
alter vrep_th2 dc = $&vth2_cal
alter vrep_code1 dc = $&dac_code1
alter vrep_code2 dc = $&dac_code2
let rep_half = 0.5 * vdda_cal

* Coarse sweep over vth +-40 mV in 0.5 mV steps, which must start with the
* output low and end with it high, then a fine sweep of +-1 mV in 10 uV steps
* around the crossing.
let low = vth1_cal - 40m
let high = vth1_cal + 40m
dc vrep_in1 $&low $&high 0.5m
let ends = (v(rep_out1)[0] lt rep_half) * (v(rep_out1)[length(v(rep_out1)) - 1] gt rep_half)
meas dc coarse when v(rep_out1)=$&rep_half rise=1
set sweep_plot = $curplot
setplot const
let ends1 = {$sweep_plot}.ends
let low = {$sweep_plot}.coarse - 1m
let high = {$sweep_plot}.coarse + 1m
dc vrep_in1 $&low $&high 10u
meas dc trip when v(rep_out1)=$&rep_half rise=1
set sweep_plot = $curplot
setplot const
let trip1 = {$sweep_plot}.trip - vth1_cal

let low = vth2_cal - 40m
let high = vth2_cal + 40m
dc vrep_in2 $&low $&high 0.5m
let ends = (v(rep_out2)[0] lt rep_half) * (v(rep_out2)[length(v(rep_out2)) - 1] gt rep_half)
meas dc coarse when v(rep_out2)=$&rep_half rise=1
set sweep_plot = $curplot
setplot const
let ends2 = {$sweep_plot}.ends
let low = {$sweep_plot}.coarse - 1m
let high = {$sweep_plot}.coarse + 1m
dc vrep_in2 $&low $&high 10u
meas dc trip when v(rep_out2)=$&rep_half rise=1
set sweep_plot = $curplot
setplot const
let trip2 = {$sweep_plot}.trip - vth2_cal

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let residual1_mv = abs(trip1) * 1e3
let residual2_mv = abs(trip2) * 1e3
echo "calibration: trip points $&trip1 $&trip2 V from the thresholds"
let checks = (injection_error lt 1u) * ends1 * ends2
if checks
  print residual1_mv residual2_mv
else
  echo "calibration: check failed, injection $&injection_error, sweep ends $&ends1 $&ends2"
end
.endc
.end
