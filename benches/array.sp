kilnwatch array: dVbe of the groups at a 3:1 current density
* ==============================================================================
* array.sp  --  BJT array alone, groups and Q0 at unit currents
* ==============================================================================

* ------------------------------------------------------------------------------
* Unit currents
* ------------------------------------------------------------------------------
* The sources stand for the mirror's 0.5 uA units, so the block is judged
* without the bias loop's spread.
vdda  vdda 0 {vdd}
iq0   vdda q0 0.5u
ig0   vdda g0 1.5u
ig1   vdda g1 0.5u
ig2   vdda g2 0.5u

* compensation units grounded, as with every enable asserted
Xarray q0 g0 g1 g2 0 0 0 0 kw_bjt_array

.control
op
let dvbe_mv = (v(g0) - (v(g1) + v(g2)) / 2) * 1e3
let vbe_mv  = v(q0) * 1e3
print dvbe_mv
print vbe_mv
.endc

.end
