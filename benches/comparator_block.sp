kilnwatch comparator_block: trip point, gain and decision of the comparator alone
* ==============================================================================
* comparator_block.sp  --  range comparator alone on ideal bias
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* The tail takes one mirror unit's 0.5 uA from an ideal source. pbias comes
* from a diode-connected copy of the 10u/20u unit, so the load follows the
* corner as in the mirror bank.
vdda  vdda 0 {vdd}
itail vdda itail 0.5u
iref  pbias 0 0.5u
xref  pbias pbias vdda vdda sg13_hv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* vin is vbase plus a step that rests at -5 mV. The sweep moves vbase, and
* the transient sets vbase at the trip point, so the step ends 0.5 mV above it.
vth   vth   0 0.6
vbase base  0 0.6
vstep vin base dc -5m pulse(-5m 0.5m 1u 1n 1n 10u 20u)
vcal  cal   0 0
vcaln cal_n 0 {vdd}
bhalf half  0 v = v(vdda) / 2

Xcomparator vin vth cal cal_n itail pbias trim_up trim_down out vdda vss kw_comparator
vss   vss 0 0

.control
save v(vin) v(out) v(half) v(vdda)

* trip point and gain from a fine sweep
dc vbase 0.585 0.625 10u
meas dc vtrip find v(vin) when v(out)=v(half)
let slope = deriv(v(out))
let gain  = vecmax(slope)
let offset_mv = (vtrip - 0.6) * 1000
let gain_db   = 20 * log10(gain)
print offset_mv
print gain_db

* decision from 5 mV below the trip point to 0.5 mV above it
alter vbase dc = vtrip
tran 5n 4u
meas tran tout when v(out)=v(half) rise=1
let decision_us = (tout - 1u) * 1e6

print decision_us
.endc

.end
