* ==============================================================================
* kw_bias.spice  --  Qa, Qb, loop resistor and start-up of the PTAT loop
* ==============================================================================

.subckt kw_bias ia ib pbias vdda vss

* ------------------------------------------------------------------------------
* Qa, 16 instances at three times Qb's current
* ------------------------------------------------------------------------------

* Qa and Qb keep the kit's self-heating, as their drawn and extracted form
* does. The dead-state operating point at slow_cold, -40 C converges with
* the bias_dc testbench's gmin steps, and not with ngspice's defaults.
* 16:128 with p = 3: VT*0.1*sqrt(1/16 + 1/128) / (VT*ln 24) = 0.83 % of current.
* Neither count may equal an Nx in use, since an extracted array joins such
* emitters into one device with one mismatch draw.

XQA1  ia   ia   vss vss npn13G2 Nx=1
XQA2  ia   ia   vss vss npn13G2 Nx=1
XQA3  ia   ia   vss vss npn13G2 Nx=1
XQA4  ia   ia   vss vss npn13G2 Nx=1
XQA5  ia   ia   vss vss npn13G2 Nx=1
XQA6  ia   ia   vss vss npn13G2 Nx=1
XQA7  ia   ia   vss vss npn13G2 Nx=1
XQA8  ia   ia   vss vss npn13G2 Nx=1
XQA9  ia   ia   vss vss npn13G2 Nx=1
XQA10 ia   ia   vss vss npn13G2 Nx=1
XQA11 ia   ia   vss vss npn13G2 Nx=1
XQA12 ia   ia   vss vss npn13G2 Nx=1
XQA13 ia   ia   vss vss npn13G2 Nx=1
XQA14 ia   ia   vss vss npn13G2 Nx=1
XQA15 ia   ia   vss vss npn13G2 Nx=1
XQA16 ia   ia   vss vss npn13G2 Nx=1

* ------------------------------------------------------------------------------
* R, rppd body, rhigh and rsil cancel its first-order TC
* ------------------------------------------------------------------------------

* R = 167.4 kOhm at 27 C typical (nf*VT*ln24 / 0.5 uA), tc1 0, tc2 +0.52 ppm/K^2
* corner factors at 27 C: bcs 0.890, wcs 1.110 (0.888 and 1.112 at -40 C)
* Three equal chains, each the former 54.75 kOhm R with every length 1.9 %
* longer, so the contact share and the TC balance stay as they were.
* rppd body, 92 % of R: the kit's lowest-spread type (+-10 %, +170 ppm/K)
* rsil, 0.5 % of R, kept short because it only widens the spread. It is the
* fine TC adjustment, 0.4 ppm/K a square against -57 ppm/K for rhigh.
* rhigh, 7.3 % of R, cancels the +170 ppm/K of the body, the rsil and the
* -950 ppm/K of the rppd contacts. Its length is 5.615 um, not the 5.614 um
* computed, so that both ends sit on the 5 nm drawing grid.
XRP1  ib   nr1  vss rppd  w=1u   l=49.77u
XRP2  nr1  nr2  vss rppd  w=1u   l=49.77u
XRP3  nr2  nr3  vss rppd  w=1u   l=49.77u
XRP4  nr3  nrs  vss rppd  w=1u   l=49.77u
XRS1  nrs  nrh  vss rsil  w=0.5u l=20.38u
XRH1  nrh  nrp1 vss rhigh w=2u   l=5.615u
XRP5  nrp1 nr5  vss rppd  w=1u   l=49.77u
XRP6  nr5  nr6  vss rppd  w=1u   l=49.77u
XRP7  nr6  nr7  vss rppd  w=1u   l=49.77u
XRP8  nr7  nrs2 vss rppd  w=1u   l=49.77u
XRS2  nrs2 nrh2 vss rsil  w=0.5u l=20.38u
XRH2  nrh2 nrp2 vss rhigh w=2u   l=5.615u
XRP9  nrp2 nr9  vss rppd  w=1u   l=49.77u
XRP10 nr9  nr10 vss rppd  w=1u   l=49.77u
XRP11 nr10 nr11 vss rppd  w=1u   l=49.77u
XRP12 nr11 nrs3 vss rppd  w=1u   l=49.77u
XRS3  nrs3 nrh3 vss rsil  w=0.5u l=20.38u
XRH3  nrh3 nqb  vss rhigh w=2u   l=5.615u

