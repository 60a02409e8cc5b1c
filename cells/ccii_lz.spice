* ---------------------------------------------------------------------------
* ccii_lz.spice
* Translinear CCII+ with HV MOS bias, long-channel Z source
* ---------------------------------------------------------------------------
*
* Ports: vdd vss y x z ibias. The current into ibias is Ic/8, so Ic = 8*I(ibias).
*
* Loop (every HBT unit its own npn13G2, Nx = 1, Ic/8 a unit):
*   Q1  1 unit   base y, emitter a, collector d1 -> D1 (1 unit) to vdd    Ic/8
*   Q2  1 unit   diode at b, emitter a                                    Ic/8
*   Q3  4 units  base b, emitter c, collector d3 -> D3 (4 units) to vdd   Ic/2
*   Q4  2 units  diode at x, emitter c                                    Ic/4
*   Q5  2 units  base x, emitter c, collector z                           Ic/4
* Bias (one input, sg13_hv_nmos and sg13_hv_pmos only):
*   MR1 input diode at ibias; MA (2) sink at a, Ic/4; MC (8) sink at c, Ic
*   MR2 feeds the PMOS reference MP through QR, a unit follower from b, so
*   that MR2 runs at the drain bias of the a and c sinks, VCM - Vbe (R13)
*   MP reference diode; MB (1) source at b, Ic/8; MX (2) source at x, Ic/4
*
* NMOS unit w=8u l=1u ng=2 and PMOS unit w=16u l=0.9u ng=2, each Ic/8.
* Supply: 1.375*Ic from vdd, plus Ic/8 into ibias.
* Z source MZ, Ic/4: four strings of two PMOS units in series, one device of
* twice the unit's length at the unit's density, for a Z on node 1 or node 5
* (R15). Its output resistance is printed beside the plain cell's.
* ---------------------------------------------------------------------------

.subckt ccii_lz vdd vss y x z ibias

* loop
XQ1     d1  y   a   vss npn13G2 Nx=1
XD1     vdd vdd d1  vss npn13G2 Nx=1
XQ2     b   b   a   vss npn13G2 Nx=1
XQ3_1   d3  b   c   vss npn13G2 Nx=1
XQ3_2   d3  b   c   vss npn13G2 Nx=1
XQ3_3   d3  b   c   vss npn13G2 Nx=1
XQ3_4   d3  b   c   vss npn13G2 Nx=1
XD3_1   vdd vdd d3  vss npn13G2 Nx=1
XD3_2   vdd vdd d3  vss npn13G2 Nx=1
XD3_3   vdd vdd d3  vss npn13G2 Nx=1
XD3_4   vdd vdd d3  vss npn13G2 Nx=1
XQ4_1   x   x   c   vss npn13G2 Nx=1
XQ4_2   x   x   c   vss npn13G2 Nx=1
XQ5_1   z   x   c   vss npn13G2 Nx=1
XQ5_2   z   x   c   vss npn13G2 Nx=1

* NMOS input, sinks and PMOS feed
XMR1    ibias ibias vss vss sg13_hv_nmos w=8u l=1u ng=2
XMA_1   a   ibias vss vss sg13_hv_nmos w=8u l=1u ng=2
XMA_2   a   ibias vss vss sg13_hv_nmos w=8u l=1u ng=2
XMC_1   c   ibias vss vss sg13_hv_nmos w=8u l=1u ng=2
XMC_2   c   ibias vss vss sg13_hv_nmos w=8u l=1u ng=2
XMC_3   c   ibias vss vss sg13_hv_nmos w=8u l=1u ng=2
XMC_4   c   ibias vss vss sg13_hv_nmos w=8u l=1u ng=2
XMC_5   c   ibias vss vss sg13_hv_nmos w=8u l=1u ng=2
XMC_6   c   ibias vss vss sg13_hv_nmos w=8u l=1u ng=2
XMC_7   c   ibias vss vss sg13_hv_nmos w=8u l=1u ng=2
XMC_8   c   ibias vss vss sg13_hv_nmos w=8u l=1u ng=2
XMR2    n2  ibias vss vss sg13_hv_nmos w=8u l=1u ng=2
XQR     pg  b   n2  vss npn13G2 Nx=1

* PMOS reference and sources
XMP     pg  pg  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMB     b   pg  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMX_1   x   pg  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMX_2   x   pg  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMZT_1  zs1 pg  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMZB_1  z   pg  zs1 vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMZT_2  zs2 pg  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMZB_2  z   pg  zs2 vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMZT_3  zs3 pg  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMZB_3  z   pg  zs3 vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMZT_4  zs4 pg  vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMZB_4  z   pg  zs4 vdd sg13_hv_pmos w=16u l=0.9u ng=2
.ends ccii_lz
