* case.sp: one node written in three cases
.SUBCKT Mixed Vout GND
Rw0 Vout VOUT__1 5
C1 vout gnd 1f
C2 VOUT__1 Gnd 2f
C3 gnd vOut 4f
C4 Vout vout__1 8f
.ENDS Mixed
