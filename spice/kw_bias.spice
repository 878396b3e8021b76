* ==============================================================================
* kw_bias.spice  --  self-biased PTAT current generator with start-up
* ==============================================================================

.subckt kw_bias ia ib pbias vdda vss

* ------------------------------------------------------------------------------
* Loop amplifier
* ------------------------------------------------------------------------------

* out and its own bias both on pbias: the output stage load is the mirror master
Xamp  ib   ia   pbias pbias vdda vss kw_opamp

* ------------------------------------------------------------------------------
* Qa, 8 instances
* ------------------------------------------------------------------------------

XQA1  ia   ia   vss vss npn13G2 Nx=1
XQA2  ia   ia   vss vss npn13G2 Nx=1
XQA3  ia   ia   vss vss npn13G2 Nx=1
XQA4  ia   ia   vss vss npn13G2 Nx=1
XQA5  ia   ia   vss vss npn13G2 Nx=1
XQA6  ia   ia   vss vss npn13G2 Nx=1
XQA7  ia   ia   vss vss npn13G2 Nx=1
XQA8  ia   ia   vss vss npn13G2 Nx=1

* ------------------------------------------------------------------------------
* R, rppd body, rhigh and rsil cancel its first-order TC
* ------------------------------------------------------------------------------

* R = 54.75 kOhm at 27 C typical (nf*VT*ln8 / 1 uA), tc1 0, tc2 +0.52 ppm/K^2
* corner factors at 27 C: bcs 0.890, wcs 1.110 (0.888 and 1.112 at -40 C)
* rppd body, 92 % of R: the kit's lowest-spread type (+-10 %, +170 ppm/K)
XRP1  ib   nr1  vss rppd  w=1u   l=48.85u
XRP2  nr1  nr2  vss rppd  w=1u   l=48.85u
XRP3  nr2  nr3  vss rppd  w=1u   l=48.85u
XRP4  nr3  nrs  vss rppd  w=1u   l=48.85u
* rsil, 0.5 % of R, kept short because it only widens the spread. It is the
* fine TC adjustment, 0.4 ppm/K a square against -57 ppm/K for rhigh.
XRS   nrs  nrh  vss rsil  w=0.5u l=20u
* rhigh, 7.3 % of R, cancels the +170 ppm/K of the body, the rsil and the
* -950 ppm/K of the rppd contacts
XRH   nrh  nqb  vss rhigh w=2u   l=5.51u

* ------------------------------------------------------------------------------
* Qb, 64 instances
* ------------------------------------------------------------------------------

