* ccpair_n offset at equal currents
vsup vdd 0 {vdd}
vss vss 0 0
ia vdd da 5u
ib vdd db 5u
xdut da db da db vss vss ccpair_n

.control
set num_threads=1
op
let offset_abs_mv = abs(v(da) - v(db)) * 1000
print offset_abs_mv
.endc
.end
