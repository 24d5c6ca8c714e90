* resarray_x8 half ratio at 10 uA from A to B
vsup vdd 0 {vdd}
vss vss 0 0
iab vdd a 10u
vb b 0 0
xdut a mid b vss resarray_x8

.control
set num_threads=1
op
let half_ratio_err_pct = abs((v(a) - v(mid)) / (v(mid) - v(b)) - 1) * 100
print half_ratio_err_pct
.endc
.end
