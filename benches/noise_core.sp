kilnwatch noise: output noise of the core at its operating point
* ==============================================================================
* noise_core.sp  --  vbe, vbe1, vbe2 and dVbe noise from .noise
* ==============================================================================

.include ../spice/kw_opamp.spice
.include ../spice/kw_bias.spice
.include ../spice/kw_ptat.spice
.include ../spice/kw_mirror.spice
.include ../spice/kw_bjt_array.spice
.include ../spice/kw_comp_switch.spice
.include ../spice/kw_steer.spice
.include ../spice/kw_core.spice

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
* Phase 0, all six compensation units on. The controls come through the 1 kOhm
* of a level shifter, as in the core testbenches. The supply carries the ac
* stimulus that .noise needs as its input; its gain is not used.
* The ramp serves the transient that seeds the operating point. Its dc values
* are zero until dc_on is set, so that the transient starts unpowered.
.param dc_on = 0
vsup   vsrc    0 dc {dc_on * vdd} pwl(0 0 10u {vdd}) ac 1
rsup   vsrc    vdda 10
ven    en_d    0 dc {dc_on * vdd} pwl(0 0 10u {vdd})
vph0   ph0_d   0 dc {dc_on * vdd} pwl(0 0 10u {vdd})
vph12  ph12_d  0 0
vph0n  ph0_n_d 0 0
vph12n ph12_nd 0 dc {dc_on * vdd} pwl(0 0 10u {vdd})

Ren4   en_d    en4   1k
Ren5   en_d    en5   1k
Ren6   en_d    en6   1k
Rph0   ph0_d   ph0   1k
Rph1   ph12_d  ph1   1k
Rph2   ph12_d  ph2   1k
Rph0n  ph0_n_d ph0_n 1k
Rph1n  ph12_nd ph1_n 1k
Rph2n  ph12_nd ph2_n 1k

* ------------------------------------------------------------------------------
* Bias, mirror, core and loads
* ------------------------------------------------------------------------------

xbias    ia ibb pbias vdda 0 kw_ptat
vsense   ib ibb 0
xmirror  pbias ia ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror
xcore    iq0 iu0 iu1 iu2 iu3 iu4 en4 en5 en6 ph0 ph1 ph2 ph0_n ph1_n ph2_n
+        vbe vbe1 vbe2 vdda 0 kw_core

* 2 pF of ADC sampling capacitance on each output and the range comparators'
* input pairs on vbe1, the loads of the core testbenches
Xload0   vbe  0 cap_cmim w=36.5u l=36.5u
Xload1   vbe1 0 cap_cmim w=36.5u l=36.5u
Xload2   vbe2 0 cap_cmim w=36.5u l=36.5u
Xtail1   0 vbe1 ic1 ic1 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtail2   0 vbe1 ic2 ic2 sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Operating point checks
* ------------------------------------------------------------------------------
* Only a true DC solution charges this 1 s RC. ngspice's transient fallback
* starts it from zero and leaves it below 0.1 V.
vdcref dcref 0 1
rdcref dcref dcok 1g
cdcref dcok 0 1n

btemp  tcel 0 v=temper

