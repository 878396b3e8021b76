kilnwatch range change under a slow threshold ramp, whole circuit

* ==============================================================================
* vth_ramp.sp  --  one clean range change as vth1 crosses vbe1
* ==============================================================================

.include ../spice/kw_top.spice

* Default tolerance for this long transient, a third of the CPU time of
* reltol=1e-4. Its figures are times, currents and peak voltages.
.option reltol=1e-3
.options klu

.param vddd=1.2
.param ramp=10u
.param release=20u
.param tstart=150u
.param tstop=275u

* vth1 starts 10 mV below Q1's Vbe at 27 C (cold) and ends 10 mV above (mid),
* 0.16 mV/us. The trip lies within the residual offset and the hysteresis
* (about 2.5 mV) of vbe1, so the ramp passes it by several millivolts.
* vbe1_typ is the function testbench's vbe1 at the typical corner and 27 C.
.param vbe1_typ=0.5919
.param vth_low={vbe1_typ-0.01}
.param vth_high={vbe1_typ+0.01}

Vth1  vth1_s 0 pwl(0 {vth_low} {tstart} {vth_low} {tstop} {vth_high})
Rth1  vth1_s vth1 10k
Vth2  vth2_s 0 0.3
Rth2  vth2_s vth2 10k

.include top_pins.inc

.save v(ready) v(range0) v(range1) v(vbe1) v(vth1)

.control
* trtol back to its default, as in the start-up bench
set xtrtol=7
tran 50n 275u
meas tran ready_s when v(ready)=0.6 rise=1
.include range_changes.inc
.endc
.end
