kilnwatch mirror: 3:2 ratio of the drawn unit currents
* ==============================================================================
* mirror.sp  --  mirror bank alone, unit ratio at one Vbe of drain
* ==============================================================================

* ------------------------------------------------------------------------------
* Reference and drains
* ------------------------------------------------------------------------------
* The two ia units are diode connected on pbias and sink the generator's
* 1 uA. Every other drain sits at a Vbe, as in the core.
vdda  vdda 0 {vdd}
iref  pbias 0 1u
vib   ib  0 0.65
viq0  iq0 0 0.65
viu0  iu0 0 0.65
viu1  iu1 0 0.65
viu2  iu2 0 0.65
viu3  iu3 0 0.65
viu4  iu4 0 0.65
vic1  ic1 0 0.65
vic2  ic2 0 0.65

Xmirror pbias pbias ib iq0 iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror

.control
op
let ratio   = (i(viu0) + i(viu1) + i(viu2)) / (i(viu3) + i(viu4))
let unit_ua = -i(viu0) * 1e6
print ratio
print unit_ua
.endc

.end
