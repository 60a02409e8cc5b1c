* short.sp: a capacitor line without its value
.subckt bad a b
R1 a b 1k
C1 a b
.ends bad
