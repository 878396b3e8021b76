kilnwatch bias operating point from the dead state
* ==============================================================================
* bias_dc.sp  --  plain .op of the PTAT loop started with no current
* ==============================================================================

.include ../spice/kw_opamp.spice
.include ../spice/kw_bias.spice
.include ../spice/kw_ptat.spice
.include ../spice/kw_mirror.spice
.include pbias_load.inc

* ------------------------------------------------------------------------------
* Supply and blocks
* ------------------------------------------------------------------------------

vsup   vsrc 0 {vdd}
rsup   vsrc vdda 10
xbias  ia ibb pbias vdda 0 kw_ptat
xmir   pbias ia ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror
xload  pbias iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda pbias_load
vsense ib ibb 0

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------

* pbias forcing source, held off by 1 POhm until the sweep
vforce pfix 0 {vdd}
voff   pfrc pfix 0
rforce pbias pfrc 1e15

* Only a true DC solution charges this 1 s RC. ngspice's transient fallback
* starts it from zero and leaves it below 0.1 V.
vdcref dcref 0 1
rdcref dcref dcok 1g
cdcref dcok 0 1n

btemp  tcel 0 v=temper

* dead state: mirror off, both branches at ground
.nodeset v(pbias)={vdd} v(ia)=0 v(ib)=0 v(ibb)=0

* At -40 C the dead state leaves the op-amp's inner nodes joined only by MOS
* channels near 1e-20 S, and gmin and source stepping meet a singular matrix.
* A 1 TOhm shunt on every node and more Newton iterations let them through.
* The shunt alone can start a dead loop, so the pull sweep below, not this
* .op, is what shows that no zero-current solution exists. With the 144
* parallel Qa and Qb instances, gmin steps of 3 met a singular matrix at
* weak_start, 125 C; steps of 10 pass there and at every other corner.
.option itl1=1000 itl2=1000 gminfactor=10 rshunt=1e12

.control
save all

* ------------------------------------------------------------------------------
* Operating point from the dead state
* ------------------------------------------------------------------------------

op
let i_ua   = vsense#branch * 1e6
let vr     = v(ibb) - v(xbias.xleaf.nqb)
let tk     = v(tcel) + 273.15
let nf     = 1.018 * (1 + 1.5e-4 * (v(tcel) - 27))
let vptat  = nf * 1.380649e-23 * tk / 1.602176634e-19 * ln(24)
let ptat   = vr / vptat
let pb_op  = v(pbias)
let dc_ok  = v(dcok)

* ------------------------------------------------------------------------------
* Restoring current with pbias forced from vdda down past the operating point
* ------------------------------------------------------------------------------

* The pull that the loop and start-up exert on pbias must stay positive from
* the dead state down to the operating point, or a second solution exists.
alter rforce 1m
dc voff 0 -1.2 -0.01
let pull_na  = -i(vforce) * 1e9
let above    = v(pbias) gt (op1.pb_op + 0.05)
let pull_min_na = vecmin(pull_na * above + 1e6 * (1 - above))
let sweep_ok = v(dcok)[0]

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* A fallback operating point, a dead or stuck loop, or a pull under 10 nA above
* the operating point gives no ptat_ratio. A dead loop pulls 0.02 to 0.25 nA,
* the start-up at least 0.6 uA.
let i_ua = op1.i_ua
let ptat_ratio = op1.ptat
print pull_min_na
if op1.dc_ok gt 0.9 and sweep_ok gt 0.9
  if pull_min_na gt 10
    if ptat_ratio gt 0.5
      print i_ua
      print ptat_ratio
    end
  end
end
.endc
.end
