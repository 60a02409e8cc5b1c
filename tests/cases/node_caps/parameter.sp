* parameter.sp: a capacitor with a temperature coefficient
.subckt bad a b
R1 a b 1k
C1 a b 1p tc1=0.001
.ends bad
