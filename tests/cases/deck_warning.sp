* deck_warning.sp: a figure beside a warning of another kind
v1 a 0 1
r1 a 0 1k
.control
op
echo "WARNING: Irb current density is greater than specified by jmax"
let current = -1000 * i(v1)
echo "current_ma = $&current"
.endc
.end
