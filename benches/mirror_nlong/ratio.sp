* mirror_nlong ratio over Vout = 0.8 V to VDD - 0.3 V
vsup vdd 0 {vdd}
vss vss 0 0
iin vdd in 0.6u
vcas vcas 0 1.5
vout force 0 1.65
vmeas force out 0
xdut in out vcas vss mirror_nlong

.control
set num_threads=1
op
let top = v(vdd) - 0.3
dc vout 0.8 $&top 0.05
let error = abs(i(vmeas) / (2 * 0.6e-6) - 1) * 100
let ratio_err_pct = vecmax(error)
print ratio_err_pct
.endc
.end
