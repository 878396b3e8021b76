kilnwatch bias loop phase margin, Tian probe at pbias
* ==============================================================================
* opamp.sp  --  PTAT loop gain broken at pbias
* ==============================================================================

.include ../spice/kw_opamp.spice
.include ../spice/kw_bias.spice
.include ../spice/kw_ptat.spice
.include ../spice/kw_mirror.spice

* ------------------------------------------------------------------------------
* Supply and blocks
* ------------------------------------------------------------------------------

vd    vdda 0 {vdd}
xbias ia ib pbias vdda 0 kw_ptat
xmir  pmir ia ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror

* ------------------------------------------------------------------------------
* Tian probe between the op-amp output and the mirror gate line
* ------------------------------------------------------------------------------

vprobe pbias pmir dc 0 ac 0
iprobe 0     pmir dc 0 ac 0

* ------------------------------------------------------------------------------
* Next stages of the mirror outputs
* ------------------------------------------------------------------------------

.include pbias_load.inc
xload  pmir iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda pbias_load

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* Only a true DC solution charges this 1 s RC, so a transient fallback gives
* no margin.
vdcref dcref 0 1
rdcref dcref dcok 1g
cdcref dcok 0 1n

* dead state, as in the bias_dc bench, whose header gives the reason for the
* options
.nodeset v(pbias)={vdd} v(pmir)={vdd} v(ia)=0 v(ib)=0
* noopiter: an operating point from zero can meet a NaN in its first
* Newton pass (the dummy HBTs, all terminals at vss), so the pass is
* skipped; at fast_hot, -40 C two runs then took 91 and 26 s against 114 and
* 90 s with the same figures to 1e-7 (failure note 8.7).
.option itl1=1000 itl2=1000 gminfactor=3 rshunt=1e12 noopiter

.control
save vprobe#branch pmir pbias dcok

op
let dc_ok = v(dcok)

* voltage injection, then current injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 100meg

* Middlebrook combination of the two runs
let vb    = ac1.v(pmir)
let ia1   = ac2.i(vprobe)
let tv    = -(1 + vb) / vb
let ti    = -ia1 / (1 + ia1)
let tloop = (tv * ti - 1) / (tv + ti + 2)
let gain_db  = db(tloop)
let phase_dg = 180 / pi * cph(tloop)
let margin   = 180 + phase_dg
meas ac dc_gain_db find gain_db at=10
meas ac fc_hz when gain_db=0 fall=1
meas ac margin_deg find margin when gain_db=0 fall=1

* The margin is read from the phase at crossover, which means a margin only
* while the loop gain is positive at low frequency. With a negative one the
* op-amp's output conductance has turned negative (the output stage copies
* the tail current), and no figure is given.
let t_real = real(tloop)
meas ac t_low_real find t_real at=10
if op1.dc_ok gt 0.9
  if t_low_real gt 0
    let pm_deg = margin_deg
    print pm_deg
  end
end
.endc
.end
