kilnwatch noise: input-referred noise of a range comparator
* ==============================================================================
* noise_comparator.sp  --  kw_range input noise from .noise
* ==============================================================================

.include ../spice/kw_range.spice

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* Both inputs sit at Q1's Vbe near the 30 C boundary, as in the comparator
* bench, with cal low and trim code 0.
.param vin_level = 0.6

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
* The pins keep the 1 kOhm source resistance of the comparator bench but are
* made noiseless, since the noise of vbe1 is counted on its own and vth is a
* quiet external reference. vvin carries the ac stimulus of .noise.
vdda   vdda      0 {vdd}
vddd   vddd      0 {vddd}
vvth   vth_drive 0 {vin_level}
vvin   vin_drive 0 dc {vin_level} ac 1
rvth   vth_drive vth 1k noisy=0
rvin   vin_drive vin 1k noisy=0

* trim code 0 and cal low through level shifters
vbits  bits_drive 0 0
rt0    bits_drive t0_in  1k
rt1    bits_drive t1_in  1k
rt2    bits_drive t2_in  1k
rt3    bits_drive t3_in  1k
rt4    bits_drive t4_in  1k
rcal   bits_drive cal_in 1k
xup0   t0_in  t0  t0_n  vddd vdda 0 kw_level_up
xup1   t1_in  t1  t1_n  vddd vdda 0 kw_level_up
xup2   t2_in  t2  t2_n  vddd vdda 0 kw_level_up
xup3   t3_in  t3  t3_n  vddd vdda 0 kw_level_up
xup4   t4_in  t4  t4_n  vddd vdda 0 kw_level_up
xupcal cal_in cal cal_n vddd vdda 0 kw_level_up

* ------------------------------------------------------------------------------
* Bias, comparator and its load
* ------------------------------------------------------------------------------

xbias   ia ib pbias vdda 0 kw_ptat
xmirror pbias ia ib unit 0 0 0 0 0 itail 0 vdda kw_mirror
vunit   unit 0 0

xrange  vin vth cal cal_n t0 t1 t2 t3 t4 t0_n t1_n t2_n t3_n t4_n itail pbias out vdda 0 kw_range
xdown   out out_low vddd 0 kw_level_down
xbuf    decision out_low vddd 0 sg13g2_buf_1
cflop   decision 0 2f

* ------------------------------------------------------------------------------
* Operating point checks
* ------------------------------------------------------------------------------
* Only a true DC solution charges this 1 s RC. ngspice's transient fallback
* starts it from zero and leaves it below 0.1 V.
vdcref dcref 0 1
rdcref dcref dcok 1g
cdcref dcok 0 1n

btemp  tcel 0 v=temper

.nodeset v(pbias)={vdd-0.9}
.option itl1=1000 itl2=1000

* KLU returns wrong .noise results, so the sparse solver is selected.
.options sparse

.control
op
let unit_ratio = i(vunit) / (0.5u * (v(tcel) + 273.15) / 300.15)
let dc_ok      = v(dcok)
let first_mv   = v(xrange.trim_down) * 1e3

* ------------------------------------------------------------------------------
* First-stage output noise, 1 Hz to 1 GHz
* ------------------------------------------------------------------------------
* The first stage sets the noise and the bandwidth. The second stage adds
* its noise divided by the first stage's gain, and its output rails at an
* offset of a few mV, so it is not used as the output node.
noise v(xrange.trim_down) vvin dec 20 1 1g
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
let input_uv = onoise_total / gain * 1e6
set gain = "$&gain"
set input_uv = "$&input_uv"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A fallback operating point or a dead bias loop prints no noise figure.
setplot op1
print unit_ratio first_mv
echo "first_stage_gain = $gain"
if dc_ok gt 0.9 and unit_ratio gt 0.6 and unit_ratio lt 1.6
  echo "comparator_noise_uv = $input_uv"
end
.endc
.end
