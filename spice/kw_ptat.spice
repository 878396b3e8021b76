* ==============================================================================
* kw_ptat.spice  --  PTAT current generator, loop amplifier and bias leaf
* ==============================================================================

.subckt kw_ptat ia ib pbias vdda vss

* out and its own bias both on pbias: the output stage load is the mirror master
Xamp  ib ia pbias pbias vdda vss kw_opamp
Xleaf ia ib pbias vdda vss kw_bias

* wires between the two blocks
Cw_ia    ia    vss 20f
Cw_ib    ib    vss 15f
Cw_pbias pbias vss 20f
.ends kw_ptat
