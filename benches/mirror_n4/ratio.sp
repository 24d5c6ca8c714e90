* mirror_n4 ratio at Vout = Vin
vsup vdd 0 {vdd}
vss vss 0 0
iin vdd in 2.5u
eout force 0 in 0 1
vmeas force out 0
xdut in out vss mirror_n4

.control
set num_threads=1
op
let ratio = i(vmeas) / (4 * 2.5e-6)
let ratio_err_pct = abs(ratio - 1) * 100
print ratio ratio_err_pct v(in)
.endc
.end
