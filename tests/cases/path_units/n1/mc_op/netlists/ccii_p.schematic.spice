.subckt ccii_p vdd vss y x z ibias
XQ3_1 d3 b c vss npn13G2 nx=1
XQ3_2 d3 b c vss npn13G2 nx=1
XD3_1 vdd vdd d3 vss npn13G2 nx=1
XD3_2 vdd vdd d3 vss npn13G2 nx=1
XQ4_1 x x c vss npn13G2 nx=1
XQ5_1 z x c vss npn13G2 nx=1
.ends ccii_p
