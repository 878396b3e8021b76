kilnwatch bias_block: PTAT ratio of the bias leaf alone, ideal servo
* ==============================================================================
* bias_block.sp  --  bias leaf alone, ia and ib held equal by an ideal servo
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and servo
* ------------------------------------------------------------------------------
* The servo takes the op-amp's place. It sets the unit current I so that
* V(ia) = V(ib), with 3 I into Qa and I into ib, as the mirror does. I stays
* between 1 nA and 2 uA: a servo that may reverse the current finds a second
* solution a few zA below zero, where gmin sets both nodes, and an unbounded
* one drives milliamperes into the HBTs during Newton steps, where their
* self-heating returns NaN. V(ia) - V(ib) settles about 5 uV low at 0.5 uA.
vdda  vdda 0 {vdd}
bctl  ictl 0 v = 1e-9 + 1e-6 * (1 + tanh((v(ia) - v(ib)) / 1e-5))
gia   0 ia    ictl 0 3
gib   0 ib    ictl 0 1

* One mirror unit, diode connected, carries I and sets pbias, so that the
* start-up sees the loop's own gate level.
xref  pbias pbias vdda vdda sg13_hv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.7u pd=20.7u
gref  pbias 0 ictl 0 1

Xleaf ia ib pbias vdda 0 kw_bias

btemp tcel 0 v=temper

.nodeset v(ia)=0.6 v(ib)=0.6 v(ictl)=0.5e-6
.option itl1=1000 gminfactor=10

.control
save ia ib pbias ictl tcel xleaf.nqb xleaf.sense xleaf.kick
op

let vr         = v(ib) - v(xleaf.nqb)
let tk         = v(tcel) + 273.15
let nf         = 1.018 * (1 + 1.5e-4 * (v(tcel) - 27))
let ptat_ratio = vr / (nf * 1.380649e-23 * tk / 1.602176634e-19 * ln(24))
let i_ua       = v(ictl) * 1e6
let r_kohm     = vr / v(ictl) / 1e3
let servo_uv   = (v(ia) - v(ib)) * 1e6
let sense_v    = v(xleaf.sense)
let kick_v     = v(xleaf.kick)
print ptat_ratio
print i_ua
print r_kohm
print servo_uv
print sense_v
print kick_v
.endc

.end
