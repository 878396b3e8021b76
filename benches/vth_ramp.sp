kilnwatch range change under a slow threshold ramp, whole circuit

* ==============================================================================
* vth_ramp.sp  --  one clean range change as vth1 crosses vbe1
* ==============================================================================

.include ../spice/kw_top.spice

* Default tolerance for this long transient, a third of the CPU time of
* reltol=1e-4. Its figures are times, currents and peak voltages.
.option reltol=1e-3

.param vddd=1.2
.param ramp=10u
.param release=20u
.param tstart=150u
.param tstop=400u

* vth1 starts 20 mV below Q1's Vbe at 27 C (cold) and ends 20 mV above (mid).
* vbe1_typ is the function testbench's vbe1 at the typical corner and 27 C.
.param vbe1_typ=0.5919
.param vth_low={vbe1_typ-0.02}
.param vth_high={vbe1_typ+0.02}

Vdda  vdda_s 0 pwl(0 0 {ramp} {vdd})
Rdda  vdda_s vdda 10
Vddd  vddd_s 0 pwl(0 0 {ramp} {vddd})
Rddd  vddd_s vddd 10

Vclk  clk_s 0 pulse(0 {vddd} 0 5n 5n 495n 1u)
Rclk  clk_s clk 1k
Vrst  rst_s 0 pwl(0 0 {release} 0 {release+5n} {vddd})
Rrst  rst_s rst_n 1k
Vstep step_s 0 0
Rstep step_s dem_step 1k
Voff  off_s 0 0
Roff  off_s comp_off 1k

Vth1  vth1_s 0 pwl(0 {vth_low} {tstart} {vth_low} {tstop} {vth_high})
Rth1  vth1_s vth1 10k
Vth2  vth2_s 0 0.3
Rth2  vth2_s vth2 10k

Xdut vdda vddd 0 clk rst_n dem_step comp_off vth1 vth2 vbe vbe1 vbe2
+ range1 range0 dem_phase1 dem_phase0 ready kw_top

Cadc_vbe  vbe  0 2p
Cadc_vbe1 vbe1 0 2p
Cadc_vbe2 vbe2 0 2p
Crange1 range1     0 50f
Crange0 range0     0 50f
Cdem1   dem_phase1 0 50f
Cdem0   dem_phase0 0 50f
Cready  ready      0 50f

.save v(ready) v(range0) v(range1) v(vbe1) v(vth1)

.control
tran 50n 400u
meas tran ready_s when v(ready)=0.6 rise=1
.include range_changes.inc
.endc
.end
