kilnwatch opamp_block: open-loop gain and offset of the op-amp alone
* ==============================================================================
* opamp_block.sp  --  op-amp alone, output held at its own pbias level
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* One mirror unit, diode connected, carries the generator's 0.5 uA and sets
* pbias as the mirror bank does in the loop.
vdda  vdda  0 {vdd}
xref  pbias pbias vdda vdda sg13_hv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.7u pd=20.7u
iref  pbias 0 0.5u

* ------------------------------------------------------------------------------
* Op-amp and servo
* ------------------------------------------------------------------------------
* Input common mode at one Vbe. The ideal servo moves inn until out sits at
* pbias plus voff, as the op-amp's output does when it drives the mirror gates.
vcm   inp   0 0.6
vout  voff  0 0
eserv inn   inp out ref 1
eref  ref   0 pbias voff 1

Xop   inp inn out pbias vdda 0 kw_opamp

.control
save inp inn out pbias
op
alter vout dc=-0.1
op
alter vout dc=0.1
op

* out held at pbias, 0.1 V below it and 0.1 V above it
let offset_uv = (op1.v(inp) - op1.v(inn)) * 1e6
let gain_db   = db((op3.v(out) - op2.v(out)) / ((op3.v(inp) - op3.v(inn)) - (op2.v(inp) - op2.v(inn))))
let pbias_v   = op1.v(pbias)
print offset_uv
print gain_db
print pbias_v
.endc

.end
