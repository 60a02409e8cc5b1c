* pieces.sp: node out in three pieces joined by wire resistors
.subckt amp in out vss
X1 out in vss vss sg13_lv_nmos w=1u l=0.13u
Rw0 out out__1 12.5
Rw1 out__1 out__2 8.2
Cw0 out__1 out__2 3e-15
Cw1 out vss 1e-15
Cw2 in out__1 2e-15
Cw3 out__2 vss 4e-15
Cw4 vss out 0.5e-15
Cw5 in vss 7e-15
.ends amp

.subckt other out vss
C1 out vss 100f
.ends other
