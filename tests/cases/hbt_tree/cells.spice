* two-level tree for the HBT collector-emitter check
.subckt leaf c b vss
XQ1 c b vss vss npn13G2 Nx=1
XQ2 inner b vss vss npn13G2 Nx=1
XQ3 c c vss vss npn13G2 Nx=1
XQD vss vss vss vss npn13G2 Nx=1
XM1 inner b vss vss sg13_lv_nmos w=1u l=1u
.ends leaf

.subckt kw_top vdda vss in out
Xleaf out in vss leaf
Xunit tie in tie vss npn13G2 Nx=8
.ends kw_top
