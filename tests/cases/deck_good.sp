* deck_good.sp: one figure, 1 V over 1 kOhm
v1 a 0 1
r1 a 0 1k
.control
op
let current = -1000 * i(v1)
echo "current_ma = $&current"
.endc
.end
