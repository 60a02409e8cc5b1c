* ---------------------------------------------------------------------------
* ccii_p.spice
* Path conveyor: dense loop, filtered bias gates, short Z source
* ---------------------------------------------------------------------------
*
* Ports: vdd vss y x z ibias. The current into ibias is Ic/8, so Ic = 8*I(ibias).
*
* Loop (every HBT unit its own npn13G2, Nx = 1, Ic/4 a unit):
*   Q1  1 unit   base y, emitter a, collector d1 -> D1 (1 unit) to vdd    Ic/4
*   Q2  1 unit   diode at b, emitter a                                    Ic/4
*   Q3  2 units  base b, emitter c, collector d3 -> D3 (2 units) to vdd   Ic/2
*   Q4  1 unit   diode at x, emitter c                                    Ic/4
*   Q5  1 unit   base x, emitter c, collector z                           Ic/4
* Every unit carries the same current, so the loop keeps J1*J3 = J2*J4 and
* the emitter and base drops cancel around it as well.
* Bias (one input, sg13_hv_nmos and sg13_hv_pmos only):
*   MR1 input diode at ibias; MA (4) sink at a, Ic/2; MC (8) sink at c, Ic
*   MR2 feeds the PMOS reference MP through QR, a unit follower from b, so
*   that MR2 runs at the drain bias of the a and c sinks, VCM - Vbe (R13)
*   MP reference diode; MB (2) source at b, Ic/4; MX (2) source at x, Ic/4
*
* NMOS unit w=2u l=0.5u ng=2 and PMOS unit w=16u l=0.9u ng=2, each Ic/8.
* Each sink and source member takes its gate from the line through its own
* rppd (about 20 kohm) with a MIM of about 50 fF to its rail, so that the
* signal on one member's drain does not reach the others through Cgd.
* Supply: 1.625*Ic from vdd, plus Ic/8 into ibias.
* Z source MZ (2 units), Ic/4, minimum of the unit's length: for a Z that
* lands on no high-impedance node (Za of the floating resistor at X2).
* ---------------------------------------------------------------------------

.subckt ccii_p vdd vss y x z ibias

* loop
XQ1     d1  y   a   vss npn13G2 Nx=1
XD1     vdd vdd d1  vss npn13G2 Nx=1
XQ2     b   b   a   vss npn13G2 Nx=1
XQ3_1   d3  b   c   vss npn13G2 Nx=1
XQ3_2   d3  b   c   vss npn13G2 Nx=1
XD3_1   vdd vdd d3  vss npn13G2 Nx=1
XD3_2   vdd vdd d3  vss npn13G2 Nx=1
XQ4_1   x   x   c   vss npn13G2 Nx=1
XQ5_1   z   x   c   vss npn13G2 Nx=1

* NMOS input and gate filters
XMR1    ibias ibias vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XRF_A   ibias ga    vss rppd w=0.5u l=38u
XCF_A   ga    vss   cap_cmim w=5.8u l=5.8u
XRF_C   ibias gc    vss rppd w=0.5u l=38u
XCF_C   gc    vss   cap_cmim w=5.8u l=5.8u
XRF_R   ibias gr    vss rppd w=0.5u l=38u
XCF_R   gr    vss   cap_cmim w=5.8u l=5.8u

* NMOS sinks and PMOS feed
XMA_1   a   ga  vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XMA_2   a   ga  vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XMA_3   a   ga  vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XMA_4   a   ga  vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XMC_1   c   gc  vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XMC_2   c   gc  vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XMC_3   c   gc  vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XMC_4   c   gc  vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XMC_5   c   gc  vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XMC_6   c   gc  vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XMC_7   c   gc  vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XMC_8   c   gc  vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XMR2    n2  gr  vss vss sg13_hv_nmos w=2u l=0.5u ng=2
XQR     pg  b   n2  vss npn13G2 Nx=1

* PMOS reference and gate filters
XMP     pg  pg  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XRF_B   pg  gb  vss rppd w=0.5u l=38u
XCF_B   gb  vdd cap_cmim w=5.8u l=5.8u
XRF_X   pg  gx  vss rppd w=0.5u l=38u
XCF_X   gx  vdd cap_cmim w=5.8u l=5.8u
XRF_Z   pg  gz  vss rppd w=0.5u l=38u
XCF_Z   gz  vdd cap_cmim w=5.8u l=5.8u

* PMOS sources
XMB_1   b   gb  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMB_2   b   gb  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMX_1   x   gx  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMX_2   x   gx  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMZ_1   z   gz  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMZ_2   z   gz  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
.ends ccii_p
