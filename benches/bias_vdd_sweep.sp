kilnwatch bias current over a slow supply sweep up and down
* ==============================================================================
* bias_vdd_sweep.sp  --  vdda from 0 to 1.98 V and back, one solution
* ==============================================================================

.include ../spice/kw_opamp.spice
.include ../spice/kw_bias.spice
.include ../spice/kw_ptat.spice
.include ../spice/kw_mirror.spice
.include pbias_load.inc

* ------------------------------------------------------------------------------
* Supply: 0 to 1.98 V in 20 ms, held 2 ms, back to 0 V in 20 ms
* ------------------------------------------------------------------------------

* 0.1 V/ms is far slower than the loop settles (bias_startup), so at each
* supply the loop sits at its DC solution on the way up and on the way down.
* At 1 V/ms the gate charge of the mirror and its loads still moved the
* current 0.8 % between the two ways.
* The top is the specification's highest supply, 1.98 V, or the corner's if higher.
.param vtop = {max(vdd, 1.98)}
vsup   vsrc 0 pwl(0 0 20m {vtop} 22m {vtop} 42m 0)
rsup   vsrc vdda 10

* ------------------------------------------------------------------------------
* Blocks, generator branch current through vsense
* ------------------------------------------------------------------------------

xbias  ia ibb pbias vdda 0 kw_ptat
xmir   pbias ia ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror
xload  pbias iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda pbias_load
vsense ib ibb 0

.control
save vsense#branch vdda
* At a 20 us largest step the 125 C corners stopped with "timestep too small"
* at xbias.xleaf.xqa1 near 0.5 V on the way up; 5 us passes them.
tran 1u 42m 0 5u

* the current at the same supply on the way up and on the way down
let i_ua = vsense#branch * 1e6
meas tran up_162  find i_ua when vdda=1.62 rise=1
meas tran dn_162  find i_ua when vdda=1.62 fall=1
meas tran up_180  find i_ua when vdda=1.8  rise=1
meas tran dn_180  find i_ua when vdda=1.8  fall=1
meas tran up_198  find i_ua at=21m
meas tran up_140  find i_ua when vdda=1.4  rise=1
meas tran dn_140  find i_ua when vdda=1.4  fall=1
meas tran up_120  find i_ua when vdda=1.2  rise=1
meas tran dn_120  find i_ua when vdda=1.2  fall=1
meas tran up_100  find i_ua when vdda=1.0  rise=1
meas tran dn_100  find i_ua when vdda=1.0  fall=1

* largest gap between the two branches from 1.4 V to 1.98 V, in %
let g140 = abs(up_140 / dn_140 - 1)
let g162 = abs(up_162 / dn_162 - 1)
let g180 = abs(up_180 / dn_180 - 1)
compose gaps values $&g140 $&g162 $&g180
let gap_pct = 100 * vecmax(gaps)
print gap_pct

* the lowest supply at which the current is within 1 % of its 1.8 V value,
* on the way up
let err = abs(i_ua / up_180 - 1) - 0.01
meas tran t_live when err=0 fall=1
meas tran v_live find vdda at=t_live
wrdata bias_vdd_sweep.txt vdda i_ua
.endc
.end