XQB1  nqb  nqb  vss vss npn13G2 Nx=1
XQB2  nqb  nqb  vss vss npn13G2 Nx=1
XQB3  nqb  nqb  vss vss npn13G2 Nx=1
XQB4  nqb  nqb  vss vss npn13G2 Nx=1
XQB5  nqb  nqb  vss vss npn13G2 Nx=1
XQB6  nqb  nqb  vss vss npn13G2 Nx=1
XQB7  nqb  nqb  vss vss npn13G2 Nx=1
XQB8  nqb  nqb  vss vss npn13G2 Nx=1
XQB9  nqb  nqb  vss vss npn13G2 Nx=1
XQB10 nqb  nqb  vss vss npn13G2 Nx=1
XQB11 nqb  nqb  vss vss npn13G2 Nx=1
XQB12 nqb  nqb  vss vss npn13G2 Nx=1
XQB13 nqb  nqb  vss vss npn13G2 Nx=1
XQB14 nqb  nqb  vss vss npn13G2 Nx=1
XQB15 nqb  nqb  vss vss npn13G2 Nx=1
XQB16 nqb  nqb  vss vss npn13G2 Nx=1
XQB17 nqb  nqb  vss vss npn13G2 Nx=1
XQB18 nqb  nqb  vss vss npn13G2 Nx=1
XQB19 nqb  nqb  vss vss npn13G2 Nx=1
XQB20 nqb  nqb  vss vss npn13G2 Nx=1
XQB21 nqb  nqb  vss vss npn13G2 Nx=1
XQB22 nqb  nqb  vss vss npn13G2 Nx=1
XQB23 nqb  nqb  vss vss npn13G2 Nx=1
XQB24 nqb  nqb  vss vss npn13G2 Nx=1
XQB25 nqb  nqb  vss vss npn13G2 Nx=1
XQB26 nqb  nqb  vss vss npn13G2 Nx=1
XQB27 nqb  nqb  vss vss npn13G2 Nx=1
XQB28 nqb  nqb  vss vss npn13G2 Nx=1
XQB29 nqb  nqb  vss vss npn13G2 Nx=1
XQB30 nqb  nqb  vss vss npn13G2 Nx=1
XQB31 nqb  nqb  vss vss npn13G2 Nx=1
XQB32 nqb  nqb  vss vss npn13G2 Nx=1
XQB33 nqb  nqb  vss vss npn13G2 Nx=1
XQB34 nqb  nqb  vss vss npn13G2 Nx=1
XQB35 nqb  nqb  vss vss npn13G2 Nx=1
XQB36 nqb  nqb  vss vss npn13G2 Nx=1
XQB37 nqb  nqb  vss vss npn13G2 Nx=1
XQB38 nqb  nqb  vss vss npn13G2 Nx=1
XQB39 nqb  nqb  vss vss npn13G2 Nx=1
XQB40 nqb  nqb  vss vss npn13G2 Nx=1
XQB41 nqb  nqb  vss vss npn13G2 Nx=1
XQB42 nqb  nqb  vss vss npn13G2 Nx=1
XQB43 nqb  nqb  vss vss npn13G2 Nx=1
XQB44 nqb  nqb  vss vss npn13G2 Nx=1
XQB45 nqb  nqb  vss vss npn13G2 Nx=1
XQB46 nqb  nqb  vss vss npn13G2 Nx=1
XQB47 nqb  nqb  vss vss npn13G2 Nx=1
XQB48 nqb  nqb  vss vss npn13G2 Nx=1
XQB49 nqb  nqb  vss vss npn13G2 Nx=1
XQB50 nqb  nqb  vss vss npn13G2 Nx=1
XQB51 nqb  nqb  vss vss npn13G2 Nx=1
XQB52 nqb  nqb  vss vss npn13G2 Nx=1
XQB53 nqb  nqb  vss vss npn13G2 Nx=1
XQB54 nqb  nqb  vss vss npn13G2 Nx=1
XQB55 nqb  nqb  vss vss npn13G2 Nx=1
XQB56 nqb  nqb  vss vss npn13G2 Nx=1
XQB57 nqb  nqb  vss vss npn13G2 Nx=1
XQB58 nqb  nqb  vss vss npn13G2 Nx=1
XQB59 nqb  nqb  vss vss npn13G2 Nx=1
XQB60 nqb  nqb  vss vss npn13G2 Nx=1
XQB61 nqb  nqb  vss vss npn13G2 Nx=1
XQB62 nqb  nqb  vss vss npn13G2 Nx=1
XQB63 nqb  nqb  vss vss npn13G2 Nx=1
XQB64 nqb  nqb  vss vss npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* The supply edge couples kick high through XCK, so XS1 pulls pbias down and
* the loop leaves its zero-current state. XS3 copies the mirror current onto
* sense, and XS2 then discharges kick, so nothing flows once the loop holds.
XCK   vdda kick cap_cmim w=10u l=10u
* pulls a few uA, enough to start but not to rail the mirror
XS1   pbias kick vss  vss  sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u  pd=1.8u
XS2   kick  sense vss vss  sg13_hv_nmos w=1u   l=1u  as=0.3p ad=0.3p ps=2.6u  pd=2.6u
* a tenth of a mirror unit
XS3   sense pbias vdda vdda sg13_hv_pmos w=1u   l=20u as=0.4p ad=0.4p ps=2.8u  pd=2.8u
* holds sense low through the supply edge
XCS   sense vss  cap_cmim w=7u l=7u

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

Cw_ia    ia    vss 10f
Cw_ib    ib    vss 10f
Cw_nqb   nqb   vss 20f
Cw_pbias pbias vss 20f
Cw_kick  kick  vss 2f
Cw_sense sense vss 2f
.ends kw_bias
