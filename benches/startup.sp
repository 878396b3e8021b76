kilnwatch start-up from a supply ramp, whole circuit

* ==============================================================================
* startup.sp  --  whole front end from supply ramp to range code
* ==============================================================================

.include ../spice/kw_top.spice
.include ../build/startup_lv_save.inc
.include ../build/startup_hbt_save.inc

* Default tolerance for this long transient, a third of the CPU time of
* reltol=1e-4. Its figures are times, currents and peak voltages.
.option reltol=1e-3
.options klu

.param vddd=1.2
.param ramp=10u
.param release=20u
.param tadc=150u

* Q1's Vbe at 30 and 90 C, typical corner (function testbench, signoff sim
* at temp=30 and 90, vbe1 printed at the last point)
.param vth_cold_mid=0.5872
.param vth_mid_hot=0.4911

* threshold pins
Vth1  vth1_s 0 {vth_cold_mid}
Rth1  vth1_s vth1 10k
Vth2  vth2_s 0 {vth_mid_hot}
Rth2  vth2_s vth2 10k

.include top_pins.inc

* After ready, the ADC switches a discharged 2 pF onto vbe1 for 1 us, which
* must not move the range code.
Vsmp_rst smp_rst 0 pwl(0 {vdd} {tadc-1u} {vdd} {tadc-1u+5n} 0)
Vsmp     smp     0 pwl(0 0 {tadc} 0 {tadc+5n} {vdd} {tadc+1u} {vdd} {tadc+1u+5n} 0)
Xsmp_rst adc_hold smp_rst 0    0 sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
Xsmp     vbe1     smp     adc_hold 0 sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
Cadc_hold adc_hold 0 2p

* expected range at this temperature, measurement only
Bexpect expect 0 v = temper < 30 ? 0 : (temper < 90 ? 1 : 2)
Bcode   code   0 v = (v(range1) > 0.5*{vddd} ? 2 : 0) + (v(range0) > 0.5*{vddd} ? 1 : 0)
Bgood   good   0 v = (v(ready) > 0.5*{vddd} && abs(v(code) - v(expect)) < 0.5) ? 1 : 0
Bwrong  wrong  0 v = (v(ready) > 0.5*{vddd} && abs(v(code) - v(expect)) > 0.5) ? 1 : 0

.save v(ready) v(range1) v(range0) v(good) v(wrong) v(vbe) v(vbe1) v(vbe2) i(Vdda)

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE
* device is present. The controller's events are breakpoints anyway, so the
* default is restored, which saves about 40 % of the CPU time. The largest
* step is 50 ns, not the print step of 20 ns, which saves a fifth of the CPU
* time with the same ready time, current and dip. At 100 ns, the transient
* stopped with a timestep too small as the ADC's switch opened at typical,
* -40 and -5 C (failure note 8.4).
set xtrtol=7
tran 20n 165u 0 50n
meas tran ready_s   when v(good)=0.5 rise=1
meas tran wrong_s   integ v(wrong) from=0 to=165u
meas tran idd_a     avg i(Vdda) from=155u to=165u
meas tran vbe1_pre  find v(vbe1) at=149u
meas tran vbe1_dip  min v(vbe1) from=150u to=153u
let ready_us = ready_s * 1e6
let wrong_range_us = wrong_s * 1e6
let idd_ua = -idd_a * 1e6
let adc_dip_mv = (vbe1_pre - vbe1_dip) * 1e3
print ready_us wrong_range_us idd_ua adc_dip_mv
.include ../build/startup_lv_check.inc
.include ../build/startup_hbt_check.inc
.endc
.end
