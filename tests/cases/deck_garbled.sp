* deck_garbled.sp: a device line that ngspice cannot read
v1 a 0 1
r1 a
.control
op
echo "current_ma = 1"
.endc
.end
