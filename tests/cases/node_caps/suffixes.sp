* suffixes.sp: scale suffixes, units, exponents, m and continuations
.subckt scaled a b
C1 a b 1p
C2 a b 1.5f
C3 b a 2e-15
C4 a b 0.25pF
C5 a b
+ 3fF
C6 a b 1f m = 2 $ two in parallel
c7 a b 1e-3p ; lower-case name
* C8 a b 1000p
.ends