* Every named node is nodeset to its value at the end of an 80 us supply
* ramp, which the control block copies into these parameters. Started dead
* as in the bias operating point bench, the loop with the extracted array
* (self-heating on) reached its PTAT point at 27 C typical, but not at
* slow_cold or 1 K away from 27 C, where every stepping method failed and
* ngspice fell back to a transient operating point. The 1 TOhm shunts are
* still needed at typical. Their noise is far below the outputs' noise.
.param ns_pbias=0 ns_ia=0 ns_ibb=0 ns_xbias_nqb=0 ns_xbias_nr1=0 ns_xbias_nr2=0 ns_xbias_nr3=0 ns_xbias_nrs=0
+      ns_xbias_nrh=0 ns_xbias_sense=0 ns_xbias_kick=0 ns_xbias_ns1=0 ns_xbias_ns2=0 ns_xbias_ns3=0 ns_xbias_xamp_tail=0 ns_xbias_xamp_ntail=0
+      ns_xbias_xamp_nd=0 ns_xbias_xamp_n1=0 ns_xbias_xamp_nc=0 ns_xbias_xamp_ncg=0 ns_xbias_xamp_nb=0 ns_xbias_xamp_nz=0 ns_iq0=0 ns_iu0=0
+      ns_iu1=0 ns_iu2=0 ns_iu3=0 ns_iu4=0 ns_ic1=0 ns_ic2=0 ns_vbe=0 ns_vbe1=0
+      ns_vbe2=0 ns_xcore_g0=0 ns_xcore_g1=0 ns_xcore_g2=0 ns_xcore_tie4=0 ns_xcore_tie5=0 ns_xcore_tie6=0
.nodeset v(pbias)={ns_pbias}
.nodeset v(ia)={ns_ia}
.nodeset v(ibb)={ns_ibb}
.nodeset v(xbias.xleaf.nqb)={ns_xbias_nqb}
.nodeset v(xbias.xleaf.nr1)={ns_xbias_nr1}
.nodeset v(xbias.xleaf.nr2)={ns_xbias_nr2}
.nodeset v(xbias.xleaf.nr3)={ns_xbias_nr3}
.nodeset v(xbias.xleaf.nrs)={ns_xbias_nrs}
.nodeset v(xbias.xleaf.nrh)={ns_xbias_nrh}
.nodeset v(xbias.xleaf.sense)={ns_xbias_sense}
.nodeset v(xbias.xleaf.kick)={ns_xbias_kick}
.nodeset v(xbias.xleaf.ns1)={ns_xbias_ns1}
.nodeset v(xbias.xleaf.ns2)={ns_xbias_ns2}
.nodeset v(xbias.xleaf.ns3)={ns_xbias_ns3}
.nodeset v(xbias.xamp.tail)={ns_xbias_xamp_tail}
.nodeset v(xbias.xamp.ntail)={ns_xbias_xamp_ntail}
.nodeset v(xbias.xamp.nd)={ns_xbias_xamp_nd}
.nodeset v(xbias.xamp.n1)={ns_xbias_xamp_n1}
.nodeset v(xbias.xamp.nc)={ns_xbias_xamp_nc}
.nodeset v(xbias.xamp.ncg)={ns_xbias_xamp_ncg}
.nodeset v(xbias.xamp.nb)={ns_xbias_xamp_nb}
.nodeset v(xbias.xamp.nz)={ns_xbias_xamp_nz}
.nodeset v(iq0)={ns_iq0}
.nodeset v(iu0)={ns_iu0}
.nodeset v(iu1)={ns_iu1}
.nodeset v(iu2)={ns_iu2}
.nodeset v(iu3)={ns_iu3}
.nodeset v(iu4)={ns_iu4}
.nodeset v(ic1)={ns_ic1}
.nodeset v(ic2)={ns_ic2}
.nodeset v(vbe)={ns_vbe}
.nodeset v(vbe1)={ns_vbe1}
.nodeset v(vbe2)={ns_vbe2}
.nodeset v(xcore.g0)={ns_xcore_g0}
.nodeset v(xcore.g1)={ns_xcore_g1}
.nodeset v(xcore.g2)={ns_xcore_g2}
.nodeset v(xcore.tie4)={ns_xcore_tie4}
.nodeset v(xcore.tie5)={ns_xcore_tie5}
.nodeset v(xcore.tie6)={ns_xcore_tie6}
.option itl1=1000 itl2=1000 gminfactor=3 rshunt=1e12

* KLU returns wrong .noise results, so the sparse solver is selected. The
* log names the solver that ran.
.options sparse

.control
* ------------------------------------------------------------------------------
* Seed from a supply ramp, then the operating point
* ------------------------------------------------------------------------------
tran 0.5u 80u
set plot_seed = $curplot
let last = length(time) - 1
let vbe1_ramp_mv = v(vbe1)[last] * 1e3