* ------------------------------------------------------------------------------
* Qb, 128 instances
* ------------------------------------------------------------------------------

XQB1   nqb  nqb  vss vss npn13G2 Nx=1
XQB2   nqb  nqb  vss vss npn13G2 Nx=1
XQB3   nqb  nqb  vss vss npn13G2 Nx=1
XQB4   nqb  nqb  vss vss npn13G2 Nx=1
XQB5   nqb  nqb  vss vss npn13G2 Nx=1
XQB6   nqb  nqb  vss vss npn13G2 Nx=1
XQB7   nqb  nqb  vss vss npn13G2 Nx=1
XQB8   nqb  nqb  vss vss npn13G2 Nx=1
XQB9   nqb  nqb  vss vss npn13G2 Nx=1
XQB10  nqb  nqb  vss vss npn13G2 Nx=1
XQB11  nqb  nqb  vss vss npn13G2 Nx=1
XQB12  nqb  nqb  vss vss npn13G2 Nx=1
XQB13  nqb  nqb  vss vss npn13G2 Nx=1
XQB14  nqb  nqb  vss vss npn13G2 Nx=1
XQB15  nqb  nqb  vss vss npn13G2 Nx=1
XQB16  nqb  nqb  vss vss npn13G2 Nx=1
XQB17  nqb  nqb  vss vss npn13G2 Nx=1
XQB18  nqb  nqb  vss vss npn13G2 Nx=1
XQB19  nqb  nqb  vss vss npn13G2 Nx=1
XQB20  nqb  nqb  vss vss npn13G2 Nx=1
XQB21  nqb  nqb  vss vss npn13G2 Nx=1
XQB22  nqb  nqb  vss vss npn13G2 Nx=1
XQB23  nqb  nqb  vss vss npn13G2 Nx=1
XQB24  nqb  nqb  vss vss npn13G2 Nx=1
XQB25  nqb  nqb  vss vss npn13G2 Nx=1
XQB26  nqb  nqb  vss vss npn13G2 Nx=1
XQB27  nqb  nqb  vss vss npn13G2 Nx=1
XQB28  nqb  nqb  vss vss npn13G2 Nx=1
XQB29  nqb  nqb  vss vss npn13G2 Nx=1
XQB30  nqb  nqb  vss vss npn13G2 Nx=1
XQB31  nqb  nqb  vss vss npn13G2 Nx=1
XQB32  nqb  nqb  vss vss npn13G2 Nx=1
XQB33  nqb  nqb  vss vss npn13G2 Nx=1
XQB34  nqb  nqb  vss vss npn13G2 Nx=1
XQB35  nqb  nqb  vss vss npn13G2 Nx=1
XQB36  nqb  nqb  vss vss npn13G2 Nx=1
XQB37  nqb  nqb  vss vss npn13G2 Nx=1
XQB38  nqb  nqb  vss vss npn13G2 Nx=1
XQB39  nqb  nqb  vss vss npn13G2 Nx=1
XQB40  nqb  nqb  vss vss npn13G2 Nx=1
XQB41  nqb  nqb  vss vss npn13G2 Nx=1
XQB42  nqb  nqb  vss vss npn13G2 Nx=1
XQB43  nqb  nqb  vss vss npn13G2 Nx=1
XQB44  nqb  nqb  vss vss npn13G2 Nx=1
XQB45  nqb  nqb  vss vss npn13G2 Nx=1
XQB46  nqb  nqb  vss vss npn13G2 Nx=1
XQB47  nqb  nqb  vss vss npn13G2 Nx=1
XQB48  nqb  nqb  vss vss npn13G2 Nx=1
XQB49  nqb  nqb  vss vss npn13G2 Nx=1
XQB50  nqb  nqb  vss vss npn13G2 Nx=1
XQB51  nqb  nqb  vss vss npn13G2 Nx=1
XQB52  nqb  nqb  vss vss npn13G2 Nx=1
XQB53  nqb  nqb  vss vss npn13G2 Nx=1
XQB54  nqb  nqb  vss vss npn13G2 Nx=1
XQB55  nqb  nqb  vss vss npn13G2 Nx=1
XQB56  nqb  nqb  vss vss npn13G2 Nx=1
XQB57  nqb  nqb  vss vss npn13G2 Nx=1
XQB58  nqb  nqb  vss vss npn13G2 Nx=1
XQB59  nqb  nqb  vss vss npn13G2 Nx=1
XQB60  nqb  nqb  vss vss npn13G2 Nx=1
XQB61  nqb  nqb  vss vss npn13G2 Nx=1
XQB62  nqb  nqb  vss vss npn13G2 Nx=1
XQB63  nqb  nqb  vss vss npn13G2 Nx=1
XQB64  nqb  nqb  vss vss npn13G2 Nx=1
XQB65  nqb  nqb  vss vss npn13G2 Nx=1
XQB66  nqb  nqb  vss vss npn13G2 Nx=1
XQB67  nqb  nqb  vss vss npn13G2 Nx=1
XQB68  nqb  nqb  vss vss npn13G2 Nx=1
XQB69  nqb  nqb  vss vss npn13G2 Nx=1
XQB70  nqb  nqb  vss vss npn13G2 Nx=1
XQB71  nqb  nqb  vss vss npn13G2 Nx=1
XQB72  nqb  nqb  vss vss npn13G2 Nx=1
XQB73  nqb  nqb  vss vss npn13G2 Nx=1
XQB74  nqb  nqb  vss vss npn13G2 Nx=1
XQB75  nqb  nqb  vss vss npn13G2 Nx=1
XQB76  nqb  nqb  vss vss npn13G2 Nx=1
XQB77  nqb  nqb  vss vss npn13G2 Nx=1
XQB78  nqb  nqb  vss vss npn13G2 Nx=1
XQB79  nqb  nqb  vss vss npn13G2 Nx=1
XQB80  nqb  nqb  vss vss npn13G2 Nx=1
XQB81  nqb  nqb  vss vss npn13G2 Nx=1
XQB82  nqb  nqb  vss vss npn13G2 Nx=1
XQB83  nqb  nqb  vss vss npn13G2 Nx=1
XQB84  nqb  nqb  vss vss npn13G2 Nx=1
XQB85  nqb  nqb  vss vss npn13G2 Nx=1
XQB86  nqb  nqb  vss vss npn13G2 Nx=1
XQB87  nqb  nqb  vss vss npn13G2 Nx=1
XQB88  nqb  nqb  vss vss npn13G2 Nx=1
XQB89  nqb  nqb  vss vss npn13G2 Nx=1
XQB90  nqb  nqb  vss vss npn13G2 Nx=1
XQB91  nqb  nqb  vss vss npn13G2 Nx=1
XQB92  nqb  nqb  vss vss npn13G2 Nx=1
XQB93  nqb  nqb  vss vss npn13G2 Nx=1
XQB94  nqb  nqb  vss vss npn13G2 Nx=1
XQB95  nqb  nqb  vss vss npn13G2 Nx=1
XQB96  nqb  nqb  vss vss npn13G2 Nx=1
XQB97  nqb  nqb  vss vss npn13G2 Nx=1
XQB98  nqb  nqb  vss vss npn13G2 Nx=1
XQB99  nqb  nqb  vss vss npn13G2 Nx=1
XQB100 nqb  nqb  vss vss npn13G2 Nx=1
XQB101 nqb  nqb  vss vss npn13G2 Nx=1
XQB102 nqb  nqb  vss vss npn13G2 Nx=1
XQB103 nqb  nqb  vss vss npn13G2 Nx=1
XQB104 nqb  nqb  vss vss npn13G2 Nx=1
XQB105 nqb  nqb  vss vss npn13G2 Nx=1
XQB106 nqb  nqb  vss vss npn13G2 Nx=1
XQB107 nqb  nqb  vss vss npn13G2 Nx=1
XQB108 nqb  nqb  vss vss npn13G2 Nx=1
XQB109 nqb  nqb  vss vss npn13G2 Nx=1
XQB110 nqb  nqb  vss vss npn13G2 Nx=1
XQB111 nqb  nqb  vss vss npn13G2 Nx=1
XQB112 nqb  nqb  vss vss npn13G2 Nx=1
XQB113 nqb  nqb  vss vss npn13G2 Nx=1
XQB114 nqb  nqb  vss vss npn13G2 Nx=1
XQB115 nqb  nqb  vss vss npn13G2 Nx=1
XQB116 nqb  nqb  vss vss npn13G2 Nx=1
XQB117 nqb  nqb  vss vss npn13G2 Nx=1
XQB118 nqb  nqb  vss vss npn13G2 Nx=1
XQB119 nqb  nqb  vss vss npn13G2 Nx=1
XQB120 nqb  nqb  vss vss npn13G2 Nx=1
XQB121 nqb  nqb  vss vss npn13G2 Nx=1
XQB122 nqb  nqb  vss vss npn13G2 Nx=1
XQB123 nqb  nqb  vss vss npn13G2 Nx=1
XQB124 nqb  nqb  vss vss npn13G2 Nx=1
XQB125 nqb  nqb  vss vss npn13G2 Nx=1
XQB126 nqb  nqb  vss vss npn13G2 Nx=1
XQB127 nqb  nqb  vss vss npn13G2 Nx=1
XQB128 nqb  nqb  vss vss npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------

