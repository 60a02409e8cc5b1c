* garbled.sp: a capacitor value that is no number
.subckt bad a b
R1 a b 1k
C1 a b 1.2.3p
.ends bad