* ------------------------------------------------------------------------------
* Temperature slope of vbe1, from the same ramp 1 K either side
* ------------------------------------------------------------------------------
* An operating point 1 K away from the corner fell back to a transient one in
* some runs (typical, 26 and 28 C) however it was started, so the slope is
* taken from the ends of transients. vbe1_ramp_mv, the end at the corner's
* own temperature, can be held against the operating point's vbe1_mv.
let t_high = v(tcel)[last] + 1
let t_low  = v(tcel)[last] - 1
set t_high = "$&t_high"
set t_low  = "$&t_low"
option temp = $t_high
tran 0.5u 80u
set plot_high = $curplot
let vbe1_high = v(vbe1)[length(time) - 1]
option temp = $t_low
tran 0.5u 80u
let vbe1_low = v(vbe1)[length(time) - 1]
let vbe1_slope = ({$plot_high}.vbe1_high - vbe1_low) / 2 * 1e3
set vbe1_slope = "$&vbe1_slope"
setplot $plot_seed
let seed = v(pbias)[last]
set seed = "$&seed"
alterparam ns_pbias = $seed
let seed = v(ia)[last]
set seed = "$&seed"
alterparam ns_ia = $seed
let seed = v(ibb)[last]
set seed = "$&seed"
alterparam ns_ibb = $seed
let seed = v(xbias.xleaf.nqb)[last]
set seed = "$&seed"
alterparam ns_xbias_nqb = $seed
let seed = v(xbias.xleaf.nr1)[last]
set seed = "$&seed"
alterparam ns_xbias_nr1 = $seed
let seed = v(xbias.xleaf.nr2)[last]
set seed = "$&seed"
alterparam ns_xbias_nr2 = $seed
let seed = v(xbias.xleaf.nr3)[last]
set seed = "$&seed"
alterparam ns_xbias_nr3 = $seed
let seed = v(xbias.xleaf.nrs)[last]
set seed = "$&seed"
alterparam ns_xbias_nrs = $seed
let seed = v(xbias.xleaf.nrh)[last]
set seed = "$&seed"
alterparam ns_xbias_nrh = $seed
let seed = v(xbias.xleaf.sense)[last]
set seed = "$&seed"
alterparam ns_xbias_sense = $seed
let seed = v(xbias.xleaf.kick)[last]
set seed = "$&seed"
alterparam ns_xbias_kick = $seed
let seed = v(xbias.xleaf.ns1)[last]
set seed = "$&seed"
alterparam ns_xbias_ns1 = $seed
let seed = v(xbias.xleaf.ns2)[last]
set seed = "$&seed"
alterparam ns_xbias_ns2 = $seed
let seed = v(xbias.xleaf.ns3)[last]
set seed = "$&seed"
alterparam ns_xbias_ns3 = $seed
let seed = v(xbias.xamp.tail)[last]
set seed = "$&seed"
alterparam ns_xbias_xamp_tail = $seed
let seed = v(xbias.xamp.ntail)[last]
set seed = "$&seed"
alterparam ns_xbias_xamp_ntail = $seed
let seed = v(xbias.xamp.nd)[last]
set seed = "$&seed"
alterparam ns_xbias_xamp_nd = $seed
let seed = v(xbias.xamp.n1)[last]
set seed = "$&seed"
alterparam ns_xbias_xamp_n1 = $seed
let seed = v(xbias.xamp.nc)[last]
set seed = "$&seed"
alterparam ns_xbias_xamp_nc = $seed
let seed = v(xbias.xamp.ncg)[last]
set seed = "$&seed"
alterparam ns_xbias_xamp_ncg = $seed
let seed = v(xbias.xamp.nb)[last]
set seed = "$&seed"
alterparam ns_xbias_xamp_nb = $seed
let seed = v(xbias.xamp.nz)[last]
set seed = "$&seed"
alterparam ns_xbias_xamp_nz = $seed
let seed = v(iq0)[last]
set seed = "$&seed"
alterparam ns_iq0 = $seed
let seed = v(iu0)[last]
set seed = "$&seed"
alterparam ns_iu0 = $seed
let seed = v(iu1)[last]
set seed = "$&seed"
alterparam ns_iu1 = $seed
let seed = v(iu2)[last]
set seed = "$&seed"
alterparam ns_iu2 = $seed
let seed = v(iu3)[last]
set seed = "$&seed"
alterparam ns_iu3 = $seed
let seed = v(iu4)[last]
set seed = "$&seed"
alterparam ns_iu4 = $seed
let seed = v(ic1)[last]
set seed = "$&seed"
alterparam ns_ic1 = $seed
let seed = v(ic2)[last]
set seed = "$&seed"
alterparam ns_ic2 = $seed
let seed = v(vbe)[last]
set seed = "$&seed"
alterparam ns_vbe = $seed
let seed = v(vbe1)[last]
set seed = "$&seed"
alterparam ns_vbe1 = $seed
let seed = v(vbe2)[last]
set seed = "$&seed"
alterparam ns_vbe2 = $seed
let seed = v(xcore.g0)[last]
set seed = "$&seed"
alterparam ns_xcore_g0 = $seed
let seed = v(xcore.g1)[last]
set seed = "$&seed"
alterparam ns_xcore_g1 = $seed
let seed = v(xcore.g2)[last]
set seed = "$&seed"
alterparam ns_xcore_g2 = $seed
let seed = v(xcore.tie4)[last]
set seed = "$&seed"
alterparam ns_xcore_tie4 = $seed
let seed = v(xcore.tie5)[last]
set seed = "$&seed"
alterparam ns_xcore_tie5 = $seed
let seed = v(xcore.tie6)[last]
set seed = "$&seed"
alterparam ns_xcore_tie6 = $seed
alterparam dc_on = 1
reset
op
set plot_op = $curplot

