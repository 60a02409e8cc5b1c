* deck_rppd_body.sp: the rppd message of gmin stepping, beside 1.5 V over 1.5 kOhm of rppd
.lib cornerRES.lib res_typ
v1 a 0 1.5
x1 a 0 0 rppd w=2u l=11u
.control
op
echo "WARNING: V(i1,c) voltage is greater than specified by vmax"
let current = -1000 * i(v1)
echo "current_ma = $&current"
.endc
.end
