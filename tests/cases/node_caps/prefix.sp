* prefix.sp: nets whose names start with the name of another
.subckt near a ab vss
Rw0 a a__1 10
Rw1 a a__label0xt3 10
C1 a vss 1f
C2 a__1 vss 2f
C3 a__label0xt3 vss 4f
C4 ab vss 8f
C5 a_1 vss 16f
C6 ab__1 vss 32f
C7 a__b vss 64f
.ends near