* the layout's ring of 52 round the 12 x 12 block of Qa and Qb, every
* terminal at vss; 52 is no Nx in use, so extraction keeps them as drawn
XQD1   vss  vss  vss vss npn13G2 Nx=1
XQD2   vss  vss  vss vss npn13G2 Nx=1
XQD3   vss  vss  vss vss npn13G2 Nx=1
XQD4   vss  vss  vss vss npn13G2 Nx=1
XQD5   vss  vss  vss vss npn13G2 Nx=1
XQD6   vss  vss  vss vss npn13G2 Nx=1
XQD7   vss  vss  vss vss npn13G2 Nx=1
XQD8   vss  vss  vss vss npn13G2 Nx=1
XQD9   vss  vss  vss vss npn13G2 Nx=1
XQD10  vss  vss  vss vss npn13G2 Nx=1
XQD11  vss  vss  vss vss npn13G2 Nx=1
XQD12  vss  vss  vss vss npn13G2 Nx=1
XQD13  vss  vss  vss vss npn13G2 Nx=1
XQD14  vss  vss  vss vss npn13G2 Nx=1
XQD15  vss  vss  vss vss npn13G2 Nx=1
XQD16  vss  vss  vss vss npn13G2 Nx=1
XQD17  vss  vss  vss vss npn13G2 Nx=1
XQD18  vss  vss  vss vss npn13G2 Nx=1
XQD19  vss  vss  vss vss npn13G2 Nx=1
XQD20  vss  vss  vss vss npn13G2 Nx=1
XQD21  vss  vss  vss vss npn13G2 Nx=1
XQD22  vss  vss  vss vss npn13G2 Nx=1
XQD23  vss  vss  vss vss npn13G2 Nx=1
XQD24  vss  vss  vss vss npn13G2 Nx=1
XQD25  vss  vss  vss vss npn13G2 Nx=1
XQD26  vss  vss  vss vss npn13G2 Nx=1
XQD27  vss  vss  vss vss npn13G2 Nx=1
XQD28  vss  vss  vss vss npn13G2 Nx=1
XQD29  vss  vss  vss vss npn13G2 Nx=1
XQD30  vss  vss  vss vss npn13G2 Nx=1
XQD31  vss  vss  vss vss npn13G2 Nx=1
XQD32  vss  vss  vss vss npn13G2 Nx=1
XQD33  vss  vss  vss vss npn13G2 Nx=1
XQD34  vss  vss  vss vss npn13G2 Nx=1
XQD35  vss  vss  vss vss npn13G2 Nx=1
XQD36  vss  vss  vss vss npn13G2 Nx=1
XQD37  vss  vss  vss vss npn13G2 Nx=1
XQD38  vss  vss  vss vss npn13G2 Nx=1
XQD39  vss  vss  vss vss npn13G2 Nx=1
XQD40  vss  vss  vss vss npn13G2 Nx=1
XQD41  vss  vss  vss vss npn13G2 Nx=1
XQD42  vss  vss  vss vss npn13G2 Nx=1
XQD43  vss  vss  vss vss npn13G2 Nx=1
XQD44  vss  vss  vss vss npn13G2 Nx=1
XQD45  vss  vss  vss vss npn13G2 Nx=1
XQD46  vss  vss  vss vss npn13G2 Nx=1
XQD47  vss  vss  vss vss npn13G2 Nx=1
XQD48  vss  vss  vss vss npn13G2 Nx=1
XQD49  vss  vss  vss vss npn13G2 Nx=1
XQD50  vss  vss  vss vss npn13G2 Nx=1
XQD51  vss  vss  vss vss npn13G2 Nx=1
XQD52  vss  vss  vss vss npn13G2 Nx=1
* end dummies of the side-by-side rppd segments
XRPD1  vss  vss  vss rppd  w=1u   l=49.77u
XRPD2  vss  vss  vss rppd  w=1u   l=49.77u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* XS1 copies a unit of loop current onto sense against the XS2 chain. While
* the unit carries less than the chain, sense is low, kick is high and XS5
* draws current from pbias, so no zero-current state solves.
* unit W/L at short L, little gate on pbias
XS1   sense pbias vdda vdda sg13_hv_pmos w=2u   l=4u   as=0.8p ad=0.8p ps=4.8u pd=4.8u
* 600 um of L, 25 to 90 nA, below a third of a unit at every corner
XS2A  sense vdda ns1  vss  sg13_hv_nmos w=0.45u l=150u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XS2B  ns1   vdda ns2  vss  sg13_hv_nmos w=0.45u l=150u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XS2C  ns2   vdda ns3  vss  sg13_hv_nmos w=0.45u l=150u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XS2D  ns3   vdda vss  vss  sg13_hv_nmos w=0.45u l=150u as=0.2p ad=0.2p ps=1.8u pd=1.8u
* sense swings rail to rail, so the inverter draws no static current
XS3   kick  sense vdda vdda sg13_hv_pmos w=0.45u l=2u   as=0.2p ad=0.2p ps=1.8u pd=1.8u
XS4   kick  sense vss  vss  sg13_hv_nmos w=0.45u l=2u   as=0.2p ad=0.2p ps=1.8u pd=1.8u
* holds sense low while vdda ramps, against the coupling of XS1 and XS3
XCS   sense vss  cap_cmim w=10u l=10u
* Strong, so that the loop starts while vdda ramps. A weak pull (0.45u/20u)
* left it dead until the ramp ended, and it then overshot to 12 uA.
XS5   pbias kick  vss  vss  sg13_hv_nmos w=1u   l=2u   as=0.4p ad=0.4p ps=2.8u pd=2.8u
.ends kw_bias
