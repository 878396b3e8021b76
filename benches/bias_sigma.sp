kilnwatch bias current under mismatch
* ==============================================================================
* bias_sigma.sp  --  PTAT branch current of one mismatch sample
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
btemp  tcel 0 v=temper

* ------------------------------------------------------------------------------
* Operating point check
* ------------------------------------------------------------------------------

* Only a true DC solution charges this 1 s RC. ngspice's transient fallback
* starts it from zero and leaves it below 0.1 V.
vdcref dcref 0 1
rdcref dcref dcok 1g
cdcref dcok 0 1n

* pbias starts one unit's Vsg below vdda. Started dead, as in the bias_dc
* bench, one sample of 20 at 125 C met a singular matrix among Qa's parallel
* instances and fell back to a failing transient after 11 minutes; a plain
* start at -40 C fell back as well. The start-up itself is held by bias_dc.
.nodeset v(pbias)={vdd-0.93}

* options of the bias_dc bench, whose header gives the reason, and
* noopiter: an operating point from zero can meet a NaN in its first Newton
* pass (the dummy HBTs, all terminals at vss), so the pass is skipped. Copies
* of the 40 runs of the CI run of ddd0737 took 262 s against 584 s, every
* current the same to 1.2e-7 (failure note 8.7).
.option itl1=1000 itl2=1000 gminfactor=3 rshunt=1e12 noopiter

.control
save vsense#branch ibb xbias.xleaf.nqb tcel dcok
op
.include bias_sigma_end.inc
.endc
.end