* loop and outputs at the operating point
let tk      = v(tcel) + 273.15
let nf      = 1.018 * (1 + 1.5e-4 * (v(tcel) - 27))
let ptat    = (v(ibb) - v(xbias.xleaf.nqb)) / (nf * 1.380649e-23 * tk / 1.602176634e-19 * ln(24))
let dc_ok   = v(dcok)
let i_bias  = vsense#branch * 1e6
let vbe_mv  = v(vbe) * 1e3
let vbe1_mv = v(vbe1) * 1e3
let dvbe_mv = (v(vbe2) - v(vbe1)) * 1e3

* ------------------------------------------------------------------------------
* Output noise, 1 Hz to 1 GHz
* ------------------------------------------------------------------------------
* Each output's own pole, 2 pF on its transistor and sense switch, lies below
* 1 MHz, so the range ends three decades past it. From 1 Hz it takes in the
* flicker noise of the bias loop and mirror. The kit's poly resistors make
* their 4kTR noise in .noise (the resistor noise bench).
noise v(vbe) vsup dec 20 1 1g
let total = onoise_total * 1e6
set vbe_noise = "$&total"
noise v(vbe1) vsup dec 20 1 1g
let total = onoise_total * 1e6
set vbe1_noise = "$&total"
noise v(vbe2) vsup dec 20 1 1g
let total = onoise_total * 1e6
set vbe2_noise = "$&total"
noise v(vbe2, vbe1) vsup dec 20 1 1g
let total = onoise_total * 1e6
set dvbe_noise = "$&total"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A fallback operating point or a loop away from its PTAT point prints no
* noise figure.
setplot $plot_op
let ptat_ratio = ptat
print ptat_ratio i_bias vbe_mv vbe1_mv dvbe_mv {$plot_seed}.vbe1_ramp_mv
if dc_ok gt 0.9 and ptat_ratio gt 0.96 and ptat_ratio lt 1.04
  echo "vbe_noise_uv = $vbe_noise"
  echo "vbe1_noise_uv = $vbe1_noise"
  echo "vbe2_noise_uv = $vbe2_noise"
  echo "dvbe_noise_uv = $dvbe_noise"
  echo "vbe1_slope_mv_k = $vbe1_slope"
end
.endc
.end
