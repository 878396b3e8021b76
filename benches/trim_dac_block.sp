kilnwatch trim_dac_block: current step per code of the trim DAC alone
* ==============================================================================
* trim_dac_block.sp  --  trim DAC alone, outputs held at the load's level
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* One mirror unit, diode connected, carries the generator's 0.5 uA and sets
* pbias as the mirror bank does in the comparator.
vdda  vdda  0 {vdd}
xref  pbias pbias vdda vdda sg13_hv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.7u pd=20.7u
iref  pbias 0 0.5u

* trim_up and trim_down at the comparator load's gate level
vup   trim_up   0 0.3
vdown trim_down 0 0.3

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------
* vcode sweeps -16 to 15. Each bit is taken from the two's complement word,
* offset by a quarter so that floor() never meets an exact boundary.
vcode code 0 0
bword word 0 v = v(code) + 32.25 - 32 * floor((v(code) + 32.25) / 32)
bt0  t0   0 v = {vdd} * (floor(v(word) / 1)  - 2 * floor(v(word) / 2))
bt1  t1   0 v = {vdd} * (floor(v(word) / 2)  - 2 * floor(v(word) / 4))
bt2  t2   0 v = {vdd} * (floor(v(word) / 4)  - 2 * floor(v(word) / 8))
bt3  t3   0 v = {vdd} * (floor(v(word) / 8)  - 2 * floor(v(word) / 16))
bt4  t4   0 v = {vdd} * (floor(v(word) / 16) - 2 * floor(v(word) / 32))
bn0  t0_n 0 v = {vdd} - v(t0)
bn1  t1_n 0 v = {vdd} - v(t1)
bn2  t2_n 0 v = {vdd} - v(t2)
bn3  t3_n 0 v = {vdd} - v(t3)
bn4  t4_n 0 v = {vdd} - v(t4)

Xdac  t0 t1 t2 t3 t4 t0_n t1_n t2_n t3_n t4_n pbias trim_up trim_down vdda 0 kw_trim_dac

.control
save code pbias vup#branch vdown#branch
dc vcode -16 15 1

* differential current into the load, one point a code
let idiff = vup#branch - vdown#branch
let lsb   = (idiff[31] - idiff[0]) / 31
let steps = idiff[1,31] - idiff[0,30]
let dnl   = steps / lsb - 1
let lsb_na      = lsb * 1e9
let fullscale_na = (idiff[31] - idiff[0]) * 1e9
let dnl_lsb     = vecmax(abs(dnl))
let pbias_v     = pbias[0]
print lsb_na
print fullscale_na
print dnl_lsb
print pbias_v
.endc

.end
